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
replica bitline with N = 4 replica cells and M real-bitline loads times the read, with one
load setting for each mode.

## 1. Block diagram

```
 CLK CEN WEN A[3:0] D[15:0] LV RST_N
  |   |   |    |       |     |   |
 +-----------------------------+  GO RD WR AQ  +--------------------------------+
 | mimro_seq (kit cells):      |-------------->| decoder: WLEN delay, predecoder,|
 | clock-gated registers,      |               | 16 row drivers, dummy row       |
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

All figures below come from the schematic (leaf cells netlisted from xschem, estimated wire
loads, the sequencer as its synthesized kit-cell netlist) in one whole run of `signoff run
signoff/mimro.toml` on a clean clone, as `.ci/run` makes it. The column is not drawn yet, so
no figure is from an extracted layout, and the rows that the specification sets on the
extracted column are met on the schematic only. The table lists the worst value over the
row's corners and temperatures.

| Row | Limit | Worst | Where | Bench |
|-----|-------|-------|-------|-------|
| Pattern, fast mode, 50 MHz, typical corner | 0 bits | 0 bits | tt | pattern_fast |
| Pattern, fast mode, every corner, 0 and 70 C | 0 bits | 0 bits | all 10 | pattern_fast |
| Pattern, low-voltage mode, 1.1 V, 5 MHz, every corner, 0 and 70 C | 0 bits | 0 bits | all 10 | pattern_lv |
| Pattern at 1.0 V, ss, 0 C (stretch) | 0 bits | 0 bits | ss, 0 C | pattern_lv |
| Read access, fast mode | 5 ns | 3.34 ns | ss, 1.62 V, 70 C | access_fast |
| Read-bitline margin over the sense trip | 200 mV min | 568 mV | ff, 1.1 V, 70 C | rbl_margin |
| Standby current, clock stopped | 1.5 uA | 0.151 uA | ff, 1.3 V, 70 C | standby |
| Supply current, reads and writes alternating at 50 MHz | 150 uA | 145.2 uA | tt, 1.8 V | supply |
| Hold SNM at 1.1 V, mean minus 4 sigma (30 samples) | 120 mV min | 267 mV | sf, 0 C | hold_snm |
| Write margin at 1.1 V, mean minus 4 sigma (30 samples) | 80 mV min | 222 mV | fs, 0 C | write_margin |
| Weakest cell's sense output ahead of SAE at the far column | 0.1 ns min | 0.25 ns | ff | access_fast |
| Bitline restore after SAE at the far column | 0 ns min | 0.94 ns | ff | access_fast |
| Precharge on after the read wordline falls | 0 ns min | 0.18 ns | ff | access_fast |
| Read foot rise with 16 read currents (word 0x0000) | 100 mV | 49 mV | ss | access_fast |
| Unselected wordline peak during accesses, fast mode | 100 mV | 13 mV | ff, 70 C | pattern_fast |
| Unselected wordline peak during accesses, low-voltage mode | 100 mV | 7.4 mV | fs, 70 C | pattern_lv |
| Wrong-kind wordline peak of the accessed row, fast mode | 100 mV | 4.7 mV | ff, 70 C | pattern_fast |
| Wrong-kind wordline peak of the accessed row, low-voltage mode | 100 mV | 1.2 mV | sf, 0 C | pattern_lv |

The real-number model, the sequencer's bench, reset test and OpenROAD flow, the drawn column
and the planted faults are not built yet. Their rows and every other open item are listed in
`signoff/pending`, so the run ends in `SIGNOFF OPEN`. The last eight rows of the table are the
project's own, from the design review in `doc/design_review.rst`.

Run times were taken on this machine. One whole-macro pattern run at tt takes 12.1 minutes on
one core in fast mode and about 11.7 minutes in low-voltage mode, against a budget of 5
minutes, and the whole `.ci/run` took 45 minutes on 8 cores, against an aim of 30. Both are on
the open list.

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
| RST_N   | input     | Asynchronous reset of the sequencer and the output flops, active low |

## 4. Building and testing

The test command is `make check`. It netlists the leaf cells from xschem, synthesizes the
sequencer with Yosys to sky130_fd_sc_hd cells and writes its SPICE netlist, builds the bench
variants of the top level, runs the pytest tests, and then runs `signoff run
signoff/mimro.toml` on the whole configuration. `.ci/run` installs what it needs and calls
`make check`.

The project needs these tools on the PATH: xschem, Yosys (with read_slang), ngspice, and
signoff, the project's sign-off tool. The PDK is sky130A under PDK_ROOT. Only a last line of
`SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failing item is on
the open list in `signoff/pending`, which CI prints.

## 5. Files

The sources are arranged as follows.

| Folder | Contents |
|--------|----------|
| cells/ | Leaf cells as xschem schematics and symbols, typed out by `make_schematics.py` (precharge is drawn directly) |
| circuits/ | Hand-written SPICE levels (column, decoder, timer); the top level `mimro.spice` is typed out by `make_mimro.py` |
| rtl/ | The sequencer in SystemVerilog |
| scripts/ | Yosys script and the netlist writer for the synthesized sequencer |
| benches/ | ngspice testbenches; the whole-macro decks are typed out by `make_benches.py` |
| tools/ | Hold SNM and write-margin measurement |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| doc/ | Design review table and design failure notes |
