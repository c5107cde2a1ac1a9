"""Foot current noise of the ring by source group, from the .noise run of benches/foot_noise.sp."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from .spice import CORNERS, ROOT, Setting, SimulationError, run, values

DECK = ROOT / "benches/foot_noise.sp"

# the foot's running level at band 8 and mid vctrl, from the first loop's ring
FOOT = {"ss_hot": 0.36, "tt": 0.40}

# first match wins, and every noisy device must land in one
GROUPS = [
    ("legs", r"xvco\..*"),
    ("filter", r"xbias\.(rnr|nbyp|nnrd_off)\w*"),
    ("bank", r"xbias\.nnr_[ab]"),
    ("core", r"xbias\..*"),
]
BIAS = ("core", "filter", "bank")


def read_raw(path):
    """Vectors of an ASCII rawfile written by ngspice, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII rawfile") from None
    if count < 1 or points < 1 or len(numbers) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path} has a value that is not a number") from None
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's own output noise density; its parts (_id, _1overf, _thermal ...) are left out."""
    noise = {name[len("onoise_"):]: value for name, value in vectors.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: value for name, value in noise.items()
              if not any(name[:match.start()] in noise for match in re.finditer("_", name))}
    # drop the device letter ("n." or "r.")
    return {re.sub(r"^[a-z]\.", "", name): value for name, value in totals.items()}


def grouped(vectors, groups=GROUPS):
    """Output noise density of each group, the root of the sum of its devices' squares."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise SimulationError("the noise run has no onoise_spectrum or frequency")
    power = {name: np.zeros_like(vectors["frequency"]) for name, _ in groups}
    totals = device_totals(vectors)
    if not totals:
        raise SimulationError("the noise run lists no device")
    for device, density in totals.items():
        name = next((name for name, pattern in groups if re.fullmatch(pattern, device)), None)
        if name is None:
            raise SimulationError(f"noise source {device} is in no group")
        power[name] = power[name] + density ** 2
    whole = vectors["onoise_spectrum"]
    if not np.allclose(np.sqrt(sum(power.values())), whole, rtol=0.01, atol=0):
        raise SimulationError("the groups do not add up to the total output noise")
    return {name: np.sqrt(value) for name, value in power.items()}


def figures(vectors, bias=BIAS, split=3e6):
    """Foot noise by group at 1 and 10 MHz, and the bias share against the legs' own in dB."""
    groups = grouped(vectors)
    frequency = vectors["frequency"]
    share = np.sqrt(sum(groups[name] ** 2 for name in bias))
    legs = groups["legs"]
    if np.any(legs <= 0):
        raise SimulationError("the legs show no noise")
    ratio_db = 20 * np.log10(share / legs)
    found = {}
    for label, target in (("1mhz", 1e6), ("10mhz", 10e6)):
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] / target - 1) > 1e-3:
            raise SimulationError(f"the noise run has no point at {target:g} Hz")
        for name, density in groups.items():
            found[f"foot_noise_{name}_{label}"] = float(density[index])
        found[f"foot_noise_bias_{label}"] = float(share[index])
        found[f"bias_over_legs_db_{label}"] = float(ratio_db[index])
    high = frequency >= split * (1 - 1e-3)
    if not np.any(high):
        raise SimulationError(f"the noise run has no point from {split:g} Hz up")
    found["bias_over_legs_db_3mhz_up"] = float(np.max(ratio_db[high]))
    found["bias_share_pass"] = int(found["bias_over_legs_db_1mhz"] <= 0 and found["bias_over_legs_db_3mhz_up"] <= -6)
    return found


def foot_noise(corner, wire, folder, foot):
    setting = Setting.local(corner, wire, folder)
    text = DECK.read_text().replace("$HEADER", str(setting.header)).replace("$NETLIST", str(setting.netlist))
    text, count = re.subn(r"^\.param foot=\S+", f".param foot={foot:g}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{DECK} has no .param foot line")
    (folder / "contributions.raw").unlink(missing_ok=True)
    output = run(text, folder, "foot_noise")
    found = figures(read_raw(folder / "contributions.raw"))
    printed = values(output)
    if "foot_ua" not in printed:
        raise SimulationError("the noise run did not print the foot current")
    found["foot_ua"] = printed["foot_ua"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring foot current noise by source group")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--foot", type=float, help="foot level in V (default: the corner's running level)")
    parser.add_argument("--folder", default=str(ROOT / "build/footnoise"))
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner or ["ss_hot", "tt"]:
        folder = (Path(args.folder) / f"{corner}_w{args.wire:g}").resolve()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        foot = args.foot if args.foot is not None else FOOT.get(corner)
        try:
            if foot is None:
                raise SimulationError(f"no running foot level for {corner}; give --foot")
            found = foot_noise(corner, args.wire, folder, foot)
        except SimulationError as error:
            print(f"footnoise {corner} failed: {error}", file=sys.stderr)
            failed = True
            continue
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            print(f"{corner}: cpu_min = {used / 60:.3f}")
        for name, value in found.items():
            print(f"{corner}: {name} = {value:.4g}")
        failed |= not (found["bias_share_pass"] and all(math.isfinite(value) for value in found.values()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
