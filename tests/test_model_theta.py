import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop as L
from model.blocks import Blocks
from model.measure import step_response_error_pct

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FR = 250e6


# A DCO exactly linear in the fine code, 1/64 period a reference per code, on frequency at mid code

def linear_blocks(n=20, tdc_step=3e-12):
    def period(coarse, fine):
        return 1 / (FR * (n - (fine - 32) / 64))
    return Blocks("linear", period, tdc_step, 0.0)


def kp_only_ports(kp=(0, 3), n=20):
    return {"n_int": f"5'd{n}", "frac": "24'd0", "dither": 0, "cancel": 0, "gt_code": "5'd16",
            "coarse": "7'd64", "integral": f"13'd{32 * 64}",
            "kp_track_m": f"3'd{kp[0]}", "kp_track_s": f"4'd{kp[1]}", "ki_track_m": "3'd0", "ki_track_s": "4'd15",
            "kp_acq_m": f"3'd{kp[0]}", "kp_acq_s": f"4'd{kp[1]}", "ki_acq_m": "3'd0", "ki_acq_s": "4'd15",
            "fine_gain": "12'd512"}


def kp_only_rows(kp, size, step_ref, refs):
    """Theta rows of a proportional loop, 1.5 references of code latency, for a phase step of size periods."""
    e = np.zeros(refs)
    for n in range(refs - 1):
        late = kp * e[n - 1] if n - 1 >= step_ref else 0.0
        early = kp * e[n - 2] if n - 2 >= step_ref else 0.0
        e[n + 1] = e[n] - 0.5 * late - 0.5 * early + (size if n + 1 == step_ref else 0.0)
    rows = np.zeros(refs)
    rows[2:] = e[:-2]
    return rows


# Known answer: Kp only, no integral

def test_kp_only_step_gives_the_known_response():
    step_s, step_ref, refs = 60e-12, 6, 40
    theta = L.theta_response(linear_blocks(), kp_only_ports(), step_s, step_ref, refs)
    size = -step_s * FR * 20
    assert size == pytest.approx(-0.3)
    expected = kp_only_rows(0.125, size, step_ref, refs)
    assert np.max(np.abs(theta - expected)) < 0.04
    # a factor of two either way in Kp misses
    assert np.max(np.abs(theta - kp_only_rows(0.25, size, step_ref, refs))) > 0.08
    assert np.max(np.abs(theta - kp_only_rows(0.0625, size, step_ref, refs))) > 0.08


def test_step_shows_two_rows_on_with_the_sign_of_a_leading_dco():
    step_ref, refs = 6, 16
    late = L.theta_response(linear_blocks(), kp_only_ports(), 60e-12, step_ref, refs)
    early = L.theta_response(linear_blocks(), kp_only_ports(), -60e-12, step_ref, refs)
    assert np.all(late[:step_ref + 2] == 0.0)
    # a later REF edge finds the DCO ahead: theta falls, and its first code lands 1.5 references on
    assert late[step_ref + 2] == pytest.approx(-0.3, abs=1 / 64)
    assert late[step_ref + 3] == late[step_ref + 2]
    assert late[step_ref + 4] > late[step_ref + 3]
    assert early[step_ref + 2] == pytest.approx(0.3, abs=1 / 64)


def test_start_phase_is_the_base_rows_remainder():
    theta = L.theta_response(linear_blocks(), kp_only_ports(), 60e-12, 10, 12, release_ref=3, start_phase=0.25)
    assert np.all(theta[:6] == 0.0)
    assert theta[6] == pytest.approx(0.25, abs=1 / 64)


def test_a_step_in_the_base_word_is_refused():
    with pytest.raises(L.LoopError, match="base"):
        L.theta_response(linear_blocks(), kp_only_ports(), 60e-12, 2, 20)
    with pytest.raises(L.LoopError, match="half a period"):
        L.theta_response(linear_blocks(), kp_only_ports(), 60e-12, 6, 20, start_phase=0.7)


# Configuration from the loop bench's port values

def test_ports_read_as_the_logic_reads_them():
    ports = {**kp_only_ports(), "frac": "24'd10485760", "integral": "13'd2070", "period": "11'd523",
             "kp_track_m": "3'd7", "kp_track_s": "4'd4", "fine_gain": 536, "cancel": 1}
    config = L.LogicConfig.from_ports(ports)
    assert config.word == L.Word.of(20.625)
    assert config.integral == pytest.approx(2070 / 64)
    assert config.period_preset == 523
    assert config.gains.tracking.proportional == L.Gain(7, 4)
    assert config.gains.tracking.integral.value == 0.0
    assert config.gains.fine_gain == 536
    assert config.cancel and not config.dither
    assert L.port_value("-6'sd3") == -3
    assert L.port_value("4'hF") == 15


@pytest.mark.parametrize("change", [{"kp_track_s": "4'd16"}, {"fine_gain": "12'd5000"}, {"coarse": "7'dx"},
                                    {"n_int": "5'd27"}])
def test_garbled_ports_fail(change):
    with pytest.raises(L.LoopError):
        L.LogicConfig.from_ports({**kp_only_ports(), **change})


def test_missing_port_fails():
    ports = kp_only_ports()
    del ports["ki_acq_s"]
    with pytest.raises(L.LoopError, match="ki_acq_s"):
        L.LogicConfig.from_ports(ports)


# Against the logic itself: akeclk_core around the behavioural blocks of rtl/tb

def logic_theta(work, **parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the logic comparison can't run")
    sources = [CASES / "model_theta_tb.sv", ROOT / "rtl" / "tb" / "model_dco.sv",
               ROOT / "rtl" / "tb" / "model_divider.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    binary = work / "theta.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl" / "tb"), "-o", str(binary), "-s", "model_theta_tb"]
    command += [f"-Pmodel_theta_tb.{name}={value}" for name, value in parameters.items()]
    built = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    assert ran.returncode == 0, ran.stderr
    rows = [line.split() for line in ran.stdout.splitlines() if line.startswith("ref ")]
    assert len(rows) == 40
    assert all(row[6:] == ["slip=0", "miss=0"] for row in rows)
    return np.array([int(row[2]) for row in rows]) / 64


def behavioural_blocks(n):
    # model_dco with the bench's 0.1% start error, 6 ps TDC step and 20 ps offset
    def period(coarse, fine):
        return 1 / (n * FR * 1.001 - 2.5e6 * (fine - 32) - 60e6 * (coarse - 64))
    return Blocks("behavioural", period, 6e-12, 20e-12)


def behavioural_ports(n):
    whole = int(n)
    return {"n_int": whole, "frac": round((n - whole) * 2 ** 24), "dither": 0, "cancel": 1, "gt_code": 16,
            "coarse": 64, "integral": 2048, "period": round(16 / (n * FR * 1.001) / 6e-12),
            "kp_track_m": 7, "kp_track_s": 4, "ki_track_m": 7, "ki_track_s": 9,
            "kp_acq_m": 7, "kp_acq_s": 3, "ki_acq_m": 7, "ki_acq_s": 6, "fine_gain": 800}


@pytest.mark.parametrize("n, step_ref, step_fs, limit", [(20.625, 4, 60_000, 6.0), (20.0, 12, 60_000, 10.0),
                                                         (20.0, 12, -60_000, 10.0)])
def test_model_theta_follows_the_logic(tmp_path, n, step_ref, step_fs, limit):
    logic = logic_theta(tmp_path, FCW=n, STEP_REF=step_ref, STEP_FS=step_fs)
    model = L.theta_response(behavioural_blocks(n), behavioural_ports(n), step_fs * 1e-15, step_ref, logic.size,
                             release_ref=1, start_phase=logic[4])
    assert step_response_error_pct(model, logic) < limit
    # one row early or late, or the wrong sign, is far off
    for wrong in (np.roll(model, 1), np.roll(model, -1)):
        assert step_response_error_pct(wrong, logic) > 14.0
    assert step_response_error_pct(-model, logic) > 50.0


def test_lock_flag_rises_after_the_step_settles_and_matches_theta():
    step_ref, refs = 6, 40
    response = L.logic_response(linear_blocks(), kp_only_ports(), 60e-12, step_ref, refs)
    assert np.array_equal(response.theta, L.theta_response(linear_blocks(), kp_only_ports(), 60e-12, step_ref, refs))
    assert response.locked.shape == (refs,)
    assert not response.locked[:step_ref + 8].any()
    assert response.locked[-1]
