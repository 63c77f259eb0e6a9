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

Budgets by configuration
------------------------

Each configuration has a CPU budget, recorded on the first CI run with every
block drawn (``.ci/run`` on a clean clone of commit 9b1b585, 8 cores, every
configuration side by side). ``make test`` prints each configuration's CPU
time and ``.ci/run`` the total, each the user and system time of every process
that it waited for. A configuration that exceeds its budget has grown, and
the bench that grew is shortened or explained here.

.. list-table::
   :header-rows: 1

   * - Configuration
     - First run
     - Budget
   * - ``signoff/osscar.toml``
     - 271.2 CPU-min
     - 300 CPU-min
   * - ``signoff/ring.toml``
     - 17.9 CPU-min
     - 25 CPU-min
   * - ``signoff/transconductor.toml``
     - 0.8 CPU-min
     - 2 CPU-min
   * - ``signoff/mirror.toml``
     - 0.9 CPU-min
     - 2 CPU-min
   * - ``signoff/bias.toml``
     - 1.0 CPU-min
     - 2 CPU-min
   * - whole ``.ci/run``, with the unit tests and the layout
     - 294 CPU-min in 53.4 minutes
     - 330 CPU-min

The whole run took 53.4 minutes of wall time, under the 60 minutes asked of
it, and 294 CPU-minutes, over the 200 that a machine of two cores would need
to finish within the landing limit. Every row still runs. The longest single
runs set the wall time:

- ``test_count`` (P ring with the co-simulated quantizer, 7.9 us) took
  about 17 CPU-minutes at typical and 24 at fast. The quantizer needs seven
  clk edges from reset to its first valid count and 16 periods for a sum, so
  the run cannot be shorter at 3 MHz.
- ``channel`` took about 12 CPU-minutes for the whole channel (3.55 us) at
  typical and 2.5 for the trim search.
- The planted degeneration fault reruns the model bench at three corners
  after the spec check, about 6 minutes of wall time.

The benches lost most of their settling time when they started at the
operating point: the trim probes went from 1.5 to 0.4 us, ``rest_frequency``
from 1.74 to 0.4 us, ``power`` from 1.5 to 0.5 us, ``linearity`` from 3.28 to
2.35 us, and ``channel`` reads the first two valid words (3.55 us against
3.86 us). The extracted blocks cost that back: their coupling capacitances
doubled the CPU time of every front-end transient with ngspice's default
solver, and KLU halves it again (``doc/layout.rst``).

The supply-rejection bench and the input-node bench came later, each a
few seconds a run (an operating point with .ac runs), and the model bench's
own supply runs (five mismatch seeds at each corner and temperature) about
6 CPU-minutes in all. The CI run of commit b07ede9 took 49.7 minutes of wall
time and 293.3 CPU-minutes: 270.9 for ``signoff/osscar.toml``, 17.0 for
``signoff/ring.toml``, and 1.0, 0.9 and 0.8 for the bias, mirror and
transconductor. The CI run of commit ead007f, with the second input-node
design, took 52.3 minutes (272.4 CPU-minutes for ``signoff/osscar.toml``),
and the run of commit caecad8, which adds wire loads to the input-node bench,
took 42.9 minutes and 249.9 CPU-minutes (231.6 for ``signoff/osscar.toml``).
An earlier run of commit bed5d46, without the two new benches, took 316.9
CPU-minutes for ``signoff/osscar.toml``, over its 300 budget, so the same
benches spread by about 15 % between runs on this machine.

The times in the tables above this section were taken before the
transconductor, mirror and bias were drawn.
