.. ---------------------------------------------------------------------------
.. timing.rst: read timing, write pulse and reset bench results
.. ---------------------------------------------------------------------------

===========================
Timing bench results
===========================

Every figure below comes from the schematic (leaf cells netlisted from xschem,
estimated wire loads, the sequencer as kit cells) with the CI simulator
options, run one bench at a time by ``signoff sim signoff/mimro.toml BENCH
--corner C``. They were taken before the column was drawn, the decoder
reworked and the replica retuned, and with the flop margin taken at M1's trip
from a servoed spare cell, which the benches no longer use (doc/failures.rst
8.6). The README gives the figures of the present design.

1. Read margin at the output flop
=================================

The read margin is taken where the weakest cell's value is captured. For the
read of word 0x0000 with the 4-sigma weak cell in row 15 and column 15, the
flop margin is the time from the master node M1 of column 15 crossing the trip
of the master NOR to SAE reaching 50 % at column 15. The trip is the M1
voltage at which the NOR output M2 sits at VDD/2, found at each corner from one
operating point of a spare sense cell whose RBL a VCVS servo holds there. The
share is the flop margin over RWL15 at 50 % to DONE at 50 %. The limits are
0.1 ns and 10 %. For comparison, nor_margin takes M2 crossing VDD/2 instead,
which is later: at tt, 1.8 V it gives 0.222 ns against the flop margin's 0.292 ns,
so the master NOR lags its input by about 70 ps.

The fast-mode results (``access_fast --corner C``) are given below. Each corner
runs at its own supply and temperature and at 1.62 V, 70 C.

================  =============  =========  =========  =========  ================  ============  ==============
Point             t_access (ns)  Trip (mV)  Flop (ns)  Share (%)  RWL to DONE (ns)  Replica (ns)  Foot peak (mV)
================  =============  =========  =========  =========  ================  ============  ==============
tt, 1.8 V, 25 C   2.151          830        0.292      73.0       0.400             0.323         158.1
tt, 1.62 V, 70 C  2.621          778        0.332      68.3       0.486             0.377         105.4
ss, 1.62 V, 0 C   3.368          767        0.402      63.3       0.634             0.468         62.4
ss, 1.62 V, 70 C  3.233          801        0.379      60.3       0.628             0.445         113.4
ff, 1.98 V, 70 C  1.625          881        0.232      81.5       0.284             0.246         131.8
ff, 1.62 V, 70 C  2.188          761        0.291      75.1       0.388             0.321         74.4
sf, 1.62 V, 70 C  2.685          671        0.377      81.2       0.465             0.394         133.6
fs, 1.62 V, 0 C   2.658          855        0.320      60.7       0.528             0.383         49.9
fs, 1.62 V, 70 C  2.635          885        0.306      58.4       0.524             0.369         99.3
================  =============  =========  =========  =========  ================  ============  ==============

The low-voltage results at 1.1 V and a 200 ns cycle (``access_lv --corner C``,
its rows at 0 and 70 C) are given below. The whole access ends when RBL15 and
the replica bitline are back above 90 % of VDD and DONE and SAE_RET are below
10 %, and is timed from the clock edge.

========  =============  ===============  =========  =========  =========  ================  ==============
Point     t_access (ns)  Access end (ns)  Trip (mV)  Flop (ns)  Share (%)  RWL to DONE (ns)  Foot peak (mV)
========  =============  ===============  =========  =========  =========  ================  ==============
tt, 0 C   13.00          22.11            539        1.669      77.8       2.147             81.3
tt, 70 C  8.49           14.76            569        1.059      66.2       1.599             87.7
ss, 0 C   20.91          36.70            570        2.339      70.5       3.317             93.3
ss, 70 C  12.41          21.01            594        1.340      57.2       2.343             77.4
ff, 0 C   8.66           14.94            524        1.216      83.9       1.450             40.5
ff, 70 C  6.49           11.23            558        0.824      72.4       1.138             63.2
sf, 0 C   20.44          36.02            433        2.581      103.6      2.492             82.2
sf, 70 C  10.11          17.57            464        1.428      87.8       1.626             93.4
fs, 0 C   10.60          18.20            645        1.108      50.4       2.198             105.1
fs, 70 C  8.63           14.62            675        0.885      46.7       1.897             91.5
========  =============  ===============  =========  =========  =========  ================  ==============

Every flop margin meets both limits, the smallest being 0.232 ns (ff, 1.98 V)
and 46.7 % (fs, 1.1 V, 70 C), so the timer was not retuned. At sf, 1.1 V, 0 C
the weak cell is captured more than one RWL-to-DONE time ahead of SAE, which
gives a share above 100 %. pattern_fast at tt (``signoff sim
signoff/mimro.toml pattern_fast --corner tt --at vdd=1.8 --at temp=25``) read
the checkerboard and its inverse with no bit error, and its smallest flop
margin over the 256 reads of a discharging column was 0.293 ns (73.1 %).
pattern_lv at tt, 1.1 V, 25 C (same command with ``--at vdd=1.1``) also read
back with no bit error, with a smallest flop margin of 1.56 ns (82.5 %). The
pattern benches were not run at the other corners. A pattern_fast run at ff,
1.98 V, 70 C was killed twice by the machine's out-of-memory handler while
other whole-macro runs shared the machine.

The foot peaks are listed for completeness only. They are not resolved at the
CI setting (doc/accuracy.rst), and the resolved value at tt misses the 100 mV
limit.

2. Write pulse
==============

The write-pulse benches (``write_pulse_fast``, ``write_pulse_lv``) run the
sequencer, the whole decoder, the timer and the far column, and write 0x0000
and then 0xFFFF into row 15. The column's own row-15 cell is held idle and a
copy of the bit cell takes its place on the same bitlines, with a voltage
source in series with its WWL pin. That source shifts both access gates down
by the skew that brings the cell's write margin at 1.1 V to the 80 mV limit.
The skew is set in each run from write_margin.sp, simulated as a second circuit
under the run's own corner and temperature at 1.1 V, and read by the same
first crossing as tools/margins.py (which the run also calls on the same curve,
giving the same figure to 0.01 mV at tt, 0 C). Because a gate shift moves the
wordline flip voltage one for one, no iteration is needed. The same skewed cell
is written in both modes. The other 15 columns load row 15 with a cell and a
write driver each. The figure is the WWL pulse at 50 % over the time from WWL
at 50 % to Q crossing QB, the smaller of the two writes. The limit is 3.

========  ====================  ===============  ======================  =================  ====================
Point     Cell margin at 1.1 V  Fast mode ratio  Fast pulse / flip (ns)  Low-voltage ratio  LV pulse / flip (ns)
========  ====================  ===============  ======================  =================  ====================
tt, 0 C   452 mV                8.62             1.21 / 0.14             1.56               5.99 / 3.58
tt, 70 C  462 mV                8.17             1.24 / 0.15             1.67               4.35 / 2.28
ss, 0 C   425 mV                7.91             1.85 / 0.23             2.07               9.99 / 4.77
ss, 70 C  436 mV                7.83             1.79 / 0.22             2.02               7.22 / 2.63
ff, 0 C   486 mV                8.35             0.85 / 0.10             1.28               4.02 / 3.00
ff, 70 C  495 mV                8.35             0.91 / 0.11             1.51               3.30 / 2.14
sf, 0 C   566 mV                6.92             1.53 / 0.22             1.55               9.94 / 6.10
sf, 70 C  568 mV                6.83             1.48 / 0.22             1.58               5.27 / 3.19
fs, 0 C   344 mV                7.95             1.49 / 0.18             2.12               5.68 / 2.67
fs, 70 C  360 mV                8.08             1.59 / 0.19             2.08               4.71 / 2.18
========  ====================  ===============  ======================  =================  ====================

The fast mode meets the limit everywhere. The low-voltage mode misses it at
every corner, as R8 expected: a cell at the limit needs 2 to 6 ns to flip at
1.1 V, and the pulse is only 3.3 to 10 ns. Ten more low-voltage replica loads
(M = 20 in low-voltage mode, a trial copy of circuits/timer.spice, not
committed) lengthened the pulse at ff, 0 C from 4.02 to 4.42 ns and at sf, 0 C
from 9.94 to 11.10 ns, because most of the pulse is the dummy row and the clear
path through the sequencer. The M/N setting alone cannot reach a ratio of 3.

3. Reset during a write
=======================

``reset_during_write`` starts from an array holding the checkerboard (set by
.ic, with the transient started from those values), asserts RST_N 0.3 ns after
the clock edge of a write of the inverse word into word 9, releases it at the
falling clock edge, checks every stored node of the other 15 words one cycle
later and reads word 0, the reset address, back. At ff, 1.98 V, 0 C no bit
changed (37 CPU-seconds). ``reset_readback`` reads all 16 words back instead and
is the bench of ``make reset-sweep``. With RST_N at 0.1, 0.3 and 1.0 ns it read
every word back unchanged in the seven runs that finished at ss, tt and ff
(doc/reset_sweep.rst).

4. Run times
============

The CPU time of each new bench is given below for one corner point, taken from
the runs above while the machine was shared.

==================  ===================================================================================
Bench               CPU time a point
==================  ===================================================================================
access_fast         70 to 84 s
access_lv           83 to 101 s
write_pulse_fast    about 18 s
write_pulse_lv      about 17 s
reset_during_write  37 s (ff)
reset_readback      about 150 s (seven sweep runs)
rbl_margin          204 s, formerly 807 s (ff, 1.1 V, 70 C)
pattern_fast        569 s at tt, with the flop-margin measures
pattern_lv          625 s at tt, 1.1 V, with the flop-margin measures
==================  ===================================================================================
