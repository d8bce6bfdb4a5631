.. ---------------------------------------------------------------------------
.. flow.rst: sequencer through the kit's OpenROAD flow
.. ---------------------------------------------------------------------------

===============================
MIMRO sequencer place and route
===============================

1. Design
=========

The sequencer (``rtl/mimro_seq.sv``) is taken from RTL to detailed route by
the stock OpenROAD flow scripts on the sky130hd platform. ``flow/run.sh``
(``make flow``, the ``flow`` bench) first simulates the decoder's enable
delay for the settle check (``scripts/flow_wlen.py``), then runs the flow in
``build/flow`` with two threads, ``flow/config.mk`` and ``flow/mimro_seq.sdc``.
Timing is repaired and reported at two Liberty corners at once.
``flow/final_report.tcl`` writes the worst path of every path group, the
settle checks and GO's arrivals at each corner, and ``flow/input_needs.tcl``
then finds the setup and hold that each input needs on the routed layout.
``scripts/flow_report.py`` prints the figures from these reports, the final
SDC and the router's metrics.

The settings that differ from the platform's defaults are listed below.

=============================================  ============================================
Setting                                        Value
=============================================  ============================================
``CORNERS``                                    slow: ss_100C_1v60, fast: ff_n40C_1v95
Die and core                                   80 by 80 um, core 69 by 68 um, density 0.40
``DONT_BUFFER_PORTS``                          1, the macro drives the sequencer's pins
``CTS_ARGS``                                   stock arguments with ``-no_insertion_delay``
``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``  0.05 ns
=============================================  ============================================

2. Constraints
==============

The clock is 50 MHz at the CLK port, the fast mode's rate, and is propagated
after the tree is built. The gated clocks are timed through the two AND
gates, which get clock-gating checks. Every input is driven through 300 ohm,
and a derate of 5 % applies early and late to cells and nets.

An input is stable from its setup limit before the CLK pin edge to its hold
limit after it, so its maximum input delay is the period less the setup and
its minimum is the hold. RST_N's limits are its recovery and removal. The
SDC holds the fast-mode pin limits below, in ns, which were set from the
routed timing (3.1).

===============  ===============  ===============
Input            Setup            Hold
===============  ===============  ===============
CEN              0.5              0.2
WEN              0.6              1.15
A[3:0]           0.1              1.15
D[15:0]          0.1              1.2
RST_N            0.1 (recovery)   1.9 (removal)
===============  ===============  ===============

SAE_RET and DONE come from the transistor-level timer and have no relation
to the clock. They keep a bound of 2 ns from the pin to the go flop's clear
and no hold check. A_Q, RD and WR carry the settle checks of 3.2 and no other
constraint.

Each output is loaded with the input charge of the gates it drives in the
macro, from ``flow/loads.sp`` (``make flow-loads``, ngspice, tt, 1.8 V,
25 C, rising input, schematic cells), rounded up to 0.1 fF. The macro puts
no wire on these nets. The loads are given below.

==============  ==========  ============================================
Output          Load (fF)   Gates
==============  ==========  ============================================
GO              12.3        WLEN delay, precharge driver
RD              26.4        four P-line gates, SAE gate
WR              12.0        four P-line gates
A_Q[0], A_Q[1]  15.1, 16.5  predecoder
A_Q[2], A_Q[3]  5.4, 6.0    predecoder
D_Q[15:0]       3.3         write driver, without the column's wire
==============  ==========  ============================================

3. Results
==========

The figures below come from one run of the ``flow`` bench (``signoff sim
signoff/mimro.toml flow``) at commit c393904, attempt 9 of section 4, on the
routed layout with the flow's own extraction (OpenRCX). A run of ``make
flow`` on the same files gave the same figures in 3 minutes 1 second of wall
time and 199 CPU-seconds (183 user, 16 system), of which about 90 seconds
are the four ngspice runs of 3.2.

=====================  =======  =======  ==============================================
Figure                 Limit    Value    Path that sets it
=====================  =======  =======  ==============================================
route_violations       0        0
derate_pct             5 min    5
setup_slack_slow_ns    0 min    0.00     CEN to the write enable latch, borrowing time
hold_slack_slow_ns     0 min    0.02     CEN to the access enable latch
setup_slack_fast_ns    0 min    0.00     CEN to the write enable latch, borrowing time
hold_slack_fast_ns     0 min    0.12     CEN to the access enable latch
wlen_settle_margin_ns  0 min    0.140    WR at the fast corner (3.2)
=====================  =======  =======  ==============================================

A latch that borrows time reports a slack of 0. The check behind it is the
write clock's clock-gating setup, 0.03 ns at the slow corner and 0.38 ns at
the fast corner.

3.1 Clock tree and input limits
-------------------------------

The clock reaches the access registers through two clkbuf_16 stages, the AND
gate and two more clkbuf_16 stages, 1.19 ns at the slow corner and 0.44 ns
at the fast corner. The synthesized netlist has the AND gate alone. The
inputs therefore need far longer holds than the transistor-level figures of
doc/input_timing.rst, which were taken on that netlist, and the earlier pin
table failed on the routed layout (A[3] hold -0.82 ns at the slow corner and
-0.12 ns at the fast corner, CEN -0.06 ns at the write clock's gate). The
hold repair cannot add the delay, because the flow does not buffer nets that
start at a port (4.2).

``flow/input_needs.tcl`` changes one input at a time, with every other input
held 5 ns clear of the edge, and takes the setup (recovery) and hold
(removal) that the input needs from its worst slack at each corner. A CEN or
WEN change reaches the clock-gating checks through the transparent enable
latches, so the paths that start at the latches count for those two. Each
limit of section 2 is the worse corner's need in the run at commit 24d6cdf
(attempt 6) plus at least 0.02 ns, rounded up to 0.05 ns. The setups of
WEN, A, D and RST_N's recovery keep the earlier limits, which are larger, so
that the pin table also holds for the synthesized netlist of the
whole-macro benches. The needs in the run of section 3 are listed below in
ns.

=======  ===========  ==========  ===========  ==========
Input    Setup, slow  Hold, slow  Setup, fast  Hold, fast
=======  ===========  ==========  ===========  ==========
CEN       0.467       0.178        0.121       0.081
WEN       0.494       0.163        0.131       0.079
A[3:0]   -0.820       1.122       -0.337       0.424
D[15:0]  -0.845       1.153       -0.347       0.438
RST_N    -1.004       1.831       -0.367       0.624
=======  ===========  ==========  ===========  ==========

In this run the hold repair put a dlygate4sd3_1 between WEN and the RD and
WR registers, because WEN's slack was under the repair margin, and WEN then
needs 0.163 ns of hold. Without the cell it needed 1.118 ns (attempt 6).
The repair does not always insert it, so the limit stays at 1.15 ns. The
low-voltage pin limits are not checked by the flow, because the kit has no
Liberty at 1.1 V.

3.2 Address and flags before WLEN
---------------------------------

WLEN rises after GO through the decoder's transistor-level enable delay, and
A_Q, RD and WR must be at the decoder's inputs before it. The sequencer's
kit cells and the decoder's transistors are on one die, so each Liberty
corner is checked against the enable delay of the same process corner, and
the 5 % derate covers the variation between them. ``flow/wlen_delay.sp``
(ngspice, schematic cells, WLEN loaded by the nine P-line gates of a read of
row 15) gives the delays below in ns, and the shorter of the two
temperatures is used.

==============  ===========  ================  =================
Liberty corner  Transistors  GO to WLEN, 0 C   GO to WLEN, 70 C
==============  ===========  ================  =================
ss_100C_1v60    ss, 1.62 V   0.561             0.558
ff_n40C_1v95    ff, 1.98 V   0.206             0.215
==============  ===========  ================  =================

The SDC checks each of A_Q, RD and WR against the rise of GO with a data
check whose setup time is minus the delay. The repair sees the shorter delay
of the two corners, and the final report sets each corner's own delay before
it reports that corner. The latest output, with the late derate, is held to
the earliest GO, with the early derate and the common clock path's
pessimism removed. The results are listed below in ns from the CLK pin edge.

======================  ============  ============
Quantity                Slow corner   Fast corner
======================  ============  ============
Latest of A_Q, RD, WR   2.17 (RD)     0.75 (WR)
GO, earliest to latest  1.80 to 1.99  0.64 to 0.71
Settle margin           0.300         0.140
======================  ============  ============

RD is the last to settle at the slow corner because its register drives
26.4 fF. The flow sized it to dfrtp_2 while the slow corner was still
checked against the fast corner's delay, which left -0.060 ns (attempt 6).
The low-voltage mode is checked by simulation instead (3.3).

The check takes A_Q at the sequencer's pin. A_Q then passes the predecoder
before it meets WLEN at the P-line and row gates, which takes 0.05 to
0.10 ns at ff, 1.98 V, 0 C and 0.12 to 0.25 ns at ss, 1.62 V, 70 C
(a step-driven predecoder deck run by hand, not committed). A_Q's own
slack in this check has not been read, so whether it covers the predecoder
in fast mode is open. The pattern benches, which simulate the synthesized
netlist, print no deselected wordline above 14.3 mV.

3.3 Address and flags before WLEN at 1.1 V
------------------------------------------

The kit has no Liberty at 1.1 V, so ``scripts/flow_settle_lv.py`` (``make
settle-lv``) simulates the low-voltage settle margin in ngspice.
``flow/settle_lv.sp`` runs the routed sequencer with each net's capacitance
from the SPEF (the third netlist of section 5), with the pins and loads of
section 5 and a 200 ns cycle: a read of A = 1111, a write of A = 0000 and a
second read of A = 1111, so A_Q, RD and WR each move both ways. The margin
of an access is CLK to GO plus the GO to WLEN delay of
``flow/wlen_delay.sp`` at the same process corner and temperature, less the
latest A_Q, RD or WR edge of that access, all at 50 % at the sequencer's
pins as in 3.2. No derate is applied, because the sequencer and the decoder
are simulated at the same transistor corner. The enable delay reaches
3.0 ns at ss, 1.1 V, 0 C, so ``flow/wlen_delay.sp`` runs for 10 ns below
1.45 V.

The figures below come from one run of ``make settle-lv`` at commit 7fcc7a3
on the flow output of section 3, schematic kit and decoder cells. They are
given in ns from the CLK pin edge for the worst access of each point.

================  =========  ==========  ==================  ======
Point             CLK to GO  GO to WLEN  Latest output       Margin
================  =========  ==========  ==================  ======
ss, 1.1 V, 0 C    10.476     3.007       11.430 (WR, write)  2.053
ss, 1.1 V, 70 C   6.237      1.927       6.668 (RD, write)   1.496
ff, 1.1 V, 0 C    2.786      0.851       2.976 (WR, write)   0.660
ff, 1.1 V, 70 C   2.164      0.682       2.284 (WR, write)   0.561
================  =========  ==========  ==================  ======

The write sets the margin at every point, because RD falls and WR rises in
the same access. The reads give 0.63 to 2.60 ns. With the predecoder's
delay at 1.1 V (1.45, 0.87, 0.50 and 0.37 ns at the four points, the same
hand deck) added to A_Q, A_Q's own margin stays at 0.377 ns or more. The
kit cells at 1.1 V are slower cold than hot at the slow corner.

4. Attempts
===========

Each row below is one whole flow run with the same RTL and corners, read from
its ``6_mimro_corners.rpt``, except attempts 7 and 8, which were tried on
attempt 6's database with placement parasitics. Slacks are in ns. Attempts
1 to 8 used the earlier pin table, and the settle figure of attempts 3 to 6
pairs the slow corner with the fast corner's enable delay.

=  ==================================================  =============  =============  =============  ========
#  Settings                                            Setup slow     Hold slow      Hold fast      Settle
=  ==================================================  =============  =============  =============  ========
1  stock clock tree, port buffers                      -0.29          not read       -0.25          not read
2  no insertion-delay balancing, no port buffers       -0.06          -1.83          -0.62          not read
3  as 2, no RST_N removal check                        -0.06          -0.82          -0.12          -0.174
4  as 3 with port buffers                              -0.28          -0.62          -0.05          -0.264
5  as 3, hold repair allowed to cost setup             -0.26          -0.52          -0.02          -0.174
6  as 3 with the settle data checks                    -0.06          -0.82          -0.12          -0.060
7  as 6, buffer at each register input, hold repair    -0.06          -0.72          (in slow)      not read
8  as 7, delay cell at each register input             -0.06..-0.25   -0.08..-0.51   -0.01..-0.02   not read
9  as 6, limits of section 2, settle check per corner  0.00           0.02           0.12           0.140
=  ==================================================  =============  =============  =============  ========

The hold failures of attempts 2 to 8 are the address and data holds, except
the RST_N removal of attempt 2. Attempt 1's figure is the CEN hold at the
latches, and its worst hold was not read.
Setup at the fast corner was 0.00 (a borrowing latch) in every row where it
was read.

4.1 Latch clock delayed by the tree
    In attempt 1 the tree builder treated the two AND gates as sinks with
    their own subtrees and balanced the two latches against them with three
    delay buffers. The latches then closed 0.3 ns after their gates opened,
    the CEN hold at the latches failed by 0.25 ns at the fast corner and the
    gating setup by 0.29 ns at the slow corner. ``-no_insertion_delay``
    leaves the balancing out.

4.2 Hold repair on the input paths
    With unbuffered ports (attempt 3) the repair found 24 failing endpoints
    and inserted nothing. Port buffers (attempt 4) cost the CEN gating check
    0.2 ns. Letting the repair cost setup (attempt 5) inserted 22 buffers,
    partly on the nets that the latches share, and moved the failure to the
    gating check. A buffer of its own at each register input (attempt 7)
    let the repair insert one buffer, which left A[3] at -0.72 ns. Delay cells ahead of the registers (attempt 8)
    met the hold of A only with dlygate4sd3_1, which failed its setup by
    0.25 ns, and the CEN hold at the latches (-0.07 ns on the routed layout)
    remained. The earlier window of CEN (0.4 ns before to 0.1 ns after the
    edge) failed on both sides at the slow corner, so the pin table was
    widened instead (attempt 9). RST_N's removal, which had no limit before,
    needs its release 1.9 ns after the edge.

5. Routed and synthesized netlists
==================================

The whole-macro benches simulate the synthesized netlist
``build/seq/mimro_seq.spice``, which has no clock tree and no wire. For
comparison ``scripts/flow_netlist.py`` rewrites the flow's ``6_final.v``
(without fill and tap cells) into the form that ``scripts/seq_netlist.py``
converts, and a third netlist adds each net's total capacitance from the
SPEF as one capacitor to VSS. ``flow/seq_compare.sp`` simulates the
sequencer alone in ngspice for one read with A = 1111, every pin through
300 ohm and the loads of section 2 (RD with 26.3 fF). The figures come from
one run of ``scripts/flow_compare.py`` (the script behind ``make
seq-compare``) on the flow output of section 3, schematic kit cells, and are
given below in ns from CLK to each output, both at 50 %.

================  =======================  =========  =========  =======================
Point             Netlist                  CLK to GO  CLK to RD  CLK to A_Q (latest bit)
================  =======================  =========  =========  =======================
ss, 1.62 V, 70 C  synthesized              0.869      1.030      0.918
ss, 1.62 V, 70 C  routed                   1.321      1.390      1.369
ss, 1.62 V, 70 C  routed, net capacitance  1.377      1.436      1.412
ss, 1.1 V, 70 C   synthesized              4.359      5.097      4.581
ss, 1.1 V, 70 C   routed                   6.009      6.268      6.229
ss, 1.1 V, 70 C   routed, net capacitance  6.238      6.455      6.409
================  =======================  =========  =========  =======================

The routed sequencer is 0.51 ns slower from CLK to GO at ss, 1.62 V, 70 C
and 1.88 ns slower at 1.1 V, almost all of it in the four clock buffers. The
access budget gives CLK to GO 1.3 ns at the slow corner, which the routed
netlist exceeds by 0.08 ns, so the whole-macro access figures read about
0.5 ns early against a routed sequencer. On attempt 6's output the figures
were the same except CLK to RD with net capacitance (1.437 ns at 1.62 V and
6.460 ns at 1.1 V). Attempt 3's output, with RD's register at dfrtp_1, gave
the same GO and A_Q figures and CLK to RD of 1.482 and 1.548 ns at 1.62 V and 6.749 and 7.032 ns at 1.1 V
(routed, and with net capacitance).

6. Reset test
=============

``tests/logic/run_reset.sh`` (the ``logic_reset`` bench, ``make
logic-reset``) compiles ``tests/logic/logic_reset.sv`` with Icarus around
the RTL and around the synthesized netlist with the kit's functional cell
models. Every register, every latch and RST_N start unknown. RST_N is held
low over three clock edges with CEN high and released between edges, and
the 23 output bits are read two cycles later and after the next edge. The
bench prints the number of unknown or floating output bits and exits
non-zero when Icarus fails. RST_N must start unknown rather than low,
because the RTL registers clear on RST_N's falling edge and a reset held low
from time zero would leave them unknown.

The result is 0 for the RTL and the synthesized netlist (``signoff sim
signoff/mimro.toml logic_reset``, commit c393904), and 0 for the routed
``6_final.v`` of section 3, given as an extra argument.
