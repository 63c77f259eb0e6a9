Design review
=============

The plan was reviewed before any circuit existed, and again later by reading
the plan and the specification. Each finding below keeps its failing case, its
severity, the fix taken and the run that covers it. Where the covering run does
not exist yet, the row says so, and the gap stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 88 MHz/V at the gate spans only 367 codes, because the 2 pF source
       into 0.4 pF of input capacitance passes 0.83 of the swing.
     - fatal
     - Gain is budgeted at the source (88 MHz/V there, about 106 MHz/V at the
       gate) and the degeneration is sized from the ring's measured df/dI.
     - ``channel_typical`` and ``channel`` (code span through 2 pF), met at
       every corner in CI
   * - R2
     - At the slow corner on the fastest input peak, 5.5 kOhm of wcs rppd left
       0.04 V across the input PMOS, which fell into triode.
     - fatal
     - Degeneration drop about 0.17 V at rest and 0.33 V on the peak, input
       PMOS kept 50 mV above its saturation voltage, vcm high enough for the
       mirror's sink.
     - ``linearity`` at the slow corner, where the +340 mV step is the peak,
       met in CI
   * - R3
     - The 2 nm input gate leaks tens of pA to nA; its shot noise through the
       pseudo-resistor, with the PMOS flicker noise, sets a floor of about 13
       to 25 uVrms A-weighted against the 5 uV front-end row.
     - fatal for two rows
     - None within sg13_lv. The pair is sized for the least A-weighted noise
       and the bias carries the gate current. The attempts are kept in the
       design notes.
     - ``front_end_noise`` (per-device list, gate current named); the row is
       pending
   * - R4
     - 50 uA a ring gave 3.7 uV of ring noise at the bound, and the
       quantization figure counted one ring only.
     - serious
     - About 120 uA a ring, a ring budget of 3.5 uV and 1.2 uV of
       quantization noise for both rings.
     - ``power`` in CI; the model bench prints both budgets at every corner:
       ``quantization_noise`` (project row, 0.90 to 1.13 uV) and
       ``ring_noise`` (stretch, 2.5 to 3.7 uV, over 3.5 uV at fast and 85 C)
   * - R5
     - x_p - x_n gives a negative word for a positive input.
     - serious
     - The word is x_n - x_p.
     - the quantizer model tests, ``logic_bench``, and the signed span of
       ``channel`` in CI
   * - R6
     - A 10% duty error moves the falling edges by 2.2 steps and breaks the
       22-state decode.
     - serious
     - Every edge within 0.25 step of uniform from 15 to 45 MHz; the decoder
       maps any pattern to the nearest state.
     - nearest-state decoding in the quantizer model tests and
       ``logic_bench``, and ``ring_edges`` (project row) at every corner
   * - R7
     - After the frequency trim the gain spread over corners is 2.07 to 1,
       more than the channel row allows.
     - serious
     - The gain code is trimmed per process corner at 1.2 V and 27 C and held.
     - every transistor bench runs the production trim first; the trim's
       choices have unit tests
   * - R8
     - Whole-cycle counting over 16 periods is 0.74% coarse, against the 0.1%
       test-count row.
     - serious
     - The bench interpolates the ring phase at each capture edge.
     - the phase interpolation's unit test at two clock alignments, and
       ``test_count`` at every corner
   * - R9
     - A 5-bit counter wraps above 96 MHz, reached 9 dB over full scale.
     - serious
     - 7-bit counters (modulo 2816) and a count saturated at 511.
     - ``logic_bench`` (overload and wrap cases)
   * - R10
     - Forty trim searches and 190 us of two-ring transients took 130 to 280
       core-minutes.
     - serious
     - Short interpolating trim runs, one linearity staircase, channel runs
       under 8 us, CPU time kept per bench.
     - the CPU table in ``doc/cpu_time.rst`` and the CI run time
   * - R11
     - The rest-frequency budget closed only by adding worst cases.
     - minor
     - Trim step at most 3%, drift within -9% and +10%, supply within 1%.
     - ``rest_frequency`` at every corner and both temperatures, met in CI

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A single subthreshold pseudo-resistor with a fixed gate rectifies a
       240 mVrms tone, so both inputs drift by about 95 mV in milliseconds and
       the rest frequency moves. A symmetric pair still saturates and adds
       third harmonic at 100 Hz. No run and no model path sees it.
     - serious
     - The pseudo-resistor is a symmetric back-to-back pair. Its simulated
       current-voltage curve and the input node's capacitance go into the model, whose THD
       runs at 100 Hz and 1 kHz until the input level settles.
     - the symmetric pair with a tracking gate is in the bias (a fixed-gate
       pair moved the inputs by -106 mV, this one by 28 mV of common mode);
       the model bench runs the swept curve and the node until its mean
       settles: THD 0.46 to 0.62 % at 1 kHz (``thd``) and 2.8 to 4.3 % at
       100 Hz (``thd_100hz``, stretch, not met)
   * - S2
     - Turning jitter per edge into a flat frequency-noise spectrum treats the
       ring's flicker noise as white. With a 30 kHz flicker corner the ring
       gives about 10.8 uV, not 3.5 uV.
     - serious
     - The stage's low-frequency .noise is converted apart from the white
       part, through the ring frequency's quasi-static sensitivity to each
       device, A-weighted and added.
     - the model bench at every corner: white and flicker parts printed
       apart (``ring_white_uvrms``, ``ring_flicker_uvrms``), the sensitivity
       measured on the extracted ring with a gate offset on one stage

Review of the first landing
---------------------------

The landed netlists and benches were read and the ring was simulated alone
at typical. These findings changed the ring's shifter, the benches and the
logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 18-device level shifter made 0.5 us of ring cost 130 CPU-s at
       ``reltol=1e-4`` and stopped on a too-small timestep at 1e-3, so no
       transistor bench fitted CI.
     - fatal for CI
     - A shifter of 8 devices with the same crossing-detecting
       input and equal rise and fall delays.
     - ``ring_edges`` (project row ``ring_edges``, 22 edges within 0.25 step
       at every corner) and the CPU table in ``doc/cpu_time.rst``
   * - L2
     - Every transistor bench sat outside ``signoff run``, so
       ``channel_typical`` was never measured.
     - fatal for sign-off
     - Every transistor bench is in ``signoff/osscar.toml`` and runs at every
       locked corner in CI. The flow bench builds the routed logic itself,
       beside the simulations.
     - ``signoff run signoff/osscar.toml`` in ``.ci/run``
   * - L3
     - Seven benches repeated the three-run trim search at every corner.
     - serious
     - Only ``rest_frequency`` and ``channel`` run the trim search
       (``osscar/trim.py``). The other benches are plain decks at fixed
       codes, with the reason for each code beside it, and share
       ``benches/parts.sp``.
     - the same runs
   * - L4
     - The pseudo-resistor runs as a 0.5 GOhm thermal resistor, and its noise
       is 2.6 times the shot noise of the gate current it carries.
     - serious, noise
     - None now. The front-end row is out of reach whatever the
       pseudo-resistor does, and the three attempts are kept in
       ``doc/attempts/``. Biasing the pseudo-resistor several thermal
       voltages past zero is later work.
     - ``front_end_noise`` (measured and printed as unmet); the improvement
       stands in ``signoff/pending``
   * - L5
     - Every bench fed the channel from an ideal supply, and the staircase
       had no small levels, so pulling between the rings could not show.
     - serious
     - The channel and linearity benches feed vdd through a package-like
       impedance with on-chip MIM decoupling, and the staircase includes 0
       and +-10 mV.
     - ``linearity`` and ``channel``
   * - L6
     - The frequency trim was centred low: 30 MHz needed code 10 and code 15
       reached only 8% above the target.
     - serious
     - The mirror got a 15-unit input and a 24-unit base (doubled), and
       every ladder resistor is 8.4 % longer, both centred on the extracted
       ring. With every block drawn the mirror has a 16-unit input and a
       26-unit base (doubled), and the trim picks frequency codes 8, 13 and
       3 and gain codes 7, 12 and 3 at typical, slow and fast.
     - project rows ``freq_trim_range`` and ``gain_trim_range`` (codes 2 to
       13 at every corner); ``tests/test_trim.py`` holds the three
       corners' probe figures to those codes
   * - L7
     - Icarus computed ``$countones`` wrongly in about one run in ten of one
       compiled binary, so words came out as multiples of 22.
     - serious, logic
     - The nearest-state distance is counted by a plain loop.
     - ``tests/test_logic_repeat.py``: every pattern through the decoder
       against the model, and the logic bench three times from one binary
       with the same words each time

Review of the second landing
----------------------------

The landed design was read and run at typical and slow, its front end over
eight mismatch seeds, and a clean clone's CI was run with an empty HOME.
M1 to M12 are on the landed design. P1 to P5 come from a review of the
revised plan alone. M6, M9, M11 and P1 to P3 belong to the second input-node
design, which was built and run but not landed (N5 below). Their rows run on
the landed bias.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The ring's rest-frequency row needs the transconductor, mirror and
       bias, which were schematics, so signoff held it to the schematic.
     - serious
     - The transconductor, mirror and bias are drawn and extracted, each with
       its own configuration of kind analog and one row on the block alone.
       Every block in ``signoff/osscar.toml`` is simulated from its layout.
     - ``signoff/transconductor.toml`` (``rest_input_level``),
       ``signoff/mirror.toml`` (``trim_current_step``), ``signoff/bias.toml``
       (``input_dc_error``), and ``rest_frequency`` in ``signoff/ring.toml``
       on extracted netlists only
   * - M2
     - Every bench measured the rings within microseconds of the settle
       release, with the inputs at vcm instead of 8 to 15 mV above it, so the
       rings ran about 3 % fast against the settled part.
     - serious
     - The benches that depend on the rest current start with ``en`` high and
       ``settle`` low, so the transient begins at the front end's operating
       point. The datasheet's trim procedure waits 10 ms after the settle
       release.
     - the trim probes, ``rest_frequency``, ``channel``, ``test_count``,
       ``power``, ``linearity`` and the model's gain run; ``startup`` still
       starts from ``en``
   * - M3
     - The trim aimed at 30 MHz at 27 C, which left 0.8 MHz at fast and 85 C.
     - serious
     - The trim aims at 29.48 MHz, where the characterised -20 and 85 C ends
       lie equally far inside the window, and takes the neighbouring code
       with the larger worst-case margin.
     - project row ``rest_frequency_margin`` (1.0 MHz inside each limit at
       every corner and temperature); ``tests/test_trim.py``
   * - M4
     - 686 uW at frequency code 15 against 700 uW, with the logic at twice
       its budget.
     - serious
     - The ring counters leave reset on the clk domain without a ring-domain
       synchroniser, which took the routed logic from 209 to 195.5 uW. The
       datasheet gives the split by block and the power at the trimmed code.
     - ``power`` (per-block supply currents, code 15 and the typical trimmed
       code) and the routed report of ``flow``
   * - M5
     - The supply network behind every figure was not stated.
     - moderate
     - The datasheet states the leads, the decoupling and the supply range as
       the chip's side of the integration.
     - the datasheet's supply network table, which is ``package`` in
       ``benches/parts.sp``
   * - M6
     - Supply rejection is 12 to 21 dB at 217 Hz and nothing measures it.
     - serious
     - A supply-rejection bench and rows, and the model's ripple figures,
       which the datasheet states as the chip's supply requirement. On the
       landed bias the rejection is 14.6 to 46.1 dB at 217 Hz. The second
       input-node design raised it to 23.6 to 39.6 dB but is not landed (N5).
     - ``supply_rejection`` and ``supply_rejection_1khz``, the model's
       ``supply_ripple_uvrms`` and ``ripple_limit_mvpp``; four attempts in
       ``doc/attempts``; ``signoff/pending``
   * - M7
     - The model bench ran at codes copied from a CI run.
     - moderate
     - The model bench runs the production trim search at its own corner.
     - ``model`` prints the codes that it picked
   * - M8
     - CI took 63 minutes, and three more drawn blocks add to it.
     - moderate
     - The trim probes, ``rest_frequency``, ``power`` and ``linearity`` start
       at the operating point and lose their settling time, the channel reads
       the first two valid words, and the mirror fault moved to the mirror's
       own short row. Each configuration's CPU budget is in
       ``doc/cpu_time.rst``.
     - ``.ci/run`` prints its CPU time
   * - M9
     - The pseudo-resistor sets the noise, the input corner and the
       distortion at 100 Hz.
     - serious
     - The second input-node design was built, drawn and run in CI: a
       MOS-capacitor replica of the input gate held at vcm by an amplifier,
       and a matched sink on each input. It gave 33.5 uV of front-end noise
       at typical and 27 C (52.9 before), input corners of 17 to 73 Hz (100 to
       247 before) and 0.78 to 0.93 % of THD at 100 Hz at typical on the
       model. It is not landed (N5), so the landed bias keeps this finding
       open.
     - ``input_node`` (``input_conductance``, ``input_corner``,
       ``input_residual``); attempts in ``doc/attempts``;
       ``signoff/pending``
   * - M10
     - ``make`` on a fresh clone stopped after the flow, because nothing
       built the layout before the channel run.
     - serious
     - Every target that simulates depends on the extracted views, and the
       long steps say what they do.
     - ``make`` on a clean clone
   * - M11
     - At ff, 1.08 V and 85 C the input DC error is 25 mV against 20 mV.
     - moderate
     - The DC error now has a row at -20 and 85 C at every corner and over
       the mismatch samples, and ``make crossed`` runs ``input_node``. On
       the landed bias, every block from its layout, the DC error over the
       four crossed corners is 4.4 to 18.8 mV, 18.8 mV at ff, 1.08 V and
       85 C, where the gate current is 57 pA. The second input-node design
       held it at 0.2 to 15.7 mV (6.6 mV there), but is not landed (N5).
     - ``input_node_dc_error``, ``input_node_dc_error_mismatch``,
       ``make crossed``
   * - M12
     - A sum read soon after a trim code change shows the old code: the
       inputs follow vcm slowly.
     - serious
     - Restart with ``en`` and wait 10 ms after each code change.
     - none; datasheet, Trim and test mode
   * - P1
     - A supply-rejection row from static runs would see only the DC path.
     - serious
     - The rows come from an .ac run of the front end with the board supply
       as the source, the gates held through their 2 pF sources and the
       rings held at their rest voltage, against the differential signal
       transfer, over five mismatch samples at every corner.
     - ``supply_rejection``; the model bench runs the same deck over 10 Hz
       to 100 kHz with the same five seeds
   * - P2
     - A filtered cancelling source would arrive milliseconds after the
       settle release.
     - serious
     - In the second input-node design the quantizer held ``settle`` for
       32768 clk periods (N1), and the cancelling current was within 0.6 to
       2.2 % of its final value at the release. Not landed (N5).
     - the design's own ``input_release`` bench at commit ead007f
   * - P3
     - The DC-error budget ignored the conductance's spread.
     - serious
     - ``input_node`` prints both ends of the conductance, and the current
       through the pseudo-resistor is held to 0.39 nS spread 2.5 times, times
       20 mV (3.1 pA). The landed bias carries the whole gate current.
     - ``input_residual``; ``signoff/pending``
   * - P4
     - An aim of 1.4 MHz for the rest-frequency margin left no room.
     - moderate
     - The aim is 1.0 MHz inside each limit.
     - project row ``rest_frequency_margin``
   * - P5
     - The power and CI budgets were already exceeded.
     - moderate
     - The power table follows the measured split with the named saving, and
       each configuration has a CPU budget.
     - ``power``; ``doc/cpu_time.rst``

Second input-node design
------------------------

The cases below were found by running the second input-node design while it
was built (schematic first, then every block from its layout, then the CI
run of commit ead007f). The design is kept in the history of the project and
in ``doc/attempts``, and it is not in the landed tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A precharge within the 1.33 us of ``settle`` must measure about 22 pA
       to 10 %. That is about 180 electrons, so shot noise alone is 7 %, and
       the replica's node slews by a few mV a microsecond.
     - serious
     - The design's quantizer held ``settle`` for 32768 clk periods after
       its words start, and the words kept their timing.
     - the design's ``logic_bench``, ``reset_test`` and ``input_release``
   * - N2
     - A sink of a few pA with its gate above its source does not exist in
       lv NMOS: 2/8 um at Vgs = 0 carries 7.3 nA at fast and 85 C.
     - serious
     - The design's sinks had their gates on vss and shared a source that
       the loop held 0.08 to 0.27 V above vss.
     - the design's ``input_node`` at 85 C
   * - N3
     - The replica at zero drain voltage misses the input PMOS's
       gate-to-drain voltage, which follows vcm. Its current is 0.82 to 1.41
       of the gate current over the corners.
     - serious
     - None that holds at the crossed corners (input conductance, attempts
       1 to 3). The pseudo-resistor was kept at 0.22 to 0.95 nS so that the
       DC error held.
     - ``input_node``; ``signoff/pending``
   * - N4
     - At fast and 85 C the gate current's own dependence on the input
       voltage is 0.18 to 0.35 nS, most of the 0.39 nS budget.
     - moderate
     - None. A perfect replica would still leave about 0.45 nS there.
     - ``input_node``; ``signoff/pending``
   * - N5
     - With the gate current cancelled the fast corner's inputs no longer
       sit 15 mV above vcm, its rings run 7.8 % faster at the trim's probe
       codes, and the frequency trim needs code -0.1. Slow already takes
       code 13, so the two ends are 13 codes apart against the 11 that
       ``freq_trim_range`` allows, and ``rest_frequency_margin`` reaches
       34.36 MHz at fast and 85 C.
     - fatal for the landing
     - Not landed. The frequency trim needs about three more codes of range
       at the same step, which the mirror's 4 % step row and the 4-bit code
       do not leave.
     - CI of commit ead007f (``rest_frequency``); ``signoff/pending``
       (``input_node_cancellation``)
