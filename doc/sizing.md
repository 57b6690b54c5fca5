# Sizing of the MCML gates

ucml_buf is a differential pair of sg13_lv_nmos (4 um by 0.13 um in 4 fingers) on a tail of 12 fingers of 1 um by 0.5 um, with two sg13_lv_pmos loads (2 um by 0.13 um in 4 fingers) gated by VBP. ucml_buf2 is the same cell with every finger count doubled. The tail is mirrored from a diode of five of the same fingers that carries IREF = 50 uA, so ucml_buf's tail is designed for 120 uA and ucml_buf2's for 240 uA. A replica loop sets VBP so that a load carrying the whole tail drops Vsw = 0.34 V, which is the design point chosen in the speed study of the lane (`doc/speed.md`).

## The thesis's procedure at the chosen point

The thesis sizes an MCML gate from four relations (Suppressing Delta-I Noise in MCML Circuits in Mixed Signal Environment, section 3.1.1): the slew rate I/C_L = Vswing/dt, the swing Vswing = Ibias R/2, the power Pd = Vdd Ibias and the delay 0.69 R C_L. At our point the design R is Vsw over the design tail, 0.34 V / 120 uA = 2.83 kOhm for ucml_buf and 1.42 kOhm for ucml_buf2.

| Cell | Corner | Ibias (uA) | C_L (fF) | Ibias R/2 (V) | Ibias R (V) | Swing (V) | Pd (mW) | 0.69 R C_L (ps) | Delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ucml_buf | typ | 120.4 | 40.6 | 0.171 | 0.341 | 0.336 | 0.144 | 79.4 | 76.7 |
| ucml_buf | slow | 113.4 | 39.4 | 0.161 | 0.321 | 0.332 | 0.122 | 77.0 | 81.9 |
| ucml_buf2 | typ | 240.7 | 54.3 | 0.171 | 0.341 | 0.336 | 0.289 | 53.0 | 50.2 |
| ucml_buf2 | slow | 226.6 | 52.3 | 0.160 | 0.321 | 0.332 | 0.245 | 51.2 | 54.2 |

Ibias, C_L and the delay come from `python -m ucslices char --corner typ` and `--corner slow` on the extracted netlists (`signoff extract signoff/ucslices.toml ucml_buf ucml_buf2`), which write build/char/mcml_typ.csv and mcml_slow.csv. Ibias is the tail current (tail_ua). C_L is the lane load on one output, three extracted ucml_buf gates with 2 fF of wire (load_ff, 25.7 fF at typ and 25.0 fF at slow), plus the cell's own output capacitance (self_ff). The delay is the slower of the two edges, from zero crossing to zero crossing, with the input driven by another copy of the cell. The swing is swing_v of `signoff sim signoff/ucslices.toml ucml_buf --corner typ` (and slow, and the same for ucml_buf2), the smaller of the Z and ZN swings for a full input step, which the ucml_buf_swing row judges. Pd is the corner's VDD times Ibias.

The thesis's Vswing = Ibias R/2 is the drop at the balanced point, where each branch carries half the tail. A switched branch carries the whole tail, so the output moves by Ibias R, and the table shows the thesis's figure to be half the simulated swing. The swing stays within 2% (typ) and 4% (slow) of Ibias R, because the replica loop holds the drop at 0.34 V and the slow tail's 6% shortfall only makes the loop pull VBP lower.

0.69 R C_L with the design R lands within 6% (typ) and 7% (slow) of the simulated delay for both drives. The loop's R at slow is 0.34 V / 113.4 uA = 3.0 kOhm, which explains most of the slow corner's excess. ucml_buf2 has twice the tail into the same lane load, but its own drains and its longer crossing of the tail double its own capacitance, so it is 1.5 times as fast, not twice.

The slew relation gives dt = C_L Vsw / Ibias, 115 ps for ucml_buf at typ and 77 ps for ucml_buf2. The simulated edges are slower at the bottom. From 20% to 80% a rising output takes 111 ps to 116 ps (ucml_buf, typ) and a falling one 247 ps to 270 ps. The load stays in triode and keeps drawing current as the output falls, so only the tail current less the load's current charges C_L, and the fall ends on the load's incremental resistance at full drop, which is higher than R. `make hand` sets both edges beside a triode-load model with the driver's edge added in squares (`ucslices/char/hand.py`), at -8% to -20% at typ.

## Stack and headroom at slow

| Device | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Budget |
|---|---|---|---|---|
| load (conducting) | 0.334 | 0.431 | -0.098, in triode | Vsw in triode |
| pair (conducting) | 0.386 | 0.236 | 0.150 | at least 0.10 |
| tail | 0.360 | 0.239 | 0.121 | at least 0.05 |
| sum | 1.080 | | | |

The figures are those of `signoff sim signoff/ucslices.toml ucml_buf --corner slow` (ss, 1.08 V, 125 C) on the extracted netlist, read before the input step with a full input. The three devices share the 1.08 V of the slow corner's supply and leave no room for more, so the rail drop of the lane's supply network comes out of the tail's 0.121 V margin. Against the nominal 1.2 V supply the stack has 0.12 V to spare. ucml_buf2 sits at the same voltages. `doc/headroom.md` lists every device of every gate at both corners, from `python -m ucslices headroom`.

## Pair

The pair is sized so that the swing that a chain settles to steers nearly all of the tail. The bench measures the share at a static 0.25 V input (steer_pct) and at the swing of the sixth stage of a chain (steer_chain_pct).

| Corner | Share at 0.25 V (%) | Chain swing (V) | Share at the chain swing (%) | Pair Vds (V) | Pair Vdsat (V) |
|---|---|---|---|---|---|
| typ | 95.8 | 0.336 | 99.5 | 0.385 | 0.220 |
| slow | 93.9 | 0.328 | 98.6 | 0.386 | 0.236 |

Run: `signoff sim signoff/ucslices.toml ucml_buf --corner typ` and `--corner slow`. The ucml_buf_steer_chain row holds the last column at 95% or more.

## Loads

A load in saturation acts as a current source, so any tail current that differs from the replica's would swell the swing. The loads are therefore kept in triode at full swing, where they act as resistors. A load is in triode while its Vsd stays below its Vdsat.

| Corner | VBP (V) | Vsd (V) | Vsg - \|Vtp\| (V) | Vdsat (V) | Swing (V) | Swing, tail 5% high (V) |
|---|---|---|---|---|---|---|
| typ | 0.312 | 0.337 | 0.449 | 0.385 | 0.336 | 0.380 |
| slow | 0.142 | 0.334 | 0.499 | 0.431 | 0.332 | 0.368 |

Run: the same two `signoff sim` runs, on the conducting load. The last column is swing_offset_v, the swing of a second copy whose tail reference is 5% above the replica's. Its tail carries 4.6% to 4.7% more current, and its swing grows by 0.036 V to 0.044 V, which the ucml_buf_swing_offset row keeps inside 0.25 V to 0.40 V. At slow VBP is 0.14 V, the lowest that the replica loop must reach. The fast, sf and fs corners have not been run at this point (brief:corners).

## Tail

| Corner | Tail current (uA) | Tail Vds (V) | Tail Vdsat (V) | Margin (V) |
|---|---|---|---|---|
| typ | 120.6 | 0.478 | 0.187 | 0.291 |
| slow | 113.6 | 0.360 | 0.239 | 0.121 |

Run: the same two `signoff sim` runs. The old fixture's shortfall (109.6 uA at typ against 120 uA) came mostly from finger geometry, not from the drain voltage. With each tail's drain held at the diode's own voltage (`tests/cases/speed/mirror.sp`, run by `tests/cases/speed/run.sh`), a 4 um tail of four 1 um by 0.25 um fingers carried 113.6 uA at typ from a 1.6667 um single-finger diode, while 2.4 copies of the diode's own shape carried 120.0 uA, and the other corners gave 112.4 uA to 115.0 uA against 120.0 uA. The fixture and every tail are now made of one finger, 1 um by 0.5 um, which carries exactly 120 uA and 240 uA at the diode's voltage at every corner. What is left is the tail's own drain voltage, which is 0.48 V at typ, close to the diode's 0.46 V, and 0.36 V at slow, where the tail carries 113.6 uA.

## Layout

Both pair halves sit at the left of one NMOS string with the tail to their right, and the loads sit over the pair. The inputs therefore reach their gates within about a quarter of the cell, and Z and ZN cross the tail on Metal3 as a pair at the data tracks' heights, between the VBN and VBP tracks. The pair is twisted twice, so each output spends about half of its length beside each bias track and the two couple alike into both (design review B-1). `python -m ucslices balance ucml_buf ucml_buf2` puts the worst difference at 0.20 fF (A and AN on VBP, ucml_buf) and 0.35 fF (Z and ZN on VBN, ucml_buf2), a kick of 1.43 mV and 1.29 mV per edge against its 2 mV limit.

The crossing costs the outputs about 5 fF (ucml_buf) and 10 fF (ucml_buf2) of wire each. The first drawing at this point ran AN across the tail instead, with A short. Its own capacitance was 9.1 fF, but AN's 2 fF into the bias lines kicked VBN at every edge, and ZN fell in 336 ps against Z's 189 ps. Now the two falls are 247 ps and 270 ps at typ, and the two rises 111 ps and 116 ps.
