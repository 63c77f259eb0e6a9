CPU time of the benches
=======================

The CI budget is 30 minutes on 8 cores, which is 240 core-minutes for every
simulation, extraction and the flow together. The times below were read from
the run folders' file times on this machine, with other simulations sharing
its 8 cores, so they are upper bounds.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
   * - One trim probe, half channel, ``reltol=1e-4``
     - 1.5 us
     - 11 min (nine runs sharing 8 cores)
   * - Half channel, ``reltol=1e-4``, one run alone
     - 1.8 us
     - about 9 min (two runs at once)
   * - Half channel with the co-simulated quantizer, ``reltol=1e-3``
     - 2.95 us
     - 16.5 min (ten runs sharing 8 cores)
   * - Whole channel with the co-simulated quantizer, ``reltol=1e-3``
     - 4.55 us
     - not finished in 40 min
   * - Routed logic, ``benches/flow.py --build``
     - 
     - 5 to 8 min on 4 cores
   * - ``signoff run signoff/osscar.toml`` (logic rows and the logic fault)
     - 
     - about 2.5 min

Each transistor bench repeats the trim search (three half-channel runs), so a
bench costs at least half an hour at one corner, and the whole set comes to
many hours. The transistor benches therefore stay out of CI and run one at a
time as ``make bench``. Two things are needed before they fit: a ring netlist
that simulates faster (the level shifters, about 20 devices each, dominate the device count
and forces ``reltol=1e-4``), and trim and channel runs that start from the
bias's operating point instead of waiting about 1 us for it after ``en``.
