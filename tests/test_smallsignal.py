import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import smallsignal  # noqa: E402


def test_node_voltages_from_wrnodev(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xhigh_rs) = 0\n.ic v(vdd) = 2.8\n"
                    ".ic v(xdut.bp) = 0.5958\n.ic v(xdut.xfilt.xgin.x91_noise) = 0\n")
    assert smallsignal.node_voltages(path) == {"vdd": 2.8, "xdut.bp": 0.5958}


def test_node_voltages_garbled_fails(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* nothing here\nv(vdd) 2.8\n")
    with pytest.raises(smallsignal.BenchError):
        smallsignal.node_voltages(path)


def test_nodesets_round_trip(tmp_path):
    path = tmp_path / "seed.nodeset"
    smallsignal.write_nodesets({"xdut.bp": 0.59585, "vref": 0.5956}, path)
    assert path.read_text() == ".nodeset v(xdut.bp)=0.59585\n.nodeset v(vref)=0.5956\n"
