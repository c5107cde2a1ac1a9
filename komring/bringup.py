"""The loop on behavioural blocks, then with the transistor blocks swapped in one at a time."""

import argparse
import subprocess
import sys

from .spice import ROOT

ORDER = ["lpf", "bias", "vpreset", "cp", "pfd", "vcobuf", "div2", "divn", "vco"]
SHOWN = ("lock_error_ps", "mean_edge_error_ps", "drift_ps", "supply_jitter_pp_ps", "ref_spur_dbc", "power_mw",
         "vlock_v", "band", "code", "cpu_min_total")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--from-step", type=int, default=0, help="skip the stages before this one")
    args = parser.parse_args(argv)
    failures = 0
    for step in range(args.from_step, len(ORDER) + 1):
        behavioural = ORDER[step:]
        label = "all behavioural" if step == 0 else f"+ {ORDER[step - 1]}"
        folder = ROOT / "build/bringup" / f"step{step}_{ORDER[step - 1] if step else 'behavioural'}"
        command = [sys.executable, "-m", "komring.bench", "loop", "--corner", args.corner, "--wire", str(args.wire),
                   "--folder", str(folder), "--behavioural", ",".join(behavioural)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
        shown = "  ".join(f"{name}={figures[name]}" for name in SHOWN if name in figures)
        verdict = "ok" if result.returncode == 0 else "FAILED: " + result.stderr.strip().splitlines()[-1]
        print(f"{label:18} {verdict}  {shown}", flush=True)
        failures += result.returncode != 0
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
