import math

import numpy as np
import pytest

from komring import ring_noise

PERIOD = 250e-12
STEP = 0.5e-12
CHARGE = 0.5e-15
KICKS = 40
SPACING = (12 + 0.618) * PERIOD


# SYNTHETIC TWIN RINGS

def kick_record(time, centres, charges, width=10e-12):
    """Triangles of the given charges centred at the given times."""
    current = np.zeros_like(time)
    for centre, charge in zip(centres, charges):
        current += (2 * charge / width) * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)
    return current


def twins(shift_of, count=KICKS):
    """A reference sine and a kicked sine whose phase steps by shift_of(phase, charge) at each kick."""
    centres = 5e-9 + SPACING * np.arange(count)
    charges = CHARGE * np.where(np.arange(count) % 2, -1.0, 1.0)
    time = np.arange(0, centres[-1] + 10e-9, STEP)
    theta = 2 * math.pi * time / PERIOD
    phase = np.zeros_like(time)
    total = 0.0
    for centre, charge in zip(centres, charges):
        x = (2 * math.pi * (centre / PERIOD + total / (2 * math.pi))) % (2 * math.pi) / (2 * math.pi)
        total += shift_of(x, charge)
        phase[time >= centre] = total
    return time, np.sin(theta), np.sin(theta + phase), kick_record(time, centres, charges)


def tank(capacitance=20e-15, amplitude=0.3):
    """Charge on the capacitor of a sine oscillator v = A sin(theta) with quadrature A cos(theta)."""
    def shift_of(x, charge):
        theta = 2 * math.pi * x
        kicked = math.atan2(amplitude * math.sin(theta) + charge / capacitance, amplitude * math.cos(theta))
        return (kicked - theta + math.pi) % (2 * math.pi) - math.pi
    return shift_of


# IMPULSE SENSITIVITY

def test_sine_oscillator_isf_is_cos_over_charge_swing():
    capacitance, amplitude = 20e-15, 0.3
    time, reference, kicked, current = twins(tank(capacitance, amplitude))
    phases, gains, period = ring_noise.isf(time, reference, kicked, current)
    rms, mean = ring_noise.isf_figures(phases, gains)
    expected = 1 / (math.sqrt(2) * capacitance * amplitude)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert len(phases) == KICKS
    assert rms == pytest.approx(expected, rel=0.03)
    assert abs(mean) < 0.05 * expected
    order = np.argsort(phases)
    shape = np.cos(2 * math.pi * phases[order]) / (capacitance * amplitude)
    assert np.max(np.abs(gains[order] - shape)) < 0.1 * expected


def test_known_isf_with_mean_keeps_its_sign():
    peak, offset = 3e13, -5e13
    time, reference, kicked, current = twins(lambda x, q: (peak * math.sin(2 * math.pi * x) + offset) * q)
    phases, gains, _ = ring_noise.isf(time, reference, kicked, current)
    rms, mean = ring_noise.isf_figures(phases, gains)
    assert mean == pytest.approx(offset, rel=0.03)
    assert rms == pytest.approx(math.sqrt(peak ** 2 / 2 + offset ** 2), rel=0.03)


def test_swapped_rings_flip_the_sign():
    time, reference, kicked, current = twins(lambda x, q: -4e13 * q)
    _, gains, _ = ring_noise.isf(time, reference, kicked, current)
    _, swapped, _ = ring_noise.isf(time, kicked, reference, current)
    assert np.all(gains == pytest.approx(-4e13, rel=0.02))
    assert np.all(swapped == pytest.approx(4e13, rel=0.02))


def test_two_kinds_of_kick_interleaved():
    count = 40
    centres = 5e-9 + SPACING * np.arange(count)
    charges = CHARGE * np.where(np.arange(count) % 4 < 2, 1.0, -1.0)
    gains = np.where(np.arange(count) % 2, 2e13, -4e13)
    time = np.arange(0, centres[-1] + 10e-9, STEP)
    theta = 2 * math.pi * time / PERIOD
    phase = np.zeros_like(time)
    for centre, charge, gain in zip(centres, charges, gains):
        phase[time >= centre] += gain * charge
    reference, kicked = np.sin(theta), np.sin(theta + phase)
    node = kick_record(time, centres[::2], charges[::2])
    foot = kick_record(time, centres[1::2], charges[1::2])
    _, node_gains, _ = ring_noise.isf(time, reference, kicked, node, boundaries=centres)
    _, foot_gains, _ = ring_noise.isf(time, reference, kicked, foot, boundaries=centres)
    assert node_gains == pytest.approx(np.full(count // 2, -4e13), rel=0.02)
    assert foot_gains == pytest.approx(np.full(count // 2, 2e13), rel=0.02)
    # read up to the next kick of its own kind, the window takes in the other kind's kick too
    _, mixed, _ = ring_noise.isf(time, reference, kicked, node)
    assert not np.allclose(mixed, -4e13, rtol=0.1)


def test_kicks_read_back_charge_and_centre():
    time = np.arange(0, 20e-9, STEP)
    found = ring_noise.kicks(time, kick_record(time, [5e-9, 12e-9], [CHARGE, -2 * CHARGE]))
    assert found[:, 0] == pytest.approx([5e-9, 12e-9], abs=0.1e-12)
    assert found[:, 1] == pytest.approx([CHARGE, -2 * CHARGE], rel=1e-3)


def test_missing_or_garbled_inputs_raise():
    time, reference, kicked, current = twins(lambda x, q: 1e13 * q)
    with pytest.raises(ValueError):
        ring_noise.isf(time, reference, kicked, np.zeros_like(current))
    with pytest.raises(ValueError):
        ring_noise.isf(time, reference, kicked[:-5], current)
    garbled = kicked.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        ring_noise.isf(time, reference, garbled, current)
    with pytest.raises(ValueError):
        ring_noise.isf(time, reference, np.zeros_like(kicked), current)
    with pytest.raises(ValueError):
        ring_noise.kicks(time[:10], np.ones(10))


def test_drift_past_a_quarter_cycle_raises():
    time, reference, kicked, current = twins(lambda x, q: 1e16 * abs(q))
    with pytest.raises(ValueError):
        ring_noise.isf(time, reference, kicked, current)


# PHASE NOISE

def test_phase_noise_by_hand():
    # 1e28 * 1e-22 / (2 (2 pi 1e6)^2) = 1.2665e-8 for one node
    assert ring_noise.phase_noise(1e14, 1e-22, 1e6, nodes=1) == pytest.approx(-78.974, abs=0.01)
    assert ring_noise.phase_noise(1e14, 1e-22, 1e6, nodes=5) == pytest.approx(-78.974 + 6.990, abs=0.01)
    assert ring_noise.phase_noise(1e14, 1e-22, 2e6, nodes=1) == pytest.approx(-78.974 - 6.021, abs=0.01)


def test_phase_noise_rejects_empty_figures():
    with pytest.raises(ValueError):
        ring_noise.phase_noise(0, 1e-22, 1e6)
    with pytest.raises(ValueError):
        ring_noise.phase_noise(1e14, 1e-22, 0)


def test_weighted_noise_with_constant_current_matches_plain():
    phases = np.linspace(0, 1, 41)[:-1]
    gains = 2e13 * np.cos(2 * math.pi * phases) + 1e13
    rms, _ = ring_noise.isf_figures(phases, gains)
    current = np.full(200, 300e-6)
    grid = np.linspace(0, 1, 201)[:-1]
    weighted = ring_noise.weighted_phase_noise(phases, gains, grid, current, 2, 1e6)
    plain = ring_noise.phase_noise(rms, 2 * ring_noise.Q * 300e-6, 1e6)
    assert weighted == pytest.approx(plain, abs=0.05)


def test_weighted_noise_follows_where_the_current_flows():
    phases = np.linspace(0, 1, 41)[:-1]
    gains = np.where(phases < 0.5, 4e13, 0.0)
    grid = np.linspace(0, 1, 201)[:-1]
    early = ring_noise.weighted_phase_noise(phases, gains, grid, np.where(grid < 0.5, 600e-6, 0.0), 2, 1e6)
    late = ring_noise.weighted_phase_noise(phases, gains, grid, np.where(grid < 0.5, 0.0, 600e-6), 2, 1e6)
    assert early > late + 10


# RING CURRENT

def test_ring_current_leaves_out_the_reference_side():
    time = np.arange(0, 40 * PERIOD, STEP)
    ripple = 0.2e-3 * np.sin(2 * math.pi * time / PERIOD)
    # 2 mA drawn from the supply source (negative into its positive node), 0.5 mA of it on the reference side
    supply = -(2e-3 + ripple)
    reference_side = np.full_like(time, 0.5e-3)
    assert ring_noise.ring_current(time, supply, reference_side, PERIOD) == pytest.approx(1.5e-3, rel=1e-3)
    assert ring_noise.ring_current(time, supply, np.zeros_like(time), PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_ring_current_refuses_short_or_garbled_records():
    time = np.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(ValueError):
        ring_noise.ring_current(time, np.full_like(time, -2e-3), np.zeros_like(time), PERIOD)
    time = np.arange(0, 40 * PERIOD, STEP)
    with pytest.raises(ValueError):
        ring_noise.ring_current(time, np.full_like(time, -2e-3), np.zeros(time.size - 1), PERIOD)
    garbled = np.full_like(time, -2e-3)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        ring_noise.ring_current(time, garbled, np.zeros_like(time), PERIOD)
