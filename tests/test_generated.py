# ----------------------------------------------------------------------------
# test_generated.py: committed netlists and decks match their generators
# ----------------------------------------------------------------------------

import importlib.util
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


def load_benches():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches/make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level(wave, time_ns):
    """Logic level of a PWL text at a time, 1 above half of vdd."""
    points = [(float(t[:-1]), v == "{vdd}") for t, v in zip(wave.split()[::2], wave.split()[1::2])]
    before = [value for t, value in points if t <= time_ns]
    after = [value for t, value in points if t >= time_ns] or before[-1:]
    assert before and before[-1] == after[0], f"{time_ns} ns is inside an edge"
    return int(before[-1])


@pytest.mark.parametrize("setup, hold", [(0.5, 2.0), (3.0, 0.5)])
def test_pattern_inputs_held_only_within_their_window(setup, hold):
    benches = load_benches()
    limits = {group: (setup, hold) for group in ("CEN", "WEN", "A", "D")}
    stimulus = benches.Stimulus(200.0, 0.5, 1, limits=limits)
    stimulus.add("write", 5, 0x00FF)
    stimulus.add("write", 5, 0x00FF)
    stimulus.add("read", 9)
    waves = stimulus.pins()
    expected = [{"CEN": 0, "WEN": 0, "A0": 1, "A1": 0, "A3": 0, "D0": 1, "D15": 0}] * 2
    expected.append({"CEN": 0, "WEN": 1, "A0": 1, "A1": 0, "A3": 1})
    for index, values in enumerate(expected):
        rise = stimulus.rise(index)
        assert level(waves["CLK"], rise - 0.01) == 0 and level(waves["CLK"], rise + 0.5) == 1
        for pin, value in values.items():
            assert level(waves[pin], rise - setup + 0.5) == value, (index, pin)
            assert level(waves[pin], rise + hold) == value, (index, pin)
            assert level(waves[pin], rise + hold + 0.51) == 1 - value, (index, pin)
            if index:
                # between windows an input is the complement of the value it last carried
                assert level(waves[pin], rise - setup - 0.01) == 1 - expected[index - 1][pin], (index, pin)


def test_pattern_windows_must_fit_the_cycle():
    benches = load_benches()
    stimulus = benches.Stimulus(20.0, 0.1, 0, limits={"CEN": (0.5, 0.2), "WEN": (0.6, 1.15), "A": (10.0, 10.0),
                                                     "D": (0.1, 1.2)})
    stimulus.add("read", 3)
    with pytest.raises(ValueError, match="A window"):
        stimulus.pins()


@pytest.mark.parametrize("deck, limits, edge", [("pattern_fast", "LIMITS_FAST", 0.1), ("pattern_lv", "LIMITS_LV", 0.5)])
def test_pattern_decks_present_inputs_at_the_limits(deck, limits, edge):
    setup, hold = getattr(load_benches(), limits)["CEN"]
    sources = {line.split()[0]: line[line.index("pwl(") + 4:-1] for line in (ROOT / f"benches/{deck}.sp").read_text()
               .splitlines() if line.startswith("v") and "pwl(" in line}
    clock = sources["vclk"].split()
    rises = [float(time[:-1]) for time, value, after in zip(clock[0::2], clock[1::2], clock[3::2])
             if value == "{0}" and after == "{vdd}"]
    assert len(rises) == 64
    for rise in rises:
        assert level(sources["vcen"], rise - setup + edge) == 0 and level(sources["vcen"], rise + hold) == 0
        assert level(sources["vcen"], rise - setup - 0.01) == 1 and level(sources["vcen"], rise + hold + edge + 0.01) == 1
