.. ---------------------------------------------------------------------------
.. reset_sweep.rst: reset during a write, swept across the write
.. ---------------------------------------------------------------------------

=====================
Reset during a write
=====================

RST_N is asserted reset_ns after the clock edge of a write of word 9 and
released at the falling clock edge, then all 16 words are read back
(``reset_readback``, schematic, fast mode, each corner at its own supply and
temperature). ``make reset-sweep RESET_POSITIONS=0.1,0.3,1.0 RESET_JOBS=1``
was run once. Two of its nine runs were killed by the machine's
out-of-memory handler while other whole-macro runs shared the machine, so the
target refused to write its table, and the seven finished runs are recorded
here by hand. The table lists the bits of the 15 other words that changed.

======  =============  ================
Corner  reset_ns (ns)  Disturbed bits
======  =============  ================
ss      0.1            0
ss      0.3            0
ss      1.0            0
tt      0.1            not run (killed)
tt      0.3            0
tt      1.0            0
ff      0.1            0
ff      0.3            0
ff      1.0            not run (killed)
======  =============  ================

A run of the target that finishes replaces this file with its own table.
