#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py: datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 scripts/plot_datasheet.py SPEC_DIR OUT_DIR"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import margins  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAVE_NAMES    = ("CLK", "RWL15", "RBL15", "SAE15", "Q15")
CORNERS       = ("tt", "ss", "ff", "sf", "fs")

FAST_LIMIT_NS = 5.0
LV_LIMIT_NS   = 100.0
FAST_READ     = ("ss", 1.62, 70.0)
LV_READ       = ("ss", 1.1, 0.0)

# the hold and write margin summaries are given at mean minus this many sigma
SIGMAS = 4

# printed margins carry two decimals in mV, so their mean can differ by 5 uV
MEAN_TOLERANCE_MV = 0.01

FIGURE_SIZE = (6.0, 3.5)
DPI         = 100

TITLE_LINE = re.compile(r"^Circuit:\s*\*\s*run at (\w+), ([-+0-9.eE]+) v, ([-+0-9.eE]+) c\b", re.IGNORECASE)
SAMPLE_DIR = re.compile(r"^(.+)_sample_(\d+)$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def need_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def need_dir(path):
    if not path.is_dir():
        raise PlotError(f"{path}: no such folder")
    return path


def read_values(spec):
    path = need_file(spec / "values.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        values.append(row)
    if not values:
        raise PlotError(f"{path}: no rows")
    return values


def read_log(path):
    with open(need_file(path), errors="replace") as handle:
        return handle.read().splitlines()


def read_point(path):
    """Corner, supply and temperature from the deck's title line in run.log."""
    for line in read_log(path):
        match = TITLE_LINE.match(line.strip())
        if match:
            try:
                return match.group(1).lower(), float(match.group(2)), float(match.group(3))
            except ValueError:
                raise PlotError(f"{path}: cannot read the title line {line.strip()!r}") from None
    raise PlotError(f"{path}: no 'Circuit: * run at' title line")


def read_figure(path, name):
    """The one 'name = number' line the bench printed."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    found = []
    for number, line in enumerate(read_log(path), start=1):
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is {match.group(1)!r}, not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is not finite")
        found.append(value)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines give {name}, expected exactly one")
    return found[0]


def read_waves(path):
    """Time and the five read signals from wrdata pairs of time and value."""
    rows = []
    with open(need_file(path)) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(WAVE_NAMES):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(WAVE_NAMES)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise PlotError(f"{path}: only {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite value")
    time = data[:, 0]
    if any(np.any(data[:, 2 * index] != time) for index in range(len(WAVE_NAMES))):
        raise PlotError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(WAVE_NAMES)}


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def point_name(where):
    """Folder name of a values.csv point ('ss temp=0 vdd=1.1, mean of ...')."""
    return where.split(",")[0].strip().replace(" ", "_").replace("=", "_")


def point_label(point):
    corner, vdd, temp = point
    return f"{corner}, {vdd:g} V, {temp:g} C"


def bench_points(spec, bench):
    folder = need_dir(spec / bench)
    points = {}
    for run in sorted(entry for entry in folder.iterdir() if entry.is_dir()):
        point = read_point(run / "run.log")
        if point in points:
            raise PlotError(f"{folder}: {run.name} and {points[point].name} are both {point_label(point)}")
        points[point] = run
    if not points:
        raise PlotError(f"{folder}: no runs")
    return points


def corner_order(point):
    corner, vdd, temp = point
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, corner, vdd, temp


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

def sample_runs(spec, bench):
    """Sample folders of a bench, grouped by point and ordered by number."""
    folder = need_dir(spec / bench)
    groups = {}
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        match = SAMPLE_DIR.match(entry.name)
        if not match:
            raise PlotError(f"{entry}: not a <point>_sample_<n> folder")
        groups.setdefault(match.group(1), []).append((int(match.group(2)), entry))
    if not groups:
        raise PlotError(f"{folder}: no samples")
    return {point: sorted(runs) for point, runs in groups.items()}


def measure(path, function):
    try:
        return 1000 * function(str(need_file(path)))
    except margins.MarginError as error:
        raise PlotError(str(error)) from None


def check_mean(spec, values, row_prefix, point, mean, count):
    """The sampled mean must be the one the run reported in values.csv."""
    path = spec / "values.csv"
    rows = [row for row in values
            if row["row"].startswith(row_prefix) and point_name(row["where"]) == point
            and "mean of" in row["where"]]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} {row_prefix}* mean rows for {point}, expected one")
    row = rows[0]
    if f"mean of {count} samples" not in row["where"]:
        raise PlotError(f"{path}: {row['row']} is '{row['where']}', but {count} samples were found")
    if abs(row["value"] - mean) > MEAN_TOLERANCE_MV:
        raise PlotError(f"{path}: {row['row']} is {row['value']:.3f} mV, the samples give {mean:.3f} mV")


def margin_study(spec, values, bench, data_name, function, row_prefix):
    """Worst point by mean minus SIGMAS sigma, with its lowest sample."""
    study = None
    for point, runs in sample_runs(spec, bench).items():
        if len(runs) < 2:
            raise PlotError(f"{spec / bench}: {point} has only {len(runs)} sample")
        numbers = [number for number, _ in runs]
        margin = np.array([measure(run / data_name, function) for _, run in runs])
        mean = float(margin.mean())
        sigma = float(margin.std(ddof=1))
        check_mean(spec, values, row_prefix, point, mean, len(runs))
        if study is None or mean - SIGMAS * sigma < study["floor"]:
            lowest = int(np.argmin(margin))
            study = {
                "point": read_point(runs[lowest][1] / "run.log"),
                "margin": margin,
                "mean": mean,
                "sigma": sigma,
                "floor": mean - SIGMAS * sigma,
                "sample": numbers[lowest],
                "path": str(runs[lowest][1] / data_name),
            }
    return study


# ----------------------------------------------------------------------------
# Read window
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_window(path, time, waves, vdd):
    """Clock edge, end of sensing and window around the last read wordline pulse."""
    half = vdd / 2
    rwl_rise = crossings(time, waves["RWL15"], half, True)
    rwl_fall = crossings(time, waves["RWL15"], half, False)
    if len(rwl_rise) == 0 or len(rwl_fall) == 0 or rwl_fall[-1] < rwl_rise[-1]:
        raise PlotError(f"{path}: no complete RWL pulse")
    start = rwl_rise[-1]

    clock = crossings(time, waves["CLK"], half, True)
    clock = clock[clock < start]
    if len(clock) == 0:
        raise PlotError(f"{path}: no CLK rise before the last RWL pulse")
    sense_end = crossings(time, waves["SAE15"], half, False)
    sense_end = sense_end[sense_end > start]
    if len(sense_end) == 0:
        raise PlotError(f"{path}: SAE does not fall after the last RWL pulse")

    # The last read is of word 0x0000 after a read of 0xFFFF, so Q15 must fall.
    edge, end = clock[-1], sense_end[0]
    q_fall = crossings(time, waves["Q15"], half, False)
    if not np.any((q_fall > edge) & (q_fall < end)):
        raise PlotError(f"{path}: Q15 does not fall in the read after {edge * 1e9:.2f} ns")

    margin = 0.1 * (end - edge)
    return edge, q_fall[q_fall > edge][0], edge - margin, end + margin


def read_study(spec, bench, wanted):
    points = bench_points(spec, bench)
    if wanted not in points:
        raise PlotError(f"{spec / bench}: no run at {point_label(wanted)}")
    run = points[wanted]
    path = run / "read_waves.dat"
    time, waves = read_waves(path)
    edge, valid, start, stop = read_window(path, time, waves, wanted[1])
    return {
        "point": wanted,
        "time": time,
        "waves": waves,
        "edge": edge,
        "valid": valid,
        "start": start,
        "stop": stop,
    }


FAILED_ACCESS = re.compile(r"meas tran access\d+b\d+ .*failed!")


def access_study(spec, bench):
    """Access time at each point; a point where a Q bit had no edge to time
    has no figure (signoff gives it none either) and is left out, with a
    line saying so."""
    study = {}
    for point, run in bench_points(spec, bench).items():
        if any(FAILED_ACCESS.search(line) for line in read_log(run / "run.log")):
            print(f"{bench} at {point}: a Q bit had no edge to time, so the point has no figure")
            continue
        study[point] = read_figure(run / "run.log", "t_access_ns")
    return study


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure(columns=1):
    return plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI)


def save(figure, out, name, spec):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI,
                   metadata={"Description": f"Generated by scripts/plot_datasheet.py from {spec}"})
    plt.close(figure)
    print(f"wrote {out / name}")


def draw_histogram(axis, study, label):
    axis.hist(study["margin"], bins=10, color="tab:gray", edgecolor="black", linewidth=0.5)
    axis.axvline(study["mean"], color="tab:blue", label=f"mean {study['mean']:.0f} mV")
    axis.axvline(study["floor"], color="tab:red", linestyle="--",
                 label=f"mean - {SIGMAS} sigma {study['floor']:.0f} mV")
    axis.set_xlabel(f"{label} (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(study['margin'])} mismatch samples", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")


def plot_butterfly(study, spec, out):
    curves = margins.read_curves(study["path"], margins.SNM_COLUMNS)
    figure, (left, right) = new_figure(2)

    left.plot(curves["v(sweep)"], curves["v(xa.qb)"], color="tab:blue", label="QB against forced Q")
    left.plot(curves["v(xb.q)"], curves["v(sweep)"], color="tab:orange", label="Q against forced QB")
    left.set_aspect("equal")
    left.set_xlabel("Q (V)")
    left.set_ylabel("QB (V)")
    snm = study["margin"][np.argmin(study["margin"])]
    left.set_title(f"sample {study['sample']}, lowest SNM {snm:.0f} mV", fontsize=9)
    left.legend(fontsize=7, loc="upper right")

    draw_histogram(right, study, "hold SNM")
    figure.suptitle(f"Hold SNM, schematic bit cell, {point_label(study['point'])}", fontsize=10)
    save(figure, out, "butterfly.png", spec)


def plot_write_margin(study, spec, out):
    curves = margins.read_curves(study["path"], margins.WM_COLUMNS)
    wordline = curves["v(wwl)"]
    figure, (left, right) = new_figure(2)

    left.plot(wordline, curves["v(xa.q)"], color="tab:blue", label="Q, write 0")
    left.plot(wordline, curves["v(xa.qb)"], color="tab:blue", linestyle=":", label="QB, write 0")
    left.plot(wordline, curves["v(xb.q)"], color="tab:orange", label="Q, write 1")
    left.plot(wordline, curves["v(xb.qb)"], color="tab:orange", linestyle=":", label="QB, write 1")
    left.set_xlabel("WWL (V)")
    left.set_ylabel("storage node (V)")
    margin = study["margin"][np.argmin(study["margin"])]
    left.set_title(f"sample {study['sample']}, lowest margin {margin:.0f} mV", fontsize=9)
    left.legend(fontsize=7, loc="center left")

    draw_histogram(right, study, "write margin")
    figure.suptitle(f"Write margin, schematic bit cell, {point_label(study['point'])}", fontsize=10)
    save(figure, out, "write_margin.png", spec)


def plot_read(study, mode, spec, out, name):
    time = study["time"]
    window = (time >= study["start"]) & (time <= study["stop"])
    shown = (time[window] - study["edge"]) * 1e9
    figure, axis = new_figure()

    for signal, colour in zip(WAVE_NAMES, ("black", "tab:green", "tab:blue", "tab:orange", "tab:red")):
        axis.plot(shown, study["waves"][signal][window], color=colour, label=signal)
    valid_ns = (study["valid"] - study["edge"]) * 1e9
    axis.axvline(valid_ns, color="gray", linestyle="--", linewidth=0.8, label=f"Q15 at {valid_ns:.2f} ns")
    axis.set_xlabel("time from CLK rise (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axis.set_title(f"Read of word 0x0000, {mode}, {point_label(study['point'])}, extracted column",
                   fontsize=10)
    save(figure, out, name, spec)


def draw_access(axis, access, limit, title):
    corners = sorted({point[0] for point in access}, key=lambda corner: corner_order((corner, 0, 0)))
    series = sorted({point[1:] for point in access})
    for index, (vdd, temp) in enumerate(series):
        marked = sorted((point for point in access if point[1:] == (vdd, temp)), key=corner_order)
        offset = 0.12 * (index - (len(series) - 1) / 2)
        axis.plot([corners.index(point[0]) + offset for point in marked], [access[point] for point in marked],
                  marker="os^vD<>"[index % 7], linestyle="none", label=f"{vdd:g} V, {temp:g} C")
    axis.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g} ns")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylim(0, max(1.5 * limit, 1.1 * max(access.values())))
    axis.set_xlabel("corner")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper center", ncol=2)


def plot_access(fast, lv, spec, out):
    figure, (left, right) = new_figure(2)
    draw_access(left, fast, FAST_LIMIT_NS, "fast mode")
    draw_access(right, lv, LV_LIMIT_NS, "low-voltage mode")
    left.set_ylabel("access time (ns)")
    figure.suptitle("Read access time, extracted column", fontsize=10)
    save(figure, out, "access.png", spec)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: plot_datasheet.py SPEC_DIR OUT_DIR", file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])

    # every input is read and checked before the first figure is drawn
    try:
        need_dir(spec)
        values = read_values(spec)
        snm = margin_study(spec, values, "hold_snm", "hold_snm.dat", margins.hold_snm, "hold_snm_mean")
        wm = margin_study(spec, values, "write_margin", "write_margin.dat", margins.write_margin,
                          "write_margin_mean")
        read_fast = read_study(spec, "access_fast", FAST_READ)
        read_lv = read_study(spec, "access_lv", LV_READ)
        fast = access_study(spec, "access_fast")
        lv = access_study(spec, "access_lv")
    except (PlotError, OSError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(out, exist_ok=True)
    plot_butterfly(snm, spec, out)
    plot_write_margin(wm, spec, out)
    plot_read(read_fast, "fast mode", spec, out, "read_fast.png")
    plot_read(read_lv, "low-voltage mode", spec, out, "read_lv.png")
    plot_access(fast, lv, spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
