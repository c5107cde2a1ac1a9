"""Markdown table of the specification rows by corner, from the values.csv files that signoff leaves."""

import csv
import sys
from collections import defaultdict

ORDER = ["range_low", "range_high", "band_overlap", "lock_typical", "lock", "static_phase_error", "reference_spur",
         "supply_jitter", "power", "model_match", "lock_time", "bandwidth_low", "bandwidth_high", "phase_margin",
         "calibration_bench", "random_jitter", "range_low_3sigma", "range_high_3sigma", "band_overlap_crossing"]
RUNS = ["tt wire=1", "tt wire=2", "ss_hot wire=1", "ss_hot wire=2", "ff_cold wire=1", "ff_cold wire=2",
        "ss_cold wire=1", "ss_cold wire=2", "ff_hot wire=1", "ff_hot wire=2"]


def main(argv=None):
    paths = argv or sys.argv[1:] or ["build/signoff/komring/spec/values.csv"]
    found, units = defaultdict(dict), {}
    # a later file's figure stands over an earlier one's for the same row and run
    for path in paths:
        with open(path) as stream:
            for record in csv.DictReader(stream):
                if record["value"] not in (None, ""):
                    found[record["row"]][record["where"]] = record["value"]
                units[record["row"]] = record["unit"]
    # rows judged once, with no wire setting (the logic's bench and flow), go in a table of their own
    single = sorted(row for row, values in found.items() if all("wire=" not in where for where in values))
    print("| row | unit | " + " | ".join(RUNS) + " |")
    print("|---|---|" + "---|" * len(RUNS))
    for row in ORDER + sorted(set(found) - set(ORDER) - set(single)):
        values = found.get(row, {})
        cells = [f"{float(values[run]):.4g}" if values.get(run) not in (None, "") else "-" for run in RUNS]
        print(f"| {row} | {units.get(row, '')} | " + " | ".join(cells) + " |")
    if single:
        print()
        print("| row | unit | run | value |")
        print("|---|---|---|---|")
        for row in single:
            for where, value in sorted(found[row].items()):
                print(f"| {row} | {units.get(row, '')} | {where} | {float(value):.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
