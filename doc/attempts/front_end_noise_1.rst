Front-end noise, attempt 1 (kept)
=================================

Change
------

Each input PMOS is 60/0.2 um in 12 fingers, sized for the least A-weighted
noise with the gate tunnelling current counted. A larger gate lowers the
flicker noise but leaks more, and the pseudo-resistor must carry that
current within the 20 mV input DC error.

Run
---

``benches/front_end_noise.sp`` (.noise of the transconductor and bias) at
trim codes 8/8 with the ring held at 0.45 V by a stand-in source, on the
schematic, at each corner and at -20, 27 and 85 C. The figure is the
differential noise A-weighted over 20 Hz to 20 kHz and referred to the
microphone source through 2 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - typical
     - 47.5 uVrms
     - 52.9 uVrms
     - 59.9 uVrms
   * - slow
     - 37.2 uVrms
     - 42.2 uVrms
     - 48.8 uVrms
   * - fast
     - 65.9 uVrms
     - 71.7 uVrms
     - 80.6 uVrms

The input gate current is 21.9 pA at 27 C and 24.0 pA at 85 C (typical).
At typical and 27 C one side splits into the pseudo-resistor (32.2 uV, of
which 25.8 uV from its vcm-side device), the input PMOS (18.2 uV: flicker
13.6 uV, gate current 10.6 and 6.0 uV), the tracking loop (3.9 uV), the
settle switch (1.2 uV) and the degeneration (0.64 uV).

Outcome
-------

Kept. The row (5 uVrms) is missed by a factor of about 10. The floor is set
by the pseudo-resistor, which must carry the gate current with a conductance
of at least the gate current over 20 mV, and whose weak-inversion channel
noise in this kit's model is about 1.85 times 2qI. That puts the floor near
43 uVrms at typical even at exactly 20 mV of DC error.
