"""CPU and wall minutes of every bench run that signoff left, from the benches' own lines."""

import re
import sys
from pathlib import Path


def rows(folder):
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        text = log.read_text(errors="replace")
        figures = dict(re.findall(r"^(cpu_min_total|wall_min)\s*=\s*([0-9.]+)", text, re.M))
        yield log.parent.parent.name, log.parent.name, figures.get("cpu_min_total"), figures.get("wall_min")


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["build/signoff/komring"])[0]
    found = list(rows(folder))
    if not found:
        print(f"no bench logs under {folder}")
        return 1
    print(f"{'bench':8} {'run':22} {'cpu min':>8} {'wall min':>9}")
    for bench, run, cpu, wall in found:
        print(f"{bench:8} {run:22} {cpu or 'none':>8} {wall or 'none':>9}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
