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
