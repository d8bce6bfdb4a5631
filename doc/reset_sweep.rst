.. ---------------------------------------------------------------------------
.. reset_sweep.rst: reset during a write, swept across the write
.. ---------------------------------------------------------------------------

=====================
Reset during a write
=====================

RST_N is asserted reset_ns after the clock edge of a write of word 9 and
released at the falling clock edge, then all 16 words are read back. The sweep
(``make reset-sweep``, positions 0.1, 0.3, 0.6, 1.0 and 1.5 ns at ss, tt and ff)
has not been run yet, so this record holds no figure. The target replaces this
file with its table.
