Oscillator core layout
======================

The oscillator core ``vco_core`` is drawn in Magic by a Tcl script from the
kit's device generators. Every device is one generator cell in its own guard
ring, the cells stand in rows, and the script draws each wire with explicit
coordinates. Sizes and finger counts stand in one table at the top of the
script, and the floorplan in a list of rows below it, so a new cut of the
schematic is redrawn by editing the table.

.. image:: vco_core_layout.png
   :alt: vco_core as drawn, metal and devices in the kit's layer colours

The picture is made from the GDS by ``layout/plot.tcl``, which runs KLayout in
batch mode with Qt's offscreen platform. It needs no Debian package beyond what
the machine has, and CI does not make it.

Floorplan
---------

The rows run from the top of the cell down. The P side is on the left, and in
every row but the ladder and bias rows the N-side half is the mirror image of
the P-side half about the vertical axis.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - caps
     - CD0 to CD3, the tap decoupling MIM capacitors
   * - ladder
     - RS0 to RS3 and RTREF (res_high_po 1.41, RS0 and RTREF snaked), MTREF and the two halves of MTMIR
   * - slices
     - MV0 to MV3 and RB0 to RB3 of each side, one column per slice
   * - couple
     - CC0 to CC3 of each side, packed under their slices
   * - loads
     - MLOADPB, MLOADPA, MPB, MLOADNA, MLOADNB
   * - gyro
     - the negative-resistance pairs, MCAS, MFB and MGM of both gyrators, the tank pair in the centre
   * - bias
     - MGM and MSINK of the centre sides, the tails, MBB, MBA and the cascode replica
   * - bottom
     - CDEGP, CCAS, CDEGN
   * - flat
     - RCAS, drawn straight and turned flat

The table gives the schematic's total W and finger count, and the kit's
generator takes the width of one finger, so each finger is drawn at W/nf. The
A B A arrangements draw MNRPA, MNRNA and the tails MTAILPA and MTAILNA as two
halves, so the extracted netlist carries them as two fingers where the
schematic has one of the same total width; LVS compares the merged width.

Between two rows runs a channel of horizontal metal 2 tracks. Each device
carries metal 2 bars across its fingers (via 1 onto the source stripes, the
drain stripes and the gate contacts), and a metal 3 stub drops from each of
its nets to the tracks above or below. A row's stubs sit on a 1.4 µm grid and
the next row's grid lies halfway between, so a stub that enters a channel from
above never meets one that enters from below. A net that crosses a row
without a pin there takes a metal 3 riser in a free place of that row. MIM
top plates leave on metal 4. The script checks that no two nets on metal 2 to
4 come closer than their spacing before it writes the cell.

Only the source stripes of a transistor carry metal 1. A drain stripe is bare
local interconnect with one contact under its bar, which takes metal 1 beside
metal 1 off every drain node (n3pa fell from 82 to 65 fF) at the cost of a few
ohms in series with each drain. The negative-resistance pairs stand beside the
tank-side cascode and follower, which shortened n3pa to 60 fF.

Matching
--------

- The tank pair is common-centroid: MXP and MXN are each drawn as two halves of
  four fingers, in the order MXP MXN MXN MXP, with a shorted dummy finger at
  each end.
- Each negative-resistance pair is common-centroid: MNRPA (twice MNRPB) is
  drawn as two halves on either side of MNRPB, with a dummy at each end. The
  tails MTAILPA and MTAILPB are drawn the same way.
- The two floating active inductors are mirror images about the centre line,
  device for device. The N-side MIM capacitors are flipped, each P-side net
  and its N-side image share a track in every channel, and the risers of
  shared nets start from the centre, so n3pa and n3na (60.1 and 59.2 fF) and
  outp and outn (59.1 and 56.7 fF) carry nearly equal loads.
- MTMIR is drawn as two halves beside MTREF.

The dummies have gate, source and drain on vss (vdd for a PMOS) and drop out
of LVS.

Guard rings
-----------

Every transistor and resistor sits in the kit generator's own tap ring: p+ in
the substrate for the NMOS devices and resistors, n+ in the well for the PMOS
devices. A ring whose device has its source on the body net is strapped in
metal 1 and tied through the source bar; the rings of MCAS, MFB, MNR, MRCAS
and MRFB reach vss through the substrate. The varactor wells carry their own
n+ rings, tied to vctrl with the varactor's source and drain. One p+ ring,
strapped in metal 1 on all four sides, runs round the whole core and is tied
to vss, the only net that taps the substrate.

Wire loads
----------

The schematic has no wire load inside the core. ``blocks/vco.spice`` adds
6 fF on outp and outn for the routes to the detector and buffer outside it.
The figures below are from the extraction of commit 315abc3 (Magic,
capacitance only, every wire capacitor kept). Each is the sum of every
parasitic capacitor on the node, to ground and to other nets, and includes the
stripes inside the multi-finger devices. The drawn length is metal 2 to 4.

.. list-table::
   :header-rows: 1

   * - Node
     - Drawn metal 2 to 4
     - Extracted
     - Schematic
   * - n3pa, n3na
     - 188, 187 µm
     - 60.1, 59.2 fF
     - 0
   * - n3pb, n3nb
     - 146, 145 µm
     - 32.0, 31.0 fF
     - 0
   * - n2pa, n2na
     - 41, 37 µm
     - 16.2, 15.6 fF
     - 0
   * - n2pb, n2nb
     - 37, 36 µm
     - 10.6, 10.6 fF
     - 0
   * - outp, outn
     - 168, 176 µm
     - 59.1, 56.7 fF
     - 0 (6 fF outside the core)
   * - vcenp, vcenn
     - 74, 72 µm
     - 25.7, 24.7 fF
     - 0
   * - vctrl
     - 260 µm
     - 67.0 fF
     - 0
   * - tap0 to tap3
     - 148, 147, 165, 256 µm
     - 68.3, 67.3, 68.9, 103.4 fF
     - 0

The gyrator nodes carry far more than the 16 fF we estimated from the
floorplan before drawing. About 20 fF of n3pa is MLOADPA's twenty drain
stripes beside its source stripes, 15 fF is the routes over the substrate, and
the rest couples to pb, outp and n3pb. On a gyrator node of 250 to 300 fF,
60 fF lowers the frequency by roughly 9 %, most of the 14 % of margin that
the top band has at ss, so the bands bench at ss on the extracted core decides
whether the band table must be mended first. The tap lines are held by the
1 pF decoupling capacitors and vctrl by the loop filter, so their loads move
nothing.

Area
----

The signoff LVS run gives ``vco_core.area_um2`` = 26,890 µm², the bounding
box of the cell with its outer ring. The stretch row core_area asks for at most
3,786 µm², and the row is missed by a factor of seven. The design review
(fifth round, R42) put this schematic near 5,800 to 7,700 µm². The rows of generator
cells, each in its own ring, the channels between them and the MIM capacitors
in rows of their own (2,776 µm² of capacitor) cost most of it. A denser cut
would put the MIM capacitors over the transistor rows, share rings between
neighbours and abut the diffusions of matched halves.

Merged extraction
-----------------

``layout/extract.tcl`` flattens the GDS and extracts capacitance only, with no
threshold. ``ext2spice merge aggressive`` joins the parallel fingers of one
model, length and four nets, and the script then writes each merged device as
the schematic does, with its total width and ``nf`` (MLOADPA as ``w=200
nf=20``), and with the drain and source areas and perimeters summed from its
own fingers in an unmerged extraction of the same cell. Magic's merge alone
gives one finger's junctions times M, which put 8 % less drain and source area
on outp and outn and 15 % less on vcenp and pb. The netlist is
``.subckt vco_core`` with the schematic's port order.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Device instances
     - Parasitic capacitance
   * - Merged (layout/extract.tcl)
     - 83 (the 81 schematic devices and two merged groups of dummies)
     - 1,352.8 fF in 238 capacitors
   * - Magic's flat extraction in signoff's LVS
     - 280
     - 1,352.8 fF in 238 capacitors

The merged netlist keeps all of Magic's capacitance (signoff's pex check:
``vco_core.wiring_fF`` = 1352.8). In a scratch operating point at tt (vctrl
0.9 V, vband and vamp at 0.65 V, the project's ngspice settings) the merged
netlist and the schematic agree within 2 mV on outp, n3pa, pb, vcas, vcenp,
tap0 and tap3.

Checks
------

``signoff run signoff/vco_core.toml -j 2`` on commit 9ed4676 (27 s of wall
time, 35 CPU-seconds) gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass: 0 errors in the kit's KLayout deck and 0 in Magic's full rules
   * - lvs
     - pass: Magic and netgen, sizes within 1 % after merging
   * - pex
     - pass: the merged netlist matches the schematic and holds all of Magic's capacitance
   * - faults
     - pass: the planted fault fails lvs
   * - spec
     - fails until the core bench exists; core_area missed at 26,890 µm²

Planted fault
-------------

``tests/faults/vco_core_coupler_on_outp.patch`` lands the top plate of CC0P
on outp instead of n3pa, a wiring slip of the layout script. LVS fails on it:
outp gains one MIM top plate and n3pa is left with three of its four. The
honest detour of a gyrator node adds 2 to 4 fF, under 1 % of frequency against
14 % of margin, so no drawn slip moves a core row, and with capacitance-only
extraction every wiring slip fails LVS first.

Building
--------

``make layout`` runs both scripts into ``build/layout`` (vco_core.mag with its
generator cells, vco_core.gds, vco_core.merged.spice, and the placement and
wire lengths of the run). ``make`` and ``make test`` build it. Magic returns 0
after an error in a script, so each make step removes its output first and
fails when the output is missing.
