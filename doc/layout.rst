Oscillator core layout
======================

The oscillator core ``vco_core`` is drawn in Magic by a Tcl script from the
kit's device generators. Every device is one generator cell in its own guard
ring, the cells stand in rows, and the script draws each wire with explicit
coordinates. Sizes, finger counts and contact coverage stand in one table at
the top of the script, and the floorplan in a list of rows below it, so a new
cut of the schematic is redrawn by editing the table.

.. image:: vco_core_layout.png
   :alt: vco_core as drawn, metal and devices in the kit's layer colours

The picture is made from the GDS by ``layout/plot.tcl``, which runs KLayout in
batch mode with Qt's offscreen platform. It needs no Debian package beyond what
the machine has, and CI does not make it.

Floorplan
---------

The rows run from the top of the cell down. The P-side half of each row is on
the left and the N-side half mirrors it about the vertical axis.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - top
     - none, a channel for the upper ends of RS1 to RS3
   * - ladder
     - CD0, RS0 to RS3 and RTREF (snaked res_high_po 1.41), MTREF, the two halves of MTMIR, CD3
   * - slices
     - CD1, MV0 to MV3 and RB0 to RB3 of each side in one column per slice, CD2
   * - loads
     - MLOADPB, MLOADPA, CC3P to CC0P, MPB in the centre, and their mirror image
   * - gyro
     - the negative-resistance pairs, MCAS, MFB and MGM of both gyrators, the tank pair in the centre
   * - bias
     - MGM and MSINK of the centre sides, the tails, MBB, MBA and the cascode replica
   * - bottom
     - CDEGP, CCAS, RCAS (drawn straight and turned flat), CDEGN

Each load stands above the gyrator devices that share its drain node:
MLOADPB above MCASPB and MFBPB, MLOADPA above the negative-resistance pair.
The couplers stand between MLOADPA and MPB, each directly under its own slice
column, so that every varactor gate node (g0p to g3n) runs straight up to the
channel above. n3pa takes one track of 36 µm in the channel under the loads
row. The decoupling capacitors stand at the ends of the ladder and slices
rows, which are narrower than the gyrator row.

The table gives the schematic's total W and finger count, and the kit's
generator takes the width of one finger, so each finger is drawn at W/nf. The
A B A arrangements draw MNRPA, MNRNA and the tails MTAILPA and MTAILNA as two
halves, so the extracted netlist carries them as two fingers where the
schematic has one of the same total width; LVS compares the merged width.

Between two rows runs a channel of horizontal metal 2 tracks on a 0.68 µm
pitch, 0.45 µm from the rows on either side. Each device carries metal 2 bars
across its fingers (via 1 onto the source stripes, the drain stripes and the
gate contacts), and a metal 3 stub drops from each of its nets to the tracks
above or below. A row's stubs sit on a 1.4 µm grid and
the next row's grid lies halfway between, so a stub that enters a channel from
above never meets one that enters from below. A net that crosses a row
without a pin there takes a metal 3 riser in a free place of that row. MIM
top plates leave on metal 4. The script checks that no two nets on metal 2 to
4 come closer than their spacing before it writes the cell.

Only the source stripes of a transistor carry metal 1. A drain stripe is bare
local interconnect with one contact under its bar, which takes metal 1 beside
metal 1 off every drain node (n3pa fell from 82 to 65 fF) at the cost of a few
ohms in series with each drain.

On the devices of the gyrator nodes (the four loads, the four cascodes, MFBPA,
MFBNA and the negative-resistance pairs with their dummies) the diffusion contacts cover the middle half of each finger, the
table's cover column of 50 %. That shortens the local interconnect stripes of
drain and source beside each other and took 8 fF off n3pa and 2 fF off outp.
The diffusion at the two uncontacted ends adds an estimated 4 Ω in series with
each terminal of MLOADPA and about 10 Ω on a follower, which the
capacitance-only extraction does not model. The tank pair and the gyrator
transconductors keep full contacts, because resistance under their sources
would degenerate the very gm that sets the negative resistance and the
inductance.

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
  shared nets start from the centre, so n3pa and n3na (48.7 and 47.9 fF) and
  outp and outn (57.1 and 53.5 fF) carry nearly equal loads. CDEGP and CDEGN
  are the first and last items of the bottom row and stand at mirrored places.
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
The figures below are from the extraction of commit 52f62d2 (Magic,
capacitance only, every wire capacitor kept), beside those of the first cut
(commit e17a48a). Each is the sum of every parasitic capacitor on the node, to
ground and to other nets, and includes the stripes inside the multi-finger
devices. The drawn length is metal 2 to 4 and includes the bars over the
devices.

.. list-table::
   :header-rows: 1

   * - Node
     - Drawn metal 2 to 4
     - Extracted
     - First cut
   * - n3pa, n3na
     - 167, 167 µm
     - 48.7, 47.9 fF
     - 60.1, 59.2 fF
   * - n3pb, n3nb
     - 123, 120 µm
     - 27.5, 26.2 fF
     - 32.0, 31.0 fF
   * - n2pa, n2na
     - 42, 38 µm
     - 15.8, 15.2 fF
     - 16.2, 15.6 fF
   * - n2pb, n2nb
     - 39, 35 µm
     - 10.4, 10.2 fF
     - 10.6, 10.6 fF
   * - outp, outn
     - 164, 170 µm
     - 57.1, 53.5 fF
     - 59.1, 56.7 fF
   * - vcenp, vcenn
     - 72, 70 µm
     - 25.6, 24.7 fF
     - 25.7, 24.7 fF
   * - g0p to g3p
     - 45 to 46 µm
     - 9.3 to 9.9 fF
     - 9.1 to 9.7 fF
   * - g0n to g3n
     - 46 to 49 µm
     - 10.1 to 10.4 fF
     - 9.6 to 10.3 fF
   * - vctrl
     - 250 µm
     - 73.6 fF
     - 67.0 fF
   * - tap0 to tap3
     - 95, 167, 169, 279 µm
     - 62.1, 71.5, 73.9, 109.7 fF
     - 68.3, 67.3, 68.9, 103.4 fF

Of what is left on n3pa, 15 fF goes to vss, 13 fF to vdd (mostly MLOADPA's
drain stripes beside its source stripes and its well ring), 10 fF to the
bottom plates of the couplers, and the rest to pb, n3pb and outp. Of outp's
load, 33 fF goes to vss, most of it the tank pair's drain stripes between its
source stripes. The tap lines are held by the 1 pF decoupling capacitors,
vcas by CCAS and vctrl by the loop filter, so their loads move nothing.

The varactor gate nodes weigh far more than their size. Each coupler is in
series with its varactor and the wire on the gate node between them, and at
the top of the tuning range the varactor is small, so a femtofarad there
loads the gyrator node almost in full. Two scratch runs of the core bench at
tt on the extraction of commit 5ebc25e, with parasitic capacitors deleted
from the merged netlist, measured the shares (top band at 1.45 V, 1.218 GHz
with every capacitor):

.. list-table::
   :header-rows: 1

   * - Capacitors deleted
     - Top band
   * - every one on n3pa, n3na, n3pb, n3nb, outp and outn (239 fF)
     - 1.374 GHz
   * - every one on the eight varactor gate nodes (91 fF)
     - 1.323 GHz

In that cut the couplers stood beside their slice columns and each gate node
carried 11 to 12 fF. Putting each coupler under its column took 2 fF off each
gate node and raised the top band at tt from 1.232 GHz (commit c2422b6) to
1.249 GHz (commit 767f483), more than the 11 fF taken off n3pa had given.

Area
----

The signoff LVS run on commit 52f62d2 gives ``vco_core.area_um2`` =
20,444 µm², the bounding box of the cell with its outer ring, for 26,890 µm²
in the first cut. The stretch row core_area asks for at most 3,786 µm², and
the row is missed by a factor of 5.4. The review's estimate for this
schematic was 5,800 to 7,700 µm².

The rows of the drawing are now of nearly one width (121 to 124 µm, the bias
row 116 µm), and what is left is the drawing style itself:

- every transistor in its own generator ring, with a gap between rings that
  gives each net of the device its own metal 3 stub place on the 1.4 µm grid,
  which sets the width of the gyrator and bias rows;
- every row as tall as its tallest device (RB0 to RB3 at 25.8 µm in the slices
  row, MRSENSE at 20.8 µm in the bias row), with the shorter devices centred in
  it;
- MIM capacitors beside the devices, since a metal 3 stub of some net crosses
  every transistor from its bars to a channel, and the kit keeps a MIM
  capacitor 1.34 µm from unrelated metal 3.

A cut near the review's estimate needs a different drawing: shared rings and
abutted diffusions for the matched groups, gates and bars joined on metal 1
and 2 inside a group so that no metal 3 crosses it, and the MIM capacitors
over those groups.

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
     - 1,342.8 fF in 246 capacitors
   * - Unmerged extraction of the same cell
     - 280
     - 1,342.8 fF in 246 capacitors

The merged netlist keeps all of Magic's capacitance (signoff's pex check on
commit 52f62d2: ``vco_core.wiring_fF`` = 1342.8). The scratch operating point
that compared the merged netlist with the schematic (within 2 mV on outp,
n3pa, pb, vcas, vcenp, tap0 and tap3 at tt) was run on the first cut and has
not been repeated on this one.

Merging keeps the benches' time close to the schematic's. One point of the
bands bench at tt (band 0, amplitude code 0, 342 ns from the operating point,
the bench's own deck) took 30.5 s of CPU on the schematic and 38.4 s on the
merged netlist of the first cut, 1.26 times as long, the two run side by side
on commit 5736320. The unmerged extraction was not timed.

Checks
------

``signoff run signoff/vco_core.toml --only drc,lvs,pex -j 1`` on commit
52f62d2 (about 20 s of wall time) gave:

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

``signoff run signoff/vco_core.toml --only faults -j 2`` on the same layout
(29 s) passed: the planted fault fails lvs. The whole configuration,
``signoff run -j 1 signoff/vco_core.toml`` on the same layout (commit
0a4bf1e, 8 min 53 s on one core), ended in SIGNOFF PASS: drc, lvs, pex, the
three core rows at tt, ss and ff, and the fault. core_area, a stretch row, is
missed at 20,444 µm².

Core bench
----------

``signoff sim signoff/vco_core.toml core`` on the merged extraction gave the
following for the first cut (commit e17a48a) and this one (commit 52f62d2,
whose figures commit 767f483 gave too, before the ladder row was closed up).
The schematic's top band at tt is 1.524 GHz.

.. list-table::
   :header-rows: 1

   * - Cut
     - Corner
     - Band 0 at 0.35 V
     - Band 15 at 1.45 V
     - Overlap
     - CPU
   * - first
     - tt
     - 0.5745 GHz
     - 1.212 GHz
     - 68.7 %
     - 148 s
   * - first
     - ss
     - 0.4799 GHz
     - 1.250 GHz
     - 42.1 %
     - 122 s
   * - this
     - tt
     - 0.5935 GHz
     - 1.249 GHz
     - 68.7 %
     - 144 s
   * - this
     - ss
     - 0.4949 GHz
     - 1.279 GHz
     - 42.8 %
     - 112 s

All three core rows are met at both corners. The top band gained 3.1 % at tt
and 2.3 % at ss, and the extracted core still runs 18 % below the schematic
at tt.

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
