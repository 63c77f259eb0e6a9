Supply rejection, attempt 3 (dropped)
=====================================

Change
------

The pseudo-resistor's reference diodes and drops 33 um wide instead of 27 um,
which lowers its conductance by about a third and the input corners with it
(the bias of input conductance, attempt 1), in the design of attempt 2.

Run
---

``signoff sim signoff/osscar.toml supply_rejection --schematic`` at every
corner, five samples a corner, against the built design on the schematic in
the same run set.

.. list-table::
   :header-rows: 1

   * - Design
     - 217 Hz, worst to best
     - 1 kHz, worst
   * - attempt 2 (27 um)
     - 16.3 to 40.0 dB
     - 28.8 dB
   * - 33 um
     - 18.9 to 42.4 dB
     - 31.4 dB

Outcome
-------

Dropped. The rejection rises by about 2.6 dB, far from the 30 dB at 217 Hz,
and this bias lets the input DC error reach 25 mV at fast and 85 C (input
conductance, attempt 1). The schematic and the extracted netlists draw
different mismatch for the same seeds, so the worst samples differ between
this table and attempt 2.
