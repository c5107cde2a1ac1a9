"""Oscillator bench: band ends, gain and supply sensitivity of the ring on transistors, the range at
3 sigma of the bias and legs, and the lock band's control voltage at -40 and 125 C."""

import re
import sys

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import bands, measure
from .harness import F_TARGET, HOLD_HI, HOLD_LO, RESET_RELEASE, STEPS, Point, run_grid, window
from .mismatch import WARM_START, run_deck
from .model import BANDS
from .spice import SimulationError

SEEDS = range(1, 31)


def missing_edges(table, name, vdd):
    """Tap edges with no divclk edge within half a period after them, plus div2 output edges lost."""
    tap = table[f"v(tap_{name})"]
    tap_edges = measure.rising_edges(table["time"], tap, 0.5 * (tap.max() + tap[len(tap) // 2:].min()))
    tap_edges = tap_edges[tap_edges > RESET_RELEASE + 1e-9]
    divclk = measure.rising_edges(table["time"], table[f"v(div_{name})"], vdd / 2)
    half = 0.5 * np.median(np.diff(tap_edges))
    lost = sum(1 for edge in tap_edges[:-1] if not np.any((divclk > edge) & (divclk < edge + 2 * half)))
    q = measure.rising_edges(table["time"], table[f"v(q_{name})"], vdd / 2)
    q = q[q > tap_edges[0]]
    lost += max(0, int(len(tap_edges) // 2 - 1) - len(q))
    return lost


# the divider check, on the rippled supply, runs 40 ns past the reset: 100 to 250 tap edges at the
# two band ends
EDGES_STOP = 43e-9


# BAND TABLE

def band_figures(operating, vdd):
    """Range, overlap, gains and lock estimate read off the band table."""
    low, high = window(vdd)
    mid = vdd / 2

    def frequency(band, vctrl):
        return operating(band, vctrl)[0]

    bottoms = np.array([frequency(band, low) for band in range(BANDS)])
    tops = np.array([frequency(band, high) for band in range(BANDS)])
    found = measure.band_set(bottoms, tops)
    figures = {"fmin_ghz": found["fmin"] / 1e9, "fmax_ghz": found["fmax"] / 1e9,
               "overlap_pct": found["overlap"] * 100, "band_span_steps_min": found["span_steps_min"]}

    chosen = measure.nearest_band(bottoms, tops, F_TARGET)
    lock, reached = measure.control_for(lambda vctrl: frequency(chosen, vctrl), F_TARGET, low, high)
    ratios = []
    for band in sorted({0, chosen, BANDS - 1}):
        secant = (frequency(band, HOLD_HI * vdd) - frequency(band, HOLD_LO * vdd)) / ((HOLD_HI - HOLD_LO) * vdd)
        below, above = frequency(band, mid - 0.01), frequency(band, mid + 0.01)
        local = (above - below) / 0.02
        ratios.append(local / secant)
        if band == chosen:
            figures["kv_mid_ghz_per_v"] = local / 1e9
            figures["kv_secant_ghz_per_v"] = secant / 1e9
            figures["kv_over_f_per_v"] = local / (0.5 * (below + above))
            if low + 0.01 < lock < high - 0.01:
                kv_lock = (frequency(band, lock + 0.01) - frequency(band, lock - 0.01)) / 0.02
                figures["kv_lock_ghz_per_v"] = kv_lock / 1e9
                ratios.append(kv_lock / secant)
    figures["slope_ratio_min"] = min(ratios)
    figures["slope_ratio_max"] = max(ratios)
    figures["lock_band"] = chosen
    figures["lock_vctrl_estimate_v"] = lock
    if not reached:
        print(f"osc: band {chosen} does not reach {F_TARGET / 1e9:g} GHz inside the window", file=sys.stderr)
    return figures


# RANGE AT 3 SIGMA

def end_currents(setting, clock, name, seed, params):
    """Band 0's leg current at the window's bottom and band 15's at its top, drawn from seed, or
    without mismatch for seed None."""
    temp = setting.corner.temp
    warm = dict(warm_start=WARM_START, temp_stop=temp, temp_step=temp - WARM_START) if temp < 0 else {}
    output = run_deck(setting, clock, "osc_seeds", setting.folder / "osc_seeds" / name, "osc_ends_mismatch",
                      setting.netlist, seed, mismatch=int(seed is not None), **params, **warm)
    found = {key: value for key, value in re.findall(r"(?m)^\s*(band0_bottom|band15_top)\s*=\s*(\S+)", output)}
    if set(found) != {"band0_bottom", "band15_top"}:
        raise SimulationError(f"the {name} run printed no band 0 or band 15 current")
    currents = float(found["band0_bottom"]), float(found["band15_top"])
    if min(currents) < 1e-6:
        raise SimulationError(f"the {name} run's legs carry {min(currents):g} A, so the source missed the foot")
    return currents


def seed_ends(setting, clock, legs, operating):
    """Band 0's bottom and band 15's top for every seed of the bias's and legs' mismatch.

    Each seed's legs are run at DC with the foot at the nominal table's level, and its frequency is
    where the ring's current meets the nominal legs scaled by the seed's own current ratio. The
    ring's own mismatch is not drawn.
    """
    vdd = setting.corner.vdd
    low, high = window(vdd)
    feet = operating(0, low)[1], operating(BANDS - 1, high)[1]
    params = dict(vctrl_low=low, vctrl_high=high, foot_low=feet[0], foot_high=feet[1])
    nominal = end_currents(setting, clock, "nominal", None, params)

    # the seed deck against the table's own leg sweep at the same points
    vctrl, foot, currents = legs[:3]
    table = [float(RegularGridInterpolator((foot, vctrl), currents[band])((level, control)))
             for band, level, control in ((0, feet[0], low), (BANDS - 1, feet[1], high))]
    agreement = max(abs(found / expected - 1) for found, expected in zip(nominal, table))

    draws = np.array([end_currents(setting, clock, f"seed{seed:02d}", seed, params) for seed in SEEDS])
    if len(set(np.round(draws[:, 0], 12))) < len(SEEDS):
        raise SimulationError("the seeds did not draw distinct offsets")
    figures, frequencies = seed_figures(operating, vdd, nominal, draws)
    np.savetxt(setting.folder / "osc_seeds" / "seeds.csv", np.column_stack([list(SEEDS), draws, frequencies]),
               delimiter=",", fmt="%.9g", header="seed,band0_bottom_a,band15_top_a,band0_bottom_hz,band15_top_hz")
    return figures | {"seed_deck_table_error_pct": agreement * 100}


def seed_figures(operating, vdd, nominal, draws):
    """Range ends at 3 sigma from each seed's (band 0 bottom, band 15 top) leg currents, taken over
    the nominal deck's own currents, and each seed's two frequencies."""
    low, high = window(vdd)
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 2 or draws.shape[1] != 2 or draws.shape[0] < 3 or not np.all(np.isfinite(draws)):
        raise ValueError("the seeds' currents must be three or more finite (bottom, top) pairs")
    if min(nominal) <= 0 or np.any(draws <= 0):
        raise ValueError("leg currents must be positive")
    frequencies = np.array([(operating(0, low, bottom / nominal[0])[0],
                             operating(BANDS - 1, high, top / nominal[1])[0]) for bottom, top in draws])
    bottoms, tops = frequencies[:, 0], frequencies[:, 1]
    fmin, fmax = measure.range_ends(bottoms, tops)
    figures = {"fmin_3sigma_ghz": fmin / 1e9, "fmax_3sigma_ghz": fmax / 1e9,
               "fmin_sigma_pct": measure.spread_pct(bottoms), "fmax_sigma_pct": measure.spread_pct(tops),
               "fmin_seeds_mean_ghz": float(np.mean(bottoms)) / 1e9, "fmax_seeds_mean_ghz": float(np.mean(tops)) / 1e9,
               "band0_current_sigma_pct": measure.spread_pct(draws[:, 0]),
               "band15_current_sigma_pct": measure.spread_pct(draws[:, 1])}
    return figures, frequencies



def warmup(setting, clock, band, operating):
    """vctrl at which the band gives the target at each warm-up temperature, over the leg grid.

    The rings are held at the band table's levels, because the target's foot level moves by about
    80 mV from 125 to -40 C at ss (0.430 to 0.351 V). At the corner's own temperature the band
    table serves.
    """
    vdd = setting.corner.vdd
    grid = bands.leg_grid(vdd)
    levels = np.round(bands.TABLE_LEVELS * vdd, 4)
    figures = {}
    for label, temp in bands.WARMUP:
        if temp == setting.corner.temp:
            def frequency(control, operating=operating):
                return operating(band, control)[0]
        else:
            warm = bands.at_temperature(setting, temp, label)
            legs = bands.leg_currents(warm, clock, [band], grid, name=f"osc_warmup_{label}_legs")
            held = bands.held_rings(warm, clock, levels, legs[3], name=f"osc_warmup_{label}_ring",
                                    stop=bands.TABLE_STOP)
            _, warm_operating = bands.band_table(legs, held, vdd, method="spline")

            def frequency(control, operating=warm_operating):
                return operating(0, control)[0]

        vctrl, reached = measure.control_for(frequency, F_TARGET, grid[0][0], grid[0][-1])
        if not reached:
            end = window(vdd)[0] if vctrl == grid[0][0] else window(vdd)[1]
            print(f"osc: at {temp:g} C band {band} runs {frequency(grid[0][0]) / 1e9:.3f} to "
                  f"{frequency(grid[0][-1]) / 1e9:.3f} GHz from {grid[0][0]:g} to {grid[0][-1]:g} V, so "
                  f"warmup_vctrl_{label}_v is the window end it hits, {end:.3f} V", file=sys.stderr)
            vctrl = end
        figures[f"warmup_vctrl_{label}_v"] = vctrl
    return figures


def osc(setting, clock, warm=False):
    vdd = setting.corner.vdd
    low, high = window(vdd)
    mid = vdd / 2

    # band table
    legs = bands.leg_currents(setting, clock, name="osc_legs")
    forced = bands.held_rings(setting, clock, np.round(bands.TABLE_LEVELS * vdd, 4), legs[3], name="osc_ring",
                              stop=bands.TABLE_STOP)
    _, operating = bands.band_table(legs, forced, vdd, method="spline")
    figures = band_figures(operating, vdd)
    chosen = figures["lock_band"]

    # check ring and supply pair
    points = [(chosen, mid, "vddr"), (chosen, mid, "vring_hi"), (chosen, mid, "vring_lo")]
    free = bands.free_rings(setting, clock, points, legs[3], name="osc_free")
    figures["table_check_error_pct"] = bands.table_check(operating, free) * 100
    figures["supply_sensitivity"] = bands.supply_sensitivity(free, vdd)

    # divider edges
    corners = [Point("edge0", 0, low, divider=True), Point("edge15", 15, high, divider=True)]
    table = run_grid(setting, clock, "osc_edges", corners, EDGES_STOP, STEPS[0], nr_held=True)
    figures["missing_edges"] = sum(missing_edges(table, point.name, vdd) for point in corners)

    # about half the bench's CPU time at tt, so it runs under make warmup and not in CI
    if warm:
        figures |= warmup(setting, clock, chosen, operating)
    else:
        print("osc: the lock band's warm-up vctrl was not run (make warmup runs it)", file=sys.stderr)
    figures |= seed_ends(setting, clock, legs, operating)
    return figures
