# ----------------------------------------------------------------------------
# test_margins.py: hold SNM and write margin measurement
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import margins  # noqa: E402

VDD = 1.1


# ----------------------------------------------------------------------------
# Synthetic curves
# ----------------------------------------------------------------------------

def step_inverter(x, trip, width=1e-3):
    """Inverter that falls from VDD to 0 linearly across trip +- width."""
    return np.clip(VDD * (trip + width - x) / (2 * width), 0.0, VDD)


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["v-sweep"] + list(names)) + "\n")
        for sweep, row in zip(columns[0], rows):
            handle.write(" ".join(f"{value:.10e}" for value in [sweep, *row]) + "\n")
    return path


def butterfly_file(path, trip_a, trip_b, top=VDD, step=1e-3):
    sweep = np.arange(0.0, top + step / 2, step)
    names = margins.SNM_COLUMNS
    return write_table(path, names, [sweep, step_inverter(sweep, trip_a),
                                     step_inverter(sweep, trip_b), np.full_like(sweep, VDD)])


def write_file(path, flip_zero, flip_one, top=VDD, step=1e-3):
    wordline = np.arange(0.0, top + step / 2, step)
    a_high = np.where(wordline < flip_zero, VDD, 0.0)
    b_high = np.where(wordline < flip_one, 0.0, VDD)
    return write_table(path, margins.WM_COLUMNS, [wordline, a_high, VDD - a_high,
                                                  b_high, VDD - b_high, np.full_like(wordline, VDD)])


@pytest.fixture(autouse=True)
def no_signoff_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


# ----------------------------------------------------------------------------
# Hold SNM
# ----------------------------------------------------------------------------

def test_symmetric_butterfly(tmp_path):
    # ideal inverters switching at VDD/2 leave a square of VDD/2 in each lobe
    path = butterfly_file(tmp_path / "sym.dat", VDD / 2, VDD / 2)
    assert margins.hold_snm(path) == pytest.approx(VDD / 2, abs=3e-3)


@pytest.mark.parametrize("trip_a, trip_b", [(0.40, 0.55), (0.55, 0.40)])
def test_smaller_lobe_either_order(tmp_path, trip_a, trip_b):
    # lobes are min(0.40, 0.55) and min(0.70, 0.55): the 0.40 lobe is reported
    path = butterfly_file(tmp_path / "skew.dat", trip_a, trip_b)
    assert margins.hold_snm(path) == pytest.approx(0.40, abs=3e-3)


def test_monostable_butterfly_is_near_zero(tmp_path):
    # xa's inverter barely switches, so only one stable state remains
    path = butterfly_file(tmp_path / "mono.dat", 0.02, 1.08)
    assert margins.hold_snm(path) < 0.025


def test_snm_sweep_short_of_supply(tmp_path):
    path = butterfly_file(tmp_path / "short.dat", VDD / 2, VDD / 2, top=0.8)
    with pytest.raises(margins.MarginError, match="never reaches"):
        margins.hold_snm(path)


def test_snm_curves_never_cross(tmp_path):
    # two parallel straight lines, x + y = VDD and x + y = 1.5 VDD
    sweep = np.arange(0.0, VDD + 5e-4, 1e-3)
    path = write_table(tmp_path / "apart.dat", margins.SNM_COLUMNS,
                       [sweep, VDD - sweep, 1.5 * VDD - sweep, np.full_like(sweep, VDD)])
    with pytest.raises(margins.MarginError, match="never cross"):
        margins.hold_snm(path)


def test_snm_supply_disagrees_with_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = butterfly_file(tmp_path / "sym.dat", VDD / 2, VDD / 2)
    with pytest.raises(margins.MarginError, match="SIGNOFF_VDD"):
        margins.hold_snm(path)


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flip_zero, flip_one", [(0.80, 0.90), (0.90, 0.80)])
def test_write_margin_worse_instance_either_order(tmp_path, flip_zero, flip_one):
    path = write_file(tmp_path / "wm.dat", flip_zero, flip_one)
    assert margins.write_margin(path) == pytest.approx(VDD - 0.90, abs=2e-3)


def test_write_margin_never_flips(tmp_path):
    path = write_file(tmp_path / "stuck.dat", 0.7, 2 * VDD)
    with pytest.raises(margins.MarginError, match="xb never flips"):
        margins.write_margin(path)


def test_write_margin_sweep_short_of_supply(tmp_path):
    path = write_file(tmp_path / "short.dat", 0.5, 0.6, top=0.9)
    with pytest.raises(margins.MarginError, match="never reaches"):
        margins.write_margin(path)


def test_write_margin_wrong_start_state(tmp_path):
    path = write_file(tmp_path / "start.dat", 0.0, 0.7)
    with pytest.raises(margins.MarginError, match="xa does not start"):
        margins.write_margin(path)


# ----------------------------------------------------------------------------
# Bad files and the command line
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(margins.MarginError, match="no such file"):
        margins.hold_snm(tmp_path / "absent.dat")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(margins.MarginError, match="empty"):
        margins.write_margin(path)


def test_garbled_value(tmp_path):
    path = butterfly_file(tmp_path / "garbled.dat", VDD / 2, VDD / 2)
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[2] = "1.2.3"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(margins.MarginError, match="not a number"):
        margins.hold_snm(path)


def test_truncated_row(tmp_path):
    path = write_file(tmp_path / "cut.dat", 0.8, 0.9)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(margins.MarginError, match="fields"):
        margins.write_margin(path)


def test_wrong_header(tmp_path):
    path = write_file(tmp_path / "wm.dat", 0.8, 0.9)
    with pytest.raises(margins.MarginError, match="header lacks"):
        margins.hold_snm(path)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "margins.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    snm = run_cli("snm", butterfly_file(tmp_path / "sym.dat", 0.40, 0.55))
    wm = run_cli("wm", write_file(tmp_path / "wm.dat", 0.8, 0.9))
    assert snm.returncode == 0 and wm.returncode == 0
    assert float(snm.stdout.split("snm_mv = ")[1]) == pytest.approx(400, abs=3)
    assert float(wm.stdout.split("wm_mv = ")[1]) == pytest.approx(200, abs=2)


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli("wm", tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "wm_mv" not in result.stdout
