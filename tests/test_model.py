import math

import pytest

import numpy as np

from model import averager, bandpass, channel, fit, noise, preamp, rectifier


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


# RECTIFIER, NOISE AND FULL SCALE
def test_rectified_noise_alone():
    """Full-wave rectified Gaussian noise has the mean sigma*sqrt(2/pi)."""
    assert rectifier.rectified_mean(0.0, sigma=1e-3) == pytest.approx(1e-3 * math.sqrt(2 / math.pi), rel=1e-9)


def test_noise_raises_the_mean_of_a_small_tone_only_a_little():
    quiet = rectifier.rectified_mean(0.01)
    assert rectifier.rectified_mean(0.01, sigma=1e-4) == pytest.approx(quiet, rel=1e-3)
    assert rectifier.rectified_mean(0.01, sigma=1e-4) > quiet


def test_full_scale_clips_each_half():
    expected = 2 * (rectifier.half_wave_mean(1.0, 0.0) - rectifier.half_wave_mean(1.0, 0.5))
    assert rectifier.rectified_mean(1.0, clip_pos=0.5, clip_neg=0.5) == pytest.approx(expected, rel=1e-12)
    assert rectifier.rectified_mean(1.0, clip_pos=0.5, clip_neg=0.5, sigma=1e-6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("terms", [{"sigma": -1e-3}, {"clip_pos": 0.0}, {"clip_neg": float("nan")}])
def test_rectifier_refuses_garbled_noise_or_full_scale(terms):
    with pytest.raises(rectifier.ModelError):
        rectifier.rectified_mean(0.01, **terms)


# PREAMP
SENSOR, INPUT, FEEDBACK = 550e-12, 60e-12, 0.47e-12
SERIES = SENSOR * INPUT / (SENSOR + INPUT)


def test_ideal_preamp_is_minus_the_capacitor_ratio():
    value = preamp.gain(10.0, SENSOR, INPUT, FEEDBACK, 0.0, 1e-6, 1e12, 1e12)
    assert value.real == pytest.approx(-SERIES / FEEDBACK, rel=1e-6)
    assert abs(value.imag) < 1e-4 * abs(value.real)
    assert abs(value) == pytest.approx(115.1, abs=0.1)


def test_finite_loop_gain_divides_by_one_plus_its_inverse():
    """A flat amplifier gain of 100 with 5 pF on the summing node: T = 100 Cf/(Cx + Cf + 5 pF)."""
    loop = 100 * FEEDBACK / (SERIES + FEEDBACK + 5e-12)
    value = preamp.gain(10.0, SENSOR, INPUT, FEEDBACK, 5e-12, 1e-6, 100.0, 1e12)
    assert abs(value) == pytest.approx(SERIES / FEEDBACK / (1 + 1 / loop), rel=1e-6)
    assert abs(preamp.loop_gain(10.0, SENSOR, INPUT, FEEDBACK, 5e-12, 100.0, 1e12)) == pytest.approx(loop, rel=1e-9)


def test_feedback_corner_is_three_decibels_down():
    corner = preamp.gain(0.1, SENSOR, INPUT, FEEDBACK, 0.0, 0.1, 1e12, 1e12)
    assert abs(corner) == pytest.approx(SERIES / FEEDBACK / math.sqrt(2), rel=1e-6)


# BANDPASS
def test_bandpass_peak_centre_and_quality():
    g, c1, c2 = 200e-12, 2e-12, 50e-12
    centre = bandpass.centre_hz(g, c1, c2)
    assert centre == pytest.approx(g / (2 * math.pi * 10e-12), rel=1e-12)
    assert abs(bandpass.gain(centre, 2 * g, g, g, c1, c2)) == pytest.approx(2.0, rel=1e-9)
    assert bandpass.quality(g, g, c1, c2) == pytest.approx(0.2, rel=1e-12)
    assert abs(bandpass.gain(centre, g, g, g, c1, c2, centre)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


# NOISE
def test_white_noise_over_a_band():
    frequency = np.linspace(0.0, 100.0, 1001)
    density = np.full_like(frequency, 1e-6)
    assert noise.rms(frequency, density, np.ones_like(frequency)) == pytest.approx(1e-5, rel=1e-9)
    assert noise.rms(frequency, density, np.full_like(frequency, 2.0)) == pytest.approx(2e-5, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0], [1e-6]), ([1.0, 2.0], [1e-6, -1e-6]), ([2.0, 1.0], [1e-6, 1e-6]), ([1.0, 2.0], [1e-6, float("nan")])])
def test_noise_refuses_garbled_densities(frequency, density):
    with pytest.raises(rectifier.ModelError):
        noise.rms(frequency, density, np.ones(len(frequency)))


# FITS
FREQUENCY = np.logspace(np.log10(0.02), np.log10(200), 81)


def test_fits_recover_known_parameters():
    amplifier, _ = fit.amplifier(FREQUENCY, preamp.open_loop_gain(FREQUENCY, 3e4, 0.3))
    assert amplifier["dc_gain"] == pytest.approx(3e4, rel=1e-6)
    assert amplifier["pole_hz"] == pytest.approx(0.3, rel=1e-6)
    response = preamp.gain(FREQUENCY, SENSOR, INPUT, FEEDBACK, 5e-12, 0.08, 3e4, 0.3)
    feedback, _ = fit.preamp_feedback(FREQUENCY, response, SENSOR, INPUT, 3e4, 0.3)
    assert feedback["c_feedback"] == pytest.approx(FEEDBACK, rel=1e-4)
    assert feedback["c_sum"] == pytest.approx(5e-12, rel=1e-3)
    assert feedback["highpass_hz"] == pytest.approx(0.08, rel=1e-4)
    response = bandpass.gain(FREQUENCY, 200e-12, 190e-12, 210e-12, 2e-12, 60e-12, 65.0)
    band, _ = fit.bandpass_transconductances(FREQUENCY, response, 2e-12, 60e-12)
    assert [band["g_input"], band["g_damp"], band["g_loop"]] == pytest.approx([200e-12, 190e-12, 210e-12], rel=1e-6)
    assert band["excess_pole_hz"] == pytest.approx(65.0, rel=1e-6)


def test_a_swapped_sign_does_not_fit():
    """The charge amplifier inverts; a non-inverting response is missed by far more than the limit."""
    response = -preamp.gain(FREQUENCY, SENSOR, INPUT, FEEDBACK, 5e-12, 0.08, 3e4, 0.3)
    with pytest.raises(rectifier.ModelError):
        fit.preamp_feedback(FREQUENCY, response, SENSOR, INPUT, 3e4, 0.3)


@pytest.mark.parametrize("response", [np.full(81, np.nan), np.zeros(81), np.ones(5)])
def test_fits_refuse_garbled_responses(response):
    with pytest.raises(rectifier.ModelError):
        fit.amplifier(FREQUENCY[:len(response)], response)


# CHANNEL
def ideal_parameters(**changes):
    values = dict(c_sensor=SENSOR, c_input=INPUT, c_feedback=FEEDBACK, c_sum=0.0, highpass_hz=1e-4, dc_gain=1e12,
                  pole_hz=1e12, g_input=1e-9, g_damp=1e-9, g_loop=1e-9, c1=1e-12, c2=1e-12, excess_pole_hz=1e12, coupling_share=1.0,
                  coupling_hz=1e-6, offset=0.0, dead_zone=0.0, gain_pos=1.0, gain_neg=1.0, pedestal=0.03,
                  clip_pos=1.0, clip_neg=1.0, averager_offset=0.0, tau=5.0, noise_hz=[1.0, 2.0],
                  noise_density=[0.0, 0.0])
    values.update(changes)
    return channel.Parameters.from_dict(values)


def test_channel_at_the_bandpass_centre():
    """g/C centres the bandpass at 159 Hz with unit peak gain, so the filter amplitude there is the preamp's."""
    p = ideal_parameters()
    centre = bandpass.centre_hz(1e-9, 1e-12, 1e-12)
    assert channel.filter_amplitude(p, 1e-4, centre) == pytest.approx(1e-4 * SERIES / FEEDBACK, rel=1e-6)
    assert channel.error_percent(p, 1e-4, centre) == pytest.approx(-100 * math.exp(-5), rel=1e-6)


def test_step_response_covers_one_minus_one_over_e_in_tau():
    p = ideal_parameters()
    start, one_tau, late = channel.step_response(p, 0.0, 1e-4, [0.0, 5.0, 1e6])
    settled = channel.rise(p, 1e-4, seconds=math.inf)
    assert start == pytest.approx(0.03)
    assert one_tau == pytest.approx(0.03 + settled * (1 - math.exp(-1)), rel=1e-9)
    assert late == pytest.approx(0.03 + settled, rel=1e-9)


@pytest.mark.parametrize("changes", [{"tau": float("nan")}, {"gain_pos": "1.0"}, {"noise_density": []}])
def test_channel_refuses_garbled_parameters(changes):
    with pytest.raises(rectifier.ModelError):
        ideal_parameters(**changes)


def test_channel_refuses_missing_or_unknown_parameters():
    values = ideal_parameters().as_dict()
    with pytest.raises(rectifier.ModelError):
        channel.Parameters.from_dict({name: value for name, value in values.items() if name != "tau"})
    with pytest.raises(rectifier.ModelError):
        channel.Parameters.from_dict({**values, "taus": 5.0})
