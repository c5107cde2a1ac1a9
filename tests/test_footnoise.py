from pathlib import Path

import numpy as np
import pytest

from komring import footnoise
from komring.spice import SimulationError

CASE = Path(__file__).parent / "cases/foot_noise_contributions.txt"


def case():
    return footnoise.read_raw(CASE)


def test_groups_add_devices_in_power_and_skip_their_parts():
    groups = footnoise.grouped(case())
    assert groups["legs"] == pytest.approx([5e-12] * 3, rel=1e-9)
    assert groups["filter"] == pytest.approx([6e-12, 1e-12, 2e-12], rel=1e-9)
    assert groups["bank"] == pytest.approx([0, 0.5e-12, 0], abs=1e-18)
    assert groups["core"] == pytest.approx([8e-12, 1e-12, 1.5e-12], rel=1e-9)


def test_bias_share_over_the_legs_with_its_sign():
    found = footnoise.figures(case())
    assert found["foot_noise_bias_1mhz"] == pytest.approx(10e-12, rel=1e-9)
    assert found["bias_over_legs_db_1mhz"] == pytest.approx(6.0206, abs=1e-3)
    assert found["bias_over_legs_db_10mhz"] == pytest.approx(-6.0206, abs=1e-3)
    assert found["bias_share_pass"] == 0


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_from_3mhz_up_in_both_orders(order):
    vectors = case()
    for name, value in vectors.items():
        if name != "frequency":
            vectors[name] = value[[0, *order]]
    # 3 MHz gives -10.5 dB and 10 MHz -6.0 dB, whichever point comes first
    assert footnoise.figures(vectors, split=2e6)["bias_over_legs_db_3mhz_up"] == pytest.approx(-6.0206, abs=1e-3)


def test_pass_needs_both_limits():
    vectors = case()
    vectors["onoise_n.xbias.nota_ref"] = np.array([1e-12, 1e-12, 1.5e-12])
    vectors["onoise_r.xbias.rnr"] = np.array([1e-12, 1e-12, 1e-12])
    vectors["onoise_spectrum"] = np.sqrt(25e-24 + vectors["onoise_n.xbias.nota_ref"] ** 2
                                         + vectors["onoise_r.xbias.rnr"] ** 2 + np.array([0, 0.25e-24, 0]))
    assert footnoise.figures(vectors)["bias_share_pass"] == 1


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        footnoise.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(CASE.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError):
        footnoise.read_raw(garbled)
    text = tmp_path / "text.raw"
    text.write_text(CASE.read_text().replace("2.000000000000e-12", "two", 1))
    with pytest.raises(SimulationError):
        footnoise.read_raw(text)


def test_a_device_outside_every_group_fails():
    vectors = case()
    vectors["onoise_n.xcp.nstray"] = np.zeros(3)
    with pytest.raises(SimulationError):
        footnoise.grouped(vectors)


def test_groups_that_miss_part_of_the_total_fail():
    vectors = case()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(SimulationError):
        footnoise.grouped(vectors)


def test_no_10mhz_point_fails():
    vectors = case()
    vectors["frequency"] = np.array([1e6, 3e6, 5e6])
    with pytest.raises(SimulationError):
        footnoise.figures(vectors)
