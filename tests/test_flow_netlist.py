# ----------------------------------------------------------------------------
# test_flow_netlist.py: routed netlist and its net capacitance
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_netlist  # noqa: E402
import seq_netlist  # noqa: E402

KIT = {
    "sky130_fd_sc_hd__dlygate4sd3_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__clkbuf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def body():
    text = (CASES / "routed_small.v").read_text()
    return text.split(";", 1)[1]


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

def test_physical_cells_dropped():
    cells = [cell for cell, _ in flow_netlist.instances(body(), KIT)]
    assert cells == ["sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__dfrtp_1",
                     "sky130_fd_sc_hd__clkbuf_4"]


def test_open_output_gets_a_net():
    clock_load = flow_netlist.instances(body(), KIT)[2][1]
    assert clock_load["X"].startswith("open_")
    assert clock_load["A"] == "clk"


def test_unknown_cell_fails():
    kit = {name: pins for name, pins in KIT.items() if "dlygate" not in name}
    with pytest.raises(SystemExit):
        flow_netlist.instances(body(), kit)


def test_instance_names():
    assert seq_netlist.instance("\\d_branch[0].delay ") == "d_branch_0_delay"
    assert seq_netlist.instance("_123_") == "123"
    assert seq_netlist.instance("\\q$_DFF_PN0_ ") == "q__DFF_PN0"


# ----------------------------------------------------------------------------
# Net capacitance
# ----------------------------------------------------------------------------

def test_spef_caps_known():
    caps = flow_netlist.spef_caps(CASES / "routed_small.spef")
    assert caps == pytest.approx({"CLK": 0.00412, "NET1": 0.0021, "ALATE0": 0.0013,
                                    "D0": 0.0007})


def test_spef_in_ff_fails(tmp_path):
    spef = tmp_path / "ff.spef"
    spef.write_text((CASES / "routed_small.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    with pytest.raises(SystemExit):
        flow_netlist.spef_caps(spef)


def test_spef_without_nets_fails(tmp_path):
    spef = tmp_path / "empty.spef"
    spef.write_text("*C_UNIT 1 PF\n*NAME_MAP\n*1 clk\n*PORTS\n")
    with pytest.raises(SystemExit):
        flow_netlist.spef_caps(spef)


def test_empty_caps_file_fails(tmp_path):
    netlist = tmp_path / "in.v"
    netlist.write_text("module mimro_seq(CLK); endmodule\n")
    caps = tmp_path / "caps.spice"
    caps.write_text("")
    kit = os.environ.get("PDK_ROOT", "/nokit") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    run = subprocess.run([sys.executable, ROOT / "scripts/seq_netlist.py", "--cells", kit, "--caps", caps,
                          netlist, tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
