from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from komring import bands, ldo, mismatch
from komring.spice import CORNERS, ROOT, SimulationError, cells_text, existing_cells

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parent / "cases"
STEP = 0.25 * PS


def trapezoid(time, rise, fall, height, ramp):
    """height between the half-height points rise and fall, with linear ramps of the given length."""
    up = np.clip((time - rise) / ramp + 0.5, 0, 1)
    down = np.clip((fall - time) / ramp + 0.5, 0, 1)
    return height * np.minimum(up, down)


def pump_table(up_current=26e-6, down_current=26e-6, up_delay=24 * PS, down_delay=24 * PS, reset=40 * PS,
               idle=0.0, ringing=0.0, fb_arrival=0.0):
    """Three detector cycles as the pump decks run them: up from the reference edge and dn from the
    feedback edge, both cleared a fixed time after the later edge. Every corner lies on the sample grid."""
    time = np.arange(0, mismatch.STOP + STEP / 2, STEP)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    current = np.full_like(time, idle)
    for index, shift in enumerate((0.0, mismatch.LATE, -mismatch.LATE)):
        ref_edge = mismatch.FIRST_EDGE + index * mismatch.CYCLE + 10 * PS
        fb_edge = ref_edge + shift + fb_arrival
        clear = max(ref_edge, fb_edge) + reset
        ref += trapezoid(time, ref_edge, ref_edge + 400 * PS, VDD, 20 * PS)
        fb += trapezoid(time, fb_edge, fb_edge + 400 * PS, VDD, 20 * PS)
        up += trapezoid(time, ref_edge + up_delay, clear, VDD, 2 * PS)
        dn += trapezoid(time, fb_edge + down_delay, clear, VDD, 2 * PS)
        current += trapezoid(time, ref_edge + up_delay, clear, up_current, 2 * PS)
        current -= trapezoid(time, fb_edge + down_delay, clear, down_current, 2 * PS)
    current += ringing * (-1.0) ** np.arange(time.size)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "i(vctrl)": current}


# HELD OFFSET

def test_ten_percent_more_up_current_is_held_by_a_lead_of_a_tenth_of_the_on_time():
    cycles = mismatch.read_cycles(pump_table(up_current=1.1 * 26e-6, down_current=26e-6), VDD)
    on = 40 * PS - 24 * PS
    assert cycles.up_on == pytest.approx(on, abs=0.01 * PS)
    assert cycles.charge == pytest.approx(0.1 * 26e-6 * on, rel=1e-3)
    assert cycles.offset == pytest.approx(-0.1 * on, rel=1e-3)


def test_ten_percent_more_down_current_is_held_by_a_lag():
    cycles = mismatch.read_cycles(pump_table(up_current=26e-6, down_current=1.1 * 26e-6), VDD)
    assert cycles.offset == pytest.approx(0.1 * 16 * PS, rel=1e-3)


def test_pump_currents_read_from_the_late_and_early_cycles():
    cycles = mismatch.read_cycles(pump_table(up_current=20e-6, down_current=30e-6), VDD)
    assert cycles.up_current == pytest.approx(20e-6, rel=1e-3)
    assert cycles.down_current == pytest.approx(30e-6, rel=1e-3)


def test_held_offset_divides_by_the_current_of_the_side_that_corrects():
    assert mismatch.held_offset(1e-15, 20e-6, 25e-6) == pytest.approx(-40 * PS)
    assert mismatch.held_offset(-1e-15, 20e-6, 25e-6) == pytest.approx(50 * PS)
    assert mismatch.held_offset(1e-15, 25e-6, 20e-6) == pytest.approx(-50 * PS)
    assert mismatch.held_offset(0.0, 25e-6, 20e-6) == 0


@pytest.mark.parametrize("arguments", [(1e-15, 0.0, 20e-6), (1e-15, 20e-6, -1e-6), (None, 1e-6, 1e-6),
                                       ("garbled", 1e-6, 1e-6), (float("nan"), 1e-6, 1e-6)])
def test_held_offset_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        mismatch.held_offset(*arguments)


# DETECTOR TIMING AND IDLE CURRENT

def test_detector_skew_has_the_sign_of_the_slower_path():
    slow_up = mismatch.read_cycles(pump_table(up_delay=27 * PS, down_delay=24 * PS), VDD)
    assert slow_up.skew == pytest.approx(3 * PS, abs=0.01 * PS)
    assert slow_up.up_delay == pytest.approx(27 * PS, abs=0.01 * PS)
    assert slow_up.down_on == pytest.approx(16 * PS, abs=0.01 * PS)
    slow_down = mismatch.read_cycles(pump_table(up_delay=24 * PS, down_delay=27 * PS), VDD)
    assert slow_down.skew == pytest.approx(-3 * PS, abs=0.01 * PS)
    # the slower half is on for less time, so the faster half wins the charge
    assert slow_up.charge < 0 < slow_down.charge


def test_each_path_is_timed_from_its_own_input():
    cycles = mismatch.read_cycles(pump_table(fb_arrival=2 * PS), VDD)
    assert cycles.up_delay == pytest.approx(24 * PS, abs=0.01 * PS)
    assert cycles.down_delay == pytest.approx(24 * PS, abs=0.01 * PS)
    assert cycles.skew == pytest.approx(0, abs=0.01 * PS)


def test_idle_current_counts_over_the_whole_reference_period():
    cycles = mismatch.read_cycles(pump_table(idle=1e-9), VDD)
    assert cycles.idle == pytest.approx(1e-9)
    assert cycles.charge == pytest.approx(1e-9 * 4e-9, rel=1e-3)


def test_trap_ringing_cancels_over_whole_steps():
    clean = mismatch.read_cycles(pump_table(up_current=28e-6), VDD)
    ringing = mismatch.read_cycles(pump_table(up_current=28e-6, ringing=0.3e-6), VDD)
    assert ringing.charge == pytest.approx(clean.charge, abs=1e-20)


def test_window_charge_ignores_ringing_between_samples():
    time = np.arange(0, 2e-9, 1e-12)
    ringing = 1e-6 * (-1.0) ** np.arange(time.size)
    assert abs(mismatch.window_charge(time, ringing, 0.5005e-9, 1.5015e-9)) < 1e-22


def test_window_charge_of_a_constant_current():
    time = np.arange(0, 2e-9 + 1e-13, 1e-12)
    assert mismatch.window_charge(time, np.full_like(time, 2e-6), 0.5e-9, 1.5e-9) == pytest.approx(2e-15)


# BROKEN RUNS

def test_run_that_stopped_early_fails():
    table = {name: values[: values.size // 2] for name, values in pump_table().items()}
    with pytest.raises(SimulationError):
        mismatch.read_cycles(table, VDD)


def test_missing_column_fails():
    table = pump_table()
    del table["v(dn)"]
    with pytest.raises(SimulationError):
        mismatch.read_cycles(table, VDD)


def test_detector_that_never_fires_fails():
    table = pump_table()
    table["v(up)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        mismatch.read_cycles(table, VDD)


def test_not_a_number_in_the_current_fails():
    table = pump_table()
    table["i(vctrl)"][100] = np.nan
    with pytest.raises(ValueError):
        mismatch.read_cycles(table, VDD)


def test_window_outside_the_run_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        mismatch.window_charge(time, np.zeros_like(time), 0.5e-9, 1.5e-9)


# LEGS

def test_leg_figures_read_from_printed_output():
    found = mismatch.leg_currents((CASES / "mismatch_legs_output.txt").read_text())
    assert found["foot_band7"] == pytest.approx(5.896138e-4)
    assert found["foot_band8"] == pytest.approx(6.228901e-4)
    assert found["nr_level"] == pytest.approx(0.3138739)
    assert found["vref_level"] == pytest.approx(0.3509874)


def test_garbled_leg_output_fails():
    with pytest.raises(SimulationError):
        mismatch.leg_currents((CASES / "mismatch_legs_garbled.txt").read_text())


def test_leg_output_without_vref_fails():
    text = (CASES / "mismatch_legs_output.txt").read_text().replace("vref_level = 3.509874e-01\n", "")
    with pytest.raises(SimulationError):
        mismatch.leg_currents(text)


def test_foot_source_on_a_stray_net_fails():
    text = (CASES / "mismatch_legs_output.txt").read_text().replace("foot_band8 = 6.228901e-04",
                                                                       "foot_band8 = 2.1e-12")
    with pytest.raises(SimulationError):
        mismatch.leg_currents(text)


def foot_table(levels=(0.42, 0.40), period=250 * PS, stop=8.5e-9):
    time = np.arange(0, stop, STEP)
    phase = (time / period) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    table = {"time": time}
    for band, level in zip((7, 8), levels):
        table[f"v(clk{band})"] = clock
        table[f"v(xvco{band}.foot)"] = level + 0.02 * np.sin(2 * np.pi * time / period)
    return table


def test_running_foot_is_the_mean_over_whole_periods_of_its_own_ring():
    table = foot_table()
    assert mismatch.running_foot(table, VDD, 7) == pytest.approx(0.42, abs=2e-5)
    assert mismatch.running_foot(table, VDD, 8) == pytest.approx(0.40, abs=2e-5)


def test_stopped_ring_fails():
    table = foot_table()
    table["v(clk8)"] = np.zeros_like(table["time"])
    with pytest.raises(SimulationError):
        mismatch.running_foot(table, VDD, 8)


# STATISTICS

def test_spread_of_known_values():
    mean, sigma = mismatch.spread("values", [1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))


@pytest.mark.parametrize("samples", [[1.0], [], None, [1.0, np.inf]])
def test_spread_needs_two_finite_values(samples):
    with pytest.raises(ValueError):
        mismatch.spread("values", samples)


def test_iu_r_over_vdd():
    cycles = SimpleNamespace(up_current=24e-6, down_current=28e-6)
    assert mismatch.iu_r_over_vdd(cycles, 7, 8e3, 0.7) == pytest.approx(3.25e-6 * 8e3 / 0.7)


def test_mismatch_figures_compare_steps_with_the_nominal_step():
    result = mismatch.Mismatch(3, np.array([-2e-12, 0.0, 2e-12]), 1e-12, np.array([0.036, 0.04, 0.044]), 0.04,
                               np.array([30e-6, 40e-6, 50e-6]), 40e-6, np.array([300e-6, 400e-6, 500e-6]), 400e-6,
                               (0.42, 0.41), 0.0)
    figures = result.figures()
    assert figures["offset_shift_ps"] == pytest.approx(-1)
    assert figures["offset_3sigma_ps"] == pytest.approx(6)
    assert figures["iu_r_over_vdd_sigma_pct"] == pytest.approx(10)
    assert figures["band_step_ratio_mean"] == pytest.approx(1)
    assert figures["band_step_3sigma_high"] == pytest.approx(1.75)
    assert figures["band_step_3sigma_low"] == pytest.approx(0.25)
    # every leg scaled alike, as by the bias's nr, leaves the scaled step at its nominal
    assert figures["band_step_scaled_3sigma_high"] == pytest.approx(1)
    assert figures["band7_current_sigma_pct"] == pytest.approx(25)


# STATIC PHASE ERROR

def test_static_phase_error_takes_the_side_away_from_zero():
    assert mismatch.static_phase_error(10 * PS, 1 * PS, 2 * PS) == pytest.approx(17 * PS)
    assert mismatch.static_phase_error(-10 * PS, -1 * PS, 2 * PS) == pytest.approx(17 * PS)
    assert mismatch.static_phase_error(-10 * PS, 4 * PS, 3 * PS) == pytest.approx(15 * PS)
    assert mismatch.static_phase_error(1 * PS, 0.0, 5 * PS) == pytest.approx(16 * PS)


@pytest.mark.parametrize("arguments", [(1e-12, 0.0, -1e-12), (None, 0.0, 1e-12), (1e-12, "x", 1e-12),
                                       (1e-12, 0.0, float("nan"))])
def test_static_phase_error_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        mismatch.static_phase_error(*arguments)


# DECKS

def test_deck_sets_seed_and_parameters(tmp_path):
    netlist, setting = pump_files(tmp_path)
    text = mismatch.deck(setting, "mismatch_pump", netlist, seed=17, code=3, vctrl_level=0.3, mismatch=1)
    assert text.index(".option seed=17") < text.index(f".include {setting.header}")
    assert ".param code=3 vctrl_level=0.3 late=50p" in text
    with pytest.raises(SimulationError):
        mismatch.deck(setting, "mismatch_pump", netlist, cod=3)


def test_every_deck_follows_the_circuits_ports(tmp_path):
    netlist, setting = pump_files(tmp_path)
    for name in ("net_charge", "mismatch_pump", "mismatch_legs", "mismatch_foot"):
        mismatch.deck(setting, name, netlist)


def test_every_bench_follows_the_ports_of_the_blocks_and_the_macro():
    netlist = cells_text(existing_cells()) + (ROOT / "circuits/komring.sp").read_text()
    # variants that the benches write from the netlist: the regulator's and the vco with its foot out
    netlist += ldo.variant_text(netlist) + bands.foot_variant(netlist)
    decks = sorted((ROOT / "benches").glob("*.sp"))
    for path in decks:
        # a deck's own subcircuits count as blocks too
        mismatch.check_instances(path.stem, path.read_text(), netlist + path.read_text())
    assert sum(" vcobuf\n" in path.read_text() for path in decks) >= 6
    # the buffer and the macro as they were before clk_en
    with pytest.raises(SimulationError):
        mismatch.check_instances("test", "Xbuf vdd 0 tap clk div vcobuf\n", netlist)
    old_macro = ("xdut vdd vddr 0 bias_en byp vco_en pump_en rstb ref hold_lo hold_mid hold_hi\n"
                 "+ b0 b1 b2 b3 d0 d1 d2 d3 m0 m1 m2 m3 clkout fb vctrl komring\n")
    with pytest.raises(SimulationError):
        mismatch.check_instances("test", old_macro, netlist)


def test_bringup_models_have_the_ports_of_the_circuits():
    circuits = mismatch.subckt_ports(cells_text(existing_cells()))
    for path in sorted((ROOT / "benches/bringup").glob("*.sp")):
        found = mismatch.subckt_ports(path.read_text())
        assert found == {path.stem: circuits[path.stem]}, path.name


def test_deck_with_an_old_port_list_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss en nb pb nr\n.ends bias\n")
    with pytest.raises(SimulationError):
        mismatch.check_instances("test", "Xbias vdd 0 vdd 0 nb pb nr bias\n", netlist.read_text())
    assert (ROOT / "benches/mismatch_pump.sp").exists()


def pump_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text(existing_cells()))
    return netlist, SimpleNamespace(header=tmp_path / "header.spice")


class FailingClock:
    """Fails the first run, as a seed whose operating point source stepping misses."""

    def __init__(self, failures):
        self.failures = failures
        self.decks = []

    def run(self, name, text, folder):
        self.decks.append(text)
        if len(self.decks) <= self.failures:
            raise SimulationError("source stepping failed")
        return "done"


def test_operating_point_falls_back_to_gmin_stepping_once(tmp_path):
    netlist, setting = pump_files(tmp_path)
    clock = FailingClock(1)
    assert mismatch.run_deck(setting, clock, "pump", tmp_path, "mismatch_pump", netlist, 4) == "done"
    assert ".param source_stepping=1" in clock.decks[0]
    assert ".param source_stepping=0" in clock.decks[1]
    with pytest.raises(SimulationError):
        mismatch.run_deck(setting, FailingClock(3), "pump", tmp_path, "mismatch_pump", netlist, 4)


def test_a_nodeset_run_comes_first_then_source_and_gmin_stepping(tmp_path):
    netlist, setting = pump_files(tmp_path)
    nodeset = tmp_path / "nodeset.inc"
    clock = FailingClock(2)
    assert mismatch.run_deck(setting, clock, "pump", tmp_path, "mismatch_pump", netlist, 4, nodeset) == "done"
    assert f".include {nodeset}" in clock.decks[0] and ".param source_stepping=0" in clock.decks[0]
    assert f".include {nodeset}" not in clock.decks[1] and ".param source_stepping=1" in clock.decks[1]
    assert f".include {nodeset}" not in clock.decks[2] and ".param source_stepping=0" in clock.decks[2]
    with pytest.raises(SimulationError):
        mismatch.run_deck(setting, FailingClock(4), "pump", tmp_path, "mismatch_pump", netlist, 4, nodeset)


def test_source_stepping_first_then_the_nodeset(tmp_path):
    netlist, setting = pump_files(tmp_path)
    nodeset = tmp_path / "nodeset.inc"
    clock = FailingClock(1)
    order = ("source", "nodeset", "gmin")
    assert mismatch.run_deck(setting, clock, "pump", tmp_path, "mismatch_pump", netlist, 4, nodeset, order) == "done"
    assert f".include {nodeset}" not in clock.decks[0] and ".param source_stepping=1" in clock.decks[0]
    assert f".include {nodeset}" in clock.decks[1] and ".param source_stepping=0" in clock.decks[1]
    assert (tmp_path / "solved_by").read_text() == "nodeset\n"


def test_each_attempt_is_clocked_under_its_own_name(tmp_path):
    netlist, setting = pump_files(tmp_path)
    names = []

    class NamingClock(FailingClock):
        def run(self, name, text, folder):
            names.append(name)
            return super().run(name, text, folder)

    mismatch.run_deck(setting, NamingClock(1), "pump", tmp_path, "mismatch_pump", netlist, 4, tmp_path / "n.inc")
    assert names == ["pump_nodeset", "pump_source"]


def test_the_last_attempt_drops_the_detector_initial_condition(tmp_path):
    netlist, setting = pump_files(tmp_path)
    clock = FailingClock(2)
    assert mismatch.run_deck(setting, clock, "pump", tmp_path, "mismatch_pump", netlist, 4) == "done"
    assert ".ic v(xpfd.qup)=0" in clock.decks[1]
    assert ".ic " not in clock.decks[2] and ".param source_stepping=0" in clock.decks[2]
    assert (tmp_path / "solved_by").read_text() == "free\n"


def test_a_deck_without_one_initial_condition_line_cannot_run_free(tmp_path):
    netlist, setting = pump_files(tmp_path)
    assert ".ic " not in mismatch.deck(setting, "net_charge", netlist, free=True)
    with pytest.raises(SimulationError):
        mismatch.deck(setting, "mismatch_legs", netlist, free=True)


@pytest.mark.parametrize("node", ["v(up)", "v(dn)"])
def test_a_pump_run_whose_detector_starts_set_fails(node):
    table = pump_table()
    table[node] = table[node].copy()
    table[node][0] = 0.6 * VDD
    with pytest.raises(SimulationError):
        mismatch.read_cycles(table, VDD)


@pytest.mark.parametrize("order", [(), ("nodeset",), ("source", "newton")])
def test_an_order_with_no_usable_attempt_fails(tmp_path, order):
    setting = SimpleNamespace(header=tmp_path / "header.spice")
    with pytest.raises(ValueError):
        mismatch.run_deck(setting, FailingClock(0), "pump", tmp_path, "mismatch_pump", tmp_path / "cells.spice", 4,
                          None, order)


def test_solved_counts_over_the_seeds(tmp_path):
    for seed, label in enumerate(["source", "nodeset", "source"], start=1):
        folder = tmp_path / "mismatch" / f"pump_seed{seed:02d}"
        folder.mkdir(parents=True)
        (folder / "solved_by").write_text(label + "\n")
    assert mismatch.solved_counts(tmp_path, 3) == {"pump_seeds_by_nodeset": 1, "pump_seeds_by_source": 2,
                                                   "pump_seeds_by_gmin": 0, "pump_seeds_by_free": 0}
    with pytest.raises(SimulationError):
        mismatch.solved_counts(tmp_path, 4)
    (tmp_path / "mismatch" / "pump_seed02" / "solved_by").write_text("garbled\n")
    with pytest.raises(SimulationError):
        mismatch.solved_counts(tmp_path, 3)


def test_pump_runs_start_from_the_nodeset_and_gmin_stepping_only_below_freezing(tmp_path):
    assert mismatch.pump_order(CORNERS["ff_cold"]) == ("nodeset", "gmin", "source", "free")
    assert mismatch.pump_order(CORNERS["tt"]) == ("source", "nodeset", "gmin", "free")
    assert mismatch.pump_order(CORNERS["ss_hot"]) == ("source", "nodeset", "gmin", "free")

    # the nominal run has no nodeset, so at ff_cold it starts with gmin stepping
    netlist, setting = pump_files(tmp_path)
    clock = FailingClock(0)
    mismatch.run_deck(setting, clock, "pump", tmp_path, "mismatch_pump", netlist, None, None,
                      mismatch.pump_order(CORNERS["ff_cold"]))
    plain = mismatch.deck(setting, "mismatch_pump", netlist)
    assert ".param source_stepping=0" in clock.decks[0]
    assert clock.decks[0].count(".include ") == plain.count(".include ")


class LegsClock:
    """Prints a legs run's figures and keeps each deck."""

    def __init__(self):
        self.decks = []

    def run(self, name, text, folder):
        self.decks.append(text)
        return "foot_band7 = 2.5e-3\nnr_level = 0.31\nvref_level = 0.35\nvctrl_leakage = 1e-13\nfoot_band8 = 2.6e-3\n"


@pytest.mark.parametrize("corner, drawn, warm", [("ff_cold", True, True), ("ff_cold", False, False),
                                                 ("tt", True, False)])
def test_drawn_legs_below_freezing_sweep_down_from_warm(tmp_path, corner, drawn, warm):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text(existing_cells()))
    setting = SimpleNamespace(header=tmp_path / "header.spice", folder=tmp_path, corner=CORNERS[corner])
    clock = LegsClock()
    found = mismatch.legs_run(setting, clock, "legs", netlist, 3, 0.36, (0.4, 0.4), drawn)
    assert found["foot_band8"] - found["foot_band7"] == pytest.approx(1e-4)
    swept = ".param warm_start=27 temp_stop=-40 temp_step=-67" in clock.decks[0]
    assert swept == warm
    assert warm or ".param warm_start=0 " in clock.decks[0]


def test_mismatch_figures_without_legs_hold_no_band_step():
    result = mismatch.Mismatch(3, np.array([-2e-12, 0.0, 2e-12]), 1e-12, np.array([0.036, 0.04, 0.044]), 0.04,
                               None, None, None, None, None, None)
    figures = result.figures()
    assert figures["offset_shift_ps"] == pytest.approx(-1.0)
    assert figures["offset_3sigma_ps"] == pytest.approx(6.0)
    assert not any(name.startswith("band") for name in figures)


def test_operating_point_gives_each_circuit_node_as_a_nodeset():
    text = mismatch.operating_point(ROOT / "tests/cases/operating_point_ascii.txt")
    assert text.splitlines() == [".nodeset v(vdd)=0.735", ".nodeset v(xbias.pb)=0.4125",
                                 ".nodeset v(n.xbias.nbm_n1#di)=0.1", ".nodeset v(vctrl)=0.367"]


def test_operating_point_cut_short_fails():
    with pytest.raises(SimulationError):
        mismatch.operating_point(ROOT / "tests/cases/operating_point_garbled.txt")


def test_operating_point_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        mismatch.operating_point(tmp_path / "operating_point.raw")


def test_nodeset_file_goes_ahead_of_the_control_section(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits/bias.sp").read_text() + (ROOT / "circuits/pfd.sp").read_text()
                       + (ROOT / "circuits/cp.sp").read_text() + (ROOT / "circuits/lpf.sp").read_text())
    setting = SimpleNamespace(header=tmp_path / "header.spice")
    text = mismatch.deck(setting, "mismatch_pump", netlist, seed=3, nodeset=tmp_path / "nodeset.inc")
    include = text.index(f".include {tmp_path / 'nodeset.inc'}")
    assert text.index(".ic ") < include < text.index(".control")
    assert ".option seed=3" in text


def test_pump_seed_13_starts_at_ff_cold(tmp_path):
    # this seed stopped an earlier loop bench at ff_cold with "timestep too small" at xbias.enb
    from komring.harness import Clock, simulated_netlist
    from komring.spice import Setting

    setting = Setting.local("ff_cold", 1, tmp_path)
    clock = Clock()
    order = mismatch.pump_order(setting.corner)
    mismatch.pump_run(setting, clock, "pump_nominal", simulated_netlist(setting), None, 5, 0.3617, False,
                      keep_op=True, order=order)
    nodeset = mismatch.keep_operating_point(setting.folder / "mismatch" / "pump_nominal")
    cycles, iu = mismatch.pump_run(setting, clock, "pump_seed13", setting.netlist, 13, 5, 0.3617, True, nodeset,
                                   order=order)
    assert np.isfinite(cycles.offset) and abs(cycles.offset) < 50e-12
    assert 0.03 < iu < 0.05
