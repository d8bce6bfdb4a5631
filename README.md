# MIMRO

MIMRO is a 16-word by 16-bit retention SRAM macro on SKY130 for the always-on rail of a
power-management chip, where it holds the sequencer's trim and fault words. It reads in 5 ns
at 1.62 V in its fast mode (1.62 to 1.98 V) and keeps working in a low-voltage mode (1.1 to
1.3 V, 5 MHz), from 0 to 70 C, with no trim. Every device is supplied from the always-on rail,
so the macro has no pin on the main rail.

The bit cell is a read-decoupled 8T cell. Its latch and write access devices are
regular-threshold devices sized for hold and write margin only, and its read stack is two
low-threshold NMOS devices. The source of each row's read stacks is a driven read foot
(RFOOT), held at VDD and pulled low only for the row being read, so an unselected cell has no
voltage across its read stack and can neither discharge nor leak from a read bitline. A
replica bitline with N = 4 replica cells and M real-bitline loads (M = 10 in fast mode, 14 in
low-voltage mode, each a copy of the drawn read bitline) times the read. A quarter-scale copy
of a read row drives the replica cells, which are switched off once DONE rises.

The row decoder folds the wordline enable and the access kind into the high-order predecoded
lines, so an access switches one line that runs past four rows, and each row has one NAND2
for its read wordline and read foot and one for its write wordline. RST_N ends the wordline
enable directly, so a reset during a write cannot select another row. The bit column of 16
cells with its precharge, sense flop and write driver is drawn at the bit cell's 5.4 um pitch
by a Magic script (`layout/column.tcl`), with the row, PCH_N and SAE drivers as cells of their
own (`layout/drivers.tcl`), and every whole-macro bench simulates their extracted netlists and
the sequencer as routed by the kit's OpenROAD flow. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
 CLK CEN WEN A[3:0] D[15:0] LV RST_N
  |   |   |    |       |     |   |
 +-----------------------------+  GO RD WR AQ  +--------------------------------+
 | mimro_seq (kit cells):      |-------------->| decoder: WLEN delay, predecoder,|
 | clock-gated registers,      |               | P-line gates, 16 rows, dummy row|
 | go flop, RD and WR flags    |               +--------------------------------+
 +-----------------------------+                 | WWL RWL RFOOT     | DRWL DRFOOT
    | DQ       ^ DONE ^ SAE_RET                  v                   v
 +--------------------------------------------------+  PCH_N, SAE  +-----------------+
 | 16 columns: 16 bit cells, precharge, sense       |<------------| timer: replica  |
 | inverter into SAE-edge flop, write driver        |             | bitline, LV     |
 +--------------------------------------------------+             | load switch,    |
    | Q[15:0]                                                      | SAE, PCH_N      |
    v                                                              +-----------------+
```

## 2. Results

All figures below come from one whole run of `.ci/run` on a clean clone at commit 80decd2,
with the bit column and its row, PCH_N and SAE driver cells extracted from their layouts
(`signoff/column.toml` and the layout keys in `signoff/mimro.toml`), and with the sequencer as
the flow's routed netlist, each routed net's capacitance from the flow's extraction in place
(doc/flow.rst 5). The decoder's and timer's other cells and the sequencer's kit cells are
schematics, so signoff labels every whole-macro row "schematic". The kit's netlists of these
cells carry no junction areas or cell wiring, so the access times, the supply current and the
low-voltage pin limits, which pass through the sequencer, are optimistic.
The table lists the worst value
over the row's corners and temperatures; the datasheet (doc/datasheet.rst) gives every point.

| Row | Limit | Worst | Where | Bench |
|-----|-------|-------|-------|-------|
| Pattern, fast mode, 50 MHz, typical corner and every corner, 0 and 70 C | 0 bits | 0 bits | all 11 | pattern_fast |
| Pattern, low-voltage mode, 1.1 V, 5 MHz, every corner, 0 and 70 C | 0 bits | 0 bits | all 10 | pattern_lv |
| Pattern at 1.0 V, ss, 0 C (stretch, gates nothing) | 0 bits | 0 bits | ss, 0 C | pattern_lv |
| Read access, fast mode | 5 ns | 4.136 ns | ss, 1.62 V, 70 C | access_fast |
| Read-bitline margin over the sense trip, whole macro | 200 mV min | 571 mV | ff, 1.1 V, 70 C | rbl_margin |
| Read-bitline margin over the sense trip, column and drawn drivers alone | 200 mV min | 579 mV | ff, 1.1 V, 70 C | column_read |
| Standby current, clock stopped | 1.5 uA | 0.171 uA | ff, 1.3 V, 70 C | standby |
| Supply current, reads and writes alternating at 50 MHz | 150 uA | 168.2 uA (missed, open) | tt, 1.8 V | supply |
| Hold SNM at 1.1 V, mean minus 4 sigma (30 samples) | 120 mV min | 267 mV | sf, 0 C | hold_snm |
| Write margin at 1.1 V, mean minus 4 sigma (30 samples) | 80 mV min | 222 mV | fs, 0 C | write_margin |
| Model access against the transistors, fast and low-voltage mode | 15 % | 4.44 %, 5.18 % (rerun, see below) | fs; ff | model |
| Logic bench failures and reset-test unknown outputs | 0, 0 | 0, 0 | | logic_bench, logic_reset |
| Flow: route violations, derate | 0, 5 % min | 0, 5 % | | flow |
| Flow: setup and hold slack at the slow and fast corners | 0 ns min | 0.00, 0.09, 0.00, 0.04 ns | | flow |
| RD, WR and predecoded A_Q settled before the WLEN or P-line edge they meet, routed | 0 ns min | 0.041 ns | slow corner, A_Q[3] | flow |
| Wrong Q bits with every input changed at its setup and hold limits, fast and low-voltage mode | 0 bits | 0 bits, 0 bits | the five corners, each at its own temperature (sf at 70 C only) | input_window benches |
| Flop margin of the weakest cell, fast mode | 0.1 ns and 10 % min | 0.277 ns, 48.4 % | ff; ss | access_fast |
| Flop margin of the weakest cell, low-voltage mode | 0.1 ns and 10 % min | 0.874 ns, 45.8 % (rerun, see below) | ff, 70 C; ss, 70 C | access_lv |
| Smallest flop margin over every read, fast mode | 0.1 ns and 10 % min | 0.244 ns, 47.5 % | ff, 70 C; fs, 70 C | pattern_fast |
| Smallest flop margin over every read, low-voltage mode | 0.1 ns and 10 % min | 1.02 ns, 50.3 % | ff, 70 C; fs, 0 C | pattern_lv |
| Flop margin under mismatch, mean minus 4 sigma (30 samples) | 0.1 ns min | 0.398 ns | ff, fast mode | readpath_mc |
| Read access and whole access, low-voltage mode | 100 ns, 150 ns | 25.8 ns, 50.4 ns (rerun, see below) | ss, 0 C | access_lv |
| Read foot rise with word 0x0000, fast and low-voltage mode | 100 mV | 57.7 mV, 27.4 mV (reruns, see below) | ff; ff, 70 C | access benches |
| Write pulse over the flip time of a cell at the margin limit, fast and low-voltage mode | 3 min | 11.9, 3.60 | sf, 0 C; sf, 70 C | write_pulse benches |
| Words disturbed by a reset 0.3 ns into a write | 0 bits | 0 bits | ff, 1.98 V, 0 C | reset_during_write |
| Unselected wordline peak during accesses, fast and low-voltage mode | 100 mV | 7.9 mV, 5.0 mV | ff, 70 C; fs, 70 C | pattern benches |
| Wrong-kind wordline peak of the accessed row, fast and low-voltage mode | 100 mV | 45.1 mV, 26.0 mV | ff, 70 C; fs, 70 C | pattern benches |
| Weakest cell's sense output ahead of SAE at the far column | 0.1 ns min | 0.369 ns | ff | access_fast |
| Bitline restore after SAE, precharge after the read wordline | 0 ns min | 0.993 ns, 0.206 ns | ff | access_fast |
| Block benches at the crossings that once missed: column read errors, timer margin, foot rise | 0 bits, 0.1 ns min, 100 mV | 0 bits, 0.609 ns, 41.2 mV | ss, 0 C, 1.62 V; ff, 70 C, 1.62 V | block_column, block_timer |
| DRC errors and LVS of the column and its row, PCH_N and SAE drivers | 0, match | 0, match | | column |
| Planted faults caught (three in the macro, two in the layout) | all | all | | faults |

The whole run of `.ci/run` at commit cc78e7a ended in `SIGNOFF FAIL` for `signoff/mimro.toml`,
so `make check` stopped before `signoff/column.toml`. Three rows failed:
- The supply row (168.2 uA), which was already on the pending list.
- The fast-mode foot rise, which read 1802 mV at fs because of a fault in the measurement
  (doc/failures.rst 8.23). The measurement was mended at commit 9c8dd50. `signoff sim
  access_fast` at its six points then gives 57.7 mV at ff and 34.1 mV at fs, with every other
  figure unchanged.
- The low-voltage access at sf, 1.1 V, 0 C, which gave no figure: the sense flops of three
  columns jumped state within one 5 ns time step of the preceding write while no input moved.
  With a largest step of 2 ns, the setting of `pattern_lv`, they hold (doc/failures.rst 8.24).
  `signoff sim access_lv` at its ten points on commit 7c568f6, which makes that change,
  passes every row, and so does `signoff sim model` at every corner. The figures of this table
  for those rows come from these reruns.

`signoff run signoff/column.toml`, run by hand on the same clone afterwards, ended in
`SIGNOFF PASS`:
- zero DRC errors and an LVS match for the column and its three driver cells;
- `column_rbl_margin` 579 mV, on drawn cells only;
- both planted layout faults caught.

The whole run of `.ci/run` on a clean clone at commit f918b58, which changes only documents
and the sign-off jobs' settings (Run time, below) after these mends, ended in `SIGNOFF OPEN`
for `signoff/mimro.toml`, with the supply row (168.2 uA) its one failure, and in `SIGNOFF PASS`
for `signoff/column.toml`. Each worst figure of the table above, read against that run's
reports, is the same in it, `column_rbl_margin` 579 mV included; the per-point tables of the
datasheet were not compared. With the supply row on the pending list, `signoff/mimro.toml` can
end in `SIGNOFF OPEN` at best. Only `SIGNOFF PASS` is signed off.

### Run time

The clean-clone run at commit f918b58 took 87.9 minutes on 8 cores with six sign-off jobs
(`/usr/bin/time -v bash .ci/run`, to the end of `signoff/column.toml`), with 479.4 minutes of
user time and 6.0 minutes of system time. That is within CI's 120-minute stop and over the
420 CPU-minute budget. Two settings of the Makefile, neither a simulator option, make the
difference from the 136.3 minutes and 623.4 CPU-minutes of the run at commit 9373663, which
CI stopped (doc/failures.rst 8.26):
- `GLIBC_TUNABLES=glibc.malloc.hugetlb=1` puts ngspice's heap on transparent huge pages, which
  the machine gives only on request. A whole-macro run spends most of its time in device loads
  spread over 3.6 GB, and takes about 12 % less CPU time with the same printed results.
- Six sign-off jobs instead of five. A whole-macro run holds 3.6 GB, so seven would run out of
  memory (doc/failures.rst 8.22); with six, the least free memory sampled every 10 s through the
  run was 2.34 GB.

Each bench's share below is the sum of its runs' lengths, taken from the creation and the last
write of each run's log (for a command bench, of its folder's files); every run uses one thread.
They add up to 488.9 minutes, a little more than the whole user and system time. The build, the
flow and `signoff/column.toml` (a few CPU-minutes) are not separated from them, and the flow,
logic_bench and logic_reset benches, which read the flow's reports or run Icarus, take under 0.1
CPU-minutes each:

| Bench | Runs | CPU-minutes |
|-------|------|-------------|
| pattern_lv (ten points at 1.1 V and the stretch point at 1.0 V) | 11 | 204.9 |
| pattern_fast | 11 | 145.1 |
| access_lv, access_fast | 16 | 30.9 |
| model (block decks, the model, and both access decks at each corner) | 5 | 26.6 |
| readpath_mc (mismatch) | 120 | 23.0 |
| input_window_lv, input_window_fast | 10 | 18.7 |
| planted faults (six patched access_fast runs and the logic fault's bench) | 7 | 10.9 |
| hold_snm, write_margin (mismatch) | 600 | 11.1 |
| write_pulse_fast, write_pulse_lv | 20 | 8.6 |
| supply, standby, rbl_margin, reset_during_write, block benches | 7 | 9.0 |

The 22 locked pattern runs take 350.0 CPU-minutes, 11.7 to 14.7 minutes a fast run and 16.9 to
20.8 minutes a low-voltage run, so they alone leave 70 of the 420 for everything else, and the
other benches take 139. Each run costs more than in the run at commit e41f957 (about 11 and 15
minutes, doc/failures.rst 8.15) with about as many time points, because a Newton iteration takes
longer. The drawn row drivers, whose narrow fingers extract to four times the schematic's
transistors, are one cause, so a row driver redrawn with fewer, wider fingers is the next cut
(doc/failures.rst 8.26 gives the measurements); it has not been drawn. The specification's
30-minute aim and a 2-core machine are out of reach: the 22 locked whole-macro runs alone need
about 3 hours on 2 cores. The CPU budget stands in `signoff/pending`.

## 3. Pins

The macro's pins are listed below. All inputs are sampled at the rising edge of CLK.

| Pin     | Direction | Description |
|---------|-----------|-------------|
| VDD     | supply    | Always-on rail: 1.62 to 1.98 V in fast mode, 1.1 to 1.3 V in low-voltage mode |
| VSS     | supply    | Ground |
| CLK     | input     | Rising edge starts an access |
| CEN     | input     | Chip enable, active low |
| WEN     | input     | Write enable, active low |
| A[3:0]  | input     | Word address |
| D[15:0] | input     | Write data |
| Q[15:0] | output    | Read data, held until the next read, cleared by RST_N |
| LV      | input     | Mode select: 0 is fast mode, 1 is low-voltage mode, changed only with CEN high |
| RST_N   | input     | Asynchronous reset of the sequencer and the output flops, active low. Must be held low while VDD rises; without a reset the first access after power-up can be lost. |

Setup and hold times of the inputs are given below in ns (doc/input_timing.rst, section 3).
Every hold and RST_N's removal is 0, so the chip's own flops can drive every input: A, D, WEN
and RST_N's release reach the sequencer's registers through kit delay cells
(clkdlybuf4s50) that track its clock path as the supply falls. The fast-mode limits are those
that the routed sequencer meets at the flow's slow and fast Liberty corners with a 5 % derate
(`flow` bench); the low-voltage limits come from ngspice runs of the routed sequencer at ss and
ff, 1.1 V, 0 and 70 C, with a guard band, because the kit has no Liberty at 1.1 V. LV is changed
only while CEN is high, at least one cycle ahead of the next access. The input-window benches
(`input_window_fast`, `input_window_lv`) put the rising and falling change of CEN, WEN, A and D
at its setup and at its hold limit around writes and reads at the five corners, each at its own
temperature (tt at 25 C, ss and fs at 0 C, ff and sf at 70 C; the low-voltage bench at 1.1 V),
so they run sf at 70 C only. They release RST_N three quarters of a cycle ahead of the first
edge, so they do not try its recovery limit. The pattern benches change inputs at the falling
clock edge. The low-voltage limits are given for 1.1 to 1.3 V.

| Input            | Fast mode setup | Fast mode hold | Low-voltage setup | Low-voltage hold |
|------------------|-----------------|----------------|-------------------|------------------|
| CEN              | 0.95            | 0              | 6.5               | 0                |
| WEN              | 0.9             | 0              | 15                | 0                |
| A[3:0]           | 0.7             | 0              | 15                | 0                |
| D[15:0]          | 0.8             | 0              | 15                | 0                |
| RST_N            | 1.7 (recovery)  | 0 (removal)    | 25 (recovery)     | 0 (removal)      |

At ss and sf, 1.1 V, 0 C these low-voltage setup and recovery limits are not met: an input
present only from its setup limit to the clock edge can be registered wrongly, a read then being
taken as a write, and the first edge after a RST_N release 25 ns ahead is ignored. The item stands
in `signoff/pending` (doc/failures.rst 10.12).

## 4. Building and testing

The test command is `make check`. It netlists the leaf cells from xschem, synthesizes the
sequencer with Yosys to sky130_fd_sc_hd cells and writes its SPICE netlist, draws the column
with Magic and extracts it (`signoff extract`), builds the bench variants of the top level,
runs the pytest tests, and then runs `signoff run` on `signoff/mimro.toml` (the whole macro,
the real-number model against the transistors, the sequencer's logic bench, reset test and
OpenROAD flow, and the planted faults) and `signoff/column.toml` (the drawn column: DRC, LVS,
extraction, its read-bitline row and its planted layout fault). `.ci/run` installs what it
needs and calls `make check`. Records that CI does not run are make targets: `accuracy`,
`reset-sweep`, `input-timing`, `sense-trip`, `crossings`, `standby-shares`, `model-march`,
`seq-compare`, `flow-loads`, `datasheet-plots` and `plot` (the layout picture below).

The project needs these tools on the PATH: xschem, Yosys (with read_slang), ngspice, Magic,
Netgen, KLayout, Icarus Verilog (iverilog, vvp), OpenROAD with the stock OpenROAD-flow-scripts
under FLOW_HOME, and signoff, the project's sign-off tool. The PDK is sky130A under PDK_ROOT.
Python packages (numpy, pytest, matplotlib) come from requirements.txt. Only a last line of
`SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failing item is on
the open list in `signoff/pending`, which CI prints.

## 5. Files

The sources are arranged as follows.

| Folder | Contents |
|--------|----------|
| cells/ | Leaf cells as xschem schematics drawn with wires, and their symbols |
| layout/ | Magic Tcl scripts that draw the bit column (`column.tcl`) and the row, PCH_N and SAE drivers (`drivers.tcl`) |
| circuits/ | Hand-written SPICE levels (column, decoder, timer); the top level `mimro.spice` is typed out by `make_mimro.py` |
| rtl/ | The sequencer in SystemVerilog |
| model/ | Real-number SystemVerilog model of the macro and its access and march benches (doc/model.rst) |
| tb/ | Self-checking logic bench around the sequencer RTL and the model |
| flow/ | Stock OpenROAD flow of the sequencer: configuration, SDC and run script (doc/flow.rst) |
| scripts/ | Yosys script, the netlist writer for the synthesized sequencer, the model bench, flow report readers, and the layout and datasheet plots |
| benches/ | ngspice testbenches; the whole-macro decks are typed out by `make_benches.py` |
| tools/ | Hold SNM and write-margin measurement |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| tests/ | pytest tests, the Icarus reset test, test inputs (cases/) and planted faults (faults/) |
| doc/ | Datasheet and its plots, design review table, design failure notes, records of the hand-run targets |

The drawn column (`doc/column_layout.png`, made by `make plot` from the built layout) is shown
below: the write driver, 16 bit cells mirrored in pairs, the precharge and the sense flop in
three rows along the column, 5.44 um wide and 107.2 um tall.

![Drawn bit column](doc/column_layout.png)
