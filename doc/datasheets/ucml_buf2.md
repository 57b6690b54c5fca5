# ucml_buf2

ucml_buf2 is ucml_buf at twice the drive: every finger of the pair, the tail and the loads is doubled, so it draws 240 uA into loads of half the resistance and keeps the same swing. It drives net F of the lane, the buffer's output to ucml_xor2 and ucml_mux2's D1. A tail device set by VBN draws a constant current, and an NMOS pair steers it into one of two PMOS loads, so the output that takes the current drops by the swing and the other stays at VDD. VBP sets the loads through the replica loop of ucml_bias, so the swing stays near 0.34 V at every corner. Z follows A and ZN follows AN. The cell is a LEF block with its wells tied inside.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| A | input | CML top | data input |
| AN | input | CML top | complement of A |
| Z | output | CML top | Z = A |
| ZN | output | CML top | ZN = !A |
| VBN | input | bias | tail bias from ucml_bias |
| VBP | input | bias | load bias from ucml_bias's replica loop |
| VDD | supply | 1.2 V | supply |
| VSS | supply | 0 V | ground and substrate |

CML top levels are VDD for a high and VDD - Vsw for a low, with Vsw = 0.34 V. A and AN must always be driven to opposite levels. A and AN enter on the left edge and Z and ZN leave on the right edge, on Metal2 at the template's data tracks, so cells in a lane abut without routing.

## Performance

These figures are from the extracted netlist (build/extracted/ucml_buf2.spice, capacitance only), with an ideal replica fixture in place of ucml_bias.

| Figure | typ | slow | Unit | Run |
|---|---|---|---|---|
| swing, smaller of Z and ZN | 0.336 | 0.332 | V | A |
| swing with the tail 5% above the replica's | 0.380 | 0.368 | V | A |
| tail current | 240.7 | 226.8 | uA | A |
| delay, Z rising | 50.1 | 54.0 | ps | B |
| delay, Z falling | 50.2 | 54.2 | ps | B |
| Z rise / fall, 20% to 80% | 78.0 / 154.3 | 87.7 / 157.5 | ps | B |
| ZN rise / fall, 20% to 80% | 80.7 / 171.1 | 90.6 / 172.2 | ps | B |
| single-stage 1010 rate with 90% of the swing | 3.42 | 3.34 | Gb/s | B |
| swing a chain of five settles to | 0.336 | 0.328 | V | B |
| share of the tail steered at that swing | 99.4 | 98.2 | % | B |
| PRBS7 rate with the chain's eye open by half its swing | 3.74 | 3.47 | Gb/s | B |
| load per output, three ucml_buf gates and 2 fF of wire | 25.74 | 25.02 | fF | B |
| own output capacitance, a side | 28.52 | 27.32 | fF | B |
| power, VDD times the tail current | 0.289 | 0.245 | mW | A |

typ is mos_tt at 1.20 V and 25 C. slow is mos_ss at 1.08 V and 125 C.

Run A is `signoff sim signoff/ucslices.toml ucml_buf2 --corner typ` (and `--corner slow`), which runs benches/ucml_buf2.sp on the extracted netlist with a full 0.34 V input step. The full `signoff run signoff/ucslices.toml` judges the same swings in its spec rows.

Run B is `python -m ucslices char --corner typ` (and `--corner slow`), which runs benches/char_mcml.sp on the extracted netlist and writes build/char/mcml_typ.csv and mcml_slow.csv (committed as doc/char/). Another extracted copy of the cell drives the input, and the load gates are extracted ucml_buf. The delays run from the zero crossing of the differential input to that of the differential output. The chain figures are those of five copies in a chain, each output also loaded with two more ucml_buf gates, under a PRBS7 pattern with seed 0x7F. The single-stage rate is where the differential output of a 1010 pattern falls to 90% of its full swing, interpolated between the rates of a list.

The falls are slower than the rises because a falling output takes the tail current less what its load still draws. ZN falls 11% (typ) and 9% (slow) slower than Z. ZN also runs over the loads on Metal2 and carries 1.0 fF more wire than Z (build/extracted/ucml_buf2.spice), which accounts for part of that; the rest is not isolated.

## Area

| Cell | Size (um) | Area (um2) | Measured as |
|---|---|---|---|
| ucml_buf2 | 30.24 x 3.78 | 114.31 | boundary (lef/ucml_buf2.lef) |
| ucml_buf2 | | 137.93 | drawn extent, ucml_buf2.area_um2 from `signoff run signoff/ucslices.toml` |
| sg13g2_buf_1 | 1.92 x 3.78 | 7.26 | boundary (kit LEF) |

The drawn extent includes the NWell overhang and the rails that reach past the boundary. sg13g2_buf_1 is the kit's CMOS buffer of drive strength 1, shown for scale. The tail of 1 um by 0.5 um fingers, which the bias mirror's diode shares so that the tail carries its design current, takes over half of the width.
