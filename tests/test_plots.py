import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

from fangm import measure, records

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import plot_band  # noqa: E402
import plot_common  # noqa: E402
import plot_thd  # noqa: E402
import plot_wakeup  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
EXTRACTED = '* The cells of bench band\n.include "/project/build/sim/preamp.spice"\n.include "/project/build/sim/ota_bd.spice"\n'


def write_wave(path, columns):
    rows = zip(*columns.values())
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


# BAND
def bandpass(low, high, frequency):
    centre, width = math.sqrt(low * high), high - low
    ratio = 1j * frequency / centre
    return np.abs(ratio * width / centre / (1 + ratio * width / centre + ratio ** 2))


def band_folder(folder, low=0.5, high=17.5, gmin="1.469e-16", printed=None):
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(np.log10(0.02), np.log10(500), 225)
    write_wave(folder / f"band_{gmin}.dat", {"frequency": frequency, "magnitude": 100 * bandpass(low, high, frequency)})
    printed_low, printed_high = printed or (low, high)
    (folder / "command.log").write_text(f"op_gmin = {gmin}\nf_low_hz = {printed_low:.6g}\nf_high_hz = {printed_high:.6g}\n"
                                        "gain_8hz_db = 39.2\n")
    return folder


def test_band_edges_of_known_bandpass(tmp_path):
    _, magnitude, (low, high) = plot_band.band_response(band_folder(tmp_path / "typical"))
    assert magnitude.max() == pytest.approx(100, rel=1e-3)
    assert low == pytest.approx(0.5, rel=5e-3)
    assert high == pytest.approx(17.5, rel=5e-3)


def test_band_reads_the_file_at_the_printed_gmin(tmp_path):
    folder = band_folder(tmp_path / "typical", low=0.4, high=13.0, gmin="1e-13")
    band_folder(folder, low=0.5, high=17.5, gmin="1.469e-16")
    _, _, (low, high) = plot_band.band_response(folder)
    assert (low, high) == (pytest.approx(0.5, rel=5e-3), pytest.approx(17.5, rel=5e-3))


def test_band_edges_unlike_the_printed_ones_fail(tmp_path):
    folder = band_folder(tmp_path / "typical", printed=(0.5, 35.0))
    with pytest.raises(plot_common.PlotError, match="f_high_hz"):
        plot_band.band_response(folder)


def test_band_without_its_log_fails(tmp_path):
    folder = band_folder(tmp_path / "typical")
    (folder / "command.log").unlink()
    with pytest.raises(plot_common.PlotError):
        plot_band.band_response(folder)


def test_band_with_a_garbled_file_fails(tmp_path):
    folder = band_folder(tmp_path / "typical")
    shutil.copy(CASES / "garbled.dat", folder / "band_1.469e-16.dat")
    with pytest.raises(measure.MeasureError):
        plot_band.band_response(folder)


def test_band_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(plot_common.PlotError):
        plot_band.band_response(tmp_path / "fast_hot")


# WAKE-UP
def test_wakeup_is_timed_from_release_and_taken_against_vref(tmp_path):
    time = np.linspace(0, 1, 10001)
    vref = 0.6 + 0.01 * time
    rst = np.where(time < 0.021, 2.8, 0.0)
    write_wave(tmp_path / "zero.dat", {"time": time, "bp": vref + 0.002, "out": vref + 0.03 + 0.001 * time,
                                       "rst": rst, "cn": vref, "vref": vref})
    after, filtered, averaged = plot_wakeup.after_release(tmp_path)
    assert after[0] == pytest.approx(0, abs=2e-4)
    assert after[-1] == pytest.approx(0.979, abs=2e-4)
    assert np.allclose(filtered, 0.002)
    assert averaged[-1] == pytest.approx(0.031, rel=1e-3)


def test_wakeup_without_rst_fails(tmp_path):
    time = np.linspace(0, 1, 101)
    write_wave(tmp_path / "zero.dat", {"time": time, "bp": time, "out": time, "vref": time})
    with pytest.raises(measure.MeasureError):
        plot_wakeup.after_release(tmp_path)


# THD SWEEP
def sweep_folder(folder, third_per_mvp=0.01):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 2.021, 20211)
    for name in records.SWEEP:
        amplitude = 0.1 * records.amplitude_mvp(name)
        phase = 2 * math.pi * 10 * time
        bp = 0.6 + amplitude * (np.sin(phase) + third_per_mvp * records.amplitude_mvp(name) * np.sin(3 * phase))
        write_wave(folder / f"thd_{name}.dat", {"time": time, "bp": bp})
    (folder / "run.sp").write_text("* run at tt, 2 V, 70 C\n.param MC_MM_SWITCH=0\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def test_sweep_gives_thd_per_amplitude(tmp_path):
    rows = records.thd_sweep(sweep_folder(tmp_path))
    assert [row[0] for row in rows] == [0.1, 0.3, 0.6, 0.95, 1.5]
    for amplitude, filter_mv, thd in rows:
        assert filter_mv == pytest.approx(100 * amplitude, rel=1e-3)
        assert thd == pytest.approx(amplitude, rel=1e-3)


def test_sweep_post_prints_each_amplitude(tmp_path, capsys):
    assert records.main(["thd_sweep", "--folder", str(sweep_folder(tmp_path, third_per_mvp=0.02))]) == 0
    printed = capsys.readouterr().out
    assert "thd_0p95_pct = 1.9" in printed
    assert "filter_amp_1p5_mv = 150" in printed


def test_sweep_missing_amplitude_fails(tmp_path, capsys):
    folder = sweep_folder(tmp_path)
    (folder / "thd_0p6.dat").unlink()
    with pytest.raises(measure.MeasureError):
        records.thd_sweep(folder)
    assert records.main(["thd_sweep", "--folder", str(folder)]) == 1


def test_sweep_garbled_file_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    shutil.copy(CASES / "garbled.dat", folder / "thd_1p5.dat")
    with pytest.raises(measure.MeasureError):
        records.thd_sweep(folder)


def test_amplitude_names():
    assert records.amplitude_mvp("0p95") == 0.95
    assert records.amplitude_mvp("1p5") == 1.5
    with pytest.raises(measure.MeasureError):
        records.amplitude_mvp("half")


def test_sweep_curve_reads_its_conditions(tmp_path):
    (process, vdd, temp), rows = plot_thd.sweep_curve(sweep_folder(tmp_path))
    assert (process, vdd, temp) == ("tt", 2.0, 70.0)
    assert len(rows) == len(records.SWEEP)


def test_sweep_curve_with_an_unknown_title_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    (folder / "run.sp").write_text("* thd sweep\n")
    with pytest.raises(plot_common.PlotError):
        plot_thd.sweep_curve(folder)


# CAPTIONS
def test_netlist_kind_from_the_included_cells(tmp_path):
    extracted, schematic = tmp_path / "typical", tmp_path / "slow_cold"
    for folder, ota in ((extracted, "/project/build/sim/ota_bd.spice"), (schematic, "/project/cells/ota_bd.spice")):
        folder.mkdir()
        (folder / "cells.spice").write_text(f'.include "/project/build/sim/preamp.spice"\n.include "{ota}"\n')
    assert plot_common.netlist_kind([extracted]) == "schematic with extracted ota_bd"
    assert plot_common.netlist_kind([schematic]) == "schematic"
    with pytest.raises(plot_common.PlotError):
        plot_common.netlist_kind([extracted, schematic])


def test_netlist_kind_without_cells_fails(tmp_path):
    with pytest.raises(plot_common.PlotError):
        plot_common.netlist_kind([tmp_path])


def test_caption_needs_a_run(tmp_path):
    with pytest.raises(plot_common.PlotError):
        plot_common.save(None, tmp_path / "plot.png", " ", "schematic")
