import json

import pytest

from komring import crossings
from komring.crossings import Missing, Run


def passing_figures():
    """Figures of every crossing bench as a healthy run at tt prints them."""
    figures = {
        "bias_check": {"iu_r_over_vdd": 0.0410, "iu_r_over_vdd_pb": 0.0402, "nr_bank_ua": 138.0, "startup_ns": 35.0},
        "bias_start": {"nr_settle_ns": 220.0, "nb_settle_ns": 140.0},
        "pfd_check": {"up_upb_skew_ps": 1.2, "dn_dnb_skew_ps": 0.8, "full_on_ps": 28.0},
        "cp_leak": {f"off_s{state}_v{point}_na": -0.05 * (state + point + 1) for state in range(4) for point in range(3)},
        "net_charge": {"lpf_r_kohm": 8.0, "lpf_c1_pf": 18.0, "lpf_c2_pf": 18 / 29},
        "vpreset_leak": {"worst_na": 0.18},
        "vco_start": {},
        "vcobuf_edges": {},
        "div_check": {"div2_fmax_ghz": 10.0},
    }
    for ring in crossings.RINGS:
        figures["vco_start"] |= {f"{ring}_start_ns": 0.02, f"{ring}_held_drop_v": 0.01, f"{ring}_stopped_drop_v": 0.02}
    for ring, edges in (("band0_low", 250.0), ("band15_high", 620.0)):
        figures["vcobuf_edges"] |= {f"{ring}_tap_edges": edges, f"{ring}_lost_edges": 0.0,
                                    f"{ring}_lost_clk_edges": 0.0}
    for mode in crossings.MODES:
        figures["div_check"] |= {f"ratio_m{mode}": 2.0 * mode, f"div2_ratio_m{mode}": 2.0,
                                 f"restart_fb_clk_edges_m{mode}": 3.0, f"first_fb_clk_edges_m{mode}": 3.0}
    return figures


def runs_of(figures, corner="tt"):
    return {deck: Run(deck, corner, True, "", dict(found), 0.1) for deck, found in figures.items()}


def verdicts(block, figures, corner="tt"):
    found, reason = crossings.judge(block, runs_of(figures, corner), corner)
    assert reason is None, reason
    return {item.figure: item for item in found}


# HEALTHY RUN

@pytest.mark.parametrize("block", list(crossings.BENCHES))
def test_healthy_run_passes_every_block(block):
    assert all(item.ok for item in verdicts(block, passing_figures()).values())


# LIMITS

def test_bias_ratio_off_by_more_than_five_percent_fails():
    figures = passing_figures()
    figures["bias_check"]["iu_r_over_vdd"] = 0.0380 * 0.99
    assert not verdicts("bias", figures)["iu_r_over_vdd"].ok
    figures["bias_check"]["iu_r_over_vdd"] = 0.0419
    assert verdicts("bias", figures)["iu_r_over_vdd"].ok
    figures["bias_check"]["iu_r_over_vdd"] = 0.080
    assert not verdicts("bias", figures)["iu_r_over_vdd"].ok


def test_nr_unit_is_judged_against_the_corner_resistor_and_supply():
    # 40 units of 3.5 uA at tt: 3.5 uA x 8 kOhm / 0.7 V = 0.04
    figures = passing_figures()
    figures["bias_check"]["nr_bank_ua"] = 140.0
    assert verdicts("bias", figures)["nr_unit_r_over_vdd"].value == pytest.approx(0.04)
    # the same current at ss_passive_low (6.4 kOhm, 0.665 V) reads 0.0337, 16% low
    found = verdicts("bias", figures, "ss_passive_low")["nr_unit_r_over_vdd"]
    assert found.value == pytest.approx(3.5e-6 * 6.4e3 / 0.665) and not found.ok
    figures["bias_check"]["nr_bank_ua"] = 70.0
    assert not verdicts("bias", figures)["nr_unit_r_over_vdd"].ok


def test_bias_start_past_400_ns_or_never_fails():
    figures = passing_figures()
    figures["bias_check"]["startup_ns"] = 401.0
    assert not verdicts("bias", figures)["startup_ns"].ok
    figures["bias_check"]["startup_ns"] = -105.0  # the bench's reading when nothing moved after en
    assert not verdicts("bias", figures)["startup_ns"].ok


def test_bias_latest_settling_is_picked_in_either_order():
    for nr, nb in ((420.0, 150.0), (150.0, 420.0)):
        figures = passing_figures()
        figures["bias_start"] = {"nr_settle_ns": nr, "nb_settle_ns": nb}
        found = verdicts("bias", figures)
        name = "nr_settle_ns" if nr > nb else "nb_settle_ns"
        assert found["settle_ns"].source == name
        assert found["settle_ns"].value == 420.0 and not found["settle_ns"].ok


def test_bias_start_that_never_settled_fails():
    figures = passing_figures()
    figures["bias_start"]["nr_settle_ns"] = -10.0  # no sample late, which the bench cannot tell from a bad run
    assert not verdicts("bias", figures)["settle_ns"].ok


def test_pfd_worst_skew_is_picked_in_either_order():
    for up, down in ((4.0, 1.0), (1.0, 4.0)):
        figures = passing_figures()
        figures["pfd_check"] |= {"up_upb_skew_ps": up, "dn_dnb_skew_ps": down}
        found = crossings.judge("pfd", runs_of(figures), "tt")[0][0]
        assert found.value == 4.0 and not found.ok
        assert found.source == ("up_upb_skew_ps" if up > down else "dn_dnb_skew_ps")


def test_pfd_without_full_overlap_fails():
    figures = passing_figures()
    figures["pfd_check"]["full_on_ps"] = -5.0
    assert not verdicts("pfd", figures)["full_on_ps"].ok


def test_cp_worst_leakage_is_the_largest_magnitude_of_either_sign():
    for sign in (1, -1):
        figures = passing_figures()
        figures["cp_leak"]["off_s2_v1_na"] = 12.0 * sign
        figures["cp_leak"]["off_s0_v0_na"] = 9.0 * -sign
        found = crossings.judge("cp", runs_of(figures), "ss_passive_low")[0][0]
        assert found.source == "off_s2_v1_na" and found.value == 12.0 * sign and not found.ok


def test_lpf_is_judged_against_the_corner_scale():
    figures = passing_figures()
    figures["net_charge"] = {"lpf_r_kohm": 6.4, "lpf_c1_pf": 21.6, "lpf_c2_pf": 21.6 / 29}
    assert all(item.ok for item in verdicts("lpf", figures, "ss_passive_low").values()) is False
    assert all(item.ok for item in verdicts("lpf", figures, "ff_passive_high").values()) is False
    figures["net_charge"] = {"lpf_r_kohm": 6.4, "lpf_c1_pf": 14.4, "lpf_c2_pf": 14.4 / 29}
    assert all(item.ok for item in verdicts("lpf", figures, "ss_passive_low").values())
    figures["net_charge"]["lpf_c2_pf"] = 14.4 / 29 * 2
    assert not verdicts("lpf", figures, "ss_passive_low")["lpf_c2_pf"].ok


def test_vpreset_leakage_at_ten_na_fails():
    figures = passing_figures()
    figures["vpreset_leak"]["worst_na"] = 10.0
    assert not verdicts("vpreset", figures)["worst_na"].ok


def test_vco_range_must_reach_both_ends():
    figures = passing_figures()
    figures["vcobuf_edges"]["band0_low_tap_edges"] = 310.0
    found = verdicts("vco", figures)["band0_low_ghz"]
    assert found.value == pytest.approx(3.1) and not found.ok
    figures = passing_figures()
    figures["vcobuf_edges"]["band15_high_tap_edges"] = 490.0
    assert not verdicts("vco", figures)["band15_high_ghz"].ok
    # the ends swapped: a low band above 3 GHz and a high band below 5 GHz
    figures = passing_figures()
    figures["vcobuf_edges"] |= {"band0_low_tap_edges": 620.0, "band15_high_tap_edges": 250.0}
    found = verdicts("vco", figures)
    assert not found["band0_low_ghz"].ok and not found["band15_high_ghz"].ok
    # a stopped ring gives no edges, which is no low end
    figures = passing_figures()
    figures["vcobuf_edges"]["band0_low_tap_edges"] = 0.0
    assert not verdicts("vco", figures)["band0_low_ghz"].ok


def test_vco_latest_start_is_picked_in_either_order():
    for first, second in ((1.5, 0.1), (0.1, 1.5)):
        figures = passing_figures()
        figures["vco_start"] |= {"lowlow_start_ns": first, "highhigh_start_ns": second}
        found = verdicts("vco", figures)
        assert found["start_ns"].source == ("lowlow_start_ns" if first > second else "highhigh_start_ns")
        assert found["start_ns"].value == 1.5 and not found["start_ns"].ok


def test_vco_ring_that_never_started_fails():
    figures = passing_figures()
    figures["vco_start"]["highlow_start_ns"] = -10.0  # cleared time left in place by a failed measure
    found = verdicts("vco", figures)["start_ns"]
    assert found.value == -10.0 and found.source == "highlow_start_ns" and not found.ok


def test_vcobuf_lost_edge_or_stopped_ring_fails():
    figures = passing_figures()
    figures["vcobuf_edges"]["band15_high_lost_clk_edges"] = 1.0
    found = verdicts("vcobuf", figures)["band15_high_lost"]
    assert found.source == "band15_high_lost_clk_edges" and not found.ok
    figures = passing_figures()
    figures["vcobuf_edges"] |= {"band0_low_tap_edges": 0.0}
    assert not verdicts("vcobuf", figures)["band0_low_tap_edges"].ok


def test_div2_limit_follows_the_ring_top():
    figures = passing_figures()
    figures["vcobuf_edges"]["band15_high_tap_edges"] = 850.0  # 8.5 GHz, so the limit is 10.2 GHz
    assert not verdicts("div2", figures)["div2_fmax_ghz"].ok
    figures["div_check"]["div2_fmax_ghz"] = 12.0
    assert verdicts("div2", figures)["div2_fmax_ghz"].ok


def test_div2_without_the_ring_run_is_a_miss():
    figures = passing_figures()
    runs = runs_of(figures)
    runs["vcobuf_edges"] = Run("vcobuf_edges", "tt", False, "timestep too small", {}, 0.2)
    found, reason = crossings.judge("div2", runs, "tt")
    assert found is None and "timestep too small" in reason


def test_divn_wrong_ratio_at_any_mode_fails():
    for mode in (6, 10):
        figures = passing_figures()
        figures["div_check"][f"ratio_m{mode}"] = mode * 1.0
        found = verdicts("divn", figures)["ratio"]
        assert found.source == f"ratio_m{mode}" and found.value == mode and not found.ok


def test_divn_restart_with_other_edge_count_fails():
    figures = passing_figures()
    figures["div_check"]["restart_fb_clk_edges_m8"] = 4.0
    found = verdicts("divn", figures)["restart_edges"]
    assert found.source == "restart_fb_clk_edges_m8" and not found.ok


# MISSING AND GARBLED INPUT

def test_missing_figure_is_a_miss_not_a_pass():
    figures = passing_figures()
    del figures["bias_check"]["startup_ns"]
    found, reason = crossings.judge("bias", runs_of(figures), "tt")
    assert found is None and "startup_ns" in reason


def test_bench_that_did_not_run_is_a_miss():
    runs = runs_of(passing_figures())
    runs["cp_leak"] = Run("cp_leak", "ss_cold", False, "ran past 30 minutes", {}, 30.0)
    found, reason = crossings.judge("cp", runs, "ss_cold")
    assert found is None and "past 30 minutes" in reason


def test_not_a_number_is_a_miss():
    figures = passing_figures()
    figures["vpreset_leak"]["worst_na"] = float("nan")
    assert crossings.judge("vpreset", runs_of(figures), "tt")[0] is None


def test_missing_and_garbled_results_load_as_misses(tmp_path):
    assert not crossings.load("pfd_check", "tt", tmp_path).ok
    (tmp_path / "result.json").write_text("{\"ok\": true, \"figures\": ")
    run = crossings.load("pfd_check", "tt", tmp_path)
    assert not run.ok and "garbled" in run.reason
    (tmp_path / "result.json").write_text(json.dumps({"ok": True, "reason": "", "figures": {"x": 1.0},
                                                      "cpu_min": 0.5}))
    run = crossings.load("pfd_check", "tt", tmp_path)
    assert run.ok and run.figures == {"x": 1.0}
    with pytest.raises(Missing):
        run.figure("full_on_ps")


def test_printed_line_names_the_reason_of_a_miss():
    runs = runs_of(passing_figures())
    runs["cp_leak"] = Run("cp_leak", "ss_cold", False, "timestep too small", {}, 0.2)
    text = crossings.line("cp", "ss_cold", *crossings.judge("cp", runs, "ss_cold"))
    assert "did not run: cp_leak: timestep too small" in text
    runs["cp_leak"] = Run("cp_leak", "ss_cold", True, "", {}, 0.2)
    text = crossings.line("cp", "ss_cold", *crossings.judge("cp", runs, "ss_cold"))
    assert "miss: cp_leak printed no off_s0_v0_na" in text


def test_deck_that_draws_mismatch_is_refused(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/seeded.sp").write_text("seeded\n.include $HEADER\n.include $NETLIST\n.param mismatch=1\n.end\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    result = crossings.simulate("seeded", "tt", tmp_path / "run")
    assert not result["ok"] and "draws mismatch" in result["reason"]
    assert json.loads((tmp_path / "run/result.json").read_text())["ok"] is False


def test_pump_deck_is_run_again_with_gmin_stepping_after_a_failure(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, folder, name, minutes):
        decks.append(text)
        if len(decks) == 1:
            raise crossings.SimulationError("timestep too small")
        return "lpf_r_kohm = 8\n"

    monkeypatch.setattr(crossings, "run", fake_run)
    result = crossings.simulate("net_charge", "ss_cold", tmp_path)
    assert result["ok"] and result["figures"] == {"lpf_r_kohm": 8.0}
    assert "source_stepping=1" in decks[0] and "source_stepping=0" in decks[1]
    assert "timestep too small" in result["note"]


def test_other_decks_are_not_run_again(tmp_path, monkeypatch):
    def fake_run(text, folder, name, minutes):
        raise crossings.SimulationError("timestep too small")

    monkeypatch.setattr(crossings, "run", fake_run)
    result = crossings.simulate("pfd_check", "ss_cold", tmp_path)
    assert not result["ok"] and "timestep too small" in result["reason"]


def write_results(folder, figures, corner="tt"):
    for deck, found in figures.items():
        (folder / f"{deck}_{corner}").mkdir(parents=True, exist_ok=True)
        (folder / f"{deck}_{corner}/result.json").write_text(json.dumps(
            {"ok": True, "reason": "", "figures": found, "cpu_min": 0.5}))


def test_main_passes_a_healthy_set_and_fails_on_one_miss(tmp_path, capsys):
    write_results(tmp_path, passing_figures())
    assert crossings.main(["--reuse", "--corners", "tt", "--folder", str(tmp_path)]) == 0
    table = (tmp_path / "results.md").read_text()
    assert "| vpreset | vpreset_leak | worst_na | magnitude below 10 | 0.18 pass |" in table
    figures = passing_figures()
    figures["vpreset_leak"]["worst_na"] = 12.0
    write_results(tmp_path, figures)
    assert crossings.main(["--reuse", "--corners", "tt", "--folder", str(tmp_path)]) == 1
    assert "vpreset  tt               vpreset_leak  FAIL" in capsys.readouterr().out


def test_main_fails_when_a_result_is_garbled(tmp_path):
    write_results(tmp_path, passing_figures())
    (tmp_path / "cp_leak_tt/result.json").write_text("not json")
    assert crossings.main(["--reuse", "--corners", "tt", "--folder", str(tmp_path)]) == 1
    assert "cp_leak_tt/result.json is garbled" in (tmp_path / "results.md").read_text()
