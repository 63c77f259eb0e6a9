CPU time of the benches
=======================

CI aims at 30 minutes on 8 cores, which is 240 core-minutes for every
simulation, the flow and the planted faults together. The kit's PSP model
costs about 15 us of CPU a device for each Newton iteration, so the device
count of the ring's level shifters and the integration method set the cost
of every transistor bench. Every ngspice run is one thread. Times were taken
on this machine with other simulations sharing its 8 cores, so they can run
20% high.

Ring and shifter
----------------

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - CPU
   * - Ring with eleven 18-device shifters, 0.5 us at 120 uA
     - Gear, ``reltol=1e-4``
     - 134 s (about 268 s a simulated us)
   * - ``ring_edges`` with the 18-device shifters, typical / slow
     - Gear, ``reltol=1e-4``
     - 233 s / 477 s
   * - Ring with eleven 8-device shifters, 1 us at 120 uA
     - trapezoidal, ``reltol=1e-3``, 0.2 ns step limit
     - 26 to 29 s
   * - The same with 11 capture loads
     - the same
     - 40.5 s
   * - ``ring_edges`` with the 8-device shifters, typical / slow / fast
     - the same
     - 24.9 s / 49.4 s / 52.7 s
   * - Ring alone, 0.4 us at 120 uA: schematic / extracted finger by finger
       (475 devices) / extracted with fingers merged by ``m`` (123 devices)
     - trapezoidal, ``reltol=1e-3``, 0.5 ns step limit
     - 7.1 s / 29.2 s / 8.6 s
   * - ``ring_edges`` on the extracted ring at typical, finger by finger /
       merged
     - the benches' settings
     - 74 s / 28 s

Channel
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - CPU
   * - Half channel (one trim probe), 1.5 us, 8-device shifters
     - Gear, ``reltol=1e-3``
     - 303 s
   * - The same
     - trapezoidal, ``reltol=1e-3``
     - 148 s
   * - Whole channel without the quantizer, 2.32 us
     - Gear, ``reltol=1e-3``
     - 362 s
   * - The same
     - trapezoidal, ``reltol=1e-3``
     - 254 s

Trapezoidal integration at ``reltol=1e-3`` ran through at every corner on
the ring and at typical on the whole channel, so every bench uses it
(``benches/parts.sp``). The package and its decoupling cost nothing
measurable.

Benches in CI
-------------

The times below are the wall time of each run in one CI run of ``make test``
on a clean clone of commit 8d0992a, with ``signoff/osscar.toml`` and
``signoff/ring.toml`` running side by side, so up to 13 runs shared the
8 cores and each run took longer than its own CPU time. The ring is the
extracted one with its fingers merged. The command benches include the
three half-channel runs of the trim search.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - ``channel`` (trim, then the whole channel with the co-simulated
       quantizer, 3.86 us)
     - 3 corners
     - 24 to 28
   * - ``test_count`` (P ring with the co-simulated quantizer, 7.9 us)
     - 3 corners
     - 13 to 18
   * - ``rest_frequency`` (trim, then the whole channel, 1.74 us)
     - 3 corners at -20 and 85 C
     - 7.7 to 12.7
   * - ``linearity`` (whole channel, 3.28 us)
     - 3 corners and 5 mismatch samples
     - 5.7 to 7.3
   * - ``startup`` (whole channel, 2.32 us)
     - 3 corners
     - 2.6 to 3.2
   * - ``power`` (whole channel, 1.5 us, then the routed logic's report)
     - typical
     - 10.3, most of it waiting for the flow
   * - ``flow`` (routed logic built on 4 cores, then checked)
     - once
     - 11.0
   * - ``ring_edges`` (ring alone, 0.64 us, once more at slow and fast after
       rescaling the currents)
     - 3 corners
     - 0.5 to 1.0
   * - ``bias_startup`` (front end with ring stand-ins, 25 us)
     - 3 corners
     - 0.2 to 0.3
   * - ``loop_gain`` (two ac runs for each loop)
     - 3 corners
     - 0.1
   * - ``front_end_noise`` (.op and .noise)
     - 3 corners at -20 and 85 C
     - under 0.1

The spec check of ``signoff/osscar.toml`` took 43 minutes of wall time, and
the planted faults, which rerun ``rest_frequency`` at every corner and
``logic_bench``, took 11 more. ``signoff/ring.toml`` (DRC, LVS, extraction,
``rest_frequency`` and ``ring_edges`` on the extracted ring, and its layout
fault) finished within the first 23 minutes beside it. The whole
``.ci/run`` took 57 minutes (308 CPU-minutes), against the 30-minute aim.
The longest single runs (``channel`` and ``test_count``) set the critical
path.

The model bench came after that run. It makes four block runs (the front
end's operating point, DC sweep and .noise, the extracted ring over a 4 us
current staircase, and one stage's .noise), one half-channel transient of
1.7 us for the transistors' gain, and about 30 s of Python for the model's
four records through the bit-exact quantizer. With ``signoff sim`` at
typical, its three runs (27, -20 and 85 C) took 777 CPU-seconds side by side
(the bench and model of commit 6b0419e, run just before it was committed),
about 4.3 CPU-minutes a run and 5 minutes of wall time.
Nine runs at the three corners and the planted degeneration fault's three add
about 52 CPU-minutes to CI.

