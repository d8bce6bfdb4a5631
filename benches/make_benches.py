#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_benches.py: writes the whole-macro pattern and current benches
# ----------------------------------------------------------------------------
"""Type out the long stimulus of the whole-macro benches.

Each bench drives every pin of MIMRO through a source resistance with finite
edges. Inputs change once a cycle, at the falling clock edge, except in the
input-window benches, which hold each input's value only from its setup limit
before the clock edge to its hold limit after it. The outputs are written
beside this script and committed with it. With --accuracy or --reset-sweep it
writes the record of that make target from its signoff runs instead.
"""

import csv
import re
import sys
from pathlib import Path

WORDS = 16
BITS = 16
HERE = Path(__file__).resolve().parent

SOURCE_OHMS = 300
Q_LOAD_FF = 10

# Output of the sense cell's skewed inverter
SENSE_OUT = "sn"

# Input setup and hold limits in ns, (setup, hold), doc/input_timing.rst
LIMITS_FAST = {"CEN": (0.95, 0), "WEN": (0.9, 0), "A": (0.7, 0), "D": (0.8, 0)}
LIMITS_LV = {"CEN": (6.5, 0), "WEN": (15.0, 0), "A": (15.0, 0), "D": (15.0, 0)}

# Complementary rows back to back: 0, 15, 1, 14, ...
ORDER = [row for pair in zip(range(8), range(15, 7, -1)) for row in pair]


def checkerboard(row, inverse=False):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


class Stimulus:
    """Cycles of (kind, address, word): 'write', 'read', 'idle' (clock stopped) or 'disabled'.

    A disabled cycle clocks a write with CEN high, so no word may change.
    """

    def __init__(self, period_ns, edge_ns, lv, start_ns=None, power_up=True, limits=None):
        self.period = period_ns
        self.limits = limits
        self.edge = edge_ns
        self.ramp = 10 * edge_ns if power_up else 0.0
        self.lv = lv
        self.start = start_ns if start_ns is not None else period_ns
        self.cycles = []

    def add(self, kind, address=0, word=0):
        self.cycles.append((kind, address, word))

    def rise(self, index):
        return self.start + index * self.period

    @property
    def stop(self):
        return self.rise(len(self.cycles)) + self.period / 2

    def wave(self, changes, initial):
        """PWL points for a logic signal, from (time_ns, level) changes."""
        points, level = [(0.0, 0), (self.ramp, initial)] if self.ramp else [(0.0, initial)], initial
        for time, new in sorted(changes):
            if new != level:
                points += [(time, level), (time + self.edge, new)]
                level = new
        return " ".join(f"{t:.4f}n {{{'vdd' if v else '0'}}}" for t, v in points)

    def supply_source(self):
        """The supply source: a ramp from 0 V, so the operating point is the unpowered circuit."""
        if not self.ramp:
            return "vdd VDD 0 {vdd}"
        return f"vdd VDD 0 pwl(0 0 {self.ramp:.4f}n {{vdd}})"

    @property
    def awake(self):
        """Time after reset has been released, in ns."""
        return self.start / 2

    def pins(self):
        """{pin: PWL text} for every input of the macro."""
        half = self.period / 2
        clock = []
        for index, (kind, _, _) in enumerate(self.cycles):
            if kind != "idle":
                clock += [(self.rise(index), 1), (self.rise(index) + half, 0)]
        waves = {"CLK": self.wave(clock, 0), "RST_N": self.wave([(self.start / 4, 1)], 0),
                 "LV": self.wave([], self.lv)}
        enable, write, address, data = [], [], {b: [] for b in range(4)}, {b: [] for b in range(BITS)}

        # Without limits, inputs change at the falling clock edge. With limits,
        # an input holds its value from its setup limit before the edge to its
        # hold limit after it, and the complement outside. Where the next value
        # differs, the input first swaps to its complement at the falling clock
        # edge, already a breakpoint, so every window has both its edges.
        # Inputs and the clock ramp over the same edge time from their start,
        # so the limits hold between 50 % points.
        def present(changes, group, index, level):
            if self.limits:
                setup, hold = self.limits[group]
                changes += [(self.rise(index) - half, 1 - level), (self.rise(index) - setup, level),
                            (self.rise(index) + hold, 1 - level)]
            else:
                changes.append((self.rise(index) - half, level))

        # Each window must sit between the falling clock edges around it
        for group, (setup, hold) in (self.limits or {}).items():
            if setup + hold < self.edge or setup + self.edge > half or hold + self.edge > half:
                raise ValueError(f"{group} window of {setup} + {hold} ns does not fit a {self.period} ns cycle")

        for index, (kind, row, word) in enumerate(self.cycles):
            if kind == "idle":
                enable.append((self.rise(index) - half, 1))
                continue
            present(enable, "CEN", index, int(kind == "disabled"))
            present(write, "WEN", index, int(kind == "read"))
            for bit in range(4):
                present(address[bit], "A", index, (row >> bit) & 1)
            if kind != "read":
                for bit in range(BITS):
                    present(data[bit], "D", index, (word >> bit) & 1)
        waves["CEN"] = self.wave(enable, 1)
        waves["WEN"] = self.wave(write, 1)
        for bit in range(4):
            waves[f"A{bit}"] = self.wave(address[bit], 0)
        for bit in range(BITS):
            waves[f"D{bit}"] = self.wave(data[bit], 0)
        return waves

    def checks(self, fraction=0.9):
        """(name, time_ns, bit, expected) for every read, and for Q holding its word across writes."""
        found, last = [], 0
        for index, (kind, row, word) in enumerate(self.cycles):
            if kind == "idle":
                continue
            if kind == "read":
                last = word
            at = self.rise(index) + fraction * self.period
            found += [(f"c{index}b{bit}", at, bit, (last >> bit) & 1) for bit in range(BITS)]
        return found

    def masks(self, kind):
        """{row: control-block expression of time} that is 1 through every cycle of this kind that accesses the row."""
        masks = {}
        for row in range(WORDS):
            windows = [f"(time ge {self.rise(index) * 1e-9:.8g}) * (time lt {(self.rise(index + 1) - self.edge) * 1e-9:.8g})"
                       for index, (done, address, _) in enumerate(self.cycles) if done == kind and address == row]
            masks[row] = " + ".join(windows) if windows else "time * 0"
        return masks


def banner(name, words):
    return [f"* {name}: {words}", "* " + "-" * 76,
            f"* Generated by benches/make_benches.py; edit the script, not this deck.", "* " + "-" * 76, ""]


def drivers(stimulus):
    lines = ["* Inputs through a source resistance"]
    for pin, wave in stimulus.pins().items():
        lines.append(f"v{pin.lower()} {pin.lower()}_src 0 pwl({wave})")
        lines.append(f"r{pin.lower()} {pin.lower()}_src {pin} {SOURCE_OHMS}")
    return lines


def macro(name="mimro", supplies="VDD"):
    q = " ".join(f"Q{bit}" for bit in range(BITS - 1, -1, -1))
    a = " ".join(f"A{bit}" for bit in range(3, -1, -1))
    d = " ".join(f"D{bit}" for bit in range(BITS - 1, -1, -1))
    lines = ["* Macro with 10 fF on every Q", f"xtop {supplies} 0 CLK CEN WEN {a} {d} {q} LV RST_N {name}"]
    lines += [f"cq{bit} Q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS)]
    return lines


def flop_margins(stimulus):
    """SAE at each discharging column after its flop master passed the trip, every read."""
    lines = ["", "* Flop margin: SAE at the column minus M1 past the master NOR's trip, as a share of RWL to DONE"]
    margins = []
    for index, (kind, row, word) in enumerate(stimulus.cycles):
        if kind != "read":
            continue
        at = f"td={stimulus.rise(index):.4f}n"
        lines += [f"meas tran rwl{index} when v(xtop.rwl{row})=$&half rise=1 {at}",
                  f"meas tran done{index} when v(xtop.DONE)=$&half rise=1 {at}"]
        for bit in range(BITS):
            if (word >> bit) & 1:
                continue
            lines += [f"meas tran m{index}b{bit} when v(xtop.xcol{bit}.xsense_m2)=$&half fall=1 {at}",
                      f"meas tran s{index}b{bit} when v(xtop.SAE{bit})=$&half rise=1 {at}"]
            margins.append((index, bit))
    lines += [f"let margins = vector({len(margins)})", f"let shares = vector({len(margins)})"]
    for slot, (index, bit) in enumerate(margins):
        lines += [f"let margins[{slot}] = s{index}b{bit} - m{index}b{bit}",
                  f"let shares[{slot}] = margins[{slot}] / (done{index} - rwl{index})"]
    lines += ["let flop_margin_min_ns = vecmin(margins) * 1e9",
              "let flop_margin_min_pct = vecmin(shares) * 100"]
    return lines


def pattern(name, period_ns, edge_ns, lv, max_step_ns, title):
    # Inputs change at the falling edge. Held only within their windows, every
    # input edge became a breakpoint and a run took a third longer in fast mode,
    # so the windows have their own short bench (input_window).
    stimulus = Stimulus(period_ns, edge_ns, lv)
    for inverse in (False, True):
        for row in ORDER:
            stimulus.add("write", row, checkerboard(row, inverse))
        for row in ORDER:
            stimulus.add("read", row, checkerboard(row, inverse))
    lines = [title] + banner(f"{name}.sp", "checkerboard and inverse, whole macro")
    lines += [".include circuits/mimro.spice", "", stimulus.supply_source(), ""]
    lines += drivers(stimulus) + [""] + macro() + [""]
    lines += [f".tran {edge_ns / 5:.4f}n {stimulus.stop:.4f}n 0 {max_step_ns}n", ""]
    checks = stimulus.checks()
    lines += [".control"]
    saved = " ".join([f"v(Q{bit})" for bit in range(BITS)] + ["v(VDD)"]
                     + [f"v(xtop.{line}{row})" for row in range(WORDS) for line in ("wwl", "rwl")]
                     + [f"v(xtop.xcol{bit}.xsense_m2)" for bit in range(BITS)]
                     + [f"v(xtop.SAE{bit})" for bit in range(BITS)]
                     + ["v(xtop.DONE)"])
    lines += [f"save {saved}", "run", "let half = vecmax(v(VDD)) / 2", "let errors = 0"]

    # Row masks are taken from time here rather than from sources in the
    # circuit, because every corner of a source is a breakpoint of the run.
    for kind in ("read", "write"):
        lines += [f"let mask{kind[0]}{row} = {mask}" for row, mask in stimulus.masks(kind).items()]

    # Q sampled late in every cycle
    lines += [f"meas tran {check} find v(Q{bit}) at={at:.4f}n" for check, at, bit, _ in checks]
    for check, _, _, expected in checks:
        lines.append(f"let errors = errors + ({check} {'lt' if expected else 'gt'} half)")

    # A row line is idle outside its own accesses, and the other kind's line stays low within them
    lines += ["let idle = vector(32)", "let wrong = vector(32)", f"let awake = time gt {stimulus.awake * 1e-9:g}"]
    for row in range(WORDS):
        read, write = f"maskr{row}", f"maskw{row}"
        for index, line in enumerate(("wwl", "rwl")):
            lines.append(f"let idle[{2 * row + index}] = vecmax(v(xtop.{line}{row}) * (1 - {read} - {write}) * awake)")
        lines.append(f"let wrong[{2 * row}] = vecmax(v(xtop.wwl{row}) * {read})")
        lines.append(f"let wrong[{2 * row + 1}] = vecmax(v(xtop.rwl{row}) * {write})")
    lines += flop_margins(stimulus)
    lines += ["let bit_errors = errors", "let deselected_wl_peak_mv = vecmax(idle) * 1000",
              "let wrong_kind_wl_peak_mv = vecmax(wrong) * 1000",
              "print bit_errors deselected_wl_peak_mv wrong_kind_wl_peak_mv flop_margin_min_ns flop_margin_min_pct",
              ".endc", ".end", ""]
    (HERE / f"{name}.sp").write_text("\n".join(lines))


# Input-window benches, one for each mode
WINDOW = {
    "fast": dict(period=20.0, edge=0.1, lv=0, max_step=1.0, limits=LIMITS_FAST,
                 title="MIMRO input windows, fast mode, 50 MHz"),
    "lv": dict(period=200.0, edge=0.5, lv=1, max_step=2.0, limits=LIMITS_LV,
               title="MIMRO input windows, low-voltage mode, 5 MHz"),
}
WINDOW_ROWS = (0b0101, 0b1010)
WINDOW_WORD = 0x5A3C


def input_window(mode):
    """Every input present only within its setup and hold window around writes, reads and a disabled write."""
    setting = WINDOW[mode]
    name = f"input_window_{mode}"
    stimulus = Stimulus(setting["period"], setting["edge"], setting["lv"], limits=setting["limits"])
    first, second = WINDOW_ROWS
    word, other = WINDOW_WORD, WINDOW_WORD ^ 0xFFFF

    # The two rows and the two words are complements, so every input bit
    # takes both values. The disabled cycle would overwrite the first row.
    stimulus.add("write", first, word)
    stimulus.add("read", first, word)
    stimulus.add("write", second, other)
    stimulus.add("disabled", first, other)
    stimulus.add("read", second, other)
    stimulus.add("read", first, word)

    lines = [setting["title"]] + banner(f"{name}.sp", "every input at its setup and hold limits")
    lines += [".include circuits/mimro.spice", "", stimulus.supply_source(), ""]
    lines += drivers(stimulus) + [""] + macro() + [""]
    checks = stimulus.checks()

    # The run ends just after the last check
    stop = max(at for _, at, _, _ in checks) + setting["edge"] * 10
    lines += [f".tran {setting['edge'] / 5:.4f}n {stop:.4f}n 0 {setting['max_step']}n", ""]
    saved = " ".join([f"v(Q{bit})" for bit in range(BITS)] + ["v(VDD)"])
    lines += [".control", f"save {saved}", "run", "let half = vecmax(v(VDD)) / 2"]

    # A failed measure keeps its old value, so each starts from a value that
    # no node reaches and the figure is printed only if every one succeeded
    lines += [f"let {check} = -1000" for check, _, _, _ in checks]
    lines += [f"meas tran {check} find v(Q{bit}) at={at:.4f}n" for check, at, bit, _ in checks]
    lines += ["let measured = 0"] + [f"let measured = measured + ({check} gt -100)" for check, _, _, _ in checks]

    # Wrong Q bits late in every cycle, plus one for every read back of a wrong word
    lines += ["let errors = 0"]
    for index, (kind, _, _) in enumerate(stimulus.cycles):
        cycle = [(check, expected) for check, _, _, expected in checks if check.startswith(f"c{index}b")]
        terms = " + ".join(f"({check} {'lt' if expected else 'gt'} half)" for check, expected in cycle)
        lines.append(f"let wrong{index} = {terms}")
        lines.append(f"let errors = errors + wrong{index}" + (f" + (wrong{index} gt 0)" if kind == "read" else ""))
    lines += ["let bit_errors = errors", f"if measured eq {len(checks)}", "  print bit_errors", "else",
              f'  echo "input_window: $&measured of {len(checks)} measures succeeded"', "end", ".endc", ".end", ""]
    (HERE / f"{name}.sp").write_text("\n".join(lines))


def control(saved, body, prints, before=()):
    return [".control", f"save {' '.join(saved)}", *before, "run", "let half = vecmax(v(VDD)) / 2", *body,
            f"print {' '.join(prints)}", ".endc", ".end", ""]


def supply():
    """Reads and writes alternate at 50 MHz; every write and every read flips all 16 bits."""
    stimulus, blocks = Stimulus(20.0, 0.1, 0), ("seq", "dec", "timer", "col")
    for row in range(10):
        word = 0x5555 if row % 2 == 0 else 0xAAAA
        stimulus.add("write", row, word)
        stimulus.add("read", row, word)
    start, stop = stimulus.rise(4), stimulus.rise(20)
    lines = ["MIMRO supply current, alternating reads and writes at 50 MHz"]
    lines += banner("supply.sp", "supply current and block shares")
    lines += [".include circuits/mimro.spice", ".include build/bench/mimro_split.spice", "", stimulus.supply_source()]
    lines += ["* Each block's share through a 0 V source"]
    lines += [f"vdd_{block} VDD VDD_{block.upper()} 0" for block in blocks] + [""]
    lines += drivers(stimulus) + [""] + macro("mimro_split", " ".join(f"VDD_{b.upper()}" for b in blocks))
    lines += ["", f".tran 0.02n {stimulus.stop:.4f}n 0 1n", ""]
    body = [f"meas tran i_total avg i(vdd) from={start}n to={stop}n"]
    body += [f"meas tran i_{block} avg i(vdd_{block}) from={start}n to={stop}n" for block in blocks]
    body += ["let i_supply_ua = -i_total * 1e6"] + [f"let i_{block}_ua = i_{block} * 1e6" for block in blocks]
    saved = ["v(VDD)", "i(vdd)"] + [f"i(vdd_{block})" for block in blocks]
    lines += control(saved, body, ["i_supply_ua"] + [f"i_{block}_ua" for block in blocks])
    (HERE / "supply.sp").write_text("\n".join(lines))


def standby(name="standby", shares=False):
    """Clock stopped after a write whose word is the complement of the other 15 rows, both polarities.

    With shares, each block's supply runs through its own 0 V source. Those
    sources made every time point take about 20 Newton iterations against 5
    with one supply, so the CI bench measures the total alone and the shares
    are a record (make standby-shares).
    """
    stimulus = Stimulus(200.0, 0.5, 1, power_up=False)
    blocks = ("seq", "dec", "timer", "col") if shares else ()
    # The array starts from .ic states and one write of row 15 sets the data
    # register, so the write bitlines stand against the 15 other rows. The
    # second polarity is the same run with pol = 1. The middle node of every
    # read stack sits between two devices that are off in standby and drifts
    # to VDD over microseconds, so it starts there. The two halves of the
    # window are compared to show that the figure has settled.
    settle, window = 6, 4
    stimulus.add("write", 15, 0x0000)
    for _ in range(settle + window + 1):
        stimulus.add("idle")
    edges = [stimulus.rise(1 + settle + index) for index in range(window + 1)]
    waves = stimulus.pins()
    for bit in range(BITS):
        waves[f"D{bit}"] = None
    lines = ["MIMRO standby current, clock stopped, low-voltage mode" + (", block shares" if shares else "")]
    lines += banner(f"{name}.sp", "standby current with the write bitlines against 15 rows")
    lines += [".include circuits/mimro.spice"] + ([".include build/bench/mimro_split.spice"] if shares else [])
    lines += ["", stimulus.supply_source()]
    lines += [f"vdd_{block} VDD VDD_{block.upper()} 0" for block in blocks]
    lines += ["", "* pol = 0: rows 0 to 14 hold 0xFFFF and row 15 is written 0x0000; pol = 1: the complement",
              ".param pol=0", "", "* Inputs through a source resistance"]
    for pin, wave in waves.items():
        source = f"pwl({wave})" if wave is not None else "{vdd * pol}"
        lines += [f"v{pin.lower()} {pin.lower()}_src 0 {source}", f"r{pin.lower()} {pin.lower()}_src {pin} {SOURCE_OHMS}"]
    lines += [""] + (macro("mimro_split", " ".join(f"VDD_{b.upper()}" for b in blocks)) if shares else macro()) + [""]
    high, low = "{vdd * (1 - pol)}", "{vdd * pol}"
    states = [f"v(xtop.xcol{bit}.xcell{row}_q)={high if row < 15 else low} "
              f"v(xtop.xcol{bit}.xcell{row}_qb)={low if row < 15 else high} "
              f"v(xtop.xcol{bit}.xcell{row}_rn)={{vdd}}"
              for bit in range(BITS) for row in range(WORDS)]
    lines += [".ic " + " ".join(states[i:i + 3]) for i in range(0, len(states), 3)]
    # The operating point at full supply with the array set took minutes of
    # gmin stepping on the extracted column, so the run starts from the .ic
    # values with every other node at 0 V, as reset_during_write does. RST_N
    # is low for the first quarter cycle, which settles the logic.
    lines += ["", f".tran 0.1n {stimulus.stop:.4f}n 0 10n uic", ""]

    # The .ic names the extracted column's nets; ngspice only warns on a name
    # that misses, so a wrong start spoils the figure rather than passing it.
    check, middle = stimulus.rise(0) - 1, edges[window // 2]
    body = []
    for tag in ("a", "b"):
        names = [f"i_total_{tag}", f"i_total_{tag}0", f"i_total_{tag}1"] + [f"i_{block}_{tag}" for block in blocks]
        names += [f"state_row0_{tag}", f"state_row15_{tag}"]
        body += [f"meas tran i_total_{tag} avg i(vdd) from={edges[0]}n to={edges[-1]}n",
                 f"meas tran i_total_{tag}0 avg i(vdd) from={edges[0]}n to={middle}n",
                 f"meas tran i_total_{tag}1 avg i(vdd) from={middle}n to={edges[-1]}n"]
        body += [f"meas tran i_{block}_{tag} avg i(vdd_{block}) from={edges[0]}n to={edges[-1]}n" for block in blocks]
        body += [f"meas tran state_row0_{tag} find v(xtop.xcol0.xcell0_q) at={check}n",
                 f"meas tran state_row15_{tag} find v(xtop.xcol0.xcell15_q) at={check}n"]
        if tag == "a":
            # The second run makes a new plot, so the first run's measures
            # are carried over in control variables.
            body += [f"set keep_{name} = $&{name}" for name in names]
            body += ["alterparam pol=1", "reset", "run"]
            carried = names
    body += [f"let {name} = $keep_{name}" for name in carried]
    body += ["let half = vecmax(v(VDD)) / 2",
             "let state_errors = (state_row0_a lt half) + (state_row15_a gt half)"
             " + (state_row0_b gt half) + (state_row15_b lt half)"]
    body += ["let i_standby_low_ua = -i_total_a * 1e6", "let i_standby_high_ua = -i_total_b * 1e6",
             "let i_standby_ua = max(i_standby_low_ua, i_standby_high_ua) + 1e6 * state_errors",
             "let drift_a = abs(i_total_a1 - i_total_a0) / abs(i_total_a)",
             "let drift_b = abs(i_total_b1 - i_total_b0) / abs(i_total_b)",
             "let standby_drift_pct = max(drift_a, drift_b) * 100"]
    body += [f"let i_{block}_na = max(i_{block}_a, i_{block}_b) * 1e9" for block in blocks]
    saved = ["v(VDD)", "i(vdd)", "v(xtop.xcol0.xcell0_q)", "v(xtop.xcol0.xcell15_q)"] + [f"i(vdd_{block})" for block in blocks]
    lines += control(saved, body, ["i_standby_ua", "i_standby_low_ua", "i_standby_high_ua", "standby_drift_pct"]
                     + [f"i_{block}_na" for block in blocks])
    (HERE / f"{name}.sp").write_text("\n".join(lines))


# Access benches, one for each mode
ACCESS = {
    "fast": dict(period=20.0, edge=0.1, lv=0, max_step=0.5,
                 windows=([(0.8, 3.6, 0.05)], [(0.8, 3.6, 0.05)]),
                 title="MIMRO read access, fast mode, weakest cell in the far row and column"),
    # 2 ns at most, as in pattern_lv: with 5 ns the sense flops' slaves of
    # three columns jumped state within one step of a write at sf, 0 C, with
    # no input moving (doc/failures.rst 8.24)
    "lv": dict(period=200.0, edge=0.5, lv=1, max_step=2.0,
               windows=([(4.0, 24.0, 0.5)], [(4.0, 24.0, 0.25)]),
               title="MIMRO read access, low-voltage mode, weakest cell in the far row and column"),
}


def fine_steps(windows):
    """Flat PWL whose corners are breakpoints, so the time step stays short inside each window."""
    points, times = ["0 0"], set()
    for begin, end, spacing in windows:
        count = int(round((end - begin) / spacing))
        for index in range(count + 1):
            time = round(begin + index * spacing, 4)
            if time not in times:
                times.add(time)
                points.append(f"{time:.4f}n 0")
    return ["* Breakpoints over the read windows, so the CI tolerance resolves the read edges",
            f"vfine fine 0 pwl({' '.join(points)})", "rfine fine 0 1meg", ""]


def foot_rise(node, start):
    """Control lines that measure the foot's highest level during a read.

    half, tenth and t_read_end must be defined before these lines; they
    define rfoot_peak_mv. The rise is taken from the foot's first minimum
    after its falling edge (the first upward zero of its slope after its
    10 % point), so the edge itself is never read as a rise. ngspice has
    returned a zero before the time given as td (doc/failures.rst 8.23), so
    the zeros are taken in turn until one lies after the 10 % point; if
    none of the first 20 does, the foot is read from its 10 % point, where
    the edge fails the row. A foot still falling when the read ends has not
    risen, and its level at the end is its highest after the edge.
    """
    return [f"meas tran t_foot_fall when {node}=$&tenth fall=1 td={start}",
            f"let foot_slope = deriv({node})",
            "let foot_zero = 0",
            "let t_foot_low = 0",
            "while t_foot_low < t_foot_fall",
            "  let foot_zero = foot_zero + 1",
            "  if foot_zero > 20",
            "    break",
            "  end",
            "  meas tran t_foot_low when foot_slope=0 rise=$&foot_zero td=$&t_foot_fall",
            "end",
            "if t_foot_low < t_foot_fall",
            "  let t_foot_low = t_foot_fall",
            "end",
            "if t_foot_low < t_read_end",
            f"  meas tran rfoot_max max {node} from=$&t_foot_low to=$&t_read_end",
            "else",
            f"  meas tran rfoot_max find {node} at=$&t_read_end",
            "end",
            "let rfoot_peak_mv = rfoot_max * 1000"]


def access(mode):
    """Far row, far column with the weakened cell: read 0xFFFF, then 0x0000."""
    setting = ACCESS[mode]
    name = f"access_{mode}"
    stimulus = Stimulus(setting["period"], setting["edge"], setting["lv"])
    far, bit = WORDS - 1, BITS - 1
    for word in (0xFFFF, 0x0000):
        stimulus.add("write", far, word)
        stimulus.add("read", far, word)
    reads = (stimulus.rise(1), stimulus.rise(3))
    windows = [(read + begin, read + end, spacing)
               for read, spans in zip(reads, setting["windows"]) for begin, end, spacing in spans]
    lines = [setting["title"]]
    lines += banner(f"{name}.sp", "read access and read timing margins")
    lines += [".include circuits/mimro.spice", ".include build/bench/mimro_weak.spice",
              ".include benches/bitcell8t_weak.spice", "", stimulus.supply_source(), ""]
    lines += drivers(stimulus) + [""] + macro("mimro_weak") + [""]
    lines += fine_steps(windows)
    lines += [f".tran {setting['edge'] / 10:g}n {stimulus.stop:.4f}n 0 {setting['max_step']}n", ""]

    # Clock edge at 50 % to every Q bit at 50 %, both reads
    body = []
    for index, (start, edge) in enumerate(zip(reads, ("rise", "fall"))):
        for q in range(BITS):
            body.append(f"meas tran access{index}b{q} trig v(CLK) val=$&half rise=1 td={start - 1}n "
                        f"targ v(Q{q}) val=$&half {edge}=1 td={start - 1}n")

    # Read of 0x0000: weak cell's sense output and flop master, SAE at the far column
    start = reads[1]
    sense = f"xtop.xcol{bit}.xsense"
    body += ["* flop margin from the master NOR's output M2 crossing VDD/2, one gate after M1",
             "* has passed the NOR's trip, so it errs on the safe side",
             f"meas tran t_clock when v(CLK)=$&half rise=1 td={start - 1}n",
             f"meas tran t_sense when v({sense}.{SENSE_OUT})=$&half rise=1 td={start}n",
             f"meas tran t_nor when v({sense}.m2)=$&half fall=1 td={start}n",
             f"meas tran t_sae_far when v(xtop.SAE{bit})=$&half rise=1 td={start}n",
             f"meas tran t_rwl_rise when v(xtop.RWL{far})=$&half rise=1 td={start}n",
             f"meas tran t_done when v(xtop.DONE)=$&half rise=1 td={start}n",
             f"meas tran t_restore when v({sense}.{SENSE_OUT})=$&half fall=1 td={start}n",
             f"meas tran t_rwl_fall when v(xtop.RWL{far})=$&half fall=1 td={start}n",
             f"meas tran t_pch_on when v(xtop.PCH_N)=$&half fall=1 td={start}n"]

    # Foot rise under 16 read currents, once the foot has been pulled down
    body += ["let tenth = half / 5", "let ninetenths = half * 1.8", "let times = vector(32)"]
    body += [f"let times[{16 * index + q}] = access{index}b{q}" for index in range(2) for q in range(BITS)]
    body += ["let t_access_ns = vecmax(times) * 1e9",
             "let replica_margin_ns = (t_sae_far - t_sense) * 1e9",
             "let flop_margin_ns = (t_sae_far - t_nor) * 1e9",
             "let flop_margin_pct = (t_sae_far - t_nor) / (t_done - t_rwl_rise) * 100",
             "let rwl_to_done_ns = (t_done - t_rwl_rise) * 1e9",
             "let restore_hold_ns = (t_restore - t_sae_far) * 1e9",
             "let precharge_after_wl_ns = (t_pch_on - t_rwl_fall) * 1e9",
             f"meas tran t_read_end when v(xtop.RWL{far})=$&ninetenths fall=1 td={start}n",
             *foot_rise(f"v(xtop.RFOOT{far})", f"{start}n")]
    saved = ["v(VDD)", "v(CLK)", *(f"v(Q{q})" for q in range(BITS)), f"v({sense}.{SENSE_OUT})",
             f"v({sense}.m2)",
             f"v(xtop.SAE{bit})", "v(xtop.DONE)",
             f"v(xtop.RWL{far})", f"v(xtop.RFOOT{far})", "v(xtop.PCH_N)"]
    prints = ["t_access_ns", "replica_margin_ns", "flop_margin_ns", "flop_margin_pct", "rwl_to_done_ns",
              "restore_hold_ns", "precharge_after_wl_ns", "rfoot_peak_mv"]

    # Whole access: bitline and replica restored, DONE and SAE_RET low again
    if mode == "lv":
        body += [f"meas tran t_rbl_back when v(xtop.xcol{bit}.rbl)=$&ninetenths rise=1 td={start}n",
                 f"meas tran t_replica_back when v(xtop.xtimer.rrbl)=$&ninetenths rise=1 td={start}n",
                 f"meas tran t_done_low when v(xtop.DONE)=$&tenth fall=1 td={start}n",
                 f"meas tran t_return_low when v(xtop.SAE_RET)=$&tenth fall=1 td={start}n",
                 "let ends = vector(4)", "let ends[0] = t_rbl_back", "let ends[1] = t_replica_back",
                 "let ends[2] = t_done_low", "let ends[3] = t_return_low",
                 "let access_end_ns = (vecmax(ends) - t_clock) * 1e9"]
        saved += [f"v(xtop.xcol{bit}.rbl)", "v(xtop.xtimer.rrbl)", "v(xtop.SAE_RET)"]
        prints.insert(1, "access_end_ns")
    else:
        saved += [f"v(xtop.xcol{bit}.rbl)"]

    # Read waveforms of the far column for the datasheet's plots
    body.append(f"wrdata read_waves.dat v(CLK) v(xtop.RWL{far}) v(xtop.xcol{bit}.rbl) v(xtop.SAE{bit}) v(Q{bit})")
    lines += control(saved, body, prints)
    (HERE / f"{name}.sp").write_text("\n".join(lines))


# Write-pulse benches, one for each mode
WRITE_PULSE = {
    "fast": dict(period=20.0, edge=0.1, lv=0, max_step=0.5,
                 title="MIMRO write pulse over the flip time of a cell at the write-margin limit, fast mode"),
    "lv": dict(period=200.0, edge=0.5, lv=1, max_step=5.0,
               title="MIMRO write pulse over the flip time of a cell at the write-margin limit, low-voltage mode"),
}
WRITE_MARGIN_LIMIT_MV = 80
WRITE_MARGIN_VDD = 1.1


def write_pulse(mode):
    """Sequencer, decoder, timer and the far column, whose row-15 cell is skewed to the write-margin limit."""
    setting = WRITE_PULSE[mode]
    name = f"write_pulse_{mode}"
    stimulus = Stimulus(setting["period"], setting["edge"], setting["lv"])
    far, bit = WORDS - 1, BITS - 1
    for word in (0xFFFF, 0x0000, 0xFFFF):
        stimulus.add("write", far, word)
    a = " ".join(f"A{b}" for b in range(3, -1, -1))
    d = " ".join(f"D{b}" for b in range(BITS - 1, -1, -1))
    aq = " ".join(f"AQ{b}" for b in range(3, -1, -1))
    dq = " ".join(f"DQ{b}" for b in range(BITS - 1, -1, -1))
    rows = " ".join(" ".join(f"{line}{row}" for row in range(WORDS)) for line in ("WWL", "RWL", "RFOOT"))
    column_rows = " ".join(" ".join([f"{line}{row}" for row in range(far)] + [idle])
                           for line, idle in (("WWL", "0"), ("RWL", "0"), ("RFOOT", "VDD")))

    lines = [setting["title"]]
    lines += banner(f"{name}.sp", "write pulse over the flip time at the margin limit")
    lines += [".include circuits/mimro.spice", "", stimulus.supply_source(), ""]
    lines += drivers(stimulus) + [""]
    lines += ["* Sequencer, decoder and timer as in the macro",
              f"xseq CLK CEN WEN {a} {d} RST_N SAE_RET DONE_W GO RD WR {aq} {dq} VDD 0 mimro_seq",
              f"xdec GO RD WR RST_N AQ0 AQ1 AQ2 AQ3 {rows} DRWL DRFOOT VDD VDD VDD VDD VDD VDD 0 decoder",
              "xtimer DRWL DRFOOT GO RD LV PCH_N SAE DONE VDD 0 timer",
              "xwdelay DONE DONE_W VDD 0 write_delay",
              f"rsaeret SAE SAE_RET sky130_fd_pr__res_generic_m1 w=0.14 l={5.0 * BITS}",
              "csaeret SAE_RET 0 5f", ""]
    lines += [f"* Column {bit}; its own row-{far} cell is held idle and the skewed cell takes its place",
              f"xcol {column_rows} PCH_N SAE DQ{bit} Q{bit} RST_N VDD 0 column", f"cq Q{bit} 0 {Q_LOAD_FF}f", "",
              "* Written cell: the column's cell on a gate shift that the control block sets",
              f"vskew skew_gate WWL{far} dc 0",
              f"xskew skew_gate xcol.wbl xcol.wblb 0 xcol.rbl VDD VDD 0 bitcell8t", ""]
    lines += [f"* Row {far} and PCH_N loads of the other 15 columns, each cell on its own write driver"]
    for other in range(BITS - 1):
        lines += [f"xrowcell{other} WWL{far} wbl{other} wblb{other} 0 rbl{other} VDD VDD 0 bitcell8t",
                  f"xrowwd{other} DQ{other} wbl{other} wblb{other} VDD 0 write_driver",
                  f"xrowpre{other} PCH_N rbl{other} VDD precharge"]
    lines += [f"cwwl{far} WWL{far} 0 {0.5 * (BITS - 1):g}f", ""]

    # Calibration: write_margin.sp as a second circuit under this run's header
    # at 1.1 V, where the limit applies, read by the same first crossing as
    # margins.py. The access gates of the written cell then sit behind -skew,
    # which raises its wordline flip voltage by exactly skew, so its margin at
    # 1.1 V lands on the limit. The same cell is written in both modes.
    body = [".control",
            "* signoff runs this deck as run.sp in the run folder; its header up to the cells is reused",
            "shell cp run.sp calibration.sp", "shell cp $ROOT/benches/write_margin.sp calibration_body.sp",
            "shell sed -i 1d calibration_body.sp",
            f"shell sed -i /^.param.vdd=/s/=.*/={WRITE_MARGIN_VDD}/ calibration.sp",
            "shell sed -i -e /^.include.cells.spice/rcalibration_body.sp -e /^.include.cells.spice/q calibration.sp",
            "source calibration.sp",
            "shell python3 $ROOT/tools/margins.py wm write_margin.dat",
            "meas dc cal_flip_zero when v(xa.q)=v(xa.qb) cross=1",
            "meas dc cal_flip_one when v(xb.q)=v(xb.qb) cross=1",
            "let supply = v(vdd)[0]",
            "let cell_margin = min(supply - cal_flip_zero, supply - cal_flip_one)",
            f"let skew = cell_margin - {WRITE_MARGIN_LIMIT_MV / 1000:g}",
            "let shift = 0 - skew", "set shift_value = $&shift",
            "let cell_write_margin_mv = cell_margin * 1000", "let write_skew_mv = skew * 1000",
            "print cell_write_margin_mv write_skew_mv", "",
            "* back to the bench circuit, loaded first",
            "setcirc 2", "alter vskew dc = $shift_value",
            f"save v(VDD) v(WWL{far}) v(xskew.q) v(xskew.qb)",
            f"tran {setting['edge'] / 10:g}n {stimulus.stop:.4f}n 0 {setting['max_step']}n",
            "let half = vecmax(v(VDD)) / 2"]
    ratios = []
    for index, word in ((1, 0x0000), (2, 0xFFFF)):
        at = f"td={stimulus.rise(index):.4f}n"
        tag = "zero" if word == 0 else "one"
        body += [f"meas tran wwl_on_{tag} when v(WWL{far})=$&half rise=1 {at}",
                 f"meas tran wwl_off_{tag} when v(WWL{far})=$&half fall=1 {at}",
                 f"meas tran flip_{tag} when v(xskew.q)=v(xskew.qb) cross=1 {at}",
                 f"let pulse_{tag}_ns = (wwl_off_{tag} - wwl_on_{tag}) * 1e9",
                 f"let flip_{tag}_ns = (flip_{tag} - wwl_on_{tag}) * 1e9"]
        ratios.append(f"pulse_{tag}_ns / flip_{tag}_ns")
    body += [f"let pulse_over_flip = min({ratios[0]}, {ratios[1]})",
             "print pulse_over_flip pulse_zero_ns flip_zero_ns pulse_one_ns flip_one_ns", ".endc", ".end", ""]
    lines += body
    (HERE / f"{name}.sp").write_text("\n".join(lines))


def reset_during_write(name, words):
    """RST_N asserted during a write of word 9, then the given words read back; the array starts from .ic."""
    stimulus = Stimulus(20.0, 0.1, 0, power_up=False)
    written = 9
    stimulus.add("write", written, checkerboard(written, inverse=True))
    for row in words:
        stimulus.add("read", row, checkerboard(row))
    waves = stimulus.pins()
    # Reset falls reset_ns after the write's clock edge and rises at the falling clock edge
    edge, fall, rise = stimulus.edge, stimulus.rise(0), stimulus.rise(0) + stimulus.period / 2
    waves["RST_N"] = (f"0 0 {stimulus.start / 4:.4f}n 0 {stimulus.start / 4 + edge:.4f}n {{vdd}} "
                      f"{{({fall} + reset_ns) * 1e-9}} {{vdd}} {{({fall} + reset_ns + {edge}) * 1e-9}} 0 "
                      f"{rise:.4f}n 0 {rise + edge:.4f}n {{vdd}}")
    back = "every word" if len(words) == WORDS else "word " + ", ".join(map(str, words))
    lines = [f"MIMRO reset during a write of word 9, then {back} read back"]
    lines += banner(f"{name}.sp", "reset during a write disturbs no other word")
    lines += [".include circuits/mimro.spice", "", stimulus.supply_source(), ".param reset_ns=0.3", ""]
    lines += ["* Inputs through a source resistance"]
    for pin, wave in waves.items():
        lines += [f"v{pin.lower()} {pin.lower()}_src 0 pwl({wave})", f"r{pin.lower()} {pin.lower()}_src {pin} {SOURCE_OHMS}"]
    lines += [""] + macro() + [""]
    lines += ["* Every row holds its checkerboard word at the start"]
    states = []
    for row in range(WORDS):
        word = checkerboard(row)
        for bit in range(BITS):
            one = (word >> bit) & 1
            states.append(f"v(xtop.xcol{bit}.xcell{row}_q)={{{'vdd' if one else '0'}}} "
                          f"v(xtop.xcol{bit}.xcell{row}_qb)={{{'0' if one else 'vdd'}}}")
    lines += [".ic " + " ".join(states[i:i + 4]) for i in range(0, len(states), 4)]
    # The whole macro's operating point at full supply with the array set did not
    # converge at ff, 0 C in ten minutes of gmin stepping, so the run starts from
    # the .ic values with every other node at 0 V. The logic settles within the
    # first nanosecond while RST_N is low, and no stored node moves.
    lines += ["", f".tran 0.01n {stimulus.stop:.4f}n 0 1n uic", ""]

    # Stored nodes of the 15 other words once the write cycle is over, then Q late in every read
    body, checks, saved = [], [], ["v(VDD)"] + [f"v(Q{bit})" for bit in range(BITS)]
    settled = stimulus.rise(1) - stimulus.edge
    for row in range(WORDS):
        if row == written:
            continue
        for bit in range(BITS):
            measure, node = f"s{row}b{bit}", f"v(xtop.xcol{bit}.xcell{row}_q)"
            saved.append(node)
            body.append(f"meas tran {measure} find {node} at={settled:.4f}n")
            checks.append(f"({measure} {'lt' if (checkerboard(row) >> bit) & 1 else 'gt'} half)")
    for index, (kind, row, word) in enumerate(stimulus.cycles):
        if kind != "read" or row == written:
            continue
        at = stimulus.rise(index) + 0.9 * stimulus.period
        for bit in range(BITS):
            measure = f"r{index}b{bit}"
            body.append(f"meas tran {measure} find v(Q{bit}) at={at:.4f}n")
            checks.append(f"({measure} {'lt' if (word >> bit) & 1 else 'gt'} half)")
    body += ["let disturbed = 0"] + [f"let disturbed = disturbed + {check}" for check in checks]
    body += ["let disturbed_bits = disturbed"]
    lines += control(saved, body, ["disturbed_bits"])
    (HERE / f"{name}.sp").write_text("\n".join(lines))


def rbl_margin():
    """One low-voltage read of a row storing 1 while the 15 other rows store 0, set by .ic."""
    stimulus = Stimulus(200.0, 0.5, 1, power_up=False)
    selected = WORDS - 1
    stimulus.add("read", selected, 0xFFFF)
    start = stimulus.rise(0)
    lines = ["MIMRO read-bitline margin, low-voltage mode, 15 discharging neighbours"]
    lines += banner("rbl_margin.sp", "read-bitline margin over the sense trip point")
    lines += [".include circuits/mimro.spice", "", stimulus.supply_source(), ""]
    lines += drivers(stimulus) + [""] + macro() + [""]
    lines += ["* Trip point: a spare sense cell whose RBL is servoed until SN sits at VDD/2",
              "vtrip_half trip_half 0 {vdd/2}", "xtrip rbl_trip 0 VDD q_trip VDD 0 sense",
              f"etrip rbl_trip trip_half xtrip.{SENSE_OUT} trip_half 100", "ctrip q_trip 0 12f", ""]
    lines += [f"* Row {selected} stores 1 in every column, the other rows store 0"]
    states = [f"v(xtop.xcol{bit}.xcell{row}_q)={{{'vdd' if row == selected else '0'}}} "
              f"v(xtop.xcol{bit}.xcell{row}_qb)={{{'0' if row == selected else 'vdd'}}}"
              for bit in range(BITS) for row in range(WORDS)]
    lines += [".ic " + " ".join(states[i:i + 4]) for i in range(0, len(states), 4)]
    # Vectors belong to their analysis, so the trip point is carried over as a
    # variable. The servo is opened for the transient, where it would be stiff.
    lines += ["", ".control", f"save v(rbl_trip) v(xtrip.{SENSE_OUT}) v(VDD)", "op",
              "let trip = v(rbl_trip)", "set trip_value = $&trip",
              f"let servo_error = abs(v(xtrip.{SENSE_OUT}) - v(VDD) / 2)",
              "let servo_miss = (servo_error gt 0.005) * 1e6", "set servo_miss_value = $&servo_miss",
              "alter etrip gain = 0", "destroy all",
              f"save v(VDD) v(xtop.RWL{selected}) v(xtop.SAE{BITS - 1}) v(xtop.xcol0.xcell{selected}_q) v(xtop.xcol0.xcell0_q) "
              + " ".join(f"v(xtop.xcol{bit}.rbl)" for bit in range(BITS)),
              f"tran 0.5n {stimulus.stop:.4f}n 0 10n", "let half = v(VDD)[0] / 2",
              f"meas tran t_open when v(xtop.RWL{selected})=$&half rise=1",
              f"meas tran t_close when v(xtop.SAE{BITS - 1})=$&half rise=1"]
    lines += [f"meas tran rbl{bit} min v(xtop.xcol{bit}.rbl) from=$&t_open to=$&t_close" for bit in range(BITS)]
    # The .ic names the extracted column's nets; a start that missed spoils the figure
    lines += [f"meas tran state_selected find v(xtop.xcol0.xcell{selected}_q) at=$&t_open",
              "meas tran state_other find v(xtop.xcol0.xcell0_q) at=$&t_open",
              "let state_errors = (state_selected lt half) + (state_other gt half)"]
    lines += ["let lows = vector(16)"] + [f"let lows[{bit}] = rbl{bit}" for bit in range(BITS)]
    # An operating point that missed the trip spoils the figure rather than passing a wrong one
    lines += ["let margin_mv = (vecmin(lows) - $trip_value) * 1000 - $servo_miss_value - 1e6 * state_errors",
              "let trip_mv = $trip_value * 1000",
              "print margin_mv trip_mv", ".endc", ".end", ""]
    (HERE / "rbl_margin.sp").write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Records of the hand-run make targets
# ----------------------------------------------------------------------------

ACCURACY_MARK = ".. Table written by make accuracy; everything below this line is replaced."


def read_values(folder):
    """{(row, where): (value, unit)} from one signoff sim folder."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"make_benches: {path} is missing")
    with path.open() as handle:
        found = {(item["row"], item["where"]): (float(item["value"]), item["unit"])
                 for item in csv.DictReader(handle)}
    if not found:
        raise SystemExit(f"make_benches: {path} holds no figure")
    return found


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def accuracy_record(folder, output):
    """CI options against reltol 1e-4, one line a row and point, below the mark in doc/accuracy.rst."""
    runs = sorted(path.name[3:] for path in Path(folder).glob("ci_*") if path.is_dir())
    if not runs:
        raise SystemExit(f"make_benches: no ci_* runs in {folder}")
    table = []
    for run in runs:
        coarse, fine = read_values(Path(folder) / f"ci_{run}"), read_values(Path(folder) / f"fine_{run}")
        for key in sorted(coarse):
            if key not in fine:
                raise SystemExit(f"make_benches: {key} is missing from the reltol 1e-4 run of {run}")
            (value, unit), reference = coarse[key], fine[key][0]
            share = f"{100 * (value - reference) / reference:+.1f}" if reference else "-"
            table.append([key[0], key[1], unit, f"{value:.4g}", f"{reference:.4g}",
                          f"{value - reference:+.4g}", share])
    text = Path(output).read_text() if Path(output).is_file() else ""
    head = text.split(ACCURACY_MARK)[0].rstrip("\n")
    lines = [head, "", ACCURACY_MARK, ""] if head else [ACCURACY_MARK, ""]
    lines += rst_table(["Row", "Where", "Unit", "CI options", "reltol 1e-4", "Difference", "%"], table)
    Path(output).write_text("\n".join(lines) + "\n")


def reset_record(folder, output):
    """Disturbed bits at every corner and reset position of make reset-sweep, from each run's log."""
    table = []
    for log in sorted(Path(folder).glob("spec/reset_readback/*/run.log")):
        found = re.findall(r"^disturbed_bits = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise SystemExit(f"make_benches: {log} prints no single disturbed_bits")
        table.append([log.parent.name, f"{float(found[0]):g}"])
    if not table:
        raise SystemExit(f"make_benches: {folder} holds no reset_readback run")
    lines = [".. Generated by make reset-sweep (benches/make_benches.py); rerun the target, do not edit.", "",
             "=====================", "Reset during a write", "=====================", "",
             "RST_N is asserted reset_ns after the clock edge of a write of word 9 and released at the",
             "falling clock edge, then all 16 words are read back. The table lists the bits of the 15",
             "other words that changed (extracted column, fast mode, reset_readback bench).", ""]
    lines += rst_table(["Point", "Disturbed bits"], table)
    Path(output).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) == 4 and sys.argv[1] in ("--accuracy", "--reset-sweep"):
        (accuracy_record if sys.argv[1] == "--accuracy" else reset_record)(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 1:
        raise SystemExit("usage: make_benches.py [--accuracy DIR OUT | --reset-sweep DIR OUT]")
    pattern("pattern_fast", 20.0, 0.1, 0, 1.0, "MIMRO pattern, fast mode, 50 MHz")
    # At 1.1 V steps of 3 to 5 ns across GO, WLEN and DONE_W moved the flop
    # margin and once flipped the output flops within a write, so the
    # low-voltage deck keeps every step within 2 ns (doc/failures.rst 8.14).
    pattern("pattern_lv", 200.0, 0.5, 1, 2.0, "MIMRO pattern, low-voltage mode, 5 MHz")
    supply()
    standby()
    standby("standby_shares", shares=True)
    access("fast")
    access("lv")
    write_pulse("fast")
    write_pulse("lv")
    # CI reads back the reset address; the sweep reads back every word
    reset_during_write("reset_during_write", [0])
    reset_during_write("reset_readback", list(range(WORDS)))
    rbl_margin()
    input_window("fast")
    input_window("lv")


if __name__ == "__main__":
    main()
