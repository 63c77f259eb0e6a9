Supply rejection, attempt 2 (not landed)
========================================

Change
------

The second input-node design, run in CI at commit ead007f (front-end noise,
attempt 4, and input conductance, attempt 3): the gate current cancelled by a replica and the
pseudo-resistor about six times under its first conductance, which lowers
the input corner from 100 to 247 Hz to 17 to 73 Hz.

Run
---

``signoff sim signoff/osscar.toml supply_rejection`` at every corner, every
block from its extracted layout, five fixed-seed mismatch samples a corner.
The figure is the differential signal transfer over the differential
transfer from the board supply, both as ring currents, with the gates held
through their 2 pF sources and the rings held at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 217 Hz
     - 1 kHz
   * - typical
     - 25.5 to 37.0 dB
     - 38.5 to 46.9 dB
   * - slow
     - 27.9 to 39.6 dB
     - 39.8 to 48.1 dB
   * - fast
     - 23.6 to 34.4 dB
     - 36.5 to 44.9 dB

Each ring current moves by 432 to 478 uA/V of vdd at 217 Hz, about as much
as by a differential signal (414 to 458 uA/V), and the difference between
the rings falls about as 1/f up to 1 kHz.

Outcome
-------

Not landed, because the design moves the fast corner's rest frequency past
the frequency trim's range (input conductance, attempt 3). The 217 Hz row
(30 dB) is missed in 8 of 15 samples, and the 1 kHz row is met. The halves
differ mostly through their input corners, whose conductance spreads by
about 20 % over the samples (``input_node``, 0.33 to 0.53 nS at typical),
through the small devices of each pseudo-resistor's gate loop.
