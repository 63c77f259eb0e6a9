Datasheet
=========

Osscar digitises a capacitive MEMS microphone for the interface die of a
digital microphone. It is an open-loop ring-oscillator VCO-ADC on IHP SG13G2
with sg13_lv devices only, one supply of 1.08 to 1.32 V and a range of -20 to
85 C.

Each side of the differential microphone reaches the gate of a degenerated
PMOS transconductor through its own 2 pF, with no buffer. The transconductor
current is the supply current of an 11-stage single-ended ring, so the ring
turns input voltage into frequency and its phase integrates the input. Every
ring phase reaches logic levels through a level shifter that takes phase i as
its true input and phase i+1 as its complement, so the rings need no replica
regulator. A SystemVerilog quantizer captures the 11 shifted phases of each
ring and a 7-bit cycle counter on every edge of the 3 MHz clock, which gives
22 steps per ring cycle, and puts out the difference of the two rings' counts
as a 10-bit two's-complement word at 3 MS/s. A test mode sums one ring's
count over 16 clock periods, so a wafer tester can read each part's rest
frequency and gain and set the two 4-bit trims.

::

              2 pF                                                3 MHz clk
   mic_p ----||--+-- inp --[transconductor P]--> ring P --LS x11--+
                 |                |                               |   +-----------+
             pseudo-R         gain_trim                           +-->| quantizer |--> data[12:0]
                 |                |                               |   |   (RTL)   |--> valid
           bias (vcm) <-- mirror <-- iref, freq_trim              |   +-----------+
                 |                |                               |         |
             pseudo-R         gain_trim                           |       settle --> bias
                 |                |                               |
   mic_n ----||--+-- inn --[transconductor N]--> ring N --LS x11--+

The bias holds each input at its DC level (vcm) through a MOS
pseudo-resistor. vcm comes from a replica of one transconductor half, fed by
the programmable mirror, so the input PMOS carries a fixed multiple of the
replica current whatever the supply and threshold.

Pins
----

The IP is the analog channel together with the quantizer. ``settle`` and the
22 ring phases run between the two and are not brought out.

.. list-table::
   :header-rows: 1
   :widths: 16 8 24 52

   * - Pin
     - Dir
     - Domain or level
     - Description
   * - ``inp``, ``inn``
     - in
     - analog, DC at vcm
     - Microphone inputs, each driven by its side of the MEMS through 2 pF.
       A positive differential input (``inp`` above ``inn``) gives a
       positive word.
   * - ``iref``
     - in
     - analog current
     - Reference current, 5 uA into the pin from a source referred to vdd.
       The pin is pulled to vss while ``en`` is low.
   * - ``clk``
     - in
     - vdd logic, 3 MHz
     - Sample clock. The capture, sum and output registers run on its rising
       edge.
   * - ``rst_n``
     - in
     - vdd logic, asynchronous
     - Reset, active low. It is asserted asynchronously and released through
       two clk edges.
   * - ``en``
     - in
     - vdd logic, asynchronous
     - Channel enable. It switches the transconductor, mirror, bias and rings
       directly and is synchronised by two clk edges for the quantizer.
   * - ``test_mode``
     - in
     - vdd logic, asynchronous
     - High selects the 16-period sum of one ring instead of the word.
       Synchronised by two clk edges.
   * - ``ring_select``
     - in
     - vdd logic, asynchronous
     - Ring summed in test mode (0 for P, 1 for N). Synchronised by two clk
       edges.
   * - ``gain_trim[3:0]``
     - in
     - vdd logic, static
     - Degeneration of both transconductor halves and of the replica. A
       higher code gives less degeneration and more gain.
   * - ``freq_trim[3:0]``
     - in
     - vdd logic, static
     - Mirror ratio, which sets the rest current and rest frequency. A
       higher code gives more current.
   * - ``data[12:0]``
     - out
     - clk, registered
     - x_n - x_p in normal mode, 10-bit two's complement sign-extended to
       13 bits. In test mode the selected ring's count summed over 16
       periods, unsigned.
   * - ``valid``
     - out
     - clk, registered
     - High for one clk period with each new word, which is every period in
       normal mode and every 16th in test mode.
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - The one supply of the channel and the quantizer.
   * - ``vss``
     - supply
     - 0 V
     - Ground and substrate.

The trim pins drive the analog blocks directly. They are neither
synchronised nor seen by the quantizer, so a code change does not restart a
test-mode sum.

The benches drive the logic pins from inverter pairs on their own supply,
feed ``clk`` through 50 Ohm with 1 ns edges and ``iref`` from a PMOS current
source, and read ``data`` and ``valid`` at each clk falling edge.

Supply network
~~~~~~~~~~~~~~

Every figure in this datasheet assumes the supply network below, which is the
chip's side of the integration and not part of the IP. The whole-channel
benches feed ``vdd`` and ``vss`` through it (``package`` in
``benches/parts.sp``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Requirement
   * - Supply
     - 1.08 to 1.32 V at the board
   * - Bond wire and lead, each of ``vdd`` and ``vss``
     - at most 0.3 Ohm and 1 nH
   * - On-die decoupling between ``vdd`` and ``vss``
     - 73 pF of MIM capacitance: 5.4 pF bare for the fastest edges, and
       68 pF behind an rppd of about 6.6 Ohm that damps the resonance of the
       bond inductance with the capacitance (peak impedance 7.7 Ohm)

The two rings draw their current from the same ``vdd`` at nearly the same
frequency, so the decoupling also sets how strongly they can pull each
other. The linearity staircase, which includes 0 and +-10 mV, runs through
this network.

Supply ripple
~~~~~~~~~~~~~

Above the input corner each input gate is held by its 2 pF source, while the
degenerated source of the input PMOS follows ``vdd``. Ripple on ``vdd``
therefore reaches each half as a full-size input, and each ring current moves
by about as much per volt of ``vdd`` as per volt of differential signal
(244 to 428 uA/V at 217 Hz, against 252 to 400 uA/V of differential signal). Both halves see the same ripple, so the output
word rejects it only as far as the two halves match. They differ mostly
through their input corners, which the pseudo-resistors' conductance sets
against the 2 pF sources and which lie near the ripple (87 to 257 Hz). The
rejection is 14.6 to 46.1 dB at 217 Hz and 23.4 to 54.8 dB at 1 kHz over
five mismatch samples at each corner (``supply_rejection`` in the CI run
below, extracted).

The chip must keep the ripple on the board supply under 1.5 mVpp for a sine
anywhere from 20 Hz to 20 kHz. The A-weighted level of such a ripple,
referred to the microphone source, then stays under the front end's own
noise at every corner. The model bench finds the largest such ripple from
its own .ac runs of the front end with the five mismatch seeds, taking the
worst sample. The table comes from the model bench in the CI run of commit
caecad8, with its transfers from the extracted blocks. The figures assume the
supply network above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest sine ripple under the noise
     - At
     - 100 mVpp square at 217 Hz, at the source
   * - typical, -20 / 27 / 85 C
     - 1.59 / 2.04 / 2.65 mVpp
     - 423 to 433 Hz
     - 3.35 / 2.90 / 2.50 mVrms
   * - slow, -20 / 85 C
     - 1.80 / 2.80 mVpp
     - 372 to 387 Hz
     - 2.68 / 2.19 mVrms
   * - fast, -20 / 85 C
     - 1.52 / 2.63 mVpp
     - 501 to 503 Hz
     - 3.96 / 2.83 mVrms

A GSM burst of 100 mVpp at 217 Hz, taken as a square wave, stands 32 to
37 dB above the front-end noise at the source, so the chip's regulation must
take it down by that much before it reaches ``vdd``. The second input-node
design (Limits not met) raised the rejection at 217 Hz to 23.6 to 39.6 dB
(CI run of commit ead007f, extracted).

Normal operation
----------------

Enable and start-up
~~~~~~~~~~~~~~~~~~~

With ``en`` low the mirror, the bias and both rings are off, ``settle`` is
high and ``valid`` is low. While ``settle`` is high a switch on each input
ties it to vcm, so the inputs start at their DC level instead of waiting
milliseconds for the pseudo-resistors.

We number clk rising edges from the first one that samples ``en`` high
(edge e). A host releases ``rst_n`` first. The first edge that can sample
``en`` is the third one after ``rst_n`` rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - before e
     - ``en`` rises. The mirror, bias and rings start at once.
   * - e + 3
     - ``settle`` falls, 1.0 to 1.33 us after ``en``.
   * - e + 6
     - First word with ``valid`` high. It spans the capture interval from
       edge e + 3 to edge e + 4.
   * - e + 21
     - First test-mode sum when ``test_mode`` is already high.

The rings must oscillate within 2 us of ``en``. The ``startup`` bench
measured 0.57 to 0.73 us for both rings to stay within 2% of their settled
period. vcm and the inputs come within 2 mV of their operating point 0.66 to
0.94 us after ``en`` from every node at 0 V (``bias_startup``, extracted),
so the bias has settled before ``settle`` falls. The inputs then take
milliseconds to reach their operating point above vcm (see the trim
procedure's wait).

When ``en`` falls before edge f, the rings stop at once while ``settle``
rises only on edge f + 2 and ``valid`` stays high through edge f + 4. The
words registered on edges f + 2 to f + 4 span the stop and must be
discarded.

Output word
~~~~~~~~~~~

Each ring's count x is its phase advance between two captures in steps of
1/22 cycle, 22 f / 3 MHz, which is 220 at the 30 MHz rest frequency. The
word is x_n - x_p, 10-bit two's complement sign-extended into
``data[12:0]``. A positive input on ``inp`` slows the P ring, so a positive
differential input gives a positive word.

A word registered on edge m is the phase advance between the captures at
edges m - 3 and m - 2, because the captures pass through a second register
stage against metastability. ``valid`` is high for the clk period after
each word, which in normal mode is every period.

Each ring count saturates at 511 (69.8 MHz), and the phase is kept modulo
2816 steps, which aliases only above 384 MHz. An overload therefore clips
instead of folding back, and the word stays within +-511.

Full scale and input
~~~~~~~~~~~~~~~~~~~~

Full scale is 240 mVrms differential at the microphone source, which peaks
at +-340 mV. The channel is designed for a signed span of 440 codes over
-340 to +340 mV (88 MHz/V per input at the source, about 106 MHz/V at the
gate), and a typical part trimmed to codes 8/7 spans 436 codes
(``channel``, CI run below).

The pseudo-resistor must carry the input gate's tunnelling current (about
16 to 19 pA at typical over -20 to 85 C) with a small drop, so it is well under a teraohm
and the input high-pass corner lies near 100 Hz rather than below 1 Hz. The
model bench reads the pseudo-resistor's conductance at rest from its swept
current-voltage curve and the input capacitance (about 54 fF) from an ac
run, which put the corner at 156 Hz at typical and 27 C, 100 to 125 Hz at
slow and 228 to 247 Hz at fast, over -20 and 85 C (model, on the extracted
bias). Beyond about 40 mV the pseudo-resistor saturates, so a full-scale
tone moves both inputs up by several mV of common mode and distorts below
1 kHz (model figures below).

Trim and test mode
------------------

Both codes are set per part on a wafer tester at 1.2 V and 27 C, in the
order below, and then held over supply and temperature. ``osscar/trim.py``
runs the same search on the transistor benches, with ring frequencies read
from the transient instead of test-mode sums.

#. Wait. The inputs must have settled to their operating point before any
   sum is read, because the gate current lifts each input above vcm, and the
   rings run slower there than with the inputs at vcm. The lift is 6.5 to
   12.0 mV and the input node's time constant 0.62 to 1.83 ms (input corner
   257 to 87 Hz) over the corners at -20 and 85 C (``input_node``, CI run of
   commit caecad8, every block extracted, with the channel's wire
   estimates). Read the first sum at least 10 ms after ``settle`` falls,
   which is 5.5 time constants at the slowest corner.
#. Frequency code. With gain code 8, no input, ``test_mode`` high and
   ``ring_select`` low, read the P ring's sum at frequency code 4, then set
   code 12, restart as below and read it again. Each sum gives
   f = sum x 3 MHz / 352. Interpolate linearly between the two codes. The
   target at 27 C is 29.48 MHz, the frequency whose -20 and 85 C ends lie
   equally far inside the 25.5 to 34.5 MHz window, with the ring's frequency
   at -20 C and at 85 C over that at 27 C taken as 0.929 and 1.106
   (characterised at typical). Of the two codes around the target, take the
   one whose predicted ends, its interpolated frequency times each ratio,
   leave the larger worst-case margin to the window, clipped to 0 to 15.
#. Gain code. Set the chosen frequency code and restart as below. At gain
   code 8, set the source of ``inp`` to +0.1 V and then to -0.1 V from its
   rest level, and read a P ring sum at each level. The gain at the source
   is the frequency at -0.1 V less the frequency at +0.1 V, over 0.2 V. The
   new code is the one whose predicted gain lies nearest 88 MHz/V. The
   prediction scales the measured gain by the ratio of the source
   impedances, each the code's degeneration plus the input device's 1/gm
   (the ladder table in ``osscar/trim.py``, from operating points at
   typical, 1.2 V and 27 C).
#. Both codes are held on the trim pins by fuses or bonding.

A sum registered on edge m covers the captures from edge m - 18 to edge
m - 2. A trim code change moves vcm, but each input follows it only with the
input node's time constant, so a sum read within milliseconds of the change
still shows the old code. After each code change the tester therefore
restarts: it takes ``en`` low for at least three clk periods and high again,
so that ``settle`` ties the inputs to the new vcm, and reads the next sum at
least 10 ms after ``settle`` falls, as in step 1. After an input step it
discards the sum in progress and reads the next whole one; the step decays
towards vcm by at most about 0.9% in each 5.33 us sum.

Mode changes
~~~~~~~~~~~~

``test_mode`` and ``ring_select`` pass through a two-stage synchroniser, so
the quantizer keeps its old setting for two edges after a change. On the
third edge it drops the word and restarts the sum. Edge k below is the first
clk rising edge that samples the new pin level.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Edge
     - ``test_mode`` rises
     - ``ring_select`` changes in test mode
     - ``test_mode`` falls
   * - k, k + 1
     - ``valid`` high, normal words
     - ``valid`` high only if a sum of the old ring completes there
     - ``valid`` high only if a sum completes there
   * - k + 2
     - ``valid`` low
     - ``valid`` low
     - ``valid`` low
   * - k + 3
     - ``valid`` low
     - ``valid`` low
     - first normal word, spanning edge k to edge k + 1
   * - k + 4 to k + 17
     - ``valid`` low
     - ``valid`` low
     - normal words on every edge
   * - k + 18
     - first sum, captures from edge k to edge k + 16
     - first sum of the new ring, captures from edge k to edge k + 16
     - normal words on every edge
   * - later
     - a sum every 16 edges (k + 34, k + 50)
     - a sum every 16 edges
     - normal words on every edge

The first sum therefore covers only capture intervals after the change.
``data`` holds its last value while ``valid`` is low, so it is read only
with ``valid`` high. A sum that completes on edge k or k + 1 is a whole
16-period sum of the old setting.

The tester drives ``test_mode`` and ``ring_select`` half a period ahead of
clk edge k and discards every word registered on edges k to k + 2. The next
word with ``valid`` high is the first one of the new setting, a sum on edge
k + 18 or a normal word on edge k + 3.

Note that waiting for ``valid`` to fall works as a marker only when
``test_mode`` rises. After a ``ring_select`` change or when ``test_mode``
falls, a sum of the old setting can still arrive with ``valid`` high on edge
k or k + 1. A pin that changes within the setup time of edge k can be taken
on edge k + 1 instead, which moves every edge in the table by one.

The sequence is read from the quantizer's RTL. ``tests/test_test_mode_sequence.py``
holds every edge of the table to the quantizer's cycle model, with the two
rings at distinct frequencies so that a word and a sum differ in value, and
``logic_bench`` compares the RTL with the model on every clk edge through the
same mode changes (0 failures in the CI run below).

Electrical characteristics
--------------------------

Every figure in the table comes from the CI run of commit caecad8 (``.ci/run``
on a clean clone, whose ``make test`` runs ``signoff run`` on every
configuration in ``signoff/``). The corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs
passives). Rows marked -20/85 C also run at both ends of the temperature
range at every corner. Min and max are the extremes over every corner,
temperature and sample of the row, and typ is the typical corner's figure
where the row has one. Power is specified at typical and 1.2 V only.

The level column names what was simulated:

- ``extracted`` is every analog block as extracted from its layout
  (capacitance only, fingers merged), with the channel's wires between the
  blocks as estimates, or the blocks that a bench needs in that form with
  stand-ins for the rings.
- ``routed`` is the routed logic of the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 9 27 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench and conditions
     - Level
   * - Signed code span, -340 to +340 mV at the source
     - 432
     - 436
     - 458
     - codes
     - ``channel``, production trim (8/7 at typical), whole channel with the
       co-simulated quantizer
     - extracted
   * - Rest frequency, trimmed, -20/85 C
     - 27.2
     -
     - 33.2
     - MHz
     - ``rest_frequency``, production trim, then both rings
     - extracted
   * - Linearity deviation over +-340 mV
     - 0.25
     - 0.27
     - 0.35
     - % of span
     - ``linearity``, gain code 15, supply through the package
     - extracted
   * - Linearity deviation, 5 mismatch samples
     - 0.22
     -
     - 0.30
     - % of span
     - ``linearity`` at typical, fixed seeds
     - extracted
   * - Differential offset, 5 mismatch samples
     - -0.518
     -
     - 0.306
     - MHz
     - ``linearity`` at 0 V, typical, fixed seeds
     - extracted
   * - Start-up from ``en``
     - 0.57
     - 0.63
     - 0.73
     - us
     - ``startup``, codes 0/0, both rings within 2% of their period
     - extracted
   * - Test-mode count error
     - 0.007
     - 0.007
     - 0.020
     - % of count
     - ``test_count``, P ring with the co-simulated quantizer, codes 8/8
     - extracted
   * - Power, total, frequency code 15
     -
     - 655
     -
     - uW
     - analog plus logic, typical and 1.2 V only
     - extracted and routed
   * - Power, analog, frequency code 15
     -
     - 459
     -
     - uW
     - ``power``, with the 5 uA reference
     - extracted
   * - Power, total, trimmed code 8
     -
     - 584
     -
     - uW
     - the same, at the code that typical picks
     - extracted and routed
   * - Power, logic
     -
     - 196
     -
     - uW
     - the routed design's power report, rings at 30 MHz
     - routed
   * - Ring edge spacing error
     - 0.126
     - 0.126
     - 0.207
     - step
     - ``ring_edges``, ring with its shifters at 15, 30 and 45 MHz
     - extracted
   * - Bias start-up from ``en``, every node from 0 V
     - 0.66
     - 0.74
     - 0.94
     - us
     - ``bias_startup``, codes 0/0, vcm and inputs within 2 mV
     - extracted
   * - Tracking-loop phase margin
     - 97.1
     - 99.3
     - 106.0
     - degrees
     - ``loop_gain``, Tian's method, codes 8/8
     - extracted
   * - Mirror-loop phase margin
     - 100.3
     - 100.9
     - 101.9
     - degrees
     - ``loop_gain``
     - extracted
   * - Pseudo-resistor gate loop, peak under 0 dB
     - 8.06
     - 8.52
     - 8.97
     - dB
     - ``loop_gain``
     - extracted
   * - Pseudo-resistor gate start-up
     - 5.9
     - 6.5
     - 19.3
     - us
     - ``bias_startup``
     - extracted
   * - Input DC error
     - 6.5
     - 9.0
     - 12.0
     - mV
     - ``bias_input_error``, gain code 7, frequency code 8
     - extracted
   * - Front-end noise, A-weighted at the source, -20/85 C
     - 37.2
     -
     - 76.2
     - uVrms
     - ``front_end_noise``, an estimate from .noise, frequency code 8, gain
       code 7. Limit 5 uVrms, not met.
     - extracted
   * - Input DC error, -20/85 C
     - 6.5
     -
     - 12.0
     - mV
     - ``input_node``, gain code 7, frequency code 8
     - extracted
   * - Input DC error, 5 mismatch samples
     - 8.1
     -
     - 10.6
     - mV
     - ``input_node`` at typical, fixed seeds
     - extracted
   * - Input conductance at rest, -20/85 C
     - 1.13
     -
     - 3.57
     - nS
     - ``input_node``, 1 mHz admittance of each input. Limit 0.39 nS, not met.
     - extracted
   * - Input high-pass corner, -20/85 C
     - 87
     -
     - 257
     - Hz
     - ``input_node``, differential ring current against the source. Limit
       30 Hz, not met.
     - extracted
   * - Current through the pseudo-resistor, -20/85 C
     - 7.3
     -
     - 41.5
     - pA
     - ``input_node``. Limit 3.1 pA, not met.
     - extracted
   * - Supply rejection at 217 Hz, 5 mismatch samples a corner
     - 14.6
     -
     - 46.1
     - dB
     - ``supply_rejection``, .ac from the board supply against the signal.
       Limit 30 dB, not met.
     - extracted
   * - Supply rejection at 1 kHz, 5 mismatch samples a corner
     - 23.4
     -
     - 54.8
     - dB
     - ``supply_rejection``. Stretch 30 dB, not met.
     - extracted

The power at frequency code 15 divides over the blocks' own supply pins as
follows (``power``, same run). The mirror's output current is drawn through
the bias, so the mirror's own pin carries only its inverter's leakage.

.. list-table::
   :header-rows: 1

   * - Block
     - Code 15
     - Trimmed code 8
   * - Transconductor and both rings
     - 353.9 uW
     - 295.7 uW
   * - Level shifters, both rings
     - 65.9 uW
     - 58.6 uW
   * - Bias, with the mirror's output current
     - 33.6 uW
     - 28.0 uW
   * - Reference current
     - 6.0 uW
     - 6.0 uW
   * - Logic, routed report
     - 195.5 uW
     - 195.5 uW
   * - Total
     - 655.0 uW
     - 583.8 uW

The logic is the largest share after the rings. Its registers clocked by the
rings cost about 1.9 uW each at 30 MHz, which is why the ring domains hold
only their two counters each.

The routed logic meets timing with a 5% derate (0.353 ns of slack at slow
and 0.118 ns at fast) and routes with no violation. The four analog blocks
take 20 693 um2 (``doc/layout.rst``), not counting the wires between them.

Model figures
~~~~~~~~~~~~~

The model's figures come from the model bench in the same CI run, at -20
and 85 C as well as each corner's own temperature. The model takes its
parameters from block runs of the extracted blocks at the same corner, and
the bench picks its trim codes by the production trim at the corner's
process (8/7 at typical, 13/12 at slow, 3/3 at fast).

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 10 24

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Total noise, A-weighted at the source, -20/85 C
     - 39.4
     - 51.8
     - 72.9
     - uVrms
     - at most 7, not met
   * - Front-end part (.noise estimate)
     - 39.3
     - 51.7
     - 72.8
     - uVrms
     -
   * - Both rings' frequency noise (white, flicker)
     - 2.53
     - 2.99
     - 3.77
     - uVrms
     - architecture's share 3.5
   * - Quantization noise of both rings
     - 0.90
     - 1.01
     - 1.06
     - uVrms
     - at most 1.2 (project row)
   * - Oscillator gain at the source, per input
     - 87.6
     - 88.2
     - 92.3
     - MHz/V
     -
   * - Gain against the transistors' transient
     - 0.25
     - 0.49
     - 0.89
     - %
     - at most 3
   * - THD, 240 mVrms differential, 1 kHz
     - 0.44
     - 0.51
     - 0.68
     - %
     - under 1 (stretch)
   * - THD, 240 mVrms differential, 100 Hz
     - 2.9
     - 4.3
     - 5.2
     - %
     - under 1 (stretch), not met
   * - A-weighted SNR at 12 mVrms
     - 45.8
     - 48.4
     - 50.5
     - dB
     - at least 67 (stretch), not met
   * - Input high-pass corner
     - 100
     - 156
     - 247
     - Hz
     -
   * - Input capacitance per side
     - 52.9
     - 54.0
     - 55.4
     - fF
     -

The dynamic range that follows from the total noise is 20 log(240 mV /
51.8 uV) = 73 dB-A at typical and 70 dB-A at fast and 85 C.

Published converters
~~~~~~~~~~~~~~~~~~~~

"A 381.4 uW 114dB-A DR Companding VCO-ADC for MEMS Microphones using a
Multirate Architecture" (Table I) lists a two-channel companding VCO-ADC in
130 nm CMOS at 381.6 uW and 3 MS/s with 114.3 dB-A of dynamic range, and
the open-loop VCO-ADC of its reference [6] at 438.1 uW and 3.072 MS/s with
108 dB-A. Both take a high-impedance input, as Osscar does. Osscar is a
single open-loop channel at 655 uW and 3 MS/s on one 1.08 to 1.32 V supply,
and its dynamic range of about 73 dB-A on the model is set by the front-end
noise.

Limits not met
--------------

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 44

   * - Row
     - Limit
     - Best figure
     - Status and reason
   * - ``front_end_noise``
     - at most 5 uVrms
     - 37.2 to 76.2 uVrms (CI run above, worst at fast and 85 C)
     - Out of reach on sg13_lv. The pseudo-resistor must carry the 2 nm
       input gate's tunnelling current within the 20 mV input DC error, and
       its channel noise, the gate current's shot noise and the PMOS flicker
       noise set a floor near 43 uVrms at typical. Three attempts are
       recorded (design notes, Front-end noise). The lowest worst-corner
       figure among them is 75.0 uVrms (attempt 3, schematic), which was
       dropped because it left about 1 mV of the DC error budget at fast and
       85 C. A fourth, the second input-node design, gave 25.3 to 53.0 uVrms
       (33.5 at typical and 27 C, ``signoff sim``, extracted) and is not
       landed (above).
   * - ``total_noise``
     - at most 7 uVrms, model
     - 39.4 uVrms (slow, -20 C); 72.9 uVrms at fast and 85 C
     - Out of reach, because the total contains the front-end noise. The
       same three attempts stand for it.
   * - ``snr`` (stretch)
     - at least 67 dB at 12 mVrms, model
     - 50.5 dB (slow, -20 C)
     - The front-end noise sets it. A stretch row is printed and gates
       nothing.
   * - ``thd_100hz`` (stretch, project row)
     - under 1% at 240 mVrms and 100 Hz, model
     - 2.9 %
     - The pseudo-resistor saturates, and its corner with the input node
       lies at 100 to 247 Hz.
   * - ``ring_noise`` (stretch, project row)
     - at most 3.5 uVrms, model
     - 2.53 uVrms (slow); 3.53 at typical and 85 C, 3.77 at fast and 85 C
     - The architecture's share for the rings. The flicker part is 1.4 to
       2.5 uVrms of it.
   * - ``input_conductance``, ``input_corner``, ``input_residual``
       (project rows)
     - at most 0.39 nS, 30 Hz and 3.1 pA
     - 1.13 to 3.57 nS, 87 to 257 Hz, 7.3 to 41.5 pA
     - The landed pseudo-resistor carries the whole gate current. The
       second input-node design, which cancels the gate current with a
       replica MOS capacitor and matched sinks, reached 0.22 to 0.95 nS,
       17 to 73 Hz and 0.5 to 7.3 pA with the DC error within 17.8 mV (CI
       run of commit ead007f, extracted), and 33.5 uVrms of front-end noise
       at typical and 27 C (``signoff sim``, extracted). It is not landed:
       without the gate current's lift at fast, the fast corner's rings run
       7.8 % faster and the frequency trim needs code -0.1. Three attempts
       are recorded (``doc/attempts``).
   * - ``supply_rejection`` (project row)
     - at least 30 dB at 217 Hz, 5 samples a corner
     - 14.6 dB (typical); 23.6 dB in the second input-node design (CI of
       ead007f, extracted)
     - The halves' input corners lie near the ripple. Four attempts are
       recorded (``doc/attempts``).
   * - ``supply_rejection_1khz`` (stretch, project row)
     - at least 30 dB at 1 kHz
     - 23.4 dB (fast); 36.5 dB in the second input-node design (CI of
       ead007f, extracted)
     - As at 217 Hz.
   * - Frequency trim step (design budget)
     - at most 3%
     - 3.04 and 3.08 % from code 0 to 2 at typical, at most 2.82 % above
     - Open (``freq_code_sweep``, every block extracted). No corner's trim
       picks those codes, and the mirror's own current step meets its 4 %
       row.
   * - Rest current against supply (design budget)
     - 1% of rest frequency for supply
     - -3.2% and +2.5% of ring current from 1.08 to 1.32 V
     - Open. Operating points at typical on the schematic, taken before the
       trims were re-centred and the bias current doubled. The input DC
       error and the input pair's channel-length modulation make most of
       it. The rest-frequency row holds at every corner.
   * - Shifter delay at 45 MHz (design budget)
     - at most 2 ns at slow
     - 2.49, 2.78 and 2.49 ns at typical, slow and fast
     - Open. The edges still hold 0.25 step of uniform (``ring_edges``,
       extracted).
   * - Ring headroom at slow (design budget)
     - ring supply at most 0.52 V at 45 MHz
     - 0.525 V
     - Open (``ring_edges`` at slow, extracted). It is set by the ring
       stages.

Biasing the pseudo-resistor several thermal voltages past zero would carry
the gate current with shot noise alone, for about 30 uVrms in all by the
estimate of design review L4. It has not been built, so it has no measured
figure.

Curves
------

``doc/plot_curves.py`` generates every plot below except the layout, which
``layout/plot.py`` renders from the GDS. The runs behind them are those of
``make curves`` on commit caddf76, each at typical (tt, 1.2 V, 27 C unless
the caption says otherwise), when the transconductor, mirror and bias were
still schematics and the benches started at ``en``. They have not been run
again on the drawn core, so their figures differ from the tables above by
up to a few percent.

.. figure:: linearity.png

   Differential ring frequency against differential input over +-340 mV,
   from ``linearity`` at gain code 15 (schematic front end, extracted ring):
   108.8 MHz/V and 0.23 % of span from the line.

.. figure:: rest_frequency_code.png

   Rest frequency of the P ring against frequency trim code at gain code 7,
   from ``freq_code_sweep`` (schematic front end, extracted ring): 24.2 to
   35.4 MHz, 30 MHz near code 7.6.

.. figure:: front_end_noise.png

   Front-end noise density referred to the differential source at 85 C, an
   estimate from ``front_end_noise`` (.noise, schematic).

.. figure:: model_spectrum_full_scale.png

   Output spectrum of the model at 240 mVrms differential and 1 kHz with
   every noise source (model bench, typical).

.. figure:: model_spectrum_12mv.png

   Output spectrum of the model at 12 mVrms differential and 1 kHz with
   every noise source (model bench, typical).

.. figure:: ring_layout.png

   One ring with its eleven level shifters as drawn.
