#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py: model parameters, model runs and transistor comparison
# ----------------------------------------------------------------------------
"""Command of the model bench: block decks, the model in Icarus, the macro's access decks."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A command bench's folder has no start-up file of signoff's, so each deck
# folder gets the same settings: one thread and the kit's compatibility mode.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LV_VDD = 1.1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def defined_subckts(netlist_text):
    return {m.group(1).lower() for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def inline(path, drop, seen=None):
    """Deck body with its includes read in and the netlist's own cells left out."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise BenchError(f"missing deck or include {path}")
    out, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if skipping:
            if key == ".ends":
                skipping = False
            continue
        if key == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
            continue
        if key == ".include":
            target = words[1].strip("'\"")
            candidate = (path.parent / target)
            if not candidate.is_file():
                candidate = ROOT / target
            out += inline(candidate, drop, seen)
            continue
        if key in (".end",):
            continue
        out.append(line)
    return out


def header_at(header_text, vdd):
    lines = header_text.splitlines()
    found = False
    for i, line in enumerate(lines):
        if re.match(r"(?i)^\s*\.param\s+vdd\s*=", line):
            lines[i] = f".param vdd={vdd}"
            found = True
    if not found:
        raise BenchError("the header sets no vdd")
    return "\n".join(lines)


def write_deck(name, title, header_text, netlist, body_lines, vdd, extra=()):
    directory = Path(os.environ["SIGNOFF_DIR"])
    deck = directory / f"{name}.sp"
    text = [f"{title}", header_at(header_text, vdd), f".include {netlist}", *extra, *body_lines, ".end", ""]
    deck.write_text("\n".join(text))
    return deck


def run_spice(deck, names):
    """Runs one deck and returns the named figures; a missing one fails the bench."""
    directory = deck.parent
    (directory / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    # a measure that failed prints an Error line and keeps its old value
    for line in text.splitlines():
        if re.match(r"\s*(Error|Fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in figures]
    if missing:
        raise BenchError(f"{deck.name} gave no {', '.join(missing)}; see {log}")
    return {n: figures[n.lower()] for n in names}


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

CELL_FIGURES = ["v_det_trip", "v_sense_trip", "i_rep_eff_ua", "i_cell_eff_ua", "k_ramp"]


def cell_figures(setup, vdd):
    body = inline(ROOT / "benches/model_cells.sp", setup["drop"])[1:]
    deck = write_deck(f"model_cells_{vdd:g}", "model_cells: read currents and trip points",
                      setup["header"], setup["netlist"], body, vdd)
    return run_spice(deck, CELL_FIGURES)


def replica_cells():
    """N, the replica cells counted in the timer's netlist."""
    text = (ROOT / "circuits/timer.spice").read_text()
    count = len(re.findall(r"(?im)^\s*x\S+\s.*\breplica_cell\s*$", text))
    if count == 0:
        raise BenchError("no replica cell found in circuits/timer.spice")
    return count


CAP_FIGURES = ["c_rrbl_ff", "c_rbl_ff", "c_sae_ff", "c_rwl_ff"]


def cap_figures(setup, vdd, lv, cells):
    body = inline(ROOT / "benches/model_caps.sp", setup["drop"])[1:]
    # the replica is discharged at its own rate, since the LV loads sit behind a switch
    extra = [f".param lvon={lv} vtrip={cells['v_det_trip']:.6g} vsense={cells['v_sense_trip']:.6g}",
             f".param irrbl={replica_cells() * cells['i_rep_eff_ua']:.6g}u irbl={cells['i_cell_eff_ua']:.6g}u"]
    deck = write_deck(f"model_caps_{vdd:g}", "model_caps: replica and column loads",
                      setup["header"], setup["netlist"], body, vdd, extra)
    return run_spice(deck, CAP_FIGURES)


PATH_FIGURES = [
    "t_drwl_ramp_ns", "t_rwl_ramp_ns", "t_clk_go_ns", "t_go_wlen_ns", "t_wlen_drwl_ns",
    "t_wlen_drfoot_ns", "t_wlen_rwl_ns", "t_wlen_rfoot_ns", "t_det_ns", "t_done_sae0_ns",
    "t_done_sae15_ns", "t_done_ret_ns", "t_sae_q_rise_ns", "t_sae_q_fall_ns", "t_ret_go_ns",
    "t_go_wlen_fall_ns", "t_wlen_drwl_fall_ns", "t_go_done_fall_ns", "t_go_ret_fall_ns",
    "t_drfoot_trip_ns", "t_path_rise_ns", "t_path_fall_ns",
]

# breakpoint windows after each read, in ns before the time scale: begin, end, spacing
PATH_WINDOWS = {0: (0.5, 4.0, 0.05), 1: (0.3, 3.0, 0.025)}
PATH_READS = (20.0, 40.0)


def sae_line():
    """The SAE wire of the top level, as circuits/mimro.spice draws it."""
    text = (ROOT / "circuits/mimro.spice").read_text()
    lines = [line for line in text.splitlines() if re.match(r"(?i)^(rsae|csae|cpch)\S*\s", line)]
    if not any(line.lower().startswith("rsaeret") for line in lines):
        raise BenchError("no SAE return found in circuits/mimro.spice")
    return lines


def fine_steps(lv):
    scale = 10 if lv else 1
    begin, end, spacing = PATH_WINDOWS[lv]
    points = ["0 0"]
    for read in PATH_READS:
        steps = int(round((end - begin) / spacing))
        points += [f"{(read + begin + k * spacing) * scale:.4f}n 0" for k in range(steps + 1)]
    return [f"vfine fine 0 pwl({' '.join(points)})", "rfine fine 0 1meg"]


def path_figures(setup, vdd, lv, cells, caps):
    body = inline(ROOT / "benches/model_path.sp", setup["drop"])[1:]
    extra = [f".param lvon={lv} vtrip={cells['v_det_trip']:.6g}",
             f".param csae={caps['c_sae_ff']:.6g}f crwl={caps['c_rwl_ff']:.6g}f",
             *sae_line(),
             f".ic v(xcol15.xcell15_q)={vdd} v(xcol15.xcell15_qb)=0 v(xcol15.xcell14_q)=0 v(xcol15.xcell14_qb)={vdd}",
             *fine_steps(lv)]
    deck = write_deck(f"model_path_{vdd:g}", "model_path: read path stage delays",
                      setup["header"], setup["netlist"], body, vdd, extra)
    return run_spice(deck, PATH_FIGURES)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

MODEL_PARAMS = {
    "vdd": None, "n_replica": None,
    "c_rrbl_ff": "caps", "v_det_trip": "cells", "i_rep_eff_ua": "cells", "k_ramp": "cells",
    "c_rbl_ff": "caps", "v_sense_trip": "cells", "i_cell_eff_ua": "cells",
    "t_clk_go_ns": "path", "t_go_wlen_ns": "path", "t_wlen_drwl_ns": "path", "t_wlen_rwl_ns": "path",
    "t_drwl_ramp_ns": "path", "t_rwl_ramp_ns": "path", "t_det_ns": "path",
    "t_done_sae0_ns": "path", "t_done_sae15_ns": "path", "t_done_ret_ns": "path",
    "t_sae_q_rise_ns": "path", "t_sae_q_fall_ns": "path", "t_ret_go_ns": "path",
    "t_go_wlen_fall_ns": "path", "t_wlen_drwl_fall_ns": "path", "t_go_done_fall_ns": "path",
    "t_go_ret_fall_ns": "path",
}


def mode_params(setup, supply, lv):
    figures = {"cells": cell_figures(setup, supply)}
    figures["caps"] = cap_figures(setup, supply, lv, figures["cells"])
    figures["path"] = path_figures(setup, supply, lv, figures["cells"], figures["caps"])
    values = {}
    for name, source in MODEL_PARAMS.items():
        if name == "vdd":
            values[name] = supply
        elif name == "n_replica":
            values[name] = replica_cells()
        else:
            values[name] = figures[source][name]
    return values, figures


def write_params(path, modes, note):
    lines = [f"# {line}" for line in note]
    for mode, values in enumerate(modes):
        lines += [f"{mode} {name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Stimulus of an access deck, for the model
# ----------------------------------------------------------------------------

PINS = {"clk": 0, "cen": 1, "wen": 2, "lv": 3, "rst_n": 4}
PINS.update({f"a{i}": 10 + i for i in range(4)})
PINS.update({f"d{i}": 20 + i for i in range(16)})
READ_MARK = 99


def pwl_levels(text):
    """(time in ns, level) pairs of a PWL between {0} and {vdd}."""
    pairs = re.findall(r"([0-9.]+)n?\s+\{(0|vdd)\}", text)
    if not pairs:
        raise BenchError(f"unreadable PWL: {text[:60]}")
    return [(float(t), 1 if v == "vdd" else 0) for t, v in pairs]


def deck_stimulus(deck):
    """Edges at each ramp's midpoint, the power-up ramp taken as the initial level."""
    events, reads = [], []
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"(?i)^v(\w+)\s+\w+_src\s+0\s+pwl\((.*)\)\s*$", line)
        if match and match.group(1).lower() in PINS:
            pin = PINS[match.group(1).lower()]
            points = pwl_levels(match.group(2))
            level = points[1][1] if len(points) > 1 else points[0][1]
            events.append((0.0, pin, level))
            for (t0, v0), (t1, v1) in zip(points[1:], points[2:]):
                if v1 != v0:
                    events.append(((t0 + t1) / 2, pin, v1))
        read = re.match(r"(?i)^meas tran access(\d+)b0 trig v\(CLK\).* td=([0-9.]+)n targ v\(Q0\).* (rise|fall)=1", line)
        if read:
            reads.append((float(read.group(2)), READ_MARK, 1 if read.group(3).lower() == "rise" else 0))
    found = {pin for _, pin, _ in events}
    if set(PINS.values()) - found:
        raise BenchError(f"{deck} drives no {sorted(set(PINS.values()) - found)}")
    if not reads:
        raise BenchError(f"{deck} measures no read")
    return reads + sorted(events, key=lambda event: event[0])


def kit_models():
    """The kit's Verilog models, for the delay cells and gate that the RTL instantiates."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing kit model {path}")
    return files


def run_model(params, deck, name):
    directory = Path(os.environ["SIGNOFF_DIR"])
    stimulus = directory / f"{name}.stim"
    stimulus.write_text("".join(f"{t:.4f} {pin} {value}\n" for t, pin, value in deck_stimulus(deck)))
    binary = directory / "access_tb.vvp"
    sources = [ROOT / "model/mimro_model.sv", ROOT / "model/access_tb.sv", ROOT / "rtl/mimro_seq.sv",
               *kit_models()]
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={stimulus}"],
                         capture_output=True, text=True)
    (directory / f"{name}.log").write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "model_access_ns" not in figures:
        raise BenchError(f"the model run {name} failed; see {directory / (name + '.log')}")
    return figures


# ----------------------------------------------------------------------------
# Transistor access
# ----------------------------------------------------------------------------

def transistor_access(setup, deck, supply, name):
    body = inline(ROOT / deck, setup["drop"])
    title = body[0]
    path = write_deck(name, title, setup["header"], setup["netlist"], body[1:], supply)
    return run_spice(path, ["t_access_ns"])["t_access_ns"]


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    netlist = os.environ["SIGNOFF_NETLIST"]
    setup = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": netlist,
        "drop": defined_subckts(Path(netlist).read_text()),
    }
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = os.environ.get("SIGNOFF_TEMP", "")

    # block parameters in both modes
    fast, fast_figures = mode_params(setup, vdd, 0)
    slow, slow_figures = mode_params(setup, LV_VDD, 1)
    params = Path(os.environ["SIGNOFF_DIR"]) / "model_params.txt"
    write_params(params, [fast, slow], [
        f"MIMRO model parameters from the model bench at {corner}, {temp} C",
        f"mode 0: fast mode at {vdd} V, mode 1: low-voltage mode at {LV_VDD} V"])
    for mode, figures in (("fast", fast_figures), ("lv", slow_figures)):
        for group in figures.values():
            for key, value in group.items():
                print(f"block_{mode}_{key} = {value:.6g}")

    # model and transistors, fast mode then low-voltage mode
    results = {}
    for mode, deck, supply in (("fast", "benches/access_fast.sp", vdd), ("lv", "benches/access_lv.sp", LV_VDD)):
        model = run_model(params, ROOT / deck, f"model_{mode}")
        print(f"model_access_{mode}_ns = {model['model_access_ns']:.4f}")
        print(f"model_equation_{mode}_ns = {model['model_equation_ns']:.4f}")
        results[mode] = model["model_access_ns"]
    for mode, deck, supply in (("fast", "benches/access_fast.sp", vdd), ("lv", "benches/access_lv.sp", LV_VDD)):
        transistors = transistor_access(setup, deck, supply, f"access_{mode}")
        print(f"transistor_access_{mode}_ns = {transistors:.4f}")
        if transistors <= 0:
            raise BenchError(f"the transistor access time of {mode} mode is {transistors}")
        error = abs(results[mode] - transistors) / transistors * 100
        print(f"access_error_{mode}_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
