"""Unit benches of the loop logic under Icarus, and the reading of their results."""

import subprocess

import pytest

from rtl_run import BenchError, failures, figure, rtl_copy, run_bench

UNITS = {
    "tb_mash": ["mash"],
    "tb_noise_filter": ["mash", "noise_filter"],
    "tb_loop_filter": ["loop_filter"],
    "tb_tdc_decode": ["tdc_decode", "first_two", "prefix_or"],
    "tb_lock_detect": ["lock_detect"],
    "tb_phase_decode": ["phase_decode", "div_table"],
    "tb_offset_finder": ["offset_finder"],
}


@pytest.mark.parametrize("top", sorted(UNITS))
def test_unit_bench_passes(top, tmp_path):
    out = run_bench(top, UNITS[top], tmp_path)
    assert failures(out) == 0, out


def test_cancellation_lag_off_by_one_fails_the_bench(tmp_path):
    rtl = rtl_copy(tmp_path, "rtl_noise_filter_lag.patch")
    out = run_bench("tb_noise_filter", UNITS["tb_noise_filter"], tmp_path, rtl=rtl)
    assert failures(out) >= 2, out


START_CASES = [
    "first word 1.75 periods from its prediction",
    "first word refused",
    "first base two periods off",
]


def test_decode_with_the_old_first_word_misses_the_start_cases(tmp_path):
    """The decode that predicted its base from the restart lag alone and let a refused first word anchor
    the next (the reverse of the change to the first word that can be placed) fails the start cases."""
    rtl = rtl_copy(tmp_path)
    patch = tmp_path / "old_first_word.patch"
    patch.write_text(OLD_FIRST_WORD)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    out = run_bench("tb_phase_decode", UNITS["tb_phase_decode"], tmp_path, rtl=rtl)
    assert failures(out) == len(START_CASES), out
    for case in START_CASES:
        assert any(line.startswith(f"FAIL {case}") for line in out.splitlines()), out


def test_result_reader_takes_the_count():
    assert failures("ok   a\nfailures = 0\n") == 0
    assert failures("FAIL a\nFAIL b\nfailures = 2\n") == 2
    assert figure("unknown_outputs = 7\nfailures = 1\n", "unknown_outputs") == 7


@pytest.mark.parametrize("text", [
    "ok   everything\n",                      # no count: the bench stopped early
    "failures = none\n",                      # garbled
    "failures = 0\nfailures = 0\n",           # two runs in one output
    "FAIL check\nfailures = 0\n",             # a FAIL line that was not counted
])
def test_result_reader_refuses_bad_output(text):
    with pytest.raises(BenchError):
        failures(text)


OLD_FIRST_WORD = r"""--- a/rtl/phase_decode.sv
+++ b/rtl/phase_decode.sv
@@ -4,11 +4,10 @@
 // (c1, c2, count) up in the divider-model ROM, which lists the offsets from the boundary that show it
 // (2 or 4 edges apart). The offset nearest the prediction (the last phase plus the step of P and the DCO's
 // own drift over the last reference) is kept, so the count moves by at most one from the prediction; in
-// closed loop a move right after a placed word is doubted and coasts. After a divider restart the first word
-// that can be placed at all sets the whole-period base from its nearest offset, so the loop never slews
-// through the periods a restart leaves and the restart lag only picks between candidates; that word is not
-// passed on. Two words in a row that show no offset near the prediction place a new base. The phase goes out
-// as a whole part and the TDC fraction, to be subtracted downstream.
+// closed loop a move right after a placed word is doubted and coasts. The first word after a divider
+// restart is predicted from the restart lag and sets the whole-period base, so the loop never slews through
+// the periods a restart leaves; that first word is not passed on. The phase goes out as a whole part and the
+// TDC fraction, to be subtracted downstream.
 module phase_decode (
     input  logic               ref_clk,
     input  logic               rst_n,
@@ -173,41 +172,12 @@
         return set[index[3:0]];
     endfunction
 
-    // Nearest offset shown anywhere in the window, for a base. On a tie the remainder picks the side, as
-    // for a move.
-    logic signed [7:0] nearest;
-    logic              any_offset;
-    logic [8:0]        best_distance, distance;
-    always_comb begin
-        nearest       = centre;
-        any_offset    = 1'b0;
-        best_distance = '1;
-        for (int k = -6; k <= 6; k++) begin
-            distance = (9'(k) >= 9'(centre)) ? 9'(k) - 9'(centre) : 9'(centre) - 9'(k);
-            if (offsets[k + 6] && (distance < best_distance || (distance == best_distance && remainder >= 0))) begin
-                nearest       = 8'(k);
-                best_distance = distance;
-                any_offset    = 1'b1;
-            end
-        end
-    end
-
-    // A new base: none yet since the restart, or the last word and this one both far from the prediction
-    logic far, far_before, rebase, basing;
-    assign far    = decode && word_ok && any_offset && !has_centre && !has_below && !has_above;
-    assign rebase = based && far && far_before;
-    assign basing = !based || rebase;
-
     logic signed [7:0] chosen;
     logic              found, moved;
     always_comb begin
         found = 1'b1;
         moved = 1'b0;
-        if (basing) begin
-            chosen = nearest;
-            found  = any_offset;
-            moved  = nearest != centre;
-        end else if (has_centre) begin
+        if (has_centre) begin
             chosen = centre;
         end else if (has_below && (!has_above || remainder < 0)) begin
             chosen = centre - 8'sd1;
@@ -233,9 +203,9 @@
     assign whole_periods = (14'(lag) - 14'(chosen)) * 14'sd64;
     assign measured      = whole_periods - 14'(frac64);
     assign rounded       = (measured + 14'sd32) & ~14'sd63;
-    assign doubted       = moved && placed_before && !track_drift && !basing;
+    assign doubted       = moved && placed_before && !track_drift;
     assign placed        = decode && word_ok && found && !doubted;
-    assign word_used     = placed && !basing;
+    assign word_used     = placed && based;
 
     // Drift from two placed words in a row, held through a word that can't be placed, limited to 3/8 period
     assign increment = measured - theta_abs - step_rounded;
@@ -266,7 +236,6 @@
         if (!rst_n) begin
             seen_first <= 1'b0;
             based      <= 1'b0;
-            far_before <= 1'b0;
             theta_abs  <= '0;
             anchor     <= '0;
             drift      <= '0;
@@ -279,7 +248,6 @@
         end else if (!decode) begin
             seen_first <= running && seen_first;
             based      <= running && based;
-            far_before <= 1'b0;
             drift      <= '0;
             placed_before <= 1'b0;
             slip       <= 1'b0;
@@ -287,16 +255,15 @@
             bad_word   <= 1'b0;
         end else begin
             seen_first <= 1'b1;
-            far_before <= far && !placed;
-            theta      <= basing ? measured - rounded : theta_whole - 14'(theta_frac);
-            slip       <= placed && (rebase || (moved && based));
+            theta      <= based ? theta_whole - 14'(theta_frac) : measured - rounded;
+            slip       <= placed && moved && seen_first;
             miss       <= !placed;
             bad_word   <= !word_ok;
             theta_abs  <= placed ? measured : predicted;
             anchor     <= (placed ? measured : predicted) + 14'(drift_next);
             drift      <= drift_next;
             placed_before <= placed;
-            if (placed && basing) begin
+            if (placed && !based) begin
                 based <= 1'b1;
                 base  <= rounded;
             end
"""
