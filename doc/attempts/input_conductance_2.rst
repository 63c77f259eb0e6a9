Input conductance, attempt 2 (dropped)
======================================

Change
------

Attempt 1 with the amplifier's sensing device on a body at vdd instead of
its source. Its threshold then rises with the supply's headroom above vcm,
which is largest at slow, so the replica's gate sits further under vcm at
slow than at fast, and the replica's current tilts with vcm as the input's
gate-to-drain voltage does. The replica was narrowed to 12 um to take up the
offset at typical.

Run
---

The deck of attempt 1, at each corner and at -20, 27 and 85 C, and at the
crossed corners ff with 1.08 V and ss with 1.32 V, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conductance
     - DC error, -20 / 27 / 85 C
   * - typical
     - 0.26 to 0.37 nS
     - 24.5 / 21.4 / 21.6 mV
   * - slow
     - 0.14 to 0.22 nS
     - 24.2 / 21.7 / 19.0 mV
   * - fast
     - 0.57 to 0.88 nS
     - 16.2 / 8.0 / -5.6 mV
   * - ff, 1.08 V
     - 0.38 to 0.80 nS
     - 47.9 mV at -20 C, 26.8 mV at 85 C
   * - ss, 1.32 V
     - 0.20 to 0.24 nS
     - 13.5 mV at -20 C, 20.2 mV at 85 C

Outcome
-------

Dropped. The body effect follows the supply, not the input's drain voltage,
so the offset of 56 to 85 mV tilts the wrong way at the crossed corners: at
ff and 1.08 V the replica's gate sits high like at slow while the input
PMOS leaks like at fast, and the error reaches 47.9 mV.
