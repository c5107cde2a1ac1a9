"""Noise bench: random jitter at 4 GHz, an estimate from sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse
sensitivity comes from charge kicks in one transient, each source's density from .noise with its devices
held at the voltages they pass through in the cycle, and the loop's transfer from the fit of this corner.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .harness import (ENABLE, N_LOOP, RAMP, STEPS, T_REF, deck_head, read_table, report, ring_supply, simulated_netlist,
                    wrdata)
from .footnoise import device_totals, grouped, read_raw
from .model import open_loop_gain
from .bands import band_levels, bias_line, control, vco_with_foot
from .fit import edge_source, inverter_pair, measure_fit
from .ldo import output_noise
from .model_bench import reference_calibration
from .ring_noise import isf, isf_figures, kick_lines, kicks
from .spice import ROOT, Setting, SimulationError

BOLTZMANN = 1.380649e-23
LOW, HIGH = 10e3, 100e6                  # integration band of the specification's row
NOISE_SWEEP = "dec 10 1e4 1e10"          # .noise points; the top decades give the white floor
OFFSETS = np.geomspace(LOW, HIGH, 401)
RING_STAGES = 5
RING_PHASES = 64
EDGE_SAMPLES = 8

# KICKS
# 40 kicks of 0.5 fC, 5 ns (about 20 cycles) apart: every fifth into the foot, whose sensitivity is flat
# over the cycle, the rest into ring3. Each kind goes alternately in and out, so the twin rings stay
# within a few ps. Each kick comes up to one cycle late by a fixed pseudo-random amount, so the kicks
# land at spread phases whatever the ring's exact frequency.
KICK_SPACING = 5e-9
KICK_FIRST = 10e-9
KICKS = 40
KICK_LATE = np.random.default_rng(7).random(KICKS) * 250e-12
KICK_STOP = KICK_FIRST + (KICKS - 0.5) * KICK_SPACING


# PHASE NOISE ALGEBRA

def _positive(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return array


def cyclostationary_phase_psd(gamma, white, total, offset):
    """One-sided phase density (rad^2/Hz) of one device whose noise follows the cycle.

    gamma (rad/C) and white (A^2/Hz) are given at equally spaced phases of the cycle, total (A^2/Hz) at
    those phases by offset frequency. White noise reaches the phase through every harmonic of
    gamma times its own level, so through the rms of the product. The excess over the white floor is
    low-frequency noise and reaches it only through the mean of gamma times its root.
    """
    gamma = np.asarray(gamma, dtype=float)
    white = _positive("white", white)
    total = _positive("total", total)
    offset = _positive("offset", offset)
    if gamma.ndim != 1 or white.shape != gamma.shape or total.shape != gamma.shape + offset.shape:
        raise ValueError("gamma, white and total do not match in shape")
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    excess = np.sqrt(np.clip(total - white[:, None], 0, None))
    low = np.mean(gamma[:, None] * excess, axis=0) ** 2
    return (np.mean(gamma ** 2 * white) + low) / (2 * math.pi * offset) ** 2


def edge_timing(time, white, excess, current):
    """Timing noise of one edge from the noise current into its node while it slews.

    A charge q put on the node before its crossing moves the crossing by q / I, I the node's charging
    current at the crossing. time spans the slew up to the crossing, white (A^2/Hz) is the white
    density and excess (A^2/Hz, devices by offset) the low-frequency excess at each sample. Returns
    the variance of the white part in s^2 and the density of the slow part in s^2/Hz by offset.
    """
    time = np.asarray(time, dtype=float)
    white = _positive("white", white)
    excess = _positive("excess", excess)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("edge samples must rise in time")
    if white.shape != time.shape or excess.ndim != 3 or excess.shape[1] != time.size:
        raise ValueError("edge samples do not match in shape")
    if not math.isfinite(current) or current == 0:
        raise ValueError("the node carries no current at its crossing")
    variance = np.trapezoid(white / 2, time) / current ** 2
    # slow noise moves the crossing coherently over the slew, device by device
    slow = np.sum(np.trapezoid(np.sqrt(excess), time, axis=1) ** 2, axis=0) / current ** 2
    return variance, slow


def sampled_input_psd(variance, slow, f_ref):
    """Phase density at the detector (rad^2/Hz) of an edge time sampled once a reference cycle."""
    scale = (2 * math.pi * f_ref) ** 2
    return scale * (2 * variance / f_ref + np.asarray(slow, dtype=float))


def pump_input_psd(white, total, duty, icp):
    """Phase density at the detector of the pump's noise while both halves are on for duty of the cycle.

    White noise is gated, so its density scales with duty. Slow noise adds a charge of its own value
    times the on time in every cycle, so it scales with duty squared.
    """
    if not 0 < duty < 1 or icp <= 0:
        raise ValueError("the pump needs a duty between 0 and 1 and a positive current")
    total = _positive("total", total)
    excess = np.clip(total - white, 0, None)
    return (2 * math.pi / icp) ** 2 * (duty * white + duty ** 2 * excess)


def vctrl_phase_psd(vctrl_psd, kv, offset):
    """Free-running phase density from noise on vctrl (V^2/Hz) through Kv (Hz/V)."""
    return kv ** 2 * _positive("vctrl noise", vctrl_psd) / np.asarray(offset, dtype=float) ** 2


def transfers(offset, icp, kv, n, r, c1, c2, f_ref):
    """|1/(1+G)|^2 for the oscillator's noise and |N G/(1+G)|^2 for noise at the detector."""
    gain = open_loop_gain(offset, icp, kv, n, r, c1, c2, f_ref)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(n * gain / (1 + gain)) ** 2


def integrated(offset, density):
    """rms phase in rad over the offsets, trapezoids in log frequency."""
    offset = np.asarray(offset, dtype=float)
    density = _positive("density", density)
    if offset.shape != density.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must rise and match the density")
    return math.sqrt(np.trapezoid(density * offset, np.log(offset)))


def log_interpolate(frequency, density, offset):
    """Density at the offsets, straight between the .noise points in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or offset[0] < frequency[0] * (1 - 1e-6) or offset[-1] > frequency[-1] * (1 + 1e-6):
        raise ValueError("the .noise points do not cover the offsets or hold a zero")
    return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density)))


def white_floor(frequency, density):
    """The lowest density of the sweep, which sits in its white top decades."""
    return float(np.min(density))


def dbc(density):
    return 10 * np.log10(np.asarray(density) / 2)


# HELD DEVICES

@dataclass
class Device:
    name: str
    model: str
    size: str
    nodes: tuple        # drain, gate, source, bulk


def devices_of(text, subckt, names):
    """The named transistors of a subcircuit, with their nodes, model and size."""
    match = re.search(rf"(?ims)^\.subckt\s+{subckt}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    found = {}
    for line in match.group(1).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower() in names:
            size = " ".join(field for field in fields[6:] if not field.startswith("delvtrand"))
            found[fields[0].lower()] = Device(fields[0].lower(), fields[5], size, tuple(fields[1:5]))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{subckt} has no device {', '.join(missing)}")
    return [found[name] for name in names]


def held_deck(setting, devices, samples, title):
    """Each device alone with its terminals held by sources; one .noise run a sample of terminal voltages.

    The drain sources carry each device's whole noise current, and their sum is the output, so the
    run's own list of contributions gives every device's current density.
    """
    lines = [f"* {title}", f".include {setting.header}", ".param mismatch=0", ".options sparse",
             "Vin in 0 dc 0 ac 1", "Ein c0 0 in 0 1"]
    for index, device in enumerate(devices):
        terminals = [f"{part}{index}" for part in "dgsb"]
        lines.append(f"N{index} {' '.join(terminals)} {device.model} {device.size}")
        lines += [f"V{terminal} {terminal} 0 dc 0" for terminal in terminals]
        lines.append(f"H{index} c{index + 1} c{index} Vd{index} 1")
    body = ["set filetype=ascii"]
    for number, voltages in enumerate(samples):
        if len(voltages) != len(devices):
            raise ValueError("a sample must give the terminal voltages of every device")
        for index, levels in enumerate(voltages):
            body += [f"alter v{part}{index} dc = {value:.6f}" for part, value in zip("dgsb", levels)]
        body += [f"noise v(c{len(devices)}) vin {NOISE_SWEEP} 1", f"setplot noise{2 * number + 1}",
                 f"write held{number}.raw all", "setplot const"]
    return "\n".join(lines + control(body))


def held_noise(setting, clock, name, devices, samples):
    """Current density (A^2/Hz) of every device at every sample, by .noise frequency."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("held*.raw"):
        stale.unlink()
    clock.run(name, held_deck(setting, devices, samples, f"komring noise: {name}"), folder)
    density, frequency = [], None
    for number in range(len(samples)):
        vectors = read_raw(folder / f"held{number}.raw")
        totals = device_totals(vectors)
        if set(totals) != {f"n{index}" for index in range(len(devices))}:
            raise SimulationError(f"{name} sample {number} lists devices {sorted(totals)}")
        density.append([totals[f"n{index}"] ** 2 for index in range(len(devices))])
        frequency = vectors["frequency"]
    return frequency, np.array(density)          # sample, device, frequency


def terminal_levels(device, voltages):
    """Drain, gate, source and bulk voltage of device from a map of node voltages."""
    levels = []
    for node in device.nodes:
        if node.lower() not in voltages:
            raise SimulationError(f"no voltage for node {node} of {device.name}")
        levels.append(float(voltages[node.lower()]))
    return levels


# RING

def kick_deck(setting, band, vctrl, bias_levels, vring):
    # both rings on a source at the regulator's output level, so the kicks see the ring's own supply
    nr_level, vref_level = bias_levels
    lines = [deck_head(setting, "komring noise: twin rings, charge kicks into ring3 and the foot"),
             f"Vdd vdd 0 {RAMP}", f"Vddr vddr 0 PWL(0 0 300p {vring:.6f})", f"Ven en 0 {ENABLE}",
             f"Vnr nr 0 {nr_level:.6f}", f"Vvref vref 0 {vref_level:.6f}", f"Vctl ctl 0 {vctrl:.6f}"]
    for ring in ("ref", "kick"):
        lines += [f"x{ring} vddr 0 en nr vref ctl {band_levels(band)} tap{ring} vco",
                  f"xbuf{ring} vdd 0 tap{ring} vdd clk{ring} div{ring} vcobuf",
                  f"xdiv{ring} vdd 0 div{ring} 0 q{ring} div2",
                  f"Cspine{ring} clk{ring} 0 50f",
                  *[f"Cw_{node}{ring} {node}{ring} 0 {{0.15f*wire}}" for node in ("tap", "div", "q")]]
    # 100 uA for 5 ps is 0.5 fC; a copy of each source into 1 Ohm reads the charge back
    lines += kick_lines((label, node, kick_times(label)) for label, node in (("r", "xkick.ring3"), ("f", "xkick.foot")))
    vectors = ["v(tapref)", "v(xref.ring1)", "v(tapkick)", "v(xkick.ring1)", "v(kickr)", "v(kickf)",
               "v(xref.ring2)", "v(xref.ring3)", "v(xref.foot)"]
    step = STEPS[1]
    lines += control([f"tran {step:.4g} {KICK_STOP:.6e} 0 {step:.4g}", wrdata("kick.dat", vectors).rstrip()])
    return "\n".join(lines)


def kick_times(kind):
    """Start of every kick into ring3 ("r") or the foot ("f")."""
    index = np.arange(KICKS)
    chosen = index % 5 == 4 if kind == "f" else index % 5 != 4
    return KICK_FIRST + index[chosen] * KICK_SPACING + KICK_LATE[chosen]


def ring_sensitivity(table):
    """ISF of ring3 and of the foot at the kicks' phases, and the ring's period."""
    time = table["time"]
    reference = table["v(tapref)"] - table["v(xref.ring1)"]
    kicked = table["v(tapkick)"] - table["v(xkick.ring1)"]
    centres = np.sort(np.concatenate([_centres(time, table["v(kickr)"]), _centres(time, table["v(kickf)"])]))
    node = isf(time, reference, kicked, table["v(kickr)"], boundaries=centres)
    foot = isf(time, reference, kicked, table["v(kickf)"], boundaries=centres)
    return node[:2], foot[:2], node[2]


def _centres(time, current):
    return kicks(time, current)[:, 0]


def periodic(phases, values, at):
    order = np.argsort(phases)
    return np.interp(at, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def ring_samples(table, vring, count=RING_PHASES):
    """Node voltages of the unkicked ring at count equally spaced phases of its last whole cycle."""
    time = table["time"]
    edges = measure.rising_edges(time, table["v(tapref)"] - table["v(xref.ring1)"], 0.0)
    if edges.size < 3:
        raise SimulationError("the reference ring gives too few edges")
    start, stop = edges[-2], edges[-1]
    phases = np.arange(count) / count
    moments = start + phases * (stop - start)
    late = time > time[-1] - 20 * (stop - start)
    voltages = [{"ring2": np.interp(moment, time, table["v(xref.ring2)"]),
                 "ring3": np.interp(moment, time, table["v(xref.ring3)"]),
                 "foot": np.interp(moment, time, table["v(xref.foot)"]),
                 "vddr": vring, "vss": 0.0} for moment in moments]
    return phases, voltages, float(np.mean(table["v(xref.foot)"][late]))


def ring_phase_noise(phases, gamma_node, gamma_foot, frequency, density, offset, stages=RING_STAGES):
    """Free-running phase density of the ring's own devices: the pull-up (Np3, charge into ring3) and
    the pull-down (Nn3, charge from ring3 into the foot), the other stages taken as alike."""
    result = np.zeros_like(offset)
    for index, gamma in enumerate((gamma_node, gamma_foot - gamma_node)):
        total = np.array([log_interpolate(frequency, density[sample, index], offset)
                          for sample in range(len(phases))])
        white = np.array([white_floor(frequency, density[sample, index]) for sample in range(len(phases))])
        result = result + cyclostationary_phase_psd(gamma, white, total, offset)
    return stages * result


# FOOT, FILTER AND PUMP (.noise at the lock point)

FOOT_GROUPS = [("legs", r"xvco\..*"), ("filtered bias", r"xbias\..*")]
VCTRL_GROUPS = [("loop filter", r"xlpf\..*"), ("pump", r"x(cp|bias)\..*"), ("preset", r"xpreset\..*")]
PUMP_GROUPS = [("pump", r"x(cp|bias)\..*")]


def noise_run(setting, clock, name, lines, output, source, groups):
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "contributions.raw").unlink(missing_ok=True)
    body = ["op", f"noise {output} {source} {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii",
            "write contributions.raw all"]
    clock.run(name, "\n".join([deck_head(setting, f"komring noise: {name}")] + lines + control(body)), folder)
    vectors = read_raw(folder / "contributions.raw")
    return vectors["frequency"], {key: value ** 2 for key, value in grouped(vectors, groups).items()}


def bias_noise_line(setting):
    # the nr filter's bypass is open, as it is in operation
    line, count = re.subn(r"^xbias vdd 0 vdd vdd ", "xbias vdd 0 vdd 0 ", bias_line(setting))
    if count != 1:
        raise SimulationError("the bias's ports are not vdd vss en byp first, so the bypass can't be opened")
    return line


def foot_noise(setting, clock, band, vctrl, foot):
    lines = [f".include {vco_with_foot(setting)}", "Vdd vdd 0 {vdd}", bias_noise_line(setting),
             "Cw_nr nr 0 {0.15f*wire}", "Cw_vref vref 0 {0.15f*wire}", f"Vctl ctl 0 {vctrl:.6f}",
             # The ring's supply sits at the foot level on a source of its own, outside the sense, so
             # only the legs and the bias carry noise to it. The tuning pair's reference side drains
             # to that supply.
             f"Vring ring 0 {foot:.6f}",
             f"xvco ring 0 0 nr vref ctl {band_levels(band)} tap ft vco_foot",
             f"Vfoot fsrc 0 {foot:.6f} ac 0", "Vm fsrc ft 0", "Hsense sense 0 Vm 1", "Vin in 0 dc 0 ac 1",
             "Rin in 0 1"]
    return noise_run(setting, clock, "noise_foot", lines, "v(sense)", "vin", FOOT_GROUPS + [("bench", r"rin")])


def pump_lines(setting, code, up, down):
    levels = ["{vdd}" if bit else "0" for bit in ((code >> index) & 1 for index in range(4))]
    return [bias_noise_line(setting), "Cw_nb nb 0 {0.15f*wire}", "Cw_pb pb 0 {0.15f*wire}",
            f"Vup up 0 {'{vdd}' if up else 0}", f"Vupb upb 0 {0 if up else '{vdd}'}",
            f"Vdn dn 0 {'{vdd}' if down else 0}", f"Vdnb dnb 0 {0 if down else '{vdd}'}",
            *[f"Vd{index} d{index} 0 {value}" for index, value in enumerate(levels)],
            "xcp vdd 0 vdd up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp"]


def pump_noise(setting, clock, code, vctrl):
    lines = ["Vdd vdd 0 {vdd}", *pump_lines(setting, code, True, True),
             f"Vctl vs 0 {vctrl:.6f}", "Vm vs vctrl 0", "Hsense sense 0 Vm 1", "Vin in 0 dc 0 ac 1", "Rin in 0 1"]
    return noise_run(setting, clock, "noise_pump", lines, "v(sense)", "vin", PUMP_GROUPS + [("bench", r"rin")])


def vctrl_noise(setting, clock, code, vctrl):
    # The pump is idle and the preset released, so vctrl floats between them. A large inductor holds
    # its DC level at the lock point and is open at every offset, and it makes no noise.
    lines = ["Vdd vdd 0 {vdd}", *pump_lines(setting, code, False, False),
             "xlpf vctrl vc1 0 lpf", "xpreset vdd 0 0 0 0 vctrl vc1 vpreset",
             "Cw_vc1 vc1 0 {0.15f*wire}", "Cw_vctrl vctrl 0 {0.15f*wire}",
             f"Vhold hold 0 {vctrl:.6f} ac 1", "Lhold hold vctrl 1e6"]
    return noise_run(setting, clock, "noise_vctrl", lines, "v(vctrl)", "vhold", VCTRL_GROUPS)


# DETECTOR AND REFERENCE BUFFER (edge timing)

EDGE_CYCLES = 3
EDGE_START = 2e-9
# nodes from each input to the pump's switch drivers, by group
# The fb side's inverter pair stands in for the divider's output stage, whose noise is not estimated.
PATHS = {"reference buffer": ["ref_mid", "ref"],
         "detector": ["xpfd.qupb", "xpfd.qup", "upb", "xpfd.qdnb", "xpfd.qdn", "dnb"]}
TRIGGER = {"ref_mid": "refsrc", "ref": "refsrc", "xpfd.qupb": "refsrc", "xpfd.qup": "refsrc", "upb": "refsrc",
           "xpfd.qdnb": "fbsrc", "xpfd.qdn": "fbsrc", "dnb": "fbsrc"}
PFD_PORTS = {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}


def current_key(name):
    return f"@n.{name}[ids]" if "." in name else f"@{name}[ids]"


def edge_devices(setting):
    """Every transistor on a path node, with the names the transient knows it by."""
    text = simulated_netlist(setting).read_text()
    match = re.search(r"(?ims)^\.subckt\s+pfd\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise SimulationError("the netlist has no pfd")
    pfd = []
    for line in match.group(1).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0][0] in "Nn":
            size = " ".join(field for field in fields[6:] if not field.startswith("delvtrand"))
            pfd.append(Device("xpfd." + fields[0].lower(), fields[5], size,
                              tuple(PFD_PORTS.get(node.lower(), "xpfd." + node.lower()) for node in fields[1:5])))
    buffer = []
    for line in inverter_pair("refsrc", "ref") + inverter_pair("fbsrc", "fb"):
        fields = line.split()
        if fields[0][0] == "N":
            size = " ".join(field for field in fields[6:] if not field.startswith("delvtrand"))
            buffer.append(Device(fields[0].lower(), fields[5], size, tuple(fields[1:5])))
    found = {}
    for group, nodes in PATHS.items():
        for node in nodes:
            pool = buffer if group == "reference buffer" else pfd
            on = [device for device in pool if node in (device.nodes[0], device.nodes[2])]
            if not on:
                raise SimulationError(f"no transistor drives {node}")
            found[node] = (group, on)
    return found


def edge_deck(setting, code, vctrl, found):
    refs = [EDGE_START + index * T_REF for index in range(EDGE_CYCLES)]
    lines = [deck_head(setting, "komring noise: detector and reference buffer at coincident edges"),
             f"Vdd vdd 0 {RAMP}", bias_line(setting), "Cw_nb nb 0 {0.15f*wire}", "Cw_pb pb 0 {0.15f*wire}",
             edge_source("ref", refs), edge_source("fb", refs)]
    lines += inverter_pair("refsrc", "ref") + inverter_pair("fbsrc", "fb")
    levels = ["{vdd}" if bit else "0" for bit in ((code >> index) & 1 for index in range(4))]
    lines += [f"Vd{index} d{index} 0 {value}" for index, value in enumerate(levels)]
    lines += ["xpfd vdd 0 ref fb up upb dn dnb pfd", "xcp vdd 0 vdd up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp",
              f"Vctl vcs 0 {vctrl:.6f}", "Vm vcs vctrl 0",
              *[f"Cw_{node} {node} 0 {{0.15f*wire}}" for node in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl")]]
    nodes = sorted({node for _, on in found.values() for device in on for node in device.nodes} - {"0", "vdd"})
    vectors = ["v(refsrc)", "v(fbsrc)"] + [f"v({node})" for node in nodes]
    currents = sorted({device.name for _, on in found.values() for device in on})
    vectors += [current_key(name) for name in currents]
    step = STEPS[1]
    stop = refs[-1] + 0.5 * T_REF
    lines += control([f"save {' '.join(vectors)}", f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
                      wrdata("edges.dat", vectors).rstrip()])
    return "\n".join(lines), refs[-1]


def slew_window(time, voltage, trigger, vdd, leave=0.02):
    """From where the node leaves its level after the trigger to its mid-supply crossing, and the direction."""
    after = time >= trigger
    start_level = float(np.interp(trigger, time, voltage))
    rising = start_level < vdd / 2
    moved = np.nonzero(after & (np.abs(voltage - start_level) > leave * vdd))[0]
    if not moved.size:
        raise SimulationError("a path node does not switch after its input edge")
    first = moved[0]
    beyond = np.nonzero(after & ((voltage > vdd / 2) if rising else (voltage < vdd / 2)))[0]
    if not beyond.size:
        raise SimulationError("a path node does not cross mid-supply after its input edge")
    index = beyond[0]
    crossing = time[index - 1] + (vdd / 2 - voltage[index - 1]) * (time[index] - time[index - 1]) / (
        voltage[index] - voltage[index - 1])
    begin = time[first - 1]
    if crossing <= begin:
        raise SimulationError("a path node crosses before it leaves its level")
    return begin, crossing


def node_current(table, node, devices, moment):
    """Net current of the node's transistors into it at moment (drain current leaves through the drain)."""
    total = 0.0
    for device in devices:
        value = float(np.interp(moment, table["time"], table[current_key(device.name).lower()]))
        if device.nodes[0] == node:
            total -= value
        if device.nodes[2] == node:
            total += value
    return total


def edge_samples(table, found, vdd, last_ref):
    """For every path node, its slew's sample times, the held voltages of its devices and its current."""
    time = table["time"]
    plan = []
    for node, (group, devices) in found.items():
        source = TRIGGER[node]
        trigger = measure.rising_edges(time, table[f"v({source})"], vdd / 2)
        trigger = trigger[trigger >= last_ref - 50e-12]
        if not trigger.size:
            raise SimulationError(f"no {source} edge in the last cycle")
        begin, crossing = slew_window(time, table[f"v({node})"], trigger[0], vdd)
        moments = np.linspace(begin, crossing, EDGE_SAMPLES)
        voltages = []
        for moment in moments:
            level_ = {"0": 0.0, "vdd": vdd}
            for device in devices:
                for terminal in device.nodes:
                    if terminal not in level_:
                        level_[terminal] = float(np.interp(moment, time, table[f"v({terminal})".lower()]))
            voltages.append([terminal_levels(device, level_) for device in devices])
        plan.append((node, group, devices, moments, voltages, node_current(table, node, devices, crossing)))
    return plan


def edge_noise(setting, clock, code, vctrl, offset):
    """Phase density at the detector from each edge group."""
    found = edge_devices(setting)
    deck, last_ref = edge_deck(setting, code, vctrl, found)
    folder = setting.folder / "noise_edges"
    clock.run("noise_edges", deck, folder)
    table = read_table(folder / "edges.dat")
    plan = edge_samples(table, found, setting.corner.vdd, last_ref)
    flat_devices, spans = [], []
    # one held deck for all nodes: every sample holds every node's devices, the others at zero bias
    count = sum(len(devices) for _, _, devices, _, _, _ in plan)
    for node, group, devices, moments, voltages, current in plan:
        first = len(flat_devices)
        flat_devices += devices
        spans.append((first, first + len(devices)))
    samples = []
    for number in range(EDGE_SAMPLES):
        held = [[0.0, 0.0, 0.0, 0.0] for _ in range(count)]
        for (node, group, devices, moments, voltages, current), (first, _) in zip(plan, spans):
            for index, levels in enumerate(voltages[number]):
                held[first + index] = levels
        samples.append(held)
    frequency, density = held_noise(setting, clock, "noise_edges_held", flat_devices, samples)
    groups = {}
    for (node, group, devices, moments, voltages, current), (first, stop) in zip(plan, spans):
        part = density[:, first:stop, :]                       # sample, device, frequency
        white = np.array([[white_floor(frequency, part[sample, index]) for index in range(stop - first)]
                          for sample in range(EDGE_SAMPLES)])
        excess = np.array([[np.clip(log_interpolate(frequency, part[sample, index], offset) - white[sample, index],
                                    0, None) for sample in range(EDGE_SAMPLES)] for index in range(stop - first)])
        variance, slow = edge_timing(moments, white.sum(axis=1), excess, current)
        groups[group] = groups.get(group, 0) + sampled_input_psd(variance, slow, 1 / T_REF)
    return groups


# BENCH

def nr_level(setting, clock):
    """The bias's (nr, vref) at its operating point."""
    lines = ["Vdd vdd 0 {vdd}", bias_line(setting), "Cw_nr nr 0 {0.15f*wire}", "Cw_vref vref 0 {0.15f*wire}"]
    folder = setting.folder / "noise_bias"
    body = ["op", "let nr_level = v(nr)", "let vref_level = v(vref)", "print nr_level vref_level"]
    output = clock.run("noise_bias", "\n".join([deck_head(setting, "komring noise: bias operating point")] + lines
                                                  + control(body)), folder)
    return printed_levels(output, "the bias run")


def printed_levels(output, run):
    """(nr, vref) from the nr_level and vref_level lines that a run printed."""
    found = [re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output) for name in ("nr_level", "vref_level")]
    if not all(found):
        raise SimulationError(f"{run} printed no nr or vref level")
    levels = tuple(float(match.group(1)) for match in found)
    if not all(math.isfinite(level) for level in levels):
        raise SimulationError(f"{run} printed an nr or vref level that is not a number")
    return levels


def noise(setting, clock):
    fit, extra = measure_fit(setting, clock)
    band, code = reference_calibration(fit, N_LOOP)
    if band is None or code is None:
        raise SimulationError("the fit gives no band and code at N = 16")
    vlock = fit.lock_vctrl(band, N_LOOP)
    kv = fit.kv(band, vlock)
    icp = fit.icp(code, vlock)
    suppress, carry = transfers(OFFSETS, icp, kv, N_LOOP, fit.r, fit.c1, fit.c2, fit.f_ref)
    f_out = N_LOOP * fit.f_ref

    # ring: kicks, then its devices held at the cycle's voltages
    folder = setting.folder / "noise_kicks"
    vring = ring_supply(setting, clock)[0]
    clock.run("noise_kicks", kick_deck(setting, band, vlock, nr_level(setting, clock), vring), folder)
    table = read_table(folder / "kick.dat")
    (node_phases, node_gamma), (foot_phases, foot_gamma), period = ring_sensitivity(table)
    phases, voltages, foot_level = ring_samples(table, vring)
    text = simulated_netlist(setting).read_text()
    devices = devices_of(text, "vco", ["np3", "nn3"])
    samples = [[terminal_levels(device, point) for device in devices] for point in voltages]
    frequency, density = held_noise(setting, clock, "noise_ring_held", devices, samples)
    free = {"ring": ring_phase_noise(phases, periodic(node_phases, node_gamma, phases),
                                     periodic(foot_phases, foot_gamma, phases), frequency, density, OFFSETS)}

    # foot: legs and the filtered bias, through the foot's sensitivity
    frequency, groups = foot_noise(setting, clock, band, vlock, foot_level)
    foot_white_gamma = periodic(foot_phases, foot_gamma, phases)
    for name in ("legs", "filtered bias"):
        total = log_interpolate(frequency, groups[name], OFFSETS)
        floor = white_floor(frequency, groups[name])
        free[name] = cyclostationary_phase_psd(foot_white_gamma, np.full(phases.size, floor),
                                               np.tile(total, (phases.size, 1)), OFFSETS)

    # vctrl: the loop filter's resistor and the leakage of the pump and preset
    frequency, groups = vctrl_noise(setting, clock, code, vlock)
    for name in ("loop filter", "pump", "preset"):
        free[f"{name} (vctrl)"] = vctrl_phase_psd(log_interpolate(frequency, groups[name], OFFSETS), kv, OFFSETS)

    # regulator: its output noise through the ring's own supply sensitivity, at the lock band's load
    frequency, density = output_noise(setting, clock, extra["ring_load_ma"] * 1e-3)
    kv_supply = fit.supply_sensitivity * f_out / fit.vdd
    free["regulator"] = vctrl_phase_psd(log_interpolate(frequency, density ** 2, OFFSETS), kv_supply, OFFSETS)

    # detector side: the pump while on, the detector and the reference buffer
    frequency, groups = pump_noise(setting, clock, code, vlock)
    pump_total = log_interpolate(frequency, groups["pump"], OFFSETS)
    duty = fit.overlap / T_REF
    referred = {"pump": pump_input_psd(white_floor(frequency, groups["pump"]), pump_total, duty, icp)}
    referred |= edge_noise(setting, clock, code, vlock, OFFSETS)

    output = {name: suppress * value for name, value in free.items()}
    output |= {name: carry * value for name, value in referred.items()}
    total = sum(output.values())
    free_total = sum(free.values())
    phase = integrated(OFFSETS, total)
    figures = {"random_jitter_ps": phase / (2 * math.pi * f_out) * 1e12,
               "pn_1mhz_dbc": float(np.interp(math.log(1e6), np.log(OFFSETS), dbc(total))),
               "pn_10mhz_dbc": float(np.interp(math.log(10e6), np.log(OFFSETS), dbc(total))),
               "pn_free_1mhz_dbc": float(np.interp(math.log(1e6), np.log(OFFSETS), dbc(free_total))),
               "ring_ghz": 1e-9 / period, "lock_band": band, "lock_code": code, "kv_ghz_per_v": kv / 1e9,
               "icp_ua": icp * 1e6, "foot_v": foot_level}
    # the ISF as the sums use it, interpolated over the cycle, not averaged over the kicks' uneven phases
    node_rms, node_mean = isf_figures(node_phases, node_gamma, RING_PHASES)
    figures |= {"isf_node_rms_rad_per_c": node_rms, "isf_node_mean_rad_per_c": node_mean,
                "isf_foot_mean_rad_per_c": isf_figures(foot_phases, foot_gamma, RING_PHASES)[1],
                "pump_duty_pct": 100 * duty}
    variance = phase ** 2
    for name, value in output.items():
        key = label(name)
        figures[f"share_{key}_pct"] = 100 * integrated(OFFSETS, value) ** 2 / variance
        if name in free:
            figures[f"pn_free_1mhz_{key}_dbc"] = float(np.interp(math.log(1e6), np.log(OFFSETS), dbc(free[name])))
    np.savetxt(setting.folder / "phase_noise.txt",
               np.column_stack([OFFSETS, dbc(total)] + [dbc(value) for value in output.values()]),
               header="offset_hz total " + " ".join(label(name) for name in output))
    return figures


def label(name):
    return re.sub(r"\W+", "_", name).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter estimate from sensitivities and device noise")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    def work(clock):
        if args.corner:
            folder = Path(args.folder or ROOT / "build/noise" / f"{args.corner}_w{args.wire:g}").resolve()
            setting = Setting.local(args.corner, args.wire, folder)
            (folder / "cells_merged.spice").unlink(missing_ok=True)
        else:
            setting = Setting.from_signoff()
        return noise(setting, clock)

    return report("noise", work)


if __name__ == "__main__":
    sys.exit(main())
