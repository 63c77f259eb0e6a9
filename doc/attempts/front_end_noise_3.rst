Front-end noise, attempt 3 (dropped)
====================================

Change
------

The input PMOS of attempt 1 (60/0.2 um), with the pseudo-resistor's bias
current 23% lower, so that it runs at a higher resistance and carries the
gate current with more DC drop and less channel noise.

Run
---

``benches/front_end_noise.sp`` at trim codes 8/8 with the ring held at
0.45 V, on the schematic, at each corner and at -20, 27 and 85 C, as for
attempt 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - typical
     - 43.8 uVrms
     - 48.7 uVrms
     - 55.2 uVrms
   * - slow
     - 34.5 uVrms
     - 39.0 uVrms
     - 45.1 uVrms
   * - fast
     - 61.0 uVrms
     - 66.5 uVrms
     - 75.0 uVrms

Outcome
-------

Dropped. The noise falls by about 8%, but the input DC error at the fast
corner and 85 C comes within about 1 mV of its 20 mV budget, and the row is
still missed by a factor of about 9. No setting of the pseudo-resistor that
holds the DC error brings the front end within reach of 5 uVrms.
