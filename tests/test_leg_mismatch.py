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
