#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py: sequencer flow figures from the flow's reports
# ----------------------------------------------------------------------------
"""Print the routed sequencer's figures as "name = number".

Slacks and GO's arrivals come from the per-corner report that the flow's
final step writes (flow/final_report.tcl), the derate from the flow's final
SDC and the route violations from the detailed router's metrics. The settle
margin is the smallest slack over both corners of the data checks of A_Q, RD
and WR against GO plus each port's limit at that corner from flow_wlen.py,
taken from the per-port list of the final report and checked against the
report's worst settle path. The setup and hold that each input needs
(flow/input_needs.tcl) are printed as well, and the RTL's delay cells must
be in the routed netlist as they were instantiated.
Anything missing or unreadable stops the script with a non-zero exit.
"""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
INPUTS = ("cen", "wen", "a[*]", "d[*]", "rst_n")
# settle ports and the file of flow_wlen.py that holds each one's limit
SETTLE_PORTS = {"rd": "go_to_wlen", "wr": "go_to_wlen", "a_q[0]": "pa_allowance",
                "a_q[1]": "pa_allowance", "a_q[2]": "pb_allowance", "a_q[3]": "pb_allowance"}

# Delay cells and reset gate of the RTL, which the flow must keep as they are
KEPT = {**{f"a_branch[{bit}].delay": "sky130_fd_sc_hd__clkdlybuf4s50_1" for bit in range(4)},
        **{f"d_branch[{bit}].delay": "sky130_fd_sc_hd__clkdlybuf4s50_2" for bit in range(16)},
        "wen_delay": "sky130_fd_sc_hd__clkdlybuf4s50_1", "rst_n_delay_1": "sky130_fd_sc_hd__clkdlybuf4s50_1",
        "rst_n_delay_2": "sky130_fd_sc_hd__clkdlybuf4s50_1",
        "reset_gate": "sky130_fd_sc_hd__and2_1"}

# Slacks are printed to 0.01 ns.
PRINTED_SLACK = 0.005

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """{title: body} of the '== title ==' sections of a report."""
    parts = re.split(r"(?m)^== (.+?) ==\s*$", text)
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title in found:
            raise ReportError(f"section {title!r} appears twice")
        found[title] = body
    return found


def worst_slack(body):
    """Smallest slack of the paths in one section."""
    lines = [line for line in body.splitlines() if "slack (" in line]
    values = []
    for line in lines:
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unreadable slack line {line.strip()!r}")
        value = float(match[1])
        violated = match[2] == "VIOLATED"
        # a slack just under 0 is printed as 0.00 and VIOLATED, and is taken
        # as the most it can be, half a printed step below 0
        if value == 0 and violated:
            value = -PRINTED_SLACK
        if (value < 0) != violated:
            raise ReportError(f"slack line contradicts itself: {line.strip()!r}")
        values.append(value)
    if not values:
        raise ReportError("no slack in the section")
    return min(values)


def arrival(body):
    """Data arrival time of the one path in a section, in ns."""
    values = re.findall(rf"(?m)^\s*({NUMBER})\s+data arrival time\s*$", body)
    if not values:
        raise ReportError("no data arrival time in the section")
    if len(set(values)) != 1:
        raise ReportError(f"more than one path in the section: {values}")
    return float(values[0])


def input_needs(body):
    """{port: (setup, hold)} in ns from one corner's inputs section."""
    needs = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s+setup\s+({NUMBER})\s+hold\s+({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unreadable input line {line.strip()!r}")
        if match[1] in needs:
            raise ReportError(f"input {match[1]} appears twice")
        needs[match[1]] = (float(match[2]), float(match[3]))
    missing = [port for port in INPUTS if port not in needs]
    if missing:
        raise ReportError(f"no need for {missing}")
    return needs


def settle_ports(body):
    """{port: (limit, slack)} in ns from one corner's settle ports section."""
    ports = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s+limit\s+({NUMBER})\s+slack\s+({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unreadable settle line {line.strip()!r}")
        if match[1] in ports:
            raise ReportError(f"port {match[1]} appears twice")
        ports[match[1]] = (float(match[2]), float(match[3]))
    if set(ports) != set(SETTLE_PORTS):
        raise ReportError(f"settle ports {sorted(ports)} are not {sorted(SETTLE_PORTS)}")
    return ports


def check_limits(ports, limits):
    """Each port's limit in the report must be the one flow_wlen.py wrote."""
    for port, (limit, _) in ports.items():
        expected = limits[SETTLE_PORTS[port]]
        if abs(limit - expected) > 1e-4:
            raise ReportError(f"{port} was checked against {limit} ns, not {expected} ns")


def settle_margin(ports, worst_path):
    """Smallest slack of the ports, which must agree with the worst path's."""
    slack = min(slack for _, slack in ports.values())
    if abs(slack - worst_path) > PRINTED_SLACK + 1e-9:
        raise ReportError(f"worst port slack {slack:.4f} ns disagrees with the worst path's {worst_path} ns")
    return slack


def kept_cells(verilog):
    """Number of the RTL's delay cells and reset gate found unchanged in the routed netlist."""
    found = {}
    for cell, name in re.findall(r"(?m)^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\(", verilog):
        found[name.lstrip("\\")] = cell
    for name, cell in KEPT.items():
        if name not in found:
            raise ReportError(f"the routed netlist lost {name}")
        if found[name] != cell:
            raise ReportError(f"{name} became a {found[name]}, not a {cell}")
    return len(KEPT)


def derate_pct(sdc):
    """Smallest early and late derate of cells and nets, in percent."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate line {line!r}")
        flags = set(words[1:-1])
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        if len(sides) != 1 or flags - {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock"}:
            raise ReportError(f"derate line not understood: {line!r}")
        for kind in kinds:
            factors[(sides[0], kind)] = value
    missing = [key for key in [(s, k) for s in ("early", "late") for k in ("cell", "net")] if key not in factors]
    if missing:
        raise ReportError(f"no derate for {missing}")
    margins = [100 * (1 - factors[("early", kind)]) for kind in ("cell", "net")]
    margins += [100 * (factors[("late", kind)] - 1) for kind in ("cell", "net")]
    return round(min(margins), 6)


def route_violations(metrics):
    """Detailed-route violations from the router's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"no {key} in the route metrics")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{key} is {value!r}")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args()
    base = "sky130hd/mimro_seq/base"

    try:
        report = sections((args.work / "reports" / base / "6_mimro_corners.rpt").read_text())
        sdc = (args.work / "results" / base / "6_final.sdc").read_text()
        metrics = json.loads((args.work / "logs" / base / "5_2_route.json").read_text())

        kept = kept_cells((args.work / "results" / base / "6_final.v").read_text())
        print(f"routed netlist: {kept} delay cells and reset gate of the RTL kept")
        figures = {"route_violations": route_violations(metrics), "derate_pct": derate_pct(sdc)}
        for corner in CORNERS:
            for check in ("setup", "hold"):
                title = f"{check} {corner}"
                if title not in report:
                    raise ReportError(f"no section {title!r}")
                figures[f"{check}_slack_{corner}_ns"] = worst_slack(report[title])

        margins = []
        for corner in CORNERS:
            for title in (f"settle {corner}", f"settle ports {corner}", f"earliest go {corner}",
                          f"latest go {corner}"):
                if title not in report:
                    raise ReportError(f"no section {title!r}")
            ports = settle_ports(report[f"settle ports {corner}"])
            check_limits(ports, {name: float((args.work / f"spice/{name}_{corner}_ns.txt").read_text())
                                 for name in set(SETTLE_PORTS.values())})
            margins.append(settle_margin(ports, worst_slack(report[f"settle {corner}"])))
            print(f"{corner} corner: GO at {arrival(report[f'earliest go {corner}']):.2f} to "
                  f"{arrival(report[f'latest go {corner}']):.2f} ns from the CLK pin edge")
            for port, (limit, slack) in ports.items():
                print(f"{corner} corner: {port} settles {slack:.3f} ns ahead of GO plus {limit:.3f} ns")

        inputs = sections((args.work / "reports" / base / "6_mimro_inputs.rpt").read_text())
        for corner in CORNERS:
            if f"inputs {corner}" not in inputs:
                raise ReportError(f"no section 'inputs {corner}'")
            for port, (setup, hold) in input_needs(inputs[f"inputs {corner}"]).items():
                print(f"{corner} corner: {port} needs setup {setup:.3f} ns, hold {hold:.3f} ns")
        figures["wlen_settle_margin_ns"] = min(margins)
    except (OSError, ValueError, ReportError) as error:
        sys.exit(f"flow_report: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
