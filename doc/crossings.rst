.. ---------------------------------------------------------------------------
.. crossings.rst: block benches at the corner crossings
.. ---------------------------------------------------------------------------

=======================================
MIMRO block benches at corner crossings
=======================================

1. Runs
=======

``make crossings`` runs each block's shortest bench at slow and cold (ss,
0 C) and at fast and hot (ff, 70 C), each at 1.1 V and 1.62 V, outside CI.
The rows of block_decoder, sense_trip and readpath_mc come from the run made
at commit bf23027 (``make crossings`` with two jobs, 24 CPU-minutes), whose
whole log is build/records/crossings.log of that run.

The rows of block_column and block_timer come from their mended benches
(section 3), run at commit e80d4e1 with the commands below, each at most two
jobs. Each point takes 7 to 16 CPU-seconds. The eight crossing points and
the two tt points took 113 CPU-seconds in all, and the block_timer point at
1.98 V another 16.

.. code-block:: sh

   signoff sim signoff/mimro.toml block_column --corner ss --at vdd=1.1,1.62 --at temp=0  -j 2 --out /tmp/blocks_col_ss_h
   signoff sim signoff/mimro.toml block_column --corner ff --at vdd=1.1,1.62 --at temp=70 -j 2 --out /tmp/blocks_col_ff_h
   signoff sim signoff/mimro.toml block_column --corner tt -j 1 --out /tmp/blocks_col_tt_h
   signoff sim signoff/mimro.toml block_timer  --corner ss --at vdd=1.1,1.62 --at temp=0  -j 2 --out /tmp/blocks_tim_ss
   signoff sim signoff/mimro.toml block_timer  --corner ff --at vdd=1.1,1.62 --at temp=70 -j 2 --out /tmp/blocks_tim_ff
   signoff sim signoff/mimro.toml block_timer  --corner tt -j 1 --out /tmp/blocks_tim_tt
   signoff sim signoff/mimro.toml block_timer  --corner ff -j 1 --out /tmp/blocks_tim_ff198

Every block is a schematic. block_column and readpath_mc simulate the
extracted column. block_timer simulates the schematic decoder and timer, and
its read row carries stacks of the bit cell's read devices with the extracted
column's wire on the read bitline, RWL and RFOOT, not the extracted column
itself.

2. Results
==========

The main figure of each bench is given below. A dash marks a run that gave
no figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss, 0 C, 1.1 V
     - ss, 0 C, 1.62 V
     - ff, 70 C, 1.1 V
     - ff, 70 C, 1.62 V
   * - block_column
     - read errors, read word line to sense output (ns)
     - 0, 1.71
     - 0, 0.438
     - 0, 0.823
     - 0, 0.268
   * - block_decoder
     - GO to WLEN, first access (ns)
     - 2.60
     - 0.566
     - 1.14
     - 0.393
   * - block_timer
     - DRWL to DONE (ns), foot rise (mV)
     - 6.44, 13.7
     - 1.24, 32.6
     - 2.07, 30.0
     - 0.709, 50.9
   * - sense_trip
     - trip above VDD/2 (mV)
     - 20.5
     - -37.7
     - 10.5
     - -14.0
   * - readpath_mc
     - flop margin, mean and sigma over 30 samples (ns)
     - 5.99, 0.293
     - 0.977, 0.020
     - 1.84, 0.057
     - 0.608, 0.0098

The read-path mismatch run keeps its mean minus 4 sigma above 0.83 ns at
every crossing, against the 0.1 ns goal.

The two mended benches also ran at tt (1.8 V, 25 C) and block_timer at the
ff corner of the macro rows (1.98 V, 70 C), where ``access_fast`` gives a
foot rise as well. Their figures are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt, 25 C, 1.8 V
     - ff, 70 C, 1.98 V
   * - block_column
     - read errors, read word line to sense output (ns)
     - 0, 0.284
     - not run
   * - block_timer
     - DRWL to DONE (ns), foot rise (mV)
     - 0.749, 45.6
     - 0.525, 69.7
   * - access_fast
     - foot rise (mV)
     - 47.0
     - 72.4

The access_fast figures are those of doc/accuracy.rst and doc/datasheet.rst,
not of a new run. The block's foot rise lies 1.4 mV and 2.7 mV below the
macro's, and every foot rise of the crossings is below the 100 mV of the foot
rows. block_timer's weak read stack crosses ahead of DONE by 0.45 ns or more
at every crossing (``replica_margin_ns``), and its M/N stays at least 1.74
times 1.3 I_mean/I_weak (``ratio_rule``).

3. Block bench stimuli
======================

The run at bf23027 gave three misses in block_column and block_timer, all
from stimuli fixed in time or set apart from the macro. Both benches were
changed as follows, and no circuit was changed.

* block_column gave no figure at ss, 0 C, 1.62 V. Its SAE rose a fixed
  0.6 ns after the read word line, and the extracted column's sense node
  crosses 0.44 ns after RWL there, which left the flop too little time, so Q
  never fell. SAE now rises 1.2 ns (times 7 in the low-voltage mode) after
  RWL, which is sized for that point and gives 0.76 ns from the sense node
  to SAE there. A later SAE leaves the read bitline more time to leak on a
  read of 1, which only makes that read harder. RWL and the foot are held
  until SAE has risen, and the precharge returns after RWL has fallen, as in
  the macro. The read-1 bitline droop (``rbl_drop_mv``) therefore no longer
  includes the precharge's turn-on, which gave 14.1 mV at ss, 0 C, 1.62 V
  with the old deck and gives 0.18 mV now.
* block_timer gave no figure at ss, 0 C, 1.62 V, because its fixed window
  for DONE's fall ended before the restore. GO is now set by the access
  clock and cleared by SAE through the sequencer's own flop cell
  (sky130_fd_sc_hd__dfrtp_1), so the restore follows the circuit. The run
  lasts 12 ns (times 7 in the low-voltage mode), and DONE falls at 8.3 ns at
  that point.
* block_timer gave a foot rise of 120.7 mV at ff, 70 C, 1.62 V. It drove
  DRWL, RWL and both feet from sources through resistors, and held its own
  M/N of 1.75 and 2.5. The bench now drives them through the decoder of
  circuits/decoder.spice (row 15, with its dummy row for DRWL and DRFOOT)
  and the timer of circuits/timer.spice with its M/N of 2.5 and 3.5. The
  foot rise is measured as in ``access_fast``, from the end of the foot's
  pull-down to RWL at 90 % on its way down.

The larger M/N of the low-voltage mode lengthens DRWL to DONE at ss, 0 C,
1.1 V from 5.00 ns in the old run to 6.44 ns.

Two simplifications remain in block_timer. GO is cleared by SAE at the
timer, not by SAE_RET at the far end of the SAE wire, so it falls a little
earlier than in the macro. The 16 read stacks on row 15 stand in for the
extracted columns, with the extracted wire added.

No run of the two benches misses at the crossings or at tt. The three points
that missed are now project rows of signoff/mimro.toml, run in CI:
``crossing_column_read`` (no read error at ss, 0 C, 1.62 V),
``crossing_timer_margin`` (weak stack at least 0.1 ns ahead of DONE at the
same point) and ``crossing_timer_foot`` (foot rise at most 100 mV at ff,
70 C, 1.62 V). They take about 15 CPU-seconds each.
