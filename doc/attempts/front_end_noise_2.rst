Front-end noise, attempt 2 (dropped)
====================================

Change
------

A smaller input PMOS, 40/0.15 um, to cut the gate current and with it the
current that the pseudo-resistor must carry.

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
     - 45.8 uVrms
     - 51.5 uVrms
     - 58.9 uVrms
   * - slow
     - 37.5 uVrms
     - 42.8 uVrms
     - 49.8 uVrms
   * - fast
     - 62.0 uVrms
     - 67.9 uVrms
     - 77.4 uVrms

The input gate current falls to 15.9 pA at 27 C and 17.2 pA at 85 C
(typical).

Outcome
-------

Dropped. The noise moves by under 3%, because the flicker noise of the
smaller gate takes back most of what the lower gate current gives, and the
shorter device leaves too little headroom at the slow corner: vcm falls to
0.29 V, where the mirror's sink leaves saturation. The row is still missed
by a factor of about 10.
