#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_mimro.py: writes the MIMRO top-level netlist
# ----------------------------------------------------------------------------
"""Type out the regular top level of MIMRO: sequencer, decoder, timer and 16 columns.

With --weak, it writes instead the access bench's variant, whose far column is
the extracted column with its far row's two read-stack gates behind the weak
cell's -61 mV shifts (benches/bitcell8t_weak.spice); with --split,
a variant with one supply pin for each block, for the current benches. The
variants are built, not committed, and are included after mimro.spice.
"""

import argparse
import re
from pathlib import Path

WORDS = 16
BITS = 16
ROOT = Path(__file__).resolve().parent

# Wire estimates along the row of columns, at the drawn 5.4 um column pitch.
# The return and PCH_N runs cross all 16 columns (86.4 um) at the first
# estimate's 62.5 aF/um.
SAE_SEGMENT_UM = 5.4
SAE_RUN_FF = 5.0
SAE_RETURN_FF = 5.4
PCH_RUN_FF = 5.4


def bus(name, count, descending=False):
    order = range(count - 1, -1, -1) if descending else range(count)
    return " ".join(f"{name}{i}" for i in order)


def top(name, column, split=False):
    """The top subcircuit. With split, each block has its own supply pin, for current shares."""
    rows = f"{bus('WWL', WORDS)} {bus('RWL', WORDS)} {bus('RFOOT', WORDS)}"
    supply = {block: f"VDD_{block.upper()}" if split else "VDD" for block in ("seq", "dec", "timer", "col")}
    supplies = " ".join(dict.fromkeys(supply.values()))
    pins = f"{supplies} VSS CLK CEN WEN {bus('A', 4, True)} {bus('D', BITS, True)} {bus('Q', BITS, True)} LV RST_N"
    lines = [f".subckt {name} {pins}", "", "* sequencer"]
    lines.append(f"xseq CLK CEN WEN {bus('A', 4, True)} {bus('D', BITS, True)} RST_N SAE_RET DONE_W GO RD WR "
                 f"{bus('AQ', 4, True)} {bus('DQ', BITS, True)} {supply['seq']} VSS mimro_seq")
    lines += ["", "* decoder and timer"]
    decoder_parts = " ".join([supply["dec"]] * 6)
    lines.append(f"xdec GO RD WR RST_N {bus('AQ', 4)} {rows} DRWL DRFOOT {decoder_parts} VSS decoder")
    lines.append(f"xtimer DRWL DRFOOT GO RD LV PCH_N SAE0 DONE {supply['timer']} VSS timer")
    lines += ["", "* a write ends on DONE_W, which rises a slow gate pair after DONE and falls with it"]
    lines.append(f"xwdelay DONE DONE_W {supply['timer']} VSS write_delay")
    lines += ["", "* columns, bit 0 next to the timer"]
    for bit in range(BITS):
        cell = column(bit)
        lines.append(f"xcol{bit} {rows} PCH_N SAE{bit} DQ{bit} Q{bit} RST_N {supply['col']} VSS {cell}")
    lines += ["", "* SAE runs along the columns and returns from bit 15 as SAE_RET"]
    for bit in range(BITS - 1):
        lines.append(f"rsae{bit} SAE{bit} SAE{bit + 1} sky130_fd_pr__res_generic_m1 w=0.14 l={SAE_SEGMENT_UM}")
    lines.append(f"rsaeret SAE{BITS - 1} SAE_RET sky130_fd_pr__res_generic_m1 w=0.14 l={SAE_SEGMENT_UM * BITS}")
    lines += ["", "* wire runs to and from the timer"]
    lines.append(f"csaerun SAE0 VSS {SAE_RUN_FF}f")
    lines.append(f"csaeret SAE_RET VSS {SAE_RETURN_FF}f")
    lines.append(f"cpchrun PCH_N VSS {PCH_RUN_FF}f")
    lines += [f".ends {name}", ""]
    return lines


def banner(file, words):
    return ["* " + "-" * 76, f"* {file}: {words}", "* " + "-" * 76, ""]


def weak_column(extracted):
    """The extracted column with its far row's read stack behind the weak cell's gate shifts."""
    text = Path(extracted).read_text()
    body = re.search(r"(?msi)^\.subckt column\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise SystemExit(f"make_mimro: no subcircuit column in {extracted}")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    far = WORDS - 1

    # read-stack devices of the far row, found by their nets
    def stack_device(test, what):
        found = []
        for index, line in enumerate(lines):
            fields = line.split()
            if len(fields) < 6 or not fields[0].lower().startswith("x"):
                continue
            if "nfet_01v8_lvt" in fields[5] and test([field.lower() for field in fields[1:5]]):
                found.append(index)
        if len(found) != 1:
            raise SystemExit(f"make_mimro: {len(found)} devices for the {what} in {extracted}, not one")
        return found[0]

    access = stack_device(lambda n: n[1] == f"rwl{far}" and "rbl" in (n[0], n[2]), f"access device of row {far}")
    driver = stack_device(lambda n: f"rfoot{far}" in (n[0], n[2]), f"driver device of row {far}")

    # Each gate sits behind -61 mV, as in benches/bitcell8t_weak.spice.
    shifts = []
    for index, node in ((access, "GACCESS_WEAK"), (driver, "GDRIVER_WEAK")):
        fields = lines[index].split()
        shifts.append(f"VSHIFT_{node} {node} {fields[2]} -0.061")
        fields[2] = node
        lines[index] = " ".join(fields)
    # The extraction flattens x1/n to x1_n. Here the inner nets get back the
    # schematic's names, x1.n, which the benches probe through this variant.
    schematic = (ROOT / "column.spice").read_text()
    instances = re.findall(r"(?mi)^(x\w+)\s", schematic)
    inner = re.compile(rf"(?i)^({'|'.join(instances)})_(\w+)$")
    for index in range(1, len(lines) - 1):
        lines[index] = " ".join(inner.sub(r"\1.\2", field) for field in lines[index].split())
    shifts = [" ".join(inner.sub(r"\1.\2", field) for field in shift.split()) for shift in shifts]

    lines[0] = re.sub(r"(?i)^\.subckt column\b", ".subckt column_weak", lines[0])
    lines[-1] = ".ends column_weak"
    return ["* far row " + str(far) + ": read stack weakened by 4 sigma, gates behind -61 mV"] + \
        lines[:-1] + shifts + [lines[-1]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--weak", action="store_true", help="write the access bench's variant")
    parser.add_argument("--split", action="store_true", help="write a variant with a supply pin for each block")
    parser.add_argument("--extracted", default=str(ROOT.parent / "build/extracted/column.spice"),
                        help="extracted column for --weak")
    parser.add_argument("output")
    args = parser.parse_args()
    if args.weak:
        lines = banner("mimro_weak.spice", "access bench variant, generated by make_mimro.py")
        lines += weak_column(args.extracted) + [""]
        lines += top("mimro_weak", lambda bit: "column_weak" if bit == BITS - 1 else "column")
    elif args.split:
        lines = banner("mimro_split.spice", "supply-share variant, generated by make_mimro.py")
        lines += top("mimro_split", lambda bit: "column", split=True)
    else:
        lines = banner("mimro.spice", "MIMRO top level, generated by make_mimro.py")
        lines += [".include column.spice", ".include decoder.spice", ".include timer.spice",
                  ".include ../build/seq/mimro_seq.spice", ""]
        lines += top("mimro", lambda bit: "column")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
