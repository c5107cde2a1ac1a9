"""Regulator bench: the ring's regulator (circuits/ldo.sp) at its two loads, with Cout at +-20%.

The loads are the ring's own supply currents (band 0 at vctrl = 0.20 V, band 15 at vdd - 0.20 V, and
the bands of the search's largest step), measured at DC on the vco's legs with the ring's supply at
the regulator's level. They are applied as current sinks. One .ac deck carries every closed-loop
case (vin to vout) and every loop-break case at once; the start deck runs the bias and the regulator
with their en rising together and byp high; the step deck steps the load between the search's
largest step; 30 fixed seeds of the regulator's and bias's mismatch (DC point and one .ac each) give
vout's spread, and the cases are run again with the amplifier's offset at the spread's 3-sigma ends.
"""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import measure
from .harness import fixed_deck, local_setting, read_table, report, set_params, simulated_netlist
from .spice import ROOT, Setting, SimulationError
from .spice import values as printed_values

PORTS = ["vin", "vss", "en", "byp", "bypass", "nb", "vout"]
BIAS_PORTS = ["vdd", "vss", "en", "byp", "nb", "pb", "nr", "vref"]
VCO_PORTS = ["vddr", "vss", "en", "nr", "vref", "vctrl", "b0", "b1", "b2", "b3", "tap"]
COUT_SPREAD = (0.8, 1.2)
SEEDS = 30
SEED_CORNERS = ("tt", "ss_cold")
DROP_GUESS = 0.09          # vin - vout at which the loads are measured
RING_VOLTAGE = 0.35        # vddr - foot of the running ring at which the legs are held
SEARCH_STEP = (8, 12)      # the search's largest step: band 8 to 12 (or 4), four bands at vctrl = vdd/2
F_LOW, F_HIGH = 1e3, 1e9
F_RIPPLE = 50e6
F_NOISE = 1e6
SETTLE_BAND = 1e-3
START_BAND = 0.01
EN_START = 1e-9            # en rises at 1 ns, after the supplies' 300 ps ramp
STEP_AT = (20e-9, 170e-9)  # load step up, then back down
STEP_STOP = 320e-9
START_STOP = 300e-9


# NETLIST

def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends[^\n]*", text)
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    return ports, match.group(2)


def expect(text, name, ports):
    found, _ = subckt(text, name)
    if found != ports:
        raise SimulationError(f"{name} has ports {' '.join(found)}, the bench drives {' '.join(ports)}")


def variant_text(text):
    """The netlist's ldo as ldo_x, with its feedback divider's output brought out (fbo), the pair's
    feedback gate on its own port (fbi) behind an offset source vos, and Cout scaled by cmul in place of
    cscale. fbo tied to fbi is the ldo itself at cmul = cscale and vos = 0."""
    expect(text, "ldo", PORTS)
    _, body = subckt(text, "ldo")
    body = re.sub(r"(?<![\w.])fb(?![\w.])", "fbo", body)
    lines = body.splitlines()
    pair = [index for index, line in enumerate(lines) if re.match(r"(?i)^N\S*\s+\S+\s+fbo\s", line)]
    if len(pair) != 1:
        raise SimulationError(f"the ldo has {len(pair)} devices gated by fb, the bench breaks the loop at one")
    words = lines[pair[0]].split()
    words[2] = "fbg"
    lines[pair[0]] = " ".join(words)
    cout = [index for index, line in enumerate(lines) if re.match(r"(?i)^Cout\s+vout\s+vss\s", line)]
    if len(cout) != 1 or "cscale" not in lines[cout[0]]:
        raise SimulationError("the ldo has no Cout from vout to vss scaled by cscale")
    lines[cout[0]] = lines[cout[0]].replace("cscale", "cmul")
    lines.append("Vos_x fbg fbi {vos}")
    return (".subckt ldo_x vin vss en byp bypass nb vout fbo fbi cmul=1 vos=0\n" + "\n".join(lines)
            + "\n.ends ldo_x\n")


def cout_value(text):
    """Cout's nominal capacitance (F) as written, before cscale."""
    _, body = subckt(text, "ldo")
    match = re.search(r"(?im)^Cout\s+vout\s+vss\s+\{\s*([0-9.]+)\s*([pnf]?)\s*\*\s*cscale\s*\}", body)
    if not match:
        raise SimulationError("Cout is not written as {value*cscale}")
    return float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "f": 1e-15, "": 1.0}[match.group(2).lower()]


@dataclass(frozen=True)
class Case:
    """One regulator instance of a deck: its load (A), Cout's multiplier and the amplifier's offset (V)."""
    name: str
    load: float
    cmul: float
    vos: float = 0.0


def instance(case, vin="vin", en="en", byp="byp", bypass="0", broken=False):
    n = case.name
    fbi = f"fi_{n}" if broken else f"fo_{n}"
    return [f"Vq_{n} {vin} vin_{n} 0",
            f"x_{n} vin_{n} 0 {en} {byp} {bypass} nb vout_{n} fo_{n} {fbi} ldo_x cmul={case.cmul:g} vos={case.vos:.6g}"]


# ONE SETTING'S FILES

class Bench:
    def __init__(self, setting, clock):
        self.setting, self.clock = setting, clock
        self.vdd = setting.corner.vdd
        self.merged = simulated_netlist(setting)
        text = self.merged.read_text()
        expect(text, "bias", BIAS_PORTS)
        expect(text, "vco", VCO_PORTS)
        self.variants = setting.folder / "ldo_x.spice"
        self.variants.write_text(variant_text(text))
        self.cout = cout_value(text)
        self._op = None

    def head(self, title, netlist=None, variants=None, mismatch=0):
        return (f"* {title}\n.include {self.setting.header}\n.include {netlist or self.merged}\n"
                f".include {variants or self.variants}\n.param mismatch={mismatch}\n")

    def nodeset(self, names, load, **node_map):
        """.nodeset lines that start every instance named from one instance's operating point at load,
        and the bias's nodes from the same run. Each instance's own nodes (vout_NAME, fo_NAME, x_NAME.*)
        get the one instance's values; node_map names other nets of the deck and the node they copy."""
        if self._op is None or self._op[0] != load:
            output, _ = self.run("ldo_op", deck(self, "ldo_op", iload=load))
            found = {key: value for key, value in printed_values(output).items() if "#" not in key}
            if "vout_n" not in found:
                raise SimulationError("the regulator's operating point printed no vout")
            self._op = (load, found)
        found = self._op[1]
        lines = [f".nodeset v({key})={value:.6g}" for key, value in found.items()
                 if key.startswith("xbias.") or key in ("nb", "pb", "nr", "vref")]
        for name in names:
            for key, value in found.items():
                if key.startswith("x_n."):
                    lines.append(f".nodeset v(x_{name}.{key[4:]})={value:.6g}")
            lines += [f".nodeset v(vout_{name})={found['vout_n']:.6g}", f".nodeset v(fo_{name})={found['fo_n']:.6g}"]
        for node, source in node_map.items():
            lines.append(f".nodeset v({node})={found[source]:.6g}")
        return "\n".join(lines) + "\n"

    def run(self, name, deck):
        folder = self.setting.folder / name
        return self.clock.run(name, deck, folder), folder


# DECKS

LOADS = ("lo", "hi")
COUTS = (("cl", COUT_SPREAD[0]), ("ch", COUT_SPREAD[1]))
OFFSETS = ("o0", "om", "op")


def deck(bench, name, **params):
    text = fixed_deck(bench.setting, name, **params)
    return text.replace("$LDO", str(bench.variants))


def ac_cases(bench, loads, vos=0.0, tag="o0"):
    """Every closed and broken case of benches/ldo_ac.sp: {(load, cout, offset): (transfer, loop gain)},
    with the frequency, and the operating point {(load, cout, offset): (vout, supply current)}."""
    params = {"iload_lo": loads[0], "iload_hi": loads[1], "vos": vos}
    names = [f"{kind}_{load}_{cout}_o0" for kind in "cb" for load in LOADS for cout, _ in COUTS]
    text = deck(bench, "ldo_ac", **params)
    path = bench.setting.folder / "ldo_ac.nodeset"
    path.write_text(bench.nodeset(names, loads[1]) + "".join(
        f".nodeset v(fi_{name})={bench._op[1]['fo_n']:.6g}\n" for name in names if name.startswith("b")))
    text = text.replace("\n.control", f"\n.include {path}\n.control", 1)
    output, folder = bench.run(f"ldo_ac_{tag}", text)
    op = read_table(folder / "op.dat")
    ac = read_table(folder / "ac.dat")
    frequency = ac["frequency"]
    cases, points = {}, {}
    for load in LOADS:
        for cout, _ in COUTS:
            for offset in ("o0",):
                key = (load, cout)
                closed, broken = f"c_{load}_{cout}_{offset}", f"b_{load}_{cout}_{offset}"
                transfer = ac[f"re_vout_{closed}"] + 1j * ac[f"im_vout_{closed}"]
                ret = ac[f"re_fo_{broken}"] + 1j * ac[f"im_fo_{broken}"]
                inj = ac[f"re_fi_{broken}"] + 1j * ac[f"im_fi_{broken}"]
                cases[key] = (transfer, -ret / inj)
                points[key] = (float(op[f"vout_{closed}"][0]), float(op[f"i_{closed}"][0]))
    return frequency, cases, points


def with_nodeset(bench, text, name, names, load, **node_map):
    path = bench.setting.folder / f"{name}.nodeset"
    path.write_text(bench.nodeset(names, load, **node_map))
    return text.replace("\n.control", f"\n.include {path}\n.control", 1)


# LOADS

def vco_foot(setting):
    # imported here: the model bench is large and only its vco copy is wanted
    from .bands import vco_with_foot
    return vco_with_foot(setting)


def ring_loads(bench):
    """The ring's supply currents (A): band 0 at vctrl 0.20 V, band 15 at vdd - 0.20 V, and bands 8 and
    12 at vdd/2 (the search's largest step), with vddr at vdd less DROP_GUESS."""
    text = fixed_deck(bench.setting, "ldo_loads", drop=DROP_GUESS, ring=RING_VOLTAGE)
    text = text.replace("$VCOFOOT", str(vco_foot(bench.setting)))
    output, _ = bench.run("ldo_loads", text)
    found = printed_values(output)
    names = ("load_b0", "load_b15", "load_b8", "load_b12")
    if not set(names) <= found.keys():
        raise SimulationError("the load deck printed no currents")
    loads = {name[5:]: found[name] for name in names}
    if not all(value > 0 for value in loads.values()):
        raise SimulationError(f"a ring load is not positive: {loads}")
    return loads


# FIGURES OF EACH DECK

def ac_figures(frequency, cases, points, vdd, loads):
    """Worst rejection at 50 MHz, gain max, phase margin, drop and quiescent current over the cases."""
    for _ in (0,):
        rej, gmax, pm, drop, quiescent, crossover = [], [], [], [], [], []
        for load in LOADS:
            for cout, _ in COUTS:
                transfer, loop = cases[(load, cout)]
                vout, current = points[(load, cout)]
                rej.append(measure.rejection_db(frequency, transfer, F_RIPPLE))
                gmax.append(measure.gain_max_db(frequency, transfer))
                fc, margin = measure.phase_margin(frequency, loop)
                pm.append(margin)
                crossover.append(fc)
                drop.append(vdd - vout)
                quiescent.append(current - loads[load])
        return {"rejection_50m_db_min": min(rej), "gain_max_db": max(gmax), "pm_min_deg": min(pm),
                          "crossover_mhz_min": min(crossover) / 1e6, "crossover_mhz_max": max(crossover) / 1e6,
                          "drop_mv_max": 1e3 * max(drop), "drop_mv_min": 1e3 * min(drop),
                          "quiescent_ma": 1e3 * max(quiescent)}


def run_start(bench, loads, vos=0.0, tag="o0"):
    params = {"iload_lo": loads[0], "iload_hi": loads[1], "vos": vos}
    _, folder = bench.run(f"ldo_start_{tag}", deck(bench, "ldo_start", **params))
    table = read_table(folder / "start.dat")
    en_edge = 2e-9   # the middle of en's edge
    for offset in ("o0",):
        times, peaks = [], []
        for load in LOADS:
            for cout, _ in COUTS:
                n = f"{load}_{cout}_{offset}"
                vout, current = table[f"v(vout_{n})"], table[f"i(vq_{n})"]
                times.append(measure.start_time(table["time"], vout, en_edge, START_BAND, final_span=20e-9))
                peaks.append(float(np.max(current)))
        return {"start_ns": 1e9 * max(times), "inrush_ma": 1e3 * max(peaks)}


def run_step(bench, step, vos=0.0, tag="o0"):
    params = {"iload_from": step[0], "iload_to": step[1], "vos": vos, "t_up": STEP_AT[0], "t_down": STEP_AT[1]}
    _, folder = bench.run(f"ldo_step_{tag}", deck(bench, "ldo_step", **params))
    table = read_table(folder / "step.dat")
    time = table["time"]
    for offset in ("o0",):
        settles, droops = [], []
        for cout, _ in COUTS:
            vout = table[f"v(vout_{cout}_{offset})"]
            for start, stop in ((STEP_AT[0], STEP_AT[1]), (STEP_AT[1], STEP_STOP)):
                inside = (time >= start) & (time <= stop)
                final = float(vout[inside & (time >= stop - 20e-9)].mean())
                settles.append(measure.time_within(time[inside], vout[inside], start, final, SETTLE_BAND))
                droops.append(float(np.max(np.abs(vout[inside] - final))))
        return {"settle_ns": 1e9 * max(settles), "step_peak_mv": 1e3 * max(droops)}


# TWO FUNCTIONS FOR OTHER BENCHES

def _bench(setting, clock):
    return Bench(setting, clock)


def supply_transfer(setting, clock, load_current):
    """vin to vout of the regulator at this load: (frequency array, complex transfer array), 1 kHz to
    1 GHz, one .ac run with the bias as drawn and Cout nominal at the corner."""
    bench = _bench(setting, clock)
    text = fixed_deck(setting, "ldo_transfer", iload=load_current).replace("$LDO", str(bench.variants))
    _, folder = bench.run("ldo_transfer", text)
    table = read_table(folder / "transfer.dat")
    return table["frequency"], table["re_vout"] + 1j * table["im_vout"]


def output_noise(setting, clock, load_current):
    """Noise at vout of the regulator at this load: (frequency array, V/rtHz array), 1 kHz to 1 GHz,
    one .noise run."""
    bench = _bench(setting, clock)
    text = fixed_deck(setting, "ldo_noise", iload=load_current).replace("$LDO", str(bench.variants))
    _, folder = bench.run("ldo_noise", text)
    table = read_table(folder / "noise.dat")
    return table["frequency"], table["onoise_spectrum"]


# SEEDS

def seed_spread(bench, loads, seeds=SEEDS):
    """vout at both loads over fixed seeds of the regulator's and the bias's mismatch (the netlist as
    written), and the 50 MHz gain and the gain max of each."""
    setting = bench.setting
    folder = setting.folder / "ldo_seeds"
    folder.mkdir(parents=True, exist_ok=True)
    template = (ROOT / "benches/ldo_seed.sp").read_text()
    # each seed starts from the nominal operating point: from nothing seed 2 found none at ss_cold
    bench.nodeset([], loads[1])
    found = bench._op[1]
    lines = []
    for load in LOADS:
        lines += [f".nodeset v(x_{load}.{key[4:]})={value:.6g}" for key, value in found.items()
                  if key.startswith("x_n.") and key[4:] not in ("fbg",)]
        lines += [f".nodeset v(vout_{load})={found['vout_n']:.6g}", f".nodeset v(x_{load}.fb)={found['fo_n']:.6g}"]
    nodeset = folder / "seed.nodeset"
    nodeset.write_text("\n".join(lines) + "\n")
    template = template.replace("\n.control", f"\n.include {nodeset}\n.control", 1)
    runs = []
    for seed in range(1, seeds + 1):
        # the deck's own seed option stands before the header's, and the first one wins
        text = template.replace(".option seed=1", f".option seed={seed}")
        text = text.replace("$HEADER", str(setting.header)).replace("$NETLIST", str(setting.netlist))
        text = set_params(text, "ldo_seed", {"iload_lo": loads[0], "iload_hi": loads[1],
                                                "nb_level": found["nb"]})
        output = bench.clock.run("ldo_seeds", text, folder / f"seed{seed}")
        figures = {name.lower(): float(value) for name, value in
                   re.findall(r"(?m)^\s*(seed_\w+)\s*=\s*([-+0-9.eE]+)", output)}
        names = [f"seed_{key}_{load}" for key in ("vout", "gain50", "gmax") for load in LOADS]
        if not set(names) <= figures.keys():
            raise SimulationError(f"seed {seed} printed no {', '.join(set(names) - figures.keys())}")
        runs.append(figures)
    return runs


# THE BENCH

def worst(per_offset, name, offsets):
    values = [per_offset[offset][name] for offset in offsets]
    low_is_bad = name.endswith("_min") or name.startswith("pm_") or "rejection" in name
    return min(values) if low_is_bad else max(values)


def ldo_bench(setting, clock, seeds=None):
    """Every figure of the regulator at one corner, named bare (signoff reads NAME as ldo.NAME); seeds at
    SEED_CORNERS."""
    bench = Bench(setting, clock)
    vdd = setting.corner.vdd
    rings = ring_loads(bench)
    loads = (rings["b0"], rings["b15"])
    step = (rings["b8"], rings["b12"])
    figures = {"load_lo_ma": 1e3 * loads[0], "load_hi_ma": 1e3 * loads[1], "step_from_ma": 1e3 * step[0],
               "step_to_ma": 1e3 * step[1], "cout_pf": 1e12 * bench.cout * setting.corner.cscale}

    # the nominal operating point, for the feedback divider's ratio and the cases' starting point
    bench.nodeset([], loads[1])
    k_out = bench._op[1]["fo_n"] / bench._op[1]["vout_n"]

    if seeds is None:
        seeds = SEEDS if setting.corner.name in SEED_CORNERS else 0
    offsets, used = (0.0, 0.0), ("o0",)
    if seeds:
        runs = seed_spread(bench, loads, seeds)
        sigma = max(float(np.std([run[f"seed_vout_{load}"] for run in runs], ddof=1)) for load in LOADS)
        mean = float(np.mean([run["seed_vout_hi"] for run in runs]))
        # vos > 0 lowers vout by vos / k_out: vos_lo is the spread's low end, vos_hi its high end
        offsets, used = (3 * sigma * k_out, -3 * sigma * k_out), OFFSETS
        figures |= {"seeds": seeds, "vout_sigma_mv": 1e3 * sigma, "vout_3sigma_mv": 3e3 * sigma,
                    "vout_seed_mean_v": mean,
                    "seed_rejection_50m_db_min": -max(run[f"seed_gain50_{load}"] for run in runs for load in LOADS),
                    "seed_gain_max_db": max(run[f"seed_gmax_{load}"] for run in runs for load in LOADS)}

    per_offset = {}
    for tag, vos in zip(used, (0.0,) + offsets):
        frequency, cases, points = ac_cases(bench, loads, vos, tag)
        per_offset[tag] = (ac_figures(frequency, cases, points, vdd, {"lo": loads[0], "hi": loads[1]})
                           | run_start(bench, loads, vos, tag) | run_step(bench, step, vos, tag))
    for name in per_offset["o0"]:
        figures[name] = worst(per_offset, name, used)
    if seeds:
        for offset, end in (("om", "low"), ("op", "high")):
            for name in ("drop_mv_max", "rejection_50m_db_min", "pm_min_deg", "gain_max_db"):
                figures[f"{name}_vout_{end}"] = per_offset[offset][name]

    for load, current in zip(LOADS, loads):
        noise_f, noise = output_noise(setting, clock, current)
        figures[f"noise_1m_nv_{load}"] = 1e9 * float(np.exp(np.interp(np.log(F_NOISE), np.log(noise_f), np.log(noise))))
    figures["noise_1m_nv"] = max(figures["noise_1m_nv_lo"], figures["noise_1m_nv_hi"])
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="komring regulator bench")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", type=int, help="seeds of mismatch (default 30 at tt and ss_cold, else none)")
    args = parser.parse_args(argv)
    return report("ldo", lambda clock: ldo_bench(local_setting("ldo", args) if args.corner else Setting.from_signoff(),
                                                 clock, args.seeds))


if __name__ == "__main__":
    sys.exit(main())
