#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_netlist.py: routed sequencer netlist for seq_netlist.py
# ----------------------------------------------------------------------------
"""Rewrite the flow's routed Verilog in the form that seq_netlist.py reads.

The routed netlist keeps bus ports, escaped instance names, physical cells
and dummy clock loads whose outputs are left open. Here the ports are split
into bits as Yosys's splitnets does, the physical cells are dropped, the
instances are renumbered, and an open output gets a net of its own. With --spef, each net's total capacitance from the flow's
extraction is written as one capacitor to VSS (no wire resistance) for
appending to the SPICE subcircuit.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from seq_netlist import node  # noqa: E402

OPEN_OUTPUTS = {"X", "Y", "Q", "Q_N"}

# Tap, fill and decap cells carry no signal (taps tie the wells, fills and
# decaps fill the rows), so they are left out of the simulated netlist.
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)_\d+")


def fail(message):
    sys.exit(f"flow_netlist: {message}")


def ports(header, body):
    """Bit names of the module's ports, in header order."""
    widths = {}
    for direction, msb, lsb, name in re.findall(r"(?m)^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", body):
        widths[name] = (int(msb), int(lsb)) if msb else None
    bits = []
    for name in [word.strip() for word in header.split(",")]:
        if name not in widths:
            fail(f"port {name} has no direction")
        if widths[name] is None:
            bits.append(name)
        else:
            msb, lsb = widths[name]
            bits += [f"\\{name}[{i}] " for i in range(lsb, msb + 1)]
    return bits


def instances(body, kit):
    """(cell, connections) of every instance, open outputs given nets."""
    found = []
    for index, (cell, name, pins) in enumerate(
            re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", body, re.S)):
        if PHYSICAL.fullmatch(cell):
            continue
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins))
        if cell not in kit:
            fail(f"{name} is a {cell}, which the kit's SPICE lacks")
        for pin in kit[cell]:
            if pin in OPEN_OUTPUTS and pin not in connections:
                connections[pin] = f"open_{index}_{pin.lower()}"
        found.append((cell, connections))
    if not found:
        fail("no kit cell instance")
    return found


def kit_pins(path):
    text = Path(path).read_text().replace("\n+", " ")
    return {match[1]: match[2].split() for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)}


def spef_caps(path):
    """{SPICE node: total capacitance in pF} from a SPEF file."""
    text = Path(path).read_text()
    if not re.search(r"(?m)^\*C_UNIT 1 PF\s*$", text):
        fail(f"{path} does not give capacitance in pF")
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1]))
    caps = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        # SPEF escapes the brackets of a net named like a bus bit (a_late\[0\])
        caps[node(re.sub(r"\\(.)", r"\1", names.get(key, key)))] = float(value)
    if not caps:
        fail(f"{path} has no *D_NET")
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd SPICE library")
    parser.add_argument("--spef", help="the flow's extracted parasitics")
    parser.add_argument("--caps", help="SPICE lines of lumped net capacitance to write")
    parser.add_argument("routed", help="the flow's routed Verilog (6_final.v)")
    parser.add_argument("output", help="Verilog file for seq_netlist.py")
    args = parser.parse_args()

    text = re.sub(r"/\*.*?\*/", "", Path(args.routed).read_text(), flags=re.S)
    if re.search(r"\bassign\b", text):
        fail("the routed netlist has assign statements")
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1 or modules[0][0] != "mimro_seq":
        fail(f"{args.routed} must hold exactly the module mimro_seq")
    _, header, body = modules[0]

    bits = ports(header, body)
    lines = ["module mimro_seq(" + ", ".join(bits) + ");"]
    for index, (cell, connections) in enumerate(instances(body, kit_pins(args.cells))):
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {cell} r{index} ({pins});")
    lines.append("endmodule")
    Path(args.output).write_text("\n".join(lines) + "\n")

    if args.spef:
        caps = spef_caps(args.spef)
        Path(args.caps).write_text("".join(f"cw{index} {name} VSS {value:.6g}p\n"
                                           for index, (name, value) in enumerate(sorted(caps.items()))))


if __name__ == "__main__":
    main()
