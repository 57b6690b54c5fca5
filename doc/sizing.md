# Sizing of the MCML gates

| Cell | Corner | Ibias (uA) | R (kOhm) | C_L (fF) | Ibias R/2 (V) | Ibias R (V) | Swing (V) | 0.69 R C_L (ps) | Delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ucml_buf | typ | 112.6 | 2.5 | 28.1 | 0.141 | 0.282 | 0.292 | 48.5 | 55.6 |
| ucml_buf | slow | 106.0 | 2.5 | 26.7 | 0.133 | 0.265 | 0.285 | 46.0 | 57.3 |

These are schematic figures. They come from cells/ucml_buf.cdl with the ideal replica fixture standing in for ucml_bias, and they will be replaced by figures from the extracted netlist.

Ibias, C_L and the delay were taken from `python -m ucslices.char.standin --corner typ` and `--corner slow`, which run the characterisation deck on the schematic and write build/standin/char/mcml_CORNER.csv. Ibias is the buffer's tail current there. R is the design value of 2.5 kOhm, not a measured one. C_L is the lane load on one output (21.7 fF at typ, 20.6 fF at slow) plus the buffer's own output capacitance (6.4 fF and 6.1 fF). The lane load is three pair gates with their own tails and 2 fF of wire, measured as charge over a 0.30 V step. The own capacitance is read from an AC current into the outputs at 1 GHz. The delay is the slower output edge, from the zero crossing of the differential input to that of the differential output, with the input driven by another ucml_buf. The swing column comes from `signoff sim signoff/ucslices.toml ucml_buf --schematic --corner typ` and `--corner slow`. It is the smaller of the Z and ZN swings for a full 0.30 V input step.

## Swing

The thesis sets the current from the slew rate with half the tail in each branch (Suppressing Delta-I Noise in MCML Circuits in Mixed Signal Environment, section 3.1.1, equation 3.1), which gives Vswing = Ibias R/2 at the balanced point. A switched branch carries the whole tail, so the output actually moves by Ibias R, and the table shows that the thesis's figure is half of what is simulated. We therefore size with Vsw = Ibias R = 0.30 V at 120 uA and 2.5 kOhm.

The replica loop holds the replica's drop at 0.30 V whatever the tail current is. The fixture's mirror gives 112.6 uA at typ and 106.0 uA at slow instead of 120 uA, because its diode sits at a higher drain voltage than the tails, so the loop moves the loads to 0.30 V / 112.6 uA = 2.66 kOhm. That is why Ibias R with the design R comes out 3 to 7% below the simulated swing. The swing itself stays 8 mV (typ) and 15 mV (slow) short of 0.30 V because a 0.30 V input does not steer quite all of the tail.

## Delay

C_L is about 28 fF per output, well above the 18 fF first estimate. Each pair gate of the lane load takes about 6.5 fF over the swing, and the buffer's own drains add 6 fF. The simulated delay is 15% (typ) and 24% (slow) above 0.69 R C_L. The input is the edge of another ucml_buf rather than a step, and a stage driven by a ramp approaches R C_L rather than 0.69 R C_L. The loads also sit at 2.66 kOhm (typ) and 2.83 kOhm (slow) rather than 2.5 kOhm.

`tests/test_char.py` repeats this comparison at typ, on the extracted netlist or on the schematic while that is missing, and fails when the swing or the slower delay is more than 30% from the hand figure.

## Pair

MN1 and MN2 are sg13_lv_nmos with w = 4 um, l = 0.13 um and 4 fingers, sized so that a 0.25 V input still steers nearly all of the tail. A third copy of the cell on a static 0.25 V input in benches/ucml_buf.sp measures that share (steer_pct) through a copy of its conducting device at the same terminal voltages.

| Corner | Tail share at 0.25 V (%) | Pair Vds (V) | Pair Vdsat (V) |
|---|---|---|---|
| typ | 96.4 | 0.418 | 0.214 |
| slow | 94.6 | 0.419 | 0.230 |

Run: `signoff sim signoff/ucslices.toml ucml_buf --schematic --corner typ` and `--corner slow`. The Vds and Vdsat are those of the conducting device with a full 0.30 V input, read before the input step.

## Loads

MP1 and MP2 are sg13_lv_pmos with w = 2 um, l = 0.13 um and 4 fingers, gated by VBP. A load in saturation acts as a current source, so any tail current that differs from the replica's would swell the swing. The loads are therefore kept in triode at full swing, where they act as resistors, and the replica loop pulls VBP close to VSS at the slow corner to do so. A load is in triode while its Vsd stays below Vsg - |Vtp|.

| Corner | VBP (V) | Vsd (V) | Vsg - \|Vtp\| (V) | Vdsat (V) | Swing, tail 5% high (V) |
|---|---|---|---|---|---|
| typ | 0.317 | 0.294 | 0.442 | 0.380 | 0.326 |
| slow | 0.147 | 0.289 | 0.492 | 0.427 | 0.312 |
| fast | 0.501 | 0.295 | 0.404 | 0.346 | 0.333 |
| sf | 0.368 | 0.295 | 0.425 | 0.370 | 0.330 |
| fs | 0.269 | 0.294 | 0.456 | 0.387 | 0.324 |

The figures are those of the conducting load, read before the input step, from the same `signoff sim` runs for typ and slow. The fast, sf and fs rows were run with `signoff sim CONFIG ucml_buf --schematic --corner fast` (and sf, fs), where CONFIG was a copy of signoff/ucslices.toml that also includes signoff/ucslices-corners.limits.toml. |Vtp| and Vdsat are read from a copy of the load at the same terminal voltages. The last column is swing_offset_v, the swing of a second copy whose tail reference is 5% above the replica's. Its tail carries 4.4 to 4.7% more current, and its swing grows by 0.026 to 0.039 V. That is two to three times what a fixed resistor would give, since a triode load's resistance rises with its Vsd, but it keeps the swing inside 0.25 V to 0.40 V.

## Tail

MN3 is an sg13_lv_nmos with w = 4 um, l = 0.5 um and 4 fingers. Its drain sits one pair Vgs below the high input level, so the tail has the least room at the slow corner.

| Corner | Tail Vds (V) | Tail Vdsat (V) | Margin (V) |
|---|---|---|---|
| typ | 0.488 | 0.267 | 0.222 |
| slow | 0.372 | 0.341 | 0.031 |

Run: the same `signoff sim` runs at typ and slow. At slow the margin is below the 0.05 V that the headroom budget gives the tail, because the pair needs 0.71 V of Vgs at ss and 125 C.
