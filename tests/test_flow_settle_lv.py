# ----------------------------------------------------------------------------
# test_flow_settle_lv.py: low-voltage settle margin of the routed sequencer
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/settle_lv/ss_1.1_70.log"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_deck  # noqa: E402
import flow_settle_lv  # noqa: E402
from flow_settle_lv import SettleError  # noqa: E402


def delays(go=6.0, **outputs):
    """Three accesses with GO at go and every output at 6.2 ns unless given."""
    values = {}
    for name in flow_settle_lv.crossing_names():
        values[name] = go if name.startswith("clk_to_go_") else 6.2
    for name, value in outputs.items():
        values[f"clk_to_{name}_ns"] = value
    return values


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_crossings_known():
    found = flow_settle_lv.crossings(CASE.read_text())
    assert len(found) == 20
    assert found["clk_to_go_1_ns"] == pytest.approx(6.237610)
    assert found["clk_to_rd_2_ns"] == pytest.approx(6.668222)
    assert found["clk_to_wr_3_ns"] == pytest.approx(6.276951)


def test_crossings_missing_line():
    lines = CASE.read_text().splitlines()
    for name in ("clk_to_wr_2_ns", "cycle_ns", "clk_to_go_3_ns"):
        text = "\n".join(line for line in lines if not line.startswith(name + " "))
        with pytest.raises(SettleError):
            flow_settle_lv.crossings(text)
    with pytest.raises(SettleError):
        flow_settle_lv.crossings("")


@pytest.mark.parametrize("old, new", [
    ("clk_to_rd_2_ns = 6.668222e+00", "clk_to_rd_2_ns = 6.66x222e+00"),
    ("clk_to_rd_2_ns = 6.668222e+00", "clk_to_rd_2_ns ="),
    ("clk_to_rd_2_ns = 6.668222e+00", "clk_to_rd_2_ns = 6.668222e+00\nclk_to_rd_2_ns = 6.0"),
    ("clk_to_rd_2_ns = 6.668222e+00", "clk_to_rd_2_ns = 2.066682e+02"),
    ("clk_to_go_1_ns = 6.237610e+00", "clk_to_go_1_ns = -6.237610e+00"),
    ("cycle_ns = 2.000000e+02", "cycle_ns = 0"),
])
def test_crossings_garbled(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(SettleError):
        flow_settle_lv.crossings(text.replace(old, new))


# ----------------------------------------------------------------------------
# Margins and the worst
# ----------------------------------------------------------------------------

def limits(go_to_wlen=1.5, pa=None, pb=None):
    """GO to WLEN for every output unless an allowance is given."""
    return {"go_to_wlen": go_to_wlen, "pa": go_to_wlen if pa is None else pa,
            "pb": go_to_wlen if pb is None else pb}


def test_margin_known():
    margins = flow_settle_lv.access_margins(delays(go=6.0, rd_1=6.4), limits(1.5))
    assert flow_settle_lv.worst_output(margins[0]) == ("rd", pytest.approx(1.1))
    assert flow_settle_lv.worst_output(margins[1])[1] == pytest.approx(1.3)
    assert set(margins[0]) == {"rd", "aq0", "aq1", "aq2", "aq3"}


def test_margin_allowances():
    margins = flow_settle_lv.access_margins(delays(go=6.0), limits(1.5, pa=0.9, pb=0.4))
    assert margins[1]["rd"] == margins[1]["wr"] == pytest.approx(1.3)
    assert margins[1]["aq0"] == margins[1]["aq1"] == pytest.approx(0.7)
    assert margins[1]["aq2"] == margins[1]["aq3"] == pytest.approx(0.2)
    assert flow_settle_lv.worst_output(margins[1], ("rd", "wr"))[1] == pytest.approx(1.3)
    assert flow_settle_lv.worst_output(margins[1], ("aq0", "aq1"))[1] == pytest.approx(0.7)
    swapped = flow_settle_lv.access_margins(delays(go=6.0), limits(1.5, pa=0.4, pb=0.9))
    assert swapped[1]["aq0"] == pytest.approx(0.2)
    assert swapped[1]["aq3"] == pytest.approx(0.7)


def test_margin_case():
    found = flow_settle_lv.crossings(CASE.read_text())
    margins = flow_settle_lv.access_margins(found, limits(1.927))
    assert flow_settle_lv.worst_output(margins[0]) == ("rd", pytest.approx(6.237610 + 1.927 - 6.455440))
    assert flow_settle_lv.worst_output(margins[1]) == ("rd", pytest.approx(6.237068 + 1.927 - 6.668222))
    margins = flow_settle_lv.access_margins(found, limits(1.927, pa=0.2, pb=0.5))
    assert flow_settle_lv.worst_output(margins[0]) == ("aq1", pytest.approx(6.237610 + 0.2 - 6.409435))
    assert flow_settle_lv.worst_output(margins[1], ("aq2", "aq3")) \
        == ("aq2", pytest.approx(6.237068 + 0.5 - 5.985673))


def test_margin_negative():
    margins = flow_settle_lv.access_margins(delays(go=6.0, wr_2=8.0), limits(1.5))
    assert flow_settle_lv.worst_output(margins[1]) == ("wr", pytest.approx(-0.5))
    margins = flow_settle_lv.access_margins(delays(go=6.0), limits(1.5, pb=-0.1))
    assert flow_settle_lv.worst_output(margins[2])[1] == pytest.approx(-0.3)


def test_latest_output_either_order():
    first = flow_settle_lv.access_margins(delays(rd_3=7.0, aq3_3=6.5), limits(1.5))[2]
    second = flow_settle_lv.access_margins(delays(rd_3=6.5, aq3_3=7.0), limits(1.5))[2]
    assert flow_settle_lv.worst_output(first) == ("rd", pytest.approx(0.5))
    assert flow_settle_lv.worst_output(second) == ("aq3", pytest.approx(0.5))


def test_worst_either_order():
    items = [("ss_0c", 0.30), ("ff_70c", -0.10)]
    assert flow_settle_lv.worst(items) == ("ff_70c", -0.10)
    assert flow_settle_lv.worst(items[::-1]) == ("ff_70c", -0.10)
    items = [("ss_0c", 2.05), ("ff_70c", 0.56)]
    assert flow_settle_lv.worst(items) == ("ff_70c", 0.56)
    assert flow_settle_lv.worst(items[::-1]) == ("ff_70c", 0.56)


def test_margin_missing_input():
    values = delays()
    del values["clk_to_aq2_3_ns"]
    with pytest.raises(SettleError):
        flow_settle_lv.access_margins(values, limits())
    for go_to_wlen in (0.0, -1.5, 12.0):
        with pytest.raises(SettleError):
            flow_settle_lv.access_margins(delays(), limits(go_to_wlen, pa=1.0, pb=1.0))
    for bad in ({"pa": float("nan")}, {"pb": 12.0}, {"pa": -11.0}):
        with pytest.raises(SettleError):
            flow_settle_lv.access_margins(delays(), {**limits(), **bad})
    with pytest.raises(SettleError):
        flow_settle_lv.access_margins(delays(), {"go_to_wlen": 1.5, "pa": 1.0})
    with pytest.raises(SettleError):
        flow_settle_lv.worst([])
    with pytest.raises(SettleError):
        flow_settle_lv.worst_output({"rd": 0.3}, ("aq0",))


# ----------------------------------------------------------------------------
# A run that cannot simulate fails
# ----------------------------------------------------------------------------

def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


def run_point(tmp_path, monkeypatch, path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("PATH", str(path))
    return flow_settle_lv.simulate(ROOT, tmp_path, tmp_path / "routed_rc.spice", "ss", 1.1, 70)


def test_no_ngspice(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        run_point(tmp_path, monkeypatch, tmp_path / "empty")


def test_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(flow_deck.DeckError):
        run_point(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", "exit 1"))


def test_ngspice_prints_nothing(tmp_path, monkeypatch):
    with pytest.raises(SettleError):
        run_point(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", "exit 0"))


def test_script_without_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, ROOT / "scripts/flow_settle_lv.py", tmp_path / "settle"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "PDK_ROOT" in run.stderr
    assert "wlen_settle_margin_lv_ns" not in run.stdout
