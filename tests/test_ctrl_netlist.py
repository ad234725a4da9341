"""Tests of scripts/ctrl_netlist.py on small netlists written here."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ctrl_netlist.py"
CASES = Path(__file__).resolve().parent / "cases"


def convert(netlist, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(out)], capture_output=True, text=True)


def test_small_netlist_gives_its_known_spice(tmp_path):
    out = tmp_path / "fc_ctrl.spice"
    done = convert(CASES / "ctrl_small.v", out)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (CASES / "ctrl_small.spice").read_text()


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "fc_ctrl.spice"
    done = convert(tmp_path / "absent.v", out)
    assert done.returncode != 0
    assert not out.exists()


def test_garbled_netlist_fails(tmp_path):
    out = tmp_path / "fc_ctrl.spice"
    done = convert(CASES / "ctrl_garbled.v", out)
    assert done.returncode != 0
    assert "unreadable" in done.stderr
    assert not out.exists()


def test_cell_missing_from_the_kit_fails(tmp_path):
    out = tmp_path / "fc_ctrl.spice"
    done = convert(CASES / "ctrl_unknown_cell.v", out)
    assert done.returncode != 0
    assert "sg13g2_nand9_1" in done.stderr
    assert not out.exists()


def test_open_input_fails(tmp_path):
    netlist = tmp_path / "open_input.v"
    netlist.write_text((CASES / "ctrl_small.v").read_text().replace(".B(RST_N),\n", ""))
    done = convert(netlist, tmp_path / "fc_ctrl.spice")
    assert done.returncode != 0
    assert "input B" in done.stderr


def test_wrong_ports_fail(tmp_path):
    netlist = tmp_path / "wrong_ports.v"
    netlist.write_text((CASES / "ctrl_small.v").read_text().replace("    TM1);", "    TM1,\n    TM2);"))
    done = convert(netlist, tmp_path / "fc_ctrl.spice")
    assert done.returncode != 0
    assert "ports" in done.stderr


def test_notch_line_through_a_two_input_gate_fails(tmp_path):
    """NS_L taken through an AND of two flip-flops could glitch as both change at one edge."""
    netlist = tmp_path / "gated_line.v"
    text = (CASES / "ctrl_small.v").read_text()
    text = text.replace(" sg13g2_buf_1 output5 (.A(ns),\n    .X(NS_L));",
                        " sg13g2_and2_1 output5 (.A(ns),\n    .B(nb),\n    .X(NS_L));")
    assert "sg13g2_and2_1 output5" in text
    netlist.write_text(text)
    done = convert(netlist, tmp_path / "fc_ctrl.spice")
    assert done.returncode != 0
    assert "NS_L is not one flip-flop's output" in done.stderr


def test_notch_line_gated_by_a_port_passes(tmp_path):
    """NS_L through an AND of its flip-flop and the port NE: NE does not change at a clock edge."""
    netlist = tmp_path / "ne_gated_line.v"
    text = (CASES / "ctrl_small.v").read_text()
    text = text.replace(" sg13g2_buf_1 output5 (.A(ns),\n    .X(NS_L));",
                        " sg13g2_and2_1 output5 (.A(ns),\n    .B(NE),\n    .X(NS_L));")
    assert "sg13g2_and2_1 output5" in text
    netlist.write_text(text)
    done = convert(netlist, tmp_path / "fc_ctrl.spice")
    assert done.returncode == 0, done.stderr
