# ucml_buf

ucml_buf is an MCML buffer for the 1.2 V lane. A tail device set by VBN draws a constant current, and an NMOS pair steers it into one of two PMOS loads, so the output that takes the current drops by the swing and the other stays at VDD. VBP sets the loads to about 2.5 kOhm through the replica loop of ucml_bias, so the swing stays near 0.30 V at every corner. Z follows A and ZN follows AN. The cell is a LEF block with its wells tied inside.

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

CML top levels are VDD for a high and VDD - Vsw for a low, with Vsw = 0.30 V. A and AN must always be driven to opposite levels.

## Performance

These figures are from the extracted netlist (build/extracted/ucml_buf.spice, capacitance only), with an ideal replica fixture in place of ucml_bias. The tail therefore carries 109.6 uA at typ and 101.9 uA at slow rather than the design's 120 uA.

| Figure | typ | slow | Unit | Run |
|---|---|---|---|---|
| swing, smaller of Z and ZN | 0.292 | 0.286 | V | A |
| tail current | 109.6 | 101.9 | uA | A |
| delay, Z rising | 70.8 | 75.7 | ps | B |
| delay, Z falling | 72.2 | 76.9 | ps | B |
| highest 1010 rate with 90% of the swing | 2.5 | 2.5 | Gb/s | B |
| load per output, three pair gates and 2 fF of wire | 25.1 | 24.3 | fF | B |
| own output capacitance, a side | 8.0 | 7.7 | fF | B |

typ is mos_tt at 1.20 V and 25 C. slow is mos_ss at 1.08 V and 125 C.

Run A is `signoff sim signoff/ucslices.toml ucml_buf --corner typ` (and `--corner slow`), which runs benches/ucml_buf.sp on the extracted netlist with a full 0.30 V input step. The full `signoff run signoff/ucslices.toml` gives the same swings for the spec row ucml_buf_swing.

Run B is `python -m ucslices char --corner typ` (and `--corner slow`), which runs benches/char_mcml.sp on the extracted netlist and writes build/char/mcml_typ.csv and mcml_slow.csv. Another extracted ucml_buf drives the input, and the load gates are extracted copies too. The delays run from the zero crossing of the differential input to that of the differential output. The rate is the highest of a fixed list of rates (1 to 16 Gb/s) up to which the differential output of a 1010 pattern still reaches 90% of its full swing.

The layout puts 1.34 fF between AN and VBP but only 0.08 fF between A and VBP (Cw8 and Cw2 in build/extracted/ucml_buf.spice), so every data edge kicks VBP with a charge that the two inputs do not cancel, and the lane's ucml_tap must hold VBP against it.

## Area

| Cell | Size (um) | Area (um2) | Measured as |
|---|---|---|---|
| ucml_buf | 7.68 x 3.78 | 29.03 | boundary, 16 sites of 0.48 um and 9 tracks (lef/ucml_buf.lef) |
| ucml_buf | 8.16 x 4.49 | 36.64 | drawn extent, ucml_buf.area_um2 from `signoff run signoff/ucslices.toml` |
| sg13g2_buf_1 | 1.92 x 3.78 | 7.26 | boundary (kit LEF) |

The drawn extent includes the NWell overhang and the rails that reach past the boundary. sg13g2_buf_1 is the kit's CMOS buffer of drive strength 1, shown for scale. ucml_buf takes four times its boundary area.
