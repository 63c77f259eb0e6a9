Supply rejection, attempt 4 (dropped)
=====================================

Change
------

In the design of attempt 2, every device of each pseudo-resistor's gate loop
at twice its length and
width (the pair and the follower 2/1 um, the reference diode and the drop
54/1 um), and the loop's sink unit 1/8 um, for half the threshold mismatch
at the same ratios.

Run
---

``signoff sim signoff/osscar.toml supply_rejection --schematic`` at every
corner, five samples a corner, and the operating point and 1 mHz admittance
of ``input_node`` at each corner and temperature, on the schematic.

- Supply rejection at 217 Hz: 13.0 to 46.0 dB (worst at slow), at 1 kHz
  25.3 to 55.1 dB.
- Input conductance: 0.56 to 1.38 nS, highest at slow and -20 C.

Outcome
-------

Dropped. The longer channels moved the loop's weak-inversion ratios, so the
conductance rose two to five times, most at slow, and the input corners
with it. Matching the loop at a longer length needs the ratios set again from
the start, with the area of the gate loop four times larger.
