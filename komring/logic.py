"""The logic's bench: Icarus reset test and the cocotb bench of komring_ctrl around the loop model."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"
FITTED_CASE = ROOT / "tests/cases/fit_tt.json"
HANDWRITTEN_CASE = ROOT / "tests/cases/fit_handwritten.json"
LOCK_LIMIT = 100e-12
CLOCK_LIMIT = 0.005     # clkout's frequency error allowed while clk_en is high
REGULATOR_SETTLE = 200e-9   # the regulator's start to 1% of its output, after en or a change of mode
N_VALUES = (12, 14, 16, 18, 20)

CASES = [f"lock_n{n}" for n in N_VALUES] + [
    "relock", "gap", "out_of_reach", "band_shift", "slow_start",
    "band0_low", "band15_high", "band0_high", "step_7_8", "gray_capture", "write_m", "no_band",
    "bypass_start", "bypass_in_lock", "bypass_relock",
]
# locked at one end of -40 to 125 C and moved to the other, on the fits of the two ends
WARMUP_CASES = ["warmup_up", "warmup_down"]


class BenchError(RuntimeError):
    pass


# READING

def read_figure(text, name):
    """The integer printed once as 'name = N'."""
    if not isinstance(text, str):
        raise BenchError(f"no output to read {name} from")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"{name} is not in the output")
    if len(found) > 1:
        raise BenchError(f"{name} is printed {len(found)} times")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not an integer") from None


def _times(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase")
    return array


def _flags(name, values, size):
    if len(values) != size:
        raise ValueError(f"{name} has {len(values)} values, {size} expected")
    if any(value not in (0, 1, True, False) for value in values):
        raise ValueError(f"{name} must hold only 0 and 1")
    return np.asarray(values, dtype=bool)


def _errors(error_times, errors):
    times = _times("error_times", error_times)
    values = np.asarray(errors, dtype=float)
    if values.shape != times.shape:
        raise ValueError(f"errors has {values.size} values, {times.size} expected")
    if np.any(np.isnan(values)):
        raise ValueError("errors contain NaN")
    return times, values


# LOCK

def lock_time(cycle_times, lock, error_times, errors, start=0.0, limit=LOCK_LIMIT):
    """Later of lock asserted for good and the edge error staying below limit, from start.

    None when lock is not asserted at the end or the last edge error is at or above limit.
    An infinite error (an edge with no partner) counts as above the limit.
    """
    cycles = _times("cycle_times", cycle_times)
    asserted = _flags("lock", lock, cycles.size)
    times, values = _errors(error_times, errors)
    if not asserted[-1]:
        return None
    dropped = np.nonzero(~asserted)[0]
    locked_at = cycles[dropped[-1] + 1] if dropped.size else cycles[0]
    bad = np.nonzero(~(np.abs(values) < limit))[0]
    if bad.size and bad[-1] == values.size - 1:
        return None
    settled_at = times[bad[-1] + 1] if bad.size else times[0]
    return float(max(locked_at, settled_at) - start)


def lock_violations(cycle_times, lock, error_times, errors, limit=LOCK_LIMIT, exempt=()):
    """Reference edges at which lock is asserted and the edge error is at or above limit.

    Lock at an edge is the value the logic gave at the last cycle at or before it. Edges
    inside an exempt (start, stop) span are not judged.
    """
    cycles = _times("cycle_times", cycle_times)
    asserted = _flags("lock", lock, cycles.size)
    times, values = _errors(error_times, errors)
    index = np.searchsorted(cycles, times, side="right") - 1
    held = np.where(index >= 0, asserted[np.clip(index, 0, None)], False)
    judged = np.ones(times.size, dtype=bool)
    for begin, end in exempt:
        judged &= ~((times >= begin) & (times <= end))
    return int(np.count_nonzero(held & judged & ~(np.abs(values) < limit)))


def peak_error(error_times, errors, start, stop):
    """Largest edge error magnitude from start to stop, or None when no edge falls there."""
    times, values = _errors(error_times, errors)
    inside = (times >= start) & (times <= stop)
    return float(np.max(np.abs(values[inside]))) if np.any(inside) else None


# OUTPUT CLOCK

def clock_errors(starts, frequencies, targets):
    """Start times and relative frequency errors of the reference cycles with clk_en high.

    Each cycle gives clkout's mean frequency over it and its target, N f_ref. No cycle at all is
    an answer (clk_en never rose); a missing record is not.
    """
    if any(values is None for values in (starts, frequencies, targets)):
        raise ValueError("the clock records are missing")
    if len(starts) == len(frequencies) == len(targets) == 0:
        return np.empty(0), np.empty(0)
    times = _times("clock starts", starts)
    values = np.asarray(frequencies, dtype=float)
    goals = np.asarray(targets, dtype=float)
    if values.shape != times.shape or goals.shape != times.shape:
        raise ValueError(f"{values.size} frequencies and {goals.size} targets for {times.size} cycles")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(goals))):
        raise ValueError("clock frequencies or targets are not finite")
    if np.any(values < 0) or np.any(goals <= 0):
        raise ValueError("clock frequencies must not be negative and targets must be positive")
    return times, np.abs(values / goals - 1)


def _judged(times, start, stop, exempt):
    judged = (times >= start) & (times <= stop)
    for begin, end in exempt:
        judged &= ~((times >= begin) & (times <= end))
    return judged


def clock_violations(starts, frequencies, targets, limit=CLOCK_LIMIT, exempt=()):
    """Cycles with clk_en high whose frequency is more than limit off its target.

    A cycle whose start lies inside an exempt (start, stop) span is not judged.
    """
    times, errors = clock_errors(starts, frequencies, targets)
    return int(np.count_nonzero(_judged(times, -math.inf, math.inf, exempt) & ~(errors <= limit)))


def peak_clock_error(starts, frequencies, targets, start=-math.inf, stop=math.inf, exempt=()):
    """Largest relative frequency error of the cycles with clk_en high that start from start to stop.

    None when no judged cycle falls there.
    """
    times, errors = clock_errors(starts, frequencies, targets)
    judged = _judged(times, start, stop, exempt)
    return float(np.max(errors[judged])) if np.any(judged) else None


def enable_faults(lock, clk_en):
    """Records that break the enable rule: clk_en high without lock, clk_en rising other than with
    a claim of lock, or a claim of lock without clk_en."""
    if lock is None or clk_en is None:
        raise ValueError("lock or clk_en is missing")
    if len(lock) == 0:
        raise ValueError("lock must be a non-empty list")
    locked = _flags("lock", lock, len(lock))
    enabled = _flags("clk_en", clk_en, len(lock))
    before_lock = np.concatenate(([False], locked[:-1]))
    before_enable = np.concatenate(([False], enabled[:-1]))
    claim = locked & ~before_lock
    rise = enabled & ~before_enable
    faults = (enabled & ~locked) | (rise & ~claim) | (claim & ~enabled)
    return int(np.count_nonzero(faults))


def changes_under_clock(clk_en, outputs):
    """Records at which another output changes while clk_en is high there or at the record before."""
    if clk_en is None or not isinstance(outputs, dict) or not outputs:
        raise ValueError("clk_en or the other outputs are missing")
    if len(clk_en) == 0:
        raise ValueError("clk_en must be a non-empty list")
    enabled = _flags("clk_en", clk_en, len(clk_en))
    changed = np.zeros(enabled.size, dtype=bool)
    for name, values in outputs.items():
        array = np.asarray(values, dtype=float)
        if array.shape != enabled.shape or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} has {array.size} values or is not finite, {enabled.size} expected")
        changed[1:] |= array[1:] != array[:-1]
    under = enabled.copy()
    under[1:] |= enabled[:-1]
    return int(np.count_nonzero(changed & under))


# REGULATOR

def regulator_off(bias_en, vco_en, ldo_en):
    """Records with ldo_en low from the first bias_en on, or with the ring enabled."""
    if any(values is None for values in (bias_en, vco_en, ldo_en)):
        raise ValueError("bias_en, vco_en or ldo_en is missing")
    if len(bias_en) == 0:
        raise ValueError("bias_en must be a non-empty list")
    started = np.maximum.accumulate(_flags("bias_en", bias_en, len(bias_en)))
    ring = _flags("vco_en", vco_en, len(bias_en))
    regulator = _flags("ldo_en", ldo_en, len(bias_en))
    return int(np.count_nonzero((started | ring) & ~regulator))


def bypass_faults(cycle_times, vco_en, ldo_bypass, settle=REGULATOR_SETTLE):
    """Changes of ldo_bypass with vco_en high there or at the record before, and rises of vco_en
    less than settle after such a change."""
    times = _times("cycle_times", cycle_times)
    ring = _flags("vco_en", vco_en, times.size)
    bypass = _flags("ldo_bypass", ldo_bypass, times.size)
    changed = np.zeros(times.size, dtype=bool)
    changed[1:] = bypass[1:] != bypass[:-1]
    rose = np.zeros(times.size, dtype=bool)
    rose[1:] = ring[1:] & ~ring[:-1]
    running = ring.copy()
    running[1:] |= ring[:-1]
    faults = int(np.count_nonzero(changed & running))
    change_times = times[changed]
    for when in times[rose]:
        if np.any((change_times <= when) & (when - change_times < settle)):
            faults += 1
    return faults


# RESULTS

def count_failures(results, cases):
    """Failed cases, a case with no result or a garbled one counting as failed."""
    if not isinstance(results, dict):
        raise BenchError("case results are not a mapping")
    if not cases:
        raise BenchError("no cases were asked for")
    failures = 0
    for name in cases:
        entry = results.get(name)
        passed = entry.get("passed") if isinstance(entry, dict) else None
        if passed is not True:
            failures += 1
    return failures


# SIMULATION

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def reset_test(folder, sources=None):
    """Build and run the Icarus reset test on rtl/ (or the files in sources).

    Returns its unknown output bits, the checks with clk_en not low, and the checks with the
    regulator's pins off their rule (ldo_en with bias_en, ldo_bypass low).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image), "-s", "komring_ctrl_reset_tb",
                            *map(str, RTL if sources is None else sources), str(TB / "komring_ctrl_reset_tb.sv")],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"the reset test did not build:\n{build.stderr}")
    run = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    unknowns = read_figure(run.stdout, "reset_unknowns")
    clock_high = read_figure(run.stdout, "reset_clk_en_high")
    regulator = read_figure(run.stdout, "reset_regulator_faults")
    if run.returncode != 0 and unknowns == 0 and clock_high == 0 and regulator == 0:
        raise BenchError(f"the reset test stopped with code {run.returncode}")
    return unknowns, clock_high, regulator


def _cocotb(get_runner, module, folder, results_path, seed, environment):
    """Build komring_ctrl in Icarus and run one cocotb module in folder, its results to results_path."""
    results_path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="komring_ctrl", build_dir=folder / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    added = [str(path) for path in (TB, ROOT) if str(path) not in sys.path]
    sys.path[:0] = added
    try:
        runner.test(test_module=module, hdl_toplevel="komring_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, seed=seed, timescale=("1ps", "1ps"), log_file=folder / "cases.log",
                    extra_env=environment | {"KOMRING_RESULTS": str(results_path)})
    finally:
        for path in added:
            sys.path.remove(path)


def run_cases(cases, fit_path, folder, seed=1, warm_fits=None):
    """Run the cocotb cases (every case of CASES when None) against a fit file, with its output in folder.

    The warm-up cases also need warm_fits, the fit files of the "cold" and "hot" ends. Returns the
    cases' results ("cases": name to passed, failures and figures), the failed count ("failures"),
    and by N the lock time in us, band and code ("lock_time_us", "band", "code", also together
    under "lock").
    """
    from cocotb_tools.runner import get_runner

    cases = list(CASES if cases is None else cases)
    unknown = [name for name in cases if name not in CASES + WARMUP_CASES]
    if unknown or not cases:
        raise BenchError(f"unknown cases {unknown}" if unknown else "no cases were asked for")
    fit_path = Path(fit_path).resolve()
    if not fit_path.exists():
        raise BenchError(f"{fit_path} does not exist")
    environment = {"KOMRING_FIT": str(fit_path), "KOMRING_CASES": ",".join(cases)}
    if any(name in WARMUP_CASES for name in cases):
        environment["KOMRING_WARMUP"] = json.dumps(warm_paths(warm_fits))
    _tool("iverilog")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results_path = folder / "cases.json"
    _cocotb(get_runner, "test_komring_ctrl", folder, results_path, seed, environment)
    if not results_path.exists():
        raise BenchError(f"the cocotb bench wrote no results; see {folder / 'cases.log'}")
    results = json.loads(results_path.read_text())
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError(f"the cocotb bench stopped before {missing}; see {folder / 'cases.log'}")
    lock = {}
    for name in cases:
        entry = results.get(name)
        if isinstance(entry, dict) and name.startswith("lock_n"):
            lock[int(name[len("lock_n"):])] = {key: entry.get(key) for key in
                                                ("lock_time_us", "band", "code", "vctrl_offset_mv")}
    by_case = {name: results[name] for name in cases}
    return {"cases": by_case, "failures": count_failures(by_case, cases), "lock": lock,
            **{key: {n: row[key] for n, row in lock.items()} for key in ("lock_time_us", "band", "code")}}


def warm_paths(warm_fits):
    """The cold and hot fit files as absolute paths, each of which must exist."""
    if not isinstance(warm_fits, dict) or set(warm_fits) != {"cold", "hot"}:
        raise BenchError("the warm-up cases need a cold and a hot fit")
    paths = {label: str(Path(path).resolve()) for label, path in warm_fits.items()}
    missing = [path for path in paths.values() if not Path(path).exists()]
    if missing:
        raise BenchError(f"{', '.join(missing)} does not exist")
    return paths


# band steps and ramps of every band after lock, at N = 16: (size, ramp time in us)
SHIFTS = [(0.02, 0), (0.01, 0), (0.005, 0), (0.004, 0), (0.0025, 0), (0.02, 0.1), (0.02, 1), (0.02, 10)]


def run_shifts(fit_path, folder, shifts=SHIFTS, seed=1):
    """Peak edge error and edges of 100 ps or more under lock for each band shift after lock."""
    from cocotb_tools.runner import get_runner

    fit_path = Path(fit_path).resolve()
    if not fit_path.exists():
        raise BenchError(f"{fit_path} does not exist")
    _tool("iverilog")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results_path = folder / "shifts.json"
    _cocotb(get_runner, "test_band_shift_sizes", folder, results_path, seed,
            {"KOMRING_FIT": str(fit_path), "KOMRING_SHIFTS": json.dumps(shifts)})
    if not results_path.exists():
        raise BenchError(f"the shift runs wrote no results; see {folder / 'cases.log'}")
    results = json.loads(results_path.read_text())
    if len(results) != len(shifts):
        raise BenchError(f"the shift runs stopped after {len(results)} of {len(shifts)}; see {folder / 'cases.log'}")
    return results


def _cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def shifts_main(fit_path, folder):
    try:
        results = run_shifts(fit_path, folder)
    except Exception as error:
        print(f"band shift runs error: {error}", file=sys.stderr)
        return 2
    print("size_pct ramp_us peak_ps edges_over_100ps_in_lock loss_of_lock band code")
    for row in results:
        print(" ".join(str(row.get(key)) for key in
                       ("size_pct", "ramp_us", "peak_ps", "edges_over_100ps_in_lock", "loss_of_lock", "band", "code")))
    print(f"cpu_min_total = {_cpu_minutes():.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="komring logic bench")
    parser.add_argument("--band-shifts", action="store_true",
                        help="run the band steps and ramps after lock instead of the bench")
    parser.add_argument("--fit", help="fit file of the band shift runs (default: the tt fit kept as a test case)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench").resolve()
    fit_path = FITTED_CASE if FITTED_CASE.exists() else HANDWRITTEN_CASE
    if args.band_shifts:
        return shifts_main(Path(args.fit) if args.fit else fit_path, folder / "shifts")
    print(f"fit case: {fit_path.relative_to(ROOT)}")
    try:
        unknowns, clock_high, regulator = reset_test(folder / "reset")
        outcome = run_cases(CASES, fit_path, folder / "cases")
    except Exception as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 2

    results = outcome["cases"]
    for name in CASES:
        entry = results[name]
        detail = "; ".join(entry.get("failures", []))
        print(f"case {name:14} {'pass' if entry.get('passed') is True else 'FAIL'}"
              + (f"  {detail}" if detail else ""))
    for n, row in sorted(outcome["lock"].items()):
        for key in ("lock_time_us", "band", "code", "vctrl_offset_mv"):
            if row.get(key) is not None:
                print(f"{key}_n{n} = {row[key]:g}")
    print(f"case {'reset_clk_en':14} {'pass' if clock_high == 0 else 'FAIL'}"
          + (f"  clk_en not low at {clock_high} checks of the reset test" if clock_high else ""))
    print(f"case {'reset_ldo':14} {'pass' if regulator == 0 else 'FAIL'}"
          + (f"  ldo_en or ldo_bypass wrong at {regulator} checks of the reset test" if regulator else ""))
    shift = results.get("band_shift", {})
    for key in ("transient_edges_over_100ps", "transient_peak_ps", "transient_clock_error_pct"):
        if shift.get(key) is not None:
            print(f"band_shift_{key} = {shift[key]:g}")
    for name, key in (("relock", "clock_error_pct"), ("relock", "clock_error_before_loss_pct"),
                      ("write_m", "clock_error_pct")):
        if results[name].get(key) is not None:
            print(f"{name}_{key} = {results[name][key]:g}")
    gated = [entry["clock_error_pct"] for entry in results.values() if entry.get("clock_error_pct") is not None]
    if gated:
        print(f"clock_error_pct = {max(gated):g}")
    for name in ("bypass_in_lock", "bypass_relock"):
        if results[name].get("lock_time_us") is not None:
            print(f"{name}_lock_time_us = {results[name]['lock_time_us']:g}")
    print(f"failures = {count_failures(results, CASES) + (clock_high != 0) + (regulator != 0)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_clk_en_high = {clock_high}")
    print(f"reset_regulator_faults = {regulator}")
    print(f"cpu_min_total = {_cpu_minutes():.3f}")
    print(f"wall_min = {(time.monotonic() - started) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
