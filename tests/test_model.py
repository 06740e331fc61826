import math

import pytest

from model import averager, rectifier


# RECTIFIER
def test_half_wave_of_a_centred_tone():
    assert rectifier.half_wave_mean(2.0, 0.0) == pytest.approx(2.0 / math.pi, rel=1e-12)


def test_half_wave_known_threshold():
    expected = (math.sqrt(0.75) - 0.5 * math.acos(0.5)) / math.pi
    assert rectifier.half_wave_mean(1.0, 0.5) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.10899, abs=1e-5)


@pytest.mark.parametrize("threshold, expected", [(1.5, 0.0), (-1.5, 1.5)])
def test_half_wave_outside_the_swing(threshold, expected):
    assert rectifier.half_wave_mean(1.0, threshold) == pytest.approx(expected)


def test_full_wave_mean_and_gain():
    assert rectifier.rectified_mean(0.01) == pytest.approx(2 / math.pi * 0.01, rel=1e-12)
    assert rectifier.rectified_mean(0.01, gain_pos=2, gain_neg=2) == pytest.approx(4 / math.pi * 0.01, rel=1e-12)


def test_dead_zone_lowers_the_mean():
    assert rectifier.rectified_mean(1.0, dead_zone=1.0) == pytest.approx(2 * rectifier.half_wave_mean(1.0, 0.5))


@pytest.mark.parametrize("offset, expected", [(1e-3, 2e-3), (-1e-3, 1e-3)])
def test_offset_sign_picks_the_half_that_conducts_at_rest(offset, expected):
    """A positive offset leaves zero input below x_neg, so the sinking half (gain 2) conducts."""
    assert rectifier.rectified_mean(0.0, offset=offset, gain_pos=1, gain_neg=2) == pytest.approx(expected)


@pytest.mark.parametrize("arguments", [
    (float("nan"),), (0.01, float("nan")), (0.01, 0, 0, -1.0, 1.0), (-0.01,)])
def test_rectifier_refuses_garbled_parameters(arguments):
    with pytest.raises(rectifier.ModelError):
        rectifier.rectified_mean(*arguments)


# AVERAGER
def test_settled_share_after_five_time_constants():
    assert averager.settled_share(25.0, 5.0) == pytest.approx(1 - math.exp(-5), rel=1e-12)


def test_ideal_channel_error_is_the_settling_term():
    error = averager.averaged_error_percent(0.0094, 0.0, 0.0, 1.0, 1.0, tau=5.0)
    assert error == pytest.approx(-100 * math.exp(-5), rel=1e-9)


def test_offset_error_at_small_signal():
    """0.8 mV of offset against 9.4 mVp costs about 13 %, as the error budget reads."""
    error = averager.averaged_error_percent(0.0094, 0.0008, 0.0, 1.0, 1.0, tau=1e-3)
    assert -14.0 < error < -12.5


def test_zero_input_level_adds_its_terms():
    level = averager.zero_input_level(0.010, -0.0005, 0.0, 1.0, 1.0, averager_offset=-0.002)
    assert level == pytest.approx(0.010 + 0.0005 - 0.002)


@pytest.mark.parametrize("amplitude, tau", [(0.0, 5.0), (0.01, 0.0), (0.01, -1.0)])
def test_averager_refuses_garbled_parameters(amplitude, tau):
    with pytest.raises(rectifier.ModelError):
        averager.averaged_error_percent(amplitude, 0.0, 0.0, 1.0, 1.0, tau)
