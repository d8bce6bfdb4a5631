.. ---------------------------------------------------------------------------
.. datasheet.rst: MIMRO retention SRAM macro datasheet
.. ---------------------------------------------------------------------------

=====================================================
MIMRO 16 x 16 retention SRAM macro, SKY130
=====================================================

1. Description
==============

MIMRO is a 16-word by 16-bit SRAM macro on SKY130 (sky130A, 1.8 V core
devices only) for the always-on rail of a power-management chip. It holds the
sequencer's trim and fault words, works from its one supply pin whether the
main rail is up or down, and needs no trim. It has two modes: a fast mode from
1.62 to 1.98 V with a read access of 5 ns or less, and a low-voltage mode from
1.1 to 1.3 V at a 5 MHz clock. It is specified from 0 to 70 C.

The bit cell is a read-decoupled 8T cell. The latch and its write access
devices are regular-threshold devices sized for hold and write margin only.
The read stack is two low-threshold NMOS devices whose source is a per-row
read foot (RFOOT). The row driver holds RFOOT at VDD and pulls it low only for
the row being read, so an unselected cell has no voltage across its read stack
and can neither discharge a read bitline in a read nor leak from it in
standby. Every access uses all 16 columns, and no cell is ever half-selected.

A read is timed by a replica bitline: N = 4 replica cells discharge M copies of
the drawn read bitline (M = 10 in fast mode, 14 in low-voltage mode), and the
detector's DONE makes SAE in the timer at transistor level. The replica cells
are driven by the dummy row, a quarter-scale copy of a read row's stages, and
are switched off once DONE rises, so the replica bitline stops just below the
detector's trip point. SAE clocks the
output flops along the 16 columns and returns from the far column as SAE_RET,
which ends the access. A write ends on DONE_W, which follows DONE after two
slow inverters, so the write pulse is at least three times the flip time of a
cell at the write-margin limit.

2. Block diagram
================

The blocks and the signals between them are shown below.

::

   CLK CEN WEN A[3:0] D[15:0] LV RST_N
    |   |   |    |       |     |   |
   +-----------------------------+  GO RD WR AQ  +---------------------------------+
   | mimro_seq (kit cells):      |-------------->| decoder: WLEN delay, predecoder, |
   | clock-gated registers,      |               | P-line gates, 16 rows, dummy row |
   | go flop, RD and WR flags    |               +---------------------------------+
   +-----------------------------+                 | WWL RWL RFOOT     | DRWL DRFOOT
      | DQ     ^ DONE_W ^ SAE_RET                  v                   v
   +--------------------------------------------------+  PCH_N, SAE  +------------------+
   | 16 columns: 16 bit cells, precharge, sense       |<------------| timer: replica   |
   | inverter into SAE-edge flop, write driver        |             | bitline, LV load |
   +--------------------------------------------------+             | switch, SAE,     |
      | Q[15:0]                                                      | PCH_N, DONE_W    |
      v                                                              +------------------+

3. Pins
=======

The pins are listed below. All inputs are sampled at the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Always-on rail: 1.62 to 1.98 V in fast mode, 1.1 to 1.3 V in
       low-voltage mode
   * - VSS
     - supply
     - Ground
   * - CLK
     - input
     - Rising edge starts an access
   * - CEN
     - input
     - Chip enable, active low
   * - WEN
     - input
     - Write enable, active low
   * - A[3:0]
     - input
     - Word address
   * - D[15:0]
     - input
     - Write data
   * - Q[15:0]
     - output
     - Read data, held until the next read, cleared by RST_N
   * - LV
     - input
     - Mode select: 0 is fast mode, 1 is low-voltage mode. Changed only
       while CEN is high, at least one cycle ahead of the next access
   * - RST_N
     - input
     - Asynchronous reset of the sequencer and the output flops, active
       low. Must be held low while VDD rises; without a reset the first
       access after power-up can be lost.

4. Modes
========

The two modes differ in their supply range, clock and replica setting, as
listed below.

.. list-table::
   :header-rows: 1

   * - Mode
     - LV
     - VDD
     - Clock
     - Replica M/N
   * - Fast
     - 0
     - 1.62 to 1.98 V
     - up to 50 MHz
     - 2.5
   * - Low-voltage
     - 1
     - 1.1 to 1.3 V
     - 5 MHz
     - 3.5

A read starts at a rising CLK edge with CEN low and WEN high, and a write with
CEN low and WEN low. With CEN high the clock is gated off inside the
sequencer, and the macro draws its standby current. RST_N clears the go flop,
the registers and the output flops. A reset during a write disturbs no other
word; the word being written is then undefined.

5. Timing
=========

5.1 Input setup and hold
------------------------

Every input is sampled by the sequencer at the rising edge of CLK. The limits
below are in ns (doc/input_timing.rst, section 3). Every hold and RST_N's
removal is 0, so the chip's own flops can drive every input: A, D, WEN and
RST_N's release reach the registers through kit delay cells (clkdlybuf4s50)
that slow down with the supply as the sequencer's clock path does. The
fast-mode limits are those that the routed sequencer meets at the flow's
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 %
derate (``flow`` bench). The low-voltage limits come from ngspice runs of
the routed sequencer at ss and ff, 1.1 V, 0 and 70 C, with a guard band,
because the kit has no Liberty at 1.1 V. The input-window benches put the
rising and falling change of CEN, WEN, A and D at its setup and at its hold
limit around writes and reads in both modes at the five corners, each at its
own temperature (tt at 25 C, ss and fs at 0 C, ff and sf at 70 C; the
low-voltage bench at 1.1 V), so they run sf at 70 C only. They release RST_N
three quarters of a cycle ahead of the first edge, so they do not try its
recovery limit. The low-voltage limits are given for 1.1 to 1.3 V.

================  ================  ===============  =================  ================
Input             Fast mode, setup  Fast mode, hold  Low-voltage setup  Low-voltage hold
================  ================  ===============  =================  ================
CEN               0.95              0                6.5                0
WEN               0.9               0                15                 0
A[3:0]            0.7               0                15                 0
D[15:0]           0.8               0                15                 0
RST_N             1.7 (recovery)    0 (removal)      25 (recovery)      0 (removal)
================  ================  ===============  =================  ================

At ss and sf, 1.1 V, 0 C these low-voltage setup and recovery limits are not
met: an input present only from its setup limit to the clock edge can be
registered wrongly, a read then being taken as a write, and the first edge
after a RST_N release 25 ns ahead is ignored. The item stands in
``signoff/pending`` (doc/failures.rst 10.12).

5.2 Read access
---------------

The read access runs from the CLK edge at 50 % to the last Q bit at 50 %,
with 10 fF on every Q, for reads of 0x0000 and 0xFFFF in the far row and far
column with one cell's read stack weakened to the mean minus 4 sigma of read
current (``access_fast`` and ``access_lv``). The table gives every point of
the clean-clone run (section 10) on the extracted column. The limits are
5 ns at ss, 1.62 V, 70 C in fast mode and 100 ns for valid Q and 150 ns for
the whole access (precharge restored, DONE and SAE_RET low) in low-voltage
mode. The sequencer's kit cells are the kit's netlists, which carry no
junction areas or cell wiring (section 10), so these access times are
optimistic.

The fast-mode points are each corner at its own supply and temperature, and
ss at 1.62 V, 70 C for the specification's row.

==================  =============  ================  ================  ===============
Point               Access (ns)    Flop margin (ns)  Flop share (%)    Foot rise (mV)
==================  =============  ================  ================  ===============
tt, 1.8 V, 25 C     2.673          0.370             52.1              44.0
ss, 1.62 V, 0 C     4.270          0.573             48.4              31.8
ss, 1.62 V, 70 C    4.136          0.555             47.8              35.5
ff, 1.98 V, 70 C    1.967          0.277             56.1              57.7
sf, 1.62 V, 70 C    3.273          0.414             52.8              42.3
fs, 1.62 V, 0 C     3.438          0.480             49.1              34.1
==================  =============  ================  ================  ===============

The foot rise at fs is from ``signoff sim access_fast`` at commit 9c8dd50,
after the measurement was mended (doc/failures.rst 8.23); the clean-clone
run read 1802 mV there. Every other figure of these two tables is the same
in both runs.

The low-voltage points are every corner at 1.1 V, 0 and 70 C.

==================  =============  =================  ================  ================
Point               Access (ns)    Whole access (ns)  Flop margin (ns)   Flop share (%)
==================  =============  =================  ================  ================
tt, 0 C             15.13          32.48              1.700             49.3
tt, 70 C            10.55          20.04              1.243             47.1
ss, 0 C             25.80          50.38              2.753             47.2
ss, 70 C            15.41          28.63              1.947             45.8
ff, 0 C             10.05          20.79              1.157             51.7
ff, 70 C            7.774          14.84              0.874             48.8
sf, 0 C             23.33          50.27              1.785             48.4
sf, 70 C            11.43          23.86              1.261             51.1
fs, 0 C             13.92          25.43              1.978             46.0
fs, 70 C            11.41          19.67              1.699             46.5
==================  =============  =================  ================  ================

These low-voltage figures are from ``signoff sim access_lv`` at its ten
points after the deck's largest time step was cut from 5 to 2 ns
(doc/failures.rst 8.24). In the clean-clone run, with 5 ns, three sense
flops jumped state within one step of the write at sf, 0 C, and that point
gave no figure.

The flop margin is the time from the master latch of the far column's output
flop taking the weakest cell's value to SAE at that column, and the share is
that margin over RWL to DONE (limits 0.1 ns and 10 %). Over every read of
the pattern benches, with every input held only within its setup and hold
limits, the smallest flop margin is 0.244 ns (ff, 70 C) in fast mode and
1.02 ns (ff, 70 C, 1.1 V) in low-voltage mode. Under mismatch of every
device of the read path (30 samples), its mean minus 4 sigma is at least
0.398 ns (ff, fast mode).

The access time of the real-number model (``model/mimro_model.sv``, with its
parameters from block simulations at the same corner) agrees with the
transistors as given below (``model`` bench; limit 15 %).

==================  ==========  ================  ==========  ==========  ================  ==========
Corner              Model fast  Transistors fast  Error fast  Model LV    Transistors LV    Error LV
==================  ==========  ================  ==========  ==========  ================  ==========
tt, 1.8 V, 25 C     2.605 ns    2.673 ns          2.56 %      12.50 ns    12.55 ns          0.42 %
ss, 1.62 V, 0 C     4.137       4.270             3.12        24.80       25.80             3.89
ff, 1.98 V, 70 C    1.912       1.967             2.78        7.371       7.774             5.18
sf, 1.62 V, 70 C    3.134       3.273             4.25        11.44       11.43             0.12
fs, 1.62 V, 0 C     3.285       3.438             4.44        13.69       13.92             1.68
==================  ==========  ================  ==========  ==========  ================  ==========

The low-voltage columns run at 1.1 V and the corner's temperature. They
come from ``signoff sim model`` at every corner on commit 7c568f6, whose
low-voltage access deck takes 2 ns at most (doc/failures.rst 8.24); the
clean-clone run, with 5 ns, gave 4.68 % at most. The fast-mode columns are
the same in both.

6. Currents
===========

The supply current is taken with reads and writes alternating at 50 MHz, every
write and read flipping all 16 bits, at tt, 1.8 V (``supply``). The standby
current is taken with the clock stopped at ff, 1.3 V, 70 C, after a write
whose word is the complement of the 15 other rows, in both polarities
(``standby``). Both come from the clean-clone run on the extracted column.
The sequencer's kit cells are the kit's netlists, which carry no junction
areas or cell wiring (section 10), so the supply current, and its miss, are
larger than given here.

=====================  ============  =======================
Block                  Supply (uA)   Standby
=====================  ============  =======================
Sequencer              37.3
Decoder and dummy row  34.8
Timer                  38.9
16 columns             57.3
Total (limit)          168.2 (150)   0.171 uA (1.5 uA)
=====================  ============  =======================

The supply current misses the 150 uA limit by 18.2 uA and stands open in
``signoff/pending`` with three recorded attempts (doc/failures.rst 8.21).
The routed sequencer draws 37.3 uA, 13.8 uA more than the synthesized
netlist that the decks held before (23.5 uA), in its clock gates, the
clkbuf_4 tree of the write clock, the delay cells and the routed wire. In
the timer, the SAE driver charges the SAE line across the 16 sense flops,
about 15 fF a column, on every read (15.7 uA), and the replica bitline is
restored every cycle (12.2 uA). In each column the sense flop draws 1.76 uA,
the write driver 1.27 uA (full-swing write bitlines, all 16 bits flipping)
and the precharge 0.45 uA. These block shares come from a copy of the deck
split by kind of device, run by hand at tt (doc/failures.rst 8.21). The
standby shares by block come from ``make standby-shares`` and were not run
on the present design.

7. Cell margins
===============

Hold SNM and write margin are taken at 1.1 V on the schematic bit cell with
30 mismatch samples at every corner, 0 and 70 C, and computed by
``tools/margins.py`` (largest-square SNM of the butterfly curve; write margin
as VDD minus the wordline voltage at which the cell flips in a wordline
sweep). The worst mean minus 4 sigma is given below.

==============================  =============  ==================  ==========
Figure                          Limit          Worst               Point
==============================  =============  ==================  ==========
Hold SNM, mean - 4 sigma        120 mV min     267 mV              sf, 0 C
Write margin, mean - 4 sigma    80 mV min      222 mV              fs, 0 C
==============================  =============  ==================  ==========

A write pulse is at least 3.60 times the flip time of a cell at the 80 mV
write-margin limit at 1.1 V (sf, 70 C) and 11.9 times in fast mode (sf,
0 C).

.. image:: butterfly.png

.. image:: write_margin.png

8. Read-bitline margin
======================

A selected cell that does not discharge its read bitline sits among 15
unselected cells that all store the discharging value. At ff, 1.1 V, 70 C the
read bitline stays 571 mV above the sense inverter's trip point over the
whole read window in the macro (``rbl_margin``), and 579 mV in the
drawn column driven through its drawn driver cells alone (``column_read``), against
a limit of 200 mV. The unselected cells' read feet are held at VDD, so they
draw no current from the bitline.

The read waveforms of the far column at ss are shown below, in fast mode at
1.62 V, 70 C and in low-voltage mode at 1.1 V, 0 C.

.. image:: read_fast.png

.. image:: read_lv.png

.. image:: access.png

9. The drawn column
===================

One column of 16 bit cells, its precharge, sense flop and write driver is
drawn by ``layout/column.tcl`` in Magic at the bit cell's 5.4 um pitch. The
bit cells are mirrored in pairs so that VSS and the row lines are shared at
the abutment, and follow the kit's ordinary logic rules with no SRAM waiver.
The sense flop is folded in three rows along the column, with metal2 lanes
for its controls. ``layout/drivers.tcl`` draws the row driver at the 4.3 um
row pitch, so that a row of them abuts the array, the PCH_N driver and the
SAE driver as cells of their own. Each of the four cells has zero DRC errors
in Magic's full rules and the KLayout deck and matches its schematic in LVS
(column 216 devices and 55 ports, row driver 24 devices, PCH_N and SAE
drivers 11 devices each; ``signoff/column.toml``), and every whole-macro
bench simulates their extracted netlists. The sizes are given below against
the column drawn at 10.8 um (commit a57ff17): width and height from the
bounding box of each built layout in Magic, area as ``signoff run
signoff/column.toml`` prints it for the drawn cells, and width times height
for the earlier cells.

=============  ==============  ===========  ==============  ===========
Cell           Before (um)     Before um2   Now (um)        Now um2
=============  ==============  ===========  ==============  ===========
Bit cell       10.8 x 4.3      46.4         5.4 x 4.3       23.2
Column         10.8 x 98.66    1066         5.44 x 107.24   583.5
Row driver     not drawn                    40.3 x 4.48     185.6
PCH_N driver   not drawn                    5.6 x 6.58      37.5
SAE driver     not drawn                    13.3 x 8.58     115.8
=============  ==============  ===========  ==============  ===========

The extraction gives 11.52 fF of wire on the read bitline (11.7 fF before)
and, per column, 1.74 fF on RWL and 1.30 fF on RFOOT (3.04 and 2.18 fF
before). Each replica load of the timer carries the extracted read
bitline's wire, and the dummy row a quarter of the row wire of 16 columns.

.. image:: column_layout.png

10. Verification status
=======================

The figures of this datasheet come from one run of ``.ci/run`` on a clean
clone at commit cc78e7a, which runs ``signoff run`` on ``signoff/mimro.toml``
and ``signoff/column.toml``, except where a section names another run. The
column and its row, PCH_N and SAE drivers are extracted from their layouts
in every whole-macro bench, and the sequencer is the flow's routed netlist
with each routed net's capacitance; the decoder's and timer's other cells
and the kit cells are schematics, so signoff labels the whole-macro rows
"schematic". The kit's netlists of these cells carry no junction areas or
cell wiring, so the access times, the supply current and the low-voltage pin
limits, which pass through the sequencer, are optimistic. The run ended in
SIGNOFF FAIL for ``signoff/mimro.toml`` on three rows: the supply current
(168.2 uA, already open), the fast-mode foot rise at fs (1802 mV, a fault
of the measurement, mended at commit 9c8dd50, doc/failures.rst 8.23), and
the low-voltage read at sf, 1.1 V, 0 C, which gave no figure because three
sense flops jumped state within one 5 ns time step of the preceding write
(the deck now takes 2 ns at most and passes at all ten points,
doc/failures.rst 8.24). ``make check`` then stopped, and ``signoff run
signoff/column.toml`` was run by hand on the same clone: it ended in
SIGNOFF PASS (zero DRC errors and an LVS match for the column and its three
driver cells, column_rbl_margin 579 mV on drawn cells, both planted layout
faults caught). The whole clean-clone run at commit f918b58, which changes
only documents and the sign-off jobs' settings after the mends, ended in
SIGNOFF OPEN for ``signoff/mimro.toml``, with the supply row its one
failure, and in SIGNOFF PASS for ``signoff/column.toml``; its worst figures
over each row's corners are those of the table below, but its per-point
figures were not compared with the tables of sections 5 and 6. Only
SIGNOFF PASS is signed off; the macro is not signed off.

The rows and their worst figures over their corners are given below.

========================================================  ==============  =====================  ========================
Row                                                       Limit           Worst                  Status
========================================================  ==============  =====================  ========================
Pattern, fast mode, 50 MHz, tt and every corner            0 bits          0 bits                 met
Pattern, low-voltage mode, 1.1 V, 5 MHz, every corner     0 bits          0 bits                 met
Pattern at 1.0 V, ss, 0 C (stretch)                        0 bits          0 bits                 met, gates nothing
Read access, fast mode, ss, 1.62 V, 70 C                   5 ns            4.136 ns               met
Read-bitline margin, ff, 1.1 V, 70 C                       200 mV min      571 mV                 met
Standby current, ff, 1.3 V, 70 C                           1.5 uA          0.171 uA               met
Supply current, tt, 1.8 V, 50 MHz                          150 uA          168.2 uA               missed, open
Hold SNM at 1.1 V, mean - 4 sigma                          120 mV min      267 mV                 met
Write margin at 1.1 V, mean - 4 sigma                      80 mV min       222 mV                 met
Model against transistors, fast and low-voltage mode       15 %            4.44 %, 5.18 %         met
Logic bench failures, reset test unknown outputs           0, 0            0, 0                   met
Flow: route violations, derate                             0, 5 % min      0, 5 %                 met
Flow: setup and hold slack, slow and fast corners          0 ns min        0.00 ns                met
Drawn column and drivers: DRC, LVS                         0, match        0, match               met
========================================================  ==============  =====================  ========================

The project rows from the design review (flop margins, foot rise, write
pulse, wordline peaks, reset during a write, settle before WLEN, block
benches at the corner crossings that once missed, the input windows) and
the read-path mismatch rows are met in that run, except the low-voltage
access rows at sf, 1.1 V, 0 C and the fast-mode foot rise at fs named
above, which the hand reruns after their mends meet. The three planted faults of the macro (a precharge driver whose
DRWL input is tied low, the replica wire typed as 1.17 pF, the address
register loaded on the write clock) were each caught, and the two layout
faults are caught by LVS.

The plots of sections 7 and 8 are made by ``make datasheet-plots``
(``scripts/plot_datasheet.py``) from that run's results, and the column
picture by ``make plot`` from the built layout.

The open items are listed in ``signoff/pending``, which CI prints, each with
its reason and best figure. Records made outside CI are doc/accuracy.rst
(CI options against reltol 1e-4), doc/crossings.rst (block benches at the
corner crossings), doc/reset_sweep.rst (reset during a write at five
positions and three corners, no disturbed bit, ``make reset-sweep`` at commit
bf23027), doc/input_timing.rst, doc/sense_trip.rst, doc/model.rst (model
parameters, agreement and the March C- record on the model) and
doc/flow.rst.
