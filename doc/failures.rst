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

5. Decoder rework
=================

The decoder now folds the wordline enable and the access flag into the
high-order predecoder. PA0 to PA3 stay static decoded lines. Eight P-line
gates make PBR_k = PB_k and WLEN and RD and PBW_k = PB_k and WLEN and WR, each
a NAND3 and an inverter, so an access switches one line past 4 rows. Each row
has a read NAND2 (PA, PBR) and a write NAND2 (PA, PBW). The dummy row takes a
ninth P-line gate with its decode and flag inputs tied high, a copy of four
row inputs and the farthest group's wire. The gated enable lines and their
copy load are gone.

5.1 Decoder supply current
    The flag-gated enables (4.4) left the decoder at 65.8 uA of 145.2 uA in
    the supply run at tt, 1.8 V. Each access switched an enable line past 16
    rows, its copy for the dummy row and the full WLEN delay chain. The P-line
    gates replace those lines, and the predecoder copy in the WLEN delay is a
    quarter of the PA path. The decoder share is given in 5.5.

5.2 Reset during a write
    WLEN fell only after GO, so a reset during a write relied on WR's own
    reset reaching the enable ahead of the cleared address. RST_N is now a
    decoder input and the third input of the WLEN NAND, so WLEN falls one
    gate after RST_N. The block testbench drives a second decoder from the
    sequencer's kit-cell flops, writes word 15 and asserts RST_N while WLEN is
    high. It prints RST_N to the fall of the old P-line (PBW3) and RST_N to the
    rise of PA0 at the row gates, whose difference is the reset race margin.

5.3 Read foot rise at ff
    With a 24 um foot NMOS the foot settled at a plateau of about 103 mV at
    ff, 1.98 V, 70 C with 16 read currents, an IR drop rather than an edge
    spike. The foot NMOS is now 30 um in every row and in the dummy row, and
    the foot-gate inverter was scaled with it. The block testbench takes the
    rise from the foot's first minimum or RWL at 90 %, whichever is later, to
    the end of the read.

5.4 WLEN output stage sized down
    The first WLEN driver (10 um NMOS, 15 um PMOS) drove 9 P-line gate inputs
    at a fanout near 1, so its own input cost as much charge as the line. It is
    now 4 um and 7 um. Widening it and its NAND3 by a third gained 3 ps of GO
    to WLEN at ss and cost 1.3 uA in the supply run, so that change was
    dropped. GO to WLEN is set by the predecoder copy, not by the output
    stage.

5.5 Results after the rework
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
