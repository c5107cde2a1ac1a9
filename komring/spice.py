"""Corner headers, cell netlists and ngspice runs, inside or outside signoff."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models/osdi/bsimcmg.osdi"
CELLS = ["bias", "pfd", "cp", "lpf", "vpreset", "vco", "vcobuf", "div2", "divn", "ldo"]


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float


# the signed-off corners, the two crossings of the range rows, then the crossings that run outside CI
CORNERS = {corner.name: corner for corner in [
    Corner("tt", "tt", 0.70, 25, 1.0, 1.0),
    Corner("ss_hot", "ss", 0.665, 125, 1.2, 1.2),
    Corner("ff_cold", "ff", 0.735, -40, 0.8, 0.8),
    Corner("ss_cold", "ss", 0.665, -40, 1.2, 1.2),
    Corner("ff_hot", "ff", 0.735, 125, 0.8, 0.8),
    Corner("ff_hot_low", "ff", 0.665, 125, 0.8, 0.8),
    Corner("ss_passive_low", "ss", 0.665, 125, 0.8, 0.8),
    Corner("ff_passive_high", "ff", 0.735, -40, 1.2, 1.2),
]}


def header_text(corner, wire, seed=1):
    models = PDK / f"models/ngspice/7nm_{corner.process.upper()}.pm"
    return (f"* {corner.name} wire={wire}\n.include {models}\n.option seed={seed}\n.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n.param wire={wire:g}\n.param rscale={corner.rscale:g}\n"
            f".param cscale={corner.cscale:g}\n")


def cells_text(cells=CELLS):
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)


def existing_cells():
    return [cell for cell in CELLS if (ROOT / "circuits" / f"{cell}.sp").exists()]


@dataclass
class Setting:
    """Where a bench's corner header and cell netlist come from."""
    header: Path
    netlist: Path
    folder: Path
    corner: Corner
    wire: float
    ripple: float = 10e-3   # amplitude of the 50 MHz sine on vddr
    ldo_bypass: bool = False  # the direct ring: the regulator's pass gate pulled to vss

    @classmethod
    def from_signoff(cls):
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            folder, name = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
            wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set") from None
        text = header.read_text()
        if name not in CORNERS:
            raise SimulationError(f"unknown corner {name}")
        # the header is the authority on the corner's numbers
        values = dict(re.findall(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", text))
        process = re.search(r"7nm_(\w\w)\.pm", text)
        temp = re.search(r"\.temp\s+([-+0-9.eE]+)", text)
        if not (process and temp and {"vdd", "rscale", "cscale"} <= values.keys()):
            raise SimulationError(f"{header} lacks the models, temperature or corner parameters")
        corner = Corner(name, process.group(1).lower(), float(values["vdd"]), float(temp.group(1)),
                        float(values["rscale"]), float(values["cscale"]))
        return cls(header, netlist, folder, corner, wire)

    @classmethod
    def local(cls, corner, wire, folder, cells=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        corner = CORNERS[corner] if isinstance(corner, str) else corner
        (folder / "header.spice").write_text(header_text(corner, wire))
        (folder / "cells.spice").write_text(cells_text(existing_cells() if cells is None else cells))
        return cls(folder / "header.spice", folder / "cells.spice", folder, corner, wire)


def run(deck, folder, name="run", minutes=60):
    """Run one ngspice deck in folder and return its output; raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines()
              if re.search(r"(?i)\berror\b|aborted|timestep too small|singular matrix|no convergence", line)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{path} failed (exit {result.returncode}): {' | '.join(failed[:3])}")
    return output


def values(output):
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", output, re.M):
        found[name.lower()] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at one corner outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.folder or ROOT / "build/sim" / f"{deck.stem}_{args.corner}_w{args.wire:g}").resolve()
    setting = Setting.local(args.corner, args.wire, folder)
    text = deck.read_text().replace("$HEADER", str(setting.header)).replace("$NETLIST", str(setting.netlist))
    try:
        print(run(text, folder, deck.stem))
    except SimulationError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
