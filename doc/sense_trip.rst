.. ---------------------------------------------------------------------------
.. sense_trip.rst: sense inverter trip point over corners
.. ---------------------------------------------------------------------------

=================================
MIMRO sense inverter trip point
=================================

1. Result
=========

The sense inverter of each column (1.57/0.18 um PMOS, 0.42/0.15 um NMOS) was
swept in DC with SAE low, so SN carries the master gate of the output flop as
in a read. The table gives the trip point minus VDD/2 in mV. The figures come
from the schematic, from ``make sense-trip`` (the ``sense_trip`` bench through
``signoff sim`` at every corner, 0 and 70 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode, corner supply, 0 C
     - Fast mode, 70 C
     - 1.1 V, 0 C
     - 1.1 V, 70 C
     - 1.3 V, 0 C
     - 1.3 V, 70 C
   * - tt (1.80 V)
     - -55.2
     - -11.4
     - -9.7
     - +21.9
     - -35.1
     - +5.0
   * - ss (1.62 V)
     - -37.7
     - +7.2
     - +20.5
     - +47.3
     - -10.2
     - +23.7
   * - ff (1.98 V)
     - -65.8
     - -21.6
     - -25.8
     - +10.5
     - -45.3
     - -1.3
   * - sf (1.62 V)
     - -152.6
     - -107.5
     - -112.8
     - -79.9
     - -137.3
     - -95.7
   * - fs (1.62 V)
     - +47.9
     - +92.7
     - +93.4
     - +124.0
     - +67.2
     - +106.0

The trip point lies below VDD/2 at most corners. The plan asked for a trip
above VDD/2 at every corner, and that rule is not kept.

2. Why the rule is dropped
==========================

The skew between the NMOS and PMOS corners moves the trip point by about
250 mV between sf and fs at 1.62 V, so a trip above VDD/2 at sf would put it
about 250 mV above VDD/2 at fs. At 1.1 V and fs that leaves about 300 mV of
read bitline above the trip, close to the 200 mV read-bitline margin. A longer
NMOS does not help in this kit, because its threshold falls with length. With
0.42/0.3 um and 0.42/0.5 um the sf trip at 1.62 V, 0 C moved by 0 and +28 mV
(DC sweep of a bare inverter with the kit's models, not committed). Only a
much weaker pull-down, such as a stacked pair, would reach the rule.

The rule was meant to make the single-ended read fast. The read does not
depend on the absolute trip point, because the replica detector is a copy of
the sense inverter and trips at the same level at every corner and
temperature. What the read needs is covered by rows that run at every corner.

.. list-table::
   :header-rows: 1

   * - Need
     - Row
   * - Read within 5 ns at ss, 1.62 V, 70 C
     - ``read_access_fast``
   * - Replica fires after the weakest cell has reached the flop
     - flop-margin rows of ``access_fast``, ``access_lv`` and the pattern benches
   * - Unselected cells cannot pull the bitline to the trip
     - ``rbl_margin`` and ``column_rbl_margin``
   * - The trip tracks between sense and detector under mismatch
     - ``readpath_mc`` mean and sigma rows
