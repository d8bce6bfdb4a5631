#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_settle_lv.py: low-voltage settle margin of the routed sequencer
# ----------------------------------------------------------------------------
"""Low-voltage counterpart of the flow's wlen_settle_margin_ns, in ngspice.

The margin of an output is CLK to GO plus its limit from flow_wlen.py at the
same point, less its own edge, all at the sequencer's pins as in the flow's
data checks: GO to WLEN for RD and WR, and the allowances that take off the
predecoder for A_Q[1:0] and A_Q[3:2]. The margin of an access is that of its
worst output. The sequencer is the routed netlist with its extracted net
capacitance. A failed run or a missing figure stops the script with a
non-zero exit.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_compare  # noqa: E402
import flow_deck  # noqa: E402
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

# limit of each output, a key of flow_wlen.corner_limits
LIMITS = {"rd": "go_to_wlen", "wr": "go_to_wlen", "aq0": "pa", "aq1": "pa", "aq2": "pb", "aq3": "pb"}

# DONE clears GO a fifth of a cycle after the edge, so every edge of an
# access must come before it
LATEST_FRACTION = 0.2


class SettleError(flow_deck.DeckError):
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


def output_limits(limits):
    """{output: ns after GO} from GO to WLEN and the A_Q allowances."""
    if not 0 < limits.get("go_to_wlen", 0) < flow_wlen.LONGEST:
        raise SettleError(f"GO to WLEN of {limits.get('go_to_wlen')} ns is not a delay")
    for key in ("pa", "pb"):
        if key not in limits or not math.isfinite(limits[key]) or abs(limits[key]) >= flow_wlen.LONGEST:
            raise SettleError(f"allowance {key} of {limits.get(key)} ns is not a limit")
    return {signal: limits[key] for signal, key in LIMITS.items()}


def access_margins(delays, limits):
    """[{output: margin}] of each access, in ns."""
    allowed = output_limits(limits)
    margins = []
    for index, (_, outputs) in enumerate(ACCESSES, start=1):
        try:
            go = delays[f"clk_to_go_{index}_ns"]
            margins.append({signal: go + allowed[signal] - delays[f"clk_to_{signal}_{index}_ns"]
                            for signal in outputs})
        except KeyError as missing:
            raise SettleError(f"no delay {missing}")
    return margins


def worst_output(margins, signals=None):
    """(output, margin) of the smallest margin, among signals if given."""
    chosen = {signal: margin for signal, margin in margins.items() if signals is None or signal in signals}
    if not chosen:
        raise SettleError("no output to choose from")
    signal = min(chosen, key=chosen.get)
    return signal, chosen[signal]


def worst(items):
    """The item with the smallest margin, the second field of each."""
    if not items:
        raise SettleError("no margin to choose from")
    return min(items, key=lambda item: item[1])


def simulate(root, work, netlist, process, vdd, temp):
    """Run settle_lv.sp at one point and return its delays."""
    log = flow_deck.run_deck(root / "flow/settle_lv.sp", work, f"settle_{process}_{vdd}_{temp}",
                             {"NETLIST": netlist, "PROCESS": process, "TEMP": temp, "VDD": vdd})
    return crossings(log)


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
        groups = {"A_Q": ("aq0", "aq1", "aq2", "aq3"), "RD and WR": ("rd", "wr")}
        for process, vdd, temp in POINTS:
            delays = simulate(root, work, netlist, process, vdd, temp)
            decoder = flow_wlen.simulate(root, work, process, vdd, temp)
            limits = flow_wlen.corner_limits([decoder])
            print(flow_wlen.describe(process, vdd, temp, decoder), flush=True)
            margins = access_margins(delays, limits)
            for index, ((kind, _), access) in enumerate(zip(ACCESSES, margins), start=1):
                go = delays[f"clk_to_go_{index}_ns"]
                text = []
                for group, signals in groups.items():
                    signal, margin = worst_output(access, signals)
                    settle = delays[f"clk_to_{signal}_{index}_ns"]
                    text.append(f"{group} {margin:.3f} ns ({PINS[signal]} at {settle:.3f} ns)")
                print(f"{process} {vdd} V {temp} C access {index} ({kind}), GO at {go:.3f} ns: "
                      + ", ".join(text), flush=True)
            for group, signals in groups.items():
                own = [worst_output(access, signals) for access in margins]
                index = min(range(len(own)), key=lambda item: own[item][1])
                print(f"{process} {vdd} V {temp} C {group} margin {own[index][1]:.3f} ns "
                      f"({PINS[own[index][0]]}, access {index + 1})", flush=True)
            points.append((f"{process}_{temp}c", min(worst_output(access)[1] for access in margins)))
    except (OSError, subprocess.CalledProcessError, flow_deck.DeckError) as error:
        sys.exit(f"flow_settle_lv: {error}")

    for name, margin in points:
        print(f"wlen_settle_lv_{name}_ns = {margin:.3f}")
    print(f"wlen_settle_margin_lv_ns = {worst(points)[1]:.3f}")


if __name__ == "__main__":
    main()
