"""Phase noise of the free-running ring from charge kicks, as an estimate from sensitivities and device noise."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist
from .bench import read_table
from .spice import CORNERS, ROOT, Setting, SimulationError, run, cells_text

Q = 1.602176634e-19
DECK = ROOT / "benches/ring_kick.sp"


def _array(name, values, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a finite series of at least {minimum} samples")
    return array


# KICKS

def kicks(time, current, floor=0.1):
    """Centre time and charge of each current pulse larger than floor times the largest."""
    time = _array("time", time, 3)
    current = _array("current", current, 3)
    if time.size != current.size:
        raise ValueError("time and current differ in length")
    peak = np.max(np.abs(current))
    if peak == 0:
        raise ValueError("no kick in the current")
    active = np.abs(current) > floor * peak
    starts = np.nonzero(active[1:] & ~active[:-1])[0]
    stops = np.nonzero(~active[1:] & active[:-1])[0] + 1
    if active[0] or active[-1] or starts.size != stops.size:
        raise ValueError("a kick is cut by the start or end of the record")
    found = []
    for start, stop in zip(starts, stops + 1):
        span, pulse = time[start:stop], current[start:stop]
        charge = np.trapezoid(pulse, span)
        centre = np.trapezoid(pulse * span, span) / charge
        found.append((centre, charge))
    return np.array(found)


# IMPULSE SENSITIVITY

def isf(time, reference, kicked, current, settle=0.8, before=3, boundaries=None):
    """Phase of each kick within the kicked ring's cycle (0 to 1 after its rising edge), and the phase it
    moved per coulomb.

    reference and kicked are the signals of the twin rings whose upward zero crossings mark their cycles.
    The offset between the twins is averaged over the few edges before each kick and again at settle of the
    way to the next, so the slow recovery of the ring supply is counted with the kick. boundaries, when
    given, are the times of every kick in the run (other kinds too), and the next of them ends the window.
    """
    time = _array("time", time, 3)
    ref_edges = measure.rising_edges(time, _array("reference", reference, 3), 0.0)
    kick_edges = measure.rising_edges(time, _array("kicked", kicked, 3), 0.0)
    pulses = kicks(time, current)
    if pulses.shape[0] < 3:
        raise ValueError(f"{pulses.shape[0]} kicks found, at least 3 are needed")
    if ref_edges.size < 10 or abs(ref_edges.size - kick_edges.size) > 1:
        raise ValueError("the twin rings do not give matching edges")
    count = min(ref_edges.size, kick_edges.size)
    ref_edges, kick_edges = ref_edges[:count], kick_edges[:count]
    period = float((ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1))
    offset = kick_edges - ref_edges
    if np.max(np.abs(offset)) > period / 4:
        raise ValueError("the kicked ring drifted more than a quarter cycle from its twin")

    def offset_before(moment):
        index = np.searchsorted(kick_edges, moment) - 1
        if index - before + 1 < 0:
            raise ValueError("too few edges before a kick")
        return float(np.mean(offset[index - before + 1:index + 1]))

    phases, gains = [], []
    centres = pulses[:, 0]
    if boundaries is None:
        ends = np.append(centres[1:], kick_edges[-1])
    else:
        boundaries = np.sort(np.asarray(boundaries, dtype=float))
        following = [boundaries[boundaries > centre + 1e-12] for centre in centres]
        ends = np.array([later[0] if later.size else kick_edges[-1] for later in following])
    for (centre, charge), end in zip(pulses, ends):
        if centre >= kick_edges[-1]:
            raise ValueError("a kick lands after the last edge")
        last = kick_edges[np.searchsorted(kick_edges, centre) - 1]
        shift = offset_before(centre + settle * (end - centre)) - offset_before(centre)
        phases.append(((centre - last) / period) % 1.0)
        gains.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(gains), period


def periodic_mean(phases, values):
    """Mean over one cycle of samples at scattered phases, by the trapezoid rule around the circle."""
    phases = _array("phases", phases, 2)
    values = _array("values", values, 2)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    x = np.append(x, x[0] + 1.0)
    y = np.append(y, y[0])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def isf_figures(phases, gains):
    """rms and mean of the impulse sensitivity over the cycle, in rad/C."""
    return math.sqrt(periodic_mean(phases, np.square(gains))), periodic_mean(phases, gains)


# PHASE NOISE

def phase_noise(gamma_rms, current_psd, offset, nodes=5):
    """Single-sideband phase noise in dBc/Hz from white current noise of current_psd (A^2/Hz) at every node.

    The phase moves by gamma per coulomb, so its one-sided density is gamma_rms^2 S_i / w^2 for each node,
    and half of that is the sideband.
    """
    if gamma_rms <= 0 or current_psd <= 0 or offset <= 0 or nodes < 1:
        raise ValueError("phase noise needs a positive sensitivity, noise density, offset and node count")
    omega = 2 * math.pi * offset
    return 10 * math.log10(nodes * gamma_rms ** 2 * current_psd / (2 * omega ** 2))


def weighted_phase_noise(phases, gains, device_phases, device_current, factor, offset, nodes=5):
    """Phase noise with the node's noise density following its pair's current over the cycle (factor q |i|)."""
    phases = _array("phases", phases, 3)
    gains = _array("gains", gains, 3)
    device_phases = _array("device phases", device_phases, 3)
    device_current = _array("device current", device_current, 3)
    order = np.argsort(phases)
    gamma = np.interp(device_phases, phases[order], gains[order], period=1.0)
    density = factor * Q * np.abs(device_current)
    effective = math.sqrt(periodic_mean(device_phases, gamma ** 2 * density))
    return phase_noise(effective, 1.0, offset, nodes)


# BENCH

def one_cycle(time, edges, values):
    """Samples of values over the last whole cycle before the final edge, with their phase in the cycle."""
    start, stop = edges[-2], edges[-1]
    inside = (time >= start) & (time < stop)
    return (time[inside] - start) / (stop - start), values[inside]


def ring_current(time, supply, reference_side, period, cycles=20):
    """Mean current through the ring over its last cycles periods: the current drawn from its supply
    source less the drain current of the tuning pair's reference side, which bypasses the ring."""
    time = _array("time", time, 3)
    supply = _array("supply current", supply, 3)
    reference_side = _array("reference side current", reference_side, 3)
    if not time.size == supply.size == reference_side.size:
        raise ValueError("time and currents differ in length")
    if not 0 < cycles * period < time[-1] - time[0]:
        raise ValueError("the run is shorter than the window of whole cycles")
    late = time > time[-1] - cycles * period
    through = -supply[late] - reference_side[late]
    return float(np.trapezoid(through, time[late]) / (time[late][-1] - time[late][0]))


def estimate(columns, offset=1e6, nodes=5):
    time = columns["time"]
    reference = columns["v(tapref)"] - columns["v(xref.ring1)"]
    kicked = columns["v(tapkick)"] - columns["v(xkick.ring1)"]
    phases, gains, period = isf(time, reference, kicked, columns["v(kickmon)"])
    gamma_rms, gamma_mean = isf_figures(phases, gains)
    supply = ring_current(time, columns["i(vrkick)"], columns["@n.xkick.ntr[ids]"], period)
    edges = measure.rising_edges(time, kicked, 0.0)
    pair = np.abs(columns["@n.xkick.nn3[ids]"]) + np.abs(columns["@n.xkick.np3[ids]"])
    device_phases, device_current = one_cycle(time, edges, pair)
    figures = {
        "ring_frequency_ghz": 1e-9 / period,
        "ring_current_ua": supply * 1e6,
        "kicks": len(phases),
        "isf_rms_rad_per_c": gamma_rms,
        "isf_mean_rad_per_c": gamma_mean,
        "pn_1mhz_2qi_dbc": phase_noise(gamma_rms, 2 * Q * supply, offset, nodes),
        "pn_1mhz_4qi_dbc": phase_noise(gamma_rms, 4 * Q * supply, offset, nodes),
        "pn_1mhz_pair_2qi_dbc": weighted_phase_noise(phases, gains, device_phases, device_current, 2, offset, nodes),
        "pn_1mhz_pair_4qi_dbc": weighted_phase_noise(phases, gains, device_phases, device_current, 4, offset, nodes),
    }
    return figures, phases, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring phase noise from charge kicks (an estimate)")
    parser.add_argument("--corner", default="ss_hot", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build/ring_noise" / f"{args.corner}_w{args.wire:g}").resolve()
    setting = Setting.local(args.corner, args.wire, folder, cells=["vco", "vcobuf"])
    text, _, _ = netlist.merged(cells_text(["vco", "vcobuf"]))
    setting.netlist.write_text(text)
    deck = DECK.read_text().replace("$HEADER", str(setting.header)).replace("$NETLIST", str(setting.netlist))
    try:
        run(deck, folder, "ring_kick")
        figures, phases, gains = estimate(read_table(folder / "kick.dat"))
    except (SimulationError, ValueError) as error:
        sys.exit(f"ring noise: {error}")
    np.savetxt(folder / "isf.txt", np.column_stack([phases, gains]), header="phase isf_rad_per_c")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
