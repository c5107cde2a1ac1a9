"""CPU and wall minutes of every bench run that signoff left, from the benches' own lines."""

import re
import sys
from pathlib import Path

# the closed-loop run: the loop bench's 48-cycle lock run at 200 steps a cycle
CLOSED_LOOP = "cpu_min_loop"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(cpu_min_\w+|wall_min)\s*=\s*([0-9.]+)\s*$", text, re.M)}


def rows(folder):
    """Bench name, run folder relative to folder, and figures of every run, the faults' runs included."""
    folder = Path(folder)
    for log in sorted(folder.rglob("command.log")):
        yield log.parent.parent.name, str(log.parent.relative_to(folder)), figures(log.read_text(errors="replace"))


def closed_loop_runs(found):
    """Total bench CPU minutes, the mean closed-loop run's CPU minutes and their ratio."""
    totals = [row[2].get("cpu_min_total") for row in found]
    if not totals or any(value is None for value in totals):
        raise ValueError("a bench run printed no cpu_min_total")
    loops = [row[2][CLOSED_LOOP] for row in found
             if row[0] == "loop" and row[1].startswith("spec/") and CLOSED_LOOP in row[2]]
    if not loops or min(loops) <= 0:
        raise ValueError(f"no loop bench run printed {CLOSED_LOOP}")
    total = sum(totals)
    unit = sum(loops) / len(loops)
    return total, unit, total / unit


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["build/signoff/komring"])[0]
    found = list(rows(folder))
    if not found:
        print(f"no bench logs under {folder}")
        return 1
    print(f"{'bench':8} {'run':40} {'cpu min':>8} {'wall min':>9}")
    for bench, run, values in found:
        cpu, wall = values.get("cpu_min_total"), values.get("wall_min")
        print(f"{bench:8} {run:40} {'none' if cpu is None else f'{cpu:.3f}':>8} "
              f"{'none' if wall is None else f'{wall:.3f}':>9}")
    try:
        total, unit, runs = closed_loop_runs(found)
    except ValueError as error:
        print(f"no total in closed-loop runs: {error}")
        return 1
    print(f"total {total:.1f} CPU minutes, {runs:.1f} closed-loop runs of {unit:.2f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
