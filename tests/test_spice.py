import pytest

from fangm import spice


def test_node_voltages_from_wrnodev(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xhigh_rs) = 0\n.ic v(vdd) = 2.8\n"
                    ".ic v(xdut.bp) = 0.5958\n.ic v(xdut.xfilt.xgin.x91_noise) = 0\n")
    assert spice.node_voltages(path) == {"vdd": 2.8, "xdut.bp": 0.5958}


def test_node_voltages_garbled_fails(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* nothing here\nv(vdd) 2.8\n")
    with pytest.raises(spice.BenchError):
        spice.node_voltages(path)


def test_nodesets_round_trip(tmp_path):
    path = tmp_path / "seed.nodeset"
    spice.write_nodesets({"xdut.bp": 0.59585, "vref": 0.5956}, path)
    assert path.read_text() == ".nodeset v(xdut.bp)=0.59585\n.nodeset v(vref)=0.5956\n"


def test_figures_of_a_log():
    log = "Circuit: x\nvn_uvrms = 2.2443\nlevel -2m: dc loop gain 300\nrectifier_pm_deg = -5.5e+01\n"
    assert spice.figures(log) == {"vn_uvrms": 2.2443, "rectifier_pm_deg": -55.0}


def test_nodes_file_is_relative_to_the_root():
    folder = spice.ROOT / "build" / "signoff" / "fangm" / "spec" / "noise" / "typical"
    assert spice.nodes_file(folder / "noise_settled.ic") == "build/signoff/fangm/spec/noise/typical/noise_settled.ic"


def test_nodes_file_with_capitals_fails():
    # ngspice would write the wrnodev file under the lowercased name, where nothing reads it
    with pytest.raises(spice.BenchError):
        spice.nodes_file(spice.ROOT / "build" / "Runs" / "noise_settled.ic")
