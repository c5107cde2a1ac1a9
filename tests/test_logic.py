import math
import sys
from pathlib import Path

import numpy as np
import pytest

from komring import logic
from komring.model import Fit

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
PS = 1e-12


def cycles(count=1000):
    return PERIOD * np.arange(count)


def lock_from(index, count=1000, glitch=None):
    lock = [0] * count
    for k in range(index, count):
        lock[k] = 1
    if glitch is not None:
        for k in range(*glitch):
            lock[k] = 1
    return lock


def errors_settling_at(index, count=1000, before=300 * PS, after=50 * PS):
    return [before if k < index else after for k in range(count)]


# LOCK TIME

def test_lock_time_is_the_later_of_lock_and_settling():
    times = cycles()
    settled_first = logic.lock_time(times, lock_from(600), times, errors_settling_at(500))
    locked_first = logic.lock_time(times, lock_from(400), times, errors_settling_at(700))
    assert settled_first == pytest.approx(600 * PERIOD, abs=1e-15)
    assert locked_first == pytest.approx(700 * PERIOD, abs=1e-15)


def test_lock_time_counts_from_start_and_ignores_an_early_lock_that_dropped():
    times = cycles()
    value = logic.lock_time(times, lock_from(600, glitch=(100, 200)), times, errors_settling_at(10), start=1e-6)
    assert value == pytest.approx(600 * PERIOD - 1e-6, abs=1e-15)


def test_lock_time_takes_the_magnitude_of_a_leading_feedback():
    times = cycles()
    lagging = logic.lock_time(times, lock_from(100), times, errors_settling_at(800))
    leading = logic.lock_time(times, lock_from(100), times, [-error for error in errors_settling_at(800)])
    assert lagging == leading == pytest.approx(800 * PERIOD, abs=1e-15)


def test_lock_time_is_none_without_lock_or_settling():
    times = cycles()
    assert logic.lock_time(times, lock_from(1000), times, errors_settling_at(0)) is None
    late = errors_settling_at(0)
    late[-1] = 100 * PS
    assert logic.lock_time(times, lock_from(0), times, late) is None
    unpaired = errors_settling_at(0)
    unpaired[-1] = math.inf
    assert logic.lock_time(times, lock_from(0), times, unpaired) is None


def test_lock_time_rejects_garbled_input():
    times = cycles()
    with pytest.raises(ValueError):
        logic.lock_time(times, lock_from(10)[:-1], times, errors_settling_at(0))
    with pytest.raises(ValueError):
        logic.lock_time(times, lock_from(10), times, errors_settling_at(0)[:-1])
    with pytest.raises(ValueError):
        logic.lock_time(times[::-1], lock_from(10), times, errors_settling_at(0))
    with pytest.raises(ValueError):
        logic.lock_time(times, [2] * times.size, times, errors_settling_at(0))
    with pytest.raises(ValueError):
        logic.lock_time(times, lock_from(10), times, [math.nan] * times.size)
    with pytest.raises(ValueError):
        logic.lock_time([], [], [], [])


# VIOLATIONS

def test_violations_count_only_edges_under_lock():
    times = cycles(30)
    errors = [0.0] * 30
    errors[5] = 200 * PS      # before lock
    errors[10] = 100 * PS     # at the cycle lock rises, exactly at the limit
    errors[15] = -120 * PS
    errors[20] = 99 * PS
    assert logic.lock_violations(times, lock_from(10, 30), times, errors) == 2
    assert logic.lock_violations(times, lock_from(11, 30), times, errors) == 1


def test_violations_leave_out_exempt_spans():
    times = cycles(30)
    errors = [0.0] * 30
    errors[12] = 150 * PS
    errors[25] = 150 * PS
    assert logic.lock_violations(times, lock_from(0, 30), times, errors) == 2
    assert logic.lock_violations(times, lock_from(0, 30), times, errors, exempt=[(11 * PERIOD, 13 * PERIOD)]) == 1


def test_violations_reject_garbled_input():
    times = cycles(30)
    with pytest.raises(ValueError):
        logic.lock_violations(times, lock_from(0, 29), times, [0.0] * 30)
    with pytest.raises(ValueError):
        logic.lock_violations(times, lock_from(0, 30), times, [0.0] * 29)


def test_peak_error_takes_the_magnitude_inside_the_span():
    times = cycles(30)
    errors = [0.0] * 30
    errors[4] = 900 * PS      # before the span
    errors[12] = 150 * PS
    errors[18] = -440 * PS
    errors[27] = 600 * PS     # after it
    assert logic.peak_error(times, errors, 10 * PERIOD, 20 * PERIOD) == pytest.approx(440 * PS)
    errors[12], errors[18] = 440 * PS, -150 * PS
    assert logic.peak_error(times, errors, 10 * PERIOD, 20 * PERIOD) == pytest.approx(440 * PS)
    assert logic.peak_error(times, errors, 10.2 * PERIOD, 10.8 * PERIOD) is None


def test_peak_error_rejects_garbled_input():
    times = cycles(30)
    with pytest.raises(ValueError):
        logic.peak_error(times, [0.0] * 29, 0, PERIOD)
    with pytest.raises(ValueError):
        logic.peak_error(times, [math.nan] * 30, 0, PERIOD)
    with pytest.raises(ValueError):
        logic.peak_error([], [], 0, PERIOD)


# OUTPUT CLOCK

TARGET = 4e9


def test_clock_violations_count_cycles_over_half_a_percent():
    starts = cycles(6)
    frequencies = [TARGET, 1.004 * TARGET, 0.996 * TARGET, 1.006 * TARGET, 0.994 * TARGET, 2 * TARGET]
    assert logic.clock_violations(starts, frequencies, [TARGET] * 6) == 3
    # the same clock against twice the target is off everywhere
    assert logic.clock_violations(starts, frequencies, [2 * TARGET] * 6) == 5
    assert logic.clock_violations(starts, [0.5 * TARGET] * 6, [TARGET] * 6) == 6


def test_clock_violations_leave_out_exempt_spans():
    starts = cycles(10)
    frequencies = [TARGET] * 10
    frequencies[3] = frequencies[8] = 0.8 * TARGET
    assert logic.clock_violations(starts, frequencies, [TARGET] * 10) == 2
    assert logic.clock_violations(starts, frequencies, [TARGET] * 10, exempt=[(2 * PERIOD, 4 * PERIOD)]) == 1


def test_no_cycle_with_clk_en_high_is_no_violation():
    assert logic.clock_violations([], [], []) == 0
    assert logic.peak_clock_error([], [], []) is None


def test_peak_clock_error_takes_the_worst_magnitude_in_either_order():
    starts = cycles(4)
    low_first = [0.97 * TARGET, 1.01 * TARGET, TARGET, TARGET]
    high_first = [1.01 * TARGET, 0.97 * TARGET, TARGET, TARGET]
    assert logic.peak_clock_error(starts, low_first, [TARGET] * 4) == pytest.approx(0.03)
    assert logic.peak_clock_error(starts, high_first, [TARGET] * 4) == pytest.approx(0.03)
    assert logic.peak_clock_error(starts, [1.03 * TARGET, 0.99 * TARGET, TARGET, TARGET], [TARGET] * 4) == pytest.approx(0.03)
    assert logic.peak_clock_error(starts, low_first, [TARGET] * 4, start=2 * PERIOD) == pytest.approx(0.0)
    assert logic.peak_clock_error(starts, low_first, [TARGET] * 4, exempt=[(0, 0.5 * PERIOD)]) == pytest.approx(0.01)
    assert logic.peak_clock_error(starts, low_first, [TARGET] * 4, start=1.2 * PERIOD, stop=1.8 * PERIOD) is None


def test_clock_checks_reject_garbled_input():
    starts = cycles(3)
    for frequencies, targets in (([TARGET] * 2, [TARGET] * 3), ([TARGET] * 3, [TARGET] * 2),
                                 ([math.nan, TARGET, TARGET], [TARGET] * 3), ([-TARGET, TARGET, TARGET], [TARGET] * 3),
                                 ([TARGET] * 3, [0.0, TARGET, TARGET])):
        with pytest.raises(ValueError):
            logic.clock_violations(starts, frequencies, targets)
    with pytest.raises(ValueError):
        logic.clock_violations(starts[::-1], [TARGET] * 3, [TARGET] * 3)
    with pytest.raises(ValueError):
        logic.peak_clock_error(None, [TARGET], [TARGET])


def test_enable_rises_with_the_claim_of_lock_only():
    lock = [0, 0, 1, 1, 1, 0, 0, 1, 1]
    assert logic.enable_faults(lock, [0, 0, 1, 1, 1, 0, 0, 1, 1]) == 0
    # falling early, at a write of m, is allowed
    assert logic.enable_faults(lock, [0, 0, 1, 1, 0, 0, 0, 1, 1]) == 0
    # a cycle early, a cycle late, and back up within the same claim
    assert logic.enable_faults(lock, [0, 1, 1, 1, 1, 0, 0, 1, 1]) == 1
    assert logic.enable_faults(lock, [0, 0, 0, 1, 1, 0, 0, 1, 1]) == 2
    assert logic.enable_faults(lock, [0, 0, 1, 0, 1, 0, 0, 1, 1]) == 1
    # held a cycle past the loss of lock
    assert logic.enable_faults(lock, [0, 0, 1, 1, 1, 1, 0, 1, 1]) == 1
    assert logic.enable_faults([0] * 4, [0] * 4) == 0


def test_enable_faults_reject_garbled_input():
    with pytest.raises(ValueError):
        logic.enable_faults([0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        logic.enable_faults([0, 2, 1], [0, 1, 1])
    with pytest.raises(ValueError):
        logic.enable_faults([], [])
    with pytest.raises(ValueError):
        logic.enable_faults(None, [0])


def test_changes_are_counted_while_clk_en_is_high_or_just_was():
    clk_en = [0, 0, 1, 1, 1, 0, 0, 0]
    assert logic.changes_under_clock(clk_en, {"band": [8, 6, 6, 6, 6, 6, 6, 6]}) == 0
    assert logic.changes_under_clock(clk_en, {"band": [8, 8, 8, 8, 8, 8, 7, 7]}) == 0
    # on the cycle clk_en falls, on the cycle it rises, and inside
    assert logic.changes_under_clock(clk_en, {"band": [8, 8, 8, 8, 8, 7, 7, 7]}) == 1
    assert logic.changes_under_clock(clk_en, {"band": [8, 8, 7, 7, 7, 7, 7, 7]}) == 1
    assert logic.changes_under_clock(clk_en, {"band": [8] * 8, "code": [6, 6, 6, 9, 9, 9, 9, 9]}) == 1
    assert logic.changes_under_clock(clk_en, {"band": [8, 8, 8, 7, 7, 7, 7, 7], "code": [6, 6, 6, 9, 9, 9, 9, 9]}) == 1


def test_changes_reject_garbled_input():
    with pytest.raises(ValueError):
        logic.changes_under_clock([0, 1], {"band": [1, 2, 3]})
    with pytest.raises(ValueError):
        logic.changes_under_clock([0, 1], {})
    with pytest.raises(ValueError):
        logic.changes_under_clock([0, 3], {"band": [1, 2]})
    with pytest.raises(ValueError):
        logic.changes_under_clock(None, {"band": [1]})


# REGULATOR

def test_regulator_must_be_on_from_the_bias_start_and_with_the_ring():
    bias = [0, 0, 1, 1, 1, 1]
    ring = [0, 0, 0, 0, 1, 1]
    assert logic.regulator_off(bias, ring, [0, 0, 1, 1, 1, 1]) == 0
    assert logic.regulator_off(bias, ring, [0, 1, 1, 1, 1, 1]) == 0
    # a cycle late, and dropped once the ring runs
    assert logic.regulator_off(bias, ring, [0, 0, 0, 1, 1, 1]) == 1
    assert logic.regulator_off(bias, ring, [0, 0, 1, 1, 0, 1]) == 1
    # bias_en falling does not excuse it, nor does a ring enabled without the bias
    assert logic.regulator_off([0, 1, 0, 0], [0, 0, 0, 0], [0, 1, 0, 0]) == 2
    assert logic.regulator_off([0, 0, 0, 0], [0, 1, 1, 0], [0, 0, 0, 0]) == 2


def test_regulator_checks_reject_garbled_input():
    with pytest.raises(ValueError):
        logic.regulator_off([0, 1], [0, 1], [0])
    with pytest.raises(ValueError):
        logic.regulator_off([0, 2], [0, 1], [0, 1])
    with pytest.raises(ValueError):
        logic.regulator_off([], [], [])
    with pytest.raises(ValueError):
        logic.regulator_off(None, [0], [0])


def test_bypass_moves_only_with_the_ring_stopped():
    times = cycles(8)
    ring = [1, 1, 0, 0, 0, 0, 1, 1]
    assert logic.bypass_faults(times, ring, [0, 0, 0, 1, 1, 1, 1, 1], settle=0) == 0
    # on the cycle vco_en falls, on the cycle it rises, and with it high
    assert logic.bypass_faults(times, ring, [0, 0, 1, 1, 1, 1, 1, 1], settle=0) == 1
    assert logic.bypass_faults(times, ring, [0, 0, 0, 0, 0, 0, 1, 1], settle=0) == 1
    assert logic.bypass_faults(times, ring, [0, 1, 1, 1, 1, 1, 1, 1], settle=0) == 1
    assert logic.bypass_faults(times, ring, [0, 0, 0, 0, 0, 0, 0, 1], settle=0) == 1
    assert logic.bypass_faults(times, ring, [0] * 8) == 0


def test_ring_waits_for_the_regulator_after_a_change():
    times = cycles(80)
    bypass = [0] * 10 + [1] * 70
    # 200 ns is 50 cycles: a rise 51 cycles after the change is clear, one at 49 is not
    for rise, faults in ((61, 0), (59, 1), (12, 1)):
        ring = [0] * rise + [1] * (80 - rise)
        assert logic.bypass_faults(times, ring, bypass) == faults
    # a change back to the old mode counts as well
    ring = [0] * 30 + [1] * 50
    assert logic.bypass_faults(times, ring, [0] * 10 + [1] * 10 + [0] * 60) == 1


def test_bypass_faults_reject_garbled_input():
    times = cycles(3)
    with pytest.raises(ValueError):
        logic.bypass_faults(times, [0, 0], [0, 0, 0])
    with pytest.raises(ValueError):
        logic.bypass_faults(times, [0, 0, 0], [0, 3, 0])
    with pytest.raises(ValueError):
        logic.bypass_faults(times[::-1], [0, 0, 0], [0, 0, 0])


def test_reset_test_finds_an_unreset_regulator_pin(tmp_path):
    assert logic.reset_test(tmp_path / "as_is") == (0, 0, 0)
    sources = tmp_path / "rtl"
    sources.mkdir()
    for path in logic.RTL:
        text = path.read_text()
        if path.name == "komring_seq.sv":
            cut = text.replace("      ldo_bypass   <= 1'b0;\n", "")
            assert cut != text
            text = cut
        (sources / path.name).write_text(text)
    unknowns, clock_high, regulator = logic.reset_test(tmp_path / "cut", sorted(sources.glob("*.sv")))
    assert unknowns >= 1 and regulator >= 1 and clock_high == 0


# RESULTS

def test_failures_count_failed_missing_and_garbled_cases():
    results = {"a": {"passed": True}, "b": {"passed": False}, "c": "garbled", "e": {"passed": 1}}
    assert logic.count_failures(results, ["a"]) == 0
    assert logic.count_failures(results, ["a", "b"]) == 1
    assert logic.count_failures(results, ["a", "b", "c", "d", "e"]) == 4


def test_failures_refuse_what_cannot_be_counted():
    with pytest.raises(logic.BenchError):
        logic.count_failures(None, ["a"])
    with pytest.raises(logic.BenchError):
        logic.count_failures({"a": {"passed": True}}, [])


def test_figures_are_read_by_exact_name():
    text = "cal_failures = 7\nfailures = 3\nreset_unknowns = 0\n"
    assert logic.read_figure(text, "failures") == 3
    assert logic.read_figure(text, "reset_unknowns") == 0
    with pytest.raises(logic.BenchError):
        logic.read_figure(text, "lock")
    with pytest.raises(logic.BenchError):
        logic.read_figure(text + "failures = 4\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.read_figure("failures = many\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.read_figure(None, "failures")


def test_every_case_has_a_name_the_bench_knows():
    with pytest.raises(logic.BenchError):
        logic.run_cases(["no_such_case"], ROOT / "tests/cases/fit_handwritten.json", ROOT / "build/logic/unused")


def test_band_shifts_need_a_fit():
    with pytest.raises(logic.BenchError):
        logic.run_shifts(ROOT / "tests/cases/no_such_fit.json", ROOT / "build/logic/unused")


# PLANT VARIANTS

@pytest.fixture
def variants(tb_plant):
    return tb_plant


@pytest.fixture
def fit():
    return Fit.load(ROOT / "tests/cases/fit_handwritten.json")


def test_gap_is_two_percent_around_the_target(variants, fit):
    gapped = variants.with_gap(fit, 16)
    goal = 16 * fit.f_ref
    assert gapped.band_hz[7][-1] == pytest.approx(0.99 * goal, rel=1e-9)
    assert gapped.band_hz[8][0] == pytest.approx(1.01 * goal, rel=1e-9)


def test_end_bands_span_what_they_were_given(variants, fit):
    low = variants.end_band(fit, 0, 2.85e9, 3.30e9)
    high = variants.end_band(fit, 15, 4.70e9, 5.40e9)
    assert (low.band_hz[0][0], low.band_hz[0][-1]) == pytest.approx((2.85e9, 3.30e9), rel=1e-9)
    assert (high.band_hz[15][0], high.band_hz[15][-1]) == pytest.approx((4.70e9, 5.40e9), rel=1e-9)
    assert low.band_hz[1][0] > low.band_hz[0][0]


def test_out_of_reach_sits_under_the_target_at_hold_hi(variants, fit):
    short = variants.beyond_reach(fit, 20, 0.015)
    assert short.frequency(15, short.hold["hi"]) == pytest.approx(0.985 * 20 * fit.f_ref, rel=1e-6)


def test_wide_step_is_one_and_a_half_nominal_steps(variants, fit):
    mid = fit.hold["mid"]
    nominal = fit.frequency(8, mid) / fit.frequency(7, mid)
    wide = variants.wide_step(fit, 16)
    step = wide.frequency(8, mid) / wide.frequency(7, mid)
    assert math.log(step) / math.log(nominal) == pytest.approx(1.5, rel=1e-6)
    assert wide.frequency(7, mid) < 16 * fit.f_ref < wide.frequency(8, mid)


def test_band_ramp_reaches_its_size_linearly():
    pytest.importorskip("cocotb")
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        from test_band_shift_sizes import Ramp
    finally:
        sys.path.remove(str(ROOT / "tb"))
    ramp = Ramp(0.02, 1e-6)
    assert float(ramp(0.5e-6)) == 0.0
    ramp.at = 1e-6
    assert list(ramp([0.5e-6, 1.25e-6, 1.5e-6, 2e-6, 5e-6])) == pytest.approx([0, 0.005, 0.01, 0.02, 0.02])
    step = Ramp(-0.01, 0)
    step.at = 1e-6
    assert list(step([0.999e-6, 1e-6, 3e-6])) == pytest.approx([0, -0.01, -0.01])
