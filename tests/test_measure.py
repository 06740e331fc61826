import math
import pathlib

import numpy as np
import pytest

from fangm import measure, post

CASES = pathlib.Path(__file__).parent / "cases"


def tone(amplitude=0.01, frequency=10.0, seconds=2.0, offset=0.6, third=0.0, points=20000):
    time = np.linspace(0, seconds, points + 1)
    phase = 2 * math.pi * frequency * time + 0.3
    value = offset + amplitude * np.sin(phase) + third * amplitude * np.sin(3 * phase)
    return time, value


def write_wave(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


# TONE AMPLITUDE
def test_amplitude_of_known_tone():
    time, value = tone(amplitude=0.0123)
    assert measure.tone_amplitude(time, value, 10.0, 10) == pytest.approx(0.0123, rel=1e-4)


def test_amplitude_ignores_offset_and_window_end():
    time, value = tone(amplitude=0.002, offset=1.5)
    assert measure.tone_amplitude(time, value, 10.0, 5, end=1.37) == pytest.approx(0.002, rel=1e-4)


def test_amplitude_ignores_linear_drift():
    time, value = tone(amplitude=0.003)
    value = value + 0.05 * time
    assert measure.tone_amplitude(time, value, 10.0, 8) == pytest.approx(0.003, rel=1e-3)


def test_window_outside_run_fails():
    time, value = tone(seconds=0.5)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, value, 10.0, 10)


# THD
def test_thd_of_pure_tone_is_small():
    time, value = tone()
    assert measure.thd_percent(time, value, 10.0, 10) < 0.01


def test_thd_of_known_third_harmonic():
    time, value = tone(third=0.02)
    assert measure.thd_percent(time, value, 10.0, 10) == pytest.approx(2.0, rel=1e-3)


def test_thd_ignores_linear_drift():
    time, value = tone(third=0.01)
    assert measure.thd_percent(time, value + 0.02 * time, 10.0, 10) == pytest.approx(1.0, rel=1e-2)


# AVERAGED-OUTPUT ERROR
def test_error_is_zero_for_ideal_average():
    amplitude = 0.089
    assert measure.average_error_percent(0.6 + 2 / math.pi * amplitude, 0.6, amplitude) == pytest.approx(0.0, abs=1e-9)


def test_error_sign_and_scale():
    # half the ideal rise reads -50 %, twice reads +100 %
    ideal = 2 / math.pi * 0.01
    assert measure.average_error_percent(0.6 + ideal / 2, 0.6, 0.01) == pytest.approx(-50)
    assert measure.average_error_percent(0.6 + 2 * ideal, 0.6, 0.01) == pytest.approx(100)


def test_error_needs_positive_amplitude():
    with pytest.raises(measure.MeasureError):
        measure.average_error_percent(0.61, 0.6, 0.0)


# BAND EDGES
def test_band_edges_of_second_order_bandpass():
    low, high = 0.5, 15.0
    frequency = np.logspace(-2, 3, 2001)
    s = 2j * math.pi * frequency
    center, bandwidth = 2 * math.pi * math.sqrt(low * high), 2 * math.pi * (high - low)
    response = np.abs(s * bandwidth / (s ** 2 + s * bandwidth + center ** 2))
    found_low, found_high = measure.band_edges(frequency, response)
    assert found_low == pytest.approx(low, rel=2e-3)
    assert found_high == pytest.approx(high, rel=2e-3)


def test_band_edges_need_a_fall_on_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.band_edges([1, 2, 3, 4], [1, 2, 3, 4])


# WORST
def test_worst_in_both_orders():
    assert measure.worst([0.97, 1.04], target=1) == 1.04
    assert measure.worst([1.04, 0.97], target=1) == 1.04
    assert measure.worst([-7.0, 3.0]) == -7.0
    assert measure.worst([3.0, -7.0]) == -7.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# WAVEFORM FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat"])
def test_garbled_file_fails(name):
    assert (CASES / name).is_file()
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


# RELEASE EDGE
def host_rst(time, release, vdd=2.8, edge=2e-3):
    """The host's rst pin: up with the supply in 0.5 ms, down through its midpoint at release."""
    return np.interp(time, [0, 0.5e-3, release - edge / 2, release + edge / 2, time[-1] + 1], [0, vdd, vdd, 0, 0])


def test_falling_edge_at_release():
    time = np.linspace(0, 0.1, 1001)
    assert measure.falling_edge(time, host_rst(time, 0.0213)) == pytest.approx(0.0213, abs=1e-9)


def test_falling_edge_skips_the_rise():
    time = np.linspace(0, 1, 1001)
    value = np.interp(time, [0, 0.3, 0.6, 0.601], [0, 1, 1, 0])
    assert measure.falling_edge(time, value) == pytest.approx(0.6005, abs=1e-6)


@pytest.mark.parametrize("value", [np.full(101, 0.6), np.linspace(0, 1, 101)])
def test_falling_edge_missing_fails(value):
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(np.linspace(0, 1, 101), value)


# CHANNEL POST
def synthetic_channel(folder, release, amplitude, gain_error=0.0, coupling_shift=0.0):
    time = np.linspace(0, release + 25.5, 60001)
    phase = 2 * math.pi * 10 * time
    bp = 0.6 + amplitude * np.sin(phase)
    rst, vref = host_rst(time, release), np.full_like(time, 0.6)
    zero = {"time": time, "bp": np.full_like(time, 0.6), "out": np.full_like(time, 0.612), "rst": rst,
            "cn": vref + 1e-4, "vref": vref}
    rise = (1 + gain_error) * 2 / math.pi * amplitude
    signal = {"time": time, "bp": bp, "out": 0.612 + rise * np.ones_like(time), "rst": rst,
              "cn": vref + 1e-4 + coupling_shift + amplitude * np.sin(phase), "vref": vref}
    write_wave(folder / "zero.dat", zero)
    write_wave(folder / "0p3.dat", signal)


def test_function_post_reads_error(tmp_path, capsys):
    synthetic_channel(tmp_path, 0.021, 0.028, gain_error=-0.08, coupling_shift=-0.0007)
    assert post.main(["function", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(-8.0, abs=0.05)
    assert float(printed["filter_amp_mv"]) == pytest.approx(28.0, rel=1e-3)
    assert float(printed["coupling_shift_mv"]) == pytest.approx(-0.7, abs=1e-3)


def test_post_reads_the_release_from_rst(tmp_path, capsys):
    """out steps up 24.9 s after a release at 0.121 s, so only a release read at 0.121 s sees it."""
    synthetic_channel(tmp_path, 0.121, 0.028)
    wave = measure.read_wrdata(tmp_path / "0p3.dat")
    wave["out"] = wave["out"] + 0.01 * (wave["time"] > 25.021)
    write_wave(tmp_path / "0p3.dat", wave)
    assert post.main(["function", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_mv"]) == pytest.approx(1e3 * 2 / math.pi * 0.028 + 10, rel=1e-3)


def test_post_without_rst_column_fails(tmp_path):
    synthetic_channel(tmp_path, 0.021, 0.028)
    wave = measure.read_wrdata(tmp_path / "0p3.dat")
    del wave["rst"]
    write_wave(tmp_path / "0p3.dat", wave)
    assert post.main(["function", "--folder", str(tmp_path)]) == 1


def test_post_with_missing_waveform_fails(tmp_path):
    synthetic_channel(tmp_path, 0.021, 0.028)
    (tmp_path / "0p3.dat").unlink()
    assert post.main(["function", "--folder", str(tmp_path)]) == 1


def test_wakeup_post_signs(tmp_path, capsys):
    release = 0.021
    time = np.linspace(0, release + 25.2, 30001)
    bp = 0.6 + 0.004 * np.exp(-(time - release) / 0.2) * (time > release)
    out = 0.612 - 0.002 * (time > release + 1)
    write_wave(tmp_path / "zero.dat", {"time": time, "bp": bp, "out": out, "rst": host_rst(time, release)})
    assert post.main(["wakeup", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["filter_step_mv"]) == pytest.approx(4 * math.exp(-0.25), rel=1e-3)
    assert float(printed["average_drift_mv"]) == pytest.approx(2.0, rel=1e-6)


def test_channel_post_averages_out_over_the_last_cycle(tmp_path, capsys):
    release, amplitude = 0.021, 0.0261
    time = np.linspace(0, release + 25.5, 120001)
    bp = 0.6 + amplitude * np.sin(2 * math.pi * 10 * time)
    level = 0.612 + 2 / math.pi * amplitude
    ripple = 0.004 * np.cos(2 * math.pi * 20 * time)
    rst, vref = host_rst(time, release), np.full_like(time, 0.6)
    write_wave(tmp_path / "zero.dat", {"time": time, "bp": np.full_like(time, 0.6), "out": np.full_like(time, 0.612),
                                       "rst": rst, "cn": vref, "vref": vref})
    write_wave(tmp_path / "0p3.dat", {"time": time, "bp": bp, "out": level + ripple, "rst": rst, "cn": vref,
                                      "vref": vref})
    assert post.main(["function", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(printed["out_ripple_mv"]) == pytest.approx(8.0, rel=1e-2)


def test_gain_post_reads_each_block(tmp_path, capsys):
    time = np.linspace(0, 2.021, 40001)
    phase = 2 * math.pi * post.GAIN_HZ * time
    piezo = 1e-4 * np.sin(phase)
    pre_out = 0.6 + 112.2 * 1e-4 * np.sin(phase - 0.1)
    bp = 0.6 + 100 * 1e-4 * np.sin(phase - 0.7) + 0.002 * time
    write_wave(tmp_path / "gain.dat", {"time": time, "piezo": piezo, "pre_out": pre_out, "bp": bp})
    assert post.main(["gain", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_8hz_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(printed["preamp_8hz_db"]) == pytest.approx(41.0, abs=0.01)
    assert float(printed["filter_8hz_db"]) == pytest.approx(-1.0, abs=0.01)


# MULTITONE PHASORS
def test_tone_phasors_of_a_known_multitone():
    time = np.linspace(0.0, 3.0, 30001)
    value = (0.2 + 0.01 * time + 1e-3 * np.cos(2 * np.pi * 2.0 * time - 0.5)
             + 3e-3 * np.cos(2 * np.pi * 10.0 * time + 1.0))
    phasors = measure.tone_phasors(time, value, [2.0, 10.0], 1.0, 3.0)
    assert abs(phasors[0]) == pytest.approx(1e-3, rel=1e-4)
    assert np.angle(phasors[0]) == pytest.approx(-0.5, abs=1e-4)
    assert abs(phasors[1]) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(phasors[1]) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("frequencies, start", [([0.2], 1.0), ([2.0, 2.0], 1.0), ([-1.0], 1.0), ([2.0], -1.0)])
def test_tone_phasors_refuse_a_bad_window_or_tones(frequencies, start):
    time = np.linspace(0.0, 3.0, 3001)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(time, np.sin(time), frequencies, start, 3.0)
