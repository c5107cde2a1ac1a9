import math

import numpy as np
import pytest

from komring import measure

PS = 1e-12
NS = 1e-9
F_REF = 250e6
F_OUT = 4e9


def clock(count, period, start=0.0):
    return start + period * np.arange(count)


def modulated_edges(beta, f_mod, f_out=F_OUT, cycles=48, divide=16):
    """Edges of a clock whose phase is w0 t + beta sin(2 pi f_mod t), solved to double precision."""
    period = 1 / f_out
    edges = clock(cycles * divide, period)
    for _ in range(20):
        phase_error = beta * np.sin(2 * np.pi * f_mod * edges)
        slope = 1 + beta * 2 * np.pi * f_mod * np.cos(2 * np.pi * f_mod * edges) * period / (2 * np.pi)
        edges = edges - (edges + phase_error * period / (2 * np.pi) - clock(edges.size, period)) / slope
    return edges


# RISING EDGES

def test_sine_edges_at_known_times():
    frequency = 1e9
    time = np.arange(0.3 * PS, 5 * NS, 1 * PS)
    edges = measure.rising_edges(time, np.sin(2 * np.pi * frequency * time), 0.0)
    expected = np.arange(1, 5) / frequency
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 1e-15


def test_falling_crossings_are_not_edges():
    # cos falls through zero at T/4 and rises at 3T/4
    period = 1 * NS
    time = np.arange(0, 3 * period, 0.7 * PS)
    edges = measure.rising_edges(time, np.cos(2 * np.pi * time / period), 0.0)
    assert np.allclose(edges, [0.75 * period, 1.75 * period, 2.75 * period], rtol=0, atol=1e-15)


def test_edge_on_a_level_not_at_zero():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = np.array([0.0, 0.2, 0.7, 0.7])
    assert measure.rising_edges(time, value, 0.35) == pytest.approx([1.3 * NS], abs=1e-18)


def test_sample_exactly_on_the_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 1.0, 0.0])
    assert list(measure.rising_edges(time, value, 0.5)) == [1.0]


@pytest.mark.parametrize("time, value, level", [
    ([], [], 0.0),
    (None, [0.0, 1.0], 0.0),
    ([0.0, 1.0], None, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 1.0], 0.5),
    ([0.0], [0.0], 0.5),
    ([0.0, 1.0], [0.0, 1.0], np.nan),
    ([0.0, 1.0], [0.0, 1.0], None),
    ([[0.0, 1.0]], [[0.0, 1.0]], 0.5),
])
def test_rising_edges_rejects_garbled_input(time, value, level):
    with pytest.raises(ValueError):
        measure.rising_edges(time, value, level)


# PERIODS AND JITTER

def test_periods():
    assert list(measure.periods([0.0, 1.0, 3.0])) == [1.0, 2.0]


@pytest.mark.parametrize("stretched", [0, 5, 10])
def test_period_jitter_reads_one_stretch(stretched):
    spans = np.full(11, 250 * PS)
    spans[stretched] += 3 * PS
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    assert measure.period_jitter_pp(edges) == pytest.approx(3 * PS, abs=1e-18)


def test_period_jitter_reads_a_shortened_period():
    spans = np.full(8, 250 * PS)
    spans[3] -= 2 * PS
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    assert measure.period_jitter_pp(edges) == pytest.approx(2 * PS, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [0.0, 1.0], [0.0, 2.0, 1.0], [0.0, np.nan, 2.0], None])
def test_period_jitter_rejects_garbled_input(edges):
    with pytest.raises(ValueError):
        measure.period_jitter_pp(edges)


# EDGE ERRORS

def test_lagging_feedback_reads_positive():
    ref = clock(10, 4 * NS)
    errors = measure.edge_errors(ref, ref + 20 * PS)
    assert errors.size == 10
    assert np.allclose(errors, 20 * PS, rtol=0, atol=1e-18)


def test_leading_feedback_reads_negative():
    ref = clock(10, 4 * NS)
    assert np.allclose(measure.edge_errors(ref, ref - 30 * PS), -30 * PS, rtol=0, atol=1e-18)


def test_errors_align_with_the_paired_reference_edges():
    ref = clock(4, 4 * NS)
    times, errors = measure.paired_edges(ref, [0.02 * NS, 8.05 * NS, 11 * NS])
    assert np.allclose(times, [0.0, 8 * NS, 12 * NS])
    assert np.allclose(errors, [20 * PS, 50 * PS, -1 * NS], rtol=0, atol=1e-18)


def test_feedback_past_half_a_period_pairs_with_the_next_reference():
    ref = clock(5, 4 * NS)
    errors = measure.edge_errors(ref, ref[:-1] + 2.1 * NS)
    assert np.allclose(errors, -1.9 * NS, rtol=0, atol=1e-18)
    assert errors.size == 4


@pytest.mark.parametrize("ref, fb", [
    ([], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 4e-9], []),
    ([0.0, 4e-9, 8e-9], None),
    ([0.0, 8e-9, 4e-9], [0.0]),
    ([0.0, 4e-9], [1e-9, np.nan]),
    ([0.0, 4e-9, 8e-9], [2e-9]),
    ([0.0, 4e-9, 8e-9], [14e-9]),
])
def test_edge_errors_rejects_garbled_input(ref, fb):
    with pytest.raises(ValueError):
        measure.edge_errors(ref, fb)


# SUMMARIES

@pytest.mark.parametrize("errors", [[-30 * PS, 20 * PS], [20 * PS, -30 * PS], [30 * PS, -20 * PS], [-20 * PS, 30 * PS]])
def test_lock_error_is_the_largest_magnitude(errors):
    assert measure.lock_error(errors) == pytest.approx(30 * PS, abs=1e-18)


def test_mean_edge_error_keeps_its_sign():
    assert measure.mean_edge_error([10 * PS, 20 * PS, 30 * PS]) == pytest.approx(20 * PS, abs=1e-18)
    assert measure.mean_edge_error([-10 * PS, -20 * PS]) == pytest.approx(-15 * PS, abs=1e-18)


def test_drift_is_second_half_minus_first_half():
    assert measure.drift([0.0, 0.0, 1.0, 1.0]) == pytest.approx(1.0)
    assert measure.drift([1.0, 1.0, 0.0, 0.0]) == pytest.approx(-1.0)
    assert measure.drift([0.0, 5.0, 1.0]) == pytest.approx(1.0)
    assert measure.drift([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("function", [measure.lock_error, measure.mean_edge_error, measure.drift])
@pytest.mark.parametrize("errors", [[], None, [1.0, np.nan], [[1.0, 2.0]]])
def test_summaries_reject_garbled_input(function, errors):
    with pytest.raises(ValueError):
        function(errors)


def test_drift_needs_two_values():
    with pytest.raises(ValueError):
        measure.drift([1.0])


# SPUR

def test_spur_of_known_phase_modulation():
    edges = modulated_edges(0.01, F_REF)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_spur_doubles_with_beta():
    edges = modulated_edges(0.02, F_REF)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(0.01), abs=0.1)


def test_spur_ignores_modulation_at_another_frequency():
    edges = modulated_edges(0.01, 2 * F_REF)
    assert measure.spur_dbc(edges, F_REF) < -100


def test_spur_of_a_clean_clock_is_far_down():
    assert measure.spur_dbc(clock(768, 1 / F_OUT), F_REF) < -150


@pytest.mark.parametrize("edges, f_ref", [
    (clock(24, 1 / F_OUT), F_REF),
    (clock(768, 1 / F_OUT), 0.0),
    (clock(768, 1 / F_OUT), -F_REF),
    (clock(768, 1 / F_OUT), np.nan),
    (clock(768, 1 / F_OUT), 3e9),
    ([], F_REF),
    (None, F_REF),
    (np.flip(clock(768, 1 / F_OUT)), F_REF),
])
def test_spur_rejects_garbled_input(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref)


# SETTLING TAIL

@pytest.mark.parametrize("offset, amplitude, tau", [
    (5 * PS, 40 * PS, 75 * NS),
    (-8 * PS, -60 * PS, 30 * NS),
    (2 * PS, 25 * PS, 118 * NS),
])
def test_offset_and_tail_recovers_each_term(offset, amplitude, tau):
    times = clock(48, 4 * NS, start=64 * NS)
    errors = offset + amplitude * np.exp(-(times - times[0]) / tau)
    found = measure.offset_and_tail(times, errors)
    assert found[0] == pytest.approx(offset, rel=0.02)
    assert found[1] == pytest.approx(amplitude, rel=0.02)
    assert found[2] == pytest.approx(tau, rel=0.02)


def test_offset_and_tail_with_noise():
    generator = np.random.default_rng(7)
    times = clock(48, 4 * NS)
    errors = 5 * PS + 40 * PS * np.exp(-times / (40 * NS)) + generator.normal(0, 0.05 * PS, times.size)
    offset, amplitude, tau = measure.offset_and_tail(times, errors)
    assert offset == pytest.approx(5 * PS, rel=0.02)
    assert amplitude == pytest.approx(40 * PS, rel=0.02)
    assert tau == pytest.approx(40 * NS, rel=0.02)


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, 0.5, 0.2]),
    ([0.0, 1.0, 2.0, 3.0], [1.0, 0.5, 0.2]),
    ([0.0, 2.0, 1.0, 3.0], [1.0, 0.5, 0.2, 0.1]),
    ([0.0, 1.0, 2.0, 3.0], [1.0, np.nan, 0.2, 0.1]),
    (None, [1.0, 0.5, 0.2, 0.1]),
])
def test_offset_and_tail_rejects_garbled_input(times, errors):
    with pytest.raises(ValueError):
        measure.offset_and_tail(times, errors)


# POWER

def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert measure.mean_power(time, np.full(11, 2e-3), 0.7, 0.1e-6, 0.9e-6) == pytest.approx(1.4e-3, rel=1e-12)


def test_power_of_a_ramp_over_an_unaligned_window():
    time = np.linspace(0, 1e-6, 11)
    current = np.linspace(0, 2e-3, 11)
    voltage = np.full(11, 0.7)
    assert measure.mean_power(time, current, voltage, 0.25e-6, 0.75e-6) == pytest.approx(0.7e-3, rel=1e-12)
    assert measure.mean_power(time, current, voltage, 0.0, 0.5e-6) == pytest.approx(0.35e-3, rel=1e-12)


def test_power_of_a_ramp_times_a_ramp():
    # v i = t^2 on [0, 1] has mean 1/3, which the trapezoid reaches on a fine grid
    time = np.linspace(0, 1, 2001)
    assert measure.mean_power(time, time, time, 0.0, 1.0) == pytest.approx(1 / 3, rel=1e-6)


@pytest.mark.parametrize("time, current, voltage, start, stop", [
    ([], [], 0.7, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.7, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [0.7, 0.7], 0.0, 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.7, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.7, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], np.nan, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, 1.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, 1.5, 0.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, -1.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, 0.0, 3.0),
    ([0.0, 1.0, 2.0], None, 0.7, 0.0, 1.0),
])
def test_power_rejects_garbled_input(time, current, voltage, start, stop):
    with pytest.raises(ValueError):
        measure.mean_power(time, current, voltage, start, stop)


# SPREAD OVER SEEDS

def test_sigma_end_adds_signed_sigmas():
    values = [1.0, 2.0, 3.0]  # mean 2, sample sigma 1
    assert measure.sigma_end(values, 3) == pytest.approx(5.0)
    assert measure.sigma_end(values, -3) == pytest.approx(-1.0)
    assert measure.sigma_end(values[::-1], 3) == pytest.approx(5.0)


def test_range_ends_narrow_the_range_from_both_sides():
    bottoms = [2.9e9, 3.0e9, 3.1e9]
    tops = [5.2e9, 5.4e9, 5.6e9]
    fmin, fmax = measure.range_ends(bottoms, tops)
    assert fmin == pytest.approx(3.3e9)
    assert fmax == pytest.approx(4.8e9)
    assert measure.range_ends(bottoms[::-1], tops[::-1]) == pytest.approx((fmin, fmax))


def test_spread_pct_is_sigma_over_mean():
    assert measure.spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    assert measure.spread_pct([-9.0, -10.0, -11.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [None, [], [1.0, 2.0], [1.0, math.nan, 2.0], "abc", [[1.0, 2.0, 3.0]]])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(ValueError):
        measure.sigma_end(values, 3)
    with pytest.raises(ValueError):
        measure.spread_pct(values)


def test_spread_refuses_a_zero_mean():
    with pytest.raises(ValueError):
        measure.spread_pct([-1.0, 0.0, 1.0])


# BAND SET

def test_band_set_reads_ends_overlap_and_span():
    bottoms = np.array([3.0, 3.5, 4.0, 4.5]) * 1e9
    tops = bottoms * 1.2
    found = measure.band_set(bottoms, tops)
    assert found["fmin"] == 3.0e9 and found["fmax"] == pytest.approx(5.4e9)
    assert found["overlap"] == pytest.approx((3.6 - 3.5) / 3.6)
    # band 1 spans 0.7 GHz over a 0.55 GHz step, band 2 spans 0.8 over 0.55
    assert found["span_steps_min"] == pytest.approx(0.7 / 0.55)


def test_band_set_picks_the_least_overlap_wherever_it_lies():
    bottoms = np.array([3.0, 3.5, 4.0, 4.5]) * 1e9
    tops = bottoms * 1.2
    for gap, pair in ((3.55e9, 0), (4.27e9, 1)):
        shifted_bottoms = bottoms.copy()
        shifted_bottoms[pair + 1] = gap
        found = measure.band_set(shifted_bottoms, tops)
        assert found["overlap"] == pytest.approx((tops[pair] - gap) / tops[pair])


def test_band_set_goes_negative_when_bands_cross():
    bottoms = np.array([3.0, 4.0, 3.6, 4.5]) * 1e9
    assert measure.band_set(bottoms, bottoms * 1.1)["overlap"] < 0


def test_band_set_refuses_garbled_bands():
    with pytest.raises(ValueError):
        measure.band_set([3e9, 4e9, 5e9], [4e9, 5e9])
    with pytest.raises(ValueError):
        measure.band_set([3e9, 4e9, 5e9], [4e9, 3.9e9, 6e9])
    with pytest.raises(ValueError):
        measure.band_set(None, [4e9, 5e9, 6e9])


def test_nearest_band_in_either_order():
    bottoms = np.array([3.0, 3.6, 4.1])
    tops = np.array([3.8, 4.3, 4.9])
    assert measure.nearest_band(bottoms, tops, 4.0) == 1
    assert measure.nearest_band(bottoms[::-1], tops[::-1], 4.0) == 1
    assert measure.nearest_band(bottoms, tops, 4.45) == 2
    assert measure.nearest_band(bottoms[::-1], tops[::-1], 4.45) == 0
    with pytest.raises(ValueError):
        measure.nearest_band(bottoms, tops[:2], 4.0)


def test_control_for_meets_the_target_or_names_the_end():
    def line(vctrl):
        return 3e9 + 4e9 * vctrl
    vctrl, reached = measure.control_for(line, 4e9, 0.1, 0.6)
    assert reached and vctrl == pytest.approx(0.25, abs=1e-6)
    assert measure.control_for(line, 2e9, 0.1, 0.6) == (0.1, False)
    assert measure.control_for(line, 6e9, 0.1, 0.6) == (0.6, False)


def test_control_for_refuses_a_falling_curve_or_garbled_ends():
    with pytest.raises(ValueError):
        measure.control_for(lambda vctrl: 5e9 - 4e9 * vctrl, 4e9, 0.1, 0.6)
    with pytest.raises(ValueError):
        measure.control_for(lambda vctrl: 3e9 + 4e9 * vctrl, 4e9, 0.6, 0.1)
    with pytest.raises(ValueError):
        measure.control_for(lambda vctrl: math.nan, 4e9, 0.1, 0.6)
    with pytest.raises(ValueError):
        measure.control_for(lambda vctrl: 3e9 + 4e9 * vctrl, None, 0.1, 0.6)


# START OF THE LOOP

def test_divided_frequency_of_a_fast_clock():
    period = 16 / (F_OUT * (1 + 200e-6))
    edges = clock(8, period, start=8.6 * NS)
    assert measure.divided_frequency(edges, 16) == pytest.approx(4.0008e9, rel=1e-12)
    assert measure.divided_frequency(edges, 8) == pytest.approx(2.0004e9, rel=1e-12)


def test_divided_frequency_reads_the_first_five_periods_only():
    period = 4 * NS
    edges = clock(9, period)
    edges[6:] += 50 * PS
    assert measure.divided_frequency(edges, 16) == pytest.approx(F_OUT, rel=1e-12)
    assert measure.divided_frequency(edges, 16, count=6) != pytest.approx(F_OUT, rel=1e-6)


@pytest.mark.parametrize("edges, division, count", [
    (None, 16, 5),
    ([], 16, 5),
    (clock(5, 4 * NS), 16, 5),
    ([0.0, 4.0, 8.0, 8.0, 16.0, 20.0], 16, 5),
    ([0.0, 4.0, np.nan, 12.0, 16.0, 20.0], 16, 5),
    (clock(6, 4 * NS), 0, 5),
    (clock(6, 4 * NS), None, 5),
    (clock(6, 4 * NS), 16, 0),
    (clock(6, 4 * NS), 16, 2.5),
    (clock(6, 4 * NS), "sixteen", 5),
])
def test_divided_frequency_rejects_garbled_input(edges, division, count):
    with pytest.raises(ValueError):
        measure.divided_frequency(edges, division, count)


def start_tail(tau, sign=1, cycles=48, offset=3 * PS, first=10 * PS, swing=2.5 * PS):
    """Edge errors that settle from offset + first with time constant tau (in cycles), under a
    ripple of one swing peak to peak and five cycles' period."""
    count = np.arange(cycles)
    ripple = 0.5 * swing * np.sin(2 * np.pi * count / 5 + 0.3)
    return offset + sign * first * np.exp(-count / tau) + ripple


@pytest.mark.parametrize("tau, cycles", [(2, 4), (4, 8)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_cycles_of_known_tails(tau, cycles, sign):
    assert measure.settling_cycles(start_tail(tau, sign), 3 * PS, 1 * PS) == cycles


def test_settling_cycles_of_a_settled_run():
    assert measure.settling_cycles(start_tail(2, first=0.0), 3 * PS, 1 * PS) == 0


def test_settling_cycles_counts_every_mean_when_the_settled_level_is_wrong():
    errors = start_tail(2)
    assert measure.settling_cycles(errors, 8 * PS, 1 * PS) == errors.size - 4


@pytest.mark.parametrize("errors, settled, band, span", [
    (None, 0.0, 1 * PS, 5),
    ([], 0.0, 1 * PS, 5),
    ([1 * PS, 2 * PS, 3 * PS], 0.0, 1 * PS, 5),
    ([1 * PS, np.nan, 0.0, 0.0, 0.0, 0.0], 0.0, 1 * PS, 5),
    (np.zeros((2, 6)), 0.0, 1 * PS, 5),
    (np.zeros(10), None, 1 * PS, 5),
    (np.zeros(10), 0.0, 0.0, 5),
    (np.zeros(10), 0.0, -1 * PS, 5),
    (np.zeros(10), 0.0, np.nan, 5),
    (np.zeros(10), 0.0, 1 * PS, 0),
    (np.zeros(10), 0.0, 1 * PS, 2.5),
])
def test_settling_cycles_rejects_garbled_input(errors, settled, band, span):
    with pytest.raises(ValueError):
        measure.settling_cycles(errors, settled, band, span)


def test_change_over_a_ramp_and_a_full_sine_period():
    time = np.arange(0, 40 * NS, 1 * PS)
    ramp = 0.3 + 2e3 * time
    assert measure.change_over(time, ramp, 8.6 * NS, 28.6 * NS) == pytest.approx(40e-6, rel=1e-6)
    ripple = 1e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert abs(measure.change_over(time, ramp + ripple, 8.6 * NS, 28.6 * NS) - 40e-6) < 1e-9


@pytest.mark.parametrize("time, value, start, stop", [
    (None, [0.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0], None, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 3.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], None, 1.0),
])
def test_change_over_rejects_garbled_input(time, value, start, stop):
    with pytest.raises(ValueError):
        measure.change_over(time, value, start, stop)


# GATED CLOCK PULSES

VDD = 0.7


def pulse_train(rises, falls, stop, edge=10 * PS, step=0.5 * PS):
    """0 to VDD pulses with linear edges of the given length, rising at rises and falling at falls
    (the times at which each edge passes VDD/2)."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += VDD * (up - down)
    return time, value


def duty_clock(period, high, count, start=50 * PS):
    rises = start + period * np.arange(count)
    return pulse_train(rises, rises + high, start + period * count + 50 * PS)


def test_crossings_of_a_pulse_at_known_times():
    time, value = pulse_train([100 * PS], [330 * PS], 500 * PS)
    times, directions = measure.crossings(time, value, VDD / 2)
    assert np.allclose(times, [100 * PS, 330 * PS], rtol=0, atol=1e-16)
    assert list(directions) == [1, -1]


def test_edges_within_a_window():
    time, value = duty_clock(200 * PS, 100 * PS, 10)
    # edges at 50, 150, 250, ... ps; 300 to 720 ps holds 350, 450, 550, 650
    assert measure.edges_within(time, value, VDD / 2, 300 * PS, 720 * PS) == 4
    assert measure.edges_within(time, value, VDD / 2, 60 * PS, 140 * PS) == 0


def test_shortest_pulses_of_a_known_duty_cycle_in_both_orders():
    time, value = duty_clock(200 * PS, 60 * PS, 10)
    high, low = measure.shortest_pulses(time, value, VDD / 2, 200 * PS)
    assert high == pytest.approx(0.3, abs=1e-9) and low == pytest.approx(0.7, abs=1e-9)
    # the same clock upside down: the high and low figures must swap
    high, low = measure.shortest_pulses(time, VDD - value, VDD / 2, 200 * PS)
    assert high == pytest.approx(0.7, abs=1e-9) and low == pytest.approx(0.3, abs=1e-9)


def test_one_pulse_of_half_width_is_caught():
    rises = 50 * PS + 200 * PS * np.arange(8)
    falls = rises + 100 * PS
    falls[4] = rises[4] + 50 * PS
    time, value = pulse_train(rises, falls, 1.7 * NS)
    high, low = measure.shortest_pulses(time, value, VDD / 2, 200 * PS)
    assert high == pytest.approx(0.25, abs=1e-9)
    assert low == pytest.approx(0.5, abs=1e-9)


def test_a_late_falling_edge_shortens_the_low_pulse_not_the_high():
    # the fourth pulse falls 60 ps late, so the low pulse after it is 60 ps short
    rises = 50 * PS + 200 * PS * np.arange(8)
    falls = rises + 100 * PS
    falls[3] += 60 * PS
    time, value = pulse_train(rises, falls, 1.7 * NS)
    high, low = measure.shortest_pulses(time, value, VDD / 2, 200 * PS)
    assert high == pytest.approx(0.5, abs=1e-9)
    assert low == pytest.approx(0.2, abs=1e-9)


def test_pulses_cut_by_the_ends_are_left_out():
    # high at the start and at the end, each cut short by the waveform's ends
    time, value = pulse_train([-1 * NS, 400 * PS], [20 * PS, 2 * NS], 450 * PS)
    highs, lows = measure.pulse_widths(time, value, VDD / 2)
    assert highs.size == 0 and np.allclose(lows, [380 * PS], rtol=0, atol=1e-16)
    with pytest.raises(ValueError):
        measure.shortest_pulses(time, value, VDD / 2, 200 * PS)


def test_runts_high_and_low_are_counted():
    time, value = duty_clock(200 * PS, 100 * PS, 6)
    assert measure.runts(time, value, 0.1 * VDD, 0.9 * VDD) == 0
    # a pulse that reaches half the supply, and a dip of the high level to a third of it
    bump = 0.5 * VDD * np.clip(1 - np.abs(time - 1.22 * NS) / (20 * PS), 0, 1)
    dip = (2 / 3) * VDD * np.clip(1 - np.abs(time - 0.1 * NS) / (10 * PS), 0, 1)
    assert measure.runts(time, value + bump, 0.1 * VDD, 0.9 * VDD) == 1
    assert measure.runts(time, value - dip, 0.1 * VDD, 0.9 * VDD) == 1
    assert measure.runts(time, value + bump - dip, 0.1 * VDD, 0.9 * VDD) == 2


def test_phases_against_a_reference_clock():
    reference = clock(11, 100 * PS)
    edges = reference[:10] + 100 * PS * np.linspace(0.05, 0.95, 10)
    assert np.allclose(measure.phases(edges, reference), np.linspace(0.05, 0.95, 10), rtol=0, atol=1e-9)
    assert measure.largest_phase_gap(np.linspace(0.05, 0.95, 10)) == pytest.approx(0.1)
    # 0.9 wraps round to 0.2 across the period's end
    assert measure.largest_phase_gap([0.2, 0.3, 0.9]) == pytest.approx(0.6)
    assert measure.largest_phase_gap([0.9, 0.2, 0.3]) == pytest.approx(0.6)


@pytest.mark.parametrize("time, value, level", [
    (None, [0.0, 0.7], 0.35),
    ([0.0, 1.0], None, 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7], 0.35),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0], 0.35),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7], 0.35),
    ([0.0, 1.0], [0.0, 0.7], None),
    ([0.0, 1.0], ["low", "high"], 0.35),
])
def test_pulse_measures_reject_garbled_input(time, value, level):
    for call in (lambda: measure.crossings(time, value, level),
                 lambda: measure.shortest_pulses(time, value, level, 1.0),
                 lambda: measure.edges_within(time, value, level, 0.0, 1.0)):
        with pytest.raises(ValueError):
            call()


def test_pulse_measures_reject_a_bad_period_window_or_band():
    time, value = duty_clock(200 * PS, 100 * PS, 4)
    for period in (0.0, -200 * PS, np.nan, None):
        with pytest.raises(ValueError):
            measure.shortest_pulses(time, value, VDD / 2, period)
    with pytest.raises(ValueError):
        measure.edges_within(time, value, VDD / 2, 500 * PS, 100 * PS)
    with pytest.raises(ValueError):
        measure.edges_within(time, value, VDD / 2, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        measure.runts(time, value, 0.9 * VDD, 0.1 * VDD)
    with pytest.raises(ValueError):
        measure.phases([50 * PS, 350 * PS], clock(3, 100 * PS))
    with pytest.raises(ValueError):
        measure.largest_phase_gap([0.2, 1.0])
    with pytest.raises(ValueError):
        measure.largest_phase_gap([])


# REGULATOR

def first_order(frequency, dc, pole):
    return dc / (1 + 1j * frequency / pole)


def test_rejection_of_a_first_order_transfer():
    frequency = np.logspace(3, 9, 601)
    transfer = first_order(frequency, 1.0, 5e6)
    expected = 10 * np.log10(1 + (50e6 / 5e6) ** 2)
    assert measure.rejection_db(frequency, transfer, 50e6) == pytest.approx(expected, abs=0.01)


def test_gain_max_finds_a_peak_and_honours_the_range():
    frequency = np.logspace(3, 9, 601)
    transfer = np.where(frequency < 1e6, 0.5, 1.5)
    assert measure.gain_max_db(frequency, transfer) == pytest.approx(20 * np.log10(1.5))
    assert measure.gain_max_db(frequency, transfer, stop=5e5) == pytest.approx(20 * np.log10(0.5))


def test_phase_margin_of_an_integrator_with_a_second_pole():
    # T = wc / (j w) / (1 + j w / p2) with p2 = wc: |T| = 1 near 0.786 wc, margin 180 - 90 - atan(0.786)
    frequency = np.logspace(3, 10, 2001)
    fc = 100e6
    loop = (fc / (1j * frequency)) / (1 + 1j * frequency / fc)
    crossover, margin = measure.phase_margin(frequency, loop)
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(x * fc, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(x)), abs=0.05)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, -first_order(frequency, 100, 1e6))
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, first_order(frequency, 1e6, 1e9))
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, first_order(frequency, 0.5, 1e6))


def test_settling_and_start_times_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    tau = 20e-9
    value = 0.6 * (1 - np.exp(-np.maximum(time - 10e-9, 0) / tau))
    expected = tau * np.log(100)
    assert measure.start_time(time, value, 10e-9, 0.01) == pytest.approx(expected, rel=1e-3)
    error = 5e-3 * np.exp(-time / tau)
    assert measure.settling_time(time, 0.6 + error, 0.0, 1e-3) == pytest.approx(tau * np.log(5), rel=1e-3)
    assert measure.time_within(time, 0.6 + 0 * time, 0.0, 0.6, 1e-3) == 0.0


@pytest.mark.parametrize("frequency, response", [
    (None, [1, 2]), ([1.0, 2.0], None), ([2.0, 1.0], [1, 1]), ([0.0, 1.0], [1, 1]), ([1.0, 2.0], [1, np.nan]),
    ([1.0, 2.0, 3.0], [1, 1]), ([1.0], [1]),
])
def test_regulator_measures_reject_garbled_input(frequency, response):
    with pytest.raises(ValueError):
        measure.gain_max_db(frequency, response)


def test_settling_rejects_a_waveform_that_ends_outside():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.time_within(time, time, 0.0, 0.0, 0.1)
    with pytest.raises(ValueError):
        measure.start_time(time, np.zeros(11), 0.0)
