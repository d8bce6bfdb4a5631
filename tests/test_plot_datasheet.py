# ----------------------------------------------------------------------------
# test_plot_datasheet.py: datasheet plots refuse missing or garbled inputs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

FAST_LOG = "Circuit: * run at ss, 1.62 v, 70 c, res high, cap high\n"
WAVE_LINE = " ".join(["1.0e-09 0.5"] * 5) + "\n"


def test_missing_file_fails_without_plots(tmp_path):
    spec = tmp_path / "spec"
    out = tmp_path / "out"
    (spec / "access_fast" / "ss_temp_70_vdd_1.62").mkdir(parents=True)
    script = ROOT / "scripts" / "plot_datasheet.py"
    result = subprocess.run([sys.executable, str(script), str(spec), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr
    assert not list(tmp_path.rglob("*.png"))


def test_missing_waves_fail(tmp_path):
    run = tmp_path / "access_fast" / "ss_temp_70_vdd_1.62"
    run.mkdir(parents=True)
    (run / "run.log").write_text(FAST_LOG + "t_access_ns = 3.8217e+00\n")
    with pytest.raises(plot_datasheet.PlotError, match="read_waves.dat: no such file"):
        plot_datasheet.read_study(tmp_path, "access_fast", plot_datasheet.FAST_READ)


def test_garbled_values_line_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "flop_margin_fast,ss,0.29654,ns,schematic\n"
                                         "flop_margin_fast,ss,0.2965x,ns,schematic\n")
    with pytest.raises(plot_datasheet.PlotError, match="values.csv:3"):
        plot_datasheet.read_values(tmp_path)


def test_garbled_figure_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FAST_LOG + "t_access_ns = 3.82l7e+00\n")
    with pytest.raises(plot_datasheet.PlotError, match="run.log:2"):
        plot_datasheet.read_figure(log, "t_access_ns")


def test_garbled_wave_line_fails(tmp_path):
    waves = tmp_path / "read_waves.dat"
    waves.write_text(WAVE_LINE.replace("1.0e-09", "0.0") + WAVE_LINE + WAVE_LINE.replace("0.5", "O.5")
                     + WAVE_LINE.replace("1.0e-09", "2.0e-09"))
    with pytest.raises(plot_datasheet.PlotError, match="read_waves.dat:3"):
        plot_datasheet.read_waves(waves)


def test_access_point_with_an_untimed_bit_has_no_figure(tmp_path):
    for name, log, extra in (("ss_temp_70_vdd_1.62", FAST_LOG, "t_access_ns = 3.8217e+00\n"),
                             ("ss", FAST_LOG.replace("70 c", "0 c"), " meas tran access1b3 trig v(clk) val=9.0e-01 rise=1 td=79.0n"
                               " targ v(q3) val=9.0e-01 fall=1 td=79.0n failed!\n"
                               "t_access_ns = 2.0000e+10\n")):
        run = tmp_path / "access_fast" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(log + extra)
    study = plot_datasheet.access_study(tmp_path, "access_fast")
    assert list(study.values()) == [pytest.approx(3.8217)]
