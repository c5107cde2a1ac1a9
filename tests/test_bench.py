import numpy as np
import pytest

from komring import harness as bench, loop, osc
from komring.spice import ROOT, Setting, SimulationError, values

VDD = 0.7


def square(time, edges, width):
    """A 0 to VDD clock that rises at each edge with 5 ps ramps and stays high for width."""
    corners = np.column_stack([edges - 2.5e-12, edges + 2.5e-12, edges + width - 2.5e-12, edges + width + 2.5e-12])
    levels = np.tile([0, VDD, VDD, 0], len(edges))
    return np.interp(time, corners.ravel(), levels, left=0, right=0)


def loop_table(fb_offset, out_period=250e-12, stretch=0.0, power=1e-3):
    time = np.arange(0, 50 * bench.T_REF, 1e-12)
    ref = 1e-9 + bench.T_REF * np.arange(49)
    fb = ref + fb_offset
    out = np.arange(1e-9, time[-1] - 1e-9, out_period)
    out[len(out) * 2 // 3:] += stretch
    return {
        "time": time,
        "v(ref)": square(time, ref, 2e-9),
        "v(fb)": square(time, fb, 1e-9),
        "v(clkout)": square(time, out, out_period / 2),
        "v(vddr)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, -power / VDD / 2),
        "i(vddr)": np.full_like(time, -power / VDD / 2),
    }


def test_loop_figures_read_lag_with_its_sign():
    figures = loop.loop_figures(loop_table(20e-12), VDD, 16, 48)
    assert figures["mean_edge_error_ps"] == pytest.approx(20, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(20, abs=0.05)
    assert figures["drift_ps"] == pytest.approx(0, abs=0.05)
    figures = loop.loop_figures(loop_table(-20e-12), VDD, 16, 48)
    assert figures["mean_edge_error_ps"] == pytest.approx(-20, abs=0.05)


def test_loop_figures_power_and_frequency():
    figures = loop.loop_figures(loop_table(0, power=2e-3), VDD, 16, 48)
    assert figures["power_mw"] == pytest.approx(2.0, rel=1e-6)
    assert figures["fout_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["supply_jitter_pp_ps"] == pytest.approx(0, abs=0.01)


def test_loop_figures_see_one_stretched_period():
    figures = loop.loop_figures(loop_table(0, stretch=3e-12), VDD, 16, 48)
    assert figures["supply_jitter_pp_ps"] == pytest.approx(3, abs=0.05)


def test_loop_figures_need_enough_reference_edges():
    table = loop_table(0)
    table["v(ref)"] = np.zeros_like(table["time"])
    with pytest.raises(SimulationError):
        loop.loop_figures(table, VDD, 16, 48)


def test_lock_estimate_finds_the_target_on_a_curve():
    xs = [0.259, 0.35, 0.441]
    ys = [3.5e9 + 3e9 * (x - 0.2) - 1e9 * (x - 0.2) ** 2 for x in xs]
    estimate = loop.lock_estimate(xs, ys, VDD)
    assert 3.5e9 + 3e9 * (estimate - 0.2) - 1e9 * (estimate - 0.2) ** 2 == pytest.approx(bench.F_TARGET, rel=1e-9)
    assert 0.2 < estimate < 0.5


def test_parabola_slope_of_a_known_curve():
    # y = 2 + 3 x - 5 x^2 has slope 3 - 10 x: 1.5 at x = 0.15, and -1.5 at x = 0.45
    xs = [0.1, 0.3, 0.5]
    ys = [2 + 3 * x - 5 * x * x for x in xs]
    assert loop.parabola_slope(xs, ys, 0.15) == pytest.approx(1.5, rel=1e-9)
    assert loop.parabola_slope(xs, ys, 0.45) == pytest.approx(-1.5, rel=1e-9)


def edges_table(drop=None):
    time = np.arange(0, 40e-9, 1e-12)
    tap_edges = np.arange(4e-9, 38e-9, 250e-12)
    div_edges = np.delete(tap_edges, drop) + 20e-12 if drop is not None else tap_edges + 20e-12
    q_edges = tap_edges[::2] + 40e-12
    tap = 0.25 + (VDD - 0.25) * square(time, tap_edges, 125e-12) / VDD
    return {"time": time, "v(tap_t)": tap, "v(div_t)": square(time, div_edges, 125e-12),
            "v(q_t)": square(time, q_edges, 250e-12)}


def test_missing_edges_counts_a_dropped_divider_edge():
    assert osc.missing_edges(edges_table(), "t", VDD) == 0
    assert osc.missing_edges(edges_table(drop=40), "t", VDD) == 1


def test_frequency_of_a_known_clock():
    time = np.arange(0, 30e-9, 1e-12)
    table = {"time": time, "v(clk_a)": square(time, np.arange(0.5e-9, 29e-9, 200e-12), 100e-12)}
    assert bench.frequency(table, "a", VDD, 2e-9, 22e-9) == pytest.approx(5e9, rel=1e-6)
    with pytest.raises(SimulationError):
        bench.frequency(table, "a", VDD, 2e-9, 2.5e-9)


def test_read_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises((SimulationError, ValueError)):
        bench.read_table(garbled)
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = bench.read_table(good)
    assert table["v(a)"].tolist() == [1, 2]


def test_values_reads_name_number_lines_only():
    found = values("fmin_ghz = 2.5\nnoise line\nkv = -1.5e9\nbad = 1 2\n")
    assert found == {"fmin_ghz": 2.5, "kv": -1.5e9}


def test_fixed_deck_sets_each_parameter_once(tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    deck = bench.fixed_deck(setting, "loop", band=11, code=3, m=10, vstart=0.3421, ref_delay=22.5e-9)
    assert ".param band=11 code=3 m=10" in deck
    assert ".param vstart=0.3421" in deck
    assert ".param ref_delay=2.25e-08" in deck
    assert ".param mismatch=0" in deck
    assert "$HEADER" not in deck and "$NETLIST" not in deck and "$TOP" not in deck


def test_oscillator_deck_holds_nr_and_vref_only_when_asked(tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    points = [bench.Point("a", 4, 0.35), bench.Point("b", 11, 0.2)]
    supply = (0.6047, 0.4301, 0.3030)
    held = bench.oscillator_deck(setting, points, 10e-9, 2.9e-12, (0.315806, 0.350912), supply,
                                 nr_held=True).splitlines()
    assert "Vnr nr 0 0.315806" in held
    assert "Vvref vref 0 0.350912" in held
    assert "Vnb nb 0 0.303000" in held
    assert not any(line.startswith(("xbias", ".ic v(nr)")) for line in held)
    assert sum(line.startswith("xvco_") and " nr vref " in line for line in held) == 2
    shared = bench.oscillator_deck(setting, points, 10e-9, 2.9e-12, (0.315806, 0.350912), supply).splitlines()
    assert "xbias vdd 0 bias_en byp nb pb nr vref bias" in shared
    assert ".ic v(nr)=0.315806 v(vref)=0.350912" in shared
    assert not any(line.startswith(("Vnr", "Vvref")) for line in shared)


def test_fixed_deck_refuses_a_parameter_it_does_not_have(tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    with pytest.raises(SimulationError):
        bench.fixed_deck(setting, "loop", bnad=11)


def test_model_error_is_the_largest_gap_over_the_transistor_peak():
    transistor = -150e-12 * np.exp(-np.arange(32) / 8.0)
    modelled = transistor.copy()
    modelled[5] += 15e-12
    assert loop.model_error_pct(transistor, modelled) == pytest.approx(10.0, rel=1e-9)
    assert loop.model_error_pct(transistor, 2 * transistor) == pytest.approx(100.0, rel=1e-9)
    # the transistor run is the reference: swapping the two changes the scale
    assert loop.model_error_pct(2 * transistor, transistor) == pytest.approx(50.0, rel=1e-9)


def test_model_error_refuses_short_or_flat_runs():
    with pytest.raises(ValueError):
        loop.model_error_pct(np.ones(4), np.ones(4))
    with pytest.raises(ValueError):
        loop.model_error_pct(np.zeros(20), np.ones(20))


def test_oscillator_deck_drives_en_as_the_loop_deck_when_asked(tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    points = [bench.Point("a", 4, 0.35)]
    supply = (0.6047, 0.4301, 0.3030)
    as_loop = bench.oscillator_deck(setting, points, 10e-9, 2.9e-12, (0.315806, 0.35), supply,
                                    loop_enable=True).splitlines()
    assert "Ren en_src en 1k" in as_loop
    assert not any(line.startswith("Cw_en ") for line in as_loop)
    grid = bench.oscillator_deck(setting, points, 10e-9, 2.9e-12, (0.315806, 0.35), supply).splitlines()
    assert "Ren en_src en 100" in grid
    assert "Cw_en en 0 {0.15f*wire}" in grid


def test_loop_deck_holds_vctrl_vc1_nr_and_vref_on_one_control():
    deck = (ROOT / "benches/loop.sp").read_text().splitlines()
    switches = [line.split() for line in deck if line.startswith("Sstart")]
    assert sorted(words[1] for words in switches) == ["vctrl", "xdut.nr", "xdut.vc1", "xdut.vref", "xdut.xldo.vref"]
    assert {(words[3], words[4], words[5]) for words in switches} == {("start_hold", "0", "bench_switch")}
    assert "Vnr_start nr_level 0 {nr_start}" in deck
    assert "Vvref_start vref_level 0 {vref_start}" in deck
    start = next(index for index, line in enumerate(deck) if line.startswith(".ic "))
    stop = next(index for index in range(start + 1, len(deck)) if not deck[index].startswith("+"))
    initial = " ".join(deck[start:stop])
    assert "v(xdut.nr)={nr_start}" in initial and "v(xdut.vref)={vref_start}" in initial
    assert any(line.startswith("wrdata") and "v(xdut.nr)" in line for line in deck)


def test_loop_run_passes_both_bias_levels(tmp_path, monkeypatch):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    decks = []

    class Clock:
        def run(self, name, deck, folder):
            decks.append(deck)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "loop.dat").write_text("time v(fb)\n0 0\n1e-9 0.7\n")

    monkeypatch.setattr(loop, "nr_level", lambda setting, clock: (0.3123, 0.3511))
    monkeypatch.setattr(loop, "ring_supply", lambda setting, clock: (0.6047, 0.4301, 0.303))
    loop.loop_run(setting, Clock(), "probe", 6, 7, 0.35, 1.0, 10e-9, 1e-12, 8.5e-9)
    assert ".param nr_start=0.3123 vref_start=0.3511" in decks[0]
    assert ".param vring_start=0.6047 ldo_ref_start=0.4301 ldo_bypass=0" in decks[0]


class Recorder:
    """Stands in for the ngspice runs of the loop bench and keeps what each was asked for."""

    def __init__(self, table=None, frequency=4e9):
        self.calls = []
        self.table = table
        self.frequency = frequency

    def loop_run(self, setting, clock, name, band, code, vstart, ref_delay, stop, step, hold_release, **options):
        self.calls.append(dict(name=name, ref_delay=ref_delay, stop=stop, step=step, hold_release=hold_release,
                               **options))
        return self.table

    def grid_frequencies(self, setting, clock, name, points, **options):
        self.calls.append(dict(name=name, **options))
        return {point.name: self.frequency for point in points}, None


def free_table(first_fb, ppm, stop):
    time = np.arange(0, stop, 1e-12)
    period = bench.N_LOOP / (bench.F_TARGET * (1 + ppm * 1e-6))
    edges = np.concatenate([[4.6e-9], first_fb + period * np.arange(int((stop - first_fb) / period) + 1)])
    return {"time": time, "v(fb)": square(time, edges[edges < stop - 1e-9], 1e-9)}


def test_free_start_holds_the_filter_and_reads_a_fast_ring(monkeypatch, tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    first_fb, release = 10.6153e-9, 10e-9
    # the coarse probe's estimate is a few ps off the edge
    estimate = first_fb - 7e-12
    recorder = Recorder(free_table(first_fb, 200, estimate + bench.RIPPLE_PERIOD + bench.T_REF))
    monkeypatch.setattr(loop, "loop_run", recorder.loop_run)
    edge, found = loop.free_start(setting, None, 6, 7, 0.35, estimate, release)
    assert edge == pytest.approx(first_fb, abs=2e-12)
    assert (found / bench.F_TARGET - 1) * 1e6 == pytest.approx(200, abs=0.5)
    call, = recorder.calls
    assert call["free_hold"] == 1
    assert call["hold_release"] == call["pump_off"] == release
    assert call["ref_delay"] > call["stop"]
    assert call["stop"] > estimate + bench.RIPPLE_PERIOD + bench.T_REF / 2
    assert call["step"] == bench.STEPS[1]


def test_free_start_refuses_a_short_run(monkeypatch, tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    recorder = Recorder(free_table(8.6e-9, 0, 20e-9))
    monkeypatch.setattr(loop, "loop_run", recorder.loop_run)
    with pytest.raises(SimulationError):
        loop.free_start(setting, None, 6, 7, 0.35, 8.6e-9, 10e-9)


def test_lock_search_holds_nr_and_drives_en_as_the_loop(monkeypatch, tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    recorder = Recorder()
    monkeypatch.setattr(loop, "grid_frequencies", recorder.grid_frequencies)
    vlock, found = loop.search_lock(setting, None, 6, 0.35, 5e9, 8.6e-9)
    assert (vlock, found) == (0.35, 4e9)
    call, = recorder.calls
    assert call["nr_held"] and call["loop_enable"]
    assert call["start"] == 8.6e-9 and call["span"] == bench.RIPPLE_PERIOD
    assert call["step"] == bench.STEPS[1]


@pytest.mark.parametrize("first_fb, release, reset", [(8.6e-9, 10e-9, 9.75e-9), (8.9e-9, 10e-9, 9.45e-9),
                                                      (10.4e-9, 10e-9, 8e-9), (12.1e-9, 10e-9, 8e-9),
                                                      (19.0e-9, 20e-9, 9.35e-9)])
def test_start_timing_puts_the_release_at_a_ripple_zero_before_the_first_edge(first_fb, release, reset):
    found_reset, found_release = loop.start_timing(first_fb)
    assert found_release == pytest.approx(release, abs=1e-18)
    assert found_reset == pytest.approx(reset, abs=1e-18)
    assert abs(10e-3 * np.sin(2 * np.pi * found_release / bench.RIPPLE_PERIOD)) < 1e-12
    # the divider counts whole ring periods, so the edge moves by the reset's move less one period at most
    assert first_fb + found_reset - loop.LOOP_RESET - 1 / bench.F_TARGET >= found_release + loop.HOLD_LEAD - 1e-18


@pytest.mark.parametrize("first_fb", [4.9e-9, 7.6e-9])
def test_start_timing_refuses_a_crossing_before_the_divider_reset(first_fb):
    with pytest.raises(SimulationError):
        loop.start_timing(first_fb)


def test_free_start_counts_from_the_moved_reset(monkeypatch, tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    first_fb, release, reset = 10.3e-9, 10e-9, 9.75e-9
    table = free_table(first_fb, -50, first_fb + bench.RIPPLE_PERIOD + bench.T_REF / 2)
    table["v(fb)"] = np.maximum(table["v(fb)"], square(table["time"], np.array([9.2e-9]), 0.2e-9))
    recorder = Recorder(table)
    monkeypatch.setattr(loop, "loop_run", recorder.loop_run)
    edge, found = loop.free_start(setting, None, 6, 7, 0.35, first_fb, release, reset)
    assert edge == pytest.approx(first_fb, abs=2e-12)
    assert (found / bench.F_TARGET - 1) * 1e6 == pytest.approx(-50, abs=0.5)
    assert recorder.calls[0]["reset"] == reset


def start_table(nr_slope=0.0):
    table = loop_table(10e-12)
    time = table["time"]
    table["v(xdut.nr)"] = 0.3 + nr_slope * time + 1e-4 * np.sin(2 * np.pi * time / bench.RIPPLE_PERIOD)
    table["v(vddr)"] = VDD + 10e-3 * np.sin(2 * np.pi * time / bench.RIPPLE_PERIOD)
    return table


def test_start_figures_of_a_known_run():
    figures = loop.start_figures(start_table(nr_slope=5.0), VDD, 1e-9, 3e-9, 10e-12)
    assert figures["settling_cycles"] == 0
    assert figures["nr_move_uv"] == pytest.approx(0.1, rel=1e-6)
    assert figures["release_ripple_mv"] == pytest.approx(10 * np.sin(2 * np.pi * 3 / 20), rel=1e-6)
    assert loop.start_figures(start_table(), VDD, 1e-9, 3e-9, 0.0)["settling_cycles"] == 49 - 4


def test_start_figures_need_nr_and_the_supply():
    for name in ("v(xdut.nr)", "v(vddr)"):
        table = start_table()
        del table[name]
        with pytest.raises(SimulationError):
            loop.start_figures(table, VDD, 1e-9, 3e-9, 10e-12)


def test_open_loop_starts_the_ring_as_the_loop_only_when_asked(monkeypatch, tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    recorder = Recorder()
    monkeypatch.setattr(loop, "grid_frequencies", recorder.grid_frequencies)
    loop.open_loop(setting, None, "plain", 6, [0.35], bench.STEPS[0])
    loop.open_loop(setting, None, "as_loop", 6, [0.35], bench.STEPS[0], 8.8e-9, as_loop=True)
    plain, as_loop = recorder.calls
    assert not plain["nr_held"] and not plain["loop_enable"] and plain["start"] == 4e-9
    assert as_loop["nr_held"] and as_loop["loop_enable"] and as_loop["start"] == 8.8e-9


def test_every_ring_on_vddr_runs_behind_its_own_regulator(tmp_path):
    setting = Setting.local("tt", 1, tmp_path, cells=[])
    points = [bench.Point("a", 4, 0.35), bench.Point("b", 4, 0.35, supply="vring_hi")]
    deck = bench.oscillator_deck(setting, points, 10e-9, 2.9e-12, (0.315806, 0.35), (0.6047, 0.4301, 0.3030))
    lines = deck.splitlines()
    assert "xldo_a vddr 0 bias_en 0 ldo_bypass nb vring_a ldo" in lines
    assert any(line.startswith("xvco_a vring_a 0 en ") for line in lines)
    assert ".ic v(vring_a)=0.604700 v(xldo_a.vref)=0.430100" in lines
    # the supply pair sits on sources beside the regulator's level, with no regulator of its own
    assert "Vring_hi vring_hi 0 PWL(0 0 300p 0.614700)" in lines
    assert any(line.startswith("xvco_b vring_hi 0 en ") for line in lines)
    assert not any(line.startswith("xldo_b") for line in lines)
