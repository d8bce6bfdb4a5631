# ----------------------------------------------------------------------------
# test_flow_wlen.py: decoder delays for the flow's settle checks
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/flow/decoder_ss_1.62_70.log"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_deck  # noqa: E402
import flow_wlen  # noqa: E402
from flow_wlen import SimulationError  # noqa: E402


def point(go_to_wlen, go_to_pbr, pa, pb):
    return {"go_to_wlen": go_to_wlen, "go_to_pbr": go_to_pbr, "pa": pa, "pb": pb}


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_go_to_wlen():
    assert flow_wlen.go_to_wlen("go_to_wlen_ns = 2.0558680000e-01\n") == pytest.approx(0.2055868)
    assert flow_wlen.go_to_wlen("go_to_wlen_ns = 4.1e-01\n") == pytest.approx(0.41)
    for log in ("", "go_to_wlen_ns = nan\n", "go_to_wlen_ns = -2.0e-01\n",
                "go_to_wlen_ns = 0.2\ngo_to_wlen_ns = 0.3\n", "go_to_wlen_ns =\n"):
        with pytest.raises(SimulationError):
            flow_wlen.go_to_wlen(log)


def test_predecoder_names():
    names = flow_wlen.predecoder_names()
    assert len(names["pa"]) == len(set(names["pa"])) == 32
    assert len(names["pb"]) == len(set(names["pb"])) == 32
    assert "pa1_fall_2_a1_ns" in names["pa"]
    assert "pa3_rise_5_a0_ns" in names["pa"] and "pa3_rise_5_a1_ns" in names["pa"]
    assert "pb0_rise_12_a3_ns" in names["pb"]
    assert "pa0_fall_2_a1_ns" not in names["pa"]


def test_decoder_delays_known():
    delays = flow_wlen.decoder_delays(CASE.read_text())
    assert delays["go_to_wlen"] == pytest.approx(0.5553223)
    assert delays["go_to_pbr"] == pytest.approx(0.7425330)
    assert delays["pa"] == pytest.approx(0.4121256)
    assert delays["pa_line"] == "pa1_fall_2_a1_ns"
    assert delays["pb"] == pytest.approx(0.3914521)
    assert delays["pb_line"] == "pb1_fall_2_a3_ns"


def test_slowest_either_order():
    text = CASE.read_text()
    first = text.replace("pa0_fall_1_a0_ns = 3.675883e-01", "pa0_fall_1_a0_ns = 6.0e-01")
    last = text.replace("pa0_rise_12_a1_ns = 3.299648e-01", "pa0_rise_12_a1_ns = 6.0e-01")
    assert flow_wlen.decoder_delays(first)["pa"] == pytest.approx(0.6)
    assert flow_wlen.decoder_delays(first)["pa_line"] == "pa0_fall_1_a0_ns"
    assert flow_wlen.decoder_delays(last)["pa_line"] == "pa0_rise_12_a1_ns"
    assert flow_wlen.decoder_delays(last)["pb"] == pytest.approx(0.3914521)


@pytest.mark.parametrize("old, new", [
    ("pb3_rise_11_a2_ns = 1.643197e-01\n", ""),
    ("go_to_pbr_ns = 7.425330e-01\n", ""),
    ("pa2_fall_4_a1_ns = 2.784171e-01", "pa2_fall_4_a1_ns = 2.78x969e-01"),
    ("pa2_fall_4_a1_ns = 2.784171e-01", "pa2_fall_4_a1_ns = -2.784171e-01"),
    ("pa2_fall_4_a1_ns = 2.784171e-01", "pa2_fall_4_a1_ns = 2.784171e-01\npa2_fall_4_a1_ns = 0.1"),
    ("pa2_fall_4_a1_ns = 2.784171e-01", "pa2_fall_4_a1_ns = 2.784171e-01\npa2_fall_4_a0_ns = 0.1"),
    ("pb1_fall_2_a3_ns = 3.914521e-01", "pb1_fall_2_a3_ns = 3.914521e+01"),
    ("go_to_pbr_ns = 7.425330e-01", "go_to_pbr_ns = 5.0e-01"),
])
def test_decoder_delays_garbled(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(SimulationError):
        flow_wlen.decoder_delays(text.replace(old, new))
    with pytest.raises(SimulationError):
        flow_wlen.decoder_delays("")


# ----------------------------------------------------------------------------
# Allowances and the smallest over the points
# ----------------------------------------------------------------------------

def test_allowances_known():
    assert flow_wlen.allowances(point(0.2, 0.3, 0.1, 0.15)) == pytest.approx({"pa": 0.2, "pb": 0.05})
    delays = flow_wlen.decoder_delays(CASE.read_text())
    assert flow_wlen.allowances(delays) == pytest.approx({"pa": 0.7425330 - 0.4121256,
                                                          "pb": 0.5553223 - 0.3914521})


def test_allowance_negative():
    assert flow_wlen.allowances(point(0.2, 0.3, 0.4, 0.25)) == pytest.approx({"pa": -0.1, "pb": -0.05})


def test_corner_limits_either_order():
    cold = point(0.21, 0.28, 0.10, 0.12)
    hot = point(0.22, 0.27, 0.09, 0.15)
    expected = {"go_to_wlen": 0.21, "pa": 0.18, "pb": 0.07}
    assert flow_wlen.corner_limits([cold, hot]) == pytest.approx(expected)
    assert flow_wlen.corner_limits([hot, cold]) == pytest.approx(expected)
    with pytest.raises(SimulationError):
        flow_wlen.corner_limits([])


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
    return flow_wlen.simulate(ROOT, tmp_path, "ss", 1.62, 70)


def test_no_pdk(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(flow_deck.DeckError):
        flow_wlen.simulate(ROOT, tmp_path, "ss", 1.62, 70)


def test_no_ngspice(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        run_point(tmp_path, monkeypatch, tmp_path / "empty")


def test_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(flow_deck.DeckError):
        run_point(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", "exit 1"))


def test_ngspice_prints_nothing(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        run_point(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", "exit 0"))


def test_ngspice_prints_the_case(tmp_path, monkeypatch):
    path = fake_ngspice(tmp_path / "bin", f"{shutil.which('cat')} '{CASE}'")
    assert run_point(tmp_path, monkeypatch, path)["pa"] == pytest.approx(0.4121256)
    deck = (tmp_path / "decoder_ss_1.62_70.sp").read_text()
    assert ".temp 70" in deck and "@" not in deck


def test_placeholder_left(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    template = tmp_path / "deck.sp"
    template.write_text("title\n.temp @TEMP@\n.param x = @UNKNOWN@\n.end\n")
    with pytest.raises(flow_deck.DeckError):
        flow_deck.run_deck(template, tmp_path, "deck_run", {"TEMP": 70})
