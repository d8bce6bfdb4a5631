# ----------------------------------------------------------------------------
# test_generated.py: committed netlists and decks match their generators
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["pattern_fast", "pattern_lv", "supply", "standby", "access_fast", "access_lv", "rbl_margin",
         "write_pulse_fast", "write_pulse_lv", "reset_during_write", "reset_readback"]


def test_top_level_is_current(tmp_path):
    out = tmp_path / "mimro.spice"
    subprocess.run([sys.executable, ROOT / "circuits/make_mimro.py", out], check=True)
    assert out.read_text() == (ROOT / "circuits/mimro.spice").read_text()


@pytest.mark.parametrize("deck", DECKS)
def test_bench_is_current(tmp_path, deck):
    script = (ROOT / "benches/make_benches.py").read_text()
    copy = tmp_path / "make_benches.py"
    copy.write_text(script)
    subprocess.run([sys.executable, copy], check=True)
    assert (tmp_path / f"{deck}.sp").read_text() == (ROOT / f"benches/{deck}.sp").read_text()


def test_weak_variant_swaps_one_cell(tmp_path):
    out = tmp_path / "weak.spice"
    subprocess.run([sys.executable, ROOT / "circuits/make_mimro.py", "--weak", out], check=True)
    text = out.read_text()
    assert text.count("bitcell8t_weak") == 1
    assert text.count(" column_weak") == 3
