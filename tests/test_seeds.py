import math

import pytest

from komring import seeds, spice


# SPREAD

def test_spread_of_known_draws():
    result = seeds.spread("offset", [1.0, -3.0, 2.0])
    assert result["mean"] == pytest.approx(0.0, abs=1e-15)
    assert result["sigma"] == pytest.approx(math.sqrt(7.0))
    assert result["3sigma"] == pytest.approx(3 * math.sqrt(7.0))
    assert result["worst"] == -3.0


def test_sigma_is_the_sample_sigma():
    # population sigma would read 1, half a factor of root 2 low
    assert seeds.spread("offset", [0.0, 2.0])["sigma"] == pytest.approx(math.sqrt(2.0))


def test_relative_sigma_against_mean():
    result = seeds.spread("iu", [0.9, 1.1])
    assert result["sigma_pct"] == pytest.approx(100 * math.sqrt(0.02) / 1.0)
    assert seeds.spread("iu", [-0.9, -1.1])["sigma_pct"] == pytest.approx(result["sigma_pct"])


@pytest.mark.parametrize("values, worst", [
    ([-3.0, 2.9], -3.0),
    ([2.9, -3.0], -3.0),
    ([3.0, -2.9], 3.0),
    ([-2.9, 3.0], 3.0),
])
def test_worst_keeps_its_sign_in_either_order(values, worst):
    assert seeds.spread("offset", values)["worst"] == worst


@pytest.mark.parametrize("values", [None, [], [1.0], [1.0, float("nan")], [1.0, math.inf], ["a", "b"],
                                    [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_rejects_bad_draws(values):
    with pytest.raises(ValueError):
        seeds.spread("offset", values)


# SUMMARY

def test_summary_names_each_statistic():
    summary = seeds.summarize([{"c5_mismatch_pct": 4.0}, {"c5_mismatch_pct": -2.0}])
    assert summary["c5_mismatch_pct_mean"] == pytest.approx(1.0)
    assert summary["c5_mismatch_pct_3sigma"] == pytest.approx(3 * math.sqrt(18.0))
    assert summary["c5_mismatch_pct_worst"] == 4.0


def test_summary_rejects_a_seed_with_a_missing_figure():
    with pytest.raises(ValueError, match="c7_mismatch_pct"):
        seeds.summarize([{"c5_mismatch_pct": 1.0, "c7_mismatch_pct": 2.0}, {"c5_mismatch_pct": 1.5}])


@pytest.mark.parametrize("runs", [[], [{}, {}]])
def test_summary_rejects_empty_runs(runs):
    with pytest.raises(ValueError):
        seeds.summarize(runs)


# RUNS

def test_a_run_that_prints_nothing_fails(monkeypatch, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $HEADER\n.include $NETLIST\n.end\n")
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "no figures here\n")
    with pytest.raises(spice.SimulationError):
        seeds.run_seed(deck, spice.CORNERS["tt"], 1, 3, tmp_path / "run")


def test_each_seed_reaches_the_header(monkeypatch, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $HEADER\n.include $NETLIST\n.end\n")
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "c5_mismatch_pct = 1.5\n")
    assert seeds.run_seed(deck, spice.CORNERS["tt"], 1, 7, tmp_path / "run") == {"c5_mismatch_pct": 1.5}
    assert ".option seed=7" in (tmp_path / "run" / "header.spice").read_text()


def test_run_seed_sets_a_named_param_and_refuses_an_unknown_one(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $HEADER\n.param mismatch=1\n.param gmin_first=1\n.end\n")
    written = []
    monkeypatch.setattr(seeds.spice, "run", lambda text, folder, name: written.append(text) or "x = 1\n")
    assert seeds.run_seed(deck, seeds.spice.CORNERS["tt"], 1, 3, tmp_path / "a", {"gmin_first": 0}) == {"x": 1.0}
    assert ".param gmin_first=0\n" in written[0]
    assert ".option seed=3" in (tmp_path / "a" / "header.spice").read_text()
    with pytest.raises(seeds.spice.SimulationError):
        seeds.run_seed(deck, seeds.spice.CORNERS["tt"], 1, 3, tmp_path / "b", {"no_such": 0})
