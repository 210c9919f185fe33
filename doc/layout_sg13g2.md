# The SG13G2 pixel layout

We draw faps_pixel on SG13G2 with the laygo2 templates and grids in arupix/layout/sg13g2/. The circuit, its nets and its ports are those of the sky130 pixel, with sg13_hv_nmos for every transistor, cap_cmim for the ten memory capacitors and CINJ, and the kit's dantenna as the sensing diode inside a closed p+ tap ring on GND. The cell is 25 by 25 um and holds no PMOS and no NWell. The solver has not run on this kit yet, so the first layout is drawn from the provisional design tests/cases/faps_sg13g2_first.yaml, which keeps the groups, unit counts, W and L of the sky130 sized design.

`arupix layout tests/cases/faps_sg13g2_first.yaml` writes the schematic, the GDS and the layout report to build/ihp-sg13g2/, and `signoff run signoff/faps_sg13g2.toml --only drc,lvs,pex` checks them with the kit's KLayout DRC decks, Magic and netgen.

## Memory capacitor slot

The ten plates sit in two columns of five on one GND Metal5 plate, with their top plates reached through TopMetal1. Each top plate has a short TopMetal1 strap over two Vmim columns, which runs into the channel between the columns and ends in a pad over a Metal5 island in a hole of the plate. TopVia1 joins the pad to the island, and the storage node drops from the island through Via4, Via3 and Via2 to its switch.

The slot follows from a chain of rules across the cell. Across the width, each plate keeps the Metal5 enclosure to the cell edge and to its island hole, then comes the island gap, the island's enclosure of TopVia1, TopVia1 and the pad's enclosure of it, and the pads of a row face each other across the channel at the TopMetal1 space. Down the cell, the five rows keep the Metal5 enclosure at both edges and the MIM space between them. The Metal5 plate must end at the cell edge, because signoff checks the cell alone, so no plate can borrow enclosure from the next cell. technology.py holds the rules and computes the slot from them as CAP_SLOT_UM.

| quantity | value |
|---|---|
| plate, W x L | 9.33 x 4.28 um |
| plate area | 39.9 um2 |
| CM at 1.5 fF/um2 | 59.9 fF |

The slot is smaller than the 9.6 x 4.4 um of the design review, which assumed plates whose Metal5 enclosure crossed the cell edge. A plate 20 nm wider than the slot breaks TM1.b across the channel, which a test of the plate-and-pad cell shows.

Magic grows each Vmim cut by 0.36 um into its contact region and counts that region as MIM, so the cuts stay 0.36 um inside every plate. A cut nearer the edge made the extracted CINJ 23% larger than drawn in our first run.

## Floorplan

The channel holds the islands and pads of all ten cells and the injection capacitor between capacitor rows 3 and 4. CINJ sits on its own Metal5 island, which is the PD plate, and its INJ island lies beside it in the same hole under one TopMetal1 strap. The straps of row 3 keep to the bottom of their plates and those of row 4 to the top, so that they keep the TopMetal1 space to the CINJ strap. The straps of rows 0 to 2 spread evenly between the top row of the cell below and row 3.

The memory switches sit under the middle of the channel, both cells of a row draining into one OW trunk on track 27. The left cell's switch lies left of the trunk and the right cell's switch right of it, so each storage node reaches its switch source through one stack and a Metal4 jog of under 1 um. A grounded Metal3 sheet lies between the row lines and everything above them, with a slot over the OW trunk to keep OW's wiring capacitance low. Stacks of Via3 and Via4 tie the sheet to the Metal5 plate.

The front end keeps to rows 40 to 48, where no row line runs, with the diode and its ring, MRST, MIN and MW2 left of the trunk and MW1, MIR and MRD right of it. The load chains fill rows 6, 12, 16 and 23 from the NL trunk on track 31.

| port | layer | track or row |
|---|---|---|
| VRST | Metal1 | track 1 |
| GND | Metal1 | track 6 |
| VDD | Metal1 | track 52 |
| COL | Metal1 | track 53 |
| INJ | Metal2 | row 9 |
| TRIM0 | Metal2 | row 12 |
| TRIM1 | Metal2 | row 16 |
| RST | Metal2 | row 20 |
| WRITE_INPUT | Metal2 | row 29 |
| READ | Metal2 | row 31 |
| WRITE_LOAD | Metal2 | row 50 |
| SAMPLE0 to SAMPLE9 | Metal2 | rows 3, 7, 13, 17, 24, 28, 35, 39, 49, 53 |

Tracks and rows are 0.46 um apart, the first track 20 nm and the first row 200 nm from the cell edge. Every port is labelled on its metal with the kit's pin and label purposes.

We keep switching lines off PD, OW, NL and the storage nodes as on sky130.

- Grounded Metal2 rows bound the front-end band, with VDD rows on the amplifier side.
- VDD Metal2 covers the NL row of each load chain from below, and lies on the gate row of a chain that has no line there.
- Grounded Metal2 rows lie between READ and SAMPLE6 and the drops of capacitor row 3, and between WRITE_LOAD and the drops of row 4. They rise to the Metal3 sheet.
- INJ runs on row 9, away from every drop, and reaches its island on Metal4 under the right column, about 2 um from the channel holes.
- The VDD line runs beside COL, where no gate or foreign column of any sizing can land on it. The builder refuses a design that puts a contact on a line of another net.

## Sizings

The builder takes unit counts, W and L from the design file and refuses a design that does not fit with a FieldError that names the group. Besides the provisional design, loads of 0.3 x 2.5 um, MW1 with three units and MBI with six units passed drc, lvs and pex. MIN with three units is refused, because MW2's gate would then drop on the switch column. MS is refused above 1.04 um of width, where a switch reaches the one below it on the trunk, and at any length that needs more than two tracks.

## Couplings

doc/couplings.md gives the couplings of every switching row line into PD, OW, NL and the storage nodes of this layout.

## What stays

- Storage nodes of cells one above the other couple by 0.10 to 0.21 fF, about 0.35% of CM, mostly along the 0.6 um gap between their MIM plates, where no shield can be drawn. The first layout, with straps along the whole plate, had 0.48 to 0.69 fF.
- SAMPLE9 reaches s8 by 0.136 fF, because the drops of capacitor row 4 lie on the row next to it. A sample line returns to its level and leaves no net shift.
- INJ reaches PD by 0.319 fF beside CINJ's 1.96 fF at 1.5 fF/um2, so a step injects about 16% more charge than the plate alone. It reaches s7 and s9 by up to 0.095 fF through the CINJ strap and island.
- PD has 5.0 fF of wiring to GND, against 3.5 fF on sky130, most of it the PD island under CINJ and the Metal3 sheet.
- In an array, the Metal5 plates of abutting cells merge into one plane wider than the 30 um that Slt.c allows without slits. The cell passes alone, and the array must add slits.
- The density rules are not run on the cell.

## The replica bias

We draw vrst_bias with the pixel's grids and routing in arupix/layout/sg13g2/bias.py. The replica MR sits at the bottom on the substrate, with a substrate tap under each GND column. The mirror pair MPR and MPO sits above it in one NWell, with n-taps under every unit. When each group has two or more equal units, the mirror folds into two rows that face each other across the IREF gate row, in ABBA order with the second half of each group in the upper row, so that the two groups share a centroid. Four Metal2 rails cross the cell and carry the port pins.

| port | layer | row of the design's cell |
|---|---|---|
| GND | Metal2 | 1 |
| VRST | Metal2 | 7 |
| VDD | Metal2 | 9 |
| IREF | Metal2 | 16 |

The upper row of the folded mirror has VDD and VRST rails of its own on rows 23 and 24, which Metal1 straps at the right edge join to the lower ones. VRST runs two rows below VDD, because Via1 pads on neighbouring rows of one track are 0.17 um apart, under the Metal1 space.

The well and implant rules of the 3.3 V devices set the rows.

- The NWell encloses the p+ diffusion and the n-taps by 0.62 um (NW.c1, NW.e1) and keeps 0.62 um from the replica's n+ diffusion (NW.d1).
- pSD reaches 0.4 um beyond every PMOS gate (pSD.i1), and the substrate taps keep 0.4 um of pSD space from the replica's gates (pSD.j1).
- An n-tap is Activ outside pSD, which both decks and Magic take as n+, so it draws no nSD. Its contacts sit every other track between the columns of its unit, which keeps every tap well within the 6 um of LU.d.
- Thick gate oxide covers the whole cell.

The IREF columns do not run up to the gate row. In the folded mirror the other row has a column of another net on the same track, whose Metal1 would come within 0.1 um of them, so each IREF column ties to the gate of its unit on Metal2 along the pin row next to the gate row.

## Replica sizings

The builder takes unit counts, W and L of each group from the design file. We keep the cell within one pixel pitch of 25 um each way, and the builder refuses a larger cell with a FieldError that names the group taking most of the room. It also refuses a group on other nets than the replica circuit's.

The design's cell is 8.32 um wide and 11.7 um high. `signoff run signoff/faps_sg13g2.toml --only drc,lvs,pex` on it passed drc, lvs with 6 devices and 4 ports, and pex with 9.21 fF of wiring. The same check on a scratch configuration, and the kit's decks through arupix/layout/sg13g2/drc.py, passed on these variants of the mirror and the replica.

| variant | cell (um) | wiring (fF) |
|---|---|---|
| one unit of 2/2 in each mirror group | 7.4 x 8.02 | 4.09 |
| four units of 4/4 in each mirror group | 21.2 x 15.38 | 29.2 |
| MPO at L 1.0 um, in one row | 10.16 x 8.02 | 5.61 |
| three MR units of 3/0.45 | 8.32 x 13.54 | 10.08 |
| every group at the least W and L | 4.64 x 7.1 | 4.60 |
| one unit of 2/8 in each mirror group | 19.36 x 8.02 | 9.91 |
| three units of 1.5/1.0 in each mirror group, five MR units | 8.32 x 9.86 | 9.04 |
| two units of 2/0.4 in each mirror group | 4.64 x 11.7 | 6.28 |
