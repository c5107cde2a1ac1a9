import numpy as np
import pytest

from komring import plots
from komring.spice import SimulationError

CASES = plots.ROOT / "tests/cases"
VDD = 0.7
PS = 1e-12


# TUNING TABLE

def test_read_tuning_keeps_every_row():
    rows = plots.read_tuning(CASES / "tuning_small.csv")
    assert len(rows) == 10
    assert rows[0] == ("tt", 1, 0.5, 3.9)
    assert rows[-1] == ("ss_hot", 1, 0.465, 3.6)


def test_tuning_curves_sort_each_band_by_vctrl():
    curves = plots.tuning_curves(plots.read_tuning(CASES / "tuning_small.csv"), bands=2)
    assert sorted(curves) == ["ss_hot", "tt"]
    vctrl, freq = curves["tt"][0]
    assert vctrl.tolist() == [0.2, 0.35, 0.5]
    assert freq.tolist() == [2.6, 3.0, 3.4]
    vctrl, freq = curves["tt"][1]
    assert vctrl.tolist() == [0.2, 0.35, 0.5]
    assert freq.tolist() == [3.1, 3.5, 3.9]


def test_tuning_curves_same_in_either_row_order():
    rows = plots.read_tuning(CASES / "tuning_small.csv")
    forward = plots.tuning_curves(rows, bands=2)
    backward = plots.tuning_curves(rows[::-1], bands=2)
    for corner in forward:
        for band in (0, 1):
            assert np.array_equal(forward[corner][band][0], backward[corner][band][0])
            assert np.array_equal(forward[corner][band][1], backward[corner][band][1])


def test_tuning_curves_keep_each_frequency_with_its_vctrl():
    rows = [("tt", 0, 0.5, 2.0), ("tt", 0, 0.2, 3.0), ("tt", 0, 0.35, 1.0)]
    vctrl, freq = plots.tuning_curves(rows, bands=1)["tt"][0]
    assert vctrl.tolist() == [0.2, 0.35, 0.5]
    assert freq.tolist() == [3.0, 1.0, 2.0]


def test_tuning_curves_refuse_a_missing_band():
    rows = [row for row in plots.read_tuning(CASES / "tuning_small.csv") if row[1] == 0]
    with pytest.raises(ValueError, match="lacks bands"):
        plots.tuning_curves(rows, bands=2)


def test_tuning_curves_refuse_a_single_point_or_nan():
    rows = [("tt", 0, 0.2, 2.6), ("tt", 0, 0.5, 3.4), ("tt", 1, 0.2, 3.1)]
    with pytest.raises(ValueError, match="band 1 has 1 points"):
        plots.tuning_curves(rows, bands=2)
    with pytest.raises(ValueError, match="not finite"):
        plots.tuning_curves(rows + [("tt", 1, 0.5, float("nan"))], bands=2)


def test_read_tuning_fails_on_garbled_missing_or_headless_files(tmp_path):
    with pytest.raises(SimulationError, match="line 3"):
        plots.read_tuning(CASES / "tuning_garbled.csv")
    with pytest.raises(SimulationError, match="not written"):
        plots.read_tuning(tmp_path / "tuning.csv")
    headless = tmp_path / "headless.csv"
    headless.write_text("tt,0,0.2,2.6\n")
    with pytest.raises(SimulationError, match="header"):
        plots.read_tuning(headless)
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(plots.TUNING_COLUMNS) + "\n")
    with pytest.raises(SimulationError, match="no rows"):
        plots.read_tuning(empty)


def test_draw_tuning_needs_every_corner(tmp_path):
    rows = ["corner,band,vctrl_v,freq_ghz"]
    rows += [f"{corner},{band},{vctrl},{3 + 0.1 * band + vctrl}" for corner in plots.TUNING_CORNERS[:-1]
             for band in range(16) for vctrl in (0.2, 0.5)]
    (tmp_path / "tuning.csv").write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match=plots.TUNING_CORNERS[-1]):
        plots.draw_tuning(tmp_path)


# EDGE ERRORS

def square(time, edges, width=1e-9):
    corners = np.column_stack([edges - 5 * PS, edges + 5 * PS, edges + width - 5 * PS, edges + width + 5 * PS])
    levels = np.tile([0, VDD, VDD, 0], len(edges))
    return np.interp(time, corners.ravel(), levels, left=0, right=0)


def loop_table(ref_edges, fb_edges):
    time = np.arange(0, 50e-9, 1 * PS)
    return {"time": time, "v(ref)": square(time, ref_edges), "v(fb)": square(time, fb_edges)}


def test_cycle_errors_read_lag_and_lead_with_their_sign():
    ref = 2e-9 + 4e-9 * np.arange(10)
    late = np.array([30, 20, 10, 5, 0, -5, 0, 2, 1, 0]) * PS
    edges, errors = plots.cycle_errors(loop_table(ref, ref + late), VDD)
    assert np.allclose(edges, ref, atol=0.01 * PS)
    assert np.allclose(errors, late, atol=0.01 * PS)
    edges, errors = plots.cycle_errors(loop_table(ref, ref - late), VDD)
    assert np.allclose(errors, -late, atol=0.01 * PS)


def test_cycle_errors_fail_without_feedback_or_a_column():
    ref = 2e-9 + 4e-9 * np.arange(10)
    table = loop_table(ref, ref)
    flat = dict(table, **{"v(fb)": np.zeros_like(table["time"])})
    with pytest.raises(SimulationError, match="0 feedback"):
        plots.cycle_errors(flat, VDD)
    del table["v(fb)"]
    with pytest.raises(SimulationError, match="no column"):
        plots.cycle_errors(table, VDD)


def test_phase_noise_table_reads_by_name():
    offset, curves = plots.read_phase_noise(CASES / "phase_noise_small.txt")
    assert offset.tolist() == [1e4, 1e6, 1e8]
    assert curves["total"][1] == -103.0 and curves["legs"][2] == -140.0
    assert set(curves) == {"total", "ring", "legs"}


def test_phase_noise_table_garbled_or_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        plots.read_phase_noise(CASES / "phase_noise_garbled.txt")
    with pytest.raises(SimulationError):
        plots.read_phase_noise(tmp_path / "phase_noise.txt")
    (tmp_path / "swapped.txt").write_text("# total offset_hz\n-100 1e6\n")
    with pytest.raises(SimulationError):
        plots.read_phase_noise(tmp_path / "swapped.txt")
