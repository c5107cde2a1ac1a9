import math
import re

import numpy as np
from scipy.optimize import minimize_scalar

from . import measure
from .bands import (band_table, bias_line, control, expect_ports, leg_currents, ring_runs, supply_sensitivity,
                    table_check, vco_with_foot)
from .harness import F_REF, N_LOOP, RAMP, STEPS, bits, deck_head, level, read_table, simulated_netlist, wrdata
from .model import Fit
from .ldo import supply_transfer
from .supply import fit_supply_path
from .spice import SimulationError


# PORTS

def checked_ports(setting):
    text = simulated_netlist(setting).read_text()
    bias_line(setting)
    expect_ports(text, "cp", ["vdd", "vss", "en", "up", "upb", "dn", "dnb", "d0", "d1", "d2", "d3", "nb", "pb",
                              "vctrl"])
    expect_ports(text, "pfd", ["vdd", "vss", "ref", "fb", "up", "upb", "dn", "dnb"])
    expect_ports(text, "lpf", ["vctrl", "vc1", "vss"])
    expect_ports(text, "vpreset", ["vdd", "vss", "hold_lo", "hold_mid", "hold_hi", "vctrl", "vc1"])
    expect_ports(text, "vcobuf", ["vdd", "vss", "tap", "clk_en", "clkout", "divclk"])
    expect_ports(text, "div2", ["vdd", "vss", "clk", "rstb", "q"])
    expect_ports(text, "divn", ["vdd", "vss", "clk", "rstb", "m0", "m1", "m2", "m3", "fb"])


# PUMP, LEAKAGE AND HOLDS (DC)

PUMP_MODES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "idle": (0, 1, 0, 1)}  # up upb dn dnb


def pump_deck(setting, instances):
    lines = [deck_head(setting, "komring model: pump by code and vctrl"),
             "Vdd vdd 0 {vdd}",
             bias_line(setting),
             "Cw_nb nb 0 {0.15f*wire}", "Cw_pb pb 0 {0.15f*wire}", "Cw_nr nr 0 {0.15f*wire}",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Vctl vcs 0 {vdd/2}"]
    for code in instances:
        names = [f"cd{code}_{index}" for index in range(4)]
        lines += [f"V{name} {name} 0 {level(bit)}" for name, bit in zip(names, bits(code))]
        lines += [f"Vm{code} vcs vctrl{code} 0",
                  f"xcp{code} vdd 0 vdd up upb dn dnb {' '.join(names)} nb pb vctrl{code} cp",
                  f"Cw_v{code} vctrl{code} 0 {{0.15f*wire}}"]
    return lines


def set_mode(mode, vdd):
    return [f"alter {name} dc = {vdd * value:.4f}" for name, value in zip(("vup", "vupb", "vdn", "vdnb"),
                                                                          PUMP_MODES[mode])]


def pump_runs(setting, clock, shape_code=7, step=0.02):
    """Every code at mid in one run; the shape over vctrl, idle leakage and the hold taps in another."""
    vdd = setting.corner.vdd
    lines = ["op"]
    for mode in ("up", "dn"):
        lines += set_mode(mode, vdd) + ["op"]
        lines += [f"let {mode}_{code} = i(vm{code})" for code in range(16)]
        lines += [f"print {' '.join(f'{mode}_{code}' for code in range(16))}"]
    deck = "\n".join(pump_deck(setting, range(16)) + control(lines))
    output = clock.run("model_pump_codes", deck, setting.folder / "model_pump_codes")
    found = {}
    for mode in ("up", "dn"):
        for code in range(16):
            match = re.search(rf"(?m)^\s*{mode}_{code}\s*=\s*([-+0-9.eE]+)", output)
            if not match:
                raise SimulationError(f"the pump run printed no {mode}_{code}")
            found[(mode, code)] = float(match.group(1))

    lines = pump_deck(setting, [shape_code])
    lines += ["* released preset on both filter nodes",
              "Vmp vcs vpre 0",
              "xpre vdd 0 0 0 0 vpre vpre vpreset",
              "* held preset on the filter alone",
              "Vhlo hold_lo 0 0", "Vhmid hold_mid 0 0", "Vhhi hold_hi 0 0",
              "xhold vdd 0 hold_lo hold_mid hold_hi hv hv1 vpreset",
              "xlpf hv hv1 0 lpf",
              "Cw_hv hv 0 {0.15f*wire}", "Cw_hv1 hv1 0 {0.15f*wire}"]
    commands = ["op"]
    for mode in PUMP_MODES:
        commands += set_mode(mode, vdd)
        commands += [f"dc Vctl 0 {vdd + step / 2:.4f} {step}",
                     wrdata(f"pump_{mode}.dat", [f"i(vm{shape_code})", "i(vmp)"]).rstrip()]
    for name, source in (("lo", "vhlo"), ("mid", "vhmid"), ("hi", "vhhi")):
        commands += [f"alter {source} dc = {vdd:.4f}", "op", f"let hold_{name} = v(hv)", f"print hold_{name}",
                     f"alter {source} dc = 0"]
    folder = setting.folder / "model_pump"
    output = clock.run("model_pump", "\n".join(lines + control(commands)), folder)
    tables = {mode: read_table(folder / f"pump_{mode}.dat") for mode in PUMP_MODES}
    holds = {}
    for name in ("lo", "mid", "hi"):
        match = re.search(rf"(?m)^\s*hold_{name}\s*=\s*([-+0-9.eE]+)", output)
        if not match:
            raise SimulationError(f"the pump run printed no hold_{name}")
        holds[name] = float(match.group(1))
    return found, tables, holds, shape_code


def pump_fit(codes, tables, vdd, shape_code):
    """Unit current, per-code gain, shape of each half over vctrl, and idle leakage at mid."""
    # sources carry current from their positive node, so a half that pushes into vctrl reads negative
    up = np.array([-codes[("up", code)] for code in range(16)])
    down = np.array([codes[("dn", code)] for code in range(16)])
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError("a pump half gives no current at mid")
    units = np.arange(1, 17)
    average = 0.5 * (up + down)
    unit = float(np.dot(units, average) / np.dot(units, units))
    vctrl = tables["up"]["v-sweep"]
    scale = (shape_code + 1) * unit * float(average[shape_code] / ((shape_code + 1) * unit))
    shape_up = -tables["up"][f"i(vm{shape_code})"] / scale
    shape_down = tables["dn"][f"i(vm{shape_code})"] / scale
    middle = float(np.interp(vdd / 2, vctrl, 0.5 * (shape_up + shape_down)))
    if abs(middle - 1) > 0.02:
        raise SimulationError(f"the pump shape reads {middle:.3f} at mid, where the code run reads 1")
    idle = -tables["idle"][f"i(vm{shape_code})"] - tables["idle"]["i(vmp)"]
    return {"iu": unit, "code_gain": (average / (units * unit)).tolist(), "pump_vctrl": vctrl.tolist(),
            "pump_up": shape_up.tolist(), "pump_dn": shape_down.tolist(),
            "leakage": float(np.interp(vdd / 2, vctrl, idle)),
            "mismatch_mid": float(up[shape_code] / down[shape_code] - 1)}


# DETECTOR WITH PUMP, AND DIVIDERS (TRANSIENT)

OFFSETS = (0.0, 0.0, 0.0, 100e-12, -100e-12)   # fb minus ref in each cycle
T_REF = 1 / F_REF
DETECT_START = 2e-9


def edge_source(name, times, vdd_name="{vdd}"):
    points = ["0 0"]
    for edge in times:
        points += [f"{edge - 10e-12:.6e} 0", f"{edge + 10e-12:.6e} {vdd_name}",
                   f"{edge + T_REF / 2 - 10e-12:.6e} {vdd_name}", f"{edge + T_REF / 2 + 10e-12:.6e} 0"]
    return f"V{name} {name}src 0 PWL({' '.join(points)})"


def inverter_pair(source, output, fins=3):
    """Two inverters from the source, so the input has real edges and a real drive."""
    middle = f"{output}_mid"
    mismatch = "delvtrand={mismatch*agauss(0,15m,1)}"
    return [f"N{output}1 {middle} {source} 0 0 nmos_lvt l=20n nfin={fins} {mismatch}",
            f"N{output}2 {middle} {source} vdd vdd pmos_lvt l=20n nfin={fins} {mismatch}",
            f"N{output}3 {output} {middle} 0 0 nmos_lvt l=20n nfin={fins} {mismatch}",
            f"N{output}4 {output} {middle} vdd vdd pmos_lvt l=20n nfin={fins} {mismatch}",
            f"Cw_{middle} {middle} 0 {{0.15f*wire}}"]


def detector_deck(setting, code=7):
    refs = [DETECT_START + index * T_REF for index in range(len(OFFSETS))]
    fbs = [edge + offset for edge, offset in zip(refs, OFFSETS)]
    lines = [deck_head(setting, "komring model: detector and pump near coincident edges"),
             f"Vdd vdd 0 {RAMP}",
             bias_line(setting),
             "Cw_nb nb 0 {0.15f*wire}", "Cw_pb pb 0 {0.15f*wire}",
             edge_source("ref", refs), edge_source("fb", fbs)]
    lines += inverter_pair("refsrc", "ref") + inverter_pair("fbsrc", "fb")
    codes = [level(bit) for bit in bits(code)]
    lines += [f"Vd{index} d{index} 0 {value}" for index, value in enumerate(codes)]
    lines += ["xpfd vdd 0 ref fb up upb dn dnb pfd",
              "xcp vdd 0 vdd up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp",
              "Vctl vcs 0 {vdd/2}", "Vm vcs vctrl 0",
              *[f"Cw_{node} {node} 0 {{0.15f*wire}}" for node in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl")]]
    stop = refs[-1] + T_REF - 0.1e-9
    step = STEPS[1]
    lines += control([f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
                      wrdata("detector.dat", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vm)"]).rstrip()])
    return "\n".join(lines), refs


def detector_run(setting, clock, unit):
    deck, refs = detector_deck(setting)
    folder = setting.folder / "model_detector"
    clock.run("model_detector", deck, folder)
    return detector_figures(read_table(folder / "detector.dat"), refs, setting.corner.vdd, unit)


def detector_figures(table, refs, vdd, unit):
    """Overlap, charge at coincident edges and the pump's gain on 100 ps errors, from the run's table.

    The reference edges follow OFFSETS: a settling cycle, two coincident ones, fb 100 ps late, then
    100 ps early. The overlap is the width of each half's pulse at coincident edges.
    """
    time = table["time"]
    # charge into vctrl over each cycle, from a quarter period before its reference edge
    current = -table["i(vm)"]
    charges = []
    for edge in refs:
        inside = (time >= edge - T_REF / 4) & (time <= edge + 3 * T_REF / 4)
        if inside.sum() < 10:
            raise SimulationError(f"the detector run does not cover the cycle at {edge * 1e9:.2f} ns")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    widths = []
    for name in ("v(up)", "v(dn)"):
        rising = measure.rising_edges(time, table[name], vdd / 2)
        falling = measure.rising_edges(time, -table[name], -vdd / 2)
        for edge in refs[1:3]:
            start = rising[(rising > edge - 50e-12) & (rising < edge + 150e-12)]
            stop = falling[(falling > edge - 50e-12) & (falling < edge + 300e-12)]
            if not (start.size and stop.size) or stop[0] <= start[0]:
                raise SimulationError(f"no {name} pulse at the coincident edge near {edge * 1e9:.2f} ns")
            widths.append(stop[0] - start[0])
    inputs = {name: measure.rising_edges(time, table[name], vdd / 2) for name in ("v(ref)", "v(fb)")}
    if min(len(edges) for edges in inputs.values()) < 3:
        raise SimulationError("the detector inputs have too few edges")
    skew = float(np.mean([inputs["v(fb)"][index] - inputs["v(ref)"][index] for index in (1, 2)]))
    late, early = charges[3], charges[4]
    return {"overlap": float(np.mean(widths)), "charge_zero": float(np.mean(charges[1:3])),
            "icp_dynamic": (late - early) / 200e-12, "icp_static": 8 * unit, "input_skew": skew}


def divider_deck(setting, division=16):
    period = 1 / (division * F_REF)
    release = 1e-9
    stop = release + 6 * T_REF
    lines = [deck_head(setting, "komring model: divider delay"),
             f"Vdd vdd 0 {RAMP}",
             f"Vclk clksrc 0 PULSE(0 {{vdd}} {release + 0.25 * period:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})"]
    lines += inverter_pair("clksrc", "divclk")
    lines += [f"Vrstb rstb 0 PWL(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})"]
    lines += [f"Vm{index} m{index} 0 {level(bit)}" for index, bit in enumerate(bits(division // 2))]
    lines += ["xdiv2 vdd 0 divclk rstb q div2",
              "xdivn vdd 0 q rstb m0 m1 m2 m3 fb divn",
              "Vrefoff reflow 0 0",
              "xpfd vdd 0 reflow fb up upb dn dnb pfd",
              *[f"Cw_{node} {node} 0 {{0.15f*wire}}" for node in ("divclk", "q", "fb", "up", "upb", "dn", "dnb")]]
    step = STEPS[0]
    lines += control([f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", wrdata("divider.dat", ["v(divclk)", "v(q)", "v(fb)"]).rstrip()])
    return "\n".join(lines), period


def divider_run(setting, clock, division=16):
    deck, period = divider_deck(setting, division)
    folder = setting.folder / "model_divider"
    clock.run("model_divider", deck, folder)
    return divider_delay(read_table(folder / "divider.dat"), period, division, setting.corner.vdd)


def divider_delay(table, period, division, vdd):
    """Mean delay from the divider's input edge to fb, through div2's q."""
    edges = {name: measure.rising_edges(table["time"], table[f"v({name})"], vdd / 2) for name in ("divclk", "q", "fb")}
    fb = edges["fb"]
    if len(fb) < 3:
        raise SimulationError(f"the divider gave {len(fb)} fb edges")
    spacing = np.diff(fb) / period
    if np.any(np.abs(spacing - division) > 0.05):
        raise SimulationError(f"fb edges are {spacing.round(2).tolist()} input periods apart, not {division}")

    # Each stage's delay is read from the last rising edge of its own clock, which is unambiguous while
    # it stays under that clock's period, and the two are added.
    def latest(clock_edges, edge):
        earlier = clock_edges[clock_edges < edge - 2e-12]
        if not earlier.size:
            raise SimulationError("a divider edge has no clock edge before it")
        return earlier[-1]

    delays = [edge - latest(edges["divclk"], latest(edges["q"], edge)) for edge in fb[1:]]
    return float(np.mean(delays))


# BIAS START (TRANSIENT)

def bias_run(setting, clock, span=450e-9):
    """Time from en to the bias currents within 1% and its voltages within 0.2% of vdd.

    The run starts enabled, where the operating point solves, and takes en low and back. The en edges
    take 1 ns, because sharper edges stall the kit models' time step at the en edge, and the time is
    counted from the middle of the rising edge.
    """
    vdd = setting.corner.vdd
    off, on, edge, step = 5e-9, 25e-9, 1e-9, 25e-12
    stop = on + span
    lines = [deck_head(setting, "komring model: bias start"),
             f".include {vco_with_foot(setting)}",
             "Vdd vdd 0 {vdd}",
             f"Ven en_src 0 PWL(0 {{vdd}} {off:.4e} {{vdd}} {off + edge:.4e} 0 {on - edge / 2:.4e} 0 "
             f"{on + edge / 2:.4e} {{vdd}})",
             "Ren en_src en 1k",
             bias_line(setting, "en"),
             "* pump units and ring legs load the bias as in the loop",
             "xcp vdd 0 en 0 vdd 0 vdd 0 0 0 0 nb pb vcs cp", "Vctl vcs 0 {vdd/2}",
             "Vfoot foot 0 {vdd*0.6}", "Vctl2 vcs2 0 {vdd/2}",
             "xvco vdd 0 0 nr vref vcs2 vdd vdd vdd vdd tap foot vco_foot",
             "Cw_nb nb 0 {0.15f*wire}", "Cw_pb pb 0 {0.15f*wire}", "Cw_nr nr 0 {0.15f*wire}",
             "Cw_vref vref 0 {0.15f*wire}",
             "Cw_en en 0 {0.15f*wire}"]
    lines += control([f"tran {step:.4g} {stop:.4e} 0 {step:.4g}", wrdata("bias.dat", ["v(nb)", "v(pb)", "v(nr)", "v(vref)", "i(vfoot)"]).rstrip()])
    folder = setting.folder / "model_bias"
    clock.run("model_bias", "\n".join(lines), folder)
    settle = settling(read_table(folder / "bias.dat"), on, vdd)
    if settle > span - 40e-9:
        raise SimulationError(f"the bias has not settled {span * 1e9:.0f} ns after en")
    return settle


def settling(table, on, vdd, final_span=20e-9):
    """Time after on at which nb, pb, nr and vref stay within 0.2% of vdd and the foot current within 1% of its end."""
    time = table["time"]
    if time[-1] - on < 2 * final_span:
        raise SimulationError("the bias run ends too soon after en")
    settle = 0.0
    for name in ("v(nb)", "v(pb)", "v(nr)", "v(vref)", "i(vfoot)"):
        values = table[name]
        final = float(np.mean(values[time > time[-1] - final_span]))
        tolerance = 0.01 * abs(final) if name.startswith("i") else 0.002 * vdd
        earlier = float(np.interp(time[-1] - 2 * final_span, time, values))
        if abs(values[-1] - earlier) > tolerance:
            raise SimulationError(f"{name} still moves at the end of the bias run")
        outside = np.nonzero((np.abs(values - final) > tolerance) & (time > on))[0]
        if outside.size:
            settle = max(settle, float(time[outside[-1]]) - on)
    return settle


# FILTER (AC)

def filter_run(setting, clock):
    lines = [deck_head(setting, "komring model: filter impedance"),
             "Iin 0 vctrl DC 0 AC 1",
             "xlpf vctrl vc1 0 lpf",
             "Cw_vctrl vctrl 0 {0.15f*wire}", "Cw_vc1 vc1 0 {0.15f*wire}"]
    lines += control(["ac dec 20 1k 100g", wrdata("filter.dat", ["vr(vctrl)", "vi(vctrl)"]).rstrip()])
    folder = setting.folder / "model_filter"
    clock.run("model_filter", "\n".join(lines), folder)
    table = read_table(folder / "filter.dat")
    frequency = table["frequency"]
    impedance = table["vr(vctrl)"] + 1j * table["vi(vctrl)"]
    return filter_fit(frequency, impedance)


def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def filter_fit(frequency, impedance):
    """R, C1 and C2 from the impedance into vctrl: total C at the bottom, C2 at the top, R between."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(impedance)):
        raise ValueError("the filter impedance is missing or not finite")
    omega = 2 * np.pi * frequency
    total = float(-1 / (omega[0] * impedance[0].imag))
    shunt = float(-1 / (omega[-1] * impedance[-1].imag))
    if not 0 < shunt < total:
        raise ValueError("the filter impedance does not fall from C1 + C2 to C2")
    series = total - shunt

    def error(log_r):
        model = filter_impedance(frequency, math.exp(log_r), series, shunt)
        return float(np.sum(np.abs(np.log(model / impedance)) ** 2))

    found = minimize_scalar(error, bounds=(math.log(10), math.log(1e8)), method="bounded",
                            options={"xatol": 1e-8})
    resistance = math.exp(found.x)
    if error(found.x) / frequency.size > 1e-4:
        raise ValueError("the filter is not a series R-C1 with a shunt C2")
    return resistance, series, shunt


# SUPPLY PATH

def supply_path(setting, clock, legs, operating, table):
    """vin to vring of the regulator, fitted from its .ac run at the lock band's load at N = 16, and that
    load.

    The load is the band's legs with both tuning tails on the foot (the grid's top vctrl), at the
    foot level where the band runs at mid. Every current the ring draws ends in those legs, whichever
    way the pair steers it.
    """
    vctrl, foot, currents = legs[:3]
    mid = int(np.argmin(np.abs(vctrl - setting.corner.vdd / 2)))
    band = int(np.argmin(np.abs(table[:, mid] - N_LOOP * F_REF)))
    level = operating(band, float(vctrl[mid]))[1]
    load = float(np.interp(level, foot, currents[band][:, -1]))
    return fit_supply_path(*supply_transfer(setting, clock, load)), load


# FIT

def measure_fit(setting, clock):
    checked_ports(setting)
    vdd = setting.corner.vdd
    r, c1, c2 = filter_run(setting, clock)
    codes, tables, holds, shape_code = pump_runs(setting, clock)
    pump = pump_fit(codes, tables, vdd, shape_code)
    legs = leg_currents(setting, clock)
    forced, free = ring_runs(setting, clock, legs[3])
    table, operating = band_table(legs, forced, vdd)
    check_error = table_check(operating, free)
    path, load = supply_path(setting, clock, legs, operating, table)
    detector = detector_run(setting, clock, pump["iu"])
    delay = divider_run(setting, clock)
    settle = bias_run(setting, clock)
    fit = Fit(corner=setting.corner.name, vdd=vdd, f_ref=F_REF, vctrl=legs[0].tolist(), band_hz=table.tolist(),
              supply_sensitivity=supply_sensitivity(free, vdd), iu=pump["iu"], pump_vctrl=pump["pump_vctrl"],
              pump_up=pump["pump_up"], pump_dn=pump["pump_dn"], overlap=detector["overlap"],
              leakage=pump["leakage"], charge_zero=detector["charge_zero"], divider_delay=delay,
              bias_settle=settle, r=r, c1=c1, c2=c2, hold=holds, code_gain=pump["code_gain"], charge_code=7,
              charge_vctrl=vdd / 2, supply_path=path.to_dict(),
              note=f"written by komring.model_bench at {setting.corner.name} wire {setting.wire:g} on the schematic")
    extra = {"ring_check_error_pct": check_error * 100, "pump_mismatch_mid_pct": pump["mismatch_mid"] * 100,
             "icp_dynamic_over_static": detector["icp_dynamic"] / detector["icp_static"],
             "detector_input_skew_ps": detector["input_skew"] * 1e12,
             "ring_points": len(forced), "ring_load_ma": load * 1e3,
             "supply_path_50m_db": 20 * math.log10(abs(path.transfer(50e6)))}
    return fit, extra
