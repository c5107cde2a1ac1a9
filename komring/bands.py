import dataclasses
import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator, RectBivariateSpline, RegularGridInterpolator
from scipy.optimize import brentq

from . import measure
from .harness import (BIAS_ENABLE, HOLD_HI, RAMP, STEPS, bits, deck_head, level, read_table, regulated_ring, ring_supply,
                      simulated_netlist, wrdata)
from .model import BANDS
from .spice import SimulationError

STEP_MV = 25                # vctrl and foot grids of the leg table
RING_START, RING_STOP = 3e-9, 7.5e-9     # read window of the held-foot rings
FREE_STOP, FREE_SPAN = 22e-9, 6e-9       # free rings wait for the foot to climb through the rail capacitor
ENABLE = "PWL(0 0 1.5n 0 1.52n {vdd})"

WARMUP = (("cold", -40.0), ("hot", 125.0))
# Held-foot levels of the band table, as fractions of vdd. The band ends need 0.52 to 0.60 of vdd at
# ss_cold and 0.63 to 0.73 at ff_hot, so one span covers every corner, and the slowest rings, which
# give no edges in time at the cold corners, are left out. The longer run keeps rings down to 0.8 GHz.
# Every other level of a 14 mV grid moved the band figures by 0.2% at most (tt, ss_cold).
TABLE_LEVELS = np.linspace(0.48, 0.78, 11)
TABLE_STOP = 9.5e-9


# NETLIST

def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def expect_ports(text, name, ports):
    found = subckt_ports(text, name)
    if found != ports:
        raise SimulationError(f"{name} has ports {' '.join(found)}, the bench drives {' '.join(ports)}")


def vco_with_foot(setting):
    """The netlist's own vco with its foot brought out as a last port, so a source can hold it."""
    path = setting.folder / "vco_foot.spice"
    path.write_text(foot_variant(simulated_netlist(setting).read_text()))
    return path


def foot_variant(text):
    """The subcircuit vco_foot: the netlist text's vco with its foot as a last port."""
    expect_ports(text, "vco", ["vddr", "vss", "en", "nr", "vref", "vctrl", "b0", "b1", "b2", "b3", "tap"])
    match = re.search(r"(?ims)^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends[^\n]*", text)
    body = match.group(2)
    if not re.search(r"(?m)^N\S*\s+(\S+\s+){0,2}foot\s", body):
        raise SimulationError("the vco has no foot node")
    return f".subckt vco_foot {match.group(1).strip()} foot\n{body}.ends vco_foot\n"


BIAS_PORTS = {"vdd": "vdd", "vss": "0", "en": "{en}", "byp": "{en}", "nb": "nb", "pb": "pb", "nr": "nr",
              "vref": "vref"}


def bias_line(setting, enable="vdd"):
    """The bias instance, its nr filter bypassed with en, which changes nothing at DC."""
    ports = subckt_ports(simulated_netlist(setting).read_text(), "bias")
    unknown = [port for port in ports if port not in BIAS_PORTS]
    if unknown or not {"vdd", "vss", "en", "nb", "pb", "nr", "vref"} <= set(ports):
        raise SimulationError(f"the bench does not know how to drive the bias ports {' '.join(ports)}")
    return "xbias " + " ".join(BIAS_PORTS[port].format(en=enable) for port in ports) + " bias"


def control(lines):
    return [".control", "set num_threads=1"] + lines + [".endc", ".end", ""]


def band_levels(band):
    return " ".join("vdd" if bit else "0" for bit in bits(band))


# FOOT LEGS (DC)

def leg_grid(vdd):
    step = STEP_MV / 1000
    vctrl = np.round(np.arange(0.10, vdd - 0.10 + 1e-9, step), 6)
    foot = np.round(np.arange(0.15, vdd - 0.05 + 1e-9, step), 6)
    return vctrl, foot


def leg_currents(setting, clock, bands=range(BANDS), grid=None, name="model_legs"):
    """Leg current of each band named against vctrl and the foot voltage, with no voltage across the ring."""
    vdd = setting.corner.vdd
    bands = list(bands)
    vctrl, foot = leg_grid(vdd) if grid is None else grid
    lines = [deck_head(setting, "komring model: foot legs"),
             f".include {vco_with_foot(setting)}",
             "Vdd vdd 0 {vdd}",
             bias_line(setting),
             "Cw_nr nr 0 {0.15f*wire}",
             "Cw_vref vref 0 {0.15f*wire}",
             f"Vfoot fsrc 0 {foot[0]}",
             f"Vctl ctl 0 {vctrl[0]}"]
    # The ring's own supply sits at the foot level too, so its leakage does not mix with the legs'.
    for band in bands:
        lines += [f"Vm{band} fsrc foot{band} 0",
                  f"xvco{band} fsrc 0 0 nr vref ctl {band_levels(band)} tap{band} foot{band} vco_foot"]
    vctrl_step, foot_step = sweep_step(vctrl), sweep_step(foot)
    sweep = (f"dc Vctl {vctrl[0]} {vctrl[-1] + vctrl_step / 2:.4f} {vctrl_step:.6g} "
             f"Vfoot {foot[0]} {foot[-1] + foot_step / 2:.4f} {foot_step:.6g}")
    lines += control(["op", "let nr_level = v(nr)", "let vref_level = v(vref)", "print nr_level vref_level", sweep,
                      wrdata("legs.dat", [f"i(vm{band})" for band in bands]).rstrip()])
    folder = setting.folder / name
    output = clock.run(name, "\n".join(lines), folder)
    found = {name: re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", output) for name in ("nr_level", "vref_level")}
    if not all(found.values()):
        raise SimulationError("the leg run printed no nr or vref level")
    table = read_table(folder / "legs.dat")
    count = vctrl.size * foot.size
    if table["v-sweep"].size != count:
        raise SimulationError(f"the leg sweep gave {table['v-sweep'].size} points, {count} expected")
    # the foot source takes the legs' current, which enters its positive node
    currents = np.array([table[f"i(vm{band})"].reshape(foot.size, vctrl.size) for band in bands])
    if np.any(currents <= 0):
        raise SimulationError("a band leg carries no current")
    return vctrl, foot, currents, (float(found["nr_level"].group(1)), float(found["vref_level"].group(1)))


def sweep_step(values):
    """The even step of a dc sweep's grid."""
    steps = np.diff(values)
    if values.size < 2 or np.ptp(steps) > 1e-9:
        raise ValueError("a dc sweep needs an evenly spaced grid of two or more points")
    return float(steps.mean())


# RING (TRANSIENT)

def foot_levels(vdd):
    """Foot voltages at which the ring alone is run, from a light to a heavy starve."""
    return np.round(np.linspace(0.56, 0.70, 8) * vdd, 4)


def free_points(vdd):
    """Free-running rings: a check of the band table, and the supply pair."""
    return [(10, HOLD_HI * vdd, "vddr"), (8, vdd / 2, "vring_hi"), (8, vdd / 2, "vring_lo")]


def ring_deck(setting, title, entries, stop, bias_levels, supply_levels):
    # nr and vref are held at the levels the legs were measured at, so the free rings check the ring
    # model alone. A bias here would start with nr kicked by the supply ramp, which its filter holds
    # for microseconds.
    # A held-foot ring sits on a source at the regulator's output level, a free ring on vddr behind its
    # own regulator, and the supply pair 10 mV either side of that level.
    nr_level, vref_level = bias_levels
    vring, _, nb_level = supply_levels
    lines = [deck_head(setting, title),
             f".include {vco_with_foot(setting)}",
             f"Vdd vdd 0 {RAMP}",
             f"Vddr vddr 0 {RAMP}",
             f"Vring vring 0 PWL(0 0 300p {vring:.6f})",
             f"Vring_hi vring_hi 0 PWL(0 0 300p {vring + 0.01:.6f})",
             f"Vring_lo vring_lo 0 PWL(0 0 300p {vring - 0.01:.6f})",
             f"Vbias_en bias_en 0 {BIAS_ENABLE}",
             f"Vldo_bypass ldo_bypass 0 {level(setting.ldo_bypass)}",
             f"Vnb nb 0 {nb_level:.6f}",
             # en through 100 Ohm as the grid drives it: from an ideal source the kick stalled the
             # time step at ff_cold
             f"Ven en_src 0 {ENABLE}",
             "Ren en_src en 100",
             "Cw_en en 0 {0.15f*wire}",
             f"Vnr nr 0 {nr_level:.6f}",
             f"Vvref vref 0 {vref_level:.6f}"]
    vectors = []
    for index, entry in enumerate(entries):
        lines += entry(index, supply_levels)
        # divclk drives a div2 held in reset, because a bare divclk switches so fast at ff_cold that
        # Newton loses the step. The ring is read on divclk with clk_en low: with the gate open from
        # the start the kick at en stalled the time step at ff_cold (trouble at node en).
        lines += [f"xbuf{index} vdd 0 tap{index} 0 clk{index} div{index} vcobuf",
                  f"xdiv{index} vdd 0 div{index} 0 q{index} div2",
                  f"Cspine{index} clk{index} 0 50f",
                  f"Cw_tap{index} tap{index} 0 {{0.15f*wire}}",
                  f"Cw_div{index} div{index} 0 {{0.15f*wire}}",
                  f"Cw_q{index} q{index} 0 {{0.15f*wire}}"]
        vectors += [f"v(div{index})"]
    vectors += [f"i(vfoot{index})" for index, entry in enumerate(entries) if entry.forced]
    step = STEPS[0]
    lines += control([f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", wrdata("ring.dat", vectors).rstrip()])
    return "\n".join(lines)


class Forced:
    """A ring alone, its legs off and its foot held by a source."""
    forced = True

    def __init__(self, foot):
        self.foot = foot

    def __call__(self, index, supply_levels):
        return [f"Vfoot{index} foot{index} 0 PWL(0 0 300p {self.foot:.4f})",
                f"xvco{index} vring 0 en 0 0 0 0 0 0 0 tap{index} foot{index} vco_foot"]


class Free:
    """A whole ring, legs and foot as drawn."""
    forced = False

    def __init__(self, band, vctrl, supply):
        self.band, self.vctrl, self.supply = band, vctrl, supply

    def __call__(self, index, supply_levels):
        supply, lines = self.supply, []
        if supply == "vddr":
            lines, supply = regulated_ring(index, supply_levels), f"vring_{index}"
        return lines + [f"Vctl{index} ctl{index} 0 {self.vctrl:.6f}",
                        f"xvco{index} {supply} 0 en nr vref ctl{index} {band_levels(self.band)} tap{index} vco"]


def edge_frequency(table, index, vdd, start, stop):
    edges = measure.rising_edges(table["time"], table[f"v(div{index})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 6:
        return None, None
    return (len(edges) - 1) / (edges[-1] - edges[0]), (edges[0], edges[-1])


def ring_runs(setting, clock, bias_levels):
    """The ring's frequency and current against its foot voltage, and the free-running rings."""
    vdd = setting.corner.vdd
    forced = held_rings(setting, clock, foot_levels(vdd), bias_levels)
    return forced, free_rings(setting, clock, free_points(vdd), bias_levels)


def held_rings(setting, clock, levels, bias_levels, name="model_ring", stop=RING_STOP):
    """(foot level, frequency, current) of the ring alone with its foot held at each level that oscillates.

    levels are given for a ring on vdd, and move down with the ring's own supply, since the voltage across
    the ring is what sets its speed.
    """
    vdd = setting.corner.vdd
    supply_levels = ring_supply(setting, clock)
    levels = np.round(np.asarray(levels) - (vdd - supply_levels[0]), 4)
    folder = setting.folder / name
    clock.run(name, ring_deck(setting, "komring model: ring against foot voltage",
                              [Forced(level_) for level_ in levels], stop, bias_levels, supply_levels), folder)
    table = read_table(folder / "ring.dat")
    forced = []
    for index, level_ in enumerate(levels):
        frequency, span = edge_frequency(table, index, vdd, RING_START, stop)
        if frequency is None:
            continue
        # the source takes the ring's current, which enters its positive node
        current = window_mean(table["time"], table[f"i(vfoot{index})"], *span)
        forced.append((float(level_), frequency, current))
    if len(forced) < 4:
        raise SimulationError(f"only {len(forced)} of {len(levels)} held-foot rings oscillate")
    return forced


def free_rings(setting, clock, points, bias_levels, name="model_free"):
    """((band, vctrl, supply), frequency) of whole rings running free, nr and vref held at bias_levels."""
    vdd = setting.corner.vdd
    entries = [Free(*point) for point in points]
    folder = setting.folder / name
    clock.run(name, ring_deck(setting, "komring model: free-running rings", entries, FREE_STOP, bias_levels,
                              ring_supply(setting, clock)), folder)
    table = read_table(folder / "ring.dat")
    free = []
    for index, entry in enumerate(entries):
        frequency, _ = edge_frequency(table, index, vdd, FREE_STOP - FREE_SPAN, FREE_STOP)
        if frequency is None:
            raise SimulationError(f"free ring {index} (band {entry.band}) does not oscillate")
        free.append(((entry.band, entry.vctrl, entry.supply), frequency))
    return free


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise SimulationError("too few samples in the ring's read window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# BAND TABLE

def band_table(legs, forced, vdd, method="linear"):
    """Frequency of every band on the leg grid, where the ring's current meets the legs' current.

    The ring with its foot held draws a current and runs at a frequency that depend on the foot
    voltage alone. A band's operating point is the foot voltage at which the legs sink exactly that
    current. operating(band, vctrl, scale) gives it with the band's legs scaled, as a drawn part's
    would be. The legs are read between grid points along straight lines (method "linear") or on a
    bicubic spline ("spline"), whose slope is smooth across the grid lines.
    """
    vctrl, foot, currents = legs[:3]
    levels = np.array([entry[0] for entry in forced])
    if np.any(np.diff([entry[2] for entry in forced]) >= 0):
        raise SimulationError("the ring's current does not fall as its foot rises")
    frequency_of = log_curve(levels, [entry[1] for entry in forced])
    ring_current = log_curve(levels, [entry[2] for entry in forced])
    legs_at = [leg_surface(foot, vctrl, band_currents, method) for band_currents in currents]

    def operating(band, control_, scale=1.0):
        def gap(level_):
            return float(ring_current(level_)) - scale * float(legs_at[band]((level_, control_)))
        low, high = max(foot[0], levels[0] - 0.05), min(foot[-1], levels[-1] + 0.05)
        if gap(low) * gap(high) > 0:
            raise SimulationError(f"band {band} at {control_:.3f} V has no foot level between {low:.3f} and "
                                  f"{high:.3f} V")
        level_ = brentq(gap, low, high, xtol=1e-7)
        return float(frequency_of(level_)), level_

    table = np.array([[operating(band, control_)[0] for control_ in vctrl] for band in range(len(currents))])
    return table, operating


def leg_surface(foot, vctrl, currents, method="linear"):
    """Leg current at (foot level, vctrl) inside the grid."""
    if method == "linear":
        return RegularGridInterpolator((foot, vctrl), currents, bounds_error=True)
    if method != "spline":
        raise ValueError(f"no leg interpolation called {method}")
    spline = RectBivariateSpline(foot, vctrl, currents)

    def surface(point):
        level_, control_ = point
        if not (foot[0] <= level_ <= foot[-1] and vctrl[0] <= control_ <= vctrl[-1]):
            raise ValueError(f"foot {level_:.4f} V, vctrl {control_:.4f} V lies outside the leg grid")
        return float(spline.ev(level_, control_))

    return surface


def log_curve(levels, values):
    """Monotone cubic through log(values), continued in straight lines beyond the end points.

    The ring's current and frequency fall nearly exponentially as its foot rises, so the straight
    continuation stays monotone where a cubic one would turn back.
    """
    levels = np.asarray(levels, dtype=float)
    logs = np.log(np.asarray(values, dtype=float))
    inner = PchipInterpolator(levels, logs, extrapolate=False)
    slope = inner.derivative()
    low, high = levels[0], levels[-1]
    low_slope, high_slope = float(slope(low)), float(slope(high))

    def curve(level_):
        level_ = float(level_)
        if level_ < low:
            return math.exp(logs[0] + low_slope * (level_ - low))
        if level_ > high:
            return math.exp(logs[-1] + high_slope * (level_ - high))
        return math.exp(float(inner(level_)))

    return curve


def table_check(operating, free):
    """Relative error of the band table at the free-running check ring."""
    (band, control_, _), measured = free[0]
    return operating(band, control_)[0] / measured - 1


def supply_sensitivity(free, vdd):
    high = next(frequency for point, frequency in free if point[2] == "vring_hi")
    low = next(frequency for point, frequency in free if point[2] == "vring_lo")
    return (high - low) / (0.5 * (high + low)) / (0.02 / vdd)


# OTHER TEMPERATURES

def at_temperature(setting, temp, label, bench="osc"):
    """The setting with the corner's process, supply and passives at another temperature."""
    text = setting.header.read_text()
    if len(re.findall(r"(?m)^\.temp\s", text)) != 1:
        raise SimulationError(f"{setting.header} does not hold exactly one .temp line")
    folder = setting.folder / f"{bench}_warmup_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return dataclasses.replace(setting, header=header, folder=folder,
                               corner=dataclasses.replace(setting.corner, temp=temp))
