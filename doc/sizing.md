# Sizing of the MCML gates

| Cell | Corner | Ibias (uA) | R (kOhm) | C_L (fF) | Ibias R/2 (V) | Ibias R (V) | Swing (V) | 0.69 R C_L (ps) | Delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ucml_buf | typ | 109.6 | 2.5 | 33.1 | 0.137 | 0.274 | 0.292 | 57.1 | 72.2 |
| ucml_buf | slow | 101.8 | 2.5 | 32.0 | 0.127 | 0.254 | 0.286 | 55.2 | 76.9 |

These figures are from the extracted netlist, build/extracted/ucml_buf.spice, which Magic writes with capacitance only. The ideal replica fixture of benches/ucml_buf.sp and benches/char_mcml.sp stands in for ucml_bias.

Ibias, C_L and the delay come from `python -m ucslices char --corner typ` and `--corner slow`, which run benches/char_mcml.sp on the extracted netlist and write build/char/mcml_typ.csv and mcml_slow.csv. Ibias is the buffer's tail current there (tail_ua). R is the design value of 2.5 kOhm, not a measured one. C_L is the lane load on one output (load_ff, 25.1 fF at typ and 24.3 fF at slow) plus the buffer's own output capacitance (self_ff, 8.0 fF and 7.7 fF). The lane load is three extracted pair gates with their own tails and 2 fF of wire, measured as charge over a 0.30 V step. The own capacitance is read from an AC current into the outputs at 1 GHz. The delay is the slower output edge (the falling one at both corners), from the zero crossing of the differential input to that of the differential output, with the input driven by another extracted ucml_buf.

The swing column is swing_v from `signoff sim signoff/ucslices.toml ucml_buf --corner typ` and `--corner slow`, which simulate benches/ucml_buf.sp on the extracted netlist. It is the smaller of the Z and ZN swings for a full 0.30 V input step, and it is the figure that the spec row ucml_buf_swing judges. The char table's own swing_v is a little lower (0.290 V at typ, 0.281 V at slow) because there the input is the edge of another ucml_buf rather than a full step.

## Swing

The thesis sets the current from the slew rate with half the tail in each branch, which gives Vswing = Ibias R/2 at the balanced point (Suppressing Delta-I Noise in MCML Circuits in Mixed Signal Environment, section 3.1.1). A switched branch carries the whole tail, so the output actually moves by Ibias R, and the table shows the thesis's figure to be half of what is simulated. We therefore size with Vsw = Ibias R = 0.30 V at 120 uA and 2.5 kOhm.

The replica loop holds the replica's drop at 0.30 V whatever the tail current is. The fixture's mirror gives 109.6 uA at typ and 101.8 uA at slow instead of 120 uA, mostly because its diode and the tail had different finger shapes (see Tail), so the loop moves the loads to about 0.30 V / 109.6 uA = 2.74 kOhm (typ) and 2.95 kOhm (slow). That is why Ibias R with the design R comes out 6% (typ) and 11% (slow) below the simulated swing. The swing itself stays 8 mV (typ) and 14 mV (slow) short of 0.30 V because a 0.30 V input does not steer quite all of the tail.

The extracted netlist carries no resistance and the DC operating point does not depend on capacitance, so the swing and every operating-point figure below come out the same on the schematic (`signoff sim signoff/ucslices.toml ucml_buf --schematic`). The layout shows up in the delay only.

## Delay

C_L is about 33 fF per output at typ. On the schematic it was 28.1 fF (21.7 fF of lane load and 6.5 fF of own capacitance, from `python -m ucslices.char.standin --corner typ`, which runs the same char deck on a parasitic-free copy of cells/ucml_buf.cdl), so the layout adds about 1.2 fF to each of the three load gates and 1.5 fF to the buffer's own drains. The extracted delay is 27% (typ) and 39% (slow) above 0.69 R C_L with the design R. With the loop's R of 2.74 kOhm and 2.95 kOhm, 0.69 R C_L becomes 62.5 ps and 65.1 ps, and the remaining 16% to 18% comes from the input, which is the edge of another ucml_buf rather than a step. A stage driven by a ramp approaches R C_L rather than 0.69 R C_L.

On the schematic (`python -m ucslices.char.standin --corner typ` and `--corner slow`) the delay was 57.0 ps at typ and 59.6 ps at slow, so the layout costs about 15 ps (typ) and 17 ps (slow) per stage. The rising edge is 1.2 ps to 1.4 ps faster than the falling one on the extracted netlist (70.8 ps and 75.7 ps).

`tests/test_char.py` repeats the comparison at typ on the extracted netlist and fails when the swing or the slower delay is more than 30% from the hand figure. The delay sits at 27%, close to that limit. At slow it would be 39%, but the test runs typ only.

## Pair

MN1 and MN2 are sg13_lv_nmos with w = 4 um, l = 0.13 um and 4 fingers, sized so that a 0.25 V input still steers nearly all of the tail. A third copy of the cell on a static 0.25 V input in benches/ucml_buf.sp measures that share (steer_pct) through a copy of its conducting device at the same terminal voltages.

| Corner | Tail share at 0.25 V (%) | Pair Vds (V) | Pair Vdsat (V) |
|---|---|---|---|
| typ | 96.5 | 0.415 | 0.213 |
| slow | 94.8 | 0.414 | 0.228 |

Run: `signoff sim signoff/ucslices.toml ucml_buf --corner typ` and `--corner slow`, on the extracted netlist. The Vds and Vdsat are those of the conducting device with a full 0.30 V input, read before the input step.

## Loads

MP1 and MP2 are sg13_lv_pmos with w = 2 um, l = 0.13 um and 4 fingers, gated by VBP. A load in saturation acts as a current source, so any tail current that differs from the replica's would swell the swing. The loads are therefore kept in triode at full swing, where they act as resistors, and the replica loop pulls VBP low at the slow corner to do so. A load is in triode while its Vsd stays below Vsg - |Vtp|.

| Corner | VBP (V) | Vsd (V) | Vsg - \|Vtp\| (V) | Vdsat (V) | Swing (V) | Swing, tail 5% high (V) |
|---|---|---|---|---|---|---|
| typ | 0.325 | 0.294 | 0.435 | 0.375 | 0.292 | 0.326 |
| slow | 0.159 | 0.290 | 0.480 | 0.419 | 0.286 | 0.314 |
| fast | 0.503 | 0.295 | 0.402 | 0.345 | 0.294 | 0.332 |
| sf | 0.376 | 0.295 | 0.417 | 0.365 | 0.294 | 0.331 |
| fs | 0.274 | 0.294 | 0.451 | 0.384 | 0.292 | 0.324 |

The figures are those of the conducting load, read before the input step, on the extracted netlist. The typ and slow rows come from the same `signoff sim` runs as the pair. The fast, sf and fs rows were run with `signoff sim build/review_docs/ucslices-corners.toml ucml_buf --corner fast` (and sf, fs), where build/review_docs/ucslices-corners.toml is a copy of signoff/ucslices.toml whose include also names signoff/ucslices-corners.limits.toml. These runs also used the extracted netlist, and none needed --schematic. |Vtp| and Vdsat are read from a copy of the load at the same terminal voltages.

The last column is swing_offset_v, the swing of a second copy whose tail reference is 5% above the replica's. Its tail carries 4.5% to 4.6% more current, and its swing grows by 0.028 V to 0.038 V. That is two to three times what a fixed resistor would give, since a triode load's resistance rises with its Vsd, but it keeps the swing inside the specification's 0.25 V to 0.40 V. The fast corner has the least room between Vsd and Vdsat (0.05 V).

## Tail

MN3 is an sg13_lv_nmos with w = 4 um, l = 0.25 um and 4 fingers. Its drain sits one pair Vgs below the high input level, so the tail has the least room at the slow corner. The first sizing used l = 0.5 um, which left the tail less than the 0.05 V that the headroom budget gives it at slow. Halving the length lowers its Vdsat at the same current. The bias fixture's mirror and replica tail use the same length (ltail = 0.25u in benches/*.sp).

| Corner | Tail Vds (V) | Tail Vdsat (V) | Margin (V) |
|---|---|---|---|
| typ | 0.491 | 0.219 | 0.272 |
| slow | 0.376 | 0.266 | 0.110 |
| fast | 0.618 | 0.195 | 0.423 |
| sf | 0.470 | 0.217 | 0.253 |
| fs | 0.514 | 0.220 | 0.294 |

Run: the same extracted `signoff sim` runs as the load table, with Vdsat read from a copy of the tail at the same terminal voltages. At slow the margin is now more than twice the 0.05 V budget. The pair there takes about 0.70 V of Vgs (1.08 V less the tail's Vds), which is what squeezes the tail.

The old fixture's shortfall came mostly from finger geometry rather than from the diode's drain voltage. With each tail's drain held at the diode's own voltage (`tests/cases/speed/mirror.sp`, run by `tests/cases/speed/run.sh`), the 4 um tail of four 1 um by 0.25 um fingers carried 113.6 uA at typ from the 1.6667 um single-finger diode, while 2.4 copies of the diode's own shape carried 120.0 uA, and the other corners gave 112.4 uA to 115.0 uA against 120.0 uA. The fixture and every tail are now made of one finger, 1 um by 0.5 um: five in the diode, 12 in ucml_buf's tail and 24 in ucml_buf2's, which carry exactly 120 uA and 240 uA at the diode's voltage at every corner. What is left is the tail's own drain voltage, which gives ucml_buf 113.7 uA at slow and 129.5 uA at fast (`doc/speed.md`).
