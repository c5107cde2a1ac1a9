import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .harness import T_REF, read_table, report, ring_supply, set_params, simulated_netlist
from .spice import CORNERS, ROOT, Setting, SimulationError, values

SEEDS = 30

# edge schedule of benches/net_charge.sp and benches/mismatch_pump.sp
FIRST_EDGE = 200e-12
CYCLE = T_REF
LEAD_IN = 100e-12  # a cycle's window opens this long before its reference edge
LATE = 50e-12
STOP = FIRST_EDGE + 3 * CYCLE

# benches/mismatch_foot.sp
RING_START, RING_STOP = 4e-9, 8e-9
FOOT_GUESS = 0.4
LOW, HIGH = 7, 8  # the bands whose step is drawn


# DECKS

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(netlist_text):
    ports = {}
    for line in _logical_lines(netlist_text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def check_instances(name, deck_text, netlist_text):
    """Every subcircuit instance of the deck must connect as many nodes as the netlist's block has ports."""
    ports = subckt_ports(netlist_text)
    body = deck_text.split(".control")[0]
    for line in _logical_lines(body):
        # instance parameters (name=value) follow the block's name
        words = [word for word in line.partition(" $")[0].split() if "=" not in word]
        if not words or words[0][0].lower() != "x":
            continue
        block = words[-1].lower()
        if block not in ports:
            raise SimulationError(f"benches/{name}.sp uses {block}, which the netlist lacks")
        nodes = len(words) - 2
        if nodes != len(ports[block]):
            raise SimulationError(f"benches/{name}.sp connects {nodes} nodes to {block}, whose ports are "
                                  f"{' '.join(ports[block])}")


def deck(setting, name, netlist, seed=None, nodeset=None, free=False, **params):
    """A deck of benches/ with the corner's files, the seed, an optional .nodeset file and the given
    .param values in place. free drops the deck's .ic line."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    if free:
        text, count = re.subn(r"(?m)^\.ic .*\n", "", text)
        if count != 1:
            raise SimulationError(f"benches/{name}.sp has {count} .ic lines, not one, to drop")
    check_instances(name, text, Path(netlist).read_text())
    if seed is not None:
        # the first seed option wins, so the deck's own must stand before the header
        seed_line = re.search(r"(?m)^\.option seed=\d+\s*$", text)
        header = text.find(".include $HEADER")
        if not seed_line or seed_line.start() > header:
            raise SimulationError(f"benches/{name}.sp has no seed option ahead of its header")
        text = text[:seed_line.start()] + f".option seed={int(seed)}" + text[seed_line.end():]
    text = text.replace("$HEADER", str(setting.header)).replace("$NETLIST", str(netlist))
    if nodeset is not None:
        text = text.replace("\n.control", f"\n.include {nodeset}\n.control", 1)
    return set_params(text, name, params)


# ways of finding a seed's operating point, tried in the order given until one solves
# At ff_cold the nominal pump at code 6 and vctrl 0.3395 V found no operating point by any attempt
# with the detector's .ic in place, and solved with it dropped, where the detector still came up
# cleared. The last attempt therefore drops the .ic, and read_cycles checks the cleared start.
ATTEMPTS = {"nodeset": dict(source_stepping=0), "source": dict(source_stepping=1), "gmin": dict(source_stepping=0),
            "free": dict(source_stepping=0, free=True)}
NODESET_FIRST = ("nodeset", "source", "gmin", "free")
SOURCE_FIRST = ("source", "nodeset", "gmin", "free")
COLD_FIRST = ("nodeset", "gmin", "source", "free")


def pump_order(corner):
    """Attempt order of the pump runs, nominal and drawn. At ff_cold source stepping failed on the
    nominal pump and on every drawn seed tried, gmin stepping solved the nominal one, and the
    nominal operating point as a .nodeset solved every seed. At tt Newton from that nodeset failed
    on every seed, so ngspice fell back to gmin stepping and took half as long again as source
    stepping alone."""
    return COLD_FIRST if corner.temp < 0 else SOURCE_FIRST


def run_deck(setting, clock, clock_name, folder, name, netlist, seed=None, nodeset=None, order=NODESET_FIRST,
             **params):
    """Run a deck and return its output, trying the operating point attempts in order.

    nodeset starts Newton from the nominal circuit's operating point (a .nodeset file), with ngspice's
    own gmin and source stepping behind, and is skipped without one. source is source stepping alone,
    gmin is gmin stepping then source stepping. Each attempt's time is clocked under its own name, and
    the attempt that solved is written to solved_by in the folder.
    """
    attempts = [label for label in order if label != "nodeset" or nodeset is not None]
    if not attempts or set(attempts) - ATTEMPTS.keys():
        raise ValueError(f"no usable operating point attempt in {order!r}")
    for index, label in enumerate(attempts):
        extra = dict(ATTEMPTS[label], nodeset=nodeset if label == "nodeset" else None)
        try:
            output = clock.run(f"{clock_name}_{label}", deck(setting, name, netlist, seed, **extra, **params), folder)
        except SimulationError:
            if index == len(attempts) - 1:
                raise
            continue
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "solved_by").write_text(label + "\n")
        return output


def operating_point(path):
    """The node voltages in an ASCII raw file of one operating point, as .nodeset lines. Device-internal
    nodes (with #) are kept: at ff_cold Newton went straight to a seed's operating point from all of
    the nominal circuit's nodes, and needed gmin stepping without the internal ones."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
        numbers = [float(lines[start].split()[1])] + [float(lines[start + index].strip()) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is not an ASCII raw file of one point: {error}") from None
    nodes = [f".nodeset {name}={value:.9g}" for name, value in zip(names, numbers)
             if name.startswith("v(") and math.isfinite(value)]
    if not nodes:
        raise SimulationError(f"{path} holds no node voltage")
    return "\n".join(nodes) + "\n"


def keep_operating_point(folder):
    """The .nodeset file made from the operating point that a keep_op run wrote in folder."""
    path = Path(folder) / "nodeset.inc"
    path.write_text(operating_point(Path(folder) / "operating_point.raw"))
    return path


def printed(output, names):
    """The named figures that a deck printed; any one missing or not finite fails the run."""
    found = values(output)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# PUMP CYCLES

def window_charge(time, current, start, stop):
    """Charge over the samples within [start, stop], by the trapezoidal rule.

    The window snaps to samples rather than interpolating, because trap leaves an alternating
    current on a node held by a source, and the alternations cancel only over whole steps.
    """
    time = measure._increasing("time", time, 2)
    current = measure._series("current", current, 2)
    measure._same_length(time=time, current=current)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    span, flow = time[inside], current[inside]
    return float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(span)))


def crossing(time, value, level, start, stop, rising=True):
    """The first crossing of level in the given direction between start and stop."""
    sign = 1 if rising else -1
    found = measure.rising_edges(time, sign * np.asarray(value, dtype=float), sign * level)
    found = found[(found >= start) & (found <= stop)]
    if not found.size:
        kind = "rising" if rising else "falling"
        raise ValueError(f"no {kind} crossing of {level:g} V between {start:g} and {stop:g} s")
    return float(found[0])


def held_offset(charge, up_current, down_current):
    """Edge error (fb minus ref, positive when feedback lags) at which the detector and pump put no
    net charge on vctrl, given their net charge per cycle at zero error (positive raises vctrl).

    A lag lengthens the up pulse, so the charge grows by the up current per second of lag, and a lead
    takes the down current per second away. A positive charge is therefore held by a lead of
    charge / down current, and a negative one by a lag of -charge / up current.
    """
    charge = measure._number("charge", charge)
    up_current = measure._number("up_current", up_current)
    down_current = measure._number("down_current", down_current)
    if up_current <= 0 or down_current <= 0:
        raise ValueError(f"pump currents must be positive (up {up_current:g} A, down {down_current:g} A)")
    return -charge / (down_current if charge > 0 else up_current)


@dataclass
class Cycles:
    charge: float  # net charge per reference cycle at zero error (C)
    idle: float  # current into vctrl between pulses (A)
    up_current: float
    down_current: float
    up_on: float
    down_on: float
    up_delay: float
    down_delay: float

    @property
    def offset(self):
        return held_offset(self.charge, self.up_current, self.down_current)

    @property
    def skew(self):
        """Detector input-to-output skew, up path less down path."""
        return self.up_delay - self.down_delay


def read_cycles(table, vdd, late=LATE):
    """Figures of the three reference periods of a pump deck: edges together, feedback late, feedback
    early. The idle current is the run's first sample, its operating point."""
    for name in ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vctrl)"):
        if name not in table:
            raise SimulationError(f"the pump run wrote no {name}")
    time, current = table["time"], table["i(vctrl)"]
    if time.size < 3 or time[0] != 0 or time[-1] < STOP * (1 - 1e-6):
        raise SimulationError(f"the pump run covers {time[0]:g} to {time[-1]:g} s, not 0 to {STOP:g} s")
    for name in ("v(up)", "v(dn)"):
        if not abs(table[name][0]) < vdd / 10:
            raise SimulationError(f"the detector did not start cleared: {name} is {table[name][0]:g} V at 0 s")
    idle = float(current[0])
    windows = [(FIRST_EDGE + index * CYCLE - LEAD_IN, FIRST_EDGE + (index + 1) * CYCLE - LEAD_IN)
               for index in range(3)]
    zero, later, earlier = (window_charge(time, current, *window) for window in windows)
    up_current = (later - zero) / late
    down_current = (zero - earlier) / late

    start, stop = windows[0]
    level = vdd / 2
    edges = {name: crossing(time, table[f"v({name})"], level, start, stop) for name in ("ref", "fb", "up", "dn")}
    ends = {name: crossing(time, table[f"v({name})"], level, edges[name], stop, rising=False) for name in ("up", "dn")}
    return Cycles(charge=zero, idle=idle, up_current=up_current, down_current=down_current,
                  up_on=ends["up"] - edges["up"], down_on=ends["dn"] - edges["dn"],
                  up_delay=edges["up"] - edges["ref"], down_delay=edges["dn"] - edges["fb"])


def pump_parameters(code, vctrl, mismatch):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 15):
        raise ValueError(f"code must be an integer from 0 to 15, got {code!r}")
    return {"code": int(code), "vctrl_level": measure._number("vctrl", vctrl), "late": LATE, "mismatch": mismatch}


# NET CHARGE

@dataclass
class NetCharge:
    cycles: Cycles
    preset_leakage: float  # into vctrl and vc1 with the holds released (A)

    @property
    def pump_leakage(self):
        return self.cycles.idle - self.preset_leakage

    @property
    def leakage_offset(self):
        return held_offset(self.cycles.idle * T_REF, self.cycles.up_current, self.cycles.down_current)

    def figures(self):
        cycles = self.cycles
        return {
            "net_charge_fc": cycles.charge * 1e15,
            "systematic_offset_ps": cycles.offset * 1e12,
            "leakage_offset_ps": self.leakage_offset * 1e12,
            "up_on_ps": cycles.up_on * 1e12,
            "dn_on_ps": cycles.down_on * 1e12,
            "up_delay_ps": cycles.up_delay * 1e12,
            "dn_delay_ps": cycles.down_delay * 1e12,
            "detector_skew_ps": cycles.skew * 1e12,
            "up_current_ua": cycles.up_current * 1e6,
            "dn_current_ua": cycles.down_current * 1e6,
            "idle_leakage_na": cycles.idle * 1e9,
            "pump_leakage_na": self.pump_leakage * 1e9,
            "preset_leakage_na": self.preset_leakage * 1e9,
        }


def net_charge(setting, clock, code, vctrl):
    """Detector and pump with coincident edges on the nominal netlist, bias as drawn and preset released:
    net charge per reference cycle at zero error, on-times, detector skew and idle leakage."""
    folder = setting.folder / "net_charge"
    run_deck(setting, clock, "net_charge", folder, "net_charge", simulated_netlist(setting),
             **pump_parameters(code, vctrl, 0))
    table = read_table(folder / "net_charge.dat")
    for name in ("i(vpreset_ctrl)", "i(vpreset_c1)"):
        if name not in table:
            raise SimulationError(f"the net charge run wrote no {name}")
    cycles = read_cycles(table, setting.corner.vdd)
    return NetCharge(cycles, float(table["i(vpreset_ctrl)"][0] + table["i(vpreset_c1)"][0]))


# MISMATCH

def spread(name, samples):
    """Mean and sample standard deviation."""
    array = measure._series(name, samples, 2)
    return float(array.mean()), float(array.std(ddof=1))


def window_mean(time, value, start, stop):
    time = measure._increasing("time", time, 2)
    value = measure._series("value", value, 2)
    measure._same_length(time=time, value=value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(span, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (stop - start))


def running_foot(table, vdd, band, start=RING_START, stop=RING_STOP):
    """Mean foot voltage over whole output periods of one ring."""
    for name in ("time", f"v(clk{band})", f"v(xvco{band}.foot)"):
        if name not in table:
            raise SimulationError(f"the foot run wrote no {name}")
    edges = measure.rising_edges(table["time"], table[f"v(clk{band})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise SimulationError(f"band {band} gave {edges.size} output edges between {start:g} and {stop:g} s")
    return window_mean(table["time"], table[f"v(xvco{band}.foot)"], edges[0], edges[-1])


LEG_FIGURES = ["foot_band7", "foot_band8", "nr_level", "vref_level", "vctrl_leakage"]


def leg_currents(output):
    """Foot currents of bands 7 and 8, the bias's nr and vref levels and the vco's leakage into vctrl."""
    found = printed(output, LEG_FIGURES)
    for band in (LOW, HIGH):
        if found[f"foot_band{band}"] < 1e-6:
            raise SimulationError(f"band {band} draws {found[f'foot_band{band}']:g} A from its held foot, "
                                  "so the source missed the vco's foot net")
    return found


@dataclass
class Mismatch:
    seeds: int
    offsets: np.ndarray  # held offset of each seed (s)
    offset_nominal: float
    iu_r_over_vdd: np.ndarray
    iu_r_over_vdd_nominal: float
    steps: np.ndarray  # band 7 to 8 foot current step of each seed (A)
    step_nominal: float
    lows: np.ndarray  # band 7 foot current of each seed (A)
    low_nominal: float
    feet: tuple  # running foot levels of bands 7 and 8 (V)
    vco_vctrl_leakage: float

    @property
    def offset_mean(self):
        return spread("offsets", self.offsets)[0]

    @property
    def offset_sigma(self):
        return spread("offsets", self.offsets)[1]

    @property
    def offset_shift(self):
        """Mean offset of the seeds less the nominal circuit's, the share that mismatch adds."""
        return self.offset_mean - self.offset_nominal

    @property
    def step_ratio(self):
        return spread("steps", self.steps / self.step_nominal)

    @property
    def scaled_step_ratio(self):
        """The step ratio with each seed's step taken over its own band 7 current, which leaves out
        the bias's common scale of every leg."""
        return spread("steps", (self.steps / self.lows) / (self.step_nominal / self.low_nominal))

    def figures(self):
        iu_mean, iu_sigma = spread("iu_r_over_vdd", self.iu_r_over_vdd)
        figures = {
            "mismatch_seeds": self.seeds,
            "offset_nominal_ps": self.offset_nominal * 1e12,
            "offset_mean_ps": self.offset_mean * 1e12,
            "offset_shift_ps": self.offset_shift * 1e12,
            "offset_sigma_ps": self.offset_sigma * 1e12,
            "offset_3sigma_ps": 3 * self.offset_sigma * 1e12,
            "offset_worst_ps": float(np.max(np.abs(self.offsets))) * 1e12,
            "iu_r_over_vdd_nominal": self.iu_r_over_vdd_nominal,
            "iu_r_over_vdd_mean": iu_mean,
            "iu_r_over_vdd_sigma_pct": 100 * iu_sigma / iu_mean,
        }
        if self.steps is None:
            return figures
        return figures | self.band_figures()

    def band_figures(self):
        ratio_mean, ratio_sigma = self.step_ratio
        scaled_mean, scaled_sigma = self.scaled_step_ratio
        low_mean, low_sigma = spread("lows", self.lows)
        return {
            "band_step_nominal_ua": self.step_nominal * 1e6,
            "band_step_ratio_mean": ratio_mean,
            "band_step_ratio_sigma": ratio_sigma,
            "band_step_3sigma_high": ratio_mean + 3 * ratio_sigma,
            "band_step_3sigma_low": ratio_mean - 3 * ratio_sigma,
            "band_step_scaled_3sigma_high": scaled_mean + 3 * scaled_sigma,
            "band7_current_sigma_pct": 100 * low_sigma / low_mean,
            "foot_band7_v": self.feet[0],
            "foot_band8_v": self.feet[1],
            "vco_vctrl_leakage_na": self.vco_vctrl_leakage * 1e9,
        }


def iu_r_over_vdd(cycles, code, resistance, vdd):
    """Iu R / vdd with Iu the mean of the pump's up and down currents over code + 1."""
    return (cycles.up_current + cycles.down_current) / 2 / (code + 1) * resistance / vdd


def pump_run(setting, clock, name, netlist, seed, code, vctrl, drawn, nodeset=None, keep_op=False,
             order=NODESET_FIRST):
    folder = setting.folder / "mismatch" / name
    output = run_deck(setting, clock, "mismatch_pump", folder, "mismatch_pump", netlist, seed, nodeset, order,
                      keep_op=int(keep_op), **pump_parameters(code, vctrl, int(drawn)))
    cycles = read_cycles(read_table(folder / "mismatch_pump.dat"), setting.corner.vdd)
    resistance = printed(output, ["rfilter"])["rfilter"]
    return cycles, iu_r_over_vdd(cycles, code, resistance, setting.corner.vdd)


# Below 0 C source stepping missed the drawn legs' operating point at ff_cold, and gmin stepping
# took one to seven minutes a seed, so a drawn legs run there solves at this temperature first and
# then steps straight to the corner's by a dc temperature sweep.
WARM_START = 27.0


def legs_run(setting, clock, name, netlist, seed, vctrl, feet, drawn):
    temp = setting.corner.temp
    warm = dict(warm_start=WARM_START, temp_stop=temp, temp_step=temp - WARM_START) if drawn and temp < 0 else {}
    output = run_deck(setting, clock, "mismatch_legs", setting.folder / "mismatch" / name, "mismatch_legs", netlist,
                      seed, mismatch=int(drawn), vctrl_level=vctrl, foot7=feet[0], foot8=feet[1], **warm)
    return leg_currents(output)


def mismatch(setting, clock, code, vctrl, seeds=SEEDS, legs=True, order=None):
    """Detector, pump, bias and band legs with 15 mV sigma on every transistor, over fixed seeds 1 to
    seeds: each seed's held offset, Iu R / vdd and band 7 to 8 step, and the nominal figures beside them.

    Draws come from each run's own seed option, on the netlist as written. The pump deck and the legs
    deck each draw their own bias for a seed. The pump seeds try their operating point attempts in
    order (by default the corner's pump_order), with the nominal circuit's operating point as the
    .nodeset. The legs' seeds have no .nodeset and start with source stepping. With legs False the
    band legs are left out, and the result holds no band step.
    """
    if seeds < 2:
        raise ValueError("at least two seeds are needed for a sigma")
    nominal, drawn = simulated_netlist(setting), setting.netlist

    order = order or pump_order(setting.corner)
    cycles, iu_nominal = pump_run(setting, clock, "pump_nominal", nominal, None, code, vctrl, False, keep_op=True,
                                  order=order)
    pump_nodeset = keep_operating_point(setting.folder / "mismatch" / "pump_nominal")
    offsets, iu = [], []
    for seed in range(1, seeds + 1):
        drawn_cycles, drawn_iu = pump_run(setting, clock, f"pump_seed{seed:02d}", drawn, seed, code, vctrl, True,
                                          pump_nodeset, order=order)
        offsets.append(drawn_cycles.offset)
        iu.append(drawn_iu)
    result = Mismatch(seeds, np.array(offsets), cycles.offset, np.array(iu), iu_nominal, None, None, None, None,
                      None, None)
    if not legs:
        return result
    for key, value in band_legs(setting, clock, vctrl, seeds).items():
        setattr(result, key, value)
    return result


def band_legs(setting, clock, vctrl, seeds=SEEDS):
    """Band 7 and 8 foot currents of the nominal netlist and of each drawn seed, at the running foot
    levels, as the fields of Mismatch that hold them."""
    vdd = setting.corner.vdd
    nominal, drawn = simulated_netlist(setting), setting.netlist

    # running foot levels, from the nominal bias's nr and vref
    first = legs_run(setting, clock, "legs_guess", nominal, None, vctrl, (FOOT_GUESS, FOOT_GUESS), False)
    text = deck(setting, "mismatch_foot", nominal, vctrl_level=vctrl, nr_level=first["nr_level"],
                vref_level=first["vref_level"], vring_level=ring_supply(setting, clock)[0])
    folder = setting.folder / "mismatch" / "foot"
    clock.run("mismatch_foot", text, folder)
    table = read_table(folder / "mismatch_foot.dat")
    feet = (running_foot(table, vdd, LOW), running_foot(table, vdd, HIGH))

    # nominal legs, then each seed's
    nominal_legs = legs_run(setting, clock, "legs_nominal", nominal, None, vctrl, feet, False)
    step_nominal = nominal_legs["foot_band8"] - nominal_legs["foot_band7"]
    if step_nominal <= 0:
        raise SimulationError(f"band 8 draws {step_nominal:g} A more than band 7 on the nominal netlist")
    steps, lows = [], []
    for seed in range(1, seeds + 1):
        drawn_legs = legs_run(setting, clock, f"legs_seed{seed:02d}", drawn, seed, vctrl, feet, True)
        steps.append(drawn_legs["foot_band8"] - drawn_legs["foot_band7"])
        lows.append(drawn_legs["foot_band7"])
    return {"steps": np.array(steps), "step_nominal": step_nominal, "lows": np.array(lows),
            "low_nominal": nominal_legs["foot_band7"], "feet": feet, "vco_vctrl_leakage": nominal_legs["vctrl_leakage"]}


def static_phase_error(mean_edge_error, offset_mean, offset_sigma):
    """The larger of |e + m + 3 s| and |e + m - 3 s| (s), with e = mean_edge_error, m = offset_mean and
    s = offset_sigma.

    e is the lock run's mean of fb minus ref, which already holds the nominal circuit's systematic
    offset, so m must be the seeds' mean less the nominal offset (Mismatch.offset_shift) to count that
    part once. s is the seeds' sigma and must not be negative.
    """
    edge = measure._number("mean_edge_error", mean_edge_error)
    mean = measure._number("offset_mean", offset_mean)
    sigma = measure._number("offset_sigma", offset_sigma)
    if sigma < 0:
        raise ValueError(f"offset_sigma is negative ({sigma:g} s)")
    return max(abs(edge + mean + 3 * sigma), abs(edge + mean - 3 * sigma))


# COMMAND LINE

def solved_counts(folder, seeds):
    """How many of the pump seeds' runs each operating point attempt solved."""
    counts = dict.fromkeys(ATTEMPTS, 0)
    for seed in range(1, seeds + 1):
        path = Path(folder) / "mismatch" / f"pump_seed{seed:02d}" / "solved_by"
        label = path.read_text().strip() if path.exists() else ""
        if label not in counts:
            raise SimulationError(f"{path} does not name an operating point attempt")
        counts[label] += 1
    return {f"pump_seeds_by_{label}": count for label, count in counts.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="net charge and 30-seed mismatch of detector, pump, bias and legs")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--vctrl", type=float, help="control voltage (default mid-supply)")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--only", choices=["net_charge", "mismatch", "pump", "legs"])
    parser.add_argument("--order", help="operating point attempts of the pump seeds, e.g. source,nodeset,gmin")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build/mismatch" / f"{args.corner}_w{args.wire:g}").resolve()
    setting = Setting.local(args.corner, args.wire, folder)
    (folder / "cells_merged.spice").unlink(missing_ok=True)
    vctrl = setting.corner.vdd / 2 if args.vctrl is None else args.vctrl
    order = tuple(args.order.split(",")) if args.order else None

    def work(clock):
        figures = {}
        if args.only in (None, "net_charge"):
            figures |= net_charge(setting, clock, args.code, vctrl).figures()
        if args.only == "legs":
            legs = Mismatch(args.seeds, None, None, None, None, **band_legs(setting, clock, vctrl, args.seeds))
            return {"mismatch_seeds": args.seeds} | legs.band_figures()
        if args.only != "net_charge":
            figures |= mismatch(setting, clock, args.code, vctrl, args.seeds, legs=args.only != "pump",
                                order=order).figures()
            figures |= solved_counts(folder, args.seeds)
        return figures

    return report("mismatch", work)


if __name__ == "__main__":
    sys.exit(main())
