.. ----------------------------------------------------------------------------
.. primitives.rst  Datasheet of the layout primitive library
.. ----------------------------------------------------------------------------

==============================
Yucca Layout Primitive Library
==============================

1 Library
=========

The primitives in yucca/primitives draw every device and wire of the yucca
bandgap. Each is a Python function of its sizes that returns a cell: the Magic
Tcl that places the kit's devices through Magic's own generators
(``magic::gencell``), paints the wiring on the 5 nm grid and labels the ports,
together with the SPICE subcircuit of the same cell. yucca/build.py runs the
Tcl in batch Magic and writes the .mag, the GDS and the netlist of every cell
catalogued in design/primitives.toml. Each catalogued cell is signed off alone
by ``signoff run signoff/primitives.toml`` (DRC on the kit's KLayout and Magic
decks, netgen LVS against the emitted subcircuit, extraction and the benches
of benches/primitives at tt, ss and ff) and checked by
``python -m yucca.checks`` for the invariants that the sign-off command does
not judge.

Every figure below comes from ``make test`` by .ci/run on a clean clone of
main on 2026-12-25 (8 cores), called "the primitives run".

2 Primitives
============

The primitives and their parameters are listed below. A size outside the
stated range stops the build with an error that names the parameter.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Function
     - Draws
     - Parameters and ranges
   * - guard_ring
     - p-tap ring, or n-tap ring in n-well, with li and met1 over the tap
     - kind, inner width and height (1 um or more), hv
   * - pnp_array
     - 1:N array of pnp_05v5_W3p40L3p40 units, single unit at the centre,
       a ring of dummies, substrate ring
     - n of 8, 24 or 48
   * - resistor_array
     - xhigh_po units of one length interleaved in common centroid, a dummy
       at both ends of every row, filler dummies in spare slots, substrate
       ring
     - unit counts per resistor, width 1.41, 2.85 or 5.73 um, length 2 to
       200 um, 1, 2 or 3 rows, columns (default the fewest that work)
   * - mos_row
     - g5v0d10v5 units in common centroid or interdigitated, a dummy at both
       ends of every row, a tap strap under every row, tap ring, each net on
       a met2 track and a met3 pin
     - kind pfet or nfet, devices (name, units, drain, gate, source), w 0.42
       to 14 um, l 0.5 to 20 um a segment, stack of 1 or more segments,
       rows
   * - matched_pair
     - pair MA and MB on one source, ABBA in one row or cross-coupled in two
     - units a side (even), w, l, stack, body
   * - current_mirror
     - outputs at whole ratios on one gate and one source
     - outputs (drain, units), w, l, stack, rows
   * - mim_array
     - cap_mim_m3_1 units, bottom plates joined on met3, top plates on met4
     - columns, rows, unit width and length 2 to 30 um
   * - via_stack, wire
     - contacts between any two of li, met1, met2, met3 and met4, and
       straight or L wires of one layer
     - layers, rectangle, points, width

A resistor array of two rows takes even counts only, each unit paired with
its mirror image through the array's centre. On one or three rows and an odd
number of columns any counts can be placed. One device with an odd count
takes the centre slot, and every other odd count is balanced by a triple of
units whose positions sum to the centre, such as (2a, 0), (-a, 1) and
(-a, -1) in column and row pitches, whose mirror image serves a second odd
device. Spare slots hold filler dummies tied to VSS, placed by the same
rules. On three rows a unit joins the routing channels below and above it,
so the units of one resistor must form a path through the four channels
that uses each unit once. The arrangement gives every device a share of the
middle row for which that path exists, and counts for which it cannot are
refused with the device and its count named.

A unit of a MOS row is a series stack of segments with one gate, because the
kit's model bins for g5v0d10v5 end at L = 20.2 um. Each segment is one
generated device, the middle diffusions of a stack are joined on met1, and the
netlist writes the same chain. Every row faces the same way, so each routing
channel carries the gates of the row below it in its lower band and the
diffusions of the row above in its upper band, and stubs from two rows never
meet. The rows stand at one pitch, so every arrangement stays
point-symmetric. A tap strap runs under every row and is tied to the ring on
li, which keeps each diffusion within 15 um of a tap (Magic's rule LU.3), and
for the same reason a unit is at most 14 um wide. Wider devices are drawn as
more units.

3 Cells
=======

The catalogued cells, at the block's first-cut sizes and at a second size
each, are listed below. Area is the bounding box. DRC, pex and the spec rows
passed for every cell in the primitives run, and so did every layout check
that the cell declares. The two three-row core arrays were added later and
passed the same in the repair run ("Yucca Bandgap Design Review",
Section 1).

.. list-table::
   :header-rows: 1
   :widths: 24 36 10 10 20

   * - Cell
     - Sizes
     - Area (um2)
     - LVS
     - Layout checks
   * - yucca_ring_ptap_20x10
     - p-tap ring around 20 x 10 um
     - 245.6
     - tool row
     - ring
   * - yucca_ring_ntap_hv_20x10
     - n-tap ring in n-well around 20 x 10 um
     - 259.3
     - tool row
     - ring
   * - yucca_pnp_1x8
     - 1:8 in 3 x 3 with dummies, 25 units
     - 1641.8
     - pass
     - ring, dummies, centroid, centre
   * - yucca_pnp_1x24
     - 1:24 in 5 x 5 with dummies, 49 units
     - 2851.5
     - pass
     - ring, dummies, centroid, centre
   * - yucca_res_core
     - R1, R2, R3, R4 of 96, 96, 10, 48 units, 2.85 x 3.8 um, 2 rows
     - 12397.9
     - pass
     - ring, dummies, centroid
   * - yucca_res_core_97
     - R1, R2, R3, R4 of 97, 97, 10, 48 units, 2.85 x 3.8 um, 3 rows of 85
       with 3 fillers
     - 12463.3
     - pass
     - ring, dummies, centroid
   * - yucca_res_core_97_11
     - R1, R2, R3, R4 of 97, 97, 11, 48 units, 2.85 x 3.8 um, 3 rows of 85
       with 2 fillers
     - 12759.1
     - pass
     - ring, dummies, centroid
   * - yucca_res_pair_1p41
     - RX, RY of 3 and 4 units, 1.41 x 7.3 um, 1 row
     - 400.4
     - pass
     - ring, dummies, centroid
   * - yucca_mirror_core
     - D1, D2, D4, DB, DT of 4, 4, 4, 2, 1 units of 10/20 um, 3 rows
     - 8224.0
     - pass
     - ring, dummies, centroid
   * - yucca_mirror_core_l40
     - the same ratios, units of 5 um on two 20 um segments, 3 rows
     - 11300.1
     - pass
     - ring, dummies, centroid
   * - yucca_pair_cq_50x20
     - 8 units of 12.5/20 um a side, 2 cross-coupled rows
     - 8595.4
     - pass
     - ring, dummies, centroid
   * - yucca_pair_abba_10x4
     - 2 units of 10/4 um a side, ABBA
     - 714.9
     - pass
     - ring, dummies, centroid
   * - yucca_mos_casc
     - M5, M6, M7, MC of 4, 4, 4, 2 units of 10/4 um (PMOS), 2 rows
     - 2283.5
     - pass
     - ring, dummies, centroid
   * - yucca_mos_nsink
     - MA, MB of 2 units of 5/20 um (NMOS), interdigitated, sources on the ring
     - 1627.8
     - pass
     - ring, dummies
   * - yucca_mim_vref
     - 3 x 3 units of 23.5 um, 10.1 pF
     - 6066.5
     - pass
     - none declared
   * - yucca_mim_comp
     - 2 x 2 units of 15.5 um, 2.0 pF
     - 1300.3
     - pass
     - none declared
   * - yucca_via_li_met4
     - one cut from li to met4
     - 0.24
     - tool row
     - none declared
   * - yucca_via_met3_met4_rail
     - 2 x 2 um from met3 to met4
     - 4.24
     - tool row
     - none declared
   * - yucca_wire_met3_signal
     - L of 20 x 10 um, 0.6 um wide
     - 218.4
     - tool row
     - none declared
   * - yucca_wire_met4_rail
     - L of 30 x 20 um, 2 um wide
     - 704.0
     - tool row
     - none declared

In the same run every centroid group lay 0.0 nm from its partners, and the
single PNP unit lay 0.0 nm from the array's centre. The interdigitated NMOS
row declares no centroid, because an interdigitated row has none.

4 Layout checks
===============

The checks of yucca/checks read the GDS as drawn with klayout.db. They trace
nets through the conductor stack from li to met4, recognise the MOS gates,
xhigh_po bodies and PNP emitters, and form each device group from a top-cell
label through the devices' channel or body terminals, across unlabelled nets,
up to the next label. The checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Rule
   * - rings
     - Every tap polygon outside the kit's device cells with a hole is a
       ring and has exactly one. The li and met1 over it, clipped to it,
       each merge into one polygon with one hole, a top-cell label lies on
       its metal, and an n-tap ring lies wholly in n-well. A plain bar of tap
       inside a closed ring is a strap. Any other tap without a hole is an
       open ring. The count of rings equals the count declared.
   * - dummies
     - In every row of devices the first and the last device have all
       terminals on one net. A row runs along the channel of a MOS device
       and across the length of a resistor, whichever way the cell is
       turned, and a PNP array must end in dummies along both axes.
   * - centroid
     - The area centroids of the declared groups lie within 5 nm of each
       other.
   * - centre
     - The declared single unit's centroid lies within 5 nm of the centre of
       all PNP units.

Two faults under tests/faults are planted by the sign-off command in a copy of
the project. In the primitives run, resistor_off_centroid (the first unit of
the resistor with the fewest units drawn 100 nm to the right) made the
centroid check fail at 10.0 nm on yucca_res_core and 33.3 nm on
yucca_res_pair_1p41, and guard_ring_open (every ring open at its upper left
corner) made the ring check fail on every ringed cell. The same resistor
fault is entered a second time for the three-row array and fails the
centroid check there too. In the repair run the fault read 10.0 nm on
yucca_res_core, 10.0 nm on yucca_res_core_97, 9.1 nm on
yucca_res_core_97_11 and 33.3 nm on yucca_res_pair_1p41.

Every cell that declares dummies was written in the eight orientations of
klayout.db (R0, R90, R180 and R270 and their mirrors) by
tests/test_dummy_orientation.py, and passed every check it declares in each.
The same cells turned by 90 degrees with the dummy at one end erased fail
the dummy check, which names the missing end.

5 Bench figures
===============

The benches hold each cell to its unit ratios at tt, ss and ff, so a lost,
extra or miswired unit fails. The figures of the primitives run, from the
extracted netlists, are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 24 46

   * - Row
     - Bounds
     - Figure
   * - mirror ratios of yucca_mirror_core and yucca_mirror_core_l40
     - 0.5 % about 1, 1, 0.5, 0.25
     - 1, 1, 0.5 and 0.25 at every corner
   * - cascode row ratios, NMOS sinks, pair balance
     - 0.5 % about the unit ratio
     - the unit ratio at every corner
   * - mim_vref_units, mim_comp_units
     - 8.7 to 9.95, 3.6 to 4.7
     - 9.38 to 9.49, 4.18 to 4.23
   * - pair_cq_offset (stretch)
     - at most 0.33 mV
     - 0.345 mV at tt, sigma of 200 samples

The mirror and row benches hold every output at its reference's
source-drain voltage, so these figures test the drawing, not the devices'
output resistance, which the block's benches will hold.

The input pair's offset row is a stretch row. The plan gives the pair a share
of 0.30 mV, and a 200-sample estimate can read up to 1.10 times the true
sigma. The extracted pair misses that share. Schematic runs of pairs of the
same gate area (2000 um2 a side) drawn as 2, 4, 8 and 16 fingers a side gave
0.37 to 0.41 mV over 300 samples each, so the kit's models, not the finger
width, set the figure. The kit's mismatch models leave out the threshold of
pfet_g5v0d10v5, so every sigma here is optimistic. The pair's size and share
are left to the study.

6 Open items
============

The cells below hold no device, and the sign-off command refuses LVS of a
schematic without one, so each stands in signoff/pending under a 'tool:' row.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - What stands in
   * - yucca_ring_ptap_20x10, yucca_ring_ntap_hv_20x10
     - The ring check, and LVS of the same ring code inside every PNP,
       resistor and MOS cell
   * - yucca_via_li_met4, yucca_via_met3_met4_rail
     - DRC, and LVS of the met1 to met3 steps of the same via_stack code
       inside every MOS cell. The li to met1 and met3 to met4 steps lie in
       no cell that signoff can judge yet.
   * - yucca_wire_met3_signal, yucca_wire_met4_rail
     - DRC, and LVS of the same wire code in the top-plate bus of both MIM
       arrays

The stretch area rows of yucca_pnp_1x8 (1641.8 against 1100 um2),
yucca_res_core (12397.9 against 8000), yucca_res_core_97 (12463.3 against
8000), yucca_res_core_97_11 (12759.1 against 8000), yucca_mirror_core
(8224.0 against 6000), yucca_pair_cq_50x20 (8595.4 against 6000) and
yucca_mim_vref (6066.5 against 5000) are missed. The MIM's plates
alone take about 4970 um2 for 10 pF, and the dummies, straps, tracks and
rings of the mirror and pair cost about as much again as their gates. Magic's
extraction counts the MIM's met4 top plate over the met3 bottom plate as
wiring capacitance on top of the kit's device, which the MIM rows allow for.
The extracted netlist of yucca_mim_vref in the primitives run holds 474 fF of
wiring between TOP and BOT. By hand calculation with the tech file's met4 to
met3 overlap of 84 aF/um2, the 4874 um2 of met4 over the plates give about
410 fF and the 338 um2 of met4 over met3 outside them about 28 fF, so nearly
all of it is the plate counted again (areas taken from the cell's GDS with
klayout.db).
