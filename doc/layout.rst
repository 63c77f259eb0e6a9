Layout
======

Every analog block is drawn: the ring with its level shifters, the
transconductor, the frequency mirror and the bias. Each has a short
``klayout.db`` script under ``layout/`` that draws every device rectangle by
rectangle on the SG13G2 layers, and no kit cell or PCell is placed. The
scripts share a few helpers in ``layout/draw.py`` (layers, rules, the MOS,
the rppd strip, the MIM capacitor and the tap rails). ``make layout`` draws
each block, extracts it with Magic through ``signoff extract`` and merges
its fingers into the netlist that both the block's own configuration and
``signoff/osscar.toml`` simulate. ``layout/plot.py`` renders each GDS into a
PNG with the kit's layer colours.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
     - Devices, Magic / merged
     - Configuration and row
   * - ring
     - 6649 um2
     - 859 fF
     - 475 / 123
     - ``signoff/ring.toml``, ``ring_edges`` and ``rest_frequency``
   * - transconductor
     - 3665 um2
     - 323 fF
     - 98 / 23 MOS and the rppd strips
     - ``signoff/transconductor.toml``, ``rest_input_level``
   * - mirror
     - 6166 um2
     - 431 fF
     - 243 / 24
     - ``signoff/mirror.toml``, ``trim_current_step``
   * - bias
     - 4213 um2
     - 376 fF
     - 203 / 104
     - ``signoff/bias.toml``, ``input_dc_error``

The figures come from each block's own ``signoff run`` (the ring's from the
run that its section names). The wiring between the blocks is
not drawn, so the channel (``spice/channel.sp``) keeps its estimated wire
loads on ``ring_p``, ``ring_n``, ``inp``, ``inn``, ``vcm`` and ``irep``.

Ring
----

One ring oscillator with its eleven level shifters and the enable inverter is
drawn by ``layout/ring.py`` with ``klayout.db`` on the SG13G2 layers. Every
device is drawn rectangle by rectangle, no kit cell or PCell is placed, and
``make gds`` writes ``build/layout/ring.gds`` from the project's venv,
which installs the ``klayout`` package from ``requirements.txt``.
``layout/plot.py`` renders the GDS into ``doc/ring_layout.png`` with the kit's
layer colours.

.. image:: ring_layout.png

Floorplan
~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~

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
~~~~~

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
~~~~~~~

The checks and simulations below are from one ``signoff run
signoff/ring.toml -j 2`` on Magic's finger-by-finger netlist, before the
merged netlist of the last section, when the transconductor, mirror and bias
were still schematics. The ring is the extracted layout (devices with their
drawn junctions and the wiring capacitance, no wire resistance).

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

Transconductor
--------------

Both transconductor halves, their degeneration ladders, the trim switches and
the trim and enable inverters are drawn by ``layout/transconductor.py`` with
``klayout.db``, rectangle by rectangle in the manner of the ring. The rppd
strips come from the ``Resistor`` and ``resistor_row`` helpers in
``layout/draw.py``, which the bias's replica uses too.

.. image:: transconductor_layout.png

Floorplan
~~~~~~~~~

The block is 63.9 x 57.4 um and has three bands, from the bottom up:

- the input pair, one row of fourteen two-finger units on a 4.2 um pitch, with
  the gate tracks ``inp`` and ``inn`` below it and the ring tracks above it;
- the degeneration ladders of both halves, with the trim switches of each half
  in a column to their right;
- the vdd tap rail, the five inverters (pull-ups inside the ladder well,
  pull-downs outside it) and the vss tap rail along the top edge.

The two ring pull-downs sit at the right end of the ring tracks, on their own
substrate tie. ``en_b`` and vss reach them on two Metal3 lanes down the right
edge.

Input pair
~~~~~~~~~~

Each unit is two 5 um fingers (l = 0.2 um) that share a drain. Units of the two
halves cannot share diffusion, and each half's bulk is its own source, so every
run of units of one half has its own NWell, tied to that half's source by an N+
tap strip across its top. The wells are 1.94 um apart, over the 1.8 um that the
kit asks between wells on different nets (NW.b1).

The units are placed in the order D A B B A A B B A A B B A D, where A is the
P half, B the N half and D a dummy. Both halves have their centroid at the
middle of the row, so a linear gradient moves them alike. The dummies keep the
end units' surroundings equal to the inner ones. Every terminal of a dummy is
vdd, and its well is part of the ladder well.

The gates are joined by a poly bar below each unit and taken down to the gate
tracks, and the drains go up to the ring tracks. The gate contact sits under a
source strip, so no gate metal lies below a drain strip. The ring tracks are
7.4 um and more above the gate tracks, and no ring wire crosses an input wire.

Degeneration ladders
~~~~~~~~~~~~~~~~~~~~

Every degeneration resistor is made of 0.5 um rppd strips, the width of the
bias's replica strips. Each resistor is a group of strips with a dummy strip
at each end, and the groups stand side by side in one orientation:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Strips a half
     - Strip length
     - Order in the group
   * - ``xbase``
     - 4 in parallel
     - 18.3 um
     - D P N N P P N N P D
   * - ``xbranch0``
     - 2 in series
     - 32.495 um
     - D P N N P D
   * - ``xbranch1``
     - 2 in series of 2 in parallel
     - 32.68 um
     - D P N N P P N N P D
   * - ``xbranch2``
     - 2 in parallel
     - 32.7 um
     - D P N N P D
   * - ``xbranch3``
     - 4 in parallel
     - 32.8 um
     - D P N N P P N N P D

The halves alternate P N N P in every group, so both halves of each resistor
have the same centroid. Each group's strip length sets its resistance, so the
branch groups differ in length by up to 0.3 um. Next to a shorter strip, a longer
strip's SalBlock would pass its neighbour's head closer than Sal.d allows, so
the groups are 1 um further apart than the strips inside a group, and each group
has its own dummies. The base group starts 2.2 um lower than the branches, where
only the source tracks run under it, so that a base of twice the length still fits
below the vdd rail.

Each strip's lower head goes down to a Metal2 track (``source_p``, ``source_n``,
``top1_*``, ``top0_*``) and its upper head up to one above the ladders
(``mid*``, ``top2_*``, ``top3_*``). A series branch has both ends at its lower
heads and its middle node at the upper ones. The base's upper heads are joined
on Metal1 to vdd. Every dummy has both heads shorted on Metal1 and tied to vdd.

All strips sit in the vdd well, which is the rppd's body terminal in the
schematic. The lengths keep each resistor within 0.03 % of its earlier
single-device value at each of the three corners (small ``.op`` of the old and
new resistors).

Switches and inverters
~~~~~~~~~~~~~~~~~~~~~~

The switches of each half stand in a column, bit 0 at the bottom. Each has its
own N+ tap strip below it on a vertical Metal1 vdd spine, its drains on a
Metal2 bar that turns into a Metal3 lane to its ladder track, and its gate pad
on a Metal2 line shared with the other half's switch of the same bit. The
inverter outputs come down on Metal3 lanes to these gate lines.

Ports
~~~~~

Every port is a labelled pin on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``inp``, ``inn``
     - Metal2
     - left edge, gate tracks below the input pair
   * - ``ring_p``, ``ring_n``
     - Metal2
     - right edge, ring tracks above the input pair
   * - ``gain_trim0`` to ``gain_trim3``, ``en``
     - Metal3
     - top edge, above each inverter
   * - ``vdd``
     - Metal1
     - vdd tap rail, left end
   * - ``vss``
     - Metal1
     - vss tap rail along the top, right end

The internal tracks carry text labels with their schematic names
(``source_p``, ``top3_n``, ``mid1_p``, ``trim_b0``, ``en_b`` and so on).

Figures
~~~~~~~

The figures below are from ``signoff run signoff/transconductor.toml`` on the
netlist that ``make build/layout/transconductor_extracted.spice`` merges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 32 devices and 11 ports match, dummies dropped
   * - Area (``transconductor.area_um2``)
     - 3665 um2 (63.9 x 57.4 um)
   * - Wiring capacitance (``transconductor.wiring_fF``)
     - 323 fF
   * - Devices in Magic's netlist
     - 98 (56 MOS fingers and 42 rppd strips)
   * - Devices in the merged netlist
     - 23 MOS instances and the rppd strips, parallel strips merged

Wiring capacitance of the main nets, all extracted capacitance on the net:

.. list-table::
   :header-rows: 1

   * - Net
     - P half
     - N half
   * - ``inp``, ``inn``
     - 9.3 fF
     - 9.8 fF
   * - ``ring_p``, ``ring_n``
     - 18.7 fF
     - 20.3 fF
   * - ``source_p``, ``source_n``
     - 43.9 fF
     - 44.8 fF
   * - ``top3`` / ``top2`` / ``top1`` / ``top0``
     - 12.1 / 9.3 / 10.6 / 11.0 fF
     - 11.7 / 11.4 / 11.3 / 8.8 fF

The coupling from each ring node to its own input is 0.98 fF on the P half and
0.63 fF on the N half, and under 0.06 fF to the other half's input. Most of it
lies between the gate fingers and the drain strips inside the units, which
every finger layout has. Moving the gate contact from under the drain strip to
under a source strip took 0.25 fF off each half. The two gate tracks couple by
2.4 fF over their 55 um, and the two ring tracks by 6.2 fF.

The source nodes carry the most wiring, because their tracks run under the
whole input row and the whole ladder band.

Rest input level
~~~~~~~~~~~~~~~~

Row ``rest_input_level`` (the same run): the input level at which the lower
half carries the 120 uA rest current at gain code 7, with the inputs fed
through 1 GOhm and the ring outputs held at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - gm at code 0 / 7 / 15
     - gm at code 15 over code 0
   * - typical
     - 0.522 V
     - 0.321 / 0.435 / 0.544 mS
     - 1.69
   * - slow
     - 0.316 V
     - 0.309 / 0.427 / 0.540 mS
     - 1.75
   * - fast
     - 0.734 V
     - 0.311 / 0.405 / 0.488 mS
     - 1.57

The transconductance on the extracted netlist is 1.3 % above the schematic's
at typical and 5.7 % above it at fast, code 7. The two halves differ by under
0.1 %. The bench takes about 6 CPU-s a corner.

Mirror
------

The frequency mirror is drawn by ``layout/mirror.py`` with ``klayout.db`` in
the manner of the ring, every device rectangle by rectangle from the helpers
in ``layout/draw.py``. ``make layout`` writes ``build/layout/mirror.gds`` and
its merged extracted netlist, and ``layout/plot.py`` renders
``doc/mirror_layout.png``.

.. image:: mirror_layout.png

Unit counts
~~~~~~~~~~~

The input diode has 16 units and the base 52, and the binary bits keep 2, 4,
8 and 16 units. The first trim step is therefore 2/52 of the current, 3.78 %
on the extracted mirror once the output resistance takes its share, where
the earlier 15-unit input and 48-unit base gave 4.10 %. The counts were
chosen so that the current at each code stays close to the earlier one and
the trim range still spans the process spread:

- The output current at codes 2 to 13 is within 1.1 % of the earlier
  mirror's (schematic, typical, same bench). It is 1.6 % higher at code 0
  and 1.4 % lower at code 15, so each picked code moves by about a third of
  a code at most.
- With every block extracted, the production trim of ``rest_frequency``
  interpolates to code 3.36 at fast and 12.57 at slow and picks codes 3 and
  13, so both extremes stay within codes 2 to 13. The trim code sweep puts
  the target at about code 7.0 at typical.
- A 50-unit base with a 16-unit input would lower the current at the middle
  codes by about 3 % and move every pick up by about one code, which puts
  the slow corner's target beyond code 13. A base of 54 units would move every pick
  down by one code and raise the middle codes' current by 2.7 %.

The trim code sweep at typical (``freq_code_sweep``, every block extracted)
gives frequency steps of 3.04, 3.08 and 2.82 % from code 0 to 3, against
3.29, 3.15 and 3.07 % for the earlier mirror with the front end as
schematics, and at most 2.62 % from code 3 up. The two lowest steps, which
no corner picks, stay above the 3 % budget.

The output cascode keeps its 16 fingers of 1.05/0.5 um, 4.2 times the input
cascode's 4 fingers of 1/0.5 um. Their current densities are equal at code
7.6 (67.2 units over 16), the middle of the range. The shift resistor is
unchanged.

Floorplan
~~~~~~~~~

The block is 257.1 x 24.0 um. Most of it is one array of NMOS units of
0.5/4 um, two rows of 49 columns, with the periphery above it and the shift
resistor at its right end.

- Every unit is its own Activ island: a source strip, the gate and a drain
  strip, each strip 0.34 um wide as the schematic's junction areas assume.
  The units stand on a 4.9 um pitch.
- Each unit has its own gate poly with 0.2 um end caps. The gates of a row
  are joined by a 0.13 um poly bridge along the row's upper edge, 0.07 um
  clear of the Activ, and a 0.3 um neck in every fourth column (13 necks)
  joins the two rows and is contacted onto a Metal2 gate track above the
  upper row. Full-width poly stripes over the field are avoided because the
  gate net loads the mirror's input loop.
- Sources go down on Metal1 to a vss rail under each row, kept 0.3 um off
  the gates' end caps. Drains go up to Metal2 tracks in the channel above
  the row, six tracks in each row. One track is left free between the last
  drain track and the gate track.
- Above the array sit the five branch switches, the output cascode, the
  input cascode, the two enable clamps and the inverter, whose PMOS has its
  own NWell and vdd tap at the top edge. The base switch is drawn as four
  fingers of 2 um and the bit 3 switch as two, so that the switch row is
  2 um high. LVS merges the fingers into the schematic's single devices.
- Each switch source is taken down to its net's tracks in both rows on
  Metal3. ``sum`` and ``drain`` run on Metal2 under the devices, and
  ``gate``, ``en``, ``en_b`` and ``iref`` run over their gates in that order.
  ``gate`` and ``iref`` both run on to the resistor, so they take the two
  outer tracks.
- The shift resistor is six rppd segments of 0.5 x 15.935 um in a row,
  outside the guard ring on the substrate, so its body is vss. The segments
  are joined alternately at the bottom and the top, and both ends come out at
  the top onto the ``iref`` and ``gate`` tracks.

Matching
~~~~~~~~

The input diode (16 units), the base (52) and the binary bits (2, 4, 8 and
16) are units of one size in a common-centroid array:

- Each row is its own mirror image about the middle column and holds half
  of every device, so every device's centroid lies at the array's centre in
  both directions.
- The middle column holds bit 0, one unit in each row.
- The base fills 26 whole columns and the diode 8. The bits share the other
  14 columns, and bits 1 to 3 trade places between the rows, so each bit is
  spread over the whole width.

The column order from the middle column outward, the left half mirrored (D
diode, B base, 0 to 3 the bits):

.. list-table::
   :header-rows: 1

   * - Row
     - Middle column
     - Columns 25 to 48
   * - upper
     - ``0``
     - ``3BDB2B3BDBB3B3BDBB1BBDB2``
   * - lower
     - ``0``
     - ``2BDB3B1BDBB3B2BDBB3BBDB3``

A ring of dummy units surrounds the array: one dummy row above and one
below, and one dummy column at each end, 106 dummies in all. Every unit
therefore has the same neighbours at the same pitch. Every terminal of a
dummy is tied to vss, so LVS drops them, and the merged netlist keeps them as
one instance with ``m = 106``.

The cascodes stand in the periphery row above the middle of the array, the
output cascode beside the switches and the input cascode beside it.

Wells and taps
~~~~~~~~~~~~~~

- A substrate tap ring surrounds the array, with rails along the bottom and
  along the top. The periphery row stands 1.6 um above the top rail, and the
  clamps and the inverter NMOS have their sources strapped down to it.
- The inverter PMOS sits in an NWell of 2.8 x 2.5 um with an N+ tap at vdd,
  well away from any other well.
- The resistor lies on the substrate, 1 um outside the tap ring.

Ports
~~~~~

Every port is a labelled pin in the top cell. The inner nets ``gate``,
``drain``, ``sum``, ``base``, ``drain0`` to ``drain3``, ``en_b`` and
``shift1`` to ``shift5`` are labelled too, so benches can probe them by their
schematic names.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``iref``, ``irep``, ``en``, ``freq_trim0`` to ``freq_trim3``
     - Metal3
     - top edge, above the periphery
   * - ``vdd``
     - Metal1
     - N+ tap of the inverter's well, near the top edge
   * - ``vss``
     - Metal1
     - bottom tap rail, left end

Figures
~~~~~~~

The figures are from one ``signoff run signoff/mirror.toml`` (verdict
SIGNOFF PASS) on the merged netlist. ``signoff extract`` gives the body of
every rppd segment a net of its own, tied to ground through 1e15 Ohm (an
``Rfloat`` line), and the merged netlist keeps those six lines as extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 23 devices and 9 ports match
   * - Area (``mirror.area_um2``)
     - 6166 um2 (257.1 x 24.0 um)
   * - Wiring capacitance (``mirror.wiring_fF``)
     - 431 fF
   * - Devices in the extracted netlist
     - 243 from Magic, 24 instances after merging

Wiring capacitance per net, counting every capacitor on the net:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - ``gate``
     - 147.6 fF
     - 118.9 fF to vss (end caps, bridges, necks and the gate track),
       9.4 fF to ``drain3``, 6.9 fF to ``base``
   * - ``base``
     - 100.8 fF
     - 66.4 fF to ``drain``
   * - ``drain2``
     - 98.7 fF
     - 42.6 fF to ``drain3``, 39.2 fF to ``drain1``
   * - ``drain``
     - 98.0 fF
     - 66.4 fF to ``base``
   * - ``drain3``
     - 78.7 fF
     - 42.6 fF to ``drain2``
   * - ``drain1``
     - 59.2 fF
     -
   * - ``iref``
     - 19.8 fF
     - 12.0 fF to vss, 2.9 fF to ``gate``
   * - ``en``, ``sum``, ``en_b``, ``irep``, ``drain0``
     - 8.6, 8.0, 5.2, 3.6 and 3.6 fF
     -

The 98 unit gates give the gate node about 1.7 pF at typical (17.6 fF a
unit at 0.45 V), so its 148 fF of wiring adds under a tenth. The earlier
array, three rows of 31 columns with full-width poly stripes, carried
278 fF on the gate net, 204 fF of it to vss. The drain tracks are DC nodes.
With every block extracted (``signoff sim signoff/osscar.toml``), the
loop-gain bench gives the mirror's input loop a phase margin of 100.9, 100.3
and 101.9 degrees at typical, slow and fast (row ``mirror_loop``, at least
60), and in the bias start-up bench the mirror gate settles 0.38, 0.39 and
0.37 us after ``en``.

Trim current step on the extracted mirror (project row
``trim_current_step``, at most 4 %), with irep held by a copy of the bias's
connect switch and replica diode at gain code 8:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (code 0 to 1)
     - Smallest step (code 14 to 15)
     - Current at code 0 / 15
     - Lowest irep
   * - typical
     - 3.781 %
     - 2.447 %
     - 16.34 / 25.54 uA
     - 0.460 V
   * - slow
     - 3.782 %
     - 2.400 %
     - 16.03 / 25.01 uA
     - 0.265 V
   * - fast
     - 3.774 %
     - 2.440 %
     - 16.65 / 26.02 uA
     - 0.666 V

The schematic gives the same steps within 0.002 %. The planted fault, the
base drawn at twice its length in schematic and layout alike, raises the
largest step to 5.86 to 6.79 % and is caught by the row.

Simulation cost
~~~~~~~~~~~~~~~

The bench is one DC sweep over the 16 codes and takes about 0.6 to 0.7 CPU-s
a corner. It runs at ``reltol=1e-7``, because the drain of an open bit floats
on leakage and the shared bench tolerance left the code-0 current up to 1 %
off.

Bias
----

The bias (replica, tracking currents, both pseudo-resistors with their gate
loops and middle-node capacitors, settle switches and trim logic) is drawn by
``layout/bias.py`` with ``klayout.db`` in the manner of the ring. Every device
is drawn rectangle by rectangle, the resistors with the project's own
``Resistor`` strips and the capacitors with the ``Mim`` helper from
``layout/draw.py``, and no kit cell or PCell is placed. ``layout/plot.py``
renders the GDS into ``doc/bias_layout.png``.

.. image:: bias_layout.png

Floorplan
~~~~~~~~~

The block is 73.1 um wide and 57.6 um tall and is drawn in bands, from the
bottom up:

- the sink rows: five rows of sixteen 0.5/4 um NMOS units for the sink diode
  (80 units), then a row with the six units of ``xsink_up`` in the middle and
  the single unit of ``xsink_p`` and ``xsink_n`` on either side. Each row has
  its substrate tap rail under it, and the rails are joined by tap columns at
  both ends. nbias runs on two Metal2 spines over all six gate bars;
- the source row, one NWell at ``vdd``: ``xsource_diode`` (six units) in the
  middle with ``xsource_p`` and ``xsource_n`` (three units each) on either
  side;
- the loop band: the replica and the copy in the well at ``source`` and the
  cascode in the well at ``copy`` on the axis, and on each side the reference
  diode (well at ``level``), the drop and the follower (well at ``follow``),
  the back-to-back pair (well at ``middle``) and the two settle switches;
- the logic band: the four trim inverters, the settle inverter and the enable
  pair (``xconnect`` under ``xpullup``), with seven Metal2 tracks between the
  NMOS and PMOS rows for the control pins;
- the four branch switches, each over its inverter, and the replica ladder,
  both in the NWell at ``vdd`` that also holds the logic PMOS.

The two middle-node capacitors ``xcap_p`` and ``xcap_n`` sit on Metal5 and
TopMetal1 over the source row, each below its own back-to-back pair, so they
take no area of their own.

In every loop well the body is the devices' source, so each source strip runs
straight into the well's own N+ tap. The drop and the follower have their
gates below them, so ``level`` (reference tap to drop gate) and ``middle``
(pair tap to follower gate) each join on one short Metal1 run along the
bottom of the band. The follower's drain reaches the top sink row's tap rail
on Metal3, and the follower current comes up from the source row on Metal3.

Each settle PMOS sits in an arm of the source row's well, so its body is
``vdd`` without a tap of its own.

Middle-node capacitors
~~~~~~~~~~~~~~~~~~~~~~

Each pseudo-resistor's gate loop is positive feedback under 0 dB, and with
only its wiring on the middle node (1.31 fF) its peak came within 4.3 to 4.5
dB of 0 dB. A kit MIM capacitor (``cap_cmim``) from each middle node to
``vss`` lowers the peak. A MOS capacitor is not used, because its gate
current would flow through the pseudo-resistor into the input node.

Each capacitor is a 1.25 um square MIM (2.54 fF at typical, of which 0.20 fF
is the kit's fringe term, 2.31 fF at bcs and 2.78 fF at wcs). The kit's
minimum is 1.14 um (MIM.a, MIM.f). The size is held between two rows:

- the gate-loop margin at fast, where the peak is highest and the MIM is
  smallest, needs at least 1.25 um for 8 dB;
- the gate loop's start-up at slow needs at most about 1.3 um for 20 us.
  While ``en`` is low the middle node is held near ``vdd``, and at enable the
  follower's turn-on kicks it up by about 0.1 V more. It then falls at the
  pseudo-resistor's nearly constant current of about 90 pA, so its recovery
  time grows with the middle node's capacitance.

The middle node is the top plate, so the ``vss`` plate shields it from the
wiring below. The top plate's TopMetal1 runs up to a Metal5 island with one
TopVia1, and a Via1 to Via4 stack takes it down to the Metal1 run that joins
the pair's tap to the follower's gate. The bottom plate reaches left to the
follower's drain riser, which is at ``vss``, and joins it through Via4 and
Via3. Every Via4 is at least 0.81 um from the MIM, and the MIM encloses its
single Vmim by 0.415 um. The stack and the TopMetal1 add 0.85 fF of wiring to
each middle node, and the middle node's other wiring is as before.

With the two halves of the pseudo-resistor, the capacitor makes a pole at the
middle node at 136 kHz at slow, 256 kHz at typical and 478 kHz at fast
(288, 534 and 978 kHz without the MIM), from an ``.ac`` run with a current
into ``middle_p`` and ``inp`` held. Above that pole the input sees the two
halves' conductance rise towards twice its low-frequency value, but the pole
lies at least 6.8 times above 20 kHz, and the A-weighted front-end noise rose
by 0.01 % (see Figures).

Matching
~~~~~~~~

The two pseudo-resistors and their gate loops are drawn once, for the N side
right of the axis, and drawn again through a mirror about x = 0 for the P
side. The mirror takes in the outer and inner devices, the follower, drop and
reference diode with their wells and taps, the middle-node capacitor with its
plates and vias, both settle switches, the sink and source units of each side
and every wire between them, so the two sides are exact mirror images. The
extracted wiring capacitance agrees to 0.01 fF on ``inp`` and ``inn``,
``middle_p`` and ``middle_n`` and ``follow_p`` and ``follow_n``. ``gate_p``
carries 0.04 fF (0.7 %) more than ``gate_n``, most of it to ``irep`` and
``vcm``, because the enable pair and the pins of the logic band lie on the P
side. The enable pair stands inside the ends of the gate tracks, so its
``vcm`` riser crosses neither of them.

The replica PMOS is two fingers of 5 um by 0.2 um, the input pair's finger.
The replica ladder uses the transconductor's 0.5 um rppd strip with the same
heads. Each resistor is a serpentine of equal segments, an even number, so both
of its ends lie on the lower heads:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Segments
     - Segment length
     - Total at typical, against the single strip
   * - ``xbase``
     - 2
     - 12.395 um
     - +0.022 %
   * - ``xbranch3``
     - 4
     - 11.005 um
     - +0.038 %
   * - ``xbranch2``
     - 8
     - 10.97 um
     - +0.022 %
   * - ``xbranch1``
     - 16
     - 10.965 um
     - +0.036 %
   * - ``xbranch0``
     - 32
     - 10.9 um
     - +0.035 %

Each segment is shorter than its share of the old strip by the contact
resistance of the extra heads (70 Ohm a head), and the totals were compared
in one ``.op`` of the old and the new resistors. The contact resistance does
not follow the sheet resistance, so at the bcs and wcs corners the segmented
totals differ from the single strips by up to about 0.3 %.

Wells and taps
~~~~~~~~~~~~~~

- The sink rows are ringed by substrate taps, and the logic NMOS have a tap
  rail under them.
- The source row's well, the logic and ladder well and the settle arms are at
  ``vdd`` and are joined on Metal3 at both sides.
- The seven other wells (``source``, ``copy`` and ``level``, ``follow`` and
  ``middle`` of each side) are at least 1.8 um from every other well (NW.b1).
- The ladder's body is the ``vdd`` well, as ``rppd``'s third terminal in the
  schematic, which the extracted netlist confirms.

Ports
~~~~~

Every port is a labelled pin on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``irep``
     - Metal2
     - left edge, logic band
   * - ``inp``
     - Metal2
     - left edge, loop band
   * - ``inn``
     - Metal2
     - right edge, loop band
   * - ``vcm``
     - Metal2
     - on the axis, on the track that joins both pairs and the replica
   * - ``gain_trim0`` to ``gain_trim3``, ``settle``, ``en``
     - Metal2
     - left edge, logic tracks
   * - ``vdd``
     - Metal1
     - N+ tap rail under the switches, left end
   * - ``vss``
     - Metal1
     - bottom substrate tap rail, left end

Figures
~~~~~~~

DRC, LVS, the extraction, the area and the row ``input_dc_error`` are from
``signoff run signoff/bias.toml`` (SIGNOFF PASS), on Magic's netlist with its
fingers merged by ``layout/merge_fingers.py`` and the floating resistor that
``signoff extract`` gives each rppd body kept, with the transconductor and the
mirror from their own layouts. The merge keeps the two ``cap_cmim`` lines of
Magic's netlist as drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 104 devices and 12 ports match
   * - Area (``bias.area_um2``)
     - 4213 um2 (73.1 x 57.6 um)
   * - Wiring capacitance (``bias.wiring_fF``)
     - 376 fF
   * - Devices in Magic's netlist
     - 139 MOS fingers, 62 rppd segments and 2 MIM capacitors
   * - Devices in the merged netlist
     - 40 MOS, each with its schematic name, 62 rppd segments and 2 MIM
       capacitors

Wiring capacitance of the main nets (Magic's extraction, the MIM itself not
counted):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - ``inp``, ``inn``
     - 1.96 fF each
   * - ``gate_p``, ``gate_n``
     - 5.54, 5.50 fF
   * - ``middle_p``, ``middle_n``
     - 2.16 fF each
   * - ``follow_p``, ``follow_n``
     - 5.44, 5.45 fF
   * - ``level_p``, ``level_n``
     - 4.25, 4.22 fF
   * - ``vcm``
     - 12.4 fF
   * - ``irep``
     - 3.1 fF
   * - ``source``
     - 7.8 fF
   * - ``nbias``
     - 155 fF
   * - ``pbias``
     - 19.7 fF
   * - ``settle``, ``settle_b``
     - 21.6, 13.4 fF

Almost all of ``nbias`` is to ``vss`` in the sink rows, where each gate bar
runs about 70 um beside the source stubs. It is a DC bias node that already
carries the gates of 88 units, and it is not on the signal path. Each gate
net gained 0.13 fF with the capacitors, 0.08 fF of it to the ``vss`` plate
over its Metal3 riser and 0.06 fF to the middle node's stack.

Input DC error (project row ``input_dc_error``, at most 20 mV, gain code 7 and
frequency code 8):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input DC error, worse side
     - Gate current a side
     - vcm
   * - typical
     - 9.04 mV
     - 17.7 pA
     - 0.525 V
   * - slow
     - 6.54 mV
     - 7.2 pA
     - 0.322 V
   * - fast
     - 12.03 mV
     - 38.5 pA
     - 0.744 V

The two sides agree to 1 uV. The capacitors carry no DC current, so the
figures follow only the transconductor's gate current.

Loops and start-up from ``signoff sim signoff/osscar.toml`` (``loop_gain``
and ``bias_startup``, every block from its layout, the mirror with its base
of 52 units):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Gate-loop peak under 0 dB (``pseudo_margin_db``)
     - at least 6 dB
     - 8.53 dB
     - 8.97 dB
     - 8.06 dB
   * - Frequency of that peak
     -
     - 0.89 MHz
     - 0.63 MHz
     - 1.26 MHz
   * - Tracking loop phase margin (``track_pm_deg``)
     - at least 60 degrees
     - 99.3
     - 106.0
     - 97.1
   * - Mirror loop phase margin (``mirror_pm_deg``)
     - at least 60 degrees
     - 100.9
     - 100.3
     - 101.9
   * - Bias start-up (``bias_settle_us``)
     - at most 1.0 us
     - 0.744 us
     - 0.935 us
     - 0.661 us
   * - Gate-loop start-up (``pseudo_settle_us``)
     - at most 20 us
     - 6.52 us
     - 19.30 us
     - 5.93 us

Without the capacitors the gate-loop peak was 4.42, 4.52 and 4.34 dB under
0 dB, and the gate loop started in 9.26 us at slow.

Front-end noise (``front_end_noise`` at typical), against the same tree
without the capacitors: from 46.720 to 46.724 uV at -20 C and from 58.414 to
58.419 uV at 85 C, a rise of 0.01 %.

Simulation cost
~~~~~~~~~~~~~~~

The row's bench is one ``.op`` of the bias with the mirror and the
transconductor. ngspice takes 2.0 to 2.8 CPU-s a corner on the extracted
netlists, and about 8 CPU-s with ``signoff sim``'s own work.

Extraction and simulation cost
------------------------------

Magic extracts every finger as a device, so the ring alone has 475 devices
against 123 in its schematic. ``make layout`` therefore runs Magic's
extraction and then ``layout/merge_fingers.py``, which writes each group of
fingers that share gate, bulk, width, length and diffusion nets as one
instance with ``m`` equal to its count and the mean of the fingers' junction
areas, and each group of parallel rppd strips as one instance with ``m``.
Series resistor segments, MIM capacitors, the capacitors and the 1e15 Ohm
body ties of ``signoff extract`` are kept as extracted. signoff's LVS holds
the merged netlist to the schematic.

Each merged device takes the name and the drain and source order of the
schematic instance that it matches (same model, nets, length and total
width), so the benches read per-device noise and cut loops by the
schematic's names in the extracted netlist too. Dummies, whose terminals
are all one net, keep a number. Internal nodes of series resistor segments
that LVS merges away carry Magic's own net names.

The extracted coupling capacitances made every transient of the front end
about twice as slow with ngspice's default solver (a half-channel trim probe
took 50 CPU-s against 17 CPU-s with the front end as schematics, with the
same 939 time points and 6000 iterations). KLU solves the same matrix in
about half the time, so every transient deck of the channel uses it.

The ring on its own
~~~~~~~~~~~~~~~~~~~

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
