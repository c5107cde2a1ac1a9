import math

import pytest

from komring.leg_mismatch import step_spread


def test_known_spread():
    figures = step_spread([0.8, 1.0, 1.2])
    assert figures["step_ratio_mean"] == pytest.approx(1.0)
    assert figures["step_ratio_sigma"] == pytest.approx(0.2)
    assert figures["step_ratio_3sigma_high"] == pytest.approx(1.6)
    assert figures["step_ratio_3sigma_low"] == pytest.approx(0.4)


def test_worst_in_either_order():
    for ratios in ([0.7, 1.1, 1.4, 0.9], [1.4, 0.9, 0.7, 1.1]):
        figures = step_spread(ratios)
        assert figures["step_ratio_worst_high"] == 1.4
        assert figures["step_ratio_worst_low"] == 0.7


def test_sample_sigma_not_population():
    figures = step_spread([1.0, 2.0, 3.0, 4.0])
    assert figures["step_ratio_sigma"] == pytest.approx(math.sqrt(5 / 3))


def test_missing_or_garbled_ratios_raise():
    with pytest.raises(ValueError):
        step_spread([1.0, 1.1])
    with pytest.raises(ValueError):
        step_spread([1.0, float("nan"), 1.2])
    with pytest.raises(ValueError):
        step_spread([])


def test_common_scale_leaves_the_relative_step_alone():
    from komring.leg_mismatch import relative_step
    assert relative_step(600, 636, 500, 530) == pytest.approx(1.0)
    assert relative_step(500, 545, 500, 530) == pytest.approx(1.5)
    assert relative_step(500, 515, 500, 530) == pytest.approx(0.5)


def test_relative_step_rejects_a_falling_nominal():
    from komring.leg_mismatch import relative_step
    with pytest.raises(ValueError):
        relative_step(500, 530, 530, 500)
    with pytest.raises(ValueError):
        relative_step(0, 530, 500, 530)


# OPERATING POINT FALLBACK

def fake_run(outcomes, decks):
    """A stand-in for spice.run that gives each call the next outcome, an output or an error."""
    from komring.spice import SimulationError

    def run(deck, folder, name="run", minutes=60):
        decks.append((name, deck))
        outcome = outcomes.pop(0)
        if outcome is None:
            raise SimulationError(f"{name} failed: timestep too small; trouble with node xbias.enb")
        return outcome
    return run


def test_gmin_solves_what_source_stepping_did_not(tmp_path, monkeypatch):
    from komring import leg_mismatch
    decks = []
    monkeypatch.setattr(leg_mismatch, "run", fake_run([None, "band7_ua = 512.5\nband8_ua = 547.25\n"], decks))
    band7, band8, label = leg_mismatch.one_seed("tt", 1, tmp_path, 17)
    assert (band7, band8, label) == (512.5, 547.25, "gmin")
    assert [name for name, _ in decks] == ["leg_mismatch_source", "leg_mismatch_gmin"]
    assert "\n.param source_stepping=1\n" in decks[0][1]
    assert "\n.param source_stepping=0\n" in decks[1][1]
    assert (tmp_path / "seed17" / "solved_by").read_text() == "gmin\n"


def test_source_stepping_alone_when_it_solves(tmp_path, monkeypatch):
    from komring import leg_mismatch
    decks = []
    monkeypatch.setattr(leg_mismatch, "run", fake_run(["band7_ua = 530\nband8_ua = 500\n"], decks))
    assert leg_mismatch.one_seed("tt", 1, tmp_path, 3) == (530, 500, "source")
    assert len(decks) == 1
    assert (tmp_path / "seed3" / "solved_by").read_text() == "source\n"


def test_nominal_run_keeps_the_fallback(tmp_path, monkeypatch):
    from komring import leg_mismatch
    decks = []
    monkeypatch.setattr(leg_mismatch, "run", fake_run([None, "band7_ua = 500\nband8_ua = 530\n"], decks))
    assert leg_mismatch.one_seed("tt", 1, tmp_path, 1, mismatch=False)[2] == "gmin"
    assert all("\n.param mismatch=0\n" in deck for _, deck in decks)


def test_seed_that_no_attempt_solves_raises(tmp_path, monkeypatch):
    from komring import leg_mismatch
    from komring.spice import SimulationError
    decks = []
    monkeypatch.setattr(leg_mismatch, "run", fake_run([None, None], decks))
    with pytest.raises(SimulationError, match="seed 17 .*source: .*gmin: "):
        leg_mismatch.one_seed("tt", 1, tmp_path, 17)
    assert len(decks) == 2
    assert not (tmp_path / "seed17" / "solved_by").exists()


def test_solved_run_missing_a_figure_raises(tmp_path, monkeypatch):
    from komring import leg_mismatch
    from komring.spice import SimulationError
    decks = []
    monkeypatch.setattr(leg_mismatch, "run", fake_run(["band7_ua = 500\nband8_ua = nan\n"], decks))
    with pytest.raises(SimulationError, match="band8_ua"):
        leg_mismatch.one_seed("tt", 1, tmp_path, 5)


def test_deck_carries_the_stepping_switch():
    from komring import leg_mismatch
    text = leg_mismatch.DECK.read_text()
    assert "\n.param source_stepping=1\n" in text
    assert "if source_stepping > 0" in text
