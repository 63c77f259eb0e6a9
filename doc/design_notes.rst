Design notes
============

Each design failure met while building Osscar, with its cause and the fix.
Attempts on a row that stays out of reach are numbered under that row.

Front-end noise (row front_end_noise)
-------------------------------------

ATTEMPTS_FRONT_END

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

Benches
-------

- A transient with a 50 ps print step also capped the internal step at 50 ps,
  and a 2 us half-channel run took five minutes. The benches now ask for a
  1 ns step and let ngspice choose its own internal step.
- The first channel benches raised ``en`` before the quantizer's reset
  synchroniser had let go, so ``settle`` fell 1.8 us after ``en``. The benches
  now release reset first and raise ``en`` at 0.35 us, which is what a host
  does, and ``settle`` falls 1.33 us after ``en``.
