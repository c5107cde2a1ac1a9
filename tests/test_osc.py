import numpy as np
import pytest
from scipy.optimize import brentq

from komring import bands, mismatch, osc
from komring.spice import Setting, SimulationError
from test_model_bench import leg_current, ring_case, ring_current

VDD = 0.7


def ring_frequency(level):
    return 20e9 * np.exp(-(level - 0.45) / 0.05)


def table_case():
    legs, forced = ring_case(ring_frequency)
    return bands.band_table(legs, forced, VDD, method="spline")[1]


def expected_frequency(band, control, scale=1.0):
    level = brentq(lambda value: ring_current(value) - scale * leg_current(band, control, value), 0.3, 0.7)
    return ring_frequency(level)


# BAND TABLE FIGURES

def test_band_figures_read_the_table():
    figures = osc.band_figures(table_case(), VDD)
    assert figures["fmin_ghz"] == pytest.approx(expected_frequency(0, 0.2) / 1e9, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(expected_frequency(15, 0.5) / 1e9, rel=1e-4)
    band = figures["lock_band"]
    centres = [0.5 * (expected_frequency(item, 0.2) + expected_frequency(item, 0.5)) for item in range(16)]
    assert band == int(np.argmin(np.abs(np.array(centres) - 4e9)))
    assert expected_frequency(band, figures["lock_vctrl_estimate_v"]) == pytest.approx(4e9, rel=1e-5)
    local = (expected_frequency(band, 0.36) - expected_frequency(band, 0.34)) / 0.02
    assert figures["kv_mid_ghz_per_v"] == pytest.approx(local / 1e9, rel=2e-3)
    assert figures["kv_mid_ghz_per_v"] > 0 and figures["slope_ratio_min"] <= figures["slope_ratio_max"]


def test_operating_point_scales_the_legs():
    operating = table_case()
    for scale in (0.8, 1.0, 1.25):
        assert operating(0, 0.2, scale)[0] == pytest.approx(expected_frequency(0, 0.2, scale), rel=1e-4)
    assert operating(0, 0.2, 1.25)[0] > operating(0, 0.2)[0] > operating(0, 0.2, 0.8)[0]


# RANGE AT 3 SIGMA

def test_seed_figures_take_each_seed_through_the_ring_curve():
    operating = table_case()
    nominal = (1e-3, 2e-3)
    scales = np.array([0.9, 1.0, 1.1, 1.05])
    draws = np.column_stack([nominal[0] * scales, nominal[1] * scales[::-1]])
    figures, frequencies = osc.seed_figures(operating, VDD, nominal, draws)
    bottoms = [expected_frequency(0, 0.2, scale) for scale in scales]
    tops = [expected_frequency(15, 0.5, scale) for scale in scales[::-1]]
    assert frequencies[:, 0] == pytest.approx(bottoms, rel=1e-4)
    assert frequencies[:, 1] == pytest.approx(tops, rel=1e-4)
    assert figures["fmin_3sigma_ghz"] == pytest.approx((np.mean(bottoms) + 3 * np.std(bottoms, ddof=1)) / 1e9,
                                                       rel=1e-4)
    assert figures["fmax_3sigma_ghz"] == pytest.approx((np.mean(tops) - 3 * np.std(tops, ddof=1)) / 1e9, rel=1e-4)
    assert figures["band0_current_sigma_pct"] == pytest.approx(100 * np.std(scales, ddof=1) / np.mean(scales))


def test_seed_figures_refuse_missing_or_garbled_draws():
    operating = table_case()
    with pytest.raises(ValueError):
        osc.seed_figures(operating, VDD, (1e-3, 2e-3), [(1e-3, 2e-3), (1.1e-3, 2.1e-3)])
    with pytest.raises(ValueError):
        osc.seed_figures(operating, VDD, (1e-3, 2e-3), [(1e-3, 2e-3), (1.1e-3, np.nan), (0.9e-3, 1.9e-3)])
    with pytest.raises(ValueError):
        osc.seed_figures(operating, VDD, (0.0, 2e-3), [(1e-3, 2e-3)] * 3)
    with pytest.raises(ValueError):
        osc.seed_figures(operating, VDD, (1e-3, 2e-3), [1e-3, 2e-3, 3e-3])


def test_seed_deck_takes_the_seed_and_the_window(tmp_path):
    setting = Setting.local("tt", 1, tmp_path)
    text = mismatch.deck(setting, "osc_ends_mismatch", setting.netlist, seed=17, vctrl_low=0.2, vctrl_high=0.5,
                         foot_low=0.401, foot_high=0.452, mismatch=1)
    assert ".option seed=17" in text and ".option seed=1\n" not in text
    assert ".param vctrl_low=0.2 vctrl_high=0.5 foot_low=0.401 foot_high=0.452" in text
    with pytest.raises(SimulationError):
        mismatch.deck(setting, "osc_ends_mismatch", setting.netlist, seed=17, foot_middle=0.4)


# WARM-UP

def test_at_temperature_changes_the_temperature_alone(tmp_path):
    setting = Setting.local("ss_cold", 1, tmp_path)
    warm = bands.at_temperature(setting, 125.0, "hot")
    text = warm.header.read_text()
    assert ".temp 125\n" in text and ".temp -40" not in text
    assert text.replace(".temp 125", ".temp -40") == setting.header.read_text()
    assert warm.corner.temp == 125 and warm.corner.vdd == setting.corner.vdd
    assert warm.corner.rscale == setting.corner.rscale and warm.netlist == setting.netlist
    setting.header.write_text(setting.header.read_text() + ".temp 27\n")
    with pytest.raises(SimulationError):
        bands.at_temperature(setting, 125.0, "hot")

