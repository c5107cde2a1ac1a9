"""Loop bench: the closed loop on transistors at N = 16 with the ripple on the ring supply."""

from dataclasses import dataclass

import numpy as np

from . import measure
from .bench import (F_TARGET, HOLD_HI, HOLD_LO, N_LOOP, RIPPLE, RIPPLE_PERIOD, STEPS, T_REF, ENABLE, RAMP,
                    TRIM_TARGET, F_REF, Point, bits, deck_head, grid_frequencies, level, read_table, window,
                    wrdata)
from .spice import SimulationError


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


