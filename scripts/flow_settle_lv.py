#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_settle_lv.py: low-voltage settle margin of the routed sequencer
# ----------------------------------------------------------------------------
"""Low-voltage counterpart of the flow's wlen_settle_margin_ns, in ngspice.

The margin of an access is CLK to GO plus the decoder's GO to WLEN delay at
the same point, less the latest A_Q, RD or WR edge, all at the sequencer's
pins as in the flow's data checks. The sequencer is the routed netlist with
its extracted net capacitance. A failed run or a missing figure stops the
script with a non-zero exit.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_compare  # noqa: E402
import flow_wlen  # noqa: E402

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINTS = (("ss", 1.1, 0), ("ss", 1.1, 70), ("ff", 1.1, 0), ("ff", 1.1, 70))

# edges that settle_lv.sp measures in each access
ACCESSES = (
    ("read", ("rd", "aq0", "aq1", "aq2", "aq3")),
    ("write", ("rd", "wr", "aq0", "aq1", "aq2", "aq3")),
    ("read", ("rd", "wr", "aq0", "aq1", "aq2", "aq3")),
)

PINS = {"rd": "RD", "wr": "WR", "aq0": "A_Q[0]", "aq1": "A_Q[1]", "aq2": "A_Q[2]", "aq3": "A_Q[3]"}

# DONE clears GO a fifth of a cycle after the edge, so every edge of an
# access must come before it
LATEST_FRACTION = 0.2


class SettleError(Exception):
    pass


def crossing_names():
    """Names of the delays that settle_lv.sp prints, in ns."""
    names = []
    for index, (_, outputs) in enumerate(ACCESSES, start=1):
        names += [f"clk_to_{signal}_{index}_ns" for signal in ("go",) + outputs]
    return names


def crossings(log):
    """{name: ns} of the deck's delays, each printed exactly once."""
    found = {}
    for name in ("cycle_ns",) + tuple(crossing_names()):
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise SettleError(f"the deck printed no single {name}")
        if not re.fullmatch(NUMBER, values[0]):
            raise SettleError(f"unreadable {name} = {values[0]}")
        found[name] = float(values[0])
    cycle = found.pop("cycle_ns")
    if cycle <= 0:
        raise SettleError(f"cycle_ns = {cycle} is not a cycle")
    for name, value in found.items():
        if not 0 < value < LATEST_FRACTION * cycle:
            raise SettleError(f"{name} = {value} is outside its access")
    return found


def access_margins(delays, go_to_wlen):
    """(kind, margin, latest output) of each access, in ns."""
    if not 0 < go_to_wlen < 10:
        raise SettleError(f"GO to WLEN of {go_to_wlen} ns is not a delay")
    margins = []
    for index, (kind, outputs) in enumerate(ACCESSES, start=1):
        try:
            go = delays[f"clk_to_go_{index}_ns"]
            settle = {signal: delays[f"clk_to_{signal}_{index}_ns"] for signal in outputs}
        except KeyError as missing:
            raise SettleError(f"no delay {missing}")
        latest = max(settle, key=settle.get)
        margins.append((kind, go + go_to_wlen - settle[latest], latest))
    return margins


def worst(items):
    """The item with the smallest margin, the second field of each."""
    if not items:
        raise SettleError("no margin to choose from")
    return min(items, key=lambda item: item[1])


def simulate(root, work, netlist, process, vdd, temp):
    """Run settle_lv.sp at one point and return its delays."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SettleError("PDK_ROOT is not set")
    deck = (root / "flow/settle_lv.sp").read_text()
    for key, value in {"MODELS": f"{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice",
                       "KIT": f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                       "NETLIST": str(netlist), "PROCESS": process, "TEMP": str(temp),
                       "VDD": str(vdd)}.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck:
        raise SettleError("settle_lv.sp keeps a placeholder")
    stem = f"settle_{process}_{vdd}_{temp}"
    (work / f"{stem}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SettleError(f"ngspice failed on {stem}.sp, see {work / stem}.log")
    return crossings(run.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the netlists and runs")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    work = args.work.resolve()

    try:
        work.mkdir(parents=True, exist_ok=True)

        # routed netlist with net capacitance, and the decoder's leaf cells
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SettleError("PDK_ROOT is not set")
        kit = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        _, netlist = flow_compare.routed_netlists(root, kit, work)
        cells = sorted((root / "build/cells").glob("*.spice"))
        if not cells:
            raise SettleError("no leaf cells in build/cells, run make cells first")
        subprocess.run([sys.executable, root / "scripts/flow_cells.py", work / "cells.spice", *cells],
                       check=True)
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

        points = []
        for process, vdd, temp in POINTS:
            delays = simulate(root, work, netlist, process, vdd, temp)
            go_to_wlen = flow_wlen.simulate(root, work, process, vdd, temp)
            margins = access_margins(delays, go_to_wlen)
            for index, (kind, margin, latest) in enumerate(margins, start=1):
                go = delays[f"clk_to_go_{index}_ns"]
                settle = delays[f"clk_to_{latest}_{index}_ns"]
                print(f"{process} {vdd} V {temp} C access {index} ({kind}): GO {go:.3f} + WLEN "
                      f"{go_to_wlen:.3f} - {PINS[latest]} {settle:.3f} = {margin:.3f} ns", flush=True)
            kind, margin, latest = worst(margins)
            points.append((f"{process}_{temp}c", margin))
    except (OSError, subprocess.CalledProcessError, SettleError, flow_wlen.SimulationError) as error:
        sys.exit(f"flow_settle_lv: {error}")

    for name, margin in points:
        print(f"wlen_settle_lv_{name}_ns = {margin:.3f}")
    print(f"wlen_settle_margin_lv_ns = {worst(points)[1]:.3f}")


if __name__ == "__main__":
    main()
