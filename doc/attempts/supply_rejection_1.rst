Supply rejection, attempt 1 (kept)
==================================

Change
------

The landed bias: the pseudo-resistor carries the whole input gate current,
and the input corners lie at 87 to 257 Hz (``input_node``).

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
     - 14.6 to 42.4 dB
     - 25.3 to 52.4 dB
   * - slow
     - 15.9 to 45.5 dB
     - 28.0 to 54.8 dB
   * - fast
     - 15.1 to 46.1 dB
     - 23.4 to 51.6 dB

Outcome
-------

Kept, because the design that raises it (attempt 2) cannot land yet. The
217 Hz row (30 dB) is missed in 9 of 15 samples and the 1 kHz row in 4. Each
input's corner lies near the ripple, so the halves' mismatch of conductance
sets the figure.
