"""Transistor benches of komring, run by signoff as command benches (osc, loop) or by hand."""

import argparse
import sys
from pathlib import Path

from .harness import BRINGUP, report
from .spice import CELLS, ROOT, Setting, SimulationError


def behavioural(args):
    return [cell for cell in (args.behavioural or "").split(",") if cell]


def local_setting(args):
    folder = Path(args.folder or ROOT / "build/bench" / f"{args.command}_{args.corner}_w{args.wire:g}").resolve()
    replaced = behavioural(args)
    unknown = set(replaced) - set(CELLS)
    if unknown:
        raise SimulationError(f"no such block: {', '.join(sorted(unknown))}")
    setting = Setting.local(args.corner, args.wire, folder, cells=[])
    (folder / "cells_merged.spice").unlink(missing_ok=True)
    text = "".join((BRINGUP if cell in replaced else ROOT / "circuits").joinpath(f"{cell}.sp").read_text() + "\n"
                   for cell in CELLS)
    setting.netlist.write_text(text)
    return setting


def main(argv=None):
    parser = argparse.ArgumentParser(description="komring transistor benches")
    parser.add_argument("command", choices=["osc", "loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", help="comma-separated blocks taken from the bring-up models")
    parser.add_argument("--ripple", type=float, default=10, help="vddr ripple amplitude in mV, outside signoff")
    parser.add_argument("--warmup", action="store_true", help="osc: add the lock band's vctrl at -40 and 125 C")
    parser.add_argument("--direct", action="store_true",
                        help="the direct ring: the regulator's bypass set, outside signoff")
    args = parser.parse_args(argv)
    if args.ripple != 10 and not args.corner:
        parser.error("--ripple needs --corner: signoff runs hold the specification's 10 mV")
    if args.direct and not args.corner:
        parser.error("--direct needs --corner: signoff runs judge the regulated ring")
    if args.warmup and (args.command != "osc" or not args.corner):
        parser.error("--warmup is an osc option and needs --corner: it runs outside signoff")
    def work(clock):
        setting = local_setting(args) if args.corner else Setting.from_signoff()
        setting.ripple = args.ripple * 1e-3
        setting.ldo_bypass = args.direct
        if args.command == "osc":
            from .osc import osc
            return osc(setting, clock, warm=args.warmup)
        from .loop import loop
        return loop(setting, clock)

    return report(args.command, work)


if __name__ == "__main__":
    sys.exit(main())
