Front-end noise, attempt 4 (not landed)
=======================================

Change
------

The second input-node design, built, drawn and run in CI at commit ead007f.
A MOS capacitor on the replica's source, its
gate held at vcm by a small amplifier, tunnels as the input gate does. A
reference sink takes that current, and a matched sink on each input copies
it, so the pseudo-resistor carries only the residual. The pseudo-resistor's
reference diodes are 27 um wide instead of 11 um, which sets its conductance
about six times lower than in attempt 1. The input PMOS is attempt 1's.

Run
---

``signoff sim signoff/osscar.toml front_end_noise --corner C --at
temp=-20,27,85`` for each corner, every block from its extracted layout,
trim codes 7/8 with the ring held at 0.45 V by a stand-in source. The figure
is the differential noise A-weighted over 20 Hz to 20 kHz and referred to the
microphone source through 2 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - typical
     - 30.3 uVrms
     - 33.5 uVrms
     - 38.0 uVrms
   * - slow
     - 25.3 uVrms
     - 28.0 uVrms
     - 31.9 uVrms
   * - fast
     - 41.1 uVrms
     - 45.9 uVrms
     - 53.0 uVrms

At typical and 27 C the input gate current is 17.9 pA, and one side splits
into the input PMOS (17.1 uV: flicker 13.5 uV, gate current 9.1 and 5.4
uV), the pseudo-resistor (13.4 uV, of which 10.1 uV from its vcm-side
device), the cancelling sink (9.3 uV, its own shot noise), the settle switch
(1.0 uV) and the degeneration (0.7 uV). The replica, the reference sink and
the amplifier print under 1e-5 uV, because their noise reaches both inputs
alike through the sinks' shared source and leaves the differential output.

Outcome
-------

Not landed. 33.5 uVrms at typical and 27 C meets the architecture's
expectation of at most 36 uVrms for this design, from 52.9 uVrms, and the
row (5 uVrms) would still be missed by a factor of about 7, with the input
gate current's shot noise, counted twice because the cancelling sink adds its
own, and the input PMOS's flicker noise as the floor. The design moves the
fast corner's rest frequency past the frequency trim's range (input
conductance, attempt 3), so attempt 1 stays in the landed design.
