"""Oscillator bench: band ends, gain and supply sensitivity of the ring on transistors."""

import numpy as np

from . import measure
from .bench import (F_TARGET, HOLD_HI, HOLD_LO, RESET_RELEASE, STEPS, Point, grid_frequencies, run_grid,
                    window)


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


# The band ends and gains are read on the ring supply without ripple (the specification puts the
# ripple on the loop run), so 8 ns of edges after the 4 ns start suffice; a grid averaged over a
# whole ripple period took twice as long.
SPAN = 8e-9
CLEAN = "vddr_dc"
# the divider check, on the rippled supply, runs 40 ns past the reset: 100 to 250 tap edges at the
# two band ends
EDGES_STOP = 43e-9


def osc(setting, clock):
    vdd = setting.corner.vdd
    low, high = window(vdd)
    mid = vdd / 2
    ends = [Point(f"b{band}{side}", band, value, CLEAN) for band in range(16)
            for side, value in (("lo", low), ("hi", high))]
    # Every ring takes nr from a source at the bias's own operating point. On one shared bias the start
    # of 32 rings kicked nr so far that every band ran 5 to 9% fast at tt, and the nr filter held it.
    found, _ = grid_frequencies(setting, clock, "osc_bands", ends, span=SPAN, nr_held=True)
    lo = np.array([found[f"b{band}lo"] for band in range(16)])
    hi = np.array([found[f"b{band}hi"] for band in range(16)])
    centre = 0.5 * (lo + hi)
    figures = {"fmin_ghz": lo[0] / 1e9, "fmax_ghz": hi[15] / 1e9,
               "overlap_pct": float(np.min((hi[:-1] - lo[1:]) / hi[:-1])) * 100,
               "band_span_steps_min": float(np.min((hi - lo)[1:15] / np.diff(centre)[:14]))}

    chosen = int(np.argmin(np.abs(centre - F_TARGET)))
    lock = float(np.interp(F_TARGET, [lo[chosen], hi[chosen]], [low, high]))
    detail = []
    for band in sorted({0, chosen, 15}):
        for label, value in (("hl", HOLD_LO * vdd), ("hh", HOLD_HI * vdd), ("ml", mid - 0.01), ("mh", mid + 0.01)):
            detail.append(Point(f"d{band}{label}", band, value, CLEAN))
    if low + 0.01 < lock < high - 0.01:
        detail += [Point("lockl", chosen, lock - 0.01, CLEAN), Point("lockh", chosen, lock + 0.01, CLEAN)]
    detail += [Point("suphi", chosen, mid, "vddr_hi"), Point("suplo", chosen, mid, "vddr_lo")]
    fine, _ = grid_frequencies(setting, clock, "osc_detail", detail, span=SPAN, nr_held=True)

    ratios = []
    for band in sorted({0, chosen, 15}):
        secant = (fine[f"d{band}hh"] - fine[f"d{band}hl"]) / ((HOLD_HI - HOLD_LO) * vdd)
        local = (fine[f"d{band}mh"] - fine[f"d{band}ml"]) / 0.02
        ratios.append(local / secant)
        if band == chosen:
            figures["kv_mid_ghz_per_v"] = local / 1e9
            figures["kv_secant_ghz_per_v"] = secant / 1e9
            figures["kv_over_f_per_v"] = local / (0.5 * (fine[f"d{band}ml"] + fine[f"d{band}mh"]))
            if "lockl" in fine:
                kv_lock = (fine["lockh"] - fine["lockl"]) / 0.02
                figures["kv_lock_ghz_per_v"] = kv_lock / 1e9
                ratios.append(kv_lock / secant)
    figures["slope_ratio_min"] = min(ratios)
    figures["slope_ratio_max"] = max(ratios)
    figures["lock_band"] = chosen
    figures["lock_vctrl_estimate_v"] = lock
    middle = 0.5 * (fine["suphi"] + fine["suplo"])
    figures["supply_sensitivity"] = (fine["suphi"] - fine["suplo"]) / middle / (0.02 / vdd)

    corners = [Point("edge0", 0, low, divider=True), Point("edge15", 15, high, divider=True)]
    table = run_grid(setting, clock, "osc_edges", corners, EDGES_STOP, STEPS[0], nr_held=True)
    figures["missing_edges"] = sum(missing_edges(table, point.name, vdd) for point in corners)
    return figures


