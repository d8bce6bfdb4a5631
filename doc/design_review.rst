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
     - The dummy row, fed by WLEN, drives the replica's DRWL and DRFOOT. It
       is a quarter-scale copy of a read row's stages on a quarter of a
       row's loads, so DRWL keeps a row's edges (doc/failures.rst 8.16 and
       8.17).
     - ``access_fast`` (replica_margin_ns), ``pattern_fast``
   * - R2
     - k mean replica cells always cross before a mean minus 4 sigma cell.
     - fatal
     - M real-RBL loads discharged by N = 4 cells, M/N = 2.5 in fast mode and
       3.5 with LV = 1 (first 1.75 and 2.5, raised in doc/failures.rst 8.1), against
       1.3 times I_mean/I_weak.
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
     - ``reset_during_write`` at ff, 1.98 V, 0 C (CI row) and
       ``make reset-sweep`` (doc/reset_sweep.rst)
   * - R8
     - The write pulse follows the lvt read stack while the write is a
       regular-threshold NMOS against a PMOS (LV, sf, 1.1 V, 0 C).
     - serious
     - Each mode's pulse must be at least 3 times the flip time of a cell at
       the write-margin limit. The replica alone gave 1.78 at ff, 1.1 V,
       0 C, so the write now ends on DONE_W, which rises two slow inverters
       after DONE (``write_delay``) and falls with it.
     - ``write_pulse_fast`` and ``write_pulse_lv`` at every corner, 0 and
       70 C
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
       deselected_wl_peak_mv; ``flow`` checks with routed delays at the
       slow and fast Liberty corners that RD and WR settle before GO plus
       the decoder's shortest GO-to-WLEN delay, and A_Q before the same
       edge (or the P-line edge that its PA lines meet) less the slowest
       predecoder line (wlen_settle row, 0.051 ns at the slow corner,
       doc/flow.rst 3.2); ``make settle-lv`` simulates the same margins at
       1.1 V (0.307 ns or more, doc/flow.rst 3.3)
   * - C2
     - No bench checks that the write pulse is long enough for a cell at the
       write-margin limit.
     - serious
     - As R8.
     - ``write_pulse_fast`` and ``write_pulse_lv``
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
     - ``pattern_fast`` and ``pattern_lv`` present every input only within
       its setup and hold limits at every corner (doc/input_timing.rst 4);
       ``flow`` checks the fast-mode limits on the routed sequencer

3. Review of the first circuit
==============================

The first circuit was reviewed by reading its netlists, benches and sign-off
report, by a whole CI run on a clean clone, and by reruns of ``pattern_fast``
and ``access_fast`` with other simulator options. The table gives each
finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The read margin was taken at the sense inverter, but the output flop's
       master node lags SN by 60 to 90 ps (``pattern_fast`` at tt, read of
       row 2 after row 14), so SAE could close the master before it had
       switched.
     - serious
     - The margin is taken at the flop's master latch: SAE at the column
       minus the master NOR's output crossing VDD/2, at least 0.1 ns and
       10 % of RWL to DONE. The replica was retuned to M/N = 2.5 (3.5 with
       LV = 1) for the drawn column.
     - ``access_fast`` and ``access_lv`` (flop_margin rows, every
       corner), both pattern benches (smallest flop margin over every
       read), ``readpath_mc`` (mismatch mean and sigma at ss and ff)
   * - R15
     - ``access_fast`` at tt read the replica margin and the foot rise
       optimistic at the CI tolerance (0.345 against 0.320 ns, 89 against
       143 mV at reltol 1e-4); ``pattern_fast`` failed at reltol 2e-3.
     - serious
     - No option is changed without an accuracy record. The access decks
       resolve their read window with fine steps; ``make accuracy`` compares
       them and ``pattern_fast`` against reltol 1e-4. After R14's repair
       ``pattern_fast`` passes at reltol 2e-3 at tt but reads 7 wrong bits
       at ff, 1.98 V, 70 C, where reltol 1e-4 reads none and a 0.198 ns
       flop margin against 0.167 ns at the CI setting, so reltol stays
       1e-3. The pattern decks with inputs at their limits read the same
       bits as reltol 1e-4 at ss, 1.62 V, 0 C and at sf, 1.1 V, 0 C, every
       figure on the pessimistic side.
     - ``make accuracy`` and hand runs (doc/accuracy.rst 3 and 4)
   * - R16
     - Supply current 145.2 uA against 150 uA, decoder 65.8 uA of it.
     - serious
     - The enable and the access kind are folded into the high-order
       predecoder, so an access switches one line past four rows (section
       4). This gave 117.7 uA on the schematic column, but the drawn column
       brought the macro to 168.5 uA. The dummy row at quarter scale and the
       replica stopped by DONE then gave 147.8 uA at tt, decoder 35.9 uA
       (doc/failures.rst 8.16), within 150 uA but above the 120 uA aim.
     - ``supply`` with its block shares
   * - R17
     - The read-foot row ran at ss only; ff, 1.98 V gave 99.3 mV.
     - minor
     - The foot rows run at every corner in both modes, and the foot device
       is widened for the IR drop that sets the rise at ff (D2 in
       section 4).
     - ``rfoot_rise_fast`` and ``rfoot_rise_lv`` at every corner
   * - R18
     - CI took 231 CPU-minutes before the new benches; on 2 cores it would
       pass the 120-minute limit, and 8 whole-macro runs hold 22 GB.
     - serious
     - New benches stay within 2 CPU-minutes a corner point, the read-path
       mismatch run within 20 CPU-minutes, and CI's user and system time is
       recorded in the README.
     - clean-clone run time in the README; the pattern runs on the
       extracted column alone take over 300 CPU-minutes, so the budget is
       not met (the clean-clone run at f918b58 took 479.4 user and 6.0
       system CPU-minutes; ``runtime`` in the pending list, doc/failures.rst
       8.12, 8.13, 8.15 and 8.26)
   * - R19
     - ``rbl_margin`` swept the whole macro in DC to find one spare
       inverter's trip point (12 minutes).
     - minor
     - The trip point comes from one operating point of a spare sense
       inverter with its input tied to its output.
     - ``rbl_margin`` (trip_mv)
   * - R20
     - Replica loads kept the 6 fF wire estimate while the drawn read
       bitline carries 12.0 fF of extracted wire.
     - serious
     - Each replica load's wire equals the extracted read bitline's wire;
       the flop margins are met again on the extracted column.
     - ``access_fast`` and ``access_lv`` flop margins on the extracted column

4. Review of the decoder rework
===============================

The rework of the row decoder (enable and access kind folded into the
high-order predecoder lines) was reviewed before it was built, by working
cases through block benches of the first circuit's cells and the kit's
standard cells. Its three findings are below, each with the fix taken into the
build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Reset during a write of word 1: at tt, A_Q0 falls 176 ps after RST_N
       and PA0 rises at 390 ps, while WLEN falls only at 421 ps. Row 0 is
       saved only by WR's own reset, by 4.5 to 13 ps at 1.62 V and not at
       all at 1.1 V (-265 ps at sf, 0 C). A heavier WR load raised WWL0 to
       1.13 V in an emulation.
     - serious
     - RST_N enters the WLEN output gate, so WLEN falls one gate after
       RST_N, ahead of any decoded address change.
     - ``block_decoder`` (reset race), ``reset_during_write`` at ff,
       1.98 V, 0 C, ``make reset-sweep``
   * - D2
     - At ff, 1.98 V, 70 C the foot settles at 102.7 mV with 16 read
       currents and the foot fully on, an IR drop. The 143 mV at reltol 1e-4
       came from a measurement window opened while the foot was still
       falling.
     - serious
     - Foot NMOS widened to about 30 um in every row and the dummy row, FG
       driver scaled with it; the foot window starts at the foot's first
       minimum.
     - ``block_decoder`` (foot rise), foot rows of ``access_fast`` and
       ``access_lv``
   * - D3
     - The plan booked the WLEN delay chain at 60 fF an access; it measures
       154 fF plus 44 fF of WLEN line, so the plan projected to 46 to 48 uA.
     - serious
     - The predecoder copy in the WLEN delay is scaled to a quarter, with
       the same delay ratio.
     - ``supply`` (decoder share), ``block_decoder`` (current of each part)

Found sound by the same review: the other kind's line stays low in every
access, back-to-back rows cannot overlap, address changes while WLEN is low
select nothing, the dummy row keeps a read row's stages and one more input,
WLEN to RWL fits its 0.45 ns line at ss, 1.62 V, 70 C, and standby leakage of
the new gates stays under 10 nA. Extracted wiring, mismatch and the write
pulse were not part of that review.

5. Review of the drawn column
=============================

The macro with its drawn column was reviewed by reading its netlists, cells,
benches, sequencer, flow records, model, datasheet and sign-off
configurations, by a whole CI run on a clean clone at commit a57ff17, and by
reruns of whole-macro decks with the routed sequencer in place of the
synthesized one. The table gives each finding with its fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The clean-clone CI at commit 8fd50e1 took 421.9 user CPU-minutes
       and 64.8 minutes on 8 cores. The 22 pattern runs took about 345,
       a third more in fast mode because every input edge at its setup or
       hold limit is a breakpoint. On a 2-core machine the run would take
       about 3.5 hours against CI's 120-minute limit.
     - serious
     - The pattern decks change every input once a cycle at the falling
       clock edge. The input windows are covered by a short bench that
       puts every input's rising and falling change at its setup and at
       its hold limit around a write and a read. The ceiling is 420
       CPU-minutes. The 30-minute aim and the 2-core machine are out of
       reach with 22 locked whole-macro runs and are recorded as such.
     - clean-clone run at commit f918b58: 479.4 user CPU-minutes and 87.9
       minutes with six jobs, over the 420 CPU-minute ceiling; not met,
       ``runtime`` in ``signoff/pending`` (README, Run time; doc/failures.rst
       8.26)
   * - R22
     - The pin limits gave holds of 1.15 ns (WEN, A), 1.2 ns (D) and a
       1.9 ns RST_N removal in fast mode and up to 4.5 ns at 1.1 V, while
       a kit flop on the same clock changes its output 0.2 to 0.3 ns after
       the edge at the fast corner.
     - serious
     - Kit delay cells in the RTL on the register branches only, kept
       through the flow by dont_touch: clkdlybuf4s50_1 on A[3:0] and WEN,
       two in series on RST_N with an and2_1 that asserts reset at once,
       and clkdlybuf4s50_2 on D[15:0] (doc/failures.rst 10.10, 10.11). The
       SDC gives every input a minimum input delay of 0 ns. Every hold and
       RST_N's removal is 0 ns in both modes.
     - ``flow`` bench (hold slack 0.09 ns slow, 0.04 ns fast);
       ``input_window_fast`` and ``input_window_lv`` at every corner;
       ``input_timing`` at ss and ff, 1.1 V, 0 and 70 C (doc/input_timing.rst
       3.1)
   * - R23
     - Every whole-macro deck and the model's path deck simulated the
       synthesized sequencer. The routed one, with nine clkbuf_16 cells,
       gave 189.1 uA in the supply deck at tt, 1.8 V, and the low-voltage
       pattern at ss, 1.1 V, 0 C selected wrong rows from the 50th access
       on, because the clock reached the registers 1.88 ns later.
     - fatal
     - ``build/seq/mimro_seq.spice`` is the routed netlist, with each
       routed net's capacitance from the flow's SPEF, written by ``make
       all`` before ``signoff run``; tap, fill and decap cells are left out
       (doc/flow.rst 5). The clock tree is three clkbuf_4 cells on the write
       clock only.
     - Every whole-macro row and the model rows of the clean-clone run at
       commit cc78e7a, except the supply row (open in ``signoff/pending``)
       and the low-voltage read at sf, 0 C, met on a hand rerun with a
       2 ns largest step (doc/failures.rst 8.24);
       ``pattern_lv`` at ss, 1.1 V, 0 C on the routed netlist: 0 bits
   * - R24
     - The supply bench gave 147.8 uA against 150 uA, with a column of
       10.8 um whose bit cell was drawn at that width, about twice what its
       eight devices need, so every row line and the SAE line were twice as
       long as needed.
     - serious
     - Bit cell and column redrawn at 5.4 um: bit cell 5.4 by 4.3 um
       (23.2 um2, was 10.8 by 4.3 um, 46.4 um2), column 5.44 by 107.2 um
       (583 um2, was 10.8 by 98.7 um, 1066 um2), with the sense flop in
       three rows along the column; replica loads, dummy-row and SAE wires
       from the new extraction. The supply current was not brought down:
       168.2 uA at tt, 1.8 V (doc/failures.rst 8.21).
     - ``column`` checks of ``signoff/column.toml`` (area); supply row
       open in ``signoff/pending``
   * - R25
     - ``column_read`` drove the drawn column through driver cells with no
       layout, so signoff judged ``column_rbl_margin`` on the schematic.
     - minor
     - Row, PCH_N and SAE drivers drawn as cells of their own in
       ``layout/drivers.tcl``, each with its layout key in both
       configurations, so ``column_read`` and every whole-macro bench
       simulate them extracted.
     - ``signoff/column.toml``: zero DRC errors and an LVS match for
       the column and the three drivers, ``column_rbl_margin`` on drawn
       cells; planted open select track in the row driver caught by LVS
   * - R26
     - The stretch point at ss, 1.0 V, 0 C gave no figure, because with
       the inputs held only within the 1.1 V limits no access registered.
     - minor
     - The pattern decks change inputs at the falling edge, and the delay
       cells of R22 track the clock path as the supply falls.
     - stretch row ``pattern_lv_1v0`` in the clean-clone run at commit
       cc78e7a: 0 bits at ss, 1.0 V, 0 C

6. Review of the input timing plan
==================================

The plan for delay cells on the sequencer's inputs and a clock tree of small
buffers was reviewed before it was built, together with the plan of the
march-test mode that will share the input path. The findings that bear on
the input timing and the routed sequencer are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - On the routed netlist at tt, 1.8 V, 50 MHz the clkbuf_16 stages
       (about 0.17 pJ a cycle each), a delay cell per input, a march
       multiplexer and comparator gates on Q would bring the supply to
       about 182 uA against 150 uA.
     - fatal
     - Clock tree of clkbuf_4 and smaller cells on the write clock alone
       (three cells built); the sequencer draws 37.3 uA, inside its 40 uA
       line. The supply row is still missed on the routed netlist
       (168.2 uA, doc/failures.rst 8.21). The march multiplexer and
       comparator are not built yet.
     - ``supply`` at tt, 1.8 V with its block shares; open in
       ``signoff/pending``
   * - R28
     - A minimum input delay of 0 ns alone leaves the slow-corner hold slack
       at -1.12 ns (A), -1.15 ns (D) and -1.83 ns (RST_N removal), and the
       flow's repair inserts nothing with unbuffered ports.
     - serious
     - The RTL's delay cells give the input paths their hold, and the
       flow is asked for no hold margin above 0 (HOLD_SLACK_MARGIN 0), so
       its repair inserts nothing on the port nets.
     - ``flow`` bench: every setup and hold slack 0 or more at both
       corners with the 5 % derate
   * - R29
     - The march engine, its multiplexer and the routed netlist would add
       about 1,850 devices to every whole-macro run, about 45 % more time.
     - serious
     - Decks with TM tied low will leave out the engine's registers and
       pattern logic, whose clock is gated off. The march-test mode is not
       built yet.
     - open, ``march_test`` in ``signoff/pending``
   * - R30
     - The model's clock-to-GO came from the synthesized netlist while the
       transistors would move to the routed one, raising the model error to
       about 15 % at fs, 0 C.
     - serious
     - The model's path deck includes the routed netlist, and the
       model bench's cell list holds the routed netlist's kit cells.
     - ``model`` bench at every corner in the clean-clone run at commit
       cc78e7a: errors 4.44 % (fs, fast mode) and 4.68 % (ff, low-voltage
       mode) at most; 5.18 % in low-voltage mode on a hand rerun at commit
       7c568f6 with the 2 ns step of the access deck
   * - R31
     - A minimum input delay of 0 ns on Q at the march comparator would
       make the repair add about 1.1 ns of hold buffers on 16 Q nets.
     - minor
     - Q's minimum input delay at the comparator is the fastest access at
       the fast corner. The march-test mode is not built yet.
     - open, ``march_test`` in ``signoff/pending``
