#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_compare.py: routed against synthesized sequencer in ngspice
# ----------------------------------------------------------------------------
"""Simulate flow/seq_compare.sp with the synthesized netlist, the flow's
routed netlist, and the routed netlist with each net's extracted
capacitance (the one the macro uses), and print CLK to GO, RD and A_Q for
each.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FIGURES = ("clk_to_go_ns", "clk_to_rd_ns", "clk_to_aq_ns")
POINTS = (("ss", 1.62, 70), ("ss", 1.1, 70))


def fail(message):
    sys.exit(f"flow_compare: {message}")


def figures(log):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
        if len(values) != 1:
            fail(f"the deck printed no single {name}")
        found[name] = float(values[0])
    return found


def routed_netlists(root, kit, work):
    """Write routed.spice and routed_rc.spice, the second with net caps."""
    results = root / "build/flow/results/sky130hd/mimro_seq/base"
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"no {results / name}, run make flow first")

    # routed netlist through the same SPICE writer, then with its net caps
    subprocess.run([sys.executable, root / "scripts/flow_netlist.py", "--cells", kit,
                    "--spef", results / "6_final.spef", "--caps", work / "routed_caps.spice",
                    results / "6_final.v", work / "routed.v"], check=True)
    subprocess.run([sys.executable, root / "scripts/seq_netlist.py", "--cells", kit,
                    work / "routed.v", work / "routed.spice"], check=True)
    routed = (work / "routed.spice").read_text()
    if routed.count(".ends mimro_seq") != 1:
        fail("routed.spice has no single .ends")
    caps = (work / "routed_caps.spice").read_text()
    (work / "routed_rc.spice").write_text(routed.replace(".ends mimro_seq", caps + ".ends mimro_seq"))
    return work / "routed.spice", work / "routed_rc.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the netlists and runs")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    pdk = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")
    kit = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    routed, routed_c = routed_netlists(root, kit, work)

    netlists = {"synthesized": root / "build/seq/mimro_seq_synth.spice", "routed": routed,
                "routed_c": routed_c}
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    template = (root / "flow/seq_compare.sp").read_text()
    rows = []
    for process, vdd, temp in POINTS:
        for name, netlist in netlists.items():
            if not netlist.is_file():
                fail(f"no {netlist}")
            deck = template
            for key, value in {"MODELS": f"{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice",
                               "PROCESS": process, "KIT": kit, "NETLIST": str(netlist),
                               "TEMP": str(temp), "VDD": str(vdd)}.items():
                deck = deck.replace(f"@{key}@", value)
            stem = f"{name}_{process}_{vdd}_{temp}"
            (work / f"{stem}.sp").write_text(deck)
            run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work, capture_output=True, text=True)
            (work / f"{stem}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                fail(f"ngspice failed on {stem}.sp")
            values = figures(run.stdout)
            rows.append((process, vdd, temp, name, values))
            print(f"{process} {vdd} V {temp} C {name:12s} "
                  + " ".join(f"{key} {values[key]:.3f}" for key in FIGURES), flush=True)


if __name__ == "__main__":
    main()
