.. ---------------------------------------------------------------------------
.. flow.rst: sequencer through the kit's OpenROAD flow
.. ---------------------------------------------------------------------------

===============================
MIMRO sequencer place and route
===============================

1. Design
=========

The sequencer (``rtl/mimro_seq.sv``) is taken from RTL to detailed route by
the stock OpenROAD flow scripts on the sky130hd platform, as part of ``make
all``, and the routed netlist is the one that every deck simulates
(section 5). ``flow/run.sh`` (``make flow``) first simulates the decoder's
enable and predecoder delays for the settle checks
(``scripts/flow_wlen.py``), then runs the flow in
``build/flow`` with two threads, ``flow/config.mk`` and ``flow/mimro_seq.sdc``.
Timing is repaired and reported at two Liberty corners at once.
``flow/final_report.tcl`` writes the worst path of every path group, the
settle checks and GO's arrivals at each corner, and ``flow/input_needs.tcl``
then finds the setup and hold that each input needs on the routed layout.
``scripts/flow_report.py`` prints the figures from these reports, the final
SDC and the router's metrics. The ``flow`` bench runs ``flow_report.py`` on
the build's reports rather than the flow again, and fails when any of them
is missing or unreadable.

The settings that differ from the platform's defaults are listed below.

=============================================  ============================================
Setting                                        Value
=============================================  ============================================
``CORNERS``                                    slow: ss_100C_1v60, fast: ff_n40C_1v95
Die and core                                   80 by 80 um, core 69 by 68 um, density 0.40
``DONT_BUFFER_PORTS``                          1, the macro drives the sequencer's pins
``CTS_ARGS``                                   stock arguments with ``-no_insertion_delay``,
                                               clkbuf_1, clkbuf_2 and clkbuf_4 only, write
                                               clock only (``-clk_nets write_clk``)
``POST_SYNTH_TCL``                             ``flow/dont_touch.tcl``, RTL delay cells kept
``HOLD_SLACK_MARGIN``                          0 ns
``SETUP_SLACK_MARGIN``                         0.05 ns
=============================================  ============================================

2. Constraints
==============

The clock is 50 MHz at the CLK port, the fast mode's rate, and is propagated
after the tree is built. The gated clocks are timed through the two AND
gates, which get clock-gating checks. Every input is driven through 300 ohm,
and a derate of 5 % applies early and late to cells and nets.

An input is stable from its setup limit before the CLK pin edge to its hold
limit after it, so its maximum input delay is the period less the setup and
its minimum is the hold. The chip's own flops drive every input, so every
minimum input delay is 0 ns. A, D and WEN reach their registers, and RST_N
their reset release, through kit delay cells instantiated in the RTL
(clkdlybuf4s50_1 for each bit of A and for WEN, two in series for RST_N,
and clkdlybuf4s50_2 for each bit of D), so the setups below carry that
delay. The enable latches take CEN
and WEN from the pins. RST_N asserts the reset at once through the direct
input of an and2_1 whose other input is the delayed RST_N, so that input
has no removal check. The SDC holds the fast-mode pin limits below, in ns,
each at least the worse corner's need in the run of section 3 plus
0.02 ns, rounded up to 0.05 ns.

===============  ===============  ===============
Input            Setup            Hold
===============  ===============  ===============
CEN              0.95             0
WEN              0.9              0
A[3:0]           0.7              0
D[15:0]          0.8              0
RST_N            1.7 (recovery)   0 (removal)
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

The figures below come from the flow step of one ``make all`` (``bash
flow/run.sh``) with the files of commit 71455e1 (attempt 18 of section 4),
on the routed layout with the flow's own extraction (OpenRCX) and the
schematic decoder cells of 3.2. Attempt 17's run took 2 minutes 22 seconds
of wall time and 151 CPU-seconds (139 user, 12 system); attempt 18's was
not timed. The ``flow`` bench reads the reports of the run (``signoff sim
signoff/mimro.toml flow --corner tt``, 1 second).

=====================  =======  =======  ==============================================
Figure                 Limit    Value    Path that sets it
=====================  =======  =======  ==============================================
route_violations       0        0
derate_pct             5 min    5
setup_slack_slow_ns    0 min    0.00     borrowing latch
hold_slack_slow_ns     0 min    0.09     D[5] to its data register
setup_slack_fast_ns    0 min    0.00     borrowing latch
hold_slack_fast_ns     0 min    0.04     D[0] to its data register
wlen_settle_margin_ns  0 min    0.041    A_Q[3] at the slow corner (3.2)
=====================  =======  =======  ==============================================

A latch that borrows time reports a slack of 0. ``scripts/flow_report.py``
also checks that the routed netlist holds the 23 delay cells and the reset
gate of the RTL with their own cell types.

3.1 Clock tree and input limits
-------------------------------

The stock clock tree built nine clkbuf_16 cells in two stages ahead of each
gating AND gate and two after it, and the clock reached the access
registers 1.19 ns after the CLK pin at the slow corner and 0.44 ns at the
fast corner. The tree is now built on the write clock alone, three
clkbuf_4 cells for the 16 data registers. CLK drives the two latches and
two AND gates, and the access clock's AND gate drives its seven flops,
without buffers. The clock reaches the access registers 0.36 to 0.39 ns
after the CLK pin at the slow corner and 0.14 to 0.16 ns at the fast corner,
and the data registers 0.76 and 0.27 ns (read from the reports of attempts
15 and 17), and GO arrives 1.13 to 1.25 ns and 0.39 to 0.43 ns after it.

``flow/input_needs.tcl`` changes one input at a time, with every other input
held 5 ns clear of the edge, and takes the setup (recovery) and hold
(removal) that the input needs from its worst slack at each corner. The
needs in the run of section 3 are listed below in ns.

=======  ===========  ==========  ===========  ==========
Input    Setup, slow  Hold, slow  Setup, fast  Hold, fast
=======  ===========  ==========  ===========  ==========
CEN       0.881       -0.233       0.280       -0.073
WEN       0.844       -0.241       0.286       -0.072
A[3:0]    0.571       -0.262       0.209       -0.105
D[15:0]   0.468       -0.092       0.144       -0.039
RST_N     1.454       -0.553       0.586       -0.292
=======  ===========  ==========  ===========  ==========

Every hold and RST_N's removal is negative at both corners with the 5 %
derate. CEN's setup grew from 0.5 to 0.95 ns, because the gating AND gates
now see the clock straight from the pin, and the flow upsized the enable
gates on CEN and WEN (inv_8, nor2_4) for the clock-gating check, and put a
buf_12 with two buf_2 on the registers' reset net. The setups of the SDC
are kept above the needs of this run, which fell with attempt 18. The
low-voltage limits are not checked by the flow, because the kit has no
Liberty at 1.1 V; they come from ngspice runs (doc/input_timing.rst 3.1).

3.2 Address and flags before WLEN
---------------------------------

WLEN rises after GO through the decoder's transistor-level enable delay, and
RD, WR and the predecoded address must be at their gates before it. RD and
WR meet WLEN at the P-line gates. A_Q passes the predecoder first. A_Q[3:2]
become the PB lines, which meet WLEN at the P-line gates, and A_Q[1:0]
become the PA lines, which meet PBR and PBW at the row drivers one P-line
gate after WLEN. Each port therefore has its own limit after GO's rise,
listed below.

==========  ==========================================
Ports       Limit after GO
==========  ==========================================
RD, WR      GO to WLEN
A_Q[1:0]    GO to PBR, less the slowest PA line
A_Q[3:2]    GO to WLEN, less the slowest PB line
==========  ==========================================

A_Q[1:0] never reach the PB lines, so they are not held to the PB limit,
which at the slow corner would leave A_Q[1] at -0.042 ns.

The sequencer's kit cells and the decoder's transistors are on one die, so
each Liberty corner is checked against the delays of the same process
corner, and the 5 % derate covers the variation between them.
``flow/decoder_delay.sp`` (ngspice, schematic cells) simulates a read of row
0. WLEN is loaded by the nine P-line gates, and PBR0 by its 2 fF wire and
rows 0 to 3, the shortest P-line and so the earliest PBR. Each A_Q input is
driven by a dfrtp_1, the sequencer's own register, and both bit pairs step
through every change of a pair (00, 01, 11, 10, 00, 11, 01, 00, 10, 01, 10,
11, 00). Each PA line carries its 8.5 fF wire and four row drivers and each
PB line its 2 fF wire and two P-line gates, with WLEN low as while the
address moves. The deck takes the slowest delay from an A_Q edge to any line
that changes, both edges, all at 50 %.

The enable path is simulated with a maximum step of 5 ps. GO to WLEN of the
earlier ``flow/wlen_delay.sp`` at ff, 1.98 V, 0 C read 0.2046, 0.2188,
0.2086 and 0.2057 ns at maximum steps of 80, 40, 20 and 10 ps and 0.2048
and 0.2046 ns at 5 and 2 ps, and that deck had run with 80 ps. The
predecoder runs with 20 ps, and its slowest lines moved by 2 ps or less at
5 ps (ss, 1.62 V, 70 C and ff, 1.98 V, 0 C, in a version of the deck with
2 ns address steps). The delays of the run of section 3 are given below in
ns, and the smaller limit of the two temperatures is used.

================  ==========  =========  ========  ========  ========  ========
Point             GO to WLEN  GO to PBR  PA line   PB line   A_Q[1:0]  A_Q[3:2]
================  ==========  =========  ========  ========  ========  ========
ss, 1.62 V, 0 C   0.557       0.739      0.428     0.398     0.311     0.159
ss, 1.62 V, 70 C  0.555       0.743      0.412     0.391     0.330     0.164
ff, 1.98 V, 0 C   0.205       0.268      0.141     0.130     0.127     0.075
ff, 1.98 V, 70 C  0.214       0.283      0.148     0.135     0.135     0.079
================  ==========  =========  ========  ========  ========  ========

The slow corner (ss_100C_1v60) takes the ss limits and the fast corner
(ff_n40C_1v95) the ff limits. The slowest line is always a falling one
behind the address inverter, PA1 when A_Q[1] rises with A_Q[0] high (PA0
with A_Q[0] low at ff) and PB1 when A_Q[3] rises with A_Q[2] high. These
delays are longer than those of an earlier hand run of a step-driven deck
(0.25 ns at most at ss, 1.62 V, 70 C), because the register's output edge
is slow.

The SDC checks each port against the rise of GO with a data check whose
setup time is minus its limit. The repair sees the shorter limit of the two
corners, and the final report sets each corner's own before it reports that
corner. The latest output, with the late derate, is held to the earliest GO,
with the early derate and the common clock path's pessimism removed. GO
arrives 1.80 to 1.99 ns after the CLK pin edge at the slow corner and 0.64
to 0.71 ns at the fast corner. The final report lists each port's limit and
worst slack (``settle ports`` sections), and ``scripts/flow_report.py``
checks that the smallest of them is the worst settle path's slack. The
margins are listed below in ns.

========  ===========  ============  ===========  ============
Port      Limit, slow  Margin, slow  Limit, fast  Margin, fast
========  ===========  ============  ===========  ============
RD        0.555        0.294         0.205        0.140
WR        0.555        0.333         0.205        0.137
A_Q[0]    0.311        0.119         0.127        0.081
A_Q[1]    0.311        0.111         0.127        0.078
A_Q[2]    0.159        0.051         0.075        0.059
A_Q[3]    0.159        0.056         0.075        0.061
========  ===========  ============  ===========  ============

A_Q[2] sets the margin at both corners. RD's register, which drives
26.4 fF, was sized to dfrtp_2 while the slow corner was still checked
against the fast corner's delay, which left -0.060 ns (attempt 6). The
low-voltage mode is checked by simulation instead (3.3).

3.3 Address and flags before WLEN at 1.1 V
------------------------------------------

The kit has no Liberty at 1.1 V, so ``scripts/flow_settle_lv.py`` (``make
settle-lv``) simulates the low-voltage settle margin in ngspice.
``flow/settle_lv.sp`` runs the routed sequencer with each net's capacitance
from the SPEF (the third netlist of section 5), with the pins and loads of
section 5 and a 200 ns cycle: a read of A = 1111, a write of A = 0000 and a
second read of A = 1111, so A_Q, RD and WR each move both ways. The margin
of an output is CLK to GO plus its limit of 3.2 from
``flow/decoder_delay.sp`` at the same process corner and temperature, less
the output's own edge, all at 50 % at the sequencer's pins. No derate is
applied, because the sequencer and the decoder are simulated at the same
transistor corner. Below 1.45 V the deck's enable window is 6 ns with a
13 ps step and its address steps are 10 ns with a 100 ps step, because GO to
PBR reaches 4.1 ns and the predecoder 3.3 ns at ss, 1.1 V, 0 C. At ss, 1.1 V,
0 C, steps of 4 and 25 ps moved GO to WLEN and PBR by 3 ps and the slowest
lines by 1 ps (any line by 8 ps at most), and both limits rose by 4 ps or
less.

The figures below come from one run of ``make settle-lv`` with the files of
commit 9a71233, which also ran the flow of section 3 again with the same
figures, with the schematic kit and decoder cells. The decoder's delays and
limits are given below in ns.

================  ==========  =========  ========  ========  ========  ========
Point             GO to WLEN  GO to PBR  PA line   PB line   A_Q[1:0]  A_Q[3:2]
================  ==========  =========  ========  ========  ========  ========
ss, 1.1 V, 0 C    2.985       4.051      3.302     2.593     0.749     0.392
ss, 1.1 V, 70 C   1.915       2.619      1.677     1.477     0.943     0.437
ff, 1.1 V, 0 C    0.843       1.191      0.800     0.547     0.391     0.296
ff, 1.1 V, 70 C   0.676       0.958      0.588     0.419     0.370     0.258
================  ==========  =========  ========  ========  ========  ========

GO to WLEN is up to 0.022 ns shorter than with the 200 ps step of the earlier
``flow/wlen_delay.sp``. The worst margin of A_Q and of RD and WR at each
point is given below in ns, with the output and the access that set it.

================  =====================  ==================  ======
Point             A_Q                    RD and WR           Margin
================  =====================  ==================  ======
ss, 1.1 V, 0 C    0.344 (A_Q[1], read)   2.031 (WR, write)   0.344
ss, 1.1 V, 70 C   0.689 (A_Q[2], write)  1.483 (RD, write)   0.689
ff, 1.1 V, 0 C    0.307 (A_Q[1], read)   0.653 (WR, write)   0.307
ff, 1.1 V, 70 C   0.318 (A_Q[1], read)   0.556 (WR, write)   0.318
================  =====================  ==================  ======

A_Q sets the margin at every point, A_Q[1] through the slowest PA line in
the reads except at ss, 70 C, where A_Q[2] falls in the write. The
predecoder at 1.1 V is slower than in the earlier hand run of a step-driven
deck (1.45 ns at most), because the register's output edge is slow. RD and
WR are set by the write, because RD falls and WR rises in the same access.
The kit cells at 1.1 V are slower cold than hot at the slow corner, where A_Q
settles after GO in the reads (A_Q[1] at 10.872 ns against GO at 10.468 ns).

4. Attempts
===========

Each row below is one whole flow run with the same RTL and corners, read from
its ``6_mimro_corners.rpt``, except attempts 7 and 8, which were tried on
attempt 6's database with placement parasitics. Slacks are in ns. Attempts
1 to 8 used the earlier pin table, and the settle figure of attempts 3 to 6
pairs the slow corner with the fast corner's enable delay.

== ==================================================  =============  =============  =============  ========
#  Settings                                            Setup slow     Hold slow      Hold fast      Settle
== ==================================================  =============  =============  =============  ========
1  stock clock tree, port buffers                      -0.29          not read       -0.25          not read
2  no insertion-delay balancing, no port buffers       -0.06          -1.83          -0.62          not read
3  as 2, no RST_N removal check                        -0.06          -0.82          -0.12          -0.174
4  as 3 with port buffers                              -0.28          -0.62          -0.05          -0.264
5  as 3, hold repair allowed to cost setup             -0.26          -0.52          -0.02          -0.174
6  as 3 with the settle data checks                    -0.06          -0.82          -0.12          -0.060
7  as 6, buffer at each register input, hold repair    -0.06          -0.72          (in slow)      not read
8  as 7, delay cell at each register input             -0.06..-0.25   -0.08..-0.51   -0.01..-0.02   not read
9  as 6, limits of section 2, settle check per corner  0.00           0.02           0.12           0.140
10 as 9, A_Q through the predecoder (3.2)              0.00           0.02           0.12           0.051
11 RTL delay cells, hold 0, clkbuf_4 tree everywhere   -0.11          -0.35          -0.08          stopped
12 as 11, tree on the write clock only                 -0.39          stopped        stopped        stopped
13 as 12, CEN setup 1.0, no hold margin                0.00           0.15           0.08           0.051
14 as 13, setups of the needs of 13, one RST_N cell    0.00           -0.15          -0.00          not read
15 as 14, two delay cells on RST_N (commit a2e6700)    0.00           0.23           0.07           0.042
16 as 15, clkdlybuf4s50_1 on every input               0.00           -0.06          -0.00          not read
17 as 15, clkdlybuf4s50_1 on A, WEN and RST_N          0.00           0.24           0.08           0.043
18 as 17, clkdlybuf4s50_2 on D (commit 71455e1)        0.00           0.09           0.04           0.041
== ==================================================  =============  =============  =============  ========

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

4.3 Delay cells in the RTL
    Attempts 11 to 15 give A, D, WEN and RST_N delay cells of their own in
    the RTL, kept by dont_touch, with every minimum input delay at 0 ns and
    provisional setups of 2 ns (CEN 0.5 ns). Attempt 11 built three
    clkbuf_4 cells on each of the three clock nets, and the flow stopped in
    the clock-tree step, whose hold repair tried to buffer the RST_N port
    (RSZ-3009). Its figures come from a timing run by hand on the tree
    built again from attempt 11's placement: the clock reached the access
    registers 1.23 ns after the pin at the slow corner and 0.44 ns at the
    fast corner, past one dlygate4sd3_1 (0.95 ns and 0.35 ns), and RD
    settled 0.12 ns late against GO because the seven access flops were
    split between two leaf buffers. With the tree on the write clock only
    (attempt 12), the access clock reaches its flops 0.36 to 0.39 ns after
    the pin, but the gating check of the access clock failed by 0.39 ns,
    because CEN's 0.5 ns setup had relied on the buffers ahead of the AND
    gate, and the flow stopped in the global-route step, whose hold repair
    tried to buffer the D[15] port for a slack of 0.041 ns under the 0.05 ns
    margin. Attempt 13 passed with CEN's setup at 1.0 ns and no hold margin.
    With the pin limits set from its needs (attempt 14) the placer left the
    reset net unbuffered, the reset gate drove all 24 reset pins, and RST_N's
    removal at the data registers failed by 0.15 ns at the slow corner,
    where the removal time is 0.78 ns. Two delay cells on RST_N
    (attempt 15) give it 1.08 ns of removal slack at the slow corner.

4.4 Delay cells at 1.1 V
    On attempt 15's netlist the ``input_timing`` bench at ss, 1.1 V, 0 C
    registered a rising A 1.24 ns and a rising D 1.38 ns after the edge
    (doc/input_timing.rst, 3.1), because dlygate4sd3_1 gives only 2.0 to
    2.4 ns there in the kit's SPICE models, about half the clock's
    insertion. clkdlybuf4s50_1 on every input (attempt 16, whose run
    stopped in the report) left D's hold at the slow corner 0.058 ns
    short behind the write clock's tree, so D kept dlygate4sd3_1 and A,
    WEN and RST_N took clkdlybuf4s50_1 (attempt 17). On attempt 17 the
    input-window benches wrote wrong data at ss in both modes, because
    dlygate4sd3_1 gives in the SPICE models about half its Liberty delay
    at the slow corner too (doc/failures.rst 10.11). D now takes
    clkdlybuf4s50_2 (attempt 18), about 0.1 ns longer than the _1 size at
    the slow Liberty corner, which meets the flow's hold at both corners
    and the holds in ngspice in both modes.

5. Routed and synthesized netlists
==================================

Every deck that holds the sequencer includes ``build/seq/mimro_seq.spice``,
which ``make seq`` (part of ``make all``) writes from the flow's run.
``scripts/flow_netlist.py`` rewrites the flow's ``6_final.v`` into the form
that ``scripts/seq_netlist.py`` converts, leaving out tap, fill and decap
cells, which carry no signal, and ``seq_netlist.py --caps`` adds each
net's total capacitance from the SPEF as one capacitor to VSS. The
synthesized netlist is kept as ``build/seq/mimro_seq_synth.spice`` for
comparison. ``flow/seq_compare.sp`` simulates the sequencer alone in
ngspice for one read with A = 1111, every pin through 300 ohm and the loads
of section 2 (RD with 26.3 fF). The figures come from one run of ``make
seq-compare`` on the flow output of attempt 18 (commit dc61e83), schematic
kit cells, and are given below in ns from CLK to each output, both at 50 %.

================  =======================  =========  =========  =======================
Point             Netlist                  CLK to GO  CLK to RD  CLK to A_Q (latest bit)
================  =======================  =========  =========  =======================
ss, 1.62 V, 70 C  synthesized              0.869      1.030      0.918
ss, 1.62 V, 70 C  routed                   0.786      0.855      0.835
ss, 1.62 V, 70 C  routed, net capacitance  0.956      1.039      1.005
ss, 1.1 V, 70 C   synthesized              4.359      5.097      4.587
ss, 1.1 V, 70 C   routed                   3.938      4.198      4.168
ss, 1.1 V, 70 C   routed, net capacitance  4.882      5.209      5.104
================  =======================  =========  =========  =======================

With the stock tree (attempt 10) the routed netlist with net capacitance
gave CLK to GO 1.377 ns at ss, 1.62 V, 70 C and 6.238 ns at 1.1 V. The
routed sequencer with net capacitance is now 0.087 ns slower than the
synthesized one at 1.62 V and 0.523 ns at 1.1 V, most of it in the wire of
the clock and enable nets.

The table below puts the three netlists that the whole-macro decks have
held side by side. CLK to GO is from ``make seq-compare`` at ss, 1.62 V,
70 C (sequencer alone, schematic kit cells); the read access is the
``access_fast`` bench at ss, 1.62 V, 70 C and the supply current the
``supply`` bench at tt, 1.8 V, both whole-macro runs with the column
extracted. The first row is the clean-clone run at commit a57ff17, whose
decks held the synthesized sequencer and the 10.8 um column; the second is
that commit's decks rerun with the stock flow's routed netlist and its net
capacitance; the third is the present one, the routed netlist of attempt 18
on the 5.4 um column with its drawn driver cells, from the clean-clone
run at commit cc78e7a.

=====================================  =========  ===========  ===========
Decks hold                             CLK to GO  Read access  Supply (uA)
=====================================  =========  ===========  ===========
synthesized sequencer (a57ff17)        not run    4.11 ns      147.8
stock routed tree, net capacitance     1.377 ns   4.51 ns      189.1
routed, clkbuf_4 write tree (now)      0.956 ns   4.136 ns     168.2
=====================================  =========  ===========  ===========

The synthesized netlist of a57ff17 had no delay cells and was not kept, so
its CLK to GO was not simulated; the synthesized netlist of today's RTL
gives 0.869 ns (table above). The supply current is over the
specification's 150 uA on the routed sequencer and stays open
(``signoff/pending``, doc/failures.rst 8.21).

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

The RTL instantiates kit delay cells, so the RTL run compiles the kit's
functional models as well. The result is 0 for the RTL and the synthesized
netlist (``signoff sim signoff/mimro.toml logic_reset``, commit a2e6700),
and 0 for the routed ``6_final.v`` of section 3, given as an extra
argument.
