Input conductance, attempt 3 (kept)
===================================

Change
------

Attempt 1 with the pseudo-resistor's reference diodes and drops 27 um wide
(six times under the first design's conductance) and the replica 25 um wide
in five of the input pair's fingers. The amplifier's gate stays within 5 mV
of vcm. This is the design in ``spice/bias.sp``.

Run
---

``signoff sim signoff/osscar.toml input_node --corner C`` for each corner,
every block from its extracted layout, at -20 and 85 C and over the five
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conductance, -20 / 85 C
     - Residual, -20 / 85 C
     - DC error, -20 / 85 C
   * - typical
     - 0.39 / 0.48 nS
     - 2.3 / 3.2 pA
     - 6.8 / 8.1 mV
   * - slow
     - 0.22 / 0.29 nS
     - 1.9 / 4.6 pA
     - 9.5 / 17.8 mV
   * - fast
     - 0.73 / 0.95 nS
     - 0.5 / 7.3 pA
     - 1.3 / 11.3 mV

The DC error over the five samples at typical is 4.3 to 6.3 mV.

Outcome
-------

Kept. The DC error holds its 20 mV budget at every corner and temperature,
and the noise meets the architecture's expectation (front-end noise, attempt
4). The conductance misses 0.39 nS at typical and at fast, and the residual
misses 4.4 pA (the lowest conductance, 0.22 nS at slow and -20 C, times
20 mV) at slow and 85 C and at fast and 85 C. Lowering the conductance
further moves the DC error past 20 mV (attempt 1), and the tilt that would
let it fall does not hold at the crossed corners (attempt 2). A replica that
sees the input PMOS's drain voltage would need its channel current, about 2
uA for each micrometre of width, or a port to the ring supply.
