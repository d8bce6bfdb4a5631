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
         "write_pulse_fast", "write_pulse_lv", "reset_during_write", "reset_readback", "input_window_fast",
         "input_window_lv"]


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


def changes(wave):
    """(start_ns, new level) of every edge of a PWL text."""
    points = [(float(t[:-1]), int(v == "{vdd}")) for t, v in zip(wave.split()[::2], wave.split()[1::2])]
    return [(round(t0, 4), new) for (t0, old), (_, new) in zip(points, points[1:]) if old != new]


def deck_sources(deck):
    return {line.split()[0][1:].upper(): line[line.index("pwl(") + 4:-1]
            for line in (ROOT / f"benches/{deck}.sp").read_text().splitlines()
            if line.startswith("v") and "pwl(" in line}


INPUTS = ["CEN", "WEN"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(16)]


def group(pin):
    return pin if pin in ("CEN", "WEN") else pin[0]


@pytest.mark.parametrize("setup, hold", [(0.5, 2.0), (3.0, 0.5)])
def test_inputs_held_only_within_their_window(setup, hold):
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
            # before the window an input is the complement of the value it carries in it
            assert level(waves[pin], rise - setup - 0.01) == 1 - value, (index, pin)
            assert level(waves[pin], rise - 100 + 0.51) == 1 - value, (index, pin)


def test_window_edges_in_the_pwl():
    benches = load_benches()
    stimulus = benches.Stimulus(20.0, 0.1, 0, limits={"CEN": (0.5, 0.2), "WEN": (0.6, 1.15), "A": (0.3, 0.7),
                                                     "D": (0.1, 1.2)})
    stimulus.add("write", 5, 0x0001)
    stimulus.add("read", 4)
    stimulus.add("disabled", 5, 0x0000)
    waves = stimulus.pins()
    assert changes(waves["CLK"])[:2] == [(20.0, 1), (30.0, 0)]
    assert changes(waves["CEN"])[1:] == [(19.5, 0), (20.2, 1), (39.5, 0), (40.2, 1), (50.0, 0), (59.5, 1), (60.2, 0)]
    assert changes(waves["WEN"])[1:] == [(19.4, 0), (21.15, 1), (30.0, 0), (39.4, 1), (41.15, 0), (50.0, 1),
                                         (59.4, 0), (61.15, 1)]
    assert changes(waves["A0"]) == [(19.7, 1), (20.7, 0), (30.0, 1), (39.7, 0), (40.7, 1), (50.0, 0), (59.7, 1),
                                    (60.7, 0)]
    # data only in the write and the disabled write
    assert changes(waves["D0"]) == [(19.9, 1), (21.2, 0), (50.0, 1), (59.9, 0), (61.2, 1)]


@pytest.mark.parametrize("limits", [{"A": (10.0, 0.7)}, {"A": (0.3, 9.95)}, {"A": (-0.5, 0.55)}, {"A": (0.3, -0.3)}])
def test_windows_must_fit_the_cycle(limits):
    benches = load_benches()
    stimulus = benches.Stimulus(20.0, 0.1, 0, limits={"CEN": (0.5, 0.2), "WEN": (0.6, 1.15), "D": (0.1, 1.2),
                                                     **limits})
    stimulus.add("read", 3)
    with pytest.raises(ValueError, match="A window"):
        stimulus.pins()


def test_windows_fit_up_to_the_falling_edges():
    benches = load_benches()
    stimulus = benches.Stimulus(20.0, 0.1, 0, limits={"CEN": (9.9, 9.9), "WEN": (0.05, 0.05), "A": (0.35, -0.2),
                                                     "D": (0.1, 1.2)})
    stimulus.add("write", 3, 1)
    stimulus.pins()


@pytest.mark.parametrize("deck, period", [("pattern_fast", 20.0), ("pattern_lv", 200.0)])
def test_pattern_decks_change_inputs_at_the_falling_edge(deck, period):
    sources = deck_sources(deck)
    clock = changes(sources["CLK"])
    assert len(clock) == 128 and all(round(time % period, 4) == (0 if new else period / 2) for time, new in clock)
    for pin in INPUTS:
        # the first level follows the supply ramp
        found = [time for time, _ in changes(sources[pin]) if time > 0]
        assert found and all(round(time % period, 4) == period / 2 for time in found), pin


@pytest.mark.parametrize("deck, limits", [("input_window_fast", "LIMITS_FAST"), ("input_window_lv", "LIMITS_LV")])
def test_input_window_edges_sit_on_the_limits(deck, limits):
    table = getattr(load_benches(), limits)
    sources = deck_sources(deck)
    rises = [time for time, new in changes(sources["CLK"]) if new == 1]
    assert len(rises) == 6
    data_cycles = {0, 2, 3}
    for pin in INPUTS:
        setup, hold = table[group(pin)]
        found = changes(sources[pin])
        edges = {"setup": set(), "hold": set()}
        for index, rise in enumerate(rises):
            at_setup = [new for time, new in found if time == round(rise - setup, 4)]
            at_hold = [new for time, new in found if time == round(rise + hold, 4)]
            if pin[0] == "D" and index not in data_cycles:
                assert not at_setup and not at_hold, (pin, index)
                continue
            # one change into the window and one out of it, of opposite levels
            assert len(at_setup) == 1 and at_hold == [1 - at_setup[0]], (pin, index)
            edges["setup"].add(at_setup[0])
            edges["hold"].add(at_hold[0])
        assert edges == {"setup": {0, 1}, "hold": {0, 1}}, pin


def test_input_window_cycles():
    sources = deck_sources("input_window_fast")
    rises = [time for time, new in changes(sources["CLK"]) if new == 1]
    limits = load_benches().LIMITS_FAST
    # each pin read in the middle of its own window around the edge
    inside = lambda pin, index: level(sources[pin], rises[index] + (limits[group(pin)][1] - limits[group(pin)][0]) / 2)
    assert [inside("CEN", index) for index in range(6)] == [0, 0, 0, 1, 0, 0]
    assert [inside("WEN", index) for index in range(6)] == [0, 1, 0, 0, 1, 1]
    rows = [sum(inside(f"A{bit}", index) << bit for bit in range(4)) for index in range(6)]
    assert rows == [5, 5, 10, 5, 10, 5]
    words = [sum(inside(f"D{bit}", index) << bit for bit in range(16)) for index in (0, 2, 3)]
    assert words == [0x5A3C, 0xA5C3, 0xA5C3]


@pytest.mark.parametrize("deck", ["input_window_fast", "input_window_lv"])
def test_input_window_expects_held_and_read_words(deck):
    text = (ROOT / f"benches/{deck}.sp").read_text().splitlines()
    expected = [0x0000, 0x5A3C, 0x5A3C, 0x5A3C, 0xA5C3, 0x5A3C]
    for index, word in enumerate(expected):
        terms = [line for line in text if line.startswith(f"let wrong{index} = ")]
        assert len(terms) == 1
        for bit in range(16):
            compare = "lt" if (word >> bit) & 1 else "gt"
            assert f"(c{index}b{bit} {compare} half)" in terms[0], (index, bit)
        words = [line for line in text if line.startswith("let errors = errors + ") and f"wrong{index}" in line]
        assert words == [f"let errors = errors + wrong{index}" + (f" + (wrong{index} gt 0)" if index in (1, 4, 5)
                                                                 else "")]
    # every measure starts from a value that no node reaches, and the figure needs all 96
    measures = [line.split()[2] for line in text if line.startswith("meas tran ")]
    assert len(measures) == 96
    for name in measures:
        assert text.index(f"let {name} = -1000") < text.index(next(line for line in text if f" {name} " in line
                                                                    and line.startswith("meas")))
        assert f"let measured = measured + ({name} gt -100)" in text
    stop = float(next(line for line in text if line.startswith(".tran")).split()[2][:-1])
    times = [float(line.split("at=")[1][:-1]) for line in text if line.startswith("meas tran ")]
    assert max(times) < stop
    guard = text.index("if measured eq 96")
    assert text[guard + 1] == "  print bit_errors" and text[guard + 2] == "else"
    assert [line for line in text if "print" in line] == ["  print bit_errors"]
