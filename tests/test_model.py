import dataclasses
import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from komring.model import Controls, Fit, Loop, filter_step, loop_response, supply_step_error
from komring.spice import ROOT
from komring.supply import fit_supply_path

VDD = 0.7
F_REF = 250e6
T_REF = 1 / F_REF
R, C1, C2 = 8e3, 18e-12, 18e-12 / 29
SAVED_FIT = ROOT / "tests/cases/fit_tt.json"
SAVED_BAND, SAVED_CODE = 6, 8       # the reference calibration's picks at N = 16 on the saved fit
TABLE = np.geomspace(1e3, 1e9, 61)


def plain_fit(**changes):
    """Straight bands of 0.8 /V, 160 MHz apart, and a flat pump."""
    vctrl = np.linspace(0.2, 0.5, 7)
    bands = [((2.9e9 + 0.16e9 * band) * (1 + 0.8 * (vctrl - 0.35))).tolist() for band in range(16)]
    values = dict(corner="tt", vdd=VDD, f_ref=F_REF, vctrl=vctrl.tolist(), band_hz=bands, supply_sensitivity=0.05,
                  iu=3.5e-6, pump_vctrl=[0.0, 0.7], pump_up=[1.0, 1.0], pump_dn=[1.0, 1.0], overlap=30e-12,
                  leakage=0.0, charge_zero=0.0, divider_delay=40e-12, bias_settle=400e-9, r=R, c1=C1, c2=C2,
                  hold={"lo": 0.259, "mid": 0.35, "hi": 0.441})
    values.update(changes)
    return Fit(**values)


def running(band=7, code=7, n=16):
    return Controls(band=band, code=code, n=n, bias_en=True, vco_en=True, pump_en=True, hold=None,
                    divider_reset=False)


def locked_loop(fit, band=7, code=7, n=16, **options):
    """A loop on its lock voltage, pump still off, whose first reference edge meets the first divided edge.

    An earlier reference edge would set the detector's up half with no fb edge to pair it, and the
    loop would start a whole cycle behind.
    """
    vlock = fit.lock_vctrl(band, n)
    options.setdefault("ref_delay", 2 * T_REF + fit.divider_delay)
    loop = Loop(fit, vctrl=vlock, vc1=vlock, **options)
    loop._bias_since = -1.0
    controls = running(band, code, n)
    controls.pump_en = False
    controls.divider_reset = True
    loop.advance(controls, T_REF)
    controls.divider_reset = False
    for _ in range(3):
        loop.advance(controls, loop.t + T_REF)
    controls.pump_en = True
    return loop, controls


def run(loop, controls, cycles):
    edges = []
    for _ in range(cycles):
        edges += loop.advance(controls, loop.t + T_REF)
    return edges


# LINEAR LOOP

def test_second_order_loop_reads_minus_3_db_at_2_06_wn():
    # C2 = 0 and f_ref far above: K (1 + s tz) / s^2 with wn^2 = K and 2 zeta wn = K tz
    wn = 2 * math.pi * 1e6
    c1, n, kv = 100e-12, 16, 1e9
    icp = wn ** 2 * n * c1 / kv
    r = 2 * 0.707 / wn / c1
    found = loop_response(icp, kv, n, r, c1, 0.0, 2e9)
    assert found["bandwidth"] == pytest.approx(2.058e6, rel=0.01)
    # crossover of the same loop is 1.55 wn, well apart from the bandwidth
    assert found["crossover"] == pytest.approx(1.554e6, rel=0.02)
    assert found["phase_margin"] == pytest.approx(65.5, abs=1.0)


def test_sampling_lag_without_c2_is_half_a_reference_period():
    continuous = loop_response(28e-6, 3e9, 16, R, C1, 0.0, 100e9)
    sampled = loop_response(28e-6, 3e9, 16, R, C1, 0.0, F_REF)
    lag = 180 * continuous["crossover"] / F_REF
    assert continuous["phase_margin"] - sampled["phase_margin"] == pytest.approx(lag, rel=0.1)


def test_edge_by_edge_step_follows_the_sampled_loop():
    # fb minus ref after a reference step, against e[k] = e0 - T sum l((k-j) T) e[j], which is the
    # impulse response that loop_response transforms
    fit = plain_fit(overlap=0.0)
    loop, controls = locked_loop(fit)
    run(loop, controls, 10)
    start = len(loop.edge_errors)
    loop.ref_delay += 20e-12
    run(loop, controls, 60)
    found = np.array([error for _, error in loop.edge_errors[start:start + 50]])

    vlock = fit.lock_vctrl(7, 16)
    gain = fit.icp(7, vlock) * fit.kv(7, vlock) / (16 * (C1 + C2))
    pole = R * C1 * C2 / (C1 + C2)
    impulse = lambda time: gain * (time + (R * C1 - pole) * (1 - np.exp(-time / pole)))
    expected = np.zeros(50)
    for k in range(50):
        expected[k] = -20e-12 - T_REF * sum(impulse((k - j) * T_REF) * expected[j] for j in range(k))
    assert expected[0] == -20e-12 and np.max(expected) > 1e-12
    assert np.max(np.abs(found - expected)) < 0.6e-12


def test_twice_the_pump_current_widens_the_loop():
    fit = plain_fit()
    narrow = fit.response(3, 16, 7)
    wide = fit.response(7, 16, 7)
    assert wide["icp"] == pytest.approx(2 * narrow["icp"])
    assert 1.5 < wide["bandwidth"] / narrow["bandwidth"] < 2.2
    assert wide["crossover"] > narrow["crossover"]


def test_loop_response_rejects_garbage():
    with pytest.raises(ValueError):
        loop_response(-1e-6, 3e9, 16, R, C1, C2, F_REF)
    with pytest.raises(ValueError):
        loop_response(float("nan"), 3e9, 16, R, C1, C2, F_REF)
    with pytest.raises(ValueError):
        loop_response(None, 3e9, 16, R, C1, C2, F_REF)


# FILTER

def test_filter_step_matches_the_state_equations():
    current, span = 30e-6, 7e-9
    matrix = np.array([[-1 / (R * C2), 1 / (R * C2), 1 / C2],
                       [1 / (R * C1), -1 / (R * C1), 0.0],
                       [0.0, 0.0, 0.0]])
    expected = expm(matrix * span) @ np.array([0.30, 0.32, current])
    assert filter_step(0.30, 0.32, current, span, R, C1, C2) == pytest.approx(expected[:2], abs=1e-9)
    expected = expm(matrix * span) @ np.array([0.30, 0.32, -current])
    assert filter_step(0.30, 0.32, -current, span, R, C1, C2) == pytest.approx(expected[:2], abs=1e-9)


def test_filter_step_settles_to_i_r_c1_over_c_total():
    vctrl, vc1 = filter_step(0.35, 0.35, 10e-6, 1e-6, R, C1, C2)
    assert vctrl - vc1 == pytest.approx(10e-6 * R * C1 / (C1 + C2), rel=1e-9)
    assert C2 * vctrl + C1 * vc1 == pytest.approx((C1 + C2) * 0.35 + 10e-6 * 1e-6, rel=1e-12)


# OSCILLATOR AND PUMP

def test_frequency_by_band_vctrl_and_supply():
    fit = plain_fit()
    assert fit.frequency(7, 0.35) == pytest.approx(2.9e9 + 7 * 0.16e9)
    assert fit.frequency(7, 0.40) > fit.frequency(7, 0.35) > fit.frequency(6, 0.35)
    relative = fit.frequency(7, 0.35, supply=0.007) / fit.frequency(7, 0.35) - 1
    assert relative == pytest.approx(0.05 * 0.01)
    assert fit.kv(7, 0.35) == pytest.approx(0.8 * 4.02e9, rel=1e-6)
    with pytest.raises(ValueError):
        fit.frequency(16, 0.35)


def test_pump_current_by_code_and_shape():
    fit = plain_fit(pump_vctrl=[0.0, 0.2, 0.5, 0.7], pump_up=[0.5, 1.0, 1.0, 0.4], pump_dn=[0.4, 1.0, 1.0, 0.5])
    assert fit.icp(0, 0.35) == pytest.approx(3.5e-6)
    assert fit.icp(7, 0.35) == pytest.approx(28e-6)
    assert fit.pump_shape(0.6) == pytest.approx((0.7, 0.75))


# EDGE BY EDGE

def test_locked_loop_stays_locked():
    fit = plain_fit()
    loop, controls = locked_loop(fit)
    run(loop, controls, 100)
    errors = np.array([error for _, error in loop.edge_errors[-20:]])
    assert np.max(np.abs(errors)) < 0.2e-12
    assert loop.vctrl == pytest.approx(fit.lock_vctrl(7, 16), abs=1e-5)


def test_frequency_step_settles_with_the_right_sign():
    fit = plain_fit()
    kv = fit.kv(7, fit.lock_vctrl(7, 16))
    loop, controls = locked_loop(fit, freq_offset=20e6)
    run(loop, controls, 600)
    errors = [error for _, error in loop.edge_errors]
    # a fast ring brings fb early first, so the first errors are negative
    assert errors[3] < -5e-12
    assert abs(errors[-1]) < 0.5e-12
    assert loop.vctrl == pytest.approx(fit.lock_vctrl(7, 16) - 20e6 / kv, abs=0.1e-3)


def test_strong_up_source_leaves_fb_early_by_its_share_of_the_overlap():
    fit = plain_fit()
    loop, controls = locked_loop(fit, up_mismatch=0.10)
    run(loop, controls, 600)
    offset = np.mean([error for _, error in loop.edge_errors[-20:]])
    assert offset == pytest.approx(-0.10 * 30e-12, rel=0.05)
    loop, controls = locked_loop(fit, up_mismatch=-0.10)
    run(loop, controls, 600)
    offset = np.mean([error for _, error in loop.edge_errors[-20:]])
    assert offset == pytest.approx(+0.10 * 30e-12 / 0.9, rel=0.05)


def test_charge_at_zero_error_moves_the_lock_point():
    # 1 fC a cycle must be taken back by a down pulse of 1 fC / Icp
    fit = plain_fit(charge_zero=1e-15)
    loop, controls = locked_loop(fit)
    run(loop, controls, 600)
    offset = np.mean([error for _, error in loop.edge_errors[-20:]])
    assert offset == pytest.approx(-1e-15 / 28e-6, rel=0.05)


def test_feedback_period_is_n_ring_cycles():
    fit = plain_fit()
    loop, controls = locked_loop(fit, n=12)
    controls.pump_en = False
    loop.vctrl = loop.vc1 = 0.35
    edges = run(loop, controls, 50)
    period = np.median(np.diff(edges))
    assert period == pytest.approx(12 / fit.frequency(7, 0.35), rel=1e-6)


def test_divider_reset_stops_fb_and_hold_pins_vctrl():
    fit = plain_fit()
    loop = Loop(fit, vctrl=0.30, vc1=0.31)
    controls = Controls(band=7, code=7, n=16, bias_en=True, vco_en=True, pump_en=False, hold="hi", divider_reset=True)
    assert run(loop, controls, 150) == []
    assert loop.vctrl == loop.vc1 == 0.441
    controls.divider_reset = False
    edges = run(loop, controls, 10)
    assert len(edges) == pytest.approx(10 * T_REF * fit.frequency(7, 0.441) / 16, abs=1)


def test_ring_waits_for_the_bias():
    fit = plain_fit()
    loop = Loop(fit)
    controls = Controls(band=7, n=16, bias_en=True, vco_en=True, hold="mid", divider_reset=False)
    early = run(loop, controls, 90)
    assert early == []
    later = run(loop, controls, 20)
    assert 9 <= len(later) <= 11


def test_clkout_is_read_only_while_clk_en_is_high():
    fit = plain_fit()
    loop = Loop(fit)
    loop._bias_since = -1.0
    controls = Controls(band=7, n=16, bias_en=True, vco_en=True, hold="hi", divider_reset=False)
    run(loop, controls, 5)
    assert loop.clock_out == []
    controls.clk_en = True
    run(loop, controls, 3)
    assert len(loop.clock_out) == 3
    start, frequency, target = loop.clock_out[-1]
    assert start == pytest.approx(7 * T_REF, rel=1e-12)
    assert frequency == pytest.approx(fit.frequency(7, 0.441), rel=1e-8)
    assert target == 16 * F_REF
    controls.band, controls.hold, controls.n = 14, "lo", 20
    run(loop, controls, 1)
    assert loop.clock_out[-1][1] == pytest.approx(fit.frequency(14, 0.259), rel=1e-8)
    assert loop.clock_out[-1][2] == 20 * F_REF


def test_clkout_of_a_stopped_ring_reads_zero():
    loop = Loop(plain_fit())
    controls = Controls(band=7, n=16, bias_en=True, vco_en=False, hold="mid", clk_en=True)
    run(loop, controls, 2)
    assert [frequency for _, frequency, _ in loop.clock_out] == [0.0, 0.0]


def test_clkout_in_lock_is_n_times_the_reference():
    fit = plain_fit()
    loop, controls = locked_loop(fit)
    controls.clk_en = True
    run(loop, controls, 200)
    frequencies = np.array([frequency for _, frequency, _ in loop.clock_out[-100:]])
    assert np.all(np.abs(frequencies / (16 * F_REF) - 1) < 1e-3)


# SUPPLY PATH

def supply_path(transfer):
    """The path fitted from transfer (a function of s) on a table from 1 kHz to 1 GHz, as a fit stores it."""
    return fit_supply_path(TABLE, transfer(2j * math.pi * TABLE)).to_dict()


def sine(time):
    return 10e-3 * np.sin(2 * math.pi * 50e6 * time)


def test_flat_supply_path_is_the_direct_ring_exactly():
    direct = plain_fit()
    flat = plain_fit(supply_path=supply_path(lambda s: np.ones_like(s)))
    errors = []
    for fit in (direct, flat):
        loop, controls = locked_loop(fit, supply=sine)
        run(loop, controls, 60)
        errors.append(loop.edge_errors)
    assert errors[0] == errors[1]
    assert max(abs(error) for _, error in errors[0][-30:]) > 0.01e-12


def test_supply_path_comes_before_the_ring_sensitivity():
    # 20 mV on vin through a gain of a half must settle where 10 mV on the direct ring does
    half = plain_fit(supply_path={"poles": [], "residues": [], "direct": 0.5})
    levels = []
    for fit, step in ((half, 20e-3), (plain_fit(), 10e-3), (plain_fit(), 20e-3)):
        loop, controls = locked_loop(fit, supply=lambda time: step)
        run(loop, controls, 400)
        levels.append(loop.vctrl)
    assert levels[0] == pytest.approx(levels[1], abs=1e-7)
    assert levels[0] - levels[2] > 1e-4


def test_supply_step_reaches_the_direct_ring_at_once_and_the_regulated_ring_as_a_ramp():
    fit = Fit.load(SAVED_FIT)
    flat = dataclasses.replace(fit, supply_path=supply_path(lambda s: np.ones_like(s)))
    slow = dataclasses.replace(fit, supply_path=supply_path(lambda s: 1 / (1 + s * 10e-6)))

    # 3 us after the step holds the slow path's peak, which comes once the loop has caught the ramp
    direct_error = supply_step_error(fit, SAVED_BAND, SAVED_CODE)
    flat_error = supply_step_error(flat, SAVED_BAND, SAVED_CODE)
    slow_error = supply_step_error(slow, SAVED_BAND, SAVED_CODE, span=3e-6)
    resting = supply_step_error(slow, SAVED_BAND, SAVED_CODE, step=0.0, span=3e-6)
    assert flat_error == direct_error
    assert flat_error > 20
    assert slow_error < flat_error / 20

    # a ramp of the ring's frequency asks for a steady edge error e = f' C / (Kv Icp f_ref), early
    vlock = fit.lock_vctrl(SAVED_BAND, 16)
    slope = 16 * fit.f_ref * fit.supply_sensitivity * 35e-3 / fit.vdd / 10e-6
    ramp = slope * (fit.c1 + fit.c2) / (fit.kv(SAVED_BAND, vlock) * fit.icp(SAVED_CODE, vlock) * fit.f_ref) * 1e12
    assert 0 < resting < 0.2
    assert slow_error == pytest.approx(ramp - resting, rel=0.1)


def test_supply_step_of_the_other_sign_reads_the_same_size():
    fit = Fit.load(SAVED_FIT)
    rising = supply_step_error(fit, SAVED_BAND, SAVED_CODE, span=1e-6)
    falling = supply_step_error(fit, SAVED_BAND, SAVED_CODE, step=-35e-3, span=1e-6)
    assert falling == pytest.approx(rising, rel=0.1)
    assert supply_step_error(fit, SAVED_BAND, SAVED_CODE, step=70e-3, span=1e-6) > 1.8 * rising


# FIT FILE

def test_fit_round_trip(tmp_path):
    fit = plain_fit()
    fit.save(tmp_path / "fit.json")
    again = Fit.load(tmp_path / "fit.json")
    assert again.frequency(5, 0.31) == fit.frequency(5, 0.31)
    assert again.hold == fit.hold


def test_fit_with_a_supply_path_round_trips(tmp_path):
    fit = plain_fit(supply_path=supply_path(lambda s: 0.88 / (1 + s * 10e-6)))
    fit.save(tmp_path / "fit.json")
    again = Fit.load(tmp_path / "fit.json")
    assert again.supply_path == fit.supply_path
    assert again.supply_time_constant == pytest.approx(10e-6, rel=0.02)
    assert again.ring_supply(lambda time: 20e-3)(1e-6) == pytest.approx(0.88 * 20e-3, rel=1e-3)
    assert plain_fit().supply_time_constant == 0.0 and plain_fit().ring_supply(sine) is sine
    data = json.loads((tmp_path / "fit.json").read_text())
    data["supply_path"]["poles"][0][0] = 1e5
    (tmp_path / "unstable.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "unstable.json")


def test_missing_fit_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        Fit.load(tmp_path / "absent.json")


def test_garbled_fit_file_raises(tmp_path):
    plain_fit().save(tmp_path / "fit.json")
    text = (tmp_path / "fit.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "cut.json")
    data = json.loads(text)
    del data["iu"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "short.json")
    data = json.loads(text)
    data["band_hz"][3][2] = "fast"
    (tmp_path / "word.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "word.json")
    data = json.loads(text)
    data["band_hz"] = data["band_hz"][:15]
    (tmp_path / "bands.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "bands.json")
