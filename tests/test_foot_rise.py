"""Foot-rise measurement of the access benches, run in ngspice on known feet."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def foot_lines():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches/make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.foot_rise("v(foot)", "0.5n")


def measure(tmp_path, foot, rwl, vdd, stop_ns):
    """rfoot_peak_mv of the bench's lines on PWL feet, or None if none is printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def pwl(points):
        return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)

    deck = [
        "foot rise on a known foot",
        f"vfoot foot 0 pwl({pwl(foot)})",
        f"vrwl rwl 0 pwl({pwl(rwl)})",
        "rfoot foot 0 1k",
        "rrwl rwl 0 1k",
        f".tran 0.01n {stop_ns}n",
        ".control",
        "run",
        f"let half = {vdd / 2}",
        "let tenth = half / 5",
        "let ninetenths = half * 1.8",
        "meas tran t_read_end when v(rwl)=$&ninetenths fall=1 td=0.5n",
        *foot_lines(),
        "print rfoot_peak_mv",
        ".endc",
        ".end",
    ]
    path = tmp_path / "foot.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(r"^rfoot_peak_mv = (\S+)", result.stdout, re.M)
    return float(found[-1]) if found else None


def ns(points):
    return [(t * 1e-9, v) for t, v in points]


# a read word line from 11.1 to 15.5 ns
RWL = ns([(0, 0), (11, 0), (11.1, 1.8), (15.5, 1.8), (15.6, 0)])


def test_rise_after_a_bump_ahead_of_the_edge(tmp_path):
    # The foot first rises to 1.8 V (coupling from the word line), then falls,
    # then rises to 40 mV under the read currents: the answer is 40 mV.
    foot = ns([(0, 1.62), (10, 1.62), (10.5, 1.8), (11, 1.62), (11.5, 0.0), (12, 0.005), (13, 0.040),
               (14, 0.030), (15, 0.035), (17, 0.035)])
    assert measure(tmp_path, foot, RWL, 1.8, 17) == pytest.approx(40.0, abs=0.5)


def test_rise_is_not_halved_or_turned(tmp_path):
    # 80 mV, twice the case above, read as itself
    foot = ns([(0, 1.62), (11, 1.62), (11.5, 0.0), (12, 0.005), (13, 0.080), (15, 0.035), (17, 0.035)])
    assert measure(tmp_path, foot, RWL, 1.8, 17) == pytest.approx(80.0, abs=0.5)


def test_recorded_foot_at_fs(tmp_path):
    rows = [tuple(float(x) for x in line.split()) for line in (CASES / "foot_fs.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    # times from 80 ns, where the recording starts
    foot = [(t - 80e-9, f) for t, f, _ in rows]
    rwl = [(t - 80e-9, w) for t, _, w in rows]
    # the answer from the samples: the highest foot from its first sample
    # that does not fall, after it has fallen through 10 % of 1.62 V, to the
    # word line's fall through 90 %
    tenth_fall = next(i for i in range(1, len(foot)) if foot[i - 1][1] > 0.162 >= foot[i][1])
    low = next(i for i in range(tenth_fall, len(foot) - 1) if foot[i + 1][1] >= foot[i][1])
    end = next(i for i in range(low, len(rwl)) if rwl[i - 1][1] > 1.458 >= rwl[i][1])
    expected = max(f for _, f in foot[low:end + 1]) * 1000
    assert 20 < expected < 50
    got = measure(tmp_path, foot, rwl, 1.62, 4.4)
    assert got == pytest.approx(expected, abs=1.0)


def test_rise_from_a_bottom_above_ground(tmp_path):
    # bottom at 30 mV, then 45 mV under the read currents: the foot's level
    # is what the row limits, so the answer is 45 mV
    foot = ns([(0, 1.62), (11, 1.62), (11.5, 0.03), (12, 0.030), (13, 0.045), (17, 0.035)])
    assert measure(tmp_path, foot, RWL, 1.8, 17) == pytest.approx(45.0, abs=0.5)


def test_foot_still_falling_at_the_end_is_read_there(tmp_path):
    # falls slowly through the whole read: its level when RWL falls
    foot = ns([(0, 1.62), (11, 1.62), (11.2, 0.15), (15.55, 0.06), (16, 0.0), (17, 0.01)])
    got = measure(tmp_path, foot, RWL, 1.8, 17)
    assert got == pytest.approx(60.0, abs=3.0)


def test_foot_that_never_falls_fails_the_row(tmp_path):
    # no falling edge: either no figure or one over the 100 mV row
    foot = ns([(0, 1.62), (17, 1.62)])
    got = measure(tmp_path, foot, RWL, 1.8, 17)
    assert got is None or got > 100
