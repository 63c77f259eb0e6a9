Ring layout
===========

One ring oscillator with its eleven level shifters and the enable inverter is
drawn by ``layout/ring.py`` with ``klayout.db`` on the SG13G2 layers. Every
device is drawn rectangle by rectangle, no kit cell or PCell is placed, and
``make gds`` writes ``build/layout/ring.gds`` from the project's venv,
which installs the ``klayout`` package from ``requirements.txt``.
``layout/plot.py`` renders the GDS into ``doc/ring_layout.png`` with the kit's
layer colours.

.. image:: ring_layout.png

Floorplan
---------

The block is one row of eleven slots on a 16 um pitch. Each slot holds one
ring stage and the shifter that reads that stage's input and output:

- the ring NMOS (8 fingers of 8 um, l = 0.35 um) at the bottom, sources down
  to a substrate tap rail;
- the ring PMOS (24 fingers of 10 um, l = 0.2 um) above it, inside the
  NWell that carries ``supply``, sources up to the well's tap rail;
- the shifter on top: its NMOS row over a vss tap rail, a channel of seven
  Metal2 tracks, and its PMOS row inside a separate NWell at ``vdd``.

The gates of each ring stage are joined by a poly bar with a contact row, and
the drains by a Metal2 bar. One Metal3 strap carries the stage input (gate
bars, then up to the shifter) and one carries the stage output (drain bars,
then up to the shifter). Ring nodes run between slots on Metal4 tracks over
the NMOS row. Inside a shifter each PMOS stands over the NMOS that shares its
drain, so those pairs join on a single Metal1 riser, and the remaining
connections use short Metal2 tracks.

The enable inverter sits left of the first slot, and ``off`` runs along the
whole shifter channel on its own track.

Matching
--------

The ring is folded by interleaving, so the slots hold the stages in the order
0, 10, 1, 9, 2, 8, 3, 7, 4, 6, 5. Stage k then drives a stage two slots away,
except the turn-arounds 5 to 6 and 10 to 0, which are one slot apart. The
wire from node 10 back to node 0 is therefore no longer than any other.

Every ring node consists of exactly one gate strap, one drain strap and one
Metal4 track. The natural track spans differ by up to 16 um, so the shorter
tracks are lengthened to the longest span (37 um) and every node carries the
same wire. The extracted wiring capacitance per node is listed below and
differs by about 4% between nodes.

Each shifter takes its true input from its own slot's gate strap and its
complement from the same slot's drain strap, so all eleven shifters are drawn
alike and see the same wiring. The gate and drain straps are 4.6 um apart to
keep the coupling between a stage's input and output low.

Wells and taps
--------------

- Each ring NMOS is ringed by a substrate tap (bottom rail, middle strip and a
  column between slots).
- Each ring PMOS is ringed by an N+ tap inside the ``supply`` well (strips
  above and below, a column between slots).
- The shifter NMOS sit on their own vss tap rail, and the shifter PMOS well
  has an N+ tap rail at ``vdd`` along the top.
- The ``supply`` well and the ``vdd`` well are 11.5 um apart, well over the
  1.8 um that the kit asks between wells on different nets (NW.b1).
- The three vss rails are joined on Metal1 and Metal2 at every slot boundary.

Ports
-----

Every port is a labelled pin on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``supply``
     - Metal1
     - upper N+ tap rail of the ring PMOS well
   * - ``phase0`` to ``phase10``
     - Metal3
     - top edge, above each slot's shifter
   * - ``en``
     - Metal2
     - left edge, in the shifter channel
   * - ``vdd``
     - Metal1
     - N+ tap rail along the top, left end
   * - ``vss``
     - Metal1
     - substrate tap rail along the bottom

The ring nodes are labelled ``node0`` to ``node10`` on their Metal4 tracks,
so benches can probe them in the extracted netlist as in the schematic.

Figures
-------

The checks and simulations below are from one ``signoff run
signoff/ring.toml -j 2`` on Magic's finger-by-finger netlist, before the
merged netlist of the next section, in which the ring is the extracted layout
(devices with their drawn junctions and the wiring capacitance, no wire
resistance) and the transconductor, mirror and bias are still schematics.
The rest-frequency figures also predate the present trim ladders.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 123 devices and 15 ports match
   * - Area (``ring.area_um2``)
     - 6649 um2 (181.3 x 36.7 um)
   * - Wiring capacitance (``ring.wiring_fF``)
     - 859 fF
   * - Wiring capacitance of each ring node
     - 73.6 to 76.6 fF
   * - Devices in the extracted netlist
     - 475, one a finger

Most of a ring node's wiring capacitance lies inside its own stage. The
drain strips of the 24-finger PMOS run beside its source strips, which gives
about 37 fF to ``supply``, and about 7 fF couples to each neighbouring node.
At 120 uA and typical the ring runs 3.5% slower than the schematic with its
3 fF estimates (29.09 against 30.13 MHz), which the production trim takes up.

Rest frequency after the production trim (row ``rest_frequency``, MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (frequency / gain)
     - -20 C
     - 85 C
   * - typical
     - 9 / 8
     - 28.20
     - 33.49
   * - slow
     - 14 / 14
     - 27.97
     - 32.52
   * - fast
     - 3 / 4
     - 27.35
     - 33.12

At slow the schematic ring picks codes 12 / 12 and gives 27.87 and 32.63 MHz
(``signoff sim --schematic``). The extracted ring needs two more codes of
each, so the slow corner keeps one frequency code to spare.

Ring edges on the extracted ring (project row ``ring_edges``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge error
     - Frequency at the 15 / 30 / 45 MHz currents
     - Shifter delay, worst / at 45 MHz
     - Ring supply at 45 MHz
     - Shifter power at 30 MHz
   * - typical
     - 0.126 step
     - 15.26 / 29.09 / 42.21 MHz
     - 6.04 / 2.49 ns
     - 0.437 V
     - 29.0 uW
   * - slow
     - 0.136 step
     - 15.03 / 29.92 / 44.69 MHz
     - 5.72 / 2.78 ns
     - 0.525 V
     - 21.5 uW
   * - fast
     - 0.207 step
     - 15.23 / 30.61 / 45.76 MHz
     - 8.30 / 2.49 ns
     - 0.338 V
     - 46.8 uW

Simulation cost
---------------

Magic extracts every finger as a device, so one ring has 475 devices against
123 in the schematic. ``make layout`` therefore runs Magic's extraction
(``signoff extract`` on ``layout/extract.toml``) and then
``layout/merge_fingers.py``, which writes each group of fingers that share
gate, bulk, width, length and diffusion nets as one instance with ``m`` equal
to its count and the mean of the fingers' junction areas. The capacitors are
kept as extracted. Both configurations simulate this netlist
(``extracted`` on the ring cell), and signoff's LVS holds it to the
schematic.

The fingers stay single-finger instances on purpose. The kit's model gives a
device its outer fringe capacitance once for all its fingers (``cfrw``
divided by ``ng``), so merging into one instance with ``ng = 24`` drops that
capacitance from 23 of the 24 fingers. In a ring alone at 120 uA and typical
(``tran`` 400 ns, trapezoidal, ``reltol=1e-3``) that version ran at 35.4 MHz
against 28.9 MHz finger by finger. With ``m`` the merged ring ran at 28.8 MHz
in 8.6 CPU-s against 29.2 CPU-s, and ``ring_edges`` at typical printed the
same figures to five digits as on Magic's own netlist (0.12648 step,
29.086 MHz) in 28 s against 74 s.

The schematic ring, with the kit's pre-layout estimates (``pre_layout=1``)
and no wire loads, ran at 29.9 MHz in the same deck, so the drawn ring is
3.5 % slower than the schematic at the same current.

We tried fewer, wider fingers to cut the device count: 12 PMOS fingers of
20 um and 4 NMOS fingers of 16 um give 299 extracted devices. That ring ran
slower (``ring_edges`` at typical rescaled its middle current to 139 uA,
where the 24-finger ring gives 29.1 MHz at 120 uA), missed the edge row at
0.277 step and took 110 CPU-s, so the fingers stay at the schematic's 10 and
8 um.
