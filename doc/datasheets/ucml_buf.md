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

These are schematic figures with an ideal replica fixture in place of ucml_bias. The tail therefore carries 112.7 uA at typ and 106.1 uA at slow rather than the design's 120 uA. They will be replaced by figures from the extracted netlist.

| Figure | typ | slow | Unit | Run |
|---|---|---|---|---|
| swing, smaller of Z and ZN | 0.292 | 0.285 | V | A |
| tail current | 112.7 | 106.1 | uA | A |
| delay, Z rising | 55.6 | 57.3 | ps | B |
| delay, Z falling | 55.6 | 57.3 | ps | B |
| highest 1010 rate with 90% of the swing | 3.5 | 3.5 | Gb/s | B |
| load per output, three pair gates and 2 fF of wire | 21.7 | 20.6 | fF | B |

typ is mos_tt at 1.20 V and 25 C. slow is mos_ss at 1.08 V and 125 C.

Run A is `signoff sim signoff/ucslices.toml ucml_buf --schematic --corner typ` (and `--corner slow`) on benches/ucml_buf.sp, with a full 0.30 V input step.

Run B is `python -m ucslices.char.standin --corner typ` (and `--corner slow`), which runs benches/char_mcml.sp on the schematic and writes build/standin/char/mcml_CORNER.csv. Another ucml_buf drives the input. The delays run from the zero crossing of the differential input to that of the differential output. The rate is the highest of a fixed list of rates (1 to 16 Gb/s) up to which the differential output of a 1010 pattern still reaches 90% of its full swing.

## Area

| Cell | Area (um2) |
|---|---|
| ucml_buf | TBD-AREA |
| sg13g2_buf_1 | 7.26 |

sg13g2_buf_1 is the kit's CMOS buffer of drive strength 1, shown for scale.
