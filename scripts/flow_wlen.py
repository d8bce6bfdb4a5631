#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_wlen.py: decoder delays for the flow's settle checks
# ----------------------------------------------------------------------------
"""Simulate flow/decoder_delay.sp for each Liberty corner of the flow at the
same process corner of the transistors and its fast-mode supply, 0 and 70 C.

Three limits in ns are written to the run folder for each corner, the
smallest of the two temperatures, where flow/run.sh hands them to the SDC and
the final report:

  go_to_wlen_<corner>_ns.txt    GO to WLEN, for RD and WR
  pa_allowance_<corner>_ns.txt  GO to PBR less the slowest PA line, for A_Q[1:0]
  pb_allowance_<corner>_ns.txt  GO to WLEN less the slowest PB line, for A_Q[3:2]

A_Q[1:0] reach only the PA lines, which meet PBR and PBW at the row drivers,
and A_Q[3:2] only the PB lines, which meet WLEN at the P-line gates.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_deck  # noqa: E402

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CORNERS = {
    "slow": (("ss", 1.62, 0), ("ss", 1.62, 70)),
    "fast": (("ff", 1.98, 0), ("ff", 1.98, 70)),
}

# states (A1 A0 and A3 A2 as numbers) that decoder_delay.sp steps through
STATES = (0, 1, 3, 2, 0, 3, 1, 0, 2, 1, 2, 3, 0)

# Every delay must be below this, in ns. The slowest seen is 4.5 ns at ss, 1.1 V.
LONGEST = 10.0


class SimulationError(flow_deck.DeckError):
    pass


def predecoder_names():
    """{group: names} of the predecoder delays that decoder_delay.sp prints."""
    names = {"pa": [], "pb": []}
    for step, (old, new) in enumerate(zip(STATES, STATES[1:]), start=1):
        for bit in (0, 1):
            if (old ^ new) >> bit & 1:
                for group, offset in (("pa", 0), ("pb", 2)):
                    names[group] += [f"{group}{old}_fall_{step}_a{bit + offset}_ns",
                                     f"{group}{new}_rise_{step}_a{bit + offset}_ns"]
    return names


def printed(log, name):
    """The one value of name that the deck printed, a delay in ns."""
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise SimulationError(f"the deck printed no single {name}")
    if not re.fullmatch(NUMBER, values[0]):
        raise SimulationError(f"unreadable {name} = {values[0]}")
    value = float(values[0])
    if not 0 < value < LONGEST:
        raise SimulationError(f"{name} = {value} is not a delay")
    return value


def go_to_wlen(log):
    """GO to WLEN delay printed by decoder_delay.sp, in ns."""
    return printed(log, "go_to_wlen_ns")


def decoder_delays(log):
    """GO to WLEN and PBR and the slowest PA and PB delays, in ns.

    Returns {"go_to_wlen", "go_to_pbr", "pa", "pb": ns, "pa_line", "pb_line":
    name of the slowest delay}.
    """
    delays = {"go_to_wlen": go_to_wlen(log), "go_to_pbr": printed(log, "go_to_pbr_ns")}
    if delays["go_to_pbr"] <= delays["go_to_wlen"]:
        raise SimulationError(f"PBR at {delays['go_to_pbr']} ns is not after WLEN")

    expected = predecoder_names()
    extra = set(re.findall(r"(?m)^(p[ab]\d_\w+_ns)\s*=", log)) - set(sum(expected.values(), []))
    if extra:
        raise SimulationError(f"the deck printed unexpected delays {sorted(extra)}")
    for group, names in expected.items():
        values = {name: printed(log, name) for name in names}
        slowest = max(values, key=values.get)
        delays[group] = values[slowest]
        delays[f"{group}_line"] = slowest
    return delays


def allowances(delays):
    """{"pa", "pb": ns} after GO that A_Q[1:0] and A_Q[3:2] may settle."""
    return {"pa": delays["go_to_pbr"] - delays["pa"], "pb": delays["go_to_wlen"] - delays["pb"]}


def corner_limits(points):
    """Smallest GO to WLEN and allowances over the points of one corner."""
    if not points:
        raise SimulationError("no point to take the limits from")
    return {"go_to_wlen": min(delays["go_to_wlen"] for delays in points),
            "pa": min(allowances(delays)["pa"] for delays in points),
            "pb": min(allowances(delays)["pb"] for delays in points)}


def simulate(root, folder, process, vdd, temp):
    """Run decoder_delay.sp at one point and return its delays."""
    log = flow_deck.run_deck(root / "flow/decoder_delay.sp", folder, f"decoder_{process}_{vdd}_{temp}",
                             {"PROCESS": process, "CELLS": (folder / "cells.spice").resolve(),
                              "TEMP": temp, "VDD": vdd})
    return decoder_delays(log)


def describe(process, vdd, temp, delays):
    """One line of the delays and allowances at a point."""
    allowed = allowances(delays)
    return (f"{process}, {vdd} V, {temp} C: GO to WLEN {delays['go_to_wlen']:.3f} ns, "
            f"GO to PBR {delays['go_to_pbr']:.3f} ns, "
            f"PA {delays['pa']:.3f} ns ({delays['pa_line'][:-3]}), "
            f"PB {delays['pb']:.3f} ns ({delays['pb_line'][:-3]}), "
            f"A_Q[1:0] allowed {allowed['pa']:.3f} ns, A_Q[3:2] allowed {allowed['pb']:.3f} ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path, help="run folder holding cells.spice")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    try:
        for corner, points in CORNERS.items():
            delays = [simulate(root, args.folder, *point) for point in points]
            for point, values in zip(points, delays):
                print(describe(*point, values), flush=True)
            limits = corner_limits(delays)
            (args.folder / f"go_to_wlen_{corner}_ns.txt").write_text(f"{limits['go_to_wlen']:.4f}\n")
            (args.folder / f"pa_allowance_{corner}_ns.txt").write_text(f"{limits['pa']:.4f}\n")
            (args.folder / f"pb_allowance_{corner}_ns.txt").write_text(f"{limits['pb']:.4f}\n")
    except (OSError, flow_deck.DeckError) as error:
        sys.exit(f"flow_wlen: {error}")


if __name__ == "__main__":
    main()
