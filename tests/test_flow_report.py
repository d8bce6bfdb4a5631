# ----------------------------------------------------------------------------
# test_flow_report.py: sequencer flow figures from the flow's reports
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


@pytest.fixture
def report():
    return flow_report.sections((CASES / "corners.rpt").read_text())


# ----------------------------------------------------------------------------
# Slacks and arrivals
# ----------------------------------------------------------------------------

def test_worst_slack_known(report):
    assert flow_report.worst_slack(report["setup slow"]) == pytest.approx(-0.06)
    assert flow_report.worst_slack(report["settle slow"]) == pytest.approx(-0.07)
    assert flow_report.worst_slack(report["settle fast"]) == pytest.approx(0.08)
    assert flow_report.worst_slack(report["hold slow"]) == pytest.approx(0.44)
    assert flow_report.worst_slack(report["hold fast"]) == pytest.approx(-0.12)


def test_worst_slack_either_order():
    first = "  1.25   slack (MET)\n -0.06   slack (VIOLATED)\n"
    second = " -0.06   slack (VIOLATED)\n  1.25   slack (MET)\n"
    assert flow_report.worst_slack(first) == flow_report.worst_slack(second) == pytest.approx(-0.06)
    assert flow_report.worst_slack("  0.30   slack (MET)\n  0.60   slack (MET)\n") == pytest.approx(0.30)
    assert flow_report.worst_slack("  0.60   slack (MET)\n  0.30   slack (MET)\n") == pytest.approx(0.30)


@pytest.mark.parametrize("body", [
    "no path here\n",
    "  1.2x   slack (MET)\n",
    " -0.06   slack (MET)\n",
    "  0.06   slack (VIOLATED)\n",
])
def test_worst_slack_garbled(body):
    with pytest.raises(ReportError):
        flow_report.worst_slack(body)


def test_worst_slack_just_violated():
    assert flow_report.worst_slack("  0.00   slack (VIOLATED)\n  0.30   slack (MET)\n") == pytest.approx(-0.005)
    assert flow_report.worst_slack("  0.00   slack (MET)\n") == pytest.approx(0.0)


def test_arrival(report):
    assert flow_report.arrival(report["latest go slow"]) == pytest.approx(1.99)
    assert flow_report.arrival(report["earliest go fast"]) == pytest.approx(0.64)
    with pytest.raises(ReportError):
        flow_report.arrival(report["settle slow"])
    with pytest.raises(ReportError):
        flow_report.arrival("  2.18   data arrival time\n  2.30   data arrival time\n")
    with pytest.raises(ReportError):
        flow_report.arrival("(Path is unconstrained)\n")


def test_sections_duplicate():
    with pytest.raises(ReportError):
        flow_report.sections("== hold fast ==\n 0.1 slack (MET)\n== hold fast ==\n")


# ----------------------------------------------------------------------------
# Input needs
# ----------------------------------------------------------------------------

def test_input_needs_known():
    report = flow_report.sections((CASES / "inputs.rpt").read_text())
    slow = flow_report.input_needs(report["inputs slow"])
    fast = flow_report.input_needs(report["inputs fast"])
    assert slow["cen"] == pytest.approx((0.467, 0.178))
    assert slow["a[*]"] == pytest.approx((-0.820, 1.122))
    assert slow["rst_n"] == pytest.approx((-1.004, 1.831))
    assert fast["d[*]"] == pytest.approx((-0.347, 0.438))


@pytest.mark.parametrize("body", [
    "",
    "cen    setup   0.467 hold   0.178\n",
    "cen    setup   0.467\nwen setup 0.5 hold 0.2\n",
    "cen    setup   0.46x hold   0.178\n",
])
def test_input_needs_garbled(body):
    with pytest.raises(ReportError):
        flow_report.input_needs(body)


def test_input_needs_duplicate():
    body = (CASES / "inputs.rpt").read_text().split("== inputs fast ==")[1]
    with pytest.raises(ReportError):
        flow_report.input_needs(body + "cen    setup   0.100 hold   0.100\n")


# ----------------------------------------------------------------------------
# Derate and route violations
# ----------------------------------------------------------------------------

def test_derate_known():
    assert flow_report.derate_pct((CASES / "final.sdc").read_text()) == pytest.approx(5.0)
    assert flow_report.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n") \
        == pytest.approx(10.0)


def test_derate_smallest_either_order():
    cell_first = ("set_timing_derate -early 0.90\nset_timing_derate -late -cell_delay 1.10\n"
                  "set_timing_derate -late -net_delay 1.02\n")
    net_first = ("set_timing_derate -early 0.90\nset_timing_derate -late -net_delay 1.02\n"
                 "set_timing_derate -late -cell_delay 1.10\n")
    assert flow_report.derate_pct(cell_first) == flow_report.derate_pct(net_first) == pytest.approx(2.0)
    early_low = "set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n"
    assert flow_report.derate_pct(early_low) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late abc\n",
    "set_timing_derate -early -late 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",
])
def test_derate_garbled(sdc):
    with pytest.raises(ReportError):
        flow_report.derate_pct(sdc)


def test_route_violations():
    key = "detailedroute__route__drc_errors"
    assert flow_report.route_violations({key: 0}) == 0
    assert flow_report.route_violations({key: 3}) == 3
    for metrics in ({}, {key: -1}, {key: "0"}):
        with pytest.raises(ReportError):
            flow_report.route_violations(metrics)


# ----------------------------------------------------------------------------
# Settle ports
# ----------------------------------------------------------------------------

# slow corner of the final report of make flow
PORTS = """
rd      limit  0.5553 slack  0.2943
wr      limit  0.5553 slack  0.3332
a_q[0]  limit  0.3114 slack  0.1195
a_q[1]  limit  0.3114 slack  0.1108
a_q[2]  limit  0.1588 slack  0.0509
a_q[3]  limit  0.1588 slack  0.0562
"""


def test_settle_ports_known():
    ports = flow_report.settle_ports(PORTS)
    assert ports["rd"] == pytest.approx((0.5553, 0.2943))
    assert ports["a_q[2]"] == pytest.approx((0.1588, 0.0509))
    assert flow_report.settle_margin(ports, 0.05) == pytest.approx(0.0509)


def test_settle_margin_either_order():
    first = {"rd": (0.2, -0.04), "a_q[3]": (0.1, 0.30)}
    second = {"a_q[3]": (0.1, 0.30), "rd": (0.2, -0.04)}
    assert flow_report.settle_margin(first, -0.04) == flow_report.settle_margin(second, -0.04) \
        == pytest.approx(-0.04)
    first = {"wr": (0.2, 0.12), "a_q[0]": (0.1, 0.07)}
    second = {"a_q[0]": (0.1, 0.07), "wr": (0.2, 0.12)}
    assert flow_report.settle_margin(first, 0.07) == flow_report.settle_margin(second, 0.07) \
        == pytest.approx(0.07)


def test_settle_margin_disagrees():
    ports = flow_report.settle_ports(PORTS)
    for worst_path in (0.13, 0.03, -0.05):
        with pytest.raises(ReportError):
            flow_report.settle_margin(ports, worst_path)


@pytest.mark.parametrize("old, new", [
    ("a_q[1]  limit  0.3114 slack  0.1108\n", ""),
    ("slack  0.1108", "slack  0.11x8"),
    ("slack  0.1108", ""),
    ("a_q[1]  limit", "a_q[4]  limit"),
    ("a_q[1]  limit  0.3114 slack  0.1108", "a_q[1]  limit  0.3114 slack  0.1108\nrd limit 0.5 slack 0.3"),
])
def test_settle_ports_garbled(old, new):
    assert old in PORTS
    with pytest.raises(ReportError):
        flow_report.settle_ports(PORTS.replace(old, new))
    with pytest.raises(ReportError):
        flow_report.settle_ports("")


def test_check_limits():
    ports = flow_report.settle_ports(PORTS)
    limits = {"go_to_wlen": 0.5553, "pa_allowance": 0.3114, "pb_allowance": 0.1588}
    flow_report.check_limits(ports, limits)
    for name in limits:
        with pytest.raises(ReportError):
            flow_report.check_limits(ports, {**limits, name: limits[name] + 0.01})
    swapped = {**limits, "pa_allowance": 0.1588, "pb_allowance": 0.3114}
    with pytest.raises(ReportError):
        flow_report.check_limits(ports, swapped)


# ----------------------------------------------------------------------------
# Delay cells kept by the flow
# ----------------------------------------------------------------------------

def kept_netlist(drop=None, swap=None):
    lines = []
    for name, cell in flow_report.KEPT.items():
        if name == drop:
            continue
        if name == swap:
            cell = "sky130_fd_sc_hd__clkbuf_1"
        escaped = f"\\{name} " if "[" in name else name
        lines.append(f" {cell} {escaped} (.A(x),\n    .X(y));")
    return "module mimro_seq ();\n" + "\n".join(lines) + "\nendmodule\n"


def test_kept_cells_known():
    assert flow_report.kept_cells(kept_netlist()) == 24


def test_kept_cell_removed():
    with pytest.raises(ReportError):
        flow_report.kept_cells(kept_netlist(drop="d_branch[7].delay"))


def test_kept_cell_resized():
    with pytest.raises(ReportError):
        flow_report.kept_cells(kept_netlist(swap="rst_n_delay_2"))
