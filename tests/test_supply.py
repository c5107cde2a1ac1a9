import math

import numpy as np
import pytest

from komring.supply import SupplyPath, fit_supply_path

FREQUENCY = np.geomspace(1e3, 1e9, 121)
S = 2j * math.pi * FREQUENCY
TAU = 10e-6
WN, ZETA = 2 * math.pi * 200e6, 0.3


def low_pass(s, gain=0.88, tau=TAU):
    return gain / (1 + s * tau)


def second_order(s):
    return WN ** 2 / (s ** 2 + 2 * ZETA * WN * s + WN ** 2)


def sampled(response, times):
    return np.array([response(time) for time in times])


# FIT

def test_first_order_low_pass_gives_its_gain_and_pole():
    path = fit_supply_path(FREQUENCY, low_pass(S))
    assert path.poles.size == 1
    assert path.dc_gain == pytest.approx(0.88, rel=1e-3)
    assert path.poles[0].real == pytest.approx(-1 / TAU, rel=0.02)
    assert path.time_constant == pytest.approx(TAU, rel=0.02)
    assert np.allclose(path.transfer(FREQUENCY), low_pass(S), rtol=1e-3)


def test_second_order_gives_its_complex_pair():
    path = fit_supply_path(FREQUENCY, second_order(S))
    assert path.poles.size == 1 and path.poles[0].imag > 0
    assert path.dc_gain == pytest.approx(1.0, rel=1e-3)
    assert path.poles[0].real == pytest.approx(-ZETA * WN, rel=0.02)
    assert path.poles[0].imag == pytest.approx(WN * math.sqrt(1 - ZETA ** 2), rel=0.02)


def test_reference_loop_and_output_poles_fit_together():
    # a 10 kHz reference, a 3 MHz loop and a resonance at 200 MHz
    transfer = low_pass(S, tau=1 / (2 * math.pi * 1e4)) / (1 + S / (2 * math.pi * 3e6)) + 0.05 * second_order(S)
    path = fit_supply_path(FREQUENCY, transfer)
    assert path.dc_gain == pytest.approx(0.93, rel=1e-3)
    assert np.max(np.abs(path.transfer(FREQUENCY) / transfer - 1)) < 0.01
    assert path.time_constant == pytest.approx(1 / (2 * math.pi * 1e4), rel=0.02)


def test_flat_table_gives_the_direct_ring():
    path = fit_supply_path(FREQUENCY, np.ones(FREQUENCY.size))
    assert path.poles.size == 0 and path.direct == 1.0
    assert path.time_constant == 0.0

    def vin(time):
        return 0.01 * math.sin(time * 3e8)

    assert path.response(vin) is vin


def test_table_beyond_the_highest_order_fails():
    # 100 ns of pure delay turns through too many cycles over the table for ten poles
    with pytest.raises(ValueError, match="no fit"):
        fit_supply_path(FREQUENCY, np.exp(-S * 100e-9))


@pytest.mark.parametrize("frequency, transfer", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0)),
    (FREQUENCY[::-1], low_pass(S)),
    (np.concatenate([FREQUENCY[:60], FREQUENCY[59:]]), low_pass(np.concatenate([S[:60], S[59:]]))),
    ([], []),
    (FREQUENCY, low_pass(S)[:-1]),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
    (FREQUENCY, ["flat"] * FREQUENCY.size),
    (-FREQUENCY, low_pass(S)),
])
def test_garbled_table_fails(frequency, transfer):
    with pytest.raises(ValueError):
        fit_supply_path(frequency, transfer)


# FILE FORM

def test_path_round_trips_through_plain_lists():
    path = fit_supply_path(FREQUENCY, low_pass(S) + 0.05 * second_order(S))
    data = path.to_dict()
    assert all(isinstance(value, float) for pair in data["poles"] + data["residues"] for value in pair)
    again = SupplyPath.from_dict(data)
    assert np.array_equal(again.transfer(FREQUENCY), path.transfer(FREQUENCY))


@pytest.mark.parametrize("data", [
    {"poles": [[1e5, 0.0]], "residues": [[1e5, 0.0]], "direct": 0.0},
    {"poles": [[-1e5, 0.0]], "residues": [], "direct": 0.0},
    {"poles": [[-1e5, 0.0]], "residues": [[1e5, 0.0]]},
    {"poles": [[-1e5]], "residues": [[1e5, 0.0]], "direct": 0.0},
    {"poles": [[-1e5, 0.0]], "residues": [[1e5, 0.0]], "direct": "none"},
    {"poles": [[-1e5, -1e6]], "residues": [[1e5, 0.0]], "direct": 0.0},
    {"poles": [[-1e5, 0.0]], "residues": [[1e5, 3.0]], "direct": 0.0},
    {"poles": [["fast", 0.0]], "residues": [[1e5, 0.0]], "direct": 0.0},
    {"poles": [[-1e5, float("nan")]], "residues": [[1e5, 0.0]], "direct": 0.0},
])
def test_garbled_path_fails(data):
    with pytest.raises(ValueError):
        SupplyPath.from_dict(data)


# TIME RESPONSE

def test_step_through_the_low_pass_is_the_analytic_ramp():
    step, at, edge = 35e-3, 1e-6, 10e-9
    path = fit_supply_path(FREQUENCY, low_pass(S, gain=1.0))
    response = path.response(lambda time: step * min(max((time - at) / edge, 0.0), 1.0))
    times = np.linspace(0, 60e-6, 3001)

    def ramp(time):
        time = np.maximum(time, 0.0)
        return step / edge * (time - TAU * (1 - np.exp(-time / TAU)))

    expected = ramp(times - at) - ramp(times - at - edge)
    assert np.max(np.abs(sampled(response, times) - expected)) < 1e-3 * step
    assert response(at + TAU) == pytest.approx(step * (1 - math.exp(-1)), rel=0.01)


def test_step_through_the_second_order_rings_as_analytic():
    step = 1e-3
    path = fit_supply_path(FREQUENCY, second_order(S))
    response = path.response(lambda time: step if time > 0 else 0.0, start=-1e-9)
    times = np.linspace(0.1e-9, 30e-9, 600)
    damped = WN * math.sqrt(1 - ZETA ** 2)
    expected = step * (1 - np.exp(-ZETA * WN * times)
                       * (np.cos(damped * times) + ZETA / math.sqrt(1 - ZETA ** 2) * np.sin(damped * times)))
    # the grid takes the step as a 50 ps ramp, which delays the answer by 25 ps
    assert np.max(np.abs(sampled(response, times + 25e-12) - expected)) < 0.01 * step
    assert np.max(sampled(response, times)) > 1.3 * step


def test_sine_at_50_mhz_leaves_at_the_transfer_and_its_phase():
    transfer = low_pass(S, tau=1 / (2 * math.pi * 1e4)) / (1 + S / (2 * math.pi * 3e6)) + 0.05 * second_order(S)
    path = fit_supply_path(FREQUENCY, transfer)
    amplitude, frequency = 10e-3, 50e6
    response = path.response(lambda time: amplitude * math.sin(2 * math.pi * frequency * time))

    # ten whole periods after the 3 MHz pole has settled, against a slow 10 kHz tail read as a line
    times = 2e-6 + np.arange(0, 200e-9, 10e-12)
    values = sampled(response, times)
    values = values - np.polyval(np.polyfit(times, values, 1), times)
    found = 2j * np.mean(values * np.exp(-2j * math.pi * frequency * times)) / amplitude
    expected = complex(path.transfer(frequency))
    assert abs(found) == pytest.approx(abs(expected), rel=0.01)
    assert math.degrees(np.angle(found / expected)) == pytest.approx(0.0, abs=1.0)
    assert abs(expected) == pytest.approx(abs(0.05 * second_order(2j * math.pi * frequency)), rel=0.05)


def test_response_starts_settled_on_the_first_value():
    path = fit_supply_path(FREQUENCY, low_pass(S))
    response = path.response(lambda time: 20e-3)
    assert sampled(response, [0.0, 1e-6, 40e-6]) == pytest.approx([0.88 * 20e-3] * 3, rel=1e-9)


def test_response_outside_its_span_or_on_a_garbled_vin_fails():
    path = fit_supply_path(FREQUENCY, low_pass(S))
    response = path.response(lambda time: 0.0, start=0.0, stop=1e-6)
    with pytest.raises(ValueError):
        response(-1e-9)
    with pytest.raises(ValueError):
        response(2e-6)
    with pytest.raises(ValueError):
        path.response(lambda time: math.nan)(1e-9)
    with pytest.raises(ValueError):
        path.response(lambda time: 0.0, start=1e-6, stop=0.0)
