Input conductance, attempt 1 (dropped)
======================================

Change
------

The cancellation as built, with the pseudo-resistor's reference diodes and
drops 33 um wide (nine times under the first design's conductance) and the
replica MOS capacitor 26 um wide. The amplifier first had its tail from four
pbias units and its load from two nbias units, whose currents differ by a
third, so the replica's gate sat 15 to 20 mV above vcm. Its load was then
made an NMOS mirror, which holds the gate within 5 mV of vcm.

Run
---

An operating point and a 1 mHz admittance of each input with the
transconductor, mirror and bias on the schematic, at codes 7/8 with the ring
held at 0.45 V, at each corner and at -20, 27 and 85 C, and at ff with
1.08 V. The deck was the first form of ``benches/input_node.sp``, outside
the project tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conductance
     - DC error, -20 / 27 / 85 C
   * - typical
     - 0.31 to 0.40 nS
     - 8.4 / 5.0 / 7.2 mV
   * - slow
     - 0.16 to 0.21 nS
     - 14.2 / 12.5 / 25.0 mV
   * - fast
     - 0.59 to 0.82 nS
     - -7.4 / -16.8 / -24.8 mV
   * - ff, 1.08 V
     - 0.54 to 0.90 nS
     - 16.0 mV at -20 C, 4.9 mV at 85 C

Outcome
-------

Dropped. The DC error leaves the 20 mV budget at slow and 85 C and at fast
and 85 C, on the locked fast corner too. The replica runs at zero drain
voltage and cannot see the input PMOS's gate-to-drain voltage, which moves
with vcm from -0.13 V at slow to +0.29 V at fast. Its current is 0.82 to 0.93
of the gate current at slow and 1.17 to 1.41 at fast, and the pseudo-resistor
must carry the difference. The conductance at fast is 0.18 to 0.35 nS even
without the pseudo-resistor, from the gate current's own dependence on the
input voltage.
