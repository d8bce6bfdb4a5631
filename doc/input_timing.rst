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
on the run of commit a2e6700 with every setup and hold slack at 0 or more
(doc/flow.rst, 3.1). Each setup is the worse corner's need plus at least
0.02 ns, rounded up to 0.05 ns. Every hold and RST_N's removal is 0, with
needs of -0.07 ns or less at both corners. The low-voltage limits are
still those of the synthesized netlist, because the routed netlist's
low-voltage holds are not yet met (section 3.1). These are the datasheet's
pin limits, in ns.

================  ================  ===============  =================  ================
Input             Fast mode, setup  Fast mode, hold  Low-voltage setup  Low-voltage hold
================  ================  ===============  =================  ================
CEN               0.95              0                6.5                0.5
WEN               1.2               0                6.5                2.5
A[3:0]            1.1               0                0.5                2.5
D[15:0]           0.8               0                0.5                4.5
RST_N             2.5 (recovery)    0 (removal)      0.5 (recovery)
================  ================  ===============  =================  ================

The earlier fast-mode limits (setup and hold: CEN 0.5 and 0.2, WEN 0.6 and
1.15, A[3:0] 0.1 and 1.15, D[15:0] 0.1 and 1.2, RST_N recovery 0.1 and
removal 1.9) covered the stock clock tree without delay cells.

3.1 Low-voltage holds on the routed netlist
-------------------------------------------

The ``input_timing`` bench at ss, 1.1 V, with the first ten tests (before
the tests of the other edge direction were added), on the routed netlist
of commit a2e6700, gave the figures below in ns (``signoff sim
signoff/mimro.toml input_timing --corner ss --at vdd=1.1 --at temp=0,70 -j
2``, 10 minutes, 19.4 CPU-minutes).

=======================  ========  =========
Test                     0 C       70 C
=======================  ========  =========
setup_cen                2.475     1.073
hold_cen                 -0.978    -0.602
setup_wen (write)        3.090     1.347
hold_wen (write)         -0.260    -0.533
setup_a (rising)         -1.012    -0.021
hold_a (falling)         -0.260    -0.499
setup_d (rising)         -0.909    -0.294
hold_d (falling)         -0.738    -0.294
recovery_rst             1.073     1.415
removal_rst              -1.046    -1.388
=======================  ========  =========

A negative setup of a rising change means that a rising change after the
edge is still registered, so the hold of a rising change is positive by
about as much. Hand runs of the same deck at ss, 1.1 V, 0 C confirmed it
for A[0]: a rising change 1.0 ns after the edge was registered and one
1.5 ns after it was not, while a falling change at the edge was not
registered and one 1.0 ns before it was. The hold of A at 1.1 V is
therefore 1.0 to 1.5 ns, above the 0.5 ns aim, because dlygate4sd3_1 in
the kit's SPICE models gives 2.0 ns rising and 2.4 ns falling at ss, 1.1 V,
0 C (0.5 and 0.6 ns at ss, 1.6 V, 100 C, against about 1.0 ns in the
ss_100C_1v60 Liberty), while the clock reaches the access registers about
4 ns after the pin. clkdlybuf4s50_1 scales far more with the supply (0.71
to 0.76 ns at ss, 1.6 V, 100 C, 9.2 to 12.8 ns at ss, 1.1 V, 0 C, 3.1 to
4.0 ns at ss, 1.1 V, 70 C, in the same models), but with it on every input
the data hold failed the flow's static timing by 0.06 ns at the slow
corner, behind the write clock's tree (0.76 ns).

4. Whole-macro check
====================

The pattern benches present each input's new value only from its setup
limit before the clock edge to its hold limit after it, and its complement
at all other times, so every access of ``pattern_fast`` and ``pattern_lv``
runs at the limits of section 3 (``benches/make_benches.py`` carries them).
Input edges ramp over the same time as the clock, and the limits hold
between the 50 % points.

The first low-voltage limits (setup 3.0 ns for CEN and 4.0 ns for WEN, hold
1.0 ns for WEN and 1.2 ns for A[3:0]) were the worst figures of section 2
with a guard band. With inputs held only within them, ``pattern_lv`` at ss,
1.1 V, 0 C read wrong words (doc/failures.rst 8.5). Short runs of the macro
at that point showed CEN reaching the gating latch after CLK had risen, so
3.0 ns of CEN setup is too short in the macro, and address and WEN holds
too short for a change from 0 to 1, which the bench of section 1 does not
exercise. The limits were raised to 6.5 ns of setup for CEN and WEN and
2.5 ns of hold for WEN and A[3:0]. Why the bench of section 1 gives a
shorter CEN setup than the macro needs was not traced.

With the limits of section 3, both pattern benches read no wrong bit at any
of their points in the clean-clone CI run at commit 8fd50e1 (extracted
column), listed below with the smallest flop margin over every read and the
time from the start of each run's deck to the end of its log (one ngspice
thread a run, seven runs at a time, so about its CPU time).

===========  ======  =====  =====  ====  ==============  =======
Mode         Corner  VDD    Temp   Bits  Flop margin     Run
                     (V)    (C)          (ns, %)         (s)
===========  ======  =====  =====  ====  ==============  =======
fast         tt      1.8    25     0     0.277, 35.4     853
fast         tt      1.8    0      0     0.338, 42.3     890
fast         tt      1.8    70     0     0.251, 36.0     850
fast         ss      1.62   0      0     0.573, 43.3     860
fast         ss      1.62   70     0     0.419, 33.6     807
fast         ff      1.98   0      0     0.262, 55.3     1,014
fast         ff      1.98   70     0     0.270, 54.8     876
fast         sf      1.62   0      0     0.417, 46.5     896
fast         sf      1.62   70     0     0.352, 42.8     851
fast         fs      1.62   0      0     0.398, 39.7     876
fast         fs      1.62   70     0     0.337, 33.1     811
low-voltage  tt      1.1    0      0     1.440, 43.8     1,093
low-voltage  tt      1.1    70     0     1.377, 52.8     1,018
low-voltage  ss      1.1    0      0     2.530, 42.8     1,077
low-voltage  ss      1.1    70     0     2.000, 47.0     1,028
low-voltage  ff      1.1    0      0     0.985, 45.5     1,009
low-voltage  ff      1.1    70     0     0.907, 51.8     951
low-voltage  sf      1.1    0      0     1.838, 43.1     1,124
low-voltage  sf      1.1    70     0     1.140, 46.9     1,066
low-voltage  fs      1.1    0      0     2.000, 47.1     1,073
low-voltage  fs      1.1    70     0     1.718, 45.7     1,017
===========  ======  =====  =====  ====  ==============  =======

With inputs changed at the falling clock edge, as before, hand runs of the
decks of commit 37e15af with one thread each gave a smallest flop margin of
0.369 ns (52.9 %) in 651 CPU-seconds in fast mode at tt, 1.8 V, 25 C, and
1.409 ns (46.9 %) in 866 CPU-seconds in low-voltage mode at tt, 1.1 V, 25 C.
Presenting inputs at their limits thus lowers the fast-mode margin at tt by
92 ps and costs about a third more CPU time in fast mode and a fifth more in
low-voltage mode, because every input edge is a breakpoint (doc/failures.rst
8.15).

At ss, 1.1 V, 0 C the pattern also reads no wrong bit with the CEN and WEN
setup cut to 5.0 ns (hand run, smallest flop margin 2.66 ns), so those two
limits carry at least 1.5 ns of guard there. Below 1.1 V the inputs need far
more: at ss, 0 C the pattern fails at 1.05 V with these limits, because
the windows of WEN, A[3:0] and D[15:0] are too short there, and D[15:0]
still fails with 10 ns of setup and 5 ns of hold. The stretch row at 1.0 V
gave no figure (doc/failures.rst 8.20).
The limits above apply from 1.1 to 1.3 V, with little guard in supply at
the slow corner.
