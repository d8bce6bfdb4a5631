#!/usr/bin/env python3
"""Hold SNM and write margin of the bit cell from ngspice wrdata curves.

    python3 tools/margins.py snm FILE    prints snm_mv = X
    python3 tools/margins.py wm FILE     prints wm_mv = X
"""
# ----------------------------------------------------------------------------
# margins.py: bit cell hold SNM and write margin
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

SNM_COLUMNS = ("v(sweep)", "v(xa.qb)", "v(xb.q)", "v(vdd)")
WM_COLUMNS = ("v(wwl)", "v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)", "v(vdd)")

# the sweep must end within this fraction of the supply
SUPPLY_TOLERANCE = 0.005


class MarginError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_curves(path, columns):
    """Return the named columns of a wrdata file (wr_vecnames, wr_singlescale)."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MarginError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MarginError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MarginError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MarginError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise MarginError(f"{path}: only {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in columns}


def supply(curves, path):
    vdd = curves["v(vdd)"]
    if vdd.max() - vdd.min() > 1e-6 or vdd[0] <= 0:
        raise MarginError(f"{path}: supply column is not one positive value")
    value = float(vdd[0])
    expected = os.environ.get("SIGNOFF_VDD")
    if expected is not None and abs(float(expected) - value) > SUPPLY_TOLERANCE * value:
        raise MarginError(f"{path}: supply {value} V, SIGNOFF_VDD is {expected} V")
    return value


def check_sweep(sweep, vdd, path):
    if np.any(np.diff(sweep) <= 0):
        raise MarginError(f"{path}: sweep is not increasing")
    if abs(sweep[0]) > SUPPLY_TOLERANCE * vdd:
        raise MarginError(f"{path}: sweep starts at {sweep[0]} V, not 0")
    if sweep[-1] < (1 - SUPPLY_TOLERANCE) * vdd:
        raise MarginError(f"{path}: sweep ends at {sweep[-1]} V, never reaches the supply {vdd} V")


# ----------------------------------------------------------------------------
# Hold SNM
# ----------------------------------------------------------------------------

def butterfly_snm(x_forced, y_read, y_forced, x_read):
    """Side of the largest square in the smaller lobe of a butterfly.

    Curve A is y = fA(x) (x forced), curve B is x = fB(y) (y forced). Both are
    rotated onto the diagonal c = y - x, where each decreasing curve is single
    valued in w = x + y. A square between the curves has its diagonal on a line
    of constant c, so its side is half the w distance between the curves. A
    cell with one stable state leaves only a sliver of one sign, so its SNM
    comes out near zero.
    """
    rotated = []
    for c, w in ((y_read - x_forced, y_read + x_forced), (y_forced - x_read, y_forced + x_read)):
        step = np.diff(c)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise MarginError("a transfer curve is not monotonic")
        order = np.argsort(c)
        rotated.append((c[order], w[order]))
    (c_a, w_a), (c_b, w_b) = rotated

    # common diagonal range
    low = max(c_a[0], c_b[0])
    high = min(c_a[-1], c_b[-1])
    if not high > low:
        raise MarginError("the curves share no diagonal range")
    grid = np.linspace(low, high, 4001)
    difference = np.interp(grid, c_a, w_a) - np.interp(grid, c_b, w_b)

    # The stable crossings can sit just outside the common range, so each lobe
    # is taken as the largest excursion of one sign rather than between crossings.
    positive = difference.max()
    negative = -difference.min()
    if positive <= 0 or negative <= 0:
        raise MarginError("the curves never cross")
    return float(min(positive, negative) / 2)


def hold_snm(path):
    curves = read_curves(path, SNM_COLUMNS)
    vdd = supply(curves, path)
    sweep = curves["v(sweep)"]
    check_sweep(sweep, vdd, path)
    try:
        return butterfly_snm(sweep, curves["v(xa.qb)"], sweep, curves["v(xb.q)"])
    except MarginError as error:
        raise MarginError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

def flip_voltage(wordline, node, node_bar, path, label):
    """Wordline voltage where node - node_bar first changes sign."""
    difference = node - node_bar
    if difference[0] == 0:
        raise MarginError(f"{path}: {label} starts undecided")
    changed = np.nonzero(np.sign(difference) != np.sign(difference[0]))[0]
    if len(changed) == 0:
        raise MarginError(f"{path}: {label} never flips")
    k = changed[0]
    fraction = difference[k - 1] / (difference[k - 1] - difference[k])
    return float(wordline[k - 1] + fraction * (wordline[k] - wordline[k - 1]))


def write_margin(path):
    curves = read_curves(path, WM_COLUMNS)
    vdd = supply(curves, path)
    wordline = curves["v(wwl)"]
    check_sweep(wordline, vdd, path)

    # xa holds 1 and is written to 0, xb holds 0 and is written to 1
    if not curves["v(xa.q)"][0] > curves["v(xa.qb)"][0]:
        raise MarginError(f"{path}: xa does not start at Q = 1")
    if not curves["v(xb.q)"][0] < curves["v(xb.qb)"][0]:
        raise MarginError(f"{path}: xb does not start at Q = 0")
    flip_zero = flip_voltage(wordline, curves["v(xa.q)"], curves["v(xa.qb)"], path, "xa")
    flip_one = flip_voltage(wordline, curves["v(xb.q)"], curves["v(xb.qb)"], path, "xb")
    return min(vdd - flip_zero, vdd - flip_one)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3 or argv[1] not in ("snm", "wm"):
        print("usage: margins.py snm|wm FILE", file=sys.stderr)
        return 2
    try:
        if argv[1] == "snm":
            print(f"snm_mv = {1000 * hold_snm(argv[2]):.2f}")
        else:
            print(f"wm_mv = {1000 * write_margin(argv[2]):.2f}")
    except MarginError as error:
        print(f"margins.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
