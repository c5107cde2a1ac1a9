"""Constants, decks, runs and the report shared by the transistor benches."""

import math
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, netlist
from .spice import CELLS, ROOT, Setting, SimulationError, run, values

F_REF = 250e6
T_REF = 1 / F_REF
N_LOOP = 16
F_TARGET = N_LOOP * F_REF
RIPPLE_FREQUENCY = "50meg"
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
# the bias once the supplies are up; a 100 ps en edge stalls the time step at the cold corners
BIAS_ENABLE = "PWL(0 0 400p 0 900p {vdd})"
RESET_RELEASE = 2.5e-9

# target of the gain trim: (code+1) * Kv, in GHz/V at the nominal supply, so that the bandwidth over
# N = 12 to 20 sits near the middle of 6 to 14 MHz with the pump unit's 3-sigma spread
TRIM_TARGET = 26.9
VDD_NOMINAL = 0.70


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


def fixed_deck(setting, name, **params):
    """A deck of benches/ with the corner's files in place and the given .param values set.

    Every parameter named must already stand on a .param line of the deck, so a misspelt name
    fails here rather than leaving the deck's default in the run.
    """
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = (text.replace("$HEADER", str(setting.header)).replace("$NETLIST", str(simulated_netlist(setting)))
            .replace("$TOP", str(ROOT / "circuits/komring.sp")))
    return set_params(text, name, params)


def set_params(text, name, params):
    """Each named value written over its default on the deck's .param lines."""
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){key}=\S+", re.M)
        if not pattern.search(text):
            raise SimulationError(f"benches/{name}.sp has no .param {key}")
        text = pattern.sub(lambda match: f"{match.group(1)}{key}={value:.9g}", text, count=1)
    return text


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


_NR_LEVELS = {}


def nr_level(setting, clock):
    """nr and vref once the bias has settled with its filter bypass open, from the bias's operating point.

    The nr and vref filters take a few hundred ns to charge through their bypass, far longer than a grid
    or loop run, so benches start their capacitors at these levels. They are found once a bench run.
    """
    key = (str(setting.header), str(setting.netlist))
    if key not in _NR_LEVELS:
        deck = (f"* bias level\n.include {setting.header}\n.include {simulated_netlist(setting)}\n"
                ".param mismatch=0\nVdd vdd 0 {vdd}\nVen en 0 {vdd}\nVbyp byp 0 0\n"
                "xbias vdd 0 en byp nb pb nr vref bias\n.control\nop\nlet nr_level = v(nr)\nlet vref_level = v(vref)\n"
                "print nr_level vref_level\n.endc\n.end\n")
        found = values(clock.run("bias_level", deck, setting.folder / "bias_level"))
        if not {"nr_level", "vref_level"} <= found.keys():
            raise SimulationError("the bias operating point gave no nr or vref level")
        _NR_LEVELS[key] = found["nr_level"], found["vref_level"]
    return _NR_LEVELS[key]


# RING SUPPLY
# The ring runs on the regulator's output. Decks start it settled: its output and the reference behind
# its 16 us filter are set to the operating point's levels, as nr and vref are. The load is a sink near
# the middle of the ring's current range, since the loop holds vring within a fraction of a mV over it.
RING_LOAD = 2.5e-3

_RING_SUPPLY = {}


def ring_supply(setting, clock):
    """The regulator's vring and reference levels and the bias's nb, from the operating point of bias and
    regulator with a sink of RING_LOAD on vring."""
    key = (str(setting.header), str(setting.netlist), setting.ldo_bypass)
    if key not in _RING_SUPPLY:
        deck = (f"* ring supply level\n.include {setting.header}\n.include {simulated_netlist(setting)}\n"
                ".param mismatch=0\nVdd vdd 0 {vdd}\nVen en 0 {vdd}\nVbyp byp 0 0\n"
                f"Vldo_bypass ldo_bypass 0 {level(setting.ldo_bypass)}\n"
                "xbias vdd 0 en byp nb pb nr vref bias\nxldo vdd 0 en byp ldo_bypass nb vring ldo\n"
                f"Iload vring 0 {RING_LOAD:g}\n"
                ".control\nop\nlet vring_level = v(vring)\nlet ldo_ref_level = v(xldo.vref)\nlet nb_level = v(nb)\n"
                "print vring_level ldo_ref_level nb_level\n.endc\n.end\n")
        found = values(clock.run("ring_supply", deck, setting.folder / "ring_supply"))
        names = ("vring_level", "ldo_ref_level", "nb_level")
        if not set(names) <= found.keys():
            raise SimulationError("the regulator's operating point gave no vring, reference or nb level")
        _RING_SUPPLY[key] = tuple(found[name] for name in names)
    return _RING_SUPPLY[key]


def regulated_ring(name, supply_levels):
    """A regulator on vddr for one ring, with its enable on bias_en and its output started settled."""
    vring, reference, _ = supply_levels
    return [f"xldo_{name} vddr 0 bias_en 0 ldo_bypass nb vring_{name} ldo",
            f"Cw_vring_{name} vring_{name} 0 {{0.15f*wire}}",
            f".ic v(vring_{name})={vring:.6f} v(xldo_{name}.vref)={reference:.6f}"]


def oscillator_deck(setting, points, stop, step, bias_start, supply_levels, nr_held=False, loop_enable=False):
    """One bias, and a ring with its buffer for each point; divclk loaded by div2 where asked.

    bias_start holds the settled (nr, vref) and supply_levels the regulator's (vring, reference, nb). A
    point on vddr runs behind its own regulator; vring_hi and vring_lo are sources 10 mV either side of
    vring, for the ring's own supply sensitivity. With nr_held, sources hold nr, vref and nb there in
    place of the bias and its filters. With loop_enable, en comes through 1 kOhm with no wire load, as the loop
    deck drives vco_en.
    """
    nr_start, vref_start = bias_start
    vring, _, nb_start = supply_levels
    lines = [deck_head(setting, "komring oscillator grid"),
             f"Vdd vdd 0 {RAMP}",
             f"Vddr_dc vddr_dc 0 {RAMP}",
             f"Vddr vddr vddr_dc SIN(0 {setting.ripple:g} {RIPPLE_FREQUENCY})",
             f"Vring_hi vring_hi 0 PWL(0 0 300p {vring + 0.01:.6f})",
             f"Vring_lo vring_lo 0 PWL(0 0 300p {vring - 0.01:.6f})",
             f"Vldo_bypass ldo_bypass 0 {'{vdd}' if setting.ldo_bypass else '0'}",
             f"Vbias_en bias_en_src 0 {BIAS_ENABLE}",
             "Rbias_en bias_en_src bias_en 100",
             "Vbyp byp 0 0",
             f"Ven en_src 0 {ENABLE}",
             f"Ren en_src en {'1k' if loop_enable else '100'}",
             f"Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {{vdd}})",
             *([f"Vnr nr 0 {nr_start:.6f}", f"Vvref vref 0 {vref_start:.6f}", f"Vnb nb 0 {nb_start:.6f}"] if nr_held
               else ["xbias vdd 0 bias_en byp nb pb nr vref bias"]),
             "Cw_nr nr 0 {0.15f*wire}",
             "Cw_vref vref 0 {0.15f*wire}",
             "Cw_bias_en bias_en 0 {0.15f*wire}"]
    if not loop_enable:
        lines.append("Cw_en en 0 {0.15f*wire}")
    if not nr_held:
        lines.append(f".ic v(nr)={nr_start:.6f} v(vref)={vref_start:.6f}")
    vectors = []
    for point in points:
        name = point.name
        band = " ".join("vdd" if bit else "0" for bit in bits(point.band))
        # clk_en tied to vdd: the buffer's flops and latch take it in within three ring cycles of en,
        # before any read window
        supply = point.supply
        if supply == "vddr":
            lines += regulated_ring(name, supply_levels)
            supply = f"vring_{name}"
        lines += [f"Vctl_{name} ctl_{name} 0 {point.vctrl:.6f}",
                  f"xvco_{name} {supply} 0 en nr vref ctl_{name} {band} tap_{name} vco",
                  f"xbuf_{name} vdd 0 tap_{name} vdd clk_{name} div_{name} vcobuf",
                  f"Cspine_{name} clk_{name} 0 50f",
                  f"Cw_tap_{name} tap_{name} 0 {{0.15f*wire}}",
                  f"Cw_div_{name} div_{name} 0 {{0.15f*wire}}"]
        vectors.append(f"v(clk_{name})")
        if point.divider:
            lines += [f"xdiv_{name} vdd 0 div_{name} rstb q_{name} div2",
                      f"Cw_q_{name} q_{name} 0 {{0.15f*wire}}"]
            vectors += [f"v(tap_{name})", f"v(div_{name})", f"v(q_{name})"]
        else:
            # div2's clock pin (0.13 to 0.18 fF at tt); unloaded, divclk's sub-ps edges stop Newton at ff_cold
            lines.append(f"Cdiv_{name} div_{name} 0 0.15f")
    lines += [".control", "set num_threads=1", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              wrdata("grid.dat", vectors).rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run_grid(setting, clock, name, points, stop, step, nr_held=False, loop_enable=False):
    folder = setting.folder / name
    deck = oscillator_deck(setting, points, stop, step, nr_level(setting, clock), ring_supply(setting, clock),
                           nr_held, loop_enable)
    clock.run(name, deck, folder)
    return read_table(folder / "grid.dat")


def frequency(table, name, vdd, start, stop):
    edges = measure.rising_edges(table["time"], table[f"v(clk_{name})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise SimulationError(f"ring {name} gave {len(edges)} edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def grid_frequencies(setting, clock, name, points, start=4e-9, span=RIPPLE_PERIOD, step=STEPS[0], nr_held=False,
                     loop_enable=False):
    table = run_grid(setting, clock, name, points, start + span + 0.5e-9, step, nr_held, loop_enable)
    vdd = setting.corner.vdd
    return {point.name: frequency(table, point.name, vdd, start, start + span) for point in points}, table


def window(vdd):
    return WINDOW, vdd - WINDOW


# COMMAND LINE

def local_setting(bench, args):
    """A setting outside signoff at args.corner and args.wire, in args.folder or build/BENCH/, with every
    cell as drawn and no merged netlist left from an earlier run."""
    folder = Path(args.folder or ROOT / "build" / bench / f"bench_{args.corner}_w{args.wire:g}").resolve()
    setting = Setting.local(args.corner, args.wire, folder, cells=CELLS)
    (folder / "cells_merged.spice").unlink(missing_ok=True)
    return setting


def report(label, work):
    """Run work(clock), then print the CPU minutes of every ngspice run and each figure as
    'name = number'. Returns 1 if a simulation failed or a figure is not finite, else 0."""
    clock = Clock()
    started = time.monotonic()
    figures = {}
    try:
        figures = work(clock)
    except (SimulationError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    finally:
        for name, minutes in clock.minutes.items():
            print(f"cpu_min_{name} = {minutes:.3f}")
        print(f"cpu_min_total = {sum(clock.minutes.values()):.3f}")
        print(f"wall_min = {(time.monotonic() - started) / 60:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not all(math.isfinite(float(value)) for value in figures.values()):
        print(f"{label} failed: a figure is not finite", file=sys.stderr)
        return 1
    return 0
