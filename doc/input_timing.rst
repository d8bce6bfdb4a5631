.. ---------------------------------------------------------------------------
.. input_timing.rst: input setup, hold and reset recovery
.. ---------------------------------------------------------------------------

=========================
MIMRO input pin timing
=========================

1. Method
=========

Every input is sampled by the sequencer at the rising edge of CLK, through a
clock-gating latch and AND gate ahead of the registers, so the registers see
the clock late. A, D, WEN and RST_N's release therefore reach the registers
through kit delay cells in the RTL (doc/flow.rst, 2), and their windows move
ahead of the CLK pin edge. The ``input_timing`` bench simulates the
sequencer netlist that every deck includes, the routed netlist with each
net's extracted capacitance, with every pin driven through 300 ohm and
every output loaded with 10 fF. For each input
it finds by bisection, to within 5 ps (35 ps below 1.5 V), the smallest time
from the input's change to the CLK edge (setup, recovery) or from the edge to
the change (hold) at which the access still registers the intended value. A
negative time means the change may come after the edge (setup) or before it
(hold). The address bits and data bits are each changed together, and the
worst bit sets the result.

RST_N's removal is the smallest time from the edge to RST_N's release at
which the access is ignored whole (GO and RD low). Because the rising and
falling paths through the delay cells differ, A, D and WEN are also tested
with their changes the other way round (``setup_a_fall``, ``hold_a_rise``,
``setup_d_fall``, ``hold_d_rise``, ``setup_wen_read``, ``hold_wen_read``).
The figures of section 2 were taken on the synthesized netlist, before the
delay cells, with the first nine tests only, from ``make input-timing`` (ss,
tt and ff, each at 0 and 70 C, at the corner's supply and at 1.1 V).

2. Results
==========

The worst value over the six runs of each mode is given below, in ns, with
the run that set it.

.. list-table::
   :header-rows: 1

   * - Input
     - Fast mode, setup
     - Fast mode, hold
     - 1.1 V, setup
     - 1.1 V, hold
   * - CEN
     - 0.266 (ss, 0 C)
     - -0.071 (ff)
     - 2.406 (ss, 0 C)
     - -0.328 (ff, 70 C)
   * - WEN
     - 0.329 (ss, 0 C)
     - 0.163 (ss, 0 C)
     - 3.329 (ss, 0 C)
     - 0.800 (ss, 0 C)
   * - A[3:0]
     - -0.101 (ff)
     - 0.188 (ss, 0 C)
     - -0.328 (ff, 70 C)
     - 0.902 (ss, 0 C)
   * - D[15:0]
     - -0.203 (ff)
     - 0.476 (ss, 0 C)
     - -0.704 (ff, 70 C)
     - 3.534 (ss, 0 C)
   * - RST_N (recovery)
     - -0.071 (ff)
     -
     - -0.157 (ff, 70 C)
     -

The WEN setup is that of a write, which must also set the latch that gates
the data register's clock. It was first taken from the write flag alone
(-0.081 ns in fast mode), and the fast pattern at tt, with WEN presented
0.1 ns ahead of the clock, then read 0xAAAA back from every row written
0x5555. The bench now
requires the data register to load, and that run was repeated at ss, tt and ff
at 0 C in fast mode and at ss, 1.1 V, 0 C, where CEN's setup is also the
largest. The other WEN figures are from the first runs.

The hold times are positive because the clock reaches the registers through
the gating latch and a lightly sized AND gate. The data register's clock
drives 16 flops from one gate, so D needs the longest hold.

3. Limits
=========

The fast-mode limits below are those that the routed sequencer meets in the
static timing of the flow at ss_100C_1v60 and ff_n40C_1v95 with a 5 %
derate and every minimum input delay at 0 ns, checked by the ``flow`` bench
on the run of commit 71455e1 with every setup and hold slack at 0 or more
(doc/flow.rst, 3.1). Each setup is at least the worse corner's need plus
0.02 ns, rounded up to 0.05 ns. Every hold and RST_N's removal is 0, with
needs of -0.039 ns or less at both corners. The low-voltage limits are the
worst needs of the ngspice runs of section 3.1 with a guard band: setups
rounded up with at least 2.5 ns to spare, holds 0. These are the
datasheet's pin limits, in ns.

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

The earlier limits (fast mode, setup and hold: CEN 0.5 and 0.2, WEN 0.6
and 1.15, A[3:0] 0.1 and 1.15, D[15:0] 0.1 and 1.2, RST_N recovery 0.1 and
removal 1.9; low-voltage: CEN 6.5 and 0.5, WEN 6.5 and 2.5, A[3:0] 0.5 and
2.5, D[15:0] 0.5 and 4.5, RST_N recovery 0.5) covered the synthesized
sequencer without delay cells.

3.1 Low-voltage needs on the routed netlist
-------------------------------------------

The ``input_timing`` bench at 1.1 V on the routed netlist of commit
71455e1 (``signoff sim signoff/mimro.toml input_timing --corner ss --at
vdd=1.1 --at temp=0,70 -j 2``, and the same at ff on the same RTL and
flow rebuilt at commit dc61e83) gave the figures below in ns. These are
the low-voltage runs of ``make input-timing``; its fast-mode runs and its
tt runs were not made on this netlist.

=======================  ========  =========  ========  =========
Test                     ss, 0 C   ss, 70 C   ff, 0 C   ff, 70 C
=======================  ========  =========  ========  =========
setup_cen                   2.475      1.073     0.697      0.492
hold_cen                   -0.978     -0.602    -0.328     -0.260
setup_wen                   7.294      2.099     2.509      1.142
hold_wen                  -11.334     -3.199    -4.122     -1.661
setup_wen_read             11.327      3.261     4.149      1.688
hold_wen_read              -7.267     -2.071    -2.447     -1.114
setup_a                     9.892      2.611     3.808      1.483
hold_a                     -6.856     -1.798    -2.174     -0.943
setup_a_fall                7.089      1.928     2.304      1.039
hold_a_rise                -9.523     -2.516    -3.712     -1.388
setup_d                    10.097      2.372     3.808      1.381
hold_d                    -11.300     -2.652    -3.438     -1.285
setup_d_fall               11.737      2.851     3.603      1.347
hold_d_rise                -9.830     -2.242    -3.712     -1.319
recovery_rst               21.602      6.337     8.682      3.753
removal_rst               -13.966     -6.275    -8.600     -3.644
=======================  ========  =========  ========  =========

Every hold and RST_N's removal is -0.26 ns or less (hold_cen at ff,
70 C), so the holds are 0, and every setup and recovery is at least 3.2 ns
inside its limit of section 3. Each input keeps its new value after the
edge in these runs, so each setup and recovery was found with unlimited
hold; sf was not run. The setups are long, because clkdlybuf4s50 on A,
D, WEN and RST_N gives 9 to 13 ns at ss, 1.1 V, 0 C in the kit's
netlists, which carry no junction areas or cell wiring; the low-voltage
cycle is 200 ns. On attempt 15 of doc/flow.rst 4, with dlygate4sd3_1 on
every input, the same bench at ss, 1.1 V, 0 C registered a rising A 1.0
to 1.5 ns after the edge, and on attempt 17, with dlygate4sd3_1 on D
only, a rising D 1.415 ns after it (0.526 ns at 70 C), against the 0.5 ns
aim (doc/failures.rst 10.10, 10.11).

4. Whole-macro check
====================

The pattern benches change every input once a cycle, at the falling clock
edge, about half a cycle from either edge. The input windows are checked
by ``input_window_fast`` and ``input_window_lv`` (``benches/make_benches.py``
writes them with the limits of section 3): six cycles (a write of 0x5A3C
to row 5, its read, a write of 0xA5C3 to row 10, a disabled write to
row 5, and reads of rows 10 and 5), in which every input holds its value
only from its setup limit before the clock edge to its hold limit after
it and its complement at all other times, so that each input's rising and
falling change sits at its setup limit and at its hold limit around a
write and a read. Input edges ramp over the same time as the clock, and
the limits hold between the 50 % points. The benches print the wrong Q
bits of the six cycles, a project row at 0 in each mode at the five
corners, each at its own temperature (tt at 25 C, ss and fs at 0 C, ff
and sf at 70 C; the low-voltage one at 1.1 V), so sf runs at 70 C only.
RST_N is released three quarters of a cycle ahead of the first edge, so
its recovery limit is not tried. On commit 71455e1 both read no wrong bit
at ss and ff (fast mode) and at ss, 1.1 V, 0 C, in hand runs of one
thread each; the clean-clone run of the README covers the five corners.

The first low-voltage limits (setup 3.0 ns for CEN and 4.0 ns for WEN, hold
1.0 ns for WEN and 1.2 ns for A[3:0]) were the worst figures of section 2
with a guard band. With inputs held only within them, ``pattern_lv`` at ss,
1.1 V, 0 C read wrong words (doc/failures.rst 8.5), and the limits were
raised. Why the bench of section 1 then gave a shorter CEN setup than the
macro needed was not traced. ``pattern_lv`` at ss, 1.1 V, 0 C on the
routed netlist of attempt 17 (dlygate4sd3_1 on D, the netlist of the
merge before commit 71455e1) read no wrong bit, with a smallest flop
margin of 3.18 ns (55.4 %).

Below 1.1 V the synthesized sequencer's windows were too short at the slow
corner (doc/failures.rst 8.20); the stretch row at 1.0 V now runs with
inputs changed at the falling edge. The limits above apply from 1.1 to
1.3 V.
