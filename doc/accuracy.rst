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
runs the access part alone.

The table below comes from the design at commit 8e508f5 (extracted column,
write clear delay in place), run with the target's two configurations but
on fewer points to fit the CPU time at hand: access_fast at tt and ff with
every point those corners give, and pattern_fast at tt, 1.8 V, 25 C only
(``--at temp=25``), so pattern_fast was not run at ff or at 0 and 70 C. The
record writer was then run as the target runs it.

Every access_fast figure lies within 2.3 % of reltol 1e-4, and the largest
difference, read_access_fast at ff, 1.62 V, 70 C, is 57 ps on the long side,
which is pessimistic for that row. The foot rise now agrees within 0.1 mV.
pattern_fast reads the same bits at both settings. Its smallest flop margin
is 51 ps (20 %) smaller at the CI options, and its wordline peaks are 1.6
and 5.7 mV higher, so each of these rows errs on the pessimistic side.

Later runs were made by hand on the pattern_fast decks of the clean-clone
run at commit e41f957 (the circuit of the table below), with only reltol
changed and one ngspice thread each. They are given in the next table.

==============  ===========  ====  ==============  ==============  ================  ============
Point           reltol       Bits  Flop margin     Deselected      Wrong-kind        CPU minutes
                                   (ns, %)         wordline (mV)   wordline (mV)
==============  ===========  ====  ==============  ==============  ================  ============
tt, 1.8 V, 25C  1e-3 (CI)    0     0.207, 35.7     10.90           49.38             11.5
tt, 1.8 V, 25C  2e-3         0     0.170, 30.6     8.82            45.74             8.2
ff, 1.98 V, 70C 1e-3 (CI)    0     0.167, 39.3     14.29           64.57             (CI run)
ff, 1.98 V, 70C 1e-4         0     0.198, 46.2     12.56           58.55             27.9
ff, 1.98 V, 70C 2e-3         7     0.113, 31.2     11.55           65.00             7.9
==============  ===========  ====  ==============  ==============  ================  ============

At ff, 1.98 V, 70 C the CI options read the flop margin 31 ps low and both
wordline peaks higher than reltol 1e-4, so they err on the pessimistic side
there as well. With reltol 2e-3 the pattern passes at tt but reads 7 wrong
bits at ff, 70 C, in the fourth read of each polarity (cycles 19 and 51,
the same row), where SAE came ahead of the flop masters of the discharging
columns. Raising reltol is therefore no way to shorten the pattern runs
(doc/failures.rst 8.15).

The low-voltage pattern was found to depend on the placement of its time
steps (doc/failures.rst 8.13 and 8.14). Its deck keeps every step within
2 ns, and the figures of that setting against 1 ns steps are given in 8.14.

4. Pattern decks with inputs at their limits
============================================

After the pattern decks came to present every input only within its setup
and hold limits (doc/input_timing.rst 4), the cold fast-mode point and the
low-voltage point of 8.14 were run again with reltol 1e-4, by hand on the
decks of the clean-clone run at commit 8fd50e1 with only reltol changed and
one ngspice thread each. The CI figures are those of that run.

===================  ===========  ====  ==============  ==============  ================  ============
Point                reltol       Bits  Flop margin     Deselected      Wrong-kind        CPU minutes
                                        (ns, %)         wordline (mV)   wordline (mV)
===================  ===========  ====  ==============  ==============  ================  ============
fast, ss, 1.62V, 0C  1e-3 (CI)    0     0.573, 43.3     7.95            34.96             14.3
fast, ss, 1.62V, 0C  1e-4         0     0.666, 52.9     6.60            30.26             28.4
lv, sf, 1.1 V, 0 C   1e-3 (CI)    0     1.838, 43.1     3.26            15.74             18.7
lv, sf, 1.1 V, 0 C   1e-4         0     2.045, 52.8     1.28            4.26              34.6
===================  ===========  ====  ==============  ==============  ================  ============

Both points read the same bits at both settings, and every CI figure errs on
the pessimistic side: the flop margin reads 93 ps and 207 ps short, and the
wordline peaks read higher. Together with sections 2 and 3, the record now
holds access_fast at tt and ff, pattern_fast at tt, 25 C, at ff, 1.98 V,
70 C and at ss, 1.62 V, 0 C, and pattern_lv at sf, 1.1 V, 0 C against
reltol 1e-4. The tt and ff pattern runs were made on the decks that changed
their inputs at the falling clock edge and were not repeated on the present
decks.
It has no run at reltol 1e-4.

.. Table written by make accuracy; everything below this line is replaced.

==============================  ===================  ====  ==========  ===========  ==========  =====
Row                             Where                Unit  CI options  reltol 1e-4  Difference  %
==============================  ===================  ====  ==========  ===========  ==========  =====
flop_margin_fast                ff                   ns    0.1833      0.1814       +0.00189    +1.0
flop_margin_share_fast          ff                   %     43.24       42.83        +0.4054     +0.9
precharge_after_wordline        ff                   ns    0.1907      0.1901       +0.00061    +0.3
read_access_fast                ff temp=70 vdd=1.62  ns    2.546       2.489        +0.05716    +2.3
replica_margin                  ff                   ns    0.2572      0.2549       +0.00228    +0.9
restore_hold                    ff                   ns    0.9619      0.9602       +0.00171    +0.2
rfoot_rise_fast                 ff                   mV    72.43       72.52        -0.09819    -0.1
flop_margin_fast                tt                   ns    0.2297      0.227        +0.00273    +1.2
flop_margin_share_fast          tt                   %     38.19       37.82        +0.3659     +1.0
precharge_after_wordline        tt                   ns    0.248       0.2467       +0.00125    +0.5
read_access_fast                tt temp=70 vdd=1.62  ns    3.066       3.014        +0.05167    +1.7
replica_margin                  tt                   ns    0.3465      0.3442       +0.00224    +0.7
restore_hold                    tt                   ns    1.3         1.301        -0.00123    -0.1
rfoot_rise_fast                 tt                   mV    46.98       47.08        -0.1033     -0.2
deselected_wordline_fast        tt temp=25.0         mV    10.9        9.344        +1.558      +16.7
pattern_fast                    tt temp=25.0         bits  0           0            +0          -
pattern_fast_tt                 tt temp=25.0         bits  0           0            +0          -
pattern_flop_margin_fast        tt temp=25.0         ns    0.2066      0.2576       -0.051      -19.8
pattern_flop_margin_share_fast  tt temp=25.0         %     35.65       41.98        -6.326      -15.1
wrong_kind_wordline_fast        tt temp=25.0         mV    49.38       43.64        +5.746      +13.2
==============================  ===================  ====  ==========  ===========  ==========  =====
