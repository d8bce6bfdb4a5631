.. ---------------------------------------------------------------------------
.. accuracy.rst: read-window time steps against reltol 1e-4
.. ---------------------------------------------------------------------------

=========================
Simulator accuracy record
=========================

1. Read window time steps
=========================

The CI setting (``klu bypass=1``, reltol 1e-3) takes steps of 50 to 100 ps
across the read edges, which is too coarse for the read-foot spike and the
timing margins. The access decks therefore place breakpoints over each read
window with a flat PWL source (``vfine``), which keeps the time step short
there without changing any tolerance. The windows are given below, measured
from the read's clock edge.

============  ===============  =======================  ==================
Deck          Read             Window                   Breakpoint spacing
============  ===============  =======================  ==================
access_fast   0xFFFF, 0x0000   0.8 to 3.6 ns            50 ps
access_lv     0xFFFF           4 to 24 ns               500 ps
access_lv     0x0000           4 to 24 ns               250 ps
============  ===============  =======================  ==================

2. access_fast at tt
====================

Every run below is ``signoff sim signoff/mimro.toml access_fast --corner tt
--at vdd=1.8 --at temp=25`` on the schematic, with the reltol 1e-4 runs made
from a copy of the configuration whose [spice] options add ``reltol=1e-4``
(the one that ``make accuracy`` writes to build/accuracy). The read windows
were varied to find a setting that agrees with reltol 1e-4. The table lists
the figures of each run.

=========================  =========  =======  ========  =========  ==========  =======
Setting                    t_access   replica  flop      flop       rfoot peak  CPU
                           (ns)       (ns)     (ns)      share (%)  (mV)        (s)
=========================  =========  =======  ========  =========  ==========  =======
CI, no window              2.211      0.345    -         -          89.0        about 50
CI, 50 ps                  2.151      0.323    0.292     73.0       158.1       72
CI, 20 ps over the spike   2.151      0.319    0.289     72.5       79.3        93
CI, 5 ps over the spike    2.151      0.320    0.290     72.6       169.7       135
CI and gear, 20 ps         2.136      0.319    0.289     72.5       160.7       101
reltol 1e-4, 50 ps         2.129      0.319    0.289     72.2       134.5       115
reltol 1e-4, 20 ps         2.129      0.319    0.289     72.3       138.2       136
reltol 1e-4, 5 ps          2.129      0.318    0.289     72.3       134.2       186
=========================  =========  =======  ========  =========  ==========  =======

The run without a window used the first circuit's deck, which had no flop
margin yet. R15's reltol 1e-4 run without a window gave 2.130 ns, 0.320 ns
and 143 mV. The "over the spike" settings refine the 0x0000 read from 0.8 to
2.4 ns (20 ps) or from 0.9 to 2.2 ns (5 ps) and keep 50 ps elsewhere. CPU
times were taken while the machine was shared and are rough.

With 50 ps windows the CI setting meets the comparison for every timing figure:
t_access is 22 ps (1.1 %) long, the replica margin 4 ps and the flop margin
3 ps wide of the reltol 1e-4 run, on the pessimistic side for the access time.
The decks use this setting. At about 72 CPU-seconds a run, access_fast stays
within its 2-minute budget.

The read-foot peak does not converge at the CI setting. Its reltol 1e-4 value
lies between 134 and 143 mV for every window, while the CI setting gives
anything from 79 to 170 mV depending on where the time points fall, and Gear
integration does not settle it. The peak is the surge of 16 read currents into
RFOOT while the foot is still being pulled down, so its height depends on
whether the foot has already crossed 10 % of VDD, where the measure window
starts. The rfoot rows therefore stay open: the CI figure is not within
10 mV of reltol 1e-4, and the resolved figure (134 mV at tt) misses the
100 mV limit in any case. The foot must be mended in the decoder (R17).

3. Runs by make accuracy
========================

``make accuracy`` runs access_fast and pattern_fast at tt and ff with the CI
options and with reltol 1e-4, and writes the figures of every row of those
benches side by side below. ``make accuracy ACCURACY_BENCHES=access_fast``
runs the access part alone. The pattern part has not been run.

The access part was run once. Its reltol 1e-4 run at ff, 1.98 V, 70 C was
killed by the machine's out-of-memory handler while other whole-macro runs
shared the machine, so the target refused to write its table, and a second
attempt was killed the same way. The figures that both settings gave at
ff, 1.62 V, 70 C are given below.

=================  ===========  ===========
Figure             CI options   reltol 1e-4
=================  ===========  ===========
t_access (ns)      2.188        2.175
Replica (ns)       0.321        0.321
Flop margin (ns)   0.291        0.290
Flop share (%)     75.1         75.0
Foot peak (mV)     74.4         115.8
=================  ===========  ===========

The timing figures agree within 13 ps. The foot peak reads 41 mV low at the CI
setting here, which confirms that it cannot be judged at that setting.

.. Table written by make accuracy; everything below this line is replaced.
