"""The loop bench's readers and judges, on made-up logs and waveforms with known answers."""

import numpy as np
import pytest

import loop_bench as lb


def reference_lines(fine_codes, p=4, locked=None):
    locked = locked or [0] * len(fine_codes)
    return "\n".join(f"ref {k} {2_300_000 + 4_000_000 * k} 0 {code} {p} {lock} 1 rail=0 no_pair=0 word_error=0 "
                     f"slip=0 miss=0 lost=0" for k, (code, lock) in enumerate(zip(fine_codes, locked))) + "\n"


def test_reference_log_reads_each_field(tmp_path):
    path = tmp_path / "reference.log"
    path.write_text("ref 3 14300000 -96 37 5 1 1 rail=0 no_pair=0 word_error=0 slip=1 miss=0 lost=0\n")
    (row,) = lb.read_reference_log(path)
    assert (row.index, row.fine_code, row.p, row.locked) == (3, 37, 5, 1)
    assert row.theta == -1.5
    assert row.time_s == pytest.approx(14.3e-9)
    assert row.flags["slip"] == 1


@pytest.mark.parametrize("text", ["", "ref 1 2 3\n", "ref 1 x 0 32 4 0 0\n", "fer 1 2 3 4 5 6 7\n", "ref 1 2 3 4 5 6 7 rail\n"])
def test_reference_log_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "reference.log"
    path.write_text(text)
    with pytest.raises(lb.LoopError):
        lb.read_reference_log(path)


def test_reference_log_missing_fails(tmp_path):
    with pytest.raises(lb.LoopError):
        lb.read_reference_log(tmp_path / "none.log")


def rows(locked):
    return [lb.Reference(k, k * 4e-9, 0.0, 32, 4, flag, 1) for k, flag in enumerate(locked)]


def test_lock_held_to_the_end_is_found():
    assert lb.held_lock(rows([0, 0, 1, 0, 1, 1, 1, 1])) == 4


def test_lock_dropped_at_the_end_or_held_too_briefly_is_none():
    assert lb.held_lock(rows([0, 1, 1, 1, 1, 0])) is None
    assert lb.held_lock(rows([0, 0, 0, 0, 1, 1])) is None
    assert lb.held_lock([]) is None


def test_reversals_count_and_largest_in_either_order(tmp_path):
    first = "Error: time reversal (3.0e-10->2.99e-10) in Icarus Shim VPI!\n"
    second = "Error: time reversal (5.0e-10->4.97e-10) in Icarus Shim VPI!\n"
    for text in (first + second, second + first):
        path = tmp_path / "run.log"
        path.write_text("Doing analysis\n" + text)
        count, largest = lb.engine_reversals(path)
        assert count == 2
        assert largest == pytest.approx(3e-12)


def test_gain_codes_are_the_nearest_mantissa_and_shift():
    assert lb.gain_code(0.1875) == (4, 3)
    m, s = lb.gain_code(0.12)
    assert (8 + m) / 8 * 2.0 ** -s == pytest.approx(0.1171875)
    m, s = lb.gain_code(0.12 / 32)
    assert (8 + m) / 8 * 2.0 ** -s == pytest.approx(0.1171875 / 32)


def waveforms(ratio, cycles, period=1 / 5.15e9, dt=2e-12):
    """A DCO square wave, a divider pulse every `ratio` DCO edges and REF edges near each divider edge."""
    t = np.arange(0, (ratio * cycles + 30) * period, dt)
    dco = np.where((t / period) % 1 < 0.5, 0.7, 0.0)
    edges = np.arange(10, 10 + ratio * cycles + 1, ratio) * period + 0.25 * period
    div_out = np.zeros_like(t)
    for edge in edges:
        div_out[(t >= edge) & (t < edge + period)] = 0.7
    ref = np.zeros_like(t)
    for edge in edges:
        ref[(t >= edge + 0.1e-9) & (t < edge + 0.1e-9 + 0.4e-9)] = 0.7
    return t, {"v(dco)": dco, "v(div_out)": div_out, "v(ref)": ref}


def test_transistor_run_counts_right_and_sees_the_code_move():
    t, waves = waveforms(20, 10)
    codes = [32] * (lb.XTOR_STEP_REF + 1) + [34] * 6
    found = lb.xtor_figures([lb.Reference(k, 0, 0, code, 4, 0, 1) for k, code in enumerate(codes)], t, waves, 0.7)
    assert found["xtor_wrong_counts"] == 0
    assert found["xtor_cycles"] >= 9
    assert found["xtor_code_move"] == 2
    assert found["xtor_frequency_ghz"] == pytest.approx(5.15, rel=1e-3)


def test_transistor_run_flags_a_wrong_count_and_a_wrong_sign():
    t, waves = waveforms(21, 10)
    codes = [34] * (lb.XTOR_STEP_REF + 1) + [32] * 6
    found = lb.xtor_figures([lb.Reference(k, 0, 0, code, 4, 0, 1) for k, code in enumerate(codes)], t, waves, 0.7)
    assert found["xtor_wrong_counts"] == found["xtor_cycles"] > 0
    assert found["xtor_code_move"] == -2


def test_transistor_run_without_divider_edges_fails():
    t, waves = waveforms(20, 10)
    waves["v(div_out)"] = np.zeros_like(t)
    with pytest.raises(lb.LoopError):
        lb.xtor_figures([lb.Reference(k, 0, 0, 32, 4, 0, 1) for k in range(12)], t, waves, 0.7)


def test_transistor_run_ignores_a_divider_pulse_before_the_first_ref_edge():
    t, waves = waveforms(20, 10)
    waves["v(div_out)"][(t > 0.02e-9) & (t < 0.05e-9)] = 0.7
    codes = [32] * (lb.XTOR_STEP_REF + 1) + [34] * 6
    found = lb.xtor_figures([lb.Reference(k, 0, 0, code, 4, 0, 1) for k, code in enumerate(codes)], t, waves, 0.7)
    assert found["xtor_wrong_counts"] == 0


def test_settling_run_is_the_latest_model_lock_plus_hold_and_margin():
    assert lb.settle_length([14, 21, 17], hold=3, margin=3, last_row=0) == 27
    assert lb.settle_length([21, 14], hold=3, margin=3) == lb.settle_length([14, 21], hold=3, margin=3)
    assert lb.settle_length([12], hold=0, margin=0, last_row=0) == 12


def test_settling_run_reaches_past_the_last_compared_row():
    assert lb.settle_length([14, 21, 17], hold=3, margin=3) == lb.LAST_COMPARED_ROW + 6
    assert lb.settle_length([45], hold=3, margin=3) == 51


def test_settling_run_leaves_out_starts_that_do_not_lock_and_needs_one_that_does():
    assert lb.settle_length([14, None, 17], hold=3, margin=3, last_row=0) == 23
    with pytest.raises(lb.LoopError):
        lb.settle_length([None, None])
    with pytest.raises(lb.LoopError):
        lb.settle_length([])


def test_model_lock_row_is_where_its_flag_stays_high():
    assert lb.held_from([False] * 5 + [True] * 6, hold=3) == 5
    assert lb.held_from([True, True, False, True, True], hold=3) is None
    assert lb.held_from(np.array([0, 1, 1, 1, 1]), hold=4) == 1


def test_devices_are_counted_through_every_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nN1 a b 0 0 nmos_rvt\nN2 a b 0 0 pmos_rvt\nC1 a 0 1f\n.ends leaf\n"
                       ".subckt top a b\nX1 a b leaf\nX2 b a leaf\nN3 a a 0 0 nmos_rvt\n.ends top\n")
    assert lb.device_count(netlist, "leaf") == 2
    assert lb.device_count(netlist, "top") == 5
    with pytest.raises(lb.LoopError):
        lb.device_count(netlist, "nocell")


def pace_times(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    assert not any(values[1::2])
    return np.array(values[2::2])


def test_pace_corners_cover_the_tdc_decision_after_every_rising_ref_edge():
    rises = lb.ref_edge_times(6, {3: 60e-12})
    times = pace_times(lb.pace_source(6, {3: 60e-12}))
    assert np.all(np.diff(times) > 0)
    offsets = times.reshape(len(rises), -1) - rises[:, None]
    assert offsets[:, 0] == pytest.approx(lb.PACE_FROM_S)
    assert offsets[:, -1] == pytest.approx(lb.PACE_TO_S)
    assert np.diff(offsets, axis=1) == pytest.approx(lb.PACE_STEP_S)


def test_both_decks_carry_the_pace_source():
    lines = lb.common_lines("header.spice", "cells.spice", 0.7, 4, {2: 60e-12})
    assert sum(line.startswith("Vpace pace 0 pwl(") for line in lines) == 1


def test_time_points_count_rows_and_a_missing_file_fails(tmp_path):
    data = tmp_path / "run.txt"
    data.write_text("time v(a)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    assert lb.time_points(data) == 3
    with pytest.raises(lb.LoopError):
        lb.time_points(tmp_path / "none.txt")


# The settling run's two steps against the model: the model's own lock error for tt-like starts, and
# responses made from it

PERIOD = 1 / 5.15625e9
TT_STEP = 6e-12


def tt_like_ports():
    ports = {"n_int": "5'd20", "frac": "24'd10485760", "dither": 0, "cancel": 1, "gt_code": "5'd16",
             "coarse": "7'd64", "integral": f"13'd{32 * 64}", "fine_gain": "12'd541"}
    for name, gain in (("kp_track", 0.12), ("ki_track", 0.12 / 32), ("kp_acq", 0.234), ("ki_acq", 0.234 / 8)):
        mantissa, shift = lb.gain_code(gain)
        ports[f"{name}_m"], ports[f"{name}_s"] = f"3'd{mantissa}", f"4'd{shift}"
    return ports


class TtLikeFit:
    @staticmethod
    def period(coarse, fine):
        return 1 / (5.15625e9 - (fine - 32) * 3.7e6)


REFS = lb.LAST_COMPARED_ROW + 4


def tt_like_response(start=0.22, refs=REFS):
    return lb.model_settle(TtLikeFit, TT_STEP, 0.0, tt_like_ports(), start, refs)


def tt_like_lock_error(start=0.22):
    return tt_like_response(start).error


def logged(errors):
    return [lb.Reference(k, k * 4e-9, 0.0, 32, 4, 0, 1, {"error": int(round(1024 * e))}) for k, e in enumerate(errors)]


COMPARISONS = {"phase": lb.phase_step_error, "frequency": lb.frequency_step_error}


def test_settling_run_steps_phase_then_frequency():
    plain = lb.ref_edge_times(REFS, {})
    late = lb.ref_edge_times(REFS, lb.settle_shifts(REFS)) - plain
    assert late[:lb.SETTLE_STEP_REF] == pytest.approx(0.0)
    assert late[lb.SETTLE_STEP_REF:lb.FREQUENCY_STEP_REF] == pytest.approx(lb.SETTLE_STEP_S)
    edges = lb.ref_edge_times(REFS, lb.settle_shifts(REFS))
    assert np.diff(edges[lb.FREQUENCY_STEP_REF - 1:]) == pytest.approx(lb.REF_PERIOD * (1 + lb.STEP_FREQUENCY))
    assert np.diff(edges[lb.SETTLE_STEP_REF:lb.FREQUENCY_STEP_REF]) == pytest.approx(lb.REF_PERIOD)


def test_the_frequency_step_is_first_seen_after_the_phase_window():
    with_step = tt_like_lock_error()
    shifts = {lb.SETTLE_STEP_REF: lb.SETTLE_STEP_S}
    from model import loop as L
    from model.blocks import Blocks

    blocks = Blocks.from_fit(TtLikeFit, TT_STEP, 0.0)
    ports = tt_like_ports()
    without = L.logic_response(blocks, ports, 0.0, lb.SETTLE_STEP_REF, REFS, release_ref=lb.RELEASE_REF,
                               start_phase=0.22, shifts=shifts).error
    differs = np.nonzero(np.abs(np.asarray(with_step) - np.asarray(without)) > 1e-12)[0]
    assert differs[0] > lb.BASE_ROW + lb.PHASE_WINDOW
    assert differs[0] == lb.FREQUENCY_STEP_REF + 2


@pytest.mark.parametrize("kind, least_steps", [("phase", 5), ("frequency", 5)])
def test_step_responses_stand_well_above_a_tdc_step(kind, least_steps):
    error = tt_like_lock_error()
    first = lb.BASE_ROW + 1 if kind == "phase" else lb.FREQUENCY_STEP_REF + 1
    assert np.max(np.abs(error[first:first + lb.STEP_WINDOW])) > least_steps * TT_STEP / PERIOD


@pytest.mark.parametrize("kind", COMPARISONS)
def test_step_comparison_agrees_with_itself(kind):
    model = tt_like_lock_error()
    assert COMPARISONS[kind](logged(model), model) < 1.0


@pytest.mark.parametrize("kind", COMPARISONS)
@pytest.mark.parametrize("name, change", [
    ("twice", lambda e: 2 * e),
    ("half", lambda e: 0.5 * e),
    ("wrong sign", lambda e: -e),
    ("a reference late", lambda e: np.concatenate([[0.0], e[:-1]])),
])
def test_step_comparison_fails_a_wrong_response(kind, name, change):
    model = tt_like_lock_error()
    assert COMPARISONS[kind](logged(change(np.asarray(model))), model) > 20.0, name


@pytest.mark.parametrize("kind", COMPARISONS)
def test_step_comparison_needs_the_whole_window_and_the_error_field(kind):
    model = tt_like_lock_error()
    last = lb.BASE_ROW + lb.PHASE_WINDOW if kind == "phase" else lb.LAST_COMPARED_ROW
    with pytest.raises(lb.LoopError):
        COMPARISONS[kind](logged(model)[:last], model)
    bare = [lb.Reference(k, k * 4e-9, 0.0, 32, 4, 0, 1) for k in range(len(model))]
    with pytest.raises(lb.LoopError):
        COMPARISONS[kind](bare, model)


def test_reference_log_read_in_part_waits_for_whole_lines(tmp_path):
    path = tmp_path / "reference.log"
    text = reference_lines([32, 33, 34])
    path.write_text(text[:-5])
    with pytest.raises(lb.LoopError):
        lb.read_reference_log(path, 3)
    assert [row.fine_code for row in lb.read_reference_log(path, 2)] == [32, 33]
    path.write_text(text)
    assert len(lb.read_reference_log(path, 3)) == 3


def test_settling_deck_ends_on_lock_and_carries_both_steps():
    deck = lb.settle_deck("h.spice", "n.spice", 0.7, lb.Path("loop_settle.vvp"), 20e-12, 40)
    assert "stop when" in deck
    assert "wrdata settle.txt" in deck
    ref_line = next(line for line in deck.splitlines() if line.startswith("Vref "))
    assert ref_line == lb.ref_source("ref", "ref", 0.7, 40, lb.settle_shifts(40)).splitlines()[0]


def test_settling_engine_ends_the_run_no_earlier_than_the_last_compared_row():
    top = lb.settle_top(ENGINE_SETTINGS, {"T0": 113e-12}, {"R_OUT": 58000})
    assert f"held > {lb.SETTLE_HOLD} && row >= {lb.LAST_COMPARED_ROW}" in top


# The engines of both runs compile against rtl/ and log every field that the bench reads

ENGINE_SETTINGS = {
    "n_int": 20, "frac": 10485760, "dither": 0, "cancel": 1, "gt_code": 16, "coarse": 38, "integral": 2304,
    "period": 561, "kp_track_m": 7, "kp_track_s": 4, "ki_track_m": 7, "ki_track_s": 9,
    "kp_acq_m": 7, "kp_acq_s": 3, "ki_acq_m": 7, "ki_acq_s": 6, "fine_gain": 544,
}


def test_settle_figures_print_the_resent_outputs_and_fail_without_their_count():
    settled = rows([0] * 8 + [1] * 12)
    settled[-1].flags["dropped"] = 3
    assert lb.settle_figures(settled, 6e-12, 190e-12)["settle_dropped_outputs"] == 3
    with pytest.raises(lb.LoopError):
        lb.settle_figures(rows([0] * 8 + [1] * 12), 6e-12, 190e-12)


@pytest.mark.parametrize("run", ["settle", "xtor"])
def test_engine_compiles_and_logs_the_read_fields(run, tmp_path):
    behaviour = [lb.ROOT / "benches" / "behav" / "dco_behav.v", lb.ROOT / "benches" / "behav" / "div_behav.v"]
    if run == "settle":
        top = lb.settle_top(ENGINE_SETTINGS, {"T0": 113e-12}, {"R_OUT": 58000})
        vvp = lb.compile_logic(top, "loop_settle", tmp_path, behaviour)
    else:
        vvp = lb.compile_logic(lb.xtor_top(ENGINE_SETTINGS), "loop_xtor", tmp_path)
    assert vvp.is_file()
    for field in ("error=%0d", "word_slip=%0d", "word_miss=%0d", "lost=%0d"):
        assert field in lb.REFERENCE_LOG


def settle_log(path, response, sign=1, coasted_rows=(), with_coast=True):
    lines = []
    for k, (theta, error) in enumerate(zip(response.theta, sign * np.asarray(response.error))):
        coast = f" word_miss={int(k in coasted_rows)}" if with_coast else ""
        lines.append(f"ref {k} {2_300_000 + 4_000_000 * k} {int(round(64 * theta))} 32 4 0 1 rail=0 no_pair=0 "
                     f"word_error=0 slip=0 miss=0 lost=0 error={int(round(1024 * error))}{coast} dropped=0")
    path.write_text("\n".join(lines) + "\n")


def test_step_figures_read_the_run_against_the_model_and_count_coasted_words(tmp_path):
    logged_word = 15 / 64
    start = lb.same_start(TtLikeFit, TT_STEP, 0.0, tt_like_ports(), logged_word)
    model = tt_like_response(start)
    assert model.theta[lb.BASE_ROW] == logged_word
    log = tmp_path / "reference.log"
    settle_log(log, model, coasted_rows=(lb.FREQUENCY_STEP_REF + 3,))
    figures = lb.step_figures(lb.read_reference_log(log), model, TT_STEP, PERIOD)
    assert figures["phase_step_error_pct"] < 1.0
    assert figures["frequency_step_error_pct"] < 1.0
    assert figures["frequency_step_words_coasted"] == 1
    left = round(1024 * model.error[lb.FREQUENCY_STEP_REF + 1]) / 1024
    assert figures["frequency_step_start_error_steps"] == round(left * PERIOD / TT_STEP, 2)
    assert left != 0
    assert figures["model_frequency_step_peak_steps"] > 5
    settle_log(log, model, sign=-1)
    wrong = lb.step_figures(lb.read_reference_log(log), model, TT_STEP, PERIOD)
    assert wrong["phase_step_error_pct"] > 20.0 and wrong["frequency_step_error_pct"] > 20.0
    settle_log(log, model, with_coast=False)
    with pytest.raises(lb.LoopError):
        lb.step_figures(lb.read_reference_log(log), model, TT_STEP, PERIOD)


@pytest.mark.parametrize("start", [-0.45, -0.2, 0.0, 0.13, 0.219, 0.4])
def test_same_start_is_one_the_model_reads_back_as_the_logged_word(start):
    logged_word = tt_like_response(start).theta[lb.BASE_ROW]
    found = lb.same_start(TtLikeFit, TT_STEP, 0.0, tt_like_ports(), logged_word)
    assert found == pytest.approx(start, abs=1 / 64)
    assert tt_like_response(found).theta[lb.BASE_ROW] == logged_word
    # the logged word itself is read back a word higher, which the search takes out
    assert tt_like_response(logged_word).theta[lb.BASE_ROW] != logged_word


# REF edges on both sides of the co-simulation

def edge_rows(rises, lost=()):
    """Reference lines as the engine logs them, 300 ps after each edge it saw."""
    seen = [t for k, t in enumerate(rises) if k not in lost]
    return [lb.Reference(k, t + 300e-12, 0.0, 32, 4, 0, 1, {"edges": k + 1}) for k, t in enumerate(seen)]


def test_every_ref_edge_seen_agrees():
    rises = 2e-9 + 4e-9 * np.arange(6) + 10e-12
    counts = lb.count_ref_edges(rises, rises + 3.5e-12, rises + 3.5e-12, edge_rows(rises), 24e-9)
    assert (counts.analog, counts.events, counts.logic, counts.lines_off) == (6, 6, 6, 0)
    assert counts.agree


def test_a_ref_edge_lost_in_the_engine_is_named_and_fails():
    rises = 2e-9 + 4e-9 * np.arange(6) + 10e-12
    engine = np.delete(rises, 3) + 3.5e-12
    counts = lb.count_ref_edges(rises, rises + 3.5e-12, engine, edge_rows(rises, lost=(3,)), 24e-9)
    assert (counts.analog, counts.events, counts.logic) == (6, 6, 5)
    assert counts.lines_off == 2
    assert counts.lost_ns == [pytest.approx(14.01)]
    assert not counts.agree


def test_an_edge_at_the_end_of_the_run_is_left_out_on_both_sides():
    rises = 2e-9 + 4e-9 * np.arange(6) + 10e-12
    counts = lb.count_ref_edges(rises, rises + 3.5e-12, rises[:-1] + 3.5e-12, edge_rows(rises[:-1]),
                                rises[-1] + 30e-12)
    assert (counts.analog, counts.logic) == (5, 5)
    assert counts.agree


def test_ref_event_listing_and_engine_edge_log_are_read(tmp_path):
    events = tmp_path / "ref_events.txt"
    events.write_text("\n**** Results Data ****\n\nTime or Step\nd_ref\n\n\n0.000000000e+00    0s\n"
                      "2.013500000e-09    1s\n4.033500000e-09    0s\n6.013500000e-09    1s\n")
    assert lb.read_ref_events(events) == pytest.approx([2.0135e-9, 6.0135e-9])
    edges = tmp_path / "ref_edges.log"
    edges.write_text("0 0\n2013500 1\n4033500 0\n6013500 1\n")
    assert lb.read_engine_edges(edges) == pytest.approx([2.0135e-9, 6.0135e-9])
    edges.write_text("0 0\n2013500 one\n")
    with pytest.raises(lb.LoopError):
        lb.read_engine_edges(edges)
    with pytest.raises(lb.LoopError):
        lb.read_ref_events(tmp_path / "none.txt")


def test_reference_log_without_an_edge_count_fails():
    rises = 2e-9 + 4e-9 * np.arange(3)
    rows = [lb.Reference(k, t + 300e-12, 0.0, 32, 4, 0, 1) for k, t in enumerate(rises)]
    with pytest.raises(lb.LoopError):
        lb.count_ref_edges(rises, rises, rises, rows, 12e-9)


def deck_figure(deck, marker, key):
    (line,) = [line for line in deck.splitlines() if marker in line]
    return line.split(key)[1].split()[0]


def test_engine_output_delay_is_longer_than_the_largest_time_step(tmp_path):
    xtor = lb.xtor_deck("header.spice", "cells.spice", 0.7, tmp_path / "loop_xtor.vvp")
    settle = lb.settle_deck("header.spice", "cells.spice", 0.7, tmp_path / "loop_settle.vvp", 19.5e-12, 20)
    for deck in (xtor, settle):
        delay = float(deck_figure(deck, " d_cosim ", "delay="))
        (tran,) = [line for line in deck.splitlines() if line.startswith(".tran ")]
        largest = float(tran.split()[4])
        assert delay > largest


def test_settling_run_leaves_the_output_buffer_out(tmp_path):
    settle = lb.settle_deck("header.spice", "cells.spice", 0.7, tmp_path / "loop_settle.vvp", 19.5e-12, 20)
    xtor = lb.xtor_deck("header.spice", "cells.spice", 0.7, tmp_path / "loop_xtor.vvp")
    assert "outbuf" not in settle and "Vpace" in settle
    assert " outbuf" in xtor


def test_recorded_settling_run_that_lost_a_ref_edge_fails(capsys):
    from pathlib import Path

    case = Path(__file__).resolve().parent / "cases" / "loop_lost_edge"
    assert not lb.check_ref_edges("settle", case, 0.7)
    printed = capsys.readouterr()
    assert "settle_ref_edges_analog = 31" in printed.out
    assert "settle_ref_edges_logic = 30" in printed.out
    assert "114.070 ns" in printed.err


def test_start_frequency_is_taken_while_the_preset_code_holds():
    period = 1 / 5.155e9
    edges = np.concatenate([np.arange(0, 6e-9, 1 / 5.6e9), np.arange(6e-9, 40e-9, period)])
    codes = [32, 35, 35, 35, 35, 40, 46]
    rows = [lb.Reference(k, 2.3e-9 + 4e-9 * k, 0.0, code, 4, 0, int(k > 0)) for k, code in enumerate(codes)]
    assert lb.start_frequency(rows, edges, 35) == pytest.approx(5.155e9, rel=1e-6)
    with pytest.raises(lb.LoopError):
        lb.start_frequency(rows, edges, 36)


# The product's start as register writes

def test_start_writes_frequency_codes_cancel_then_control_with_start():
    writes = lb.register_writes(ENGINE_SETTINGS)
    assert [address for address, _ in writes] == [1, 2, 6, 0]
    assert writes[0][1] == 20 << 24 | 10485760
    assert writes[1][1] == 2304 << 8 | 38
    assert writes[2][1] == 16 << 16 | 544
    # START, cancellation on, dither, calibrate and g_T estimation clear, no STOP
    assert writes[3][1] == 0b1001


def test_start_refuses_gains_other_than_the_reset_values():
    with pytest.raises(lb.LoopError):
        lb.register_writes(dict(ENGINE_SETTINGS, kp_track_s=5))


WRITE_BENCH = """`timescale 1fs/1fs
module start_tb;
    reg ref_clk = 1'b0;
    always #2000000 ref_clk = !ref_clk;
    wire out;
    loop_xtor engine (.ref_clk, .q_high(32'd0), .q_middle(32'd0), .q_low(8'd0), .div_r(5'd0), .div_f(5'd0),
                      .dco_en_out(out), .coarse_out(), .fine_high(), .fine_low(), .control_out());
    initial begin
        #30000000;
        $display("regs %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 engine.logic_top.registers.n_int, engine.logic_top.registers.frac,
                 engine.logic_top.registers.coarse_preset, engine.logic_top.registers.integral_preset,
                 engine.logic_top.registers.fine_gain, engine.logic_top.registers.gt_code,
                 engine.logic_top.registers.period_preset, engine.logic_top.registers.restart_lag,
                 engine.logic_top.registers.sample_offset, engine.logic_top.registers.calibrate,
                 engine.logic_top.registers.estimate_gt, engine.logic_top.registers.dither_en,
                 engine.logic_top.refused, engine.logic_top.busy);
        $finish;
    end
endmodule
"""


def test_engine_start_leaves_decode_at_reset_and_starts(tmp_path):
    """The engine's writes, run in Icarus for seven references: every field as written, DECODE at its reset
    value, nothing refused and the start-up busy."""
    import subprocess

    top = lb.xtor_top(ENGINE_SETTINGS)
    bench = tmp_path / "start_tb.v"
    bench.write_text(WRITE_BENCH)
    (tmp_path / "loop_xtor.v").write_text(top)
    vvp = tmp_path / "start_tb.vvp"
    rtl = sorted((lb.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "start_tb", str(bench), str(tmp_path / "loop_xtor.v"),
                    *map(str, rtl)], check=True)
    # the engine writes its logs into the folder it runs in
    shown = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True, cwd=tmp_path).stdout
    fields = next(line.split()[1:] for line in shown.splitlines() if line.startswith("regs "))
    assert [int(value) for value in fields] == [20, 10485760, 38, 2304, 544, 16, 0, 38, 0, 0, 0, 0, 0, 1]


def test_start_check_needs_the_release_edge_and_no_refusal():
    def log(release, refused=0):
        return [lb.Reference(k, 0, 0.0, 32, 4, 0, int(k >= release), {"refused": refused, "period": 517})
                for k in range(lb.RELEASE_REF + 6)]

    assert lb.check_start(log(lb.RELEASE_REF), "run") == 517
    for wrong in (log(lb.RELEASE_REF + 1), log(lb.RELEASE_REF - 1), log(lb.RELEASE_REF, refused=1)):
        with pytest.raises(lb.LoopError):
            lb.check_start(wrong, "run")
    bare = [lb.Reference(k, 0, 0.0, 32, 4, 0, 1) for k in range(20)]
    with pytest.raises(lb.LoopError):
        lb.check_start(bare, "run")


def test_lock_error_is_the_largest_over_the_rows_in_tdc_steps():
    rows = [lb.Reference(k, 0, 0.0, 32, 4, 0, 1, {"error": e}) for k, e in enumerate([500, 10, -30, 20, 900])]
    assert lb.lock_error_steps(rows, 1, 3, 2e-12, 200e-12) == pytest.approx(30 / 1024 * 100)
    with pytest.raises(lb.LoopError):
        lb.lock_error_steps(rows, 1, 5, 2e-12, 200e-12)
