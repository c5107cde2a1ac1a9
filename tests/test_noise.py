import math

import numpy as np
import pytest

from komring import noise
from komring.footnoise import grouped, read_raw
from komring.model import loop_response
from komring.spice import SimulationError, run

OFFSET = np.array([1e5, 1e6, 1e7])
KT_27C = 1.380649e-23 * 300.15


# .NOISE READING

def test_resistors_read_back_4kt_over_r(tmp_path):
    deck = "\n".join([
        "two resistors into a held node", ".temp 27", ".options sparse",
        "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0",
        "R1 a 0 1k", "R2 a 0 4k", "Va a 0 dc 0.1", "Hsense sense 0 Va 1",
        ".control", "set num_threads=1", f"noise v(sense) vin {noise.NOISE_SWEEP} 1", "setplot noise1",
        "set filetype=ascii", "write contributions.raw all", ".endc", ".end", ""])
    run(deck, tmp_path, "resistors")
    groups = grouped(read_raw(tmp_path / "contributions.raw"), [("small", "r1"), ("large", "r2")])
    assert groups["small"][10] ** 2 == pytest.approx(4 * KT_27C / 1e3, rel=0.01)
    assert groups["large"][10] ** 2 == pytest.approx(4 * KT_27C / 4e3, rel=0.01)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "contributions.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tnoise\nValues:\n0\t1e6\tabc\n")
    with pytest.raises(SimulationError):
        read_raw(path)
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "missing.raw")


# PHASE NOISE ALGEBRA

def test_constant_sensitivity_on_white_noise():
    gamma = np.full(8, 2e12)
    white = np.full(8, 1e-22)
    total = np.tile(np.full(3, 1e-22), (8, 1))
    expected = 2e12 ** 2 * 1e-22 / (2 * math.pi * OFFSET) ** 2
    assert noise.cyclostationary_phase_psd(gamma, white, total, OFFSET) == pytest.approx(expected, rel=1e-9)


def test_sinusoidal_sensitivity_takes_half_its_peak_squared():
    phases = np.arange(64) / 64
    gamma = 3e12 * np.cos(2 * math.pi * phases)
    white = np.full(64, 1e-22)
    total = np.tile(np.full(3, 5e-22), (64, 1))
    # the slow excess meets a sensitivity of zero mean and leaves no trace
    expected = 0.5 * 3e12 ** 2 * 1e-22 / (2 * math.pi * OFFSET) ** 2
    assert noise.cyclostationary_phase_psd(gamma, white, total, OFFSET) == pytest.approx(expected, rel=1e-6)


def test_slow_noise_goes_through_the_mean():
    phases = np.arange(64) / 64
    gamma = 1e12 + 3e12 * np.cos(2 * math.pi * phases)
    white = np.zeros(64)
    total = np.tile(np.array([4e-22, 4e-23, 4e-24]), (64, 1))
    expected = 1e12 ** 2 * np.array([4e-22, 4e-23, 4e-24]) / (2 * math.pi * OFFSET) ** 2
    assert noise.cyclostationary_phase_psd(gamma, white, total, OFFSET) == pytest.approx(expected, rel=1e-6)


def test_noise_only_where_the_sensitivity_is():
    phases = np.arange(16) / 16
    gamma = np.where(phases < 0.5, 1e12, 0.0)
    quiet = np.where(phases < 0.5, 0.0, 1e-22)
    loud = np.where(phases < 0.5, 1e-22, 0.0)
    flat = np.zeros((16, 3))
    assert np.all(noise.cyclostationary_phase_psd(gamma, quiet, flat + quiet[:, None], OFFSET) == 0)
    assert np.all(noise.cyclostationary_phase_psd(gamma, loud, flat + loud[:, None], OFFSET) > 0)


def test_edge_timing_by_hand():
    time = np.linspace(0, 10e-12, 11)
    white = np.full(11, 2e-24)
    excess = np.full((2, 11, 3), 1e-22)
    variance, slow = noise.edge_timing(time, white, excess, 50e-6)
    assert variance == pytest.approx(1e-24 * 10e-12 / 50e-6 ** 2, rel=1e-9)
    assert slow == pytest.approx(np.full(3, 2 * (10e-12 * 1e-11) ** 2 / 50e-6 ** 2), rel=1e-9)
    # the current's sign does not matter, its size does
    assert noise.edge_timing(time, white, excess, -100e-6)[0] == pytest.approx(variance / 4, rel=1e-9)


def test_sampled_edges_and_gated_pump():
    assert noise.sampled_input_psd(1e-26, np.zeros(1), 250e6)[0] == pytest.approx(
        (2 * math.pi * 250e6) ** 2 * 2e-26 / 250e6, rel=1e-9)
    white, total = 1e-23, np.array([1e-23, 3e-23])
    gated = noise.pump_input_psd(white, total, 0.1, 20e-6)
    scale = (2 * math.pi / 20e-6) ** 2
    assert gated == pytest.approx(scale * np.array([0.1e-23, 0.1e-23 + 0.01 * 2e-23]), rel=1e-9)
    with pytest.raises(ValueError):
        noise.pump_input_psd(white, total, 0.0, 20e-6)


def test_vctrl_noise_through_kv():
    assert noise.vctrl_phase_psd(np.full(3, 1e-16), 3e9, OFFSET) == pytest.approx(9e18 * 1e-16 / OFFSET ** 2)


def test_loop_transfers_at_the_band_edges():
    loop = dict(icp=28e-6, kv=2.8e9, n=16, r=9.6e3, c1=21.6e-12, c2=0.745e-12, f_ref=250e6)
    bandwidth = loop_response(**loop)["bandwidth"]
    suppress, carry = noise.transfers(np.array([1e4, bandwidth, 1e8]), *loop.values())
    assert suppress[0] < 1e-4 and carry[0] == pytest.approx(256, rel=1e-3)
    assert carry[1] == pytest.approx(256 / 2, rel=0.02)
    assert carry[2] < 0.05 * 256


def test_integrated_flat_density():
    offset = np.geomspace(1e4, 1e8, 2001)
    assert noise.integrated(offset, np.full(offset.size, 1e-14)) == pytest.approx(math.sqrt(1e-14 * (1e8 - 1e4)),
                                                                                    rel=1e-4)
    with pytest.raises(ValueError):
        noise.integrated(offset[::-1], np.full(offset.size, 1e-14))


def test_log_interpolate_and_its_range():
    frequency = np.array([1e4, 1e6, 1e8])
    density = np.array([1e-10, 1e-12, 1e-14])
    assert noise.log_interpolate(frequency, density, np.array([1e5]))[0] == pytest.approx(1e-11, rel=1e-9)
    with pytest.raises(ValueError):
        noise.log_interpolate(frequency, density, np.array([1e9]))


# EDGES AND DEVICES

def test_slew_window_both_directions():
    time = np.linspace(0, 100e-12, 1001)
    rising = np.clip((time - 40e-12) / 20e-12, 0, 1) * 0.7
    begin, crossing = noise.slew_window(time, rising, 10e-12, 0.7)
    assert crossing == pytest.approx(50e-12, abs=0.2e-12)
    assert begin == pytest.approx(40e-12, abs=1e-12)
    falling = 0.7 - rising
    assert noise.slew_window(time, falling, 10e-12, 0.7)[1] == pytest.approx(50e-12, abs=0.2e-12)
    with pytest.raises(SimulationError):
        noise.slew_window(time, np.full(time.size, 0.7), 10e-12, 0.7)


def test_node_current_signs():
    table = {"time": np.array([0.0, 1.0]), "@n.x.a[ids]": np.array([3e-6, 3e-6]),
             "@b[ids]": np.array([-5e-6, -5e-6])}
    a = noise.Device("x.a", "nmos_lvt", "", ("out", "in", "0", "0"))
    b = noise.Device("b", "pmos_lvt", "", ("out", "in", "vdd", "vdd"))
    # current into a drain leaves the node; a pmos drain gives current to it
    assert noise.node_current(table, "out", [a, b], 0.5) == pytest.approx(-3e-6 + 5e-6)
    c = noise.Device("x.a", "nmos_lvt", "", ("mid", "in", "out", "0"))
    assert noise.node_current(table, "out", [c], 0.5) == pytest.approx(3e-6)


def test_devices_of_reads_nodes_and_size():
    text = (".subckt vco vddr vss en\nNp3 ring3 ring2 vddr vddr pmos_lvt l=20n nfin=3800 "
            "delvtrand={mismatch*agauss(0,15m,1)} $ pull-up\nNn3 ring3 ring2 foot vss nmos_lvt l=20n nfin=3280\n.ends vco\n")
    pull_up, pull_down = noise.devices_of(text, "vco", ["np3", "nn3"])
    assert pull_up.nodes == ("ring3", "ring2", "vddr", "vddr") and pull_up.size == "l=20n nfin=3800"
    assert pull_down.model == "nmos_lvt"
    with pytest.raises(SimulationError):
        noise.devices_of(text, "vco", ["np9"])
    with pytest.raises(SimulationError):
        noise.devices_of(text, "nokit", ["np3"])


def test_bias_levels_read_from_printed_output():
    output = "Doing analysis\nnr_level = 3.166367e-01\nnoise line\nvref_level = 3.509874e-01\n"
    assert noise.printed_levels(output, "run") == pytest.approx((0.3166367, 0.3509874))
    # the order of the lines does not matter
    swapped = "vref_level = 3.509874e-01\nnr_level = 3.166367e-01\n"
    assert noise.printed_levels(swapped, "run") == pytest.approx((0.3166367, 0.3509874))


@pytest.mark.parametrize("output", ["nr_level = 3.166367e-01\n", "vref_level = 0.35\n",
                                    "nr_level = nan\nvref_level = 0.35\n", "nr_level = 0.31 V\nvref_level = 0.35\n"])
def test_missing_or_garbled_bias_levels_fail(output):
    with pytest.raises(SimulationError):
        noise.printed_levels(output, "run")
