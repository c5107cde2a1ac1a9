"""Model bench: the loop model's inputs measured on transistors, its fit, and the loop figures over N."""

import argparse
import dataclasses
import importlib
import math
import resource
import sys

import numpy as np

from . import measure
from .bands import TABLE_LEVELS, TABLE_STOP, WARMUP, at_temperature, band_table, held_rings, leg_currents, leg_grid
from .fit import measure_fit
from .harness import (F_REF, HOLD_HI, HOLD_LO, TRIM_TARGET, VDD_NOMINAL, local_setting, report, simulated_netlist,
                      window)
from .mismatch import keep_operating_point, run_deck
from .model import BANDS, Controls, Loop, TableRamp, supply_step_error
from .spice import Setting, SimulationError
from .spice import values as measure_values

DIVISIONS = (12, 14, 16, 18, 20)
TRIM_WINDOW = 160           # reference cycles of each trim count
# A window of whole reference periods holds the floor or the ceiling of the exact count of fb edges,
# so each trim count is judged at both and never one below the floor.
COUNT_ERRORS = (0, 1)


# CALIBRATION AND LOOP FIGURES

def trim_count_target(vdd_nominal=VDD_NOMINAL):
    """The trim's fixed count target over TRIM_WINDOW: (code + 1) dC for TRIM_TARGET at N = 16."""
    span = (HOLD_HI - HOLD_LO) * vdd_nominal
    return TRIM_TARGET / 16 * 1e9 * span * TRIM_WINDOW / F_REF


def counts(fit, band, vctrl, n, cycles):
    return cycles * fit.frequency(band, vctrl) / (n * fit.f_ref)


def trimmed_code(fit, band, n, error_lo=0, error_hi=0):
    low = math.floor(counts(fit, band, fit.hold["lo"], n, TRIM_WINDOW)) + error_lo
    high = math.floor(counts(fit, band, fit.hold["hi"], n, TRIM_WINDOW)) + error_hi
    difference = high - low
    if difference <= 0:
        return None
    return int(np.clip(round(trim_count_target() / difference) - 1, 0, 15))


def reference_calibration(fit, n):
    """Band nearest the target at mid among those that reach it between the hold taps, and its code."""
    target = n * fit.f_ref
    reaching = [band for band in range(BANDS)
                if fit.frequency(band, fit.hold["lo"]) <= target <= fit.frequency(band, fit.hold["hi"])]
    if not reaching:
        return None, None
    band = min(reaching, key=lambda item: abs(fit.frequency(item, fit.hold["mid"]) - target))
    return band, trimmed_code(fit, band, n)


def gain_error(fit, band, code, n):
    """(code + 1) times the local count slope at lock, over the trim's count target, minus one."""
    vctrl = fit.lock_vctrl(band, n)
    local = fit.kv(band, vctrl) * (fit.hold["hi"] - fit.hold["lo"]) * TRIM_WINDOW / (n * fit.f_ref)
    return (code + 1) * fit.code_scale(code) * local / trim_count_target() - 1


def trim_errors(fit, band, n):
    """Gain error of the trimmed code with each trim count at the floor or the ceiling of its exact value."""
    errors = []
    for error_lo in COUNT_ERRORS:
        for error_hi in COUNT_ERRORS:
            code = trimmed_code(fit, band, n, error_lo, error_hi)
            if code is None:
                raise ValueError(f"band {band} gives no count difference at N = {n}")
            errors.append(gain_error(fit, band, code, n))
    return errors


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=abs)


def loop_figures(fit, picks):
    """Bandwidth, phase margin, lock point and trim error over the divisions, at the picked band and code."""
    figures = {}
    bandwidths, margins, offsets, errors = [], [], [], []
    for n in DIVISIONS:
        band, code = picks[n]
        figures[f"band_n{n}"] = band
        figures[f"code_n{n}"] = code
        response = fit.response(code, n, band)
        bandwidths.append(response["bandwidth"])
        margins.append(response["phase_margin"])
        offsets.append(response["vctrl"] - fit.hold["mid"])
        errors += trim_errors(fit, band, n)
        figures[f"bw_n{n}_mhz"] = response["bandwidth"] / 1e6
    figures |= {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6,
                "pm_min_deg": min(margins), "lock_vctrl_minus_mid_mv": worst(offsets) * 1e3,
                "trim_gain_error_pct": worst(errors) * 100}
    return figures


# PUMP UNIT SPREAD

IU_SEEDS = 30


def iu_spread(setting, clock, code, seeds=IU_SEEDS):
    """The pump's mean static current at code, (up + down) / 2, on the nominal circuit and on each of
    fixed seeds 1 to seeds, bias and pump drawn together (benches/mismatch_iu.sp)."""
    folder = setting.folder / "iu_spread"
    levels = dict(code=code, vctrl_level=setting.corner.vdd / 2)
    nominal = pump_mean_current(run_deck(setting, clock, "iu_spread", folder / "nominal", "mismatch_iu",
                                simulated_netlist(setting), order=("source", "gmin"), mismatch=0, keep_op=1,
                                **levels))
    nodeset = keep_operating_point(folder / "nominal")
    drawn = [pump_mean_current(run_deck(setting, clock, "iu_spread", folder / f"seed{seed:02d}", "mismatch_iu",
                               setting.netlist, seed, nodeset, ("nodeset", "source", "gmin"), **levels))
             for seed in range(1, seeds + 1)]
    return nominal, np.array(drawn)


def pump_mean_current(output):
    """(up + down) / 2 from the up_current and down_current lines of a pump spread run."""
    found = {name: value for name, value in measure_values(output).items() if name.endswith("_current")}
    if set(found) != {"up_current", "down_current"} or not min(found.values()) > 0:
        raise SimulationError(f"the pump spread run printed {found or 'no currents'}")
    return (found["up_current"] + found["down_current"]) / 2


def spread_scales(nominal, drawn):
    """Iu at the seeds' mean less and plus 3 sigma, each over the nominal circuit's."""
    drawn = measure._series("pump currents over the seeds", drawn, 2)
    if not nominal > 0 or np.any(drawn <= 0):
        raise ValueError("the pump currents must be positive")
    mean, sigma = float(drawn.mean()), float(drawn.std(ddof=1))
    return (mean - 3 * sigma) / nominal, (mean + 3 * sigma) / nominal


def spread_codes(fit, band, n, picked):
    """The picked code and every code that the trim gives with its counts at floor or ceiling."""
    codes = {picked}
    for error_lo in COUNT_ERRORS:
        for error_hi in COUNT_ERRORS:
            code = trimmed_code(fit, band, n, error_lo, error_hi)
            if code is None:
                raise ValueError(f"band {band} gives no count difference at N = {n}")
            codes.add(code)
    return sorted(codes)


def spread_figures(fit, picks, scales):
    """Least and greatest bandwidth and least phase margin over the divisions with Iu at each scale,
    at every code that the trim can give at the picked band."""
    figures, margins = {}, []
    for label, scale in zip(("low", "high"), scales):
        scaled = dataclasses.replace(fit, iu=fit.iu * scale)
        bandwidths = []
        for n in DIVISIONS:
            band, code = picks[n]
            for trial in spread_codes(fit, band, n, code):
                response = scaled.response(trial, n, band)
                bandwidths.append(response["bandwidth"])
                margins.append(response["phase_margin"])
        figures |= {f"bw_min_iu_{label}_mhz": min(bandwidths) / 1e6, f"bw_max_iu_{label}_mhz": max(bandwidths) / 1e6}
    figures["pm_min_iu_spread_deg"] = min(margins)
    figures |= {"iu_scale_low": scales[0], "iu_scale_high": scales[1]}
    return figures


def logic_module():
    """The logic's cocotb runner module, or None while it is not in the tree."""
    try:
        module = importlib.import_module("komring.logic")
    except ModuleNotFoundError as error:
        if error.name == "komring.logic":
            return None
        raise
    return module if hasattr(module, "run_cases") and hasattr(module, "CASES") else None


# Run and printed, but not counted in cal_failures: band0_low spans band 0 over the table's whole grid,
# and on the regulated ring's fits that puts hold_lo within one count of the N = 12 target
# (signoff/pending, model-band0-low-premise).
LISTED_MISSES = ("band0_low",)


def logic_figures(logic, path, folder):
    """Failed cases, worst lock time and the band and code picked at each N by the logic around the fit."""
    outcome = logic.run_cases(logic.CASES, path, folder)
    gating = [name for name in logic.CASES if name not in LISTED_MISSES]
    figures = {"cal_failures": logic.count_failures(outcome["cases"], gating)}
    for name in LISTED_MISSES:
        entry = outcome["cases"].get(name)
        figures[f"listed_miss_{name}"] = int(not (isinstance(entry, dict) and entry.get("passed") is True))
    lock = outcome["lock"]
    picks, times = {}, []
    for n in DIVISIONS:
        row = lock.get(n) or {}
        if row.get("band") is not None and row.get("code") is not None:
            picks[n] = (int(row["band"]), int(row["code"]))
        times.append(row.get("lock_time_us"))
    if all(value is not None for value in times):
        figures["lock_time_us"] = max(float(value) for value in times)
    else:
        missing = [n for n, value in zip(DIVISIONS, times) if value is None]
        print(f"model: no lock time at N = {missing}, so lock_time_us is not given", file=sys.stderr)
    failed = [name for name, entry in outcome["cases"].items() if entry.get("passed") is not True]
    if failed:
        print(f"model: logic cases failed: {', '.join(failed)}", file=sys.stderr)
    return figures, picks


def model_bench(setting, clock, warm=False):
    fit, figures = measure_fit(setting, clock)
    path = setting.folder / "fit.json"
    fit.save(path)
    logic = logic_module()
    if logic is None:
        picks = {n: reference_calibration(fit, n) for n in DIVISIONS}
        print("model: the logic's cocotb runner is not in the tree, so band and code come from the "
              "reference calibration, and lock_time_us and cal_failures are not given", file=sys.stderr)
    else:
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        logic_part, picks = logic_figures(logic, path, setting.folder / "logic")
        figures |= logic_part
        clock.minutes["logic"] = cpu_since(started, own)
    missing = [n for n in DIVISIONS if picks.get(n) is None or picks[n][0] is None]
    if missing:
        print(f"model: no band and code at N = {missing}, so the loop figures are not given", file=sys.stderr)
    else:
        figures |= loop_figures(fit, picks)
        for n in DIVISIONS:
            figures[f"reference_code_n{n}"] = reference_calibration(fit, n)[1]
        # the lowest code spreads most, so its spread stands for every N
        lowest = min(code for _, code in picks.values())
        nominal, drawn = iu_spread(setting, clock, lowest)
        figures |= spread_figures(fit, picks, spread_scales(nominal, drawn))
        figures |= {"iu_spread_code": lowest, "iu_spread_sigma_pct": 100 * float(np.std(drawn, ddof=1) / np.mean(drawn))}
        # 35 mV in 10 ns on vin, the regulator's input, at N = 16
        figures["supply_step_error_ps"] = supply_step_error(fit, *picks[16])
    # The warm-up takes about 6 CPU-minutes a corner, so it runs under make warmup and not in CI.
    if warm:
        figures |= warmup(setting, clock, fit, picks, logic)
    else:
        print("model: the warm-up was not run (make warmup runs it)", file=sys.stderr)
    figures |= {"iu_ua": fit.iu * 1e6, "overlap_ps": fit.overlap * 1e12, "divider_delay_ps": fit.divider_delay * 1e12,
                "leakage_na": fit.leakage * 1e9, "charge_zero_fc": fit.charge_zero * 1e15,
                "bias_settle_ns": fit.bias_settle * 1e9, "supply_sensitivity": fit.supply_sensitivity,
                "r_kohm": fit.r / 1e3, "c1_pf": fit.c1 * 1e12, "c2_pf": fit.c2 * 1e12,
                "fmin_ghz": fit.frequency(0, window(fit.vdd)[0]) / 1e9,
                "fmax_ghz": fit.frequency(BANDS - 1, window(fit.vdd)[1]) / 1e9}
    return figures


def cpu_since(children, own):
    """CPU minutes of this process and its children since the two usages given."""
    now_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    now_own = resource.getrusage(resource.RUSAGE_SELF)
    used = sum(getattr(now, field) - getattr(before, field)
               for now, before in ((now_children, children), (now_own, own)) for field in ("ru_utime", "ru_stime"))
    return used / 60


# WARM-UP

WARMUP_N = 16
WARMUP_SPAN = 100e-6        # the die's warm-up, as a linear move of the band table
WARMUP_LOCK = 5e-6          # locked run ahead of the move
WARMUP_JUDGED = 1e-6        # end of the locked run, judged with the move
WARMUP_LIMIT = 100e-12
WARMUP_ENDS = {"up": ("cold", "hot"), "down": ("hot", "cold")}


def warm_rows(setting, clock, bands, rings):
    """Each band's frequency on the leg grid at -40 and 125 C, with the corner's process, supply and passives.

    The held-foot rings do not depend on the band, so each temperature's are run once and kept in rings.
    """
    vdd = setting.corner.vdd
    rows = {}
    for label, temp in WARMUP:
        warm = at_temperature(setting, temp, label, bench="model")
        legs = leg_currents(warm, clock, bands, leg_grid(vdd), name="model_warmup_legs")
        if label not in rings:
            rings[label] = held_rings(warm, clock, np.round(TABLE_LEVELS * vdd, 4), legs[3], name="model_warmup_ring",
                                      stop=TABLE_STOP)
        table, _ = band_table(legs, rings[label], vdd, method="spline")
        rows[label] = dict(zip(bands, table))
    return rows


def warm_fit(fit, rows, temp):
    """The fit with its band table at another temperature and every other part at the corner's.

    Each band in rows takes its own row. The others are scaled at each vctrl by the nearest such
    band's ratio to its row in the fit, because only the bands around the lock band are run at
    other temperatures.
    """
    corner = np.asarray(fit.band_hz, dtype=float)
    if not rows:
        raise ValueError("no band rows to move the table with")
    measured = {}
    for band, row in rows.items():
        row = np.asarray(row, dtype=float)
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        if row.shape != corner.shape[1:] or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise ValueError(f"the row of band {band} is not {corner.shape[1]} positive frequencies")
        measured[band] = row
    table = []
    for band in range(BANDS):
        nearest = min(measured, key=lambda item: (abs(item - band), item))
        table.append((corner[band] * measured[nearest] / corner[nearest]).tolist())
    note = f"{fit.note}; band table at {temp:g} C from band {', '.join(map(str, sorted(measured)))}"
    return dataclasses.replace(fit, band_hz=table, note=note)


def warmup_outcome(edge_errors, levels, start, stop, vdd, limit=WARMUP_LIMIT):
    """Peak edge error, vctrl's range and whether lock held from start to stop.

    levels are (time, vctrl) samples. Lock holds when every edge error is under limit and vctrl
    stays inside the control window. An fb edge with no partner counts as an infinite error.
    """
    from .logic import peak_error

    if not edge_errors or not levels:
        raise ValueError("the warm-up run gave no edge errors or no vctrl")
    peak = peak_error(*zip(*edge_errors), start, stop)
    inside = [value for when, value in levels if start <= when <= stop]
    if peak is None or not inside or not np.all(np.isfinite(inside)):
        raise ValueError("the warm-up run has no edges or no finite vctrl inside its span")
    low, high = window(vdd)
    lowest, highest = float(min(inside)), float(max(inside))
    held = peak < limit and low <= lowest and highest <= high
    return {"peak_ps": peak * 1e12, "vctrl_min_v": lowest, "vctrl_max_v": highest, "vctrl_end_v": float(inside[-1]),
            "lock_held": int(held)}


def warmup_run(start, end, band, code, n=WARMUP_N, span=WARMUP_SPAN, lock=WARMUP_LOCK):
    """The loop locked on start's table at band and code for lock, then the table moved to end's over span."""
    ramp = TableRamp(start, end, span, at=lock)
    vctrl = start.lock_vctrl(band, n)
    loop = Loop(start, vctrl=vctrl, vc1=vctrl, table=ramp)
    controls = Controls(band=band, code=code, n=n, bias_en=True, vco_en=True, pump_en=True, hold=None,
                        divider_reset=False)
    period = 1 / start.f_ref
    levels = []
    for index in range(1, round((lock + span) / period) + 1):
        loop.advance(controls, index * period)
        levels.append((loop.t, loop.vctrl))
    return warmup_outcome(loop.edge_errors, levels, lock - WARMUP_JUDGED, lock + span, start.vdd)


def warm_ends(logic, fits, fit_path, folder):
    """Band and code at N = 16 at each end, and the logic's warm-up cases where it is in the tree.

    The logic's cases lock on the start fit's table, so the band and code they report are the ones
    it picks at that temperature. Without the logic the reference calibration picks them.
    """
    if logic is None:
        return {label: reference_calibration(fits[label], WARMUP_N) for label in fits}, {}
    paths = {}
    for label, warm in fits.items():
        paths[label] = folder / f"fit_{label}.json"
        warm.save(paths[label])
    outcome = logic.run_cases(logic.WARMUP_CASES, fit_path, folder / "logic_warmup", warm_fits=paths)
    ends, cases = {}, {}
    for direction, (start, _) in WARMUP_ENDS.items():
        cases[direction] = outcome["cases"][f"warmup_{direction}"]
        picked = cases[direction].get("lock_band"), cases[direction].get("lock_code")
        ends[start] = picked if None not in picked else (None, None)
    return ends, cases


def timed(clock, name, work, *args):
    """work(*args), its CPU minutes and its children's added to the clock under name."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    try:
        return work(*args)
    finally:
        clock.minutes[name] = clock.minutes.get(name, 0) + cpu_since(*started)


def warm_tables(setting, clock, fit, band, logic):
    """The fits at the two ends, and each end's band, code and logic case.

    The lock band's neighbours are run with it, because the logic may pick one of them at an end and
    their legs cost little beside the ring. A band that the logic picks beyond those is run as well,
    once, and the logic's cases are run again.
    """
    rings, rows = {}, {label: {} for label, _ in WARMUP}
    wanted = {neighbour for neighbour in (band - 1, band, band + 1) if 0 <= neighbour < BANDS}
    for _ in range(2):
        new = sorted(wanted - set(rows["cold"]))
        if new:
            more = warm_rows(setting, clock, new, rings)
            rows = {label: rows[label] | more[label] for label in rows}
        fits = {label: warm_fit(fit, rows[label], temp) for label, temp in WARMUP}
        ends, cases = timed(clock, "warmup_logic", warm_ends, logic, fits, setting.folder / "fit.json", setting.folder)
        wanted |= {picked for picked, _ in ends.values() if picked is not None}
        if wanted <= set(rows["cold"]):
            return fits, ends, cases
    raise ValueError(f"the logic picks bands {sorted(wanted - set(rows['cold']))} at the ends after those were run")


def warmup(setting, clock, fit, picks, logic):
    """Warm-up and cool-down at N = 16 on the model and, where it is in the tree, on the logic's bench.

    warmup_failures counts the runs that lost lock or could not run, every planned run when none could.
    """
    errors = (SimulationError, ValueError) + ((logic.BenchError,) if logic is not None else ())
    runs = len(WARMUP_ENDS) * (1 + (logic is not None))
    try:
        if picks.get(WARMUP_N) is None or picks[WARMUP_N][0] is None:
            raise ValueError(f"no band at N = {WARMUP_N}")
        fits, ends, cases = warm_tables(setting, clock, fit, picks[WARMUP_N][0], logic)
    except errors as error:
        print(f"model: the warm-up did not run: {error}", file=sys.stderr)
        return {"warmup_failures": runs}

    figures, failures = {}, 0
    for direction, (start, end) in WARMUP_ENDS.items():
        band, code = ends[start]
        if logic is not None:
            case = cases[direction]
            passed = case.get("passed") is True
            failures += not passed
            figures[f"warmup_{direction}_logic_passed"] = int(passed)
            if case.get("peak_ps") is not None:
                figures[f"warmup_{direction}_logic_peak_ps"] = float(case["peak_ps"])
            if not passed:
                print(f"model: warmup_{direction} failed: {'; '.join(case.get('failures', []))}", file=sys.stderr)
        if band is None:
            print(f"model: no band and code at the {start} end, so the warm-up {direction} did not run", file=sys.stderr)
            failures += 1
            continue
        try:
            outcome = timed(clock, "warmup_model", warmup_run, fits[start], fits[end], band, code)
        except ValueError as error:
            print(f"model: the warm-up {direction} did not run: {error}", file=sys.stderr)
            failures += 1
            continue
        failures += not outcome["lock_held"]
        figures |= {f"warmup_{direction}_band": band, f"warmup_{direction}_code": code}
        if math.isfinite(outcome["peak_ps"]):
            figures[f"warmup_{direction}_peak_ps"] = outcome["peak_ps"]
        else:
            print(f"model: an fb edge lost its partner in the warm-up {direction}", file=sys.stderr)
        figures |= {f"warmup_{direction}_{key}": outcome[key] for key in ("vctrl_min_v", "vctrl_max_v", "lock_held")}
    figures["warmup_failures"] = failures
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="komring model bench")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    parser.add_argument("--warmup", action="store_true", help="add the warm-up and cool-down cases")
    args = parser.parse_args(argv)
    if args.warmup and not args.corner:
        parser.error("--warmup needs --corner: it runs outside signoff")
    return report("model", lambda clock: model_bench(local_setting("model", args) if args.corner else Setting.from_signoff(),
                                                     clock, warm=args.warmup))


if __name__ == "__main__":
    sys.exit(main())
