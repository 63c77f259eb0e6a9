Design notes
============

Each design failure met while building Osscar, with its cause and the fix.
Attempts on a row that stays out of reach are numbered under that row.

Front-end noise (row front_end_noise)
-------------------------------------

The row asks for 5 uVrms A-weighted at the source. Each attempt below was run
with ``front_end_noise`` at codes 8/8 and a stand-in ring load held at 0.45 V,
at -20, 27 and 85 C (differential, uVrms, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Input PMOS
     - Gate current at 27 / 85 C
     - Typical
     - Slow
     - Fast
   * - 1 (kept)
     - 60/0.2 um
     - 21.9 / 24.0 pA
     - 47.5 / 52.9 / 59.9
     - 37.2 / 42.2 / 48.8
     - 65.9 / 71.7 / 80.6
   * - 2
     - 40/0.15 um
     - 15.9 / 17.2 pA
     - 45.8 / 51.5 / 58.9
     - 37.5 / 42.8 / 49.8
     - 62.0 / 67.9 / 77.4
   * - 3
     - 60/0.2 um, pseudo-resistor current 23% lower
     - 
     - 43.8 / 48.7 / 55.2
     - 34.5 / 39.0 / 45.1
     - 61.0 / 66.5 / 75.0

Attempt 1 is kept because attempt 2 misses the slow-corner headroom and drops
vcm to 0.29 V, and attempt 3 leaves about 1 mV of margin on the 20 mV input DC
error at the fast corner.

At typical and 27 C the noise of one side splits into the pseudo-resistor
(32.2 uV, of which 25.8 uV from its vcm-side device), the input PMOS (18.2 uV:
flicker 13.6, gate current 10.6 and 6.0 uV), the tracking loop (3.9 uV), the
settle switch (1.2 uV) and the degeneration (0.64 uV, which also shows that the
rppd resistors make noise in .noise).

The floor is set by the pseudo-resistor, which the design review did not
count. To hold the input within 20 mV it must carry the gate current with a
conductance of at least Ig / 20 mV, and in this kit's model its weak-inversion
channel noise is about 1.85 times 2qI, more than the gate current's own shot
noise. Even at exactly 20 mV of DC error the floor is about 43 uVrms
differential at typical. No fix exists within sg13_lv; a thick-oxide input pair
is outside the specification's device set.

Transconductor, mirror and bias
-------------------------------

The figures in this section come from block decks of the transconductor,
mirror and bias on the schematic, at typical unless stated, with a stand-in
ring load. Those decks were working decks and are not kept in the project.

- A back-to-back pseudo-resistor with a fixed gate rectified a full-scale
  1 kHz tone and moved both inputs by -106 mV. The gate now follows the pair's
  middle node through a translinear loop, and the inputs move by about 28 mV
  of common mode (0.6 mV differential).
- With mixed channel lengths in that loop the input DC error swung from 1.6 to
  14 mV over temperature. Every loop device now has one length.
- The plain mirror's channel-length modulation gave 9% (typical) and 16%
  (fast) ratio error and 4% supply sensitivity. It is now a low-voltage
  cascode whose gates sit 0.25 V above the mirror gate.
- An NMOS series switch at ``iref`` starved the mirror at slow, because body
  effect lifted the pin to 0.93 V. The switch was removed and the gates are
  clamped instead.
- A 0.3 um settle switch let the inputs lag vcm by 160 mV at slow. It is now
  1 um wide.
- The first bias left ``irep`` unconnected, so vcm sat at vdd. An NMOS switch
  gated by ``en`` now joins the mirror to the replica.
- The replica copy's own channel-length modulation made the loop current
  depend on supply. A PMOS cascode on the copy and 4 um current sources fix it.
- An in-deck A-weighting read 12% low through a wrong normalisation. The
  figure now comes from the project's own A-weighting, which has unit tests.
- From 1.08 to 1.32 V the ring current moves by -3.2% and +2.5%, against a
  frequency budget of 1% for supply. Operating points at typical and 27 C
  with the ring held at 0.45 V split it as follows (at 1.08 and 1.32 V):
  the input DC error -1.23% and +0.83%, the input pair's channel-length
  modulation -1.17% and +1.0%, the benches' reference source -0.55% and
  +0.40%, the mirror's output impedance -0.24% and +0.20%, and the tracking
  loop -0.02% and +0.01%. The DC error moves with the gate-to-drain
  tunnelling current (24.7, 21.7 and 19.7 pA at 1.08, 1.2 and 1.32 V) and
  with the pseudo-resistor (0.60 to 0.49 GOhm). Cascodes of 1 um in the
  mirror, 8 um tracker sinks and input lengths of 0.3 and 0.4 um were tried
  and each moved the total by under 0.1%. The budget needs a replica drain
  held at the ring voltage, or a new choice of input length against leakage
  and noise, and is still open. The rest-frequency row holds at every
  corner.
- The frequency trim was centred low (design review L6). The mirror first got
  a 16-unit input and a 25-unit base on the schematic ring, but the drawn
  ring runs 3.5 % slower, which moved the slow corner to code 13.9. The
  mirror then had a 15-unit input and a 24-unit base (doubled), centred on
  the extracted ring, and every degeneration resistor is 8.4 % longer, so the
  gain code at typical moved from 5 to 7 (``rest_frequency`` with
  ``signoff sim`` at each corner, extracted ring). The drawn mirror has a
  16-unit input and a 26-unit base (doubled), see Drawn core.
- The replica's narrow resistors were scaled by length alone, but the contact
  resistance at each end does not scale with length, so the 2 um and 1 um
  branches gave ratios of 10.81 to 10.85 against 10.91. The replica lengths
  now allow for it (R = 260 l / (w + 0.012 um) + 70 Ohm um / w, checked in
  simulation for every branch).
- With every node starting at 0 V, vcm and the inputs took 1.07 to 1.36 us
  after ``en`` to come within 2 mV of their operating point
  (``bias_startup`` with ``signoff sim``, schematic, codes 0/0), because
  they slew down from vdd through 4.9 pF on the mirror's output current and
  then settle with about 165 ns.
  The quantizer can release ``settle`` 1.0 us after ``en``, and the inputs
  would then keep a 16 mV error for milliseconds. The mirror's output units
  and the bias's replica, copy, trim switches and sink diode are now doubled
  and the replica resistors halved, so the bias runs on twice the current
  (about 12 uW more) and settles in 0.73, 0.85 and 0.65 us at typical,
  slow and fast.

- The loops of the tracking bias, the pseudo-resistor gates and the mirror's
  input branch all close inside their cells, so ``loop_gain`` is a command
  bench that moves one terminal of each cut device to a new net in a copy of
  the signoff netlist (Tian's method), and stops if a cut device or net is
  not found. With the whole channel and real rings the bench's operating
  point did not converge at slow, so each ring is replaced by an rppd that
  holds 0.45 V at 120 uA. At typical both gave the same figures within
  0.01 dB and 0.01 degree.
- The pseudo-resistor's gate loop is positive feedback that never reaches
  0 dB, so it has no phase margin. Its row asks that its peak stay 6 dB
  under 0 dB (7.0 to 7.5 dB at the three corners).

Ring and level shifters
-----------------------

The figures in this section come from ``ring_edges`` (``signoff sim``, one
corner at a time) and from working decks of the ring alone, on the
schematic.

- The first level shifter had 18 devices (input pair, restore switches,
  keepers, delay chains and an output stage). Eleven of them per ring made
  0.5 us of ring cost 134 CPU-s at ``reltol=1e-4``, so no transistor bench
  fitted the CI budget. The shifter now has 8 devices: the two
  crossing-detecting inputs, a weak cross-coupled PMOS pair, an inverter on
  the reset side and an output stage whose pull-up follows the inverted reset
  and whose pull-down follows set. A microsecond of ring with its shifters
  takes 26 to 29 CPU-s at typical (trapezoidal, ``reltol=1e-3``).
- A trial 6-device shifter with one output inverter had rise and fall delays
  four steps apart, so phase 0 fell at step 15 instead of 11 and the edge
  order no longer matched the decoder. In the 8-device shifter both output
  edges wait for the latch to flip, and the two delays match. The 22 edges lie
  within 0.09 step of uniform at typical and 0.12 step at slow and fast.
- With ``en`` low the ring supply is grounded, so neither input conducts and
  the latch had no pull-down. Both latch nodes then sat near 0.93 V, the
  output stage conducted through both devices, and one stopped ring drew
  371 uA from vdd (operating point and a 2 us transient of the ring alone at
  typical). Each shifter now has a minimum NMOS that holds its set node low
  while ``en`` is low, driven by one inverter in the ring. The output then
  rests high with its pull-down off. A disabled ring draws 30 nA at typical,
  0.3 nA at slow and 1.3 uA at fast (operating point and a 2 us transient of
  the ring alone), and ring_edges stays at 0.091, 0.118 and 0.114 step at
  typical, slow and fast (``signoff sim`` on the schematic).
- The ring supply at 45 MHz at slow is 0.525 V on the extracted ring against
  the 0.52 V headroom budget, as it was with the old shifter. It is set by
  the ring stages.
- Magic extracts every finger of the drawn ring as a device, which made the
  ring cost 2.5 times its schematic. Merging the fingers into one device with
  ``ng`` fingers ran the ring at 35.4 MHz instead of 28.9 MHz at 120 uA,
  because the kit's model charges a device's outer fringe capacitance once
  whatever its ``ng``. The fingers are now merged into one instance with
  ``m`` (``layout/merge_fingers.py``), which gives the same ``ring_edges``
  figures to five digits as Magic's own netlist at 38 % of its CPU time
  (``doc/layout.rst``).

Model
-----

The model (``osscar/model.py``) takes every parameter from block runs that
its bench (``benches/model.py``) makes at the corner, and compares its
oscillator gain with a half-channel transient in the same bench. The figures
below come from ``signoff sim`` of the model bench at each corner on commit
34afe36, both ends of the temperature range included, on the schematic front
end and the extracted ring.

- The input node follows (Cs + Cin) dv/dt = Cs ds/dt - i(v), where i(v) is
  the DC current into the pseudo-resistor, the gate and the settle switches
  from a sweep of the forced input, and Cin comes from the divider that an ac
  run sees at 100 kHz. Cin is 50 to 53 fF, well under the architecture's
  0.4 pF budget, because the degenerated source follows the gate.
- The pseudo-resistor conducts about 2 nS at rest at typical and saturates
  near 140 pA beyond about 40 mV, so the input corner lies at 153 Hz at
  typical and 27 C, and at 100 to 247 Hz over the corners.
  Under a full-scale tone the pair rectifies and both inputs move up by 5.5
  to 29 mV of common mode, more at fast. At 1 kHz this costs little (THD
  0.46 to 0.62 %), and at 100 Hz, where the signal meets the corner, THD is
  2.8 to 4.3 % (stretch row ``thd_100hz``, not met).
- The first model started each record at the level where the node's current
  averages to zero over one period, which holds only when the node's time
  constant is long against the period. It is about 1 ms, so the mean still
  moved by 10 mV over the first four periods at typical. The tone is now run
  period by period until the mean moves by under 10 uV (14 to 32 periods),
  and only then is the record taken.
- The ring's frequency against its current comes from the extracted ring fed
  through a PMOS mirror over a current staircase, fitted by a cubic in
  log-log to within 0.1 %. The first staircase started at 0.40 times the
  rest current, and at -20 C the full-scale trough with the rectified shift
  needed less, which the model refused to extrapolate. It now starts at
  0.25 times.
- Ring frequency noise follows the second review's S2. One stage's devices,
  copied from the extracted ring, are run in .noise while each drives a node
  held at half the ring supply. The white part (top of the sweep) gives the
  jitter per edge over one stage delay, and S_f = 2 f0^3 sigma_T^2. The
  flicker part, referred to the driving gate, goes through the ring's own
  sensitivity to one device's gate voltage, measured on the extracted ring
  with a 10 mV source in series with one stage's gates (-5.2 MHz/V for the
  PMOS and +1.5 MHz/V for the NMOS at typical). Both rings give 2.5 to
  3.7 uVrms at the source, of which the flicker part is 1.4 to 2.4 uVrms.
  The 3.5 uV share of the architecture is missed at fast and 85 C.
- The quantization noise was first read from a noise-free record at 12 mVrms.
  Without dither the error is a pattern that depends on the rest frequency,
  and it read 1.42 uVrms at typical and -20 C against 0.97 to 1.09 elsewhere.
  The record now carries every noise source, and each word is compared with
  the unquantized count over the same capture interval (latency two clk
  edges, as in the RTL), so the error is taken apart exactly. It gives 0.90
  to 1.13 uVrms against the 1.2 uV share. Without enough dither the error
  still keeps some pattern, so the figure moves by several percent with the
  rest frequency and the sweep's grid.
- The planted degeneration fault was caught by ``quantization_noise`` while
  the model ran at fixed codes. Once the model bench ran the production trim
  itself, the trim took up the slip (codes 15/15 at typical and slow, 13/11 at
  fast) and the quantization noise stayed at 0.97 to 1.12 uVrms, under its
  1.2 uV row (the first CI run with every block drawn). The fault now aims at
  ``gain_trim_range``, the architecture's two spare codes at each end of the
  gain trim, which the model bench's own trim reads.
- Before the latency was fixed at the RTL's two edges, the error took the
  latency that left every word within two steps of the unquantized count.
  Every lag passed, because the count moves little from one sample to the
  next, so the search took the first lag and read 25 uVrms. The latency is
  now the RTL's, and ``tests/test_model.py`` holds that a wrong latency fails
  the two-step check.
- Both halves take the P half's figures, so the model holds no mismatch
  (``linearity_mismatch`` and ``offset_mismatch`` cover it on transistors).
  The bench first ran at the codes that a CI run of the rest-frequency bench
  had picked, copied in as constants, which went stale with any change of the
  trim or of a circuit. It now runs the production trim search itself at the
  corner's process. The probes start at the operating point and are short
  (0.4, 0.4 and 0.6 us), so the search adds about two CPU-minutes a run.
- The model's gain lies within 0.02 to 0.91 % of the transistors' at every
  corner and temperature. The total noise is 39.6 to 76.0 uVrms, all but a
  few uV of it the front end, and the A-weighted SNR at 12 mVrms is 45.4 to
  50.5 dB against the 67 dB stretch row.
- The input sweep first ran from 0.3 V below to 0.3 V above the input's DC
  level in 2 mV steps, and the bench expected 301 levels. With the planted
  degeneration fault at fast the level fell where rounding in ngspice's sweep
  dropped the last one (3600 points against 3612), so that run gave no value
  and the fault's catch could not be counted. The grid is now centred on the
  2 mV step nearest the DC level, and each sweep's stop lies half a step past
  its last level.
- ngspice read ``wrdata sweep.txt i(vring_p) -i(vforce)`` as one difference
  and wrote a single column, and the second ``noise`` in one control block
  makes plots noise3 and noise4, not noise2. The sweep now names a vector
  made by ``let``, and the stage deck selects noise3.

Drawn core
----------

The transconductor, mirror and bias were drawn after the ring. The figures
below come from each block's ``signoff run`` and from ``signoff sim`` of the
named bench at each corner with every block extracted, run while the blocks
were drawn.

- ``make`` on a fresh clone built the Python environment, the RTL and the
  routed logic, then stopped, because the channel run needs the extracted
  ring and nothing built it before ``signoff``. Every target that simulates
  now depends on ``layout``, which draws, extracts and merges each block, and
  the long steps print what they are doing.
- signoff's LVS refuses ideal elements, so the estimated wire loads of each
  drawn block's schematic had to go. The extraction now carries the wiring,
  and the channel keeps its estimates only for the wires between blocks.
- ``signoff extract`` ties each rppd body to ground through 1e15 Ohm, and the
  finger merge stopped on those lines and on the bias's MIM capacitors. It
  keeps both now.
- Merged devices first took numbers as names. The front-end noise bench reads
  each device's noise by name and the loop-gain bench cuts a loop at one
  terminal of a named device, so both stopped on the extracted front end.
  Merged devices now take the name of the schematic instance that they match,
  with its drain and source order, and parallel resistor strips merge with
  ``m`` so that they match a schematic instance of several strips.
- The transconductor's first rows from the plan did not hold: its
  transconductance at code 15 reaches only 0.49 to 0.54 mS against the
  0.565 mS that the architecture's round numbers give. Those assumed 0.4 pF
  at each input, where the degenerated input has about 51 fF, so the gate
  needs only about 90 MHz/V and the code that the trim picks gives it. The
  span from code 0 to 15 is 1.57 at fast against the 1.67 of +-25 %. The channel still spans
  its codes, and the block's row is the input level at which a half carries
  the rest current, which the bias must make and which must leave the
  mirror's sink in saturation at slow (0.316 V against 0.25 V).
- The first mirror, with a 15-unit input and a 48-unit base, raised its
  current by 4.10 % from code 0 to 1 against the 4 % that the 3 % frequency
  step allows (row ``trim_current_step``). A 16-unit input and a 52-unit base
  give 3.78 % and keep the current at codes 2 to 13 within 1.1 % of the old
  mirror's, so the trim still picks codes clear of both ends. A 50-unit base
  would have lowered the middle codes by 3 % and pushed the slow corner past
  code 13. The first array with full-width gate stripes put 278 fF of wiring
  on the mirror gate, and the redrawn array 148 fF.
- With only its wiring on each pseudo-resistor's middle node (1.31 fF against
  the schematic's 2 fF estimate), the gate loop's peak came within 4.3 to 4.5
  dB of 0 dB against the 6 dB of row ``pseudo_resistor_loop``. A 1.25 um MIM
  capacitor (2.54 fF) on each middle node gives 8.06 to 8.97 dB. A larger one
  fails the gate loop's start-up at slow (5.2 fF gave 26 us against 20 us),
  because the middle node recovers from its disabled level at the
  pseudo-resistor's nearly constant current.
- The trim's temperature ratios (0.929 and 1.106 for -20 and 85 C against
  27 C) were characterised at typical and code 7 before the blocks were
  drawn, from ``rest_frequency`` with ``signoff sim`` and the 27 C frequency
  interpolated between the probes. The first CI run with every block drawn
  gives 0.930 and 1.102 at code 8, which pick the same codes at all three
  corners, and the rest frequency stays 1.30 MHz or more inside each limit.
- The extracted coupling capacitances doubled the CPU time of every transient
  of the front end with ngspice's default solver, at the same number of time
  points and iterations. KLU halves it again, so every transient deck of the
  channel uses KLU, and the noise decks keep the default solver.

Crossed corners
---------------

Each block's shortest benches were run once, outside CI, at four corners
that the specification's ranges allow beside the locked ones
(``make crossed``, ``tests/cases/crossed_corners.toml``, on the extracted
ring with the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - slow_cold_high
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - ``ring_edges`` (step)
     - 0.173
     - 0.130
     - 0.136
     - 0.207
   * - ``rest_frequency`` at -20 / 85 C (MHz), codes
     - 28.57 / 32.96, 12/12
     - 27.23 / 33.15, 3/3
     - 27.62 / 32.15, 12/7
     - 27.85 / 33.77, 3/6
   * - ``startup`` (us)
     - 0.67
     - 0.55
     - 0.71
     - 0.62
   * - ``bias_startup`` (us)
     - 0.81
     - 0.67
     - 0.83
     - 0.74
   * - ``loop_gain``, tracking / mirror margin (degrees), gate loop (dB)
     - 103 / 100, 7.4
     - 99 / 103, 7.1
     - 101 / 102, 7.5
     - 101 / 103, 7.0
   * - ``front_end_noise`` at -20 / 85 C (uVrms)
     - 41.3 / 52.2
     - 61.7 / 77.1
     - 38.4 / 49.8
     - 64.2 / 78.8

Every row held at every crossing except the front-end noise, which is out of
reach at every corner. No block stopped working. The closest figures are
the rest frequency at fast MOS with slow passives and 85 C (0.73 MHz under
its limit) and the edge spacing at the same corner (0.207 step against
0.25). Before the bias current was doubled and the trims re-centred, the
same runs on the schematic ring gave 26.47 MHz at fast_hot_low and -20 C,
1 MHz over the lower limit.

Quantizer and flow
------------------

- A d_cosim instance whose ``sim_args`` named the compiled quantizer without
  its ``.vvp`` extension only warned ("input counts: 27/0") and ran with every
  output held low. The benches now name the file in full, and every
  whole-channel bench reads words or the settle edge, so a dead quantizer
  fails the bench.
- OpenROAD's ``read_spef`` missed clock-tree cells whose names carry the
  escaped ring clock bit, so 122 nets ran without parasitics. The flow script
  unescapes the brackets in a copy of the SPEF and fails on any name still
  not found.
- OpenSTA's own activity propagation gave 18 mW for the quantizer, because it
  blows up in the reconvergent decoder. Power is now read with the activity
  of a gate-level simulation of the routed netlist, which is also checked
  word by word against the model.
- The clock trees were first built from 16x buffers. Limiting the tree to 2x
  and 4x buffers took logic power from 279 to 205 uW.
- The ``rst_n`` maximum-delay constraint first counted the input delay and
  showed -57 ns. It now allows the input delay plus 5 ns.
- At frequency code 15 the channel drew 686 uW against the 700 uW limit, and
  the logic's 209 uW was twice its budget. Each register clocked by a ring
  costs about 1.9 uW at 30 MHz, against about 0.2 uW on the 3 MHz clk, so the
  two-register reset synchroniser of each ring domain and its share of the
  ring clock tree cost more than their function was worth. The ring counters
  now leave reset on the clk-domain reset, asynchronously to phase 0: from
  reset only ``counter_a[0]`` can change on the first edge, so a release next
  to an edge gives a count of 0 or 1, both valid, and B copies a settled A
  half a ring period later. The routed report went from 209 to 195.5 uW, and
  the rst_n constraint to the ring clocks gave way to a false path from clk
  to the ring clocks (``flow`` with the slack and violation checks, run by
  hand before it was committed).
- Icarus returned wrong values of ``$countones`` in the nearest-state decoder.
  A bench that sends all 2048 patterns through the decoder got two of them
  wrong (0 and 11001100110) in every one of 100 runs, with two different
  wrong answers, because the system function reads stale bits of a reused
  buffer. The logic bench never saw it in 100 runs, because pattern 0 only
  occurs under reset. The decoder now adds the bits in a plain loop, which a
  Yosys equivalence check proved equal to the old RTL, and
  ``tests/test_logic_repeat.py`` runs the 2048 patterns and the logic bench
  three times from one binary.
- The routed logic was first built by ``make`` ahead of ``signoff run``,
  which kept the flow's 10 minutes off the simulations' cores. The flow bench
  now builds it itself when ``build/flow`` holds no build of the present RTL
  and flow files, under a lock that the power bench shares.

Benches
-------

- A transient with a 50 ps print step also capped the internal step at 50 ps,
  and a 2 us half-channel run took five minutes. The benches now ask for a
  1 ns step and let ngspice choose its own internal step.
- The bench first fed ``iref`` from an ideal current source with a 200 MOhm
  shunt. When the mirror's input path closed for a moment the pin had nowhere
  to go and the transient stopped on a too-small timestep at the ``iref``
  node. The reference is now a PMOS current source from the bench supply,
  which cannot lift the pin past vdd.
- With ``reltol=1e-3`` the half channel with the 18-device shifters stopped
  on a too-small timestep at typical, with trapezoidal and with Gear
  integration, and with a looser ``vntol``, ``abstol``, ``gmin`` or
  ``rshunt``. The benches then used ``reltol=1e-4``. With the 8-device
  shifter every bench runs at ``reltol=1e-3`` with trapezoidal integration
  (``benches/parts.sp``), and a run that still stops is repeated once with
  Gear integration.
- With the supply fed through the package, two of the five mismatch samples
  of ``linearity`` stopped on a too-small timestep at the package's bond node
  about 0.36 us into the run, as the rings started. Gear integration stopped
  sample 5 at the same place, a 0.5 pF pin capacitance on the bond node and
  trapezoidal damping (``xmu=0.3``) did not help, and a step limit of 0.5 ns
  ran both samples through at about the same CPU time. Every transient now
  limits its step to 0.5 ns.
- The trim search first released ``settle`` 0.5 us after ``en``, while vcm was
  still falling from vdd. The inputs were left about 0.1 V away from vcm, and
  the pseudo-resistors need milliseconds to bring them back, so the probe
  frequency read 21 MHz instead of 27 MHz. The bias settles about 1 us after
  ``en``; the trim now releases ``settle`` at 1.1 us, and the channel's own
  sequence releases it 1.33 us after ``en``.
- Every whole-channel bench first started at ``en`` and measured within a
  few microseconds of the settle release, with the inputs still at vcm. At
  its operating point the gate current lifts each input by 8 to 15 mV, which
  the input node reaches only after milliseconds, and the rings then run
  about 4 % slower. The benches that depend on the rest current (the trim
  probes, ``rest_frequency``, ``channel``, ``test_count``, ``power``, the
  model's transistor gain) and ``linearity`` now start with ``en`` high and
  ``settle`` low, so the transient begins at the operating point, and
  ``startup`` alone starts from ``en``. The first such runs of the whole
  channel spent minutes in ngspice's transient operating point after gmin
  and source stepping failed, because two rings at their equilibrium share
  the supply. Each ring is now held at one node for the operating point
  only. The held ring carries its current through the stage that drives that
  node, at a ring supply about 10 mV from its running mean, so the input
  gates see their running drain voltage, and the ring starts at once. The
  trim probes went from 1.5 us to 0.4 us.
- The whole-channel benches first held ``rst_n`` low from the start and
  released it before the first clk edge. Icarus then saw neither a falling
  edge nor a clk edge during reset, so no register was ever reset and every
  word came out unknown, which the bridges turned into 0 (a code span of 0
  at typical). The benches now pulse ``rst_n`` low from 1 ns, as a host
  does after power-up.
- The first linearity staircase held its -340 mV level from the start,
  through settle. That level then became the inputs' DC level, and every
  later step was measured from it. The staircase now starts from 0 V and
  steps after settle has fallen.
- The co-simulated quantizer costs about three times the CPU time of the
  rings it watches. It runs in the two benches that read words (``channel``
  and ``test_count``). The other benches drive ``settle`` from a pattern on the
  same clk edge through a logic driver of the bench's.
- The first channel benches raised ``en`` before the quantizer's reset
  synchroniser had let go, so ``settle`` fell 1.8 us after ``en``. The benches
  now release reset first and raise ``en`` at 0.35 us, which is what a host
  does, and ``settle`` falls 1.33 us after ``en``.

Second input-node design (not landed)
-------------------------------------

The second input-node design cancels the input gate's tunnelling current
instead of conducting it (design review M9). It was built, drawn and run in
CI at commit ead007f, and is not in the landed tree (design review N5). The
figures come from ``input_node``, its own ``input_release``, ``loop_gain``,
``bias_startup`` and ``front_end_noise`` with ``signoff sim``, every block
from its layout unless a note says schematic.

- The plan precharged the cancelling source's filter in the 1.33 us for
  which ``settle`` was high. About 22 pA over 1.33 us is about 180
  electrons, so its shot noise alone is 7 %, and the replica's node slews by
  a few mV a microsecond. The design's quantizer held ``settle`` high for
  32768 clk periods after its words start (10.92 ms), with a 15-bit counter
  that stopped at its end, and the cancelling current came within 0.6 to
  2.2 % of its final value by the release. The routed logic's power moved
  from 195.5 to 197.5 uW. Icarus decodes each new captured phase pattern in
  about 4 ms of CPU, so that ``logic_bench`` stopped both rings during its
  two waits of about 32700 clk periods.
- A sink of a few pA cannot have its gate above its source. A 2/8 um lv NMOS
  at Vgs = 0 carries 0.32 nA at typical and 27 C and 7.3 nA at fast and
  85 C (a DC sweep of the one device on the kit's corner models). The three sinks had their gates on vss and shared one source node,
  which the loop held 0.08 to 0.27 V above vss. The sinks copied the
  reference because their drains sat at vcm like the reference's.
- The first amplifier took its tail from four pbias units and its load from
  two nbias units. Their currents differ by about a third, so the replica's
  gate sat 15 to 20 mV above vcm and its current was 18 % low (schematic).
  An NMOS mirror load held the gate within 5 mV of vcm.
- With the pseudo-resistor's reference diodes widened, its gates did not
  settle within the 25 us of ``bias_startup`` at typical and slow
  (schematic), because each middle node recovered from the tracker's kick
  through six times the resistance. A switch tied each middle node to vcm
  while ``settle`` was high, and the gates settled in 0.8 to 1.8 us.
- Drawn with four 0.5/4 um units on ``pbias``, the amplifier's tail slowed
  ``pbias`` to 1.031 us at slow against the 1.0 us of ``bias_startup``. Two
  0.5/2 um fingers with the same current and a quarter of the gate brought it
  to 0.95 us.
- The replica's 25 um in six fingers is off the kit's 5 nm grid, so it was
  drawn and simulated as five of the input pair's 5 um fingers.
- The replica is a MOS capacitor at zero drain voltage, so it sees the input
  PMOS's gate-to-source voltage but not its gate-to-drain voltage, which
  moves with vcm from about -0.13 V at slow to +0.29 V at fast. Its current
  was 0.82 to 0.93 of the gate current at slow and 1.17 to 1.41 at fast
  (schematic). The pseudo-resistor's conductance was held at 0.22 to
  0.95 nS to keep the DC error within 20 mV, against the architecture's
  0.39 nS (``doc/attempts/input_conductance_*.rst``).
- The sinks' shared source carried the loop's and the replica's noise to
  both inputs alike, so it left the differential output, and each sink added
  only its own shot noise (9.3 uV a side at typical and 27 C). The front end
  came to 33.5 uV at typical and 27 C.
- In CI the fast corner's trim took code 0, under the 2 to 13 of
  ``freq_trim_range``, and ``rest_frequency_margin`` reached 34.36 MHz at
  fast and 85 C. The first design's gate current lifts each input about
  15 mV above vcm at fast, and the frequency trim's range was centred with
  that lift. Over-cancelled, the fast corner's inputs sat 6 to 11 mV under
  vcm, and its rings ran 7.8 % faster at the trim's probe codes. The slow
  corner already takes code 13, so the range cannot be shifted. A partial
  cancellation that keeps the lift at fast (a replica of 16 to 20 um) puts
  the DC error past 20 mV at typical or at the crossed corners (schematic).
  The design waits for a frequency trim with about three more codes of
  range.
- The same CI run lost a value of ``linearity`` at slow: the slower ring ran
  at 8.5 MHz on the last level of the staircase and showed one edge in its
  150 ns window after settling. The last level is now held until 2450 ns.
