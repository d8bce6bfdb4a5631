# ----------------------------------------------------------------------------
# test_schematics.py: committed leaf-cell drawings match their generator
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bitcell8t", "sense", "write_driver",
         "replica_cell", "replica_load", "lv_switch", "detector", "sae_driver", "pch_driver",
         "predecoder", "pline_gate", "pline_load", "row_driver", "wlen_delay", "wlen_driver",
         "dummy_cell"]


@pytest.fixture
def generated(tmp_path):
    subprocess.run([sys.executable, ROOT / "cells/make_schematics.py", "--out", tmp_path], check=True)
    return tmp_path


def test_writes_only_its_cells(generated):
    written = sorted(path.name for path in generated.iterdir())
    assert written == sorted(f"{cell}.{kind}" for cell in CELLS for kind in ("sch", "sym"))


@pytest.mark.parametrize("kind", ["sch", "sym"])
@pytest.mark.parametrize("cell", CELLS)
def test_drawing_is_current(generated, cell, kind):
    name = f"{cell}.{kind}"
    assert (generated / name).read_text() == (ROOT / "cells" / name).read_text()
