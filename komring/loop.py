"""Loop bench: the closed loop on transistors at N = 16 with the ripple on the ring supply."""

import argparse
import dataclasses
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, mismatch, model
from .fit import measure_fit
from .harness import (F_REF, F_TARGET, HOLD_HI, HOLD_LO, N_LOOP, RIPPLE_PERIOD, STEPS, T_REF, TRIM_TARGET, VDD_NOMINAL,
                    Point, fixed_deck, grid_frequencies, nr_level, read_table, report, ring_supply, window)
from .spice import ROOT, Setting, SimulationError, run


def band_search(setting, clock):
    """Binary search from the MSB for the highest band at or below the target at mid, then the nearer
    of that band and the next, as the logic does it."""
    vdd = setting.corner.vdd
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        found, _ = grid_frequencies(setting, clock, f"search_b{trial}", [Point("b", trial, vdd / 2)], span=8e-9)
        if found["b"] <= F_TARGET:
            band = trial
    pair = [Point(f"b{band}", band, vdd / 2)] + ([Point(f"b{band + 1}", band + 1, vdd / 2)] if band < 15 else [])
    found, _ = grid_frequencies(setting, clock, "search_pair", pair, span=8e-9)
    nearest = min(found, key=lambda name: abs(found[name] - F_TARGET))
    return int(nearest[1:]), found[nearest]


def trim(setting, clock, band, f_mid):
    """DAC code from the gain between the hold taps, and a first lock estimate on the parabola
    through the taps and mid, with that parabola's slope there."""
    vdd = setting.corner.vdd
    points = [Point("hl", band, HOLD_LO * vdd), Point("hh", band, HOLD_HI * vdd)]
    found, _ = grid_frequencies(setting, clock, "trim", points, span=8e-9)
    kv = (found["hh"] - found["hl"]) / ((HOLD_HI - HOLD_LO) * vdd)
    code = trim_code(kv, vdd)
    xs = np.array([HOLD_LO, 0.5, HOLD_HI]) * vdd
    ys = np.array([found["hl"], f_mid, found["hh"]])
    guess = lock_estimate(xs, ys, vdd)
    return code, kv, guess, parabola_slope(xs, ys, guess)


def trim_code(kv, vdd):
    """DAC code for the gain kv between the hold taps. The logic's count target is fixed, so its gain
    target falls as the taps' span grows with vdd."""
    if not kv > 0:
        raise SimulationError(f"the ring does not speed up between the hold taps ({kv:g} Hz/V)")
    return int(np.clip(round(TRIM_TARGET * VDD_NOMINAL / vdd / (kv / 1e9) - 1), 0, 15))


def lock_estimate(xs, ys, vdd):
    """vctrl at the target on a parabola through three points, the root nearest mid."""
    low, high = window(vdd)
    roots = np.roots(np.polyfit(xs, np.asarray(ys) - F_TARGET, 2))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and low - 0.1 <= root.real <= high + 0.1]
    if not roots:
        return float(np.interp(F_TARGET, ys, xs))
    return float(min(roots, key=lambda root: abs(root - vdd / 2)))


def open_loop(setting, clock, name, band, values, step, start=4e-9, as_loop=False):
    """Average output frequency of ring, buffer and divider open loop over one ripple period from
    start. With as_loop, nr and vref are held at the loop deck's nr_start and vref_start and en is
    driven as the loop deck drives it."""
    points = [Point(f"s{index}", band, value, divider=True) for index, value in enumerate(values)]
    found, _ = grid_frequencies(setting, clock, name, points, start=start, span=RIPPLE_PERIOD, step=step,
                                nr_held=as_loop, loop_enable=as_loop)
    return np.array([found[point.name] for point in points])


def search_lock(setting, clock, band, guess, slope, start, tolerance=0.02e-3, tries=5):
    """vctrl at which ring, buffer and divider run at the target on average with the ripple on vddr,
    at the closed loop's own step, over the ripple period from start.

    Newton's method on single points, with the slope of the trim's parabola at the guess: the slope
    need not be exact, since each step only has to shrink the error. The last point run is the start
    voltage, so its frequency error is measured, not predicted.
    """
    if slope <= 0:
        raise SimulationError(f"the ring does not speed up with vctrl near {guess:.4f} V")
    value = guess
    for attempt in range(tries):
        measured = float(open_loop(setting, clock, f"lock_search{attempt}", band, [value], STEPS[1], start,
                                   as_loop=True)[0])
        error = (measured - F_TARGET) / slope
        if abs(error) <= tolerance:
            return float(value), measured
        value -= error
    raise SimulationError(f"the lock voltage search did not close in {tries} runs (last {value:.5f} V)")


def parabola_slope(xs, ys, at):
    """Slope at one voltage of the parabola through three points."""
    return float(np.polyval(np.polyder(np.polyfit(xs, ys, 2)), at))


# The deck holds vctrl, vc1, nr and vref until the dividers have left reset, at 8 ns in the first
# probe and later in the runs (start_timing). The step run's holds open HOLD_LEAD before the first
# divided edge of the fine-step probe, which is before that edge at the coarse step too.
LOOP_RESET = 8e-9
HOLD_LEAD = 0.1e-9


def loop_run(setting, clock, name, band, code, vstart, ref_delay, stop, step, hold_release, reset=LOOP_RESET,
             **options):
    nr_start, vref_start = nr_level(setting, clock)
    vring_start, ldo_ref_start, _ = ring_supply(setting, clock)
    deck = fixed_deck(setting, "loop", band=band, code=code, m=N_LOOP // 2, vstart=vstart, ref_delay=ref_delay,
                      tstep=step, tstop=stop, reset_release=reset, hold_release=hold_release,
                      nr_start=nr_start, vref_start=vref_start, vring_start=vring_start,
                      ldo_ref_start=ldo_ref_start, ldo_bypass=int(setting.ldo_bypass), ripple=setting.ripple,
                      **options)
    folder = setting.folder / name
    clock.run(name, deck, folder)
    return read_table(folder / "loop.dat")


def first_feedback_edge(setting, clock, band, code, vlock, step, name=None, reset=LOOP_RESET):
    """Where the first divided edge falls in a run with no reference edge and every hold closed
    throughout.

    Up to the reference's first edge and the holds' release the lock run is this run, so its first
    divided edge falls at the same time.
    """
    stop = reset + 6e-9
    table = loop_run(setting, clock, name or f"loop_start_{step * 1e12:.2f}ps", band, code, vlock,
                     ref_delay=1.0, stop=stop, step=step, hold_release=stop, reset=reset)
    edges = measure.rising_edges(table["time"], table["v(fb)"], setting.corner.vdd / 2)
    edges = edges[edges > reset]
    if not len(edges):
        raise SimulationError("no feedback edge within 6 ns of the divider reset")
    return float(edges[0])


def ripple_zero(time):
    """The zero crossing of the supply ripple nearest time. The ripple is a sine from zero at 0 s."""
    half = RIPPLE_PERIOD / 2
    return round(time / half) * half


def start_timing(first_fb):
    """Divider reset and holds' release of the lock run, from the first divided edge of a probe with
    the reset at LOOP_RESET.

    The holds open at the ripple's zero crossing nearest that edge, so the filters, nr and vref are
    let go with the supply at its mean. The reset moves by as much as puts the first divided edge at
    least HOLD_LEAD after the release, so the first reference edge acts on free filters. The divider
    counts whole ring periods from its reset, so the move carries one ring period more.
    """
    release = ripple_zero(first_fb)
    reset = LOOP_RESET + max(0.0, release + HOLD_LEAD + 1 / F_TARGET - first_fb)
    if not release > reset:
        raise SimulationError(f"the ripple's zero crossing at {release * 1e9:g} ns comes before the divider "
                              f"reset at {reset * 1e9:.3f} ns")
    return reset, release


def free_start(setting, clock, band, code, vlock, estimate, release, reset=LOOP_RESET):
    """The first divided edge of the lock run and the output frequency of its ring at the start, from
    a run of the lock deck with no reference edge: vctrl and vc1 stay at vlock, nr and vref are let go
    at the release and the pump is turned off there.

    Up to the first divided edge the lock run differs from this run only in that its pump is on and
    vctrl is let go, and with no reference edge yet the pump does not act. The frequency is read over
    five divided periods from that edge, exactly one ripple period, so the ripple's swing cancels.
    estimate is the edge's time from the coarse probe, with a reference period of slack behind it.
    """
    periods = round(RIPPLE_PERIOD / T_REF)
    stop = estimate + RIPPLE_PERIOD + T_REF
    table = loop_run(setting, clock, "loop_free", band, code, vlock, ref_delay=1.0, stop=stop, step=STEPS[1],
                     hold_release=release, reset=reset, free_hold=1, pump_off=release)
    if "v(fb)" not in table:
        raise SimulationError("the free run wrote no v(fb)")
    fb = measure.rising_edges(table["time"], table["v(fb)"], setting.corner.vdd / 2)
    fb = fb[fb > reset]
    if len(fb) < periods + 1:
        raise SimulationError(f"the free run gave {len(fb)} divided edges after the reset, not {periods + 1}")
    return float(fb[0]), measure.divided_frequency(fb, N_LOOP, periods)


def start_figures(table, vdd, first_fb, release, settled_error):
    """Settling of the lock run's edge error, the move of nr over its first ripple period, and the
    ripple on vddr at the release."""
    for name in ("time", "v(xdut.nr)", "v(vddr)"):
        if name not in table:
            raise SimulationError(f"the loop run wrote no {name}")
    errors_all = read_window(table, vdd, 0, 2)[1]
    time = table["time"]
    return {
        "settling_cycles": measure.settling_cycles(errors_all, settled_error, 1e-12, round(RIPPLE_PERIOD / T_REF)),
        "nr_move_uv": measure.change_over(time, table["v(xdut.nr)"], first_fb, first_fb + RIPPLE_PERIOD) * 1e6,
        "release_ripple_mv": (float(np.interp(release, time, table["v(vddr)"])) - vdd) * 1e3,
    }


# MODEL COMPARISON

def model_edge_errors(fit, band, code, vctrl, first_error, cycles, freq_offset=0.0):
    """Edge errors of the model over cycles reference edges, the first of them first_error after
    the first feedback edge (fb minus ref, as the transistor run reads it)."""
    controls = model.Controls(band=band, code=code, n=N_LOOP, bias_en=True, vco_en=True, pump_en=False,
                              hold=None, divider_reset=False)
    probe = model.Loop(fit, vctrl=vctrl, vc1=vctrl, ref_delay=1.0, freq_offset=freq_offset)
    first = probe.advance(controls, 2 * T_REF)
    if not first:
        raise SimulationError("the model gave no feedback edge in two reference periods")
    plant = model.Loop(fit, vctrl=vctrl, vc1=vctrl, ref_delay=first[0] - first_error, freq_offset=freq_offset)
    controls.pump_en = True
    # a reference period a call, as the logic's bench drives it, so every edge is paired in time
    for index in range(cycles):
        plant.advance(controls, plant.ref_delay + (index + 0.5) * T_REF)
    errors = np.array([error for _, error in plant.edge_errors])
    if errors.size < cycles - 1 or not np.all(np.isfinite(errors)):
        raise SimulationError("the model lost its feedback edges in the step run")
    return errors


def model_error_pct(transistor, modelled):
    """Largest gap between the two edge-error sequences over the cycles both have, as a percentage
    of the transistor sequence's largest magnitude."""
    transistor, modelled = np.asarray(transistor, float), np.asarray(modelled, float)
    count = min(transistor.size, modelled.size)
    if count < 8:
        raise ValueError(f"only {count} cycles to compare")
    peak = float(np.max(np.abs(transistor[:count])))
    if peak <= 0:
        raise ValueError("the transistor step response has no amplitude")
    return float(np.max(np.abs(transistor[:count] - modelled[:count])) / peak * 100)


def step_comparison(setting, clock, band, code, vlock, first_fb, reset, cycles=16, step=150e-12):
    """The loop from the lock voltage with the reference 150 ps late, at the coarse step, on
    transistors and on the model bench's own fit of this corner, made afresh by the same code. The
    model starts from the frequency offset measured open loop at that step, as the loop starts the
    ring and over its first ripple period; nothing else is taken from this bench. The closed-loop
    time constant is near 5 reference cycles, so 16 cycles hold the whole response."""
    f_open = float(open_loop(setting, clock, "step_open_loop", band, [vlock], STEPS[0], first_fb, as_loop=True)[0])
    ref_delay = first_fb + step - 10e-12
    stop = ref_delay + cycles * T_REF + 0.2e-9
    table = loop_run(setting, clock, "step", band, code, vlock, ref_delay, stop, STEPS[0], first_fb - HOLD_LEAD,
                     reset=reset)
    vdd = setting.corner.vdd
    ref = measure.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    fb = measure.rising_edges(table["time"], table["v(fb)"], vdd / 2)
    _, transistor = measure.paired_edges(ref, fb)
    # the transistor run starts with the bias settled, so the fit's own start is taken out
    fit = dataclasses.replace(measure_fit(setting, clock)[0], bias_settle=0.0)
    first = fb[fb > reset][0]
    settled = float(np.interp(first - HOLD_LEAD / 2, table["time"], table["v(vctrl)"]))
    offset = f_open - fit.frequency(band, vlock)
    modelled = model_edge_errors(fit, band, code, settled, transistor[0], len(transistor), freq_offset=offset)
    # the same comparison on the fit with its gain scaled by 1.3 about the lock point, which it must see
    scaled = model_edge_errors(kv_scaled(fit, band, vlock, 1.3), band, code, settled, transistor[0],
                               len(transistor), freq_offset=offset)
    return {"model_error_pct": model_error_pct(transistor, modelled),
            "model_error_kv_scaled_pct": model_error_pct(transistor, scaled),
            "model_fit_offset_ppm": offset / F_TARGET * 1e6,
            "step_initial_error_ps": transistor[0] * 1e12,
            "step_peak_error_ps": float(np.max(np.abs(transistor))) * 1e12,
            "step_open_loop_ghz": f_open / 1e9}, fit


def kv_scaled(fit, band, vctrl, factor):
    """The fit with every band's tuning curve stretched by factor about its frequency at vctrl."""
    table = []
    for index in range(len(fit.band_hz)):
        centre = fit.frequency(index, vctrl)
        table.append([centre + factor * (value - centre) for value in fit.band_hz[index]])
    return dataclasses.replace(fit, band_hz=table)


def lock_start(setting, clock, band, code, guess, slope):
    """Divider reset, holds' release, lock voltage with its open-loop frequency, and the lock run's
    first divided edge with its ring's start frequency."""
    # LOCK VOLTAGE
    # The search reads the ring over the closed loop's first ripple period. Its start is the first
    # divided edge at the trim's guess, moved with the reset, which is within a ring period of the
    # edge at the lock voltage.
    probe = first_feedback_edge(setting, clock, band, code, guess, STEPS[0], name="loop_start_guess")
    reset, release = start_timing(probe)
    estimate = probe + reset - LOOP_RESET
    vlock, f_open = search_lock(setting, clock, band, guess, slope, estimate)

    # START FREQUENCY
    first_fb, f_start = free_start(setting, clock, band, code, vlock, estimate, release, reset)
    if not release < first_fb:
        raise SimulationError(f"the first divided edge at {first_fb * 1e9:.3f} ns comes before the release")
    return reset, release, vlock, f_open, first_fb, f_start


def loop(setting, clock, cycles=48, settle=16, late=10e-12):
    """Calibration on transistors, the lock run from the lock voltage with the reference 10 ps late
    read over the cycles after settle, the model comparison on a larger step, and the mismatch that
    the static phase error adds."""
    vdd = setting.corner.vdd
    band, f_mid = band_search(setting, clock)
    code, kv, guess, slope = trim(setting, clock, band, f_mid)

    reset, release, vlock, f_open, first_fb, f_start = lock_start(setting, clock, band, code, guess, slope)

    # LOCK RUN
    # The source's edge reaches mid-rail half its 20 ps rise after it starts. The whole run takes the
    # fine step, because a hand-over to a finer step through the node voltages lost divided edges.
    ref_delay = first_fb + late - 10e-12
    stop = ref_delay + cycles * T_REF + 0.2e-9
    table = loop_run(setting, clock, "loop", band, code, vlock, ref_delay, stop, STEPS[1], release, reset=reset)
    figures = loop_figures(table, vdd, settle, cycles)
    figures |= start_figures(table, vdd, first_fb, release, figures["mean_edge_error_ps"] * 1e-12)
    # vctrl once the holds have opened
    settled = float(np.interp(release + HOLD_LEAD / 2, table["time"], table["v(vctrl)"]))

    figures["start_freq_error_ppm"] = (f_start / F_TARGET - 1) * 1e6

    # SYSTEMATIC PART AND MODEL
    pump = mismatch.net_charge(setting, clock, code, vlock)
    comparison, fit = step_comparison(setting, clock, band, code, vlock, first_fb, reset)
    figures |= comparison

    # the model's own tail for the lock run's start, at the fine step's frequency, beside the row
    tail = model_edge_errors(fit, band, code, settled, figures["initial_error_ps"] * 1e-12, cycles,
                             freq_offset=f_open - fit.frequency(band, vlock))
    figures["model_mean_edge_error_ps"] = measure.mean_edge_error(tail[settle:]) * 1e12

    # MISMATCH
    spread = mismatch.mismatch(setting, clock, code, vlock)
    figures["static_phase_error_ps"] = mismatch.static_phase_error(
        figures["mean_edge_error_ps"] * 1e-12, spread.offset_shift, spread.offset_sigma) * 1e12
    figures |= {f"pump_{name}": value for name, value in pump.figures().items()}
    figures |= spread.figures()
    return figures | {
        "band": band, "code": code, "kv_trim_ghz_per_v": kv / 1e9, "vlock_v": vlock,
        "divider_reset_ns": reset * 1e9, "hold_release_ns": release * 1e9,
        "vctrl_start_error_mv": (settled - vlock) * 1e3,
        "residual_freq_error_ppm": (f_open / F_TARGET - 1) * 1e6, "vlock_slope_ghz_per_v": slope / 1e9}


def read_window(table, vdd, settle, cycles):
    """Edge errors (fb minus ref) of the reference edges settle to cycles - 1, every error of the run,
    and the window's bounds."""
    for name in ("time", "v(ref)", "v(fb)"):
        if name not in table:
            raise SimulationError(f"the loop run wrote no {name}")
    time = table["time"]
    ref = measure.rising_edges(time, table["v(ref)"], vdd / 2)
    fb = measure.rising_edges(time, table["v(fb)"], vdd / 2)
    if len(ref) < cycles:
        raise SimulationError(f"only {len(ref)} reference edges in the loop run")
    start = ref[settle] - T_REF / 2
    stop = ref[cycles - 1] + T_REF / 2
    paired, errors_all = measure.paired_edges(ref, fb)
    keep = (paired > start) & (paired < stop)
    errors = errors_all[keep]
    if len(errors) < cycles - settle - 1:
        raise SimulationError(f"only {len(errors)} paired edges in the read window")
    return errors, errors_all, start, stop


def loop_figures(table, vdd, settle, cycles):
    time = table["time"]
    errors, errors_all, start, stop = read_window(table, vdd, settle, cycles)
    out = measure.rising_edges(time, table["v(clkout)"], vdd / 2)
    out = out[(out > start) & (out < stop)]
    # source currents flow out of the positive node, so the circuit draws minus them
    power = -(table["i(vdd)"] * vdd) - table["i(vddr)"] * table["v(vddr)"]
    return {
        "lock_error_ps": measure.lock_error(errors) * 1e12,
        "mean_edge_error_ps": measure.mean_edge_error(errors) * 1e12,
        "drift_ps": measure.drift(errors) * 1e12,
        "initial_error_ps": errors_all[0] * 1e12,
        "ref_spur_dbc": measure.spur_dbc(out, F_REF),
        "supply_jitter_pp_ps": measure.period_jitter_pp(out) * 1e12,
        "power_mw": measure.mean_power(time, power, np.ones_like(time), start, stop) * 1e3,
        "fout_ghz": (len(out) - 1) / (out[-1] - out[0]) / 1e9,
        "read_cycles": len(errors),
    }


# LONG RUN

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_default(name, key):
    """A .param default of a deck in benches/, as a number."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    found = re.search(rf"^\.param\b.*?\s{key}=([-+0-9.eE]+)([fpnum]?)\s", text + "\n", re.M)
    if not found:
        raise SimulationError(f"benches/{name}.sp has no numeric .param {key}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def long_run(setting, cycles, late, minutes):
    """The lock run from the deck's own defaults (the tt, wire 1 lock run of the CI), held for cycles
    reference edges with the reference late by late (early if negative)."""
    first_fb = deck_default("loop", "hold_release") + HOLD_LEAD
    ref_delay = first_fb + late - 10e-12
    stop = ref_delay + cycles * T_REF + 0.2e-9
    deck = fixed_deck(setting, "loop", ref_delay=ref_delay, tstop=stop)
    name = f"loop_{cycles}_{late * 1e12:+.0f}ps"
    folder = setting.folder / name
    run(deck, folder, "loop", minutes=minutes)
    return read_table(folder / "loop.dat")


def windows(table, vdd, spans):
    """Mean edge error and drift over each (settle, cycles) window of one run, in ps, the window
    named by its first and last reference edge counted from 1."""
    figures = {}
    for settle, cycles in spans:
        errors = read_window(table, vdd, settle, cycles)[0]
        figures[f"mean_edge_error_{settle + 1}_{cycles}_ps"] = measure.mean_edge_error(errors) * 1e12
        figures[f"drift_{settle + 1}_{cycles}_ps"] = measure.drift(errors) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="long closed-loop run of the loop deck's defaults")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--late", type=float, default=10, help="reference lateness in ps, negative for early")
    parser.add_argument("--minutes", type=float, default=240)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)
    if (args.corner, args.wire) != ("tt", 1):
        # the deck's start values were searched at tt, wire 1 only
        print("the loop deck's defaults hold at tt, wire 1 only", file=sys.stderr)
        return 1

    def work(clock):
        setting = Setting.local(args.corner, args.wire, Path(args.folder).resolve())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        table = long_run(setting, args.cycles, args.late * 1e-12, args.minutes)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        clock.minutes["long_run"] = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60
        spans = [(16, 48)] + ([(args.cycles - 50, args.cycles)] if args.cycles >= 100 else [])
        figures = windows(table, setting.corner.vdd, spans)
        return figures | {"initial_error_ps": read_window(table, setting.corner.vdd, 16, 48)[1][0] * 1e12}

    return report("loop long run", work)


if __name__ == "__main__":
    sys.exit(main())
