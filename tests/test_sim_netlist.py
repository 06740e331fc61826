import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sim_netlist  # noqa: E402


def test_resistor_drawn_as_linear_heads_body_and_end_capacitors():
    text = ".subckt cell a b vss\nxr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=678 $ 5 MOhm\n.ends\n"
    lines = sim_netlist.convert(text).splitlines()
    assert lines[1:3] == sim_netlist.MODELS
    assert lines[3].startswith("Rxr1_head0 a xr1_t1 fangm_xhigh_head r={188.2/")
    assert lines[4].startswith("Rxr1_body xr1_t1 xr1_t2 fangm_xhigh_body r={sw_sky130_fd_pr__res_xhigh_po_rs*677.941/")
    assert "AGAUSS(0,1.0,1)/sqrt(237.3)" in lines[4]
    assert lines[5].startswith("Rxr1_head1 xr1_t2 b fangm_xhigh_head")
    assert lines[6] == "Xxr1_c0 a vss sky130_fd_pr__model__parasitic__cap_p2ps w={0.35 - 0.056 + 2*sw_polycd} l=680.08 m=0.5"
    assert lines[7].startswith("Xxr1_c1 b vss ")
    assert lines[8] == ".ends"


def test_models_once_in_each_subcircuit():
    text = (".subckt one a b vss\nxr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10\n"
            "xr2 b a vss sky130_fd_pr__res_xhigh_po w=0.35 l=20\n.ends\n"
            ".subckt two a vss\nxr3 a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=30\n.ends\n")
    lines = sim_netlist.convert(text).splitlines()
    assert lines.count(sim_netlist.MODELS[0]) == 2
    assert lines.index(".subckt two a vss") < len(lines) - lines[::-1].index(sim_netlist.MODELS[0]) - 1


def test_extracted_fixed_width_resistor():
    text = ".subckt ota_bd a b vss\nX0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=235\n.ends\n"
    lines = sim_netlist.convert(text).splitlines()
    assert lines[4].startswith("RX0_body X0_t1 X0_t2 fangm_xhigh_body r={sw_sky130_fd_pr__res_xhigh_po_rs*234.941/(0.35 ")
    assert lines[6].endswith("l=237.08 m=0.5")


def test_fixed_width_resistor_with_a_width_fails():
    with pytest.raises(ValueError):
        sim_netlist.convert("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.69 l=235\n")


SERPENTINE = """.subckt ota_bd s1 vss g
X0 s1 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 n2 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X3 s2 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C0 n1 vss 2e-16
C1 n1 n2 1e-16
C2 n2 g 4e-16
C3 s2 vss 1e-15
.ends
"""


def test_serpentine_joined_with_its_capacitors_at_the_ends():
    lines = sim_netlist.merge_series(SERPENTINE).splitlines()
    resistors = [line for line in lines if "res_xhigh_po_0p35" in line]
    assert resistors == ["X0 s1 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=25"]
    assert "C0a s1 vss 1e-16" in lines and "C0b s2 vss 1e-16" in lines
    assert "C2a s1 g 2e-16" in lines and "C2b s2 g 2e-16" in lines
    assert not any(line.startswith("C1") for line in lines)
    assert "C3 s2 vss 1e-15" in lines
    assert lines[-1] == ".ends"


def test_serpentine_net_that_a_transistor_reaches_is_kept():
    text = SERPENTINE.replace("X3 s2 g vss vss", "X3 n1 g vss vss")
    resistors = [line for line in sim_netlist.merge_series(text).splitlines() if "res_xhigh_po_0p35" in line]
    assert resistors == ["X0 s1 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10",
                         "X1 n1 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=15"]


def test_other_devices_untouched():
    text = ".subckt cell a b\nxm1 a b a a sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n"
    assert sim_netlist.convert(text) == text


def test_resistor_without_numeric_length_fails():
    with pytest.raises(ValueError):
        sim_netlist.convert("xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l={len}\n")


def test_file_without_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    script = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "sim_netlist.py"
    result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")])
    assert result.returncode != 0
