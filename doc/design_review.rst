.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ---------------------------------------------------------------------------

==================================
MIMRO design review findings
==================================

1. Plan review
==============

The plan was reviewed before design work by reading it against the specification.
Each finding below names its failing case, its severity, the fix taken into the
design and the bench or run that covers it. A bench named here is a deck in
``benches/`` run by ``signoff run signoff/mimro.toml``. Where the part that would
cover a finding is not built yet, the row names the open item in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Timer started at GO, before the decoder-matched wordline, so SAE sampled
       precharged bitlines (ss, 1.62 V, 70 C).
     - fatal
     - The dummy row driver, fed by WLEN with a full row's load, drives the
       replica's DRWL and DRFOOT.
     - ``access_fast`` (replica_margin_ns), ``pattern_fast``
   * - R2
     - k mean replica cells always cross before a mean minus 4 sigma cell.
     - fatal
     - M real-RBL loads discharged by N = 4 cells, M/N = 1.75 in fast mode and
       2.5 with LV = 1, against 1.3 times I_mean/I_weak.
     - ``access_fast`` with the weakened cell (project row ``replica_margin``,
       every corner); ``block_timer`` for both modes
   * - R3
     - Level latches still open while the bitlines were restored (ff, 1.98 V),
       so a read 0 became 1.
     - fatal
     - Output flops capture on SAE's rising edge and are cleared by RST_N.
     - ``access_fast`` (project row ``restore_hold``), ``pattern_fast`` at ff
   * - R4
     - A write either hung the sequencer or clocked floating bitlines into Q.
     - fatal
     - SAE = DONE and RD, made in the timer; in a write DONE and WR clear GO.
     - ``pattern_fast`` and ``pattern_lv`` check that Q holds its last read
       word through every write; the logic bench is still to come
   * - R5
     - RFOOT carries 16 read currents for word 0x0000; an RWL-sized driver lets
       it rise by hundreds of mV.
     - serious
     - RFOOT pull-down sized for 16 read currents, driven from the row NAND in
       parallel with RWL; the replica sits on DRFOOT.
     - ``access_fast`` reads 0x0000 (project row ``rfoot_rise_fast`` at ss);
       low-voltage mode still to come
   * - R6
     - Enable delay equal to the decoder's let the old row's deselect overlap
       the new enable (fs, 1.62 V, 0 C).
     - serious
     - WLEN rises after a predecoder copy plus one gate and falls one gate
       after GO.
     - ``pattern_fast`` and ``pattern_lv`` access complementary rows back to
       back and print deselected_wl_peak_mv (project rows at every corner)
   * - R7
     - Reset during a write decoded row 0 while the enable was still high.
     - serious
     - WLEN falls one gate after GO, before a registered-address change
       reaches a row NAND.
     - Reset bench still to come (``reset_during_write`` in the pending list)
   * - R8
     - The write pulse follows the lvt read stack while the write is a
       regular-threshold NMOS against a PMOS (LV, sf, 1.1 V, 0 C).
     - serious
     - Each mode's replica setting must give a pulse of at least 3 times the
       flip time of a cell at the write-margin limit.
     - Write-pulse bench still to come (``write_pulse`` in the pending list)
   * - R9
     - Grounded replica feet put 1.3 V across lvt access devices in standby.
     - minor
     - Replica cells sit on DRFOOT, held at VDD.
     - ``standby`` prints the timer's share (i_timer_na)
   * - R10
     - Kit-cell stages of the access budget were 2.4 times low.
     - serious
     - CLK to GO budgeted at 1.3 ns; SAE made in the timer at transistor level.
     - ``access_fast`` (read_access_fast at ss, 1.62 V, 70 C); the flow's
       report is still to come
   * - R11
     - Sequencer supply current was 2.4 times low.
     - serious
     - Registers clock-gated by access kind, budget 40 uA.
     - ``supply`` prints each block's share through 0 V sources
   * - R12
     - 22 whole-macro pattern runs of 6 to 18 minutes exceed the CI aim.
     - serious
     - 5 minutes a pattern run on one core, a maximum step in the LV deck, one
       DC sweep a mismatch sample.
     - Run times recorded in the README
   * - R13
     - GO cleared the precharge directly while RWL was still high, so the
       precharge fought discharging cells.
     - serious
     - PCH_N stays high until GO is clear and DRWL has fallen.
     - ``access_fast`` (project row ``precharge_after_wordline``, every corner)

2. Second reading of the plan
=============================

Four further cases were found by reading the plan and the specification. The
table gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - WLEN can reach the row drivers before the new address when the go flop
       is clocked ahead of the clock-gated address registers, so a write hits
       the previous row.
     - serious
     - The go flop is clocked by the same gated clock as the address and flag
       registers (``rtl/mimro_seq.sv``). The flags gate the wordline enable
       in two gates ahead of the rows, so RD and WR each load two gate
       inputs and settle well before WLEN rises.
     - ``pattern_fast`` and ``pattern_lv`` at every corner on the synthesized
       netlist print wrong_kind_wl_peak_mv, the highest WWL of the selected
       row in a read and RWL in a write (project rows), and
       deselected_wl_peak_mv; a gating check with routed delays awaits the
       flow (``flow`` in the pending list)
   * - C2
     - No bench checks that the write pulse is long enough for a cell at the
       write-margin limit.
     - serious
     - As R8.
     - ``write_pulse`` in the pending list
   * - C3
     - Standby current depends on the last word written; a bench that fills
       the array with one word under-reports it.
     - serious
     - The standby bench starts with 15 rows holding the complement of the
       word written last, in both polarities, and reports the larger current.
     - ``standby`` (i_standby_low_ua, i_standby_high_ua)
   * - C4
     - Input hold time is undefined and the internal clock delay makes it
       positive.
     - serious
     - Setup and hold for every input are to be specified in both modes and
       used by the flow and the pattern benches.
     - ``input_timing`` in the pending list; the pattern benches change inputs
       at the falling clock edge
