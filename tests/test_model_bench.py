import math
import types

import numpy as np
import pytest
from scipy.optimize import brentq

from komring import bands
from komring import fit as block_fit
from komring import model_bench as bench
from komring.model import Fit
from komring.spice import SimulationError

VDD = 0.7


def straight_fit(kv_over_f=0.8, **changes):
    vctrl = np.linspace(0.1, 0.6, 21)
    rows = [((2.9e9 + 0.16e9 * band) * (1 + kv_over_f * (vctrl - 0.35))).tolist() for band in range(16)]
    values = dict(corner="tt", vdd=VDD, f_ref=250e6, vctrl=vctrl.tolist(), band_hz=rows, supply_sensitivity=0.05,
                  iu=3.5e-6, pump_vctrl=[0.0, 0.7], pump_up=[1.0, 1.0], pump_dn=[1.0, 1.0], overlap=30e-12,
                  leakage=0.0, charge_zero=0.0, divider_delay=40e-12, bias_settle=100e-9, r=8e3, c1=18e-12,
                  c2=18e-12 / 29, hold={"lo": 0.259, "mid": 0.35, "hi": 0.441})
    values.update(changes)
    return Fit(**values)


def square(time, edges, width, vdd=VDD):
    corners = np.column_stack([edges - 2e-12, edges + 2e-12, edges + width - 2e-12, edges + width + 2e-12])
    levels = np.tile([0, vdd, vdd, 0], len(edges))
    return np.interp(time, corners.ravel(), levels, left=0, right=0)


# FILTER

def test_filter_fit_reads_r_c1_c2():
    frequency = np.geomspace(1e3, 100e9, 161)
    impedance = block_fit.filter_impedance(frequency, 8e3, 18e-12, 0.62e-12)
    r, c1, c2 = block_fit.filter_fit(frequency, impedance)
    assert (r, c1, c2) == pytest.approx((8e3, 18e-12, 0.62e-12), rel=1e-3)
    r, c1, c2 = block_fit.filter_fit(frequency, block_fit.filter_impedance(frequency, 18e3, 18e-12, 0.62e-12))
    assert r == pytest.approx(18e3, rel=1e-3)


def test_filter_fit_rejects_garbage():
    frequency = np.geomspace(1e3, 100e9, 161)
    with pytest.raises(ValueError):
        block_fit.filter_fit(frequency, np.full(161, np.nan + 0j))
    with pytest.raises(ValueError):
        block_fit.filter_fit(frequency, 1 / (2j * np.pi * frequency * 10e-12))  # a bare capacitor
    with pytest.raises(ValueError):
        block_fit.filter_fit(frequency[:3], block_fit.filter_impedance(frequency[:3], 8e3, 18e-12, 0.62e-12))


# BAND TABLE

def ring_current(level):
    return 4e-3 * np.exp(-(level - 0.45) / 0.035)


def ring_frequency(level):
    return 6e9 * np.exp(-(level - 0.45) / 0.05)


def leg_current(band, control, level):
    return 200e-6 + 20e-6 * band + 300e-6 * control - 50e-6 * level


def ring_case(frequency=ring_frequency):
    """Legs that sink a little more as the foot rises, and a ring whose current and frequency fall
    exponentially with it."""
    vctrl, foot = bands.leg_grid(VDD)
    currents = np.array([[[leg_current(band, control, level) for control in vctrl] for level in foot]
                         for band in range(16)])
    levels = np.linspace(0.42, 0.56, 8)
    forced = [(level, frequency(level), ring_current(level)) for level in levels]
    return (vctrl, foot, currents), forced


def test_band_table_meets_the_ring_on_the_legs():
    legs, forced = ring_case()
    table, operating = bands.band_table(legs, forced, VDD)
    for band, control in ((0, 0.2), (7, 0.35), (15, 0.5)):
        level = brentq(lambda value: ring_current(value) - leg_current(band, control, value), 0.3, 0.7)
        frequency, found = operating(band, control)
        assert found == pytest.approx(level, abs=20e-6)
        assert frequency == pytest.approx(ring_frequency(level), rel=1e-3)
    assert np.all(np.diff(table, axis=1) > 0)
    assert np.all(np.diff(table, axis=0) > 0)


def test_band_table_refuses_a_ring_that_draws_more_as_its_foot_rises():
    legs, forced = ring_case()
    backwards = [(level, frequency, 3e-3 - current) for level, frequency, current in forced]
    with pytest.raises(SimulationError):
        bands.band_table(legs, backwards, VDD)


def test_table_check_and_supply_sensitivity():
    legs, forced = ring_case()
    _, operating = bands.band_table(legs, forced, VDD)
    right = operating(10, 0.441)[0]
    free = [((10, 0.441, "vddr"), right * 1.01), ((8, 0.35, "vring_hi"), 4.002e9), ((8, 0.35, "vring_lo"), 3.998e9)]
    assert bands.table_check(operating, free) == pytest.approx(1 / 1.01 - 1)
    assert bands.supply_sensitivity(free, VDD) == pytest.approx(0.001 / (0.02 / VDD), rel=1e-6)
    free[1], free[2] = ((8, 0.35, "vring_hi"), 3.998e9), ((8, 0.35, "vring_lo"), 4.002e9)
    assert bands.supply_sensitivity(free, VDD) < 0


# PUMP

def pump_case(unit=3e-6, swap=False):
    weights = [1, 2, 4, 8]
    if swap:
        weights = [8, 2, 4, 1]
    codes = {}
    for code in range(16):
        current = unit * (1 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1))
        codes[("up", code)] = -1.02 * current
        codes[("dn", code)] = 0.98 * current
    vctrl = np.linspace(0, VDD, 36)
    shape = np.clip(vctrl / 0.1, 0, 1) * np.clip((VDD - vctrl) / 0.1, 0, 1)
    tables = {"up": {"v-sweep": vctrl, "i(vm7)": codes[("up", 7)] * shape, "i(vmp)": 0 * vctrl},
              "dn": {"v-sweep": vctrl, "i(vm7)": codes[("dn", 7)] * shape, "i(vmp)": 0 * vctrl},
              "idle": {"v-sweep": vctrl, "i(vm7)": np.full(36, -2e-9), "i(vmp)": np.full(36, 0.5e-9)}}
    return codes, tables


def test_pump_fit_reads_unit_shape_and_leakage():
    codes, tables = pump_case()
    found = block_fit.pump_fit(codes, tables, VDD, 7)
    assert found["iu"] == pytest.approx(3e-6, rel=1e-9)
    assert found["code_gain"] == pytest.approx([1.0] * 16)
    assert found["mismatch_mid"] == pytest.approx(1.02 / 0.98 - 1)
    assert found["pump_up"][18] == pytest.approx(1.02)
    assert found["pump_dn"][0] == pytest.approx(0.0)
    # 2 nA into vctrl from the pump, 0.5 nA out through the preset
    assert found["leakage"] == pytest.approx(1.5e-9)


def test_pump_fit_sees_two_swapped_weights():
    codes, tables = pump_case(swap=True)
    found = block_fit.pump_fit(codes, tables, VDD, 7)
    gain = np.array(found["code_gain"]) * found["iu"] * np.arange(1, 17)
    assert gain[1] / gain[0] == pytest.approx(9 / 1, rel=1e-9)
    assert gain[8] / gain[0] == pytest.approx(2 / 1, rel=1e-9)


def test_pump_fit_needs_current():
    codes, tables = pump_case()
    codes[("dn", 3)] = 0.0
    with pytest.raises(SimulationError):
        block_fit.pump_fit(codes, tables, VDD, 7)


# DETECTOR, DIVIDER AND BIAS

def detector_case(overlap=35e-12, charge=2e-15):
    refs = [block_fit.DETECT_START + index * block_fit.T_REF for index in range(len(block_fit.OFFSETS))]
    time = np.arange(0, refs[-1] + block_fit.T_REF, 1e-12)
    fbs = np.array(refs) + np.array(block_fit.OFFSETS)
    later = np.maximum(refs, fbs)
    up = sum(square(time, np.array([ref]), stop + overlap - ref) for ref, stop in zip(refs, later))
    down = sum(square(time, np.array([fb]), stop + overlap - fb) for fb, stop in zip(fbs, later))
    icp = 28e-6
    # current into vctrl is Icp (up - dn), plus a switching charge spread over 10 ps after each reset
    current = icp * (up - down) / VDD
    for stop in later:
        current += square(time, np.array([stop + overlap]), 10e-12) / VDD * charge / 10e-12
    table = {"time": time, "v(ref)": square(time, np.array(refs), 2e-9), "v(fb)": square(time, fbs, 2e-9),
             "v(up)": up, "v(dn)": down, "i(vm)": -current}
    return table, refs


def test_detector_figures_read_overlap_charge_and_gain():
    table, refs = detector_case()
    found = block_fit.detector_figures(table, refs, VDD, 3.5e-6)
    assert found["overlap"] == pytest.approx(35e-12, abs=0.5e-12)
    assert found["charge_zero"] == pytest.approx(2e-15, rel=0.02)
    assert found["icp_dynamic"] == pytest.approx(28e-6, rel=0.02)
    assert found["input_skew"] == pytest.approx(0, abs=0.5e-12)
    table, refs = detector_case(overlap=20e-12, charge=-1e-15)
    found = block_fit.detector_figures(table, refs, VDD, 3.5e-6)
    assert found["overlap"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["charge_zero"] == pytest.approx(-1e-15, rel=0.02)


def test_detector_figures_need_pulses():
    table, refs = detector_case()
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(SimulationError):
        block_fit.detector_figures(table, refs, VDD, 3.5e-6)


def divider_case(first=20e-12, second=30e-12, division=16, drop=False):
    period = 1 / (division * 250e6)
    time = np.arange(0, 30e-9, 1e-12)
    clock = 1e-9 + period * np.arange(int(28e-9 / period))
    q = clock[::2] + first
    fb = q[division // 2 - 1::division // 2] + second
    if drop:
        fb = np.delete(fb, 2)
    table = {"time": time, "v(divclk)": square(time, clock, period / 2), "v(q)": square(time, q, period),
             "v(fb)": square(time, fb, 1e-9)}
    return table, period


def test_divider_delay_adds_both_stages():
    table, period = divider_case()
    assert block_fit.divider_delay(table, period, 16, VDD) == pytest.approx(50e-12, abs=0.5e-12)
    # a second stage longer than the input period is still read whole
    table, period = divider_case(first=40e-12, second=300e-12)
    assert block_fit.divider_delay(table, period, 16, VDD) == pytest.approx(340e-12, abs=0.5e-12)


def test_divider_delay_catches_a_lost_edge():
    table, period = divider_case(drop=True)
    with pytest.raises(SimulationError):
        block_fit.divider_delay(table, period, 16, VDD)


def test_settling_reads_the_slowest_signal():
    time = np.arange(0, 300e-9, 0.1e-9)
    on = 25e-9
    after = np.clip(time - on, 0, None)
    table = {"time": time, "v(nb)": 0.2 * (1 - np.exp(-after / 5e-9)), "v(pb)": 0.5 + 0.2 * np.exp(-after / 5e-9),
             "v(nr)": 0.3 * (1 - np.exp(-after / 20e-9)), "v(vref)": 0.35 * (1 - np.exp(-after / 10e-9)),
             "i(vfoot)": -1e-3 * (1 - np.exp(-after / 2e-9))}
    # nr reaches 0.2% of vdd (1.4 mV of 300 mV) after 20 ns ln(300 / 1.4)
    assert block_fit.settling(table, on, VDD) == pytest.approx(20e-9 * math.log(0.3 / 0.0014), rel=0.02)
    table["v(nr)"], table["v(nb)"] = table["v(nb)"], table["v(nr)"]
    assert block_fit.settling(table, on, VDD) == pytest.approx(20e-9 * math.log(0.3 / 0.0014), rel=0.02)
    table["v(vref)"] = 0.35 * (1 - np.exp(-after / 22e-9))
    assert block_fit.settling(table, on, VDD) == pytest.approx(22e-9 * math.log(0.35 / 0.0014), rel=0.02)
    table["i(vfoot)"] = -1e-3 * (1 - np.exp(-after / 30e-9))
    assert block_fit.settling(table, on, VDD) == pytest.approx(30e-9 * math.log(100), rel=0.02)


# CALIBRATION AND FIGURES

def test_worst_keeps_the_sign_in_either_order():
    assert bench.worst([-3.0, 2.0]) == -3.0
    assert bench.worst([2.0, -3.0]) == -3.0
    assert bench.worst([3.0, -2.0]) == 3.0
    assert bench.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        bench.worst([])


def test_trim_picks_the_code_for_the_count_target():
    fit = straight_fit()
    band, code = bench.reference_calibration(fit, 16)
    assert fit.frequency(band, fit.hold["lo"]) <= 4e9 <= fit.frequency(band, fit.hold["hi"])
    difference = math.floor(bench.counts(fit, band, fit.hold["hi"], 16, 160)) - \
        math.floor(bench.counts(fit, band, fit.hold["lo"], 16, 160))
    assert code == round(bench.trim_count_target() / difference) - 1
    # twice the gain wants about half the current
    steep = straight_fit(kv_over_f=1.6)
    assert (bench.reference_calibration(steep, 16)[1] + 1) == pytest.approx((code + 1) / 2, abs=1)


def test_trim_error_takes_each_count_at_its_floor_or_ceiling():
    # band 7 gives exact counts of 150.9 and 170.9 at N = 16, so dC is 19, 20 or 21; a count one
    # below its floor would allow 18 or 22 as well, and another code
    rows = [((2.9e9 + 0.16e9 * band) * (1 + 0.8 * (np.linspace(0.1, 0.6, 21) - 0.35))).tolist()
            for band in range(16)]
    rows[7] = (4.0225e9 + 0.25e9 / 0.091 * (np.linspace(0.1, 0.6, 21) - 0.35)).tolist()
    fit = straight_fit(band_hz=rows)
    assert bench.counts(fit, 7, fit.hold["lo"], 16, 160) == pytest.approx(150.9, abs=1e-3)
    assert bench.counts(fit, 7, fit.hold["hi"], 16, 160) == pytest.approx(170.9, abs=1e-3)
    errors = bench.trim_errors(fit, 7, 16)
    target = bench.trim_count_target()
    # floors 150 and 170: dC of 20, 21, 19 and 20 for the four floor and ceiling pairs
    expected = [round(target / difference) * 20 / target - 1 for difference in (20, 21, 19, 20)]
    assert len({round(value, 6) for value in expected}) == 2
    assert sorted(errors) == pytest.approx(sorted(expected), abs=1e-3)
    assert bench.worst(errors) == pytest.approx(bench.worst(expected), abs=1e-3)


def test_loop_figures_move_with_the_code():
    fit = straight_fit()
    picks = {n: bench.reference_calibration(fit, n) for n in bench.DIVISIONS}
    base = bench.loop_figures(fit, picks)
    assert 6 < base["bw_min_mhz"] <= base["bw_max_mhz"] < 14
    assert base["pm_min_deg"] > 50
    doubled = {n: (band, 2 * code + 1) for n, (band, code) in picks.items()}
    wide = bench.loop_figures(fit, doubled)
    assert wide["bw_max_mhz"] > 1.5 * base["bw_max_mhz"]


def test_spread_scales_take_three_sigma_about_the_seeds_mean():
    drawn = np.array([0.9, 1.0, 1.1, 1.0]) * 2e-6    # mean 2 uA, sigma 0.0816 of it
    low, high = bench.spread_scales(2.5e-6, drawn)
    sigma = np.std(drawn, ddof=1)
    assert low == pytest.approx((2e-6 - 3 * sigma) / 2.5e-6)
    assert high == pytest.approx((2e-6 + 3 * sigma) / 2.5e-6)
    assert low < 0.8 < high
    # the same draws in the other order
    assert bench.spread_scales(2.5e-6, drawn[::-1]) == pytest.approx((low, high))
    for nominal, bad in ((2.5e-6, [1e-6]), (0.0, drawn), (2.5e-6, [1e-6, -1e-6]), (2.5e-6, [1e-6, float("nan")])):
        with pytest.raises(ValueError):
            bench.spread_scales(nominal, bad)


def test_pump_mean_current_reads_both_directions():
    output = "up_current = 2.6e-05\ndown_current = 2.4e-05\n"
    assert bench.pump_mean_current(output) == pytest.approx(2.5e-5)
    for bad in ("up_current = 2.6e-05\n", "up_current = 2.6e-05\ndown_current = -2.4e-05\n", "garbage"):
        with pytest.raises(SimulationError):
            bench.pump_mean_current(bad)


def test_spread_figures_scale_the_bandwidth_with_iu():
    fit = straight_fit()
    picks = {n: bench.reference_calibration(fit, n) for n in bench.DIVISIONS}
    base = bench.loop_figures(fit, picks)
    same = bench.spread_figures(fit, picks, (1.0, 1.0))
    # the floor and ceiling codes can only widen the span of the picked codes
    assert same["bw_min_iu_low_mhz"] <= base["bw_min_mhz"] + 1e-9
    assert same["bw_max_iu_high_mhz"] >= base["bw_max_mhz"] - 1e-9
    spread = bench.spread_figures(fit, picks, (0.5, 2.0))
    # bandwidth is near linear in Icp, so half the unit roughly halves it and twice doubles it
    assert spread["bw_min_iu_low_mhz"] == pytest.approx(0.5 * same["bw_min_iu_low_mhz"], rel=0.25)
    assert spread["bw_max_iu_high_mhz"] == pytest.approx(2.0 * same["bw_max_iu_high_mhz"], rel=0.25)
    assert spread["bw_max_iu_low_mhz"] < same["bw_max_iu_low_mhz"]
    assert spread["pm_min_iu_spread_deg"] < same["pm_min_iu_spread_deg"]
    assert (spread["iu_scale_low"], spread["iu_scale_high"]) == (0.5, 2.0)


def test_spread_codes_hold_the_pick_and_the_count_ends():
    fit = straight_fit()
    band, code = bench.reference_calibration(fit, 16)
    codes = bench.spread_codes(fit, band, 16, code)
    assert code in codes and codes == sorted(codes)
    assert max(codes) - min(codes) <= 2
    assert 15 in bench.spread_codes(fit, band, 16, 15)


def test_no_band_reaches_an_unreachable_target():
    fit = straight_fit()
    assert bench.reference_calibration(fit, 40) == (None, None)


def fake_logic(lock, failed=()):
    cases = ["lock_n12", "lock_n14", "lock_n16", "lock_n18", "lock_n20", "no_band"]

    def run_cases(names, path, folder):
        results = {name: {"passed": name not in failed} for name in names}
        return {"cases": results, "lock": lock}

    def count_failures(results, names):
        return sum(1 for name in names if results[name]["passed"] is not True)

    return types.SimpleNamespace(CASES=cases, run_cases=run_cases, count_failures=count_failures)


def test_logic_figures_take_the_worst_lock_time():
    lock = {n: {"lock_time_us": 4.0 + n / 100, "band": n // 2, "code": 7} for n in bench.DIVISIONS}
    figures, picks = bench.logic_figures(fake_logic(lock, failed=("no_band",)), "fit.json", "folder")
    # band0_low has no result in this bench, which reads as a miss
    assert figures == {"cal_failures": 1, "lock_time_us": pytest.approx(4.2), "listed_miss_band0_low": 1}
    assert picks[16] == (8, 7)


def test_logic_figures_print_the_listed_miss_apart_from_the_failures():
    lock = {n: {"lock_time_us": 4.0, "band": 5, "code": 7} for n in bench.DIVISIONS}
    logic = fake_logic(lock, failed=("band0_low",))
    logic.CASES = logic.CASES + ["band0_low"]
    figures, _ = bench.logic_figures(logic, "fit.json", "folder")
    assert figures["cal_failures"] == 0 and figures["listed_miss_band0_low"] == 1
    logic = fake_logic(lock, failed=("no_band",))
    logic.CASES = logic.CASES + ["band0_low"]
    figures, _ = bench.logic_figures(logic, "fit.json", "folder")
    assert figures["cal_failures"] == 1 and figures["listed_miss_band0_low"] == 0


def test_logic_figures_give_no_lock_time_when_one_n_never_locks():
    lock = {n: {"lock_time_us": 4.0, "band": 5, "code": 7} for n in bench.DIVISIONS}
    lock[18] = {"lock_time_us": None, "band": None, "code": None}
    figures, picks = bench.logic_figures(fake_logic(lock, failed=("lock_n18",)), "fit.json", "folder")
    assert "lock_time_us" not in figures
    assert figures["cal_failures"] == 1
    assert 18 not in picks


# NETLIST

def test_ports_are_read_and_checked():
    text = ".subckt bias vdd vss en byp nb pb nr\n.ends bias\n.subckt lpf vctrl vc1 vss\n.ends lpf\n"
    assert bands.subckt_ports(text, "bias") == ["vdd", "vss", "en", "byp", "nb", "pb", "nr"]
    bands.expect_ports(text, "lpf", ["vctrl", "vc1", "vss"])
    with pytest.raises(SimulationError):
        bands.expect_ports(text, "lpf", ["vctrl", "vss", "vc1"])
    with pytest.raises(SimulationError):
        bands.subckt_ports(text, "vco")


def test_log_curve_continues_without_turning_back():
    levels = np.linspace(0.41, 0.485, 6)
    currents = 5e-3 * np.exp(-(levels - 0.41) / 0.035)
    curve = bands.log_curve(levels, currents)
    assert curve(0.44) == pytest.approx(5e-3 * math.exp(-0.03 / 0.035), rel=1e-3)
    beyond = [curve(level) for level in (0.49, 0.52, 0.55)]
    assert beyond[0] > beyond[1] > beyond[2] > 0
    assert curve(0.38) == pytest.approx(5e-3 * math.exp(0.03 / 0.035), rel=0.02)
