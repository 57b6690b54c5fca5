<!-- The table of figures in this file is written by python -m ucslices area; the text is not. -->
# Area

Every cell is drawn on the slice template, a row of 3.78 um (7.56 um for the 3.3 V cells) with its supply rails on the top and bottom edges. The MCML blocks also carry Metal3 straps over both rails, the VBN and VBP tracks and their data pins at fixed heights, and the row cells keep room at their sides for a kit neighbour's NWell. That is what lets a lane tile by abutment and the row cells share rows with the kit's cells, and it costs area.

To see how much, each generator also draws a minimum-rule variant of its cell (CELL_min). It has the same devices, schematic and ports, and the generator places and wires them as it always does. The one exception is ucml_xor2's feed-through (FEED and FEEDN), which exists only as the frame's Metal3 tracks and is left out. The frame it is handed has no fixed height, no rails, straps or tracks and no room for neighbours. It draws the ties, wells, implants and thick oxide only as far as the kit's rules ask around what the generator drew, the pins stay wherever they fall on Metal1 and Metal2, and the outline is the extent of the drawing. Both wells are tied inside every variant.

```
python -m ucslices build CELL --variant min    # build/variants/CELL_min.gds, .lef and .cdl
make variants                                  # every variant, then signoff run signoff/variants.toml --only drc,lvs
make area                                      # the table below, from the last run of each configuration
```

`make -j2 variants` took 32 s and 39 s in two runs for the six variants, so it is a stage of `make check`. The CDL of a variant is the cell's own, with the subcircuit renamed, and for ucml_xor2 without FEED and FEEDN. They connect no device and the variant has no metal for them, while signoff's lvs wants every port of the schematic labelled on metal (`signoff help drawn`), so they are not kept as pins either.

## Figures

signoff's area figure is lvs's. For a row cell it is the LEF outline, so the rails past the top and bottom edges count for half. For a block, and for every variant, it is the extent of the layout, with the straps, wells and implants past the boundary. The Template column is the cell's figure less its variant's.

<!-- table: python -m ucslices area -->
| Cell | Area (um2) | Minimum-rule variant (um2) | Template (um2) | Nearest kit cell | Kit area (um2) | Area / kit | Goal (um2) |
|---|---|---|---|---|---|---|---|
| ucml_buf | 73.28 | 64.10 | 9.18 | sg13g2_buf_1 | 7.26 | 10.1 |  |
| ucml_buf2 | 137.93 | 125.51 | 12.42 | sg13g2_buf_1 | 7.26 | 19.0 |  |
| ucml_xor2 | 135.78 | 124.15 | 11.63 | sg13g2_xor2_1 | 14.52 | 9.4 |  |
| ucml_dly | 191.81 | 170.04 | 21.77 | sg13g2_dlygate4sd3_1 | 16.33 | 11.7 |  |
| iso_lo | 47.17 | 32.79 | 14.38 | sg13g2_nor2b_1 | 9.07 | 5.2 |  |
| ls_up | 54.43 | 52.63 | 1.80 | sg13g2_LevelUp | 95.19 | 0.6 | 50 |
| slice_1 | 962.28 | none, tiled |  |  |  |  | 900 |

Areas are signoff's CELL.area_um2 from the last `signoff run signoff/ucslices.toml` (build/signoff/ucslices/report.json) and `signoff run signoff/variants.toml --only drc,lvs` (build/signoff/variants/report.json). The figure is lvs's, so every cell passed lvs in that run, and every variant drc too. Kit areas are the SIZE of the kit's LEF (sg13g2_stdcell.lef), or for sg13g2_LevelUp the extent of its cell in sg13g2_io.gds.
<!-- end of table -->

The variants keep their generators' placement, so the Template column is what the frame costs and not what a cell drawn again for the least area could reach.

A variant is not a smaller version of its cell in a lane. In a tiled row the ties, straps and wells are shared with the neighbours, and ucml_buf's outline (15.84 um by 3.78 um, 59.88 um2) is less than its variant's 64.10 um2, which must carry all of its own ties and wells.

The MCML cells are far larger than the kit's CMOS cells of the same function. ucml_buf is a differential pair of 4 um on a tail of twelve 1 um by 0.5 um fingers with two PMOS loads, sized for a 120 uA tail at a 0.34 V swing (Design point and drive of the MCML gates), so its outline alone is about 8 times sg13g2_buf_1. iso_lo's nearest kit cell is sg13g2_nor2b_1, whose Y = !(A | !B_N) is X = A & !ISO with ISO on A, and it has the same six transistors in the same two stages. ucml_dly's is sg13g2_dlygate4sd3_1, the kit's longest delay gate, since the kit has no cell whose delay can be chosen. The kit's level shifter sg13g2_LevelUp is an I/O cell with no LEF, so its area is the 4.75 um by 20.04 um extent of its cell in the kit's I/O GDS.

## MCML blocks

The blocks are 3.78 um high, the kit's CoreSite, and as wide as their NMOS string (a margin of 0.40 um on each side) rounded up to the 0.48 um grid. In ucml_buf the string holds the pair and the tail, 20 fingers at drive 1 and 40 in ucml_buf2, and the loads lie over the pair.

| Cell | Outline | Extent (signoff) | Variant (signoff) |
|---|---|---|---|
| ucml_buf | 15.84 by 3.78 um | 16.32 by 4.49 um, 73.28 um2 | 15.28 by 4.195 um, 64.10 um2 |
| ucml_buf2 | 30.24 by 3.78 um | 30.72 by 4.49 um, 137.93 um2 | 29.92 by 4.195 um, 125.51 um2 |
| ucml_xor2 | 29.76 by 3.78 um | 30.24 by 4.49 um, 135.78 um2 | 29.56 by 4.20 um, 124.15 um2 |
| ucml_dly | 42.24 by 3.78 um | 42.72 by 4.49 um, 191.81 um2 | 40.535 by 4.195 um, 170.04 um2 |

The figures are from `signoff run signoff/ucslices.toml --only drc,lvs` and `signoff run signoff/variants.toml --only drc,lvs`.

The template costs ucml_buf 9.18 um2 (12.5%) and ucml_buf2 12.42 um2 (9.0%):

- The VSS strap, 0.64 um of Metal3 centred on the bottom edge, reaches 0.32 um below the cell. The variant's substrate tie moves up by 0.155 um instead, until a via on it is a Metal1 space (0.18 um) under the tail's bus, which the generator keeps 0.22 um off the 0.44 um rail. Together that is 0.295 um of height.
- The top does not move. The lv PMOS gates carry their own pSD 0.30 um past their Activ, up to 3.60 um. The N+ tie's Activ must stay off that pSD and its contacts 0.09 um from it (Cnt.g1), so the VDD tie lands on 3.78 um just as the rail does, and its NWell still ends 0.24 um above the tie.
- The NWell runs 0.24 um past both side edges in the template. The variant's NWell only keeps 0.31 um around the PMOS Activ on the left (NW.c), and nothing of the well reaches the right, where the tail ends.
- On the right the 0.48 um grid adds 0.40 um in ucml_buf (0.16 um in ucml_buf2) to the 0.25 um margin past the string's Activ. The variant ends 0.03 um past the Activ, with the tie's implant.

So the width of an MCML block is the width of its string, and its height is what the rows need between two ties. The template makes them no taller, and in a lane the straps and wells that it adds are shared with the neighbours.

The template costs ucml_xor2 11.63 um2 (8.6%) for the same reasons as ucml_buf, 0.29 um of height under the strap and 0.68 um of width in the NWell past both edges and the grid on the right, while its feed-through costs nothing, because the two Metal3 tracks cross over the devices between VBN and VBP. Its variant's tie sits 0.005 um lower than ucml_buf's, so that it keeps 0.14 um (Cnt.e) from the tail's gate contact under the NMOS row.

The template costs ucml_dly 21.77 um2 (11.3%), the most of any cell, because its margins hold the way between the data pins at the edges and the pairs' Metal3 tracks. Besides the 0.295 um of height under the strap (12.60 um2) and the NWell past both edges, the cell is 1.20 um wider on the right, where the outputs come down past the SLOW contact to their pins (0.98 um) and the grid adds 0.22 um, and 0.505 um wider on the left, where the inputs' Metal2 comes in from the edge. The variant keeps those pins where the pairs rise to Metal3, and each bias joins its contacts on a Metal3 line of its own at its track's height, which costs no area.

## Double-height row cells

iso_lo and ls_up are 18 tracks (7.56 um) high on the kit's CoreSite. Their width is set by the VDDH island, not by the devices. The island has to stay 2.04 um from each side edge, so that NW.b1 (1.8 um between NWells of different nets) holds against the 0.24 um NWell overhang of any kit neighbour. Every PMOS is a thick-oxide device, which needs 0.62 um of NWell around its Activ (NW.c1), and every NMOS needs 0.62 um of space to any NWell (NW.d1). A cell of N sites therefore has a PMOS column 0.48 N - 5.32 um wide, and NMOS columns of 0.56 um between the island and each neighbour's well.

The devices run vertically, with horizontal gates, and no contact may sit under the middle VDD rail. Gates across the rail therefore have a longer diffusion on each side, which `Drawing.column` draws as plain shapes around PDKMaster's single transistors, since PDKMaster's transistor strings only draw the least diffusion. Nothing is drawn with klayout.db.

| Cell | Sites | Width | Area (signoff) | What sets the width |
|---|---|---|---|---|
| iso_lo | 13 | 6.24 um | 47.17 um2 | one PMOS column of 0.92 um holds MP1 (0.84 um) and MP2, MP3 (0.90 um) in one string |
| ls_up | 15 | 7.20 um | 54.43 um2 | two PMOS columns, and NMOS columns of 0.75 um for the 3 um pull-downs |

The areas are from `signoff run signoff/ucslices.toml --only drc,lvs`. The area figure of `signoff run` is the LEF outline of a row cell, so the rails that stand 0.22 um past the top and bottom edges do not count.

At 12 sites the island leaves a 0.44 um column, and iso_lo would fit only with MP1 halved to one 0.44 um finger, MP2 and MP3 in two fingers each and its VDDH tie butted to a source. We kept the schematic's PMOS sizes. Its NMOS are 0.42 um and two of 0.56 um, the widest a 0.56 um column takes.

At 13 sites the NMOS stop ls_up, whatever the PMOS column looks like. Beside a 0.92 um PMOS column the island fills the whole 2.16 um between the side margins, and each NMOS column is 0.56 um wide. An NMOS column holds five 0.45 um gates. Its contacts lie between 0.85 um and 6.71 um of height at a pitch of 0.83 um, and none may come within 0.48 um of the middle rail, so two gates fit below the rail, one across it and two above. MNW takes one of the gates across the rail, which leaves nine, and in fingers of 0.56 um or less MN1, MN2 and MN3 need 6, 6 and 2 of them.

A finger can be wider than 0.56 um only where the PMOS beside it is one 0.30 um strip, and only 1.24 um (NW.c1 and NW.d1) away from any wider PMOS. Even at the 1.18 um this allows, five of the nine fingers must be widened, which is the whole height of an NMOS column. The PMOS cannot give that up. MP3 is 0.90 um wide, and a single string from X to Q with MP3 as one finger at its end needs 6.08 um (seven contacts and 3.50 um of gate) against the island's 5.54 um, before the VDDH tie. So the PMOS column is 0.92 um wide over part of the island, and the NMOS beside it stay at 0.56 um.

At 14 sites the NMOS columns add up to 1.38 um beside two PMOS columns, whose gate end caps must stay 0.18 um apart. MN1 and MN2 are 3 um each. In four fingers they need 0.75 um on both sides, so MNW and MN3 have no room. An earlier schematic with 2 um pull-downs fitted 14 sites (50.80 um2).

In the variants the rows and the island stay where the generators put them. Neither cell fills the fixed height, and the side margins that the template keeps for a neighbour's well hold some of their wiring.

| Cell | Variant (signoff) | Width set by | Height set by |
|---|---|---|---|
| iso_lo_min | 5.42 by 6.05 um, 32.79 um2 | the VSS strips outside the NMOS columns (0.40 um and 5.76 um) | the substrate tie at 0 um and the top of the island, 0.62 um over the VDDH tie (5.87 um) |
| ls_up_min | 6.80 by 7.74 um, 52.63 um2 | the VDD gate contact left of the NMOS (0.36 um) and the VSS bus at the right edge (7.10 um) | two whole substrate ties, at 0 um and at 7.38 um over MNW's thick oxide |

The figures are from `signoff run signoff/variants.toml --only drc,lvs`. iso_lo gives up 14.38 um2 (30%) to the template, most of it to the fixed height. Above its island (5.87 um) the row cell holds only the top rail and the stub of X's pin up to 6.40 um, which the variant leaves out. ls_up gives up only 1.80 um2 (3%). Its devices and their wiring fill the height, its VSS reaches a tie at both edges (the lowest source of MN1 the bottom one, MNW's source and MN1's other two the top one, joined at the level above as in the row), and a variant must count both ties whole where the row cell counts half of each rail. Its side margins hold the VDD spine and the Q bus on the left and the A spine and the VSS bus on the right, so without neighbours it narrows by only 0.40 um, and its 15 sites are set by its columns as found above.
