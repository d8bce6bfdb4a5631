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


EXTRACTED = ROOT / "build/extracted/column.spice"


def test_weak_variant_shifts_far_read_stack(tmp_path):
    out = tmp_path / "weak.spice"
    subprocess.run([sys.executable, ROOT / "circuits/make_mimro.py", "--weak", out], check=True)
    text = out.read_text()
    assert text.count(" column_weak") == 3
    shifts = [line.split() for line in text.splitlines() if line.startswith("VSHIFT_")]
    assert sorted(shift[2] for shift in shifts) == ["RWL15", "xcell15.qb"]
    assert [shift[3] for shift in shifts] == ["-0.061", "-0.061"]
    access = [line for line in text.splitlines() if " GACCESS_WEAK " in line and not line.startswith("V")]
    assert len(access) == 1 and " rbl " in access[0] and "nfet_01v8_lvt" in access[0]
    driver = [line for line in text.splitlines() if " GDRIVER_WEAK " in line and not line.startswith("V")]
    assert len(driver) == 1 and " RFOOT15 " in driver[0]


def test_weak_variant_needs_the_far_read_stack(tmp_path):
    lines = EXTRACTED.read_text().splitlines()
    broken = tmp_path / "column.spice"
    broken.write_text("\n".join(line for line in lines if " RFOOT15 " not in line or "_lvt" not in line))
    result = subprocess.run([sys.executable, ROOT / "circuits/make_mimro.py", "--weak", "--extracted", broken,
                             tmp_path / "weak.spice"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "driver device of row 15" in result.stderr
