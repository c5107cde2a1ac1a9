"""Transistor benches of komring, run by signoff as command benches (osc, loop) or by hand."""

import argparse
import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, netlist
from .spice import CELLS, ROOT, Setting, SimulationError, run

F_REF = 250e6
T_REF = 1 / F_REF
N_LOOP = 16
F_TARGET = N_LOOP * F_REF
RIPPLE = "10m 50meg"
RIPPLE_PERIOD = 20e-9
WINDOW = 0.20  # the control window stops this far from each rail
HOLD_LO, HOLD_HI = 0.37, 0.63
BRINGUP = ROOT / "benches/bringup"

# Supplies ramp from zero, because Newton does not find the held ring's operating point at full
# supply. en stays low until the supplies and the bias have settled, and its rise kicks the ring.
RAMP = "PWL(0 0 300p {vdd})"

# at least 50 and 200 steps an output cycle at 4 GHz, kept off the sources' breakpoint grid; at 3.9 and 4.9 ps
# Newton lost the ring kick at tt
STEPS = (2.9e-12, 1.23e-12)
ENABLE = "PWL(0 0 1.5n 0 1.52n {vdd})"
RESET_RELEASE = 2.5e-9

# target of the gain trim: (code+1) * Kv, in GHz/V, so that Icp Kv R / N gives about 9 MHz at N = 16
TRIM_TARGET = 22.4


@dataclass
class Clock:
    """CPU minutes of every ngspice run of one bench."""
    minutes: dict = field(default_factory=dict)

    def run(self, name, deck, folder):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return run(deck, folder, name)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.minutes[name] = self.minutes.get(name, 0) + used / 60


def bits(value, width=4):
    return [(value >> index) & 1 for index in range(width)]


def level(bit):
    return "{vdd}" if bit else "0"


def simulated_netlist(setting):
    """The cells as signoff gives them, with repeated transistors merged (mismatch is 0 in these runs)."""
    path = setting.folder / "cells_merged.spice"
    if not path.exists():
        text, before, after = netlist.merged(setting.netlist.read_text())
        path.write_text(f"* {before} transistors merged into {after}\n" + text)
    return path


def deck_head(setting, title):
    return (f"* {title}\n.include {setting.header}\n.include {simulated_netlist(setting)}\n"
            f".include {ROOT / 'circuits/komring.sp'}\n.param mismatch=0\n")


def read_table(path):
    """Columns written by wrdata with one time scale and vector names."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has no data or a garbled header")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def wrdata(path, vectors):
    return (f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {path} {' '.join(vectors)}\n")


# OSCILLATOR GRID

@dataclass
class Point:
    name: str
    band: int
    vctrl: float
    supply: str = "vddr"
    divider: bool = False


def oscillator_deck(setting, points, stop, step):
    """One bias, and a ring with its buffer for each point; divclk loaded by div2 where asked."""
    lines = [deck_head(setting, "komring oscillator grid"),
             f"Vdd vdd 0 {RAMP}",
             f"Vddr_dc vddr_dc 0 {RAMP}",
             f"Vddr vddr vddr_dc SIN(0 {RIPPLE})",
             "Vddr_hi vddr_hi 0 PWL(0 0 300p {vdd+0.01})",
             "Vddr_lo vddr_lo 0 PWL(0 0 300p {vdd-0.01})",
             f"Ven en 0 {ENABLE}",
             f"Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {{vdd}})",
             "xbias vdd 0 vdd nb pb nr bias",
             "Cw_nr nr 0 {0.15f*wire}"]
    vectors = []
    for point in points:
        name = point.name
        band = " ".join("vdd" if bit else "0" for bit in bits(point.band))
        lines += [f"Vctl_{name} ctl_{name} 0 {point.vctrl:.6f}",
                  f"xvco_{name} {point.supply} 0 en nr ctl_{name} {band} tap_{name} vco",
                  f"xbuf_{name} vdd 0 tap_{name} clk_{name} div_{name} vcobuf",
                  f"Cspine_{name} clk_{name} 0 50f",
                  f"Cw_tap_{name} tap_{name} 0 {{0.15f*wire}}",
                  f"Cw_div_{name} div_{name} 0 {{0.15f*wire}}"]
        vectors.append(f"v(clk_{name})")
        if point.divider:
            lines += [f"xdiv_{name} vdd 0 div_{name} rstb q_{name} div2",
                      f"Cw_q_{name} q_{name} 0 {{0.15f*wire}}"]
            vectors += [f"v(tap_{name})", f"v(div_{name})", f"v(q_{name})"]
    lines += [".control", "set num_threads=1", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              wrdata("grid.dat", vectors).rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run_grid(setting, clock, name, points, stop, step):
    folder = setting.folder / name
    deck = oscillator_deck(setting, points, stop, step)
    clock.run(name, deck, folder)
    return read_table(folder / "grid.dat")


def frequency(table, name, vdd, start, stop):
    edges = measure.rising_edges(table["time"], table[f"v(clk_{name})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise SimulationError(f"ring {name} gave {len(edges)} edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def grid_frequencies(setting, clock, name, points, start=4e-9, span=RIPPLE_PERIOD, step=STEPS[0]):
    table = run_grid(setting, clock, name, points, start + span + 0.5e-9, step)
    vdd = setting.corner.vdd
    return {point.name: frequency(table, point.name, vdd, start, start + span) for point in points}, table


def window(vdd):
    return WINDOW, vdd - WINDOW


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


def osc(setting, clock):
    vdd = setting.corner.vdd
    low, high = window(vdd)
    mid = vdd / 2
    ends = [Point(f"b{band}{side}", band, value) for band in range(16) for side, value in (("lo", low), ("hi", high))]
    found, _ = grid_frequencies(setting, clock, "osc_bands", ends)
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
            detail.append(Point(f"d{band}{label}", band, value))
    if low + 0.01 < lock < high - 0.01:
        detail += [Point("lockl", chosen, lock - 0.01), Point("lockh", chosen, lock + 0.01)]
    detail += [Point("suphi", chosen, mid, "vddr_hi"), Point("suplo", chosen, mid, "vddr_lo")]
    fine, _ = grid_frequencies(setting, clock, "osc_detail", detail)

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
    table = run_grid(setting, clock, "osc_edges", corners, 103e-9, STEPS[0])
    figures["missing_edges"] = sum(missing_edges(table, point.name, vdd) for point in corners)
    return figures


def lock_estimate(band, found, vdd):
    """vctrl at the target on a quadratic through the band's three points."""
    low, high = window(vdd)
    xs = np.array([low, vdd / 2, high])
    ys = np.array([found[f"b{band}{side}"] for side in ("lo", "mid", "hi")])
    roots = np.roots(np.polyfit(xs, ys - F_TARGET, 2))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and low - 0.1 <= root.real <= high + 0.1]
    if not roots:
        return float(np.interp(F_TARGET, ys, xs))
    return float(min(roots, key=lambda root: abs(root - vdd / 2)))


# LOOP

def presets(setting, clock):
    """Band nearest the target at mid, DAC code from Kv between the hold taps, and a first lock estimate."""
    vdd = setting.corner.vdd
    low, high = window(vdd)
    points = [Point(f"b{band}mid", band, vdd / 2) for band in range(16)]
    # a coarse choice, so a window shorter than the ripple period serves
    found, _ = grid_frequencies(setting, clock, "preset_bands", points, span=8e-9)
    middle = np.array([found[f"b{band}mid"] for band in range(16)])
    band = int(np.argmin(np.abs(middle - F_TARGET)))
    points = [Point(f"b{band}{side}", band, value)
              for side, value in (("lo", low), ("hl", HOLD_LO * vdd), ("hh", HOLD_HI * vdd), ("hi", high))]
    more, _ = grid_frequencies(setting, clock, "preset_trim", points, span=8e-9)
    kv = (more[f"b{band}hh"] - more[f"b{band}hl"]) / ((HOLD_HI - HOLD_LO) * vdd) / 1e9
    code = int(np.clip(round(TRIM_TARGET / kv - 1), 0, 15))
    more[f"b{band}mid"] = found[f"b{band}mid"]
    return band, code, kv, lock_estimate(band, more, vdd)


def search_lock(setting, clock, band, guess, spacing=0.004, tries=3):
    """vctrl at which ring, buffer and divider run at the target on average, with the ripple on vddr."""
    for attempt in range(tries):
        offsets = (-spacing, 0.0, spacing)
        points = [Point(f"s{index}", band, guess + offset, divider=True) for index, offset in enumerate(offsets)]
        found, _ = grid_frequencies(setting, clock, f"lock_search{attempt}", points, start=4e-9,
                                    span=2 * RIPPLE_PERIOD, step=STEPS[1])
        xs = np.array([point.vctrl for point in points])
        ys = np.array([found[point.name] for point in points])
        slope, intercept = np.polyfit(xs, ys, 1)
        if slope <= 0:
            raise SimulationError(f"the ring does not speed up with vctrl near {guess:.4f} V")
        estimate = (F_TARGET - intercept) / slope
        curvature = np.max(np.abs(np.polyval((slope, intercept), xs) - ys)) / slope
        if xs[0] - 0.0005 <= estimate <= xs[-1] + 0.0005:
            return float(estimate), float(curvature), float(slope)
        guess = float(estimate)
    raise SimulationError(f"the lock voltage search did not close in {tries} runs (last {guess:.4f} V)")


@dataclass
class LoopRun:
    band: int
    code: int
    vlock: float
    ref_delay: float  # first reference edge at the source, on the time scale of the whole run
    stop: float
    step: float


# The supply ramp pulls vctrl a few mV down through the gates on it, and R C2 gives most of that
# back in about 5 ns, so the loop's dividers leave reset only once vctrl has settled.
LOOP_RESET = 20e-9
SHOWN = ["v(ref)", "v(fb)", "v(clkout)", "v(vctrl)", "v(vddr)", "i(vdd)", "i(vddr)"]


def loop_deck(setting, run_setting, pfd_state):
    states = " ".join(f"v(xdut.xpfd.{node})=0" for node in pfd_state)
    lines = [deck_head(setting, "komring closed loop"),
             f"Vdd vdd 0 {RAMP}",
             f"Vddr_dc vddr_dc 0 {RAMP}",
             f"Vddr vddr vddr_dc SIN(0 {RIPPLE})",
             f"Vbias_en bias_en 0 {RAMP}",
             f"Vpump_en pump_en 0 {RAMP}",
             f"Vvco_en vco_en 0 {ENABLE}",
             f"Vrstb rstb 0 PWL(0 0 {LOOP_RESET:.4g} 0 {LOOP_RESET + 20e-12:.4g} {{vdd}})",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {run_setting.ref_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
             "Rref refsrc ref 100",
             "Vhold_lo hold_lo 0 0", "Vhold_mid hold_mid 0 0", "Vhold_hi hold_hi 0 0"]
    for prefix, value in (("b", run_setting.band), ("d", run_setting.code), ("m", N_LOOP // 2)):
        lines += [f"V{prefix}{index} {prefix}{index} 0 {level(bit)}" for index, bit in enumerate(bits(value))]
    lines += ["xdut vdd vddr 0 bias_en vco_en pump_en rstb ref hold_lo hold_mid hold_hi",
              "+ b0 b1 b2 b3 d0 d1 d2 d3 m0 m1 m2 m3 clkout fb vctrl komring",
              "Cspine clkout 0 50f",
              f".ic v(vctrl)={run_setting.vlock:.6f} v(xdut.vc1)={run_setting.vlock:.6f} {states}",
              ".control", "set num_threads=1",
              f"tran {run_setting.step:.4g} {run_setting.stop:.6e} 0 {run_setting.step:.4g}",
              wrdata("loop.dat", SHOWN).rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def first_feedback_edge(setting, clock, band, code, vlock, steps, pfd_state):
    """Where the first divided edge falls when nothing has yet disturbed vctrl, the filter's start
    value, and vctrl just before that edge.

    The supply ramp takes charge off the filter through the gates and switches on it, which leaves
    vctrl about a mV low once R C2 has settled. A second run starts both capacitors that much
    higher, so the loop begins at the lock voltage.
    """
    start = vlock
    for attempt in range(2):
        # the dip is read at the coarse step, the first edge at the loop's own
        probe = LoopRun(band, code, start, ref_delay=1.0, stop=LOOP_RESET + 6e-9, step=steps[attempt])
        folder = setting.folder / f"loop_start{attempt}"
        clock.run(f"loop_start{attempt}", loop_deck(setting, probe, pfd_state), folder)
        table = read_table(folder / "loop.dat")
        edges = measure.rising_edges(table["time"], table["v(fb)"], setting.corner.vdd / 2)
        edges = edges[edges > LOOP_RESET]
        if not len(edges):
            raise SimulationError("no feedback edge within 6 ns of the divider reset")
        settled = float(np.interp(edges[0] - 0.1e-9, table["time"], table["v(vctrl)"]))
        start += vlock - settled
    return float(edges[0]), start - (vlock - settled), settled


def loop(setting, clock, cycles=48, settle=16, late=50e-12, steps=None, pfd_state=("qup", "qdn")):
    """The closed loop from the lock voltage, reference 50 ps late, read over the cycles after settle."""
    vdd = setting.corner.vdd
    steps = steps or STEPS
    band, code, kv, guess = presets(setting, clock)
    vlock, residue, slope = search_lock(setting, clock, band, guess)
    first_fb, start, settled = first_feedback_edge(setting, clock, band, code, vlock, steps, pfd_state)
    # the source's edge reaches mid-rail half its 20 ps rise after it starts
    ref_delay = first_fb + late - 10e-12
    stop = ref_delay + cycles * T_REF + 0.2e-9
    # The whole run takes the fine step. A hand-over to a finer step after the settling cycles,
    # through the node voltages and uic, lost divided edges, so it is not used.
    whole = LoopRun(band, code, start, ref_delay, stop, steps[1])
    clock.run("loop", loop_deck(setting, whole, pfd_state), setting.folder / "loop")
    table = read_table(setting.folder / "loop/loop.dat")
    return loop_figures(table, vdd, settle, cycles) | {
        "band": band, "code": code, "kv_trim_ghz_per_v": kv, "vlock_v": vlock, "vctrl_start_error_mv": (settled - vlock) * 1e3,
        "vlock_residue_mv": residue * 1e3, "vlock_slope_ghz_per_v": slope / 1e9}


def loop_figures(table, vdd, settle, cycles):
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


# COMMAND LINE

def behavioural(args):
    return [cell for cell in (args.behavioural or "").split(",") if cell]


def local_setting(args):
    folder = Path(args.folder or ROOT / "build/bench" / f"{args.command}_{args.corner}_w{args.wire:g}").resolve()
    replaced = behavioural(args)
    unknown = set(replaced) - set(CELLS)
    if unknown:
        raise SimulationError(f"no such block: {', '.join(sorted(unknown))}")
    setting = Setting.local(args.corner, args.wire, folder, cells=[])
    (folder / "cells_merged.spice").unlink(missing_ok=True)
    text = "".join((BRINGUP if cell in replaced else ROOT / "circuits").joinpath(f"{cell}.sp").read_text() + "\n"
                   for cell in CELLS)
    setting.netlist.write_text(text)
    return setting


def main(argv=None):
    parser = argparse.ArgumentParser(description="komring transistor benches")
    parser.add_argument("command", choices=["osc", "loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", help="comma-separated blocks taken from the bring-up models")
    args = parser.parse_args(argv)
    clock = Clock()
    started = time.monotonic()
    try:
        setting = local_setting(args) if args.corner else Setting.from_signoff()
        if args.command == "osc":
            figures = osc(setting, clock)
        else:
            figures = loop(setting, clock)
    except (SimulationError, ValueError) as error:
        print(f"{args.command} failed: {error}", file=sys.stderr)
        return 1
    finally:
        for name, minutes in clock.minutes.items():
            print(f"cpu_min_{name} = {minutes:.3f}")
        print(f"cpu_min_total = {sum(clock.minutes.values()):.3f}")
        print(f"wall_min = {(time.monotonic() - started) / 60:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not all(math.isfinite(float(value)) for value in figures.values()):
        print(f"{args.command} failed: a figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
