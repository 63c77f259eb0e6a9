Input conductance, attempt 3 (not landed)
=========================================

Change
------

Attempt 1 with the pseudo-resistor's reference diodes and drops 27 um wide
(six times under the first design's conductance) and the replica 25 um wide
in five of the input pair's fingers. The amplifier's gate stays within 5 mV
of vcm. The design was drawn, and CI ran it at commit ead007f.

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

Not landed. The DC error holds its 20 mV budget at every corner and
temperature, and the noise meets the architecture's expectation (front-end
noise, attempt 4). The conductance misses 0.39 nS at typical and at fast,
and the current through the pseudo-resistor misses the budget at slow and
85 C and at fast and 85 C. Lowering the conductance further moves the DC
error past 20 mV (attempt 1), and the tilt that would let it fall does not
hold at the crossed corners (attempt 2).

The CI run of commit ead007f then showed why it cannot land as it is. In the
first design the gate current lifts each input about 15 mV above vcm at
fast, and the frequency trim's range was centred with that lift. With the
gate current cancelled, and over-cancelled at fast, the fast corner's
inputs sit 6 to 11 mV under vcm, its rings run 7.8 % faster at the trim's
probe codes, and the trim needs code -0.1. The trim clips at code 0, which
misses ``freq_trim_range`` (codes 2 to 13) and ``rest_frequency_margin``
(34.36 MHz at fast and 85 C against 33.5 MHz), both rows met by the landed
design. Slow already takes code 13. The two ends are 13 codes apart against
the 11 that the rows allow, so a shift of the range cannot help, and a
larger step misses the mirror's 4 % row. The same run also missed
``offset_mismatch`` in one sample (0.634 MHz against 0.6 MHz), with the
mismatch draws of the new devices.
