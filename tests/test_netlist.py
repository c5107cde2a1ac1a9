import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from komring.netlist import merged
from komring.spice import CORNERS, OSDI, cells_text, header_text

BANK = """.subckt bank vdd vss g out
N0 out g vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ unit
N1 out g vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ unit
N2 out g vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ unit
N3 out vss vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,15m,1)} $ other gate
Na1 out g m1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack
Nb1 m1 g vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack
Na2 out g m2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack
Nb2 m2 g vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack
Na3 out g m3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack with a tap
Nb3 m3 g vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ stack with a tap
R1 m3 vdd 1meg
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
.ends bank
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}


def test_parallel_units_become_one_device_with_their_fins():
    text, before, after = merged(BANK)
    found = devices(text)
    assert before == 10
    assert "nfin=3" in found["N0"] and "N1" not in found and "N2" not in found
    assert "nfin=1" in found["N3"]


def test_identical_stacks_merge_and_keep_their_wire_load():
    text, _, after = merged(BANK)
    found = devices(text)
    assert "nfin=4" in found["Na1"] and "nfin=4" in found["Nb1"]
    assert "Na2" not in found and "Cw_m2" not in text
    assert "{2*(0.15f*wire)}" in text


def test_a_stack_whose_middle_net_goes_elsewhere_stays():
    found = devices(merged(BANK)[0])
    assert "nfin=2" in found["Na3"] and "nfin=2" in found["Nb3"]
    assert len(found) == 6


def test_a_transistor_without_fins_is_refused():
    with pytest.raises(ValueError):
        merged(".subckt x a b\nN1 a b 0 0 nmos_lvt l=20n\n.ends x\n")


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_merged_bias_and_ring_have_the_same_operating_point(tmp_path, corner):
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (tmp_path / "header.spice").write_text(header_text(CORNERS[corner], 1))
    original = cells_text(["bias", "vco"])
    readings = []
    for text in (original, merged(original)[0]):
        (tmp_path / "cells.spice").write_text(text)
        (tmp_path / "deck.sp").write_text(
            "* merge check\n.include header.spice\n.include cells.spice\n.param mismatch=0\n"
            "vdd vdd 0 {vdd}\nxb vdd 0 vdd 0 nb pb nr vref bias\nvn load 0 0\nNl load nb 0 0 nmos_lvt l=20n nfin=4\n"
            "xv vdd 0 0 nr vref ctl 0 0 0 1 tap vco\nvc ctl 0 0.35\n"
            ".control\nop\nprint v(nb) v(pb) v(nr) v(vref) i(vn) i(vdd)\n.endc\n.end\n")
        output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
        values = [float(line.split("=")[1]) for line in output.splitlines()
                  if line.split("=")[0].strip() in ("v(nb)", "v(pb)", "v(nr)", "v(vref)", "i(vn)", "i(vdd)")]
        if len(values) != 6:
            raise RuntimeError(output[-2000:])
        readings.append(values)
    for plain, merged_value in zip(*readings):
        assert merged_value == pytest.approx(plain, rel=1e-4, abs=1e-12)


def operating_point(folder, cells, body, names):
    """Named values printed by one operating point of body on cells, as written and merged."""
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    readings = []
    for text in (cells, merged(cells)[0]):
        (folder / "cells.spice").write_text(text)
        (folder / "deck.sp").write_text(
            "* merge check\n.include header.spice\n.include cells.spice\n.param mismatch=0\n" + body
            + f".control\nset num_threads=1\nop\nprint {' '.join(names)}\n.endc\n.end\n")
        output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
        found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
                 if line.split("=")[0].strip() in names}
        if len(found) != len(names):
            raise RuntimeError(output[-2000:])
        readings.append([found[name] for name in names])
    return readings


# The ring and the bias apart, with nr and vref held by sources for the ring
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_merged_ring_draws_the_same_currents(tmp_path, corner):
    (tmp_path / "header.spice").write_text(header_text(CORNERS[corner], 1))
    plain, merged_values = operating_point(
        tmp_path, cells_text(["vco"]),
        "vdd vdd 0 {vdd}\nvnr nr 0 0.3156\nvvref vref 0 0.35\nxv vdd 0 0 nr vref ctl 0 0 0 1 tap vco\nvc ctl 0 0.35\n",
        ["i(vnr)", "i(vdd)", "i(vc)", "i(vvref)"])
    assert plain[0] < -1e-12  # the legs' gate leakage, which flows out of nr
    for plain_value, merged_value in zip(plain, merged_values):
        assert merged_value == pytest.approx(plain_value, rel=1e-4, abs=1e-15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_merged_bias_has_the_same_operating_point(tmp_path, corner):
    (tmp_path / "header.spice").write_text(header_text(CORNERS[corner], 1))
    plain, merged_values = operating_point(
        tmp_path, cells_text(["bias"]),
        "vdd vdd 0 {vdd}\nxb vdd 0 vdd 0 nb pb nr vref bias\nvn load 0 0\nNl load nb 0 0 nmos_lvt l=20n nfin=4\n",
        ["v(nb)", "v(pb)", "v(nr)", "v(vref)", "i(vdd)"])
    for plain_value, merged_value in zip(plain, merged_values):
        assert merged_value == pytest.approx(plain_value, rel=1e-4, abs=1e-12)


# COMPACT LEGS AGAINST THEIR UNITS

VCO = Path(__file__).resolve().parent.parent / "circuits/vco.sp"
FOOT_LEVEL, NR_LEVEL = 0.40, 0.3156  # running levels at tt
SEEDS = range(1, 31)


def compact_leg():
    """Band leg 0 of vco.sp as drawn, one stack of all its units."""
    lines = [line for line in VCO.read_text().splitlines()
             if re.match(r"(Nleg0_[ab]|Cw_leg0m?)\s", line)]
    assert len(lines) == 4
    return lines


def leg_units(compact):
    """Ring-leg units of the compact leg, two fins each."""
    fins = {int(re.search(r"nfin=(\d+)", line).group(1)) for line in compact if line.startswith("Nleg0_")}
    assert len(fins) == 1 and next(iter(fins)) % 2 == 0
    return next(iter(fins)) // 2


def leg_per_unit(units):
    """The same leg with each ring-leg unit written out, each with its own middle net and wire load."""
    lines = []
    for unit in range(units):
        lines += [f"Nleg0u{unit}a leg0 nr leg0m{unit} vss nmos_lvt l=20n nfin=2 delvtrand={{mismatch*agauss(0,15m,1)}}",
                  f"Nleg0u{unit}b leg0m{unit} nr vss vss nmos_lvt l=20n nfin=2 delvtrand={{mismatch*agauss(0,15m,1)}}",
                  f"Cw_leg0m{unit} leg0m{unit} vss {{0.15f*wire}}"]
    return lines + ["Cw_leg0 leg0 vss {0.15f*wire}"]


def leg_current(folder, body, seed, mismatch):
    """The leg's current in A with its drain at the foot level and its gates at nr, one seed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (folder / "header.spice").write_text(header_text(CORNERS["tt"], 1, seed))
    (folder / "deck.sp").write_text(
        "* band leg 0\n.include header.spice\n"
        f".param mismatch={mismatch}\n.subckt leg leg0 nr vss\n" + "\n".join(body) + "\n.ends leg\n"
        f"Vfoot foot 0 {FOOT_LEVEL}\nVnr nr 0 {NR_LEVEL}\nxleg foot nr 0 leg\n"
        ".control\nset num_threads=1\noption numdgt=12\nop\nlet leg_current = -i(vfoot)\nprint leg_current\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = re.search(r"^leg_current\s*=\s*(\S+)", output, re.M)
    if not found:
        raise RuntimeError(output[-2000:])
    return float(found.group(1))


# Measured at tt with leg 0 at 56 units: 193.594 uA nominal, 5.19 uA at 1 sigma over the 30 seeds
# drawn as one stack and 4.97 uA drawn per unit. The nominal currents differ by 7.3 ppm, which is the
# kit model's own difference between one device of 112 fins and 56 devices of 2 fins between the same
# nets, so the bound is 1e-5.
def test_compact_leg_matches_its_units_nominally_and_in_spread(tmp_path):
    compact = compact_leg()
    units = leg_per_unit(leg_units(compact))
    nominal = [leg_current(tmp_path / name / "nominal", body, 1, 0)
               for name, body in (("compact", compact), ("units", units))]
    assert nominal[0] > 1e-6
    assert nominal[0] == pytest.approx(nominal[1], rel=1e-5)
    spreads = []
    for name, body in (("compact", compact), ("units", units)):
        draws = np.array([leg_current(tmp_path / name / f"seed{seed}", body, seed, 1) for seed in SEEDS])
        assert len(set(draws)) == len(SEEDS)
        spreads.append(np.std(draws, ddof=1))
    assert spreads[0] == pytest.approx(spreads[1], rel=0.25)
