.. ---------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
MIMRO design failure notes
==========================

Each note records a failure met while designing, its cause and the fix. The
figures are from schematic runs of the named bench.

1. Bit cell and column
======================

1.1 Write margin too small at fs, 0 C
    With a 0.42/0.15 pull-up and a 0.42 um access device, the write margin by
    wordline sweep at 1.1 V, fs, 0 C was 122 mV in a plain run, at the budget
    before any mismatch. The cause was a pull-up nearly as strong as the access
    device at low overdrive. A 1.0 um long pull-up and a 0.64 um access device
    raised it to 344 mV (``write_margin``).

1.2 Hold SNM spread too wide
    With 0.42/0.15 pull-downs the hold SNM sigma at sf, 0 C was 32.8 mV, which
    left mean minus 4 sigma at 167 mV. The small gate area set the threshold
    mismatch. 0.6/0.3 pull-downs cut sigma to 10.6 mV (``hold_snm``, 30
    samples).

1.3 SNM script failed on a real sample
    The first SNM measurement expected exactly three crossings of the two
    curves. In one fs, 0 C sample a stable crossing fell just outside the range
    that both curves share, because the curves are pinned at the rails, and the
    script stopped. Each lobe is now the largest gap of each sign between the
    curves in rotated coordinates.

1.4 Error count printed empty
    In ngspice's control language a ``<`` inside ``let`` is taken as output
    redirection, so the column bench printed no error count. The comparisons
    are written with ``lt`` and ``gt``.

2. Replica timer
================

2.1 LV switch too narrow
    With the transmission gate at 1.0/2.0 um, the extra LV loads lagged RRBL at
    1.1 V, so adding loads barely delayed DONE (M = 8 to 10 moved DRWL to DONE
    from 2.15 to 2.32 ns at ss, 1.1 V, 0 C). Widening it to 2.0/4.0 um gave
    2.53 ns (``block_timer``).

2.2 Replica ratio too thin
    M/N of 1.5 in fast mode and 2.0 in low-voltage mode met the rule
    M/N >= 1.3 I_mean/I_weak by only 5 % at ss, 1.62 V and 14 % at ss, 1.1 V,
    0 C. They were raised to 1.75 and 2.5, which clear it by at least 22 % and
    36 % over the corners (``block_timer``).

2.3 SAE gate too slow
    With 1.5 um series NMOS in the SAE gate, DONE to SAE was 0.203 ns at ss,
    1.62 V, 70 C. Widening them to 2.5 um cut it to 0.179 ns against the
    0.3 ns budget.

2.4 Empty measurement window
    The foot-rise window of the timer bench ran from DRWL to the weak cell's
    switching and was empty at ff, 1.1 V, 70 C, so the run gave no value. The
    window now runs from the end of the foot edge to DONE.

3. Row decoder
==============

3.1 Read foot lagged RWL at 1.1 V
    At ss, 1.1 V, 70 C the first foot-gate NOR, with 4 um series PMOS, left
    RFOOT about 300 ps behind RWL, so a read started against a foot still near
    VDD (479 mV taken at RWL's 90 % point). The series PMOS went to 8 um, which
    cuts the lag to about 70 ps (``block_decoder``).

3.2 Read foot too weak at tt
    A 20 um foot NMOS let RFOOT rise 89 mV at tt, 1.8 V under 16 read currents
    with the bitlines held at VDD. It is now 24 um (six fingers), giving 76.6 mV
    at tt and 54 mV at ss, 1.62 V against the 100 mV budget.

3.3 WLEN fell no sooner than a reset selects row 0
    GO fall to WLEN fall was 156 ps while an address cleared by reset raised
    PA0 and PB0 in 168 ps at tt, so a reset during a write could briefly select
    row 0. The GO input PMOS of the WLEN gate went to 6 um and the WLEN driver
    NMOS to 10 um. The fall is now 107 ps, 61 ps ahead of the decoded row 0 at
    tt and 85 ps at ss, 1.62 V, 70 C.

4. Whole macro
==============

4.1 Standby current over its limit
    The first whole-macro standby run at ff, 70 C, 1.3 V drew 1.67 uA against
    the 1.5 uA limit: 968 nA in the decoder, 578 nA in the columns, 67 nA in the
    timer and 54 nA in the sequencer (``standby``, schematic). An off
    pfet_01v8 of 0.15 um length leaks 8 nA/um there, and every NOR, NAND and
    inverter with a low output leaves one such device across the supply (after
    a write, the WWL NOR of every row has only one off PMOS). Every logic PMOS
    of the own cells was made 0.18 um long and 1.25 times wider, which cuts its
    leakage thirtyfold for about the same drive at ff. The bit cell's pull-ups
    were already 1.0 um long.

4.2 Measurements lost in control mode
    Netlist ``.meas`` results were printed but were not vectors that the
    ``.control`` section could use after ``run``, so the first pattern run
    counted no errors. Every measurement that a figure rests on is made with
    ``meas`` inside the ``.control`` section.

4.3 Trip point lost between analyses
    The read-bitline bench found its trip point in a DC sweep and then ran a
    transient, but a vector belongs to its analysis, so the trip point and the
    half-supply level were gone in the transient. The trip point is carried
    over as a control variable, and the half-supply level is taken again in
    each analysis.

4.4 First read after writes failed at sf, 0 C, 1.1 V
    ``pattern_lv`` read 8 wrong bits at sf, 0 C, 1.1 V, all in the first read
    after the 16 writes, all cells that should discharge their bitlines. Each
    row gated RWL and its foot with a local inverter of the RD flag, and that
    0.42 um inverter drove 14 um of PMOS gate. RD itself, a kit flop driving
    17 such inverters and their wire, rose 9.4 ns after the clock edge, so RWL
    of the read row rose 1.7 ns after the dummy row's DRWL, whose flag was
    tied high. DONE then fired before the read cells had discharged their
    bitlines. The flags now gate the wordline enable once, in two gates
    (WLR = WLEN and RD, WLW = WLEN and WR), and each row has a read NAND3 and a
    write NAND3. The dummy row takes a third such gate with its flag tied high
    and carries one more row input than WLR, so DRWL can only follow RWL. The
    flags now load two gate inputs each.

4.5 Operating point far from any real state at ff, 0 C
    The pattern benches started from an operating point with every cell node
    set to 0. At ff, 0 C gmin stepping failed, and the fallback found a state
    drawing 0.97 A in which an unselected wordline stood at 628 mV at the
    start of the run, which the deselected-wordline row counted. The benches
    now ramp the supply and every input from 0 V over ten edge times, so the
    operating point is the unpowered circuit, and the wordline peaks are taken
    only after reset has been released.

4.6 Supply current over its limit
    The first whole-macro supply run at tt, 1.8 V drew 138 uA with reads and
    writes alternating at 50 MHz, within the 150 uA limit. After the logic
    PMOS were lengthened and widened (4.1) it drew 151.6 uA, and after the
    flag-gated enables (4.4) 151.9 uA, of which the decoder drew 72 uA, the
    columns 37 uA, the sequencer 24 uA and the timer 19 uA (``supply``,
    schematic). Most of the decoder's switched load per access is gate
    capacitance of the row NAND3 inputs, on the three gated enable lines (16
    or 17 inputs each) and on the predecoder lines (8 inputs each). The NAND3
    stacks went from 3 um to 2.5 um and their PMOS, which only set the
    deselect edge, from 1.88 um to 1.05 um, with the enable and predecoder
    copies in the dummy row and the WLEN delay scaled to match. The decoder
    then drew 65.8 uA and the macro 145.2 uA.

5. Drawn column
===============

The notes below come from drawing ``layout/column.tcl`` and from runs on its
extraction (``signoff extract signoff/column.toml column``), unless a note
names the schematic.

5.1 Kit cell written in place of the write driver
    The first script loaded ``write_driver`` and Magic found a cell of that
    name in the kit's SRAM macro library on its search path. The GDS then held
    the kit's cell instead of the drawn one. The script now keeps its search
    path to ``build/layout``.

5.2 Earlier views painted over
    After a change of the sense flop's device order, Magic DRC reported about
    800 errors in the flop. ``load`` had read the previous run's ``sense.mag``
    and the new devices were painted over the old ones. The script deletes its
    cells' views before it draws them.

5.3 Diffusion step between pull-down and access device
    The shared diffusion of a 0.64 um access device and a 0.6 um pull-down
    needs its step at least 0.25 um past the access gate (poly.7) and 0.075 um
    before the pull-down gate (poly.4). With 0.31 um between the two gates no
    step fits. The access devices moved out by 0.02 um, to 0.33 um.

5.4 Poly contacts too close to P diffusion
    Poly contacts within 0.235 um of P diffusion or a P tap fail licon.9 with
    psdm.5a. The write wordline contacts moved up from the substrate tap, and
    the gate contacts of the periphery PMOS moved 0.025 um further from their
    diffusion.

5.5 Ports shorted through facing stubs
    The first two-stack sense flop placed n and p devices at the same heights.
    An n device's stub running right and a p device's stub running left met
    where their tracks crossed over, and LVS found SAE shorted to VDD. Each
    stage now places its n devices and then its p devices above them, so no
    two stubs of the stacks share a height.

5.6 Read bitline and flop wiring too heavy for the read timing
    In the first drawing the read bitline ran through the whole sense flop
    and the flop's inner nets ran on tracks over its full height. The
    extraction gave 20.8 fF of wiring on RBL and 15 to 24 fF on each inner
    node of the flop (17 fF on SN, 21 fF on the master node M1), against 6 fF
    estimated for RBL in the schematic. ``access_fast`` at tt on that
    extraction read every bit of its second access wrong, with SN of the far
    column crossing half supply only 31 ps before SAE (replica margin 0.031
    ns). The precharge and the flop's input inverter now sit next to the
    array and RBL stops at the inverter. The flop is one stack, stage by
    stage with a well for each stage's PMOS, its tracks span only their
    stages, and neighbouring tracks belong to different stages or one of them
    is static during a read. RBL then carries 12.0 fF of wiring, SN 5.8 fF,
    M1 4.4 fF, M2 7.9 fF and S1 7.4 fF.

5.7 Reads still fail on the extracted column
    With the wiring of 5.6, ``access_fast`` at tt (``signoff sim
    signoff/mimro.toml access_fast --corner tt``, extracted column) still
    reads the second access wrong in all 16 bits, although the replica margin
    is now 0.146 ns. The first read takes 2.93 ns, against 2.22 ns on the
    schematic column without wire estimates. A column-alone transient at tt,
    1.8 V (extracted and schematic column side by side, SAE moved in steps)
    showed that the drawn flop needs SAE between 0.19 and 0.34 ns after SN
    crosses half supply, while the schematic flop captured with 0.27 ns. The
    flop's inner nodes carry several fF of track wiring next to a few fF of
    gate load, which lengthens its setup and its clock-to-Q. The timer's
    replica also copies 6 fF of RBL wire, not the 12.0 fF drawn. The fix is
    open: a compact drawing of the flop with local wiring, or a replica that
    allows for the drawn flop's setup, and replica loads that copy the drawn
    RBL.

5.8 Sense flop redrawn as a standard-cell row
    The flop of 5.6 is redrawn in the manner of a standard cell. Master,
    slave and output inverter share one row, with the n devices below and
    the p devices above on a 0.7 um gate grid and drains shared along each
    strip. The drains of a node are joined across the gap between the strips
    in li, M2 and S2 run in li and M1 and S1 in metal1 within that gap, and
    no inner net leaves its stage. SAE and SAEB reach the transmission gates
    on metal1 lines below the n strip and above the p strip, and the SAE and
    RST inverters sit in a second row above the flop. Where a strip changes
    width, the step lies 0.09 um from the contact toward the narrow gate, so
    that poly.7 and poly.4 both hold (see 5.3). The input gate lies 4.2 um
    left of the read bitline, which reaches it on metal1. The read bitline
    is drawn 0.14 um wide in the array, with metal2 pads at its vias.

    The table below gives the wiring on each net of the flop, summed over
    every capacitor of the net in the extraction (``signoff extract
    signoff/column.toml column``), for the drawing of 5.6 and for this one.

    ======== =============== ===============
    Net      5.6 drawing     5.8 drawing
    ======== =============== ===============
    SN       5.75 fF         0.26 fF
    M1       4.42 fF         1.00 fF
    M2       7.95 fF         0.97 fF
    MF       5.59 fF         0.30 fF
    S1       7.39 fF         1.09 fF
    S2       5.43 fF         1.19 fF
    SF       4.92 fF         0.30 fF
    SAEB     10.96 fF        5.93 fF
    RBL      12.03 fF        11.73 fF
    SAE      12.52 fF        5.40 fF
    ======== =============== ===============

    The drawing passes Magic DRC (full rules) and the KLayout deck with no
    violation and matches the schematic in LVS (161 devices, 55 ports), by
    ``signoff run signoff/column.toml``.

5.9 Reads fail on the SAE edge
    ``access_fast`` at tt on the extraction of 5.8 still reads the second
    access wrong in all 16 bits. The first read takes 2.46 ns (2.93 ns in
    5.7) and the replica margin is 0.106 ns, 0.094 ns at 70 C and 1.62 V.
    At ff, 1.98 V, 70 C (``--corner ff``) the bench reads both accesses
    right, with an access time of 1.87 ns and a replica margin of 0.117 ns,
    while its variant at 1.62 V fails as at tt.
    A copy of the tt deck with probes on the far column's flop, run before
    the read bitline was narrowed (replica margin 0.095 ns), showed the
    cause. SAE at the far column rises slowly, from 81.70 ns to half supply
    at 82.04 ns and to 1.3 V only at 82.30 ns, while SN crosses half supply
    at 81.94 ns. The master's PMOS pass device (gate SAE) is nearly off by
    then, M1 climbs through the NMOS pass device alone and reaches half
    supply just as the feedback NMOS (gate SAE) turns on, and MF, still low,
    pulls M1 back.

    A column-alone transient on the extraction (tt, 1.8 V, 25 C, a read of 1
    and then a read of 0 from row 0) measured the setup from SN at half
    supply to SAE at half supply, with SAE moved in steps of 10 to 50 ps. The
    deck is not kept in the project, and the 50 ps rows ran before the read
    bitline was narrowed. The table below gives the shortest
    setup that captured and the longest that failed.

    ============================== ============== ==============
    SAE edge                       5.6 drawing    5.8 drawing
    ============================== ============== ==============
    50 ps ramp                     0.25 / 0.20 ns 0.10 / 0.08 ns
    far-column SAE of access_fast  0.30 / 0.20 ns 0.16 / 0.15 ns
    ============================== ============== ==============

    The redrawn flop thus needs about 0.16 ns behind the timer's SAE edge,
    against 0.106 ns given. The weak far cell's slower SN edge may need
    more, which was not measured. The fix lies in the timer, which is not drawn: a sharper SAE edge
    at the columns, or a replica that copies the drawn RBL (11.7 fF of wire
    against its 6 fF estimate) and the flop's setup.

5.10 Replica wire fault left behind by the new extraction
    After the column was redrawn at 5.4 um, the extracted read bitline
    carried 11.52 fF a load and the timer's replica wire became 115.2 fF,
    so ``tests/faults/replica_wire_pf.patch``, written against the 117 fF
    line, no longer applied to ``circuits/timer.spice`` and the planted
    fault could not run. The patch now types the 115.2 fF wire as 1.152p,
    ten times its value, as before.

6. Timing benches
=================

6.1 Trip servo cut every time step
    The flop margin needs the master NOR's trip, which a spare sense cell
    gives when a VCVS servo (gain 100) holds its RBL where M2 sits at VDD/2.
    Left closed in the transient, the servo loop was stiff and access_fast at
    tt took over 6 CPU-minutes instead of about 1. The trip is now read from
    one operating point, and the servo gain is set to 0 before the transient.
    The same servo now finds the sense trip of rbl_margin in one operating
    point: 560.480 mV at ff, 1.1 V, 70 C against 560.497 mV from the former
    220-point DC sweep, with the run cut from 807 to 204 CPU-seconds.

6.2 Write-margin sweep inside a large circuit
    The write-pulse bench first swept the two write_margin.sp cells in DC
    beside the sequencer, decoder, timer and column. Every sweep point fell
    back to gmin stepping (about 65 to 200 iterations a point, 1 to 1.6 s),
    even with every cell given a nodeset, so 2000 points would have taken most
    of an hour. The calibration now loads write_margin.sp as a second circuit
    under the run's own header (``source``), sweeps it alone in a fraction of
    a second, and returns to the bench circuit with ``setcirc``.

6.3 Calibration header cut at the wrong line
    The calibration deck is the run deck up to its ``.include cells.spice``
    line. A plain match on ``cells.spice`` stopped at the kit's
    ``specialized_cells.spice`` include, so the bit cell was missing. The match
    is now anchored to the start of the include line.

6.4 Read-foot peak depends on the time points
    With word 0x0000 at tt, the RFOOT peak read 79 to 170 mV at the CI setting
    as the breakpoint spacing of the read window went from 50 ps to 5 ps, and
    134 to 143 mV at reltol 1e-4 (``access_fast``, doc/accuracy.rst). The peak
    is the surge of 16 read currents while the foot is still falling, so it
    also moves with the crossing of 10 % of VDD that opens the measure window.
    Not fixed: the resolved peak misses the 100 mV limit and the foot drive is
    part of the decoder rework.

6.5 Write pulse too short for a cell at the write-margin limit
    In low-voltage mode at sf, 1.1 V, 0 C, a cell whose access gates were
    shifted by 486 mV (write margin 80 mV at 1.1 V, calibrated from 566 mV)
    flipped 6.10 ns after WWL rose, while WWL stayed high 9.94 ns, a ratio of
    1.55 against 3 (``write_pulse_lv``). The pulse is the dummy row, the
    replica with its ten low-voltage loads and the clear path, and the
    replica's lvt stacks speed up relative to the write at low voltage, as R8
    expected. Open.

6.6 Standby window not settled and holding the next write's inputs
    The standby bench averaged 2.0 to 3.0 us after the first write, 1.6 us
    into the idle time, and its window reached into the half cycle in which
    the inputs of the next write change. Split into halves, that window read
    157 and 192 nA, and the second half held the input edges. After 6.4 us the
    current is 64 nA in both halves and in both polarities. The idle time went
    from 8 to 30 cycles and one idle cycle now follows the window, and the
    standby figure at ff, 1.3 V, 70 C went from 0.151 to 0.065 uA with the two
    halves 0.07 % apart. The run takes 379 CPU-seconds against 342 before,
    because the 17 writes at 200 ns cost more than the idle cycles, so the
    standby transient could not be shortened.

7. Decoder rework
=================

The decoder now folds the wordline enable and the access flag into the
high-order predecoder. PA0 to PA3 stay static decoded lines. Eight P-line
gates make PBR_k = PB_k and WLEN and RD and PBW_k = PB_k and WLEN and WR, each
a NAND3 and an inverter, so an access switches one line past 4 rows. Each row
has a read NAND2 (PA, PBR) and a write NAND2 (PA, PBW). The dummy row takes a
ninth P-line gate with its decode and flag inputs tied high, a copy of four
row inputs and the farthest group's wire. The gated enable lines and their
copy load are gone.

7.1 Decoder supply current
    The flag-gated enables (4.4) left the decoder at 65.8 uA of 145.2 uA in
    the supply run at tt, 1.8 V. Each access switched an enable line past 16
    rows, its copy for the dummy row and the full WLEN delay chain. The P-line
    gates replace those lines, and the predecoder copy in the WLEN delay is a
    quarter of the PA path. The decoder share is given in 5.5.

7.2 Reset during a write
    WLEN fell only after GO, so a reset during a write relied on WR's own
    reset reaching the enable ahead of the cleared address. RST_N is now a
    decoder input and the third input of the WLEN NAND, so WLEN falls one
    gate after RST_N. The block testbench drives a second decoder from the
    sequencer's kit-cell flops, writes word 15 and asserts RST_N while WLEN is
    high. It prints RST_N to the fall of the old P-line (PBW3) and RST_N to the
    rise of PA0 at the row gates, whose difference is the reset race margin.

7.3 Read foot rise at ff
    With a 24 um foot NMOS the foot settled at a plateau of about 103 mV at
    ff, 1.98 V, 70 C with 16 read currents, an IR drop rather than an edge
    spike. The foot NMOS is now 30 um in every row and in the dummy row, and
    the foot-gate inverter was scaled with it. The block testbench takes the
    rise from the foot's first minimum or RWL at 90 %, whichever is later, to
    the end of the read.

7.4 WLEN output stage sized down
    The first WLEN driver (10 um NMOS, 15 um PMOS) drove 9 P-line gate inputs
    at a fanout near 1, so its own input cost as much charge as the line. It is
    now 4 um and 7 um. Widening it and its NAND3 by a third gained 3 ps of GO
    to WLEN at ss and cost 1.3 uA in the supply run, so that change was
    dropped. GO to WLEN is set by the predecoder copy, not by the output
    stage.

7.5 Results after the rework
    The supply run at tt, 1.8 V (``supply``, schematic, estimated wire) drew
    117.7 uA, of which the decoder drew 39.3 uA, the columns 37.4 uA, the
    sequencer 22.4 uA and the timer 18.7 uA. The block testbench prints each
    part's charge per access scaled to 50 MHz. Its eight accesses change more
    address bits than the supply run, so its predecoder share reads high.

    The block figures below come from ``block_decoder`` (schematic, estimated
    wire). Currents are at 50 MHz, times are at 50 %, and the reset margin is
    the PA0 rise minus the PBW3 fall after RST_N.

    ============  ======  ======  ======  ======  =======  ======  =======
    Figure        tt      ss      ss      ff      ff       sf      ss
                  1.8 V   1.62 V  1.62 V  1.98 V  1.98 V   1.1 V   1.1 V
                  25 C    0 C     70 C    70 C    0 C      0 C     0 C
    ============  ======  ======  ======  ======  =======  ======  =======
    Decoder uA    44.3    38.9    39.8    50.8    49.3     24.0    24.5
    GO-WLEN ns    0.391   0.566   0.551   0.298   0.290    2.692   2.621
    WLEN-RWL ns   0.264   0.378   0.377   0.209   0.201    1.950   1.925
    Foot mV       62.4    43.7    45.3    96.3    77.8     36.5    22.8
    Reset ns      0.107   0.154   0.167   0.087   0.079    1.557   1.183
    ============  ======  ======  ======  ======  =======  ======  =======

    In the same runs at tt the parts drew 8.4 uA (predecoder), 5.3 uA (delay
    chain), 3.2 uA (WLEN line), 3.6 uA (P-line gates), 15.3 uA (dummy path)
    and 8.5 uA (rows). The highest foot rise in low-voltage mode was 78.9 mV
    at ff, 1.3 V, 70 C. No deselected or wrong-kind wordline rose above 2 mV
    in any block run. ``pattern_fast`` at tt read back with 0 bit errors at 0,
    25 and 70 C, with deselected wordlines at most 11.6 mV and wrong-kind
    wordlines at most 4.2 mV.

    GO to WLEN misses its 0.55 ns line in the access budget by 16 ps at ss,
    1.62 V, 0 C, and WLEN to RFOOT stays 57 ps inside its 0.45 ns line. The
    flags (RD, WR) now load 4 P-line gate inputs (1.35 um2 of gate) plus the
    timer's SAE gate, about 20 % more than GO's load. The block testbench
    shows WR settled 0.40 ns ahead of WLEN at tt, and AQ0 at least 0.25 ns
    ahead in every run (least at ff, 1.98 V, 0 C).

8. Whole macro on the drawn column
==================================

The notes below come from whole-macro runs with the extracted column, the
reworked decoder and the timer as it was at each step (``signoff sim
signoff/mimro.toml BENCH``).

8.1 Reads failed on the extracted column
    With the first circuit's replica (M = 7, 6 fF of wire a load) and SAE
    driver, ``access_fast`` at tt read the second word wrong in all 16 bits.
    DONE rose 76 ps before the weak cell's SN, and SAE rose at the far
    column 0.3 ns from 10 to 90 %, so the flop's master closed before it
    had taken the value. Each replica load now carries the drawn read
    bitline's 11.7 fF, M goes to 10 (M/N = 2.5) and to 14 with LV = 1, the
    SAE driver's output PMOS to 30 um, and the dummy row carries the drawn
    row wire (48.6 fF on DRWL, 35 fF on DRFOOT). The weak read then had a
    replica margin of 0.275 ns at tt and the access took 3.89 ns at ss,
    1.62 V, 70 C.

8.2 Supply current over its limit on the drawn column
    The supply bench gave 165.5 uA at tt against 150 uA (decoder 52.2,
    columns 53.8, timer 35.7, sequencer 23.7 uA), where the reworked decoder
    gave 117.7 uA with the schematic column. The first circuit's replica and
    SAE driver gave 153.9 uA (timer 24.5 uA) but fail the reads of 8.1. The
    drawn row lines (3.0 fF of RWL, 2.2 fF of RFOOT, 2.9 fF of WWL a column),
    the bitline wire and the dummy row's copy of them make most of the
    difference. The row stays open.

8.3 Wrong-kind wordline raised by the drawn row coupling
    ``pattern_fast`` at tt gave wrong-kind wordline peaks of 175 to 204 mV
    against 100 mV. WWL and RWL of a row run side by side in the drawn
    column with 1.25 fF of coupling a column, and a 1 um pull-down held WWL
    while RWL rose. The WWL pull-down went to 4 um and the RWL pull-down to
    3 um.

8.4 Write setup taken from the wrong register
    The first input-timing runs judged WEN's setup by the write flag, but a
    write must also set the latch that gates the data register's clock.
    With WEN presented 0.1 ns ahead of the clock, ``pattern_fast`` at tt read
    0xAAAA from every row written 0x5555. The bench now requires the data
    register to load (0.329 ns at ss, 0 C; 3.329 ns at ss, 1.1 V, 0 C).

8.5 Low-voltage pattern failed with inputs held only within their limits
    With every input presented only from its setup limit to its hold limit,
    ``pattern_lv`` at ss, 1.1 V, 0 C read wrong words, the rows selected
    being the complement of the address. The same run with inputs changed at
    the falling clock edge read every word right. Short runs of the macro
    at that point showed CEN reaching the gating latch after CLK had risen
    with 3.0 ns of setup, and address and WEN holds too short for a change
    from 0 to 1, which the input timing bench does not exercise. The
    low-voltage limits are now 6.5 ns of setup for CEN and WEN and 2.5 ns of
    hold for WEN and A[3:0], and the pattern benches present their inputs
    at those limits (doc/input_timing.rst 4).

8.6 Flop trip servo missed at 0 C
    The flop margin took the master node's trip from a servoed spare sense
    cell, whose operating point missed the trip by more than 5 mV at tt, 0 C
    and at ss, 1.1 V, 0 C, which spoiled the figure. The margin is now taken
    at the master NOR's output M2 crossing VDD/2, one gate later, which
    needs no trip and errs on the safe side.

8.7 Foot window read the end of the read
    The foot rise was first taken from the foot's lowest point in the read,
    but the read current falls as the bitlines discharge, so the lowest
    point came at the end of the read and the figure was about 0 mV. It is
    now taken from the foot's first minimum after its falling edge.

8.8 Standby bench timed out
    The settled standby bench runs 30 idle cycles at 200 ns, and with the
    extracted column it had not finished after 30 minutes while seven other
    runs shared the machine. It has 30 minutes before its time-out is
    tripled.

8.9 Stretch pattern at 1.0 V no longer passes
    In the clean-clone run, ``pattern_lv`` at ss, 1.0 V, 0 C read 16 wrong
    bits and an unselected wordline reached 1.27 V, where the first circuit
    passed. The row is a stretch row and gates nothing. The cause has not
    been looked into; the decoder rework and the stronger row pull-downs are
    the changes at that level.

8.10 Write pulse short in low-voltage mode
    A write ends when DONE clears the go flop, so the pulse was the dummy
    row, the replica and the clear path, 4.6 to 14.8 ns at 1.1 V against
    flip times of 2.1 to 7.4 ns for a cell at the 80 mV write-margin limit
    (ratio 1.78 at ff, 0 C, and 9 of 10 points under 3). Ten more
    low-voltage replica loads gave 10 % and M/N 3.5 too little, because the
    replica is a small part of the pulse. The sequencer now takes DONE_W
    from a new leaf cell, ``write_delay``: DONE and DONE delayed by two
    inverters of 1.2 um channel length, through a NAND2, so only the rising
    edge is delayed (6.5 ns at ff, 1.1 V, 0 C and 0.6 ns at ff, 1.98 V) and
    the go flop is still released one gate after DONE falls. Reads are
    unchanged because SAE is made from DONE in the timer. The ratio is now
    3.41 to 4.99 at 1.1 V (sf, 70 C lowest) and 14.7 to 18.0 in fast mode
    (``signoff sim signoff/mimro.toml write_pulse_lv`` and
    ``write_pulse_fast`` at all ten points, extracted column).

8.11 Standby bench slowed by its ammeters
    The standby run on the extracted column did not finish in 30 minutes.
    Its operating point needed minutes of gmin stepping, and each time point
    of the transient then took about 20 Newton iterations against 5 in the
    pattern benches (``rusage`` over the first 500 ns: 10,502 iterations for
    489 points at ff, 70 C). The 0 V sources that split the supply by block
    caused the iterations: with them replaced by 1 mOhm the same 500 ns took
    1,091 iterations. The bench now has one supply and starts from its .ic
    state without an operating point, the second polarity is a second run
    of the same deck (``alterparam pol=1``), and the read stacks' middle
    nodes, which drift to VDD over microseconds between two devices that are
    off, start at VDD, so 6 idle cycles settle it. It gives 0.072 uA with
    the two halves of the window 0.38 % apart in 76 CPU-seconds at ff,
    1.3 V, 70 C. The block shares come from the same deck with the split
    supply (``make standby-shares``), outside CI.

8.12 Time of a whole-macro pattern run
    ``rusage`` of ``pattern_fast`` at tt on the extracted column counted
    7,655 time points (1,312 rejected) and 661 s, 463 s of it in device
    evaluation and 107 s in factoring. The same deck with the schematic
    column took 488 s, and with every coupling capacitor of the extraction
    moved to ground 699 s with the same number of points, so the coupling
    is not the cost. The row masks of the pattern benches were voltage
    sources whose corners added breakpoints; they are now taken from the
    time vector in the control block.

8.13 Flop margin of the low-voltage pattern moved by the time steps
    After the row-mask sources were taken out of the pattern decks,
    ``pattern_lv`` at ss, 1.1 V, 0 C gave a flop margin share of 9.8 % in
    the first read after the writes, against 29 % before. The saved time
    points showed steps of 2 to 3 ns from the clock edge to the word lines
    (1.1 V, maximum step 10 ns), so GO, WLEN and DRWL each changed within
    one step, and the mask sources' corners had only placed those steps
    differently. The dummy word line then read 2.5 ns ahead of the read
    word line, where ``access_lv``, whose read windows have breakpoints,
    gives a 1.49 ns flop margin in the same first read after a write. The
    low-voltage pattern deck now has breakpoints every 0.5 ns from 1 to 26 ns
    after the clock edge of every read. At ss, 1.1 V, 0 C it then gives a
    smallest flop margin of 2.16 ns (41.9 %) with no bit error, and the run
    takes 17.7 CPU-minutes against 13.

8.14 Q changed during writes at sf, 1.1 V, 0 C
    In the clean-clone run at commit e41f957, ``pattern_lv`` at sf, 1.1 V,
    0 C read 16 wrong bits: the even Q bits stood at 0 late in the last two
    writes of the inverse checkerboard (cycles 46 and 47), where Q must still
    hold the last word read, and were right again at the next read. The nine
    other low-voltage points and every fast-mode point read no wrong bit.
    The same point passed before the write clear delay and the read
    breakpoints of 8.10 and 8.13 came in. Saved waveforms of that run show
    Q0 fall from 1.10 to 0.02 V within one 5.4 ns time step, 36 to 41 ns
    after the write's clock edge, in which DONE_W rose and GO fell, while
    SAE0 stayed at 0 V and RST_N high. The same deck with the sequencer's
    DONE input taken from DONE again, the write clear delay thus left out,
    read no wrong bit (smallest flop margin 1.66 ns). The deck of the
    failing run with breakpoints every 1 ns from 1 to 60 ns after the clock
    edge of every write as well read no wrong bit either (smallest flop
    margin 1.59 ns, 45.4 %), so the fall comes from the long steps across
    the end of a write, not from the circuit. That run took 28 CPU-minutes
    against 18.

    Breakpoints cost a short step and a first-order step each, so the
    low-voltage deck now has none and keeps every step within 2 ns
    instead of 10 ns. Run by hand on the decks of the e41f957 clean-clone
    run with only the step setting changed, it read no wrong bit at sf,
    1.1 V, 0 C (smallest flop margin 1.50 ns, 15.2 CPU-minutes), at ss,
    1.1 V, 0 C (1.73 ns, 35.5 %), at ff, 1.1 V, 70 C (0.63 ns, 38.0 %) and
    at ss, 1.0 V, 0 C (3.74 ns), each in 14.3 to 15.2 CPU-minutes. The
    flop margins are 0.1 to 0.4 ns below those of the read breakpoints,
    and the wordline peaks agree within 0.5 mV. The seven other points read
    no wrong bit either, with flop margins of 0.84 to 1.35 ns, in 14.4 to
    16.4 CPU-minutes (several runs at once). With every step
    within 1 ns the sf, 0 C point gave 1.44 ns in 20.1 CPU-minutes and the
    ff, 70 C point 0.65 ns in 19.6, so the 2 ns setting reads the flop
    margin within 4 % of the finer one, on either side.

8.15 CPU time of the pattern runs
    CI needs 300 CPU-minutes at most, and its 22 pattern runs alone took
    about 350 in the clean-clone run at commit e41f957. ``rusage`` of
    ``pattern_fast`` at tt counted 7,593 time points (1,479 rejected),
    41,751 Newton iterations and 679 s, 477 s of it in device evaluation.
    The circuit has 21,584 equations, because the kit's transistor models
    carry a body resistance network and series resistances, about five
    internal nodes for each transistor. Four ways to cut the run were
    tried by hand on the decks of that run, each with one thread.

    * Inputs driven by behavioural sources, whose corners are no
      breakpoints: 1,410 time points and 2.3 CPU-minutes, but 384 wrong
      bits, because 1 ns steps crossed the 0.1 ns input edges. The edges
      need their breakpoints.
    * An iteration limit of 20 a time point instead of 10, on the first
      200 ns: the same 1,102 time points and 6,041 iterations, so no step
      is cut for want of convergence.
    * reltol 2e-3: 8.2 CPU-minutes against 11.5 at tt with no wrong bit,
      but 7 wrong bits at ff, 1.98 V, 70 C (doc/accuracy.rst 3). Not used.
    * The low-voltage deck with every step within 2 ns and no breakpoints,
      in place of breakpoints every 0.5 ns over the reads: 14.3 to 15.2
      CPU-minutes against 17.7 to 20.4, with the same bits (8.14). This is
      the bench's setting now.

    * Gear integration (``method=gear``) on the fast pattern at tt, 1.8 V,
      25 C, run by hand on the deck of commit 37e15af: 1,046 CPU-seconds
      against 651 with the CI options, with the same bits. Not used.

    The fast pattern thus stays at about 11 CPU-minutes and the
    low-voltage pattern at about 15, about 290 CPU-minutes for the 22 runs,
    and CI cannot fit within 300 CPU-minutes with the other benches. The
    runtime item stays open.

    Presenting every input only within its setup and hold limits (8.5) adds
    a breakpoint at each corner of every input edge. At tt, 1.8 V, 25 C the
    fast pattern took 861 CPU-seconds against 651 (32 % more, hand runs of
    both decks, one thread each). In the clean-clone run at commit 8fd50e1
    the low-voltage runs took 951 to 1,124 seconds each (one thread a run,
    seven at a time) against 866 CPU-seconds for the earlier deck at tt,
    1.1 V, 25 C by hand, and the 22 pattern runs took about 345 minutes
    together. CI took 421.9 user and 5.7 system CPU-minutes.

8.16 Supply current of the dummy path and the replica
    With the stage supplies of a copy of the tt supply deck split by kind,
    the full-size dummy path (P-line gate, row driver and foot, firing on
    every access) drew 22.7 uA, more than the 16 real rows together
    (14.3 uA), and restoring the replica bitline, which fell to 0 V on every
    access, drew 15.3 uA. The dummy path is now one ``dummy_cell`` with
    every device a quarter of its counterpart on a quarter of a row's
    loads (devices that would fall below 0.42 um stay at 0.42 um, and its
    two deselect PMOS take L = 0.3 um to stay about as weak as a quarter),
    and the replica cells' driver gates take REN, the inverse of DONE, from
    ``lv_switch``, so the replica bitline stops at about 0.33 V at tt
    instead of 0 V. The SAE gate's RD device went from 8 to 4 um and its
    reset PMOS from 2 to 1 um. ``signoff sim supply`` at tt then gave
    147.8 uA (decoder 35.9, timer 34.9, columns 53.6, sequencer 23.5 uA)
    against 168.5. Doubling the detector's later stages raised it to
    150.0 uA, because the faster DONE raised the replica's stop level less
    than the larger stages cost, so that was not kept.

8.17 Dummy wordline ahead of the read wordline
    On the extracted column (``access_fast`` at tt, 25 C), the full-size
    dummy row crossed half supply 80 ps before RWL15 (1.439 against
    1.518 ns after the clock edge), against the rule that DRWL never leads
    an RWL. Its 48.6 fF lumped to ground does not copy the drawn RWL's
    coupling. The quarter-scale dummy row crosses within 2 ps of RWL15, and
    its foot now rises 48 mV at tt, as the real foot does with word 0x0000
    (47 mV), against 12 mV before. The replica fires 120 to 130 ps later at
    tt, and ``read_access_fast`` at ss, 1.62 V, 70 C went from 3.85 to
    4.11 ns.

8.18 Quarter-size load below the finger width
    The first quarter-size P-line load, a 1.05 um PMOS in four fingers,
    gave "could not find a valid modelname" in ngspice, because each finger
    fell below the kit's smallest width. It is one finger.

8.19 Read-path mismatch bench without SAE at ss
    In the clean-clone run at commit 6c7b7f1, ``readpath_mc`` at ss in fast
    mode gave no SAE in 23 of 30 samples. Its GO source fell at a fixed
    3.5 ns, where the sequencer clears GO from DONE, and the quarter-scale
    dummy row of 8.16 brought DONE to 3.67 ns in sample 1, so the SAE driver
    was released before DONE rose. GO now falls at 4.5 ns (31.5 ns in
    low-voltage mode). Rerun alone, the bench gave every sample: mean 1.267
    and sigma 0.037 ns at ss, 0.531 and 0.012 ns at ff, in 17.8 CPU-minutes.

8.20 Low-voltage pattern below 1.1 V with inputs at their limits
    In the clean-clone run at commit 8fd50e1, the stretch row at ss, 1.0 V,
    0 C gave no figure: with every input held only within the 1.1 V limits,
    GO reached 0.57 V at most and no wordline rose above 0.19 V over the 64
    cycles (a hand rerun of the same deck that saved GO, RD, WR and the
    wordlines), so no write or read took place and the read measures found
    nothing (384 wrong bits). The same point
    read no wrong bit at commit 6c7b7f1, when inputs changed at the falling
    clock edge, about 100 ns from either clock edge. Hand runs at ss, 0 C on
    the deck of that run, one thread each, gave the following.

    * 1.05 V with the limits of doc/input_timing.rst 3: 592 wrong bits and
      unselected wordlines up to 1.07 V.
    * 1.05 V and 1.0 V with every input held from 10 ns before to 5 ns after
      the edge: 768 and 640 wrong bits.
    * 1.1 V with CEN and WEN setup cut from 6.5 to 5.0 ns: no wrong bit,
      smallest flop margin 2.66 ns.

    * 1.05 V with one input group at a time held only within its limit and
      the others changed at the falling clock edge: CEN 0 wrong bits, WEN
      448 (the wrong-kind wordline of the accessed row reached 1.08 V),
      A[3:0] 256 (unselected wordlines up to 1.07 V), D[15:0] 768. With
      every input changed at the falling edge, 0 wrong bits and a smallest
      flop margin of 2.91 ns.

    So the circuit itself works at 1.05 V, and the windows of WEN, A[3:0]
    and D[15:0] are too short there. WEN and A[3:0] pass with 10 ns of setup
    and 5 ns of hold, D[15:0] does not. The kit cells slow down steeply
    below 1.1 V at ss, 0 C, and the registers see the clock late through
    the gating latch and AND gate (the data register's gate drives 16
    flops), so the holds grow with the supply falling. The pin limits hold
    over the specification's low-voltage range of 1.1 to 1.3 V, with at
    least 1.5 ns of guard on the CEN and WEN setup at ss, 1.1 V, 0 C, but
    they have little guard in supply. A faster register clock in
    low-voltage mode, or holds sized at 1.05 V, would add it. The stretch
    row gates nothing.

8.21 Supply current on the routed sequencer and the 5.4 um column
    ``signoff sim supply`` at tt, 1.8 V on the routed sequencer (its
    clkbuf_4 tree on the write clock and the delay cells of 10.10 and
    10.11) and on the column and driver cells drawn at the bit cell's
    5.4 um pitch gave 165.6 uA with dlygate4sd3_1 on D and 168.2 uA with
    clkdlybuf4s50_2 on D, against 150 uA (sequencer 37.3, decoder 34.8,
    timer 38.9, columns 57.3 uA). The narrower column did not lower the
    columns' share: 53.6 uA on the 10.8 um column, 57.3 uA now, with the
    sense flop folded in three rows along the column. A copy of the deck
    with each block's supply split by kind of device (grouped by the nets
    each device touches; the copy is not kept) gave per
    column 1.76 uA in the sense flop, 1.27 uA in the write driver, 0.45 uA
    in the precharge and 0.10 uA in the cells, and in the timer 15.7 uA in
    the SAE driver, 12.2 uA restoring the replica bitline, 5.3 uA in the
    PCH_N driver and 3.2 uA in the detector, and in the sequencer 20.8 uA
    in its 23 flops and 3.8 uA in the three clkbuf_4 cells. A separate
    ngspice run of the sense inverter alone with a falling read bitline
    gave 7 to 9 fC a discharge, so its crowbar current is not the sense
    flop's share. ``signoff sim block_decoder`` at tt split the decoder's
    share: predecoder 8.6, row drivers 11.2, WLEN delay chain 5.3, dummy
    path 4.7, P-line gates 3.8 and WLEN line 3.0 uA. Three attempts are
    recorded: the column at 5.4 um (above, no cut), the write clock alone on
    a clkbuf_4 tree (sequencer 64.0 uA on the stock tree, 34.9 uA on this
    one), and a copy of the timer with the replica at half size (N = 2,
    M = 5 in fast mode and 7 in low-voltage mode, half the replica wire),
    which gave 161.5 uA with the timer at 32.5 uA and was not kept: N = 4 is
    the architecture's margin against the spread of one replica cell, and
    the rest is still 11.5 uA over. What is left is spread over every block
    (SAE net 15.7, sense flops 28.2, write bitlines 20.3, sequencer flops
    20.8 uA), so 150 uA needs several drawn cells redesigned at once. The
    row stays open (``signoff/pending``).

8.22 Whole-macro runs out of memory at seven jobs
    The clean-clone run at commit 80decd2 ran ``signoff run -j 7``, as
    the earlier ones had. Every whole-macro ngspice run was killed by the
    kernel's out-of-memory killer within about a minute of its start (exit
    code -9; the kernel log named ngspice processes of 3.6 and 3.5 GB), so
    the pattern, access and model rows gave no value and signoff ended in
    SIGNOFF FAIL. ``signoff sim pattern_fast`` at tt, sampled every 6 s,
    holds 3.62 GB from its 12th second to its end, against the 2.7 GB of
    the decks with the synthesized sequencer and the 10.8 um column; which
    part of the larger netlist (the drawn driver cells extracted, the
    routed sequencer with its net capacitances, the column at its new
    pitch) adds the 0.9 GB was not measured. Seven runs at once need
    25.3 GB of the machine's 24.1 GB. ``SIGNOFF_JOBS`` in the Makefile
    became 5 (about 18 GB), and is 6 since 8.26.

8.23 Foot rise read across the foot's falling edge at fs
    In the clean-clone run at commit cc78e7a, ``access_fast`` at fs gave a
    foot rise of 1802 mV against 100 mV. The foot itself was low: the rise
    is taken from the first upward zero of the foot's slope after its 10 %
    point, and ngspice returned a zero 0.11 ns before that point (the time
    given as td), while the foot was still at the bump that the read word
    line couples into it, so the maximum caught the bump. The same lines on
    the recorded foot (``tests/cases/foot_fs.txt``) in a small deck returned
    the right zero, so the cause inside ngspice was not found. A first mend
    took the rise from the foot's fall through 1 % of the supply instead
    (commit ba695b4); on the ten low-voltage points it gave 7.2 mV at ff,
    0 C and 10.3 mV at tt, 0 C where the slope rule gives 23.6 and 20.1 mV,
    because there the foot bottoms out above 1 %, rises and falls again,
    and the later fall skipped the rise. It was not kept. The slope's zeros
    are now taken in turn until one lies after the 10 % point, and if none
    of the first 20 does the foot is read from its 10 % point, where the
    edge fails the row (``foot_rise`` in ``benches/make_benches.py``, and
    the same lines in ``benches/block_timer.sp``). ``tests/test_foot_rise.py``
    runs the lines in ngspice on known feet. ``signoff sim access_fast`` at
    its six points gives 57.7 mV at ff and 34.1 mV at fs, ``access_lv`` the
    same figures as the slope rule gave before at its nine timed points
    (27.5 mV at most, ff, 70 C), and ``block_timer`` at ff, 1.62 V, 70 C
    41.2 mV as before.

8.24 Sense flop output changed during a low-voltage write at sf, 0 C
    In the clean-clone run at commit cc78e7a, ``access_lv`` at sf, 1.1 V,
    0 C gave no access time: in the read of 0x0000 from row 15, Q[0], Q[3]
    and Q[4] had no falling edge to time. A rerun of that deck with more
    nodes saved showed the cells written and read correctly, but Q[0] and
    Q[3] already low at 642.6 ns, during the preceding write, with SAE at
    0 V: the slave of the sense flop in those columns had flipped. Its
    nodes S1 and S2 went from 1.10 and 0 V to 0.02 and 0.93 V within one
    time step of 5 ns (637.6 to 642.6 ns), the deck's largest step, while no
    input of the flop moved; the extracted column has no coupling above
    0.1 fF from the row lines to the slave. The same deck with a largest
    step of 2 ns, and of 0.5 ns, kept every Q and gave an access of 23.33
    and 23.24 ns, so the flip was the latch's solution jumping to its other
    state in one long step, not the circuit. ``access_lv`` now takes 2 ns at
    most, as ``pattern_lv`` does (a tighter setting, not a looser one);
    ``signoff sim access_lv`` at its ten points on commit 7c568f6, which
    makes the change, passes every row (access 25.80 ns at most, ss, 0 C;
    sf, 0 C 23.33 ns). ``write_pulse_lv`` still takes 5 ns at most and was not run
    with less.

8.25 Kit cells simulated without junction areas or cell wiring
    Every deck that holds the sequencer takes its kit cells from the kit's
    SPICE netlists, which carry no ad, as, pd or ps and no wiring inside
    the cells, while the specification asks for schematics simulated with
    junction areas and estimated wire loads. Copies of the decks with these
    cells extracted from the kit's own layouts, and nothing else changed,
    were run outside the project's benches and are not kept. The read
    access at ss, 1.62 V, 70 C, with inputs from kit buf_2 drivers, was
    4.55 ns against 4.138 ns with the kit's netlists (CLK to GO 1.28
    against 0.87 ns), and 4.75 ns at ss, 1.62 V, 0 C against the
    datasheet's 4.270 ns. At 1.1 V the read access was 31.1 ns at ss, 0 C
    and 28.3 ns at sf, 0 C against 25.80 and 23.33 ns, and the whole access
    55.3 and 55.6 ns against 50.38 and 50.27 ns. The supply current at tt,
    1.8 V was 191.0 uA against 168.3 uA. The 5 ns, 100 ns and 150 ns rows
    still hold; the supply row's miss is larger. Not mended: the decks
    still take the kit's netlists, and the datasheet, the README and
    ``signoff/pending`` call these figures optimistic.

8.26 CI past its 120-minute stop
    The clean-clone run at commit 9373663 took 136.3 minutes with five
    sign-off jobs, and CI stopped it at 120 minutes. ``rusage`` of
    ``pattern_fast`` at tt, run by hand on that run's deck with two other
    runs beside it, counted 7,974 time points (1,677 rejected), 44,490
    iterations and 906 CPU-seconds, 642 of them in device loads: 14.4 ms an
    iteration against 11.4 ms in 8.15, with about as many points. The drawn
    row drivers are one cause: each extracts to 65 transistors against the
    schematic's 16, because the 4.3 um row pitch keeps every finger at
    1.5 um or less (the foot alone is 20 fingers), so the macro has 5,108
    transistors. The first 330 ns of the same deck, one thread a run, gave
    these figures.

    * The extracted row driver replaced by its schematic: 161 CPU-seconds
      and 2.99 GB against 198 s and 3.62 GB. Not a fix, since every
      whole-macro bench must simulate the drawn driver, but it sets what a
      redraw with fewer, wider fingers could gain.
    * An iteration limit of 20 or 50 a time point: the same 2,129 points
      and 11,736 iterations.
    * ngspice's heap on transparent huge pages (``GLIBC_TUNABLES=
      glibc.malloc.hugetlb=1``; the machine gives them only on request):
      198 CPU-seconds against 226, with every printed line of the run the
      same. Six such runs at once took 202 to 210 s each and left at least
      2.45 GB of memory free.
    * The first 5 us of ``pattern_lv`` at tt, 1.1 V, 0 C with a largest
      step of 5 and 10 ns: 431 and 423 CPU-seconds against 480 at 2 ns.
      Not used, since 5 ns steps let a sense flop's latch jump to its
      other state (8.24).

    The Makefile now exports that setting and runs six sign-off jobs
    instead of five. Neither changes a simulator option or a result. The
    clean-clone run at commit f918b58, which makes the change, took 87.9
    minutes and 485.4 CPU-minutes, with every worst figure of the README's
    table as before (README, Run time).

9. Model and logic bench
========================

The notes below come from the ``model`` bench at tt (``signoff sim
signoff/mimro.toml model --corner tt``) and from the model in Icarus.

9.1 Replica stage short by the word line's rise
    With the replica discharge taken as C dV / (N I) from the midpoint of
    DRWL, the model gave 0.334 ns for the stage where the path deck's own
    replica bitline took 0.449 ns in fast mode, and 0.92 ns against 1.68 ns
    in low-voltage mode, which put the model's access 4.6 % and 6.3 % short
    of the path deck. The current ramps up with the word line, which takes
    0.47 ns (fast) and 2.1 ns (low-voltage) to rise. The stage now adds the
    ramp's lag, k_ramp times the rise time, with k_ramp from a DC sweep of
    the replica cell's word line, and the model came within 2.6 % and
    0.8 % of the transistors at tt.

9.2 Model flops all took the last bit
    The first model started one process for each output flop from a loop
    with fork and join_none. The processes read the loop index after the
    loop had ended, so no bit of Q moved and the access bench found no
    edge. Each flop is now its own always block in a generate loop.

10. Sequencer flow
==================

10.1 Clock-gating latches balanced against their own gates
    With the stock clock tree the tree builder took the two AND gates as
    sinks with subtrees and put three delay buffers on the latches' clock to
    balance them. The latches then closed about 0.3 ns after their gates
    opened, and the CEN hold at the latches failed by 0.25 ns at the fast
    Liberty corner. The tree is now built with ``-no_insertion_delay``
    (doc/flow.rst, 4.1).

10.2 RST_N removal without a limit
    With RST_N's minimum input delay at 0 the removal check at the data
    registers failed by 1.83 ns at the slow corner, and the hold repair
    stopped there. The pin table gives RST_N a recovery limit only, so the
    removal check is not made and the needed release time (about 1.9 ns
    after the CLK edge) is recorded in doc/flow.rst.

10.3 Input hold against the routed clock tree
    The pin table's hold limits were set on the synthesized netlist, whose
    registers see the clock through one AND gate. The routed clock passes
    four clkbuf_16 stages as well (1.19 ns at the slow corner), so A[3]
    misses its hold check by 0.82 ns there and by 0.12 ns at the fast
    corner, and no hold buffer was inserted on the unbuffered input nets.
    Not fixed (doc/flow.rst, 4).

10.4 CEN setup against the clock-gating check
    A CEN change 0.4 ns before the edge passes the transparent latch and
    reaches the write clock's AND gate 0.06 ns after its clock input at the
    slow Liberty corner. The input_timing bench passed the same case because
    the registers still took the intended value. At the same corner CEN's
    0.1 ns hold misses the latches' hold check by 0.07 ns on the routed
    layout, behind the worse address hold. Not fixed.

10.5 RD settles after the earliest WLEN
    RD is driven by one dfrtp_1 into 26.4 fF and arrived 2.18 ns after the
    CLK edge at the slow corner, 0.174 ns after the earliest GO plus the
    shortest enable delay (ff, 1.98 V), while the outputs had no constraint.
    With data checks of A_Q, RD and WR against GO in the SDC the flow sized
    the register to dfrtp_2, which left the margin at -0.060 ns. Not fixed.

10.6 Settle check across process corners
    The settle check compared the slow Liberty corner's arrivals with the
    enable delay at ff, 1.98 V, which pairs slow kit cells with a fast
    decoder on one die. Each Liberty corner is now checked against the
    enable delay of the same process corner (0.558 ns at ss, 1.62 V and
    0.206 ns at ff, 1.98 V), which gives 0.300 ns at the slow corner and
    0.140 ns at the fast corner (doc/flow.rst, 3.2).

10.7 Pin limits from the routed timing
    The failures of 10.2 to 10.4 came from pin limits set on a netlist
    without a clock tree. ``flow/input_needs.tcl`` now takes each input's
    setup and hold from the routed layout at both corners, and the pin
    table was widened to CEN 0.5 and 0.2, WEN hold 1.15, A[3:0] hold 1.15,
    D[15:0] hold 1.2 and RST_N removal 1.9 ns, after which every setup and
    hold slack is 0 or more (doc/input_timing.rst, 3). The low-voltage
    limits are not checked, because the kit has no Liberty at 1.1 V.

10.8 Address settle check taken at the sequencer pin
    The settle check held A_Q, RD and WR to GO plus the enable delay at the
    sequencer's pins, but A_Q passes the predecoder before it meets WLEN
    (PB lines) or the P-line edge (PA lines), so its margin was overstated by
    the predecoder's delay. ``flow/decoder_delay.sp`` now simulates GO to
    WLEN, GO to PBR and the slowest predecoder line driven by the register
    cell at each corner, and A_Q[1:0] and A_Q[3:2] are each held to their own
    reference less that delay. The fast-mode margin fell from 0.140 to
    0.051 ns (A_Q[2], slow corner) and the 1.1 V margin from 0.561 to
    0.307 ns (A_Q[1], ff, 0 C), both still met (doc/flow.rst 3.2 and 3.3).

10.9 Flow under a parallel make
    ``make -j8 all`` started the stock flow's make inside the caller's job
    server, and its floorplan step stopped with no rule for
    ``2_1_floorplan.sdc``. ``flow/run.sh`` now starts that make without
    MAKEFLAGS, MFLAGS and MAKELEVEL, so it runs as from a plain ``make``.

10.10 Delay cells too short at 1.1 V
    With dlygate4sd3_1 on every register input (attempt 15 of doc/flow.rst
    4), the ``input_timing`` bench at ss, 1.1 V, 0 C registered a rising A
    1.0 to 1.5 ns after the clock edge, against the 0.5 ns aim, because
    the kit's SPICE models give that cell 2.0 to 2.4 ns there while the
    clock reaches the access registers about 4 ns after the pin.
    clkdlybuf4s50_1 slows down with the supply as the clock path does
    (9.2 to 12.8 ns at ss, 1.1 V, 0 C) and now delays A, WEN and RST_N
    (attempt 17); with it on every input (attempt 16) the data hold failed
    the flow's slow corner by 0.058 ns behind the write clock's tree.

10.11 Data hold met by the flow and missed in SPICE
    With dlygate4sd3_1 on D (attempt 17) the flow gave D a hold need of
    -0.258 ns at the slow corner, but ``input_window_fast`` at ss, with
    every hold at 0, wrote the complement of the word (83 wrong bits), and
    ``input_window_lv`` at ss, 1.1 V, 0 C with a 1.5 ns D hold read 17
    wrong bits; ``input_timing`` at ss, 1.1 V gave a rising D a hold of
    1.415 ns at 0 C and 0.526 ns at 70 C. The kit's SPICE models give
    dlygate4sd3_1 about half of its Liberty delay (0.5 to 0.6 ns at ss,
    1.6 V, 100 C against 1.0 ns), so the flow's check was optimistic. D
    now takes clkdlybuf4s50_2 (attempt 18), whose SPICE delay agrees with
    its Liberty: the flow gives D -0.092 ns at the slow corner and -0.039 ns
    at the fast corner, ``input_window_fast`` reads no wrong bit at ss and
    ff, ``input_window_lv`` none at ss, 1.1 V, 0 C, and ``input_timing`` at
    ss, 1.1 V gives every hold -0.60 ns or less at 0 and 70 C. The supply
    bench rose from 165.6 to 168.2 uA.

10.12 Low-voltage setup and recovery missed at 0 C
    A copy of the routed sequencer with each routed net's capacitance and
    the top level's loads, at LV = 1 and 5 MHz, every input through 300 ohm
    with 400 ps edges, held each input's value only from its setup limit to
    the clock edge and its complement at all other times, over ten cycles
    and a RST_N release 25 ns ahead of an edge that starts a read (run
    outside the project's benches, not kept). At sf, 1.1 V, 0 C with the
    kit's netlists, a read whose A1 and WEN rose 15 ns ahead registered A1
    low and WR high, a write of the old data into another word, and the edge
    after the release was ignored. With the kit cells' junction areas and
    wiring (8.25), ss and sf, 1.1 V, 0 C gave 11 and 13 wrong register
    values, and every value was registered only with setups of 17.5 to
    20 ns (ss) and 20 to 25 ns (sf) on A, D and WEN and recoveries of 25 to
    35 ns and 35 to 50 ns. Cause: the clkdlybuf4s50 cells (two in series on
    RST_N) take 13.5 ns falling and 18.2 ns rising at ss, 1.1 V, 0 C with
    their junction areas and wiring, so a 15 ns window at the pin does not
    reach the register whole, and at sf, 0 C it fails even without them.
    The limits came from ``input_timing`` (doc/input_timing.rst 3.1), which
    keeps each input's new value after the edge and ran at ss and ff only;
    ``input_window_lv`` runs sf at 70 C only, releases RST_N 150 ns ahead
    of the first edge and takes the kit's netlists. Inputs launched by the
    chip's own flops just after the previous edge have nearly a whole cycle
    of setup. Not mended: the pin tables state the limits as not met there
    (``lv_pin_limits`` in ``signoff/pending``).

10.13 Go flop left high at power-up
    The pin tables asked for no reset at power-up, so RST_N could be tied
    high and the flops wake in any state. Read in the RTL and the decoder
    and timer netlists: with GO high and RD and WR low, only RST_N clears
    GO, because its other clears need SAE_RET, which needs RD, or DONE_W
    with WR, and CEN-high cycles do not clock the go flop. GO keeps WLEN and
    the dummy row on, so DONE is already high, and the first read fires SAE
    (DONE and RD) as soon as RD rises, before the read bitline has
    discharged; the first write loses GO as soon as WR rises, so its pulse
    is cut to the go flop's reset delay. The RST_N row of the pin tables now
    asks for RST_N low while VDD rises.

11. Leaf schematics
===================

11.1 Wire labels do not name nets
    The ``lab`` attribute that xschem writes on a wire is recomputed when
    the file is read, so a trial drawing with only wire attributes on its
    internal nets netlisted them as net1, net2 and so on. The benches probe
    internal nodes by name (Q and QB of the bit cell, SN and M2 of the sense
    flop), so every internal net carries a lab_wire on one of its wires.

11.2 A pin on a passing wire is joined to it
    In a trial drawing with xschem 3.4.7, a device whose drain, bulk and
    source pins lay on the interior of one wire was netlisted with all three
    on that net. Wires are routed clear of every pin they must not reach,
    and crossings of two wires, which are not joined, are kept few. The
    device table in tests/test_schematics.py catches a join of this kind.

11.3 Headless SVG export leaves out the wires
    ``xschem -x --svg`` wrote the symbols and texts of a cell but none of
    its wires, so the drawings could not be looked at as images through
    xschem on a machine without a display. They were checked by netlisting
    against the device table, and looked at through a separate SVG rendering
    of the .sch files that is not part of the project.
