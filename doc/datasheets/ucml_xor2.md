# ucml_xor2

ucml_xor2 is the two-level MCML gate that sets a lane's polarity. A tail device set by VBN draws a constant current, and a lower pair on B and BN acts as a switch that hands the whole tail to one of two top pairs. The pair on S1 (B = 1) steers the current into Z when A is high, and the pair on S2 (B = 0) steers it into ZN, so Z = A ^ B and ZN = !Z. The output that takes the current drops by the swing through its PMOS load, whose resistance VBP sets through the replica loop of ucml_bias. Loads, top pairs and tail are those of ucml_buf, so one VBN and one VBP serve both cells. The cell is a LEF block with its wells tied inside.

B and BN are static mode bits (POL and its complement from ls_dn), driven to full CMOS levels. The lower pair therefore sits deep in triode and costs little headroom, and the gate needs no level-shifted CML input.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| A | input | CML top | data input |
| AN | input | CML top | complement of A |
| B | input | CMOS 1.2 V | polarity, Z = !A while B = 1 |
| BN | input | CMOS 1.2 V | complement of B |
| Z | output | CML top | Z = A ^ B |
| ZN | output | CML top | ZN = !(A ^ B) |
| VBN | input | bias | tail bias from ucml_bias |
| VBP | input | bias | load bias from ucml_bias's replica loop |
| VDD | supply | 1.2 V | supply |
| VSS | supply | 0 V | ground and substrate |
| FEED | feed-through | CML top | ucml_buf's Z on its way to ucml_mux2's D1, not connected inside |
| FEEDN | feed-through | CML top | ucml_buf's ZN on its way to ucml_mux2's D1N, not connected inside |

CML top levels are VDD for a high and VDD - Vsw for a low. A and AN must always be driven to opposite levels, and so must B and BN.

A and AN enter on the left edge and Z and ZN leave on the right edge, on the template's true and complement data tracks, so the cell abuts ucml_buf on its left. B and BN are Metal2 block pins that reach up to the free Metal3 track above VBP, where a router can land on them. FEED and FEEDN enter and leave on Metal3 on the template's feed-through tracks between VBN and VBP, and swap tracks twice inside the cell (see Layout couplings).

## Performance

These figures are from the extracted netlist (build/extracted/ucml_xor2.spice, capacitance only), with an ideal replica fixture in place of ucml_bias: 50 uA into a diode of five 1 um by 0.5 um tail fingers, a replica tail of twelve, and an amplifier that holds the replica's drop at 0.34 V, the point of "Design point and drive of the MCML gates". The swings and the tail current are the same for B = 0 and B = 1 within 1 mV and 0.1 uA.

| Figure | typ | slow | Unit | Run |
|---|---|---|---|---|
| swing, smaller of Z and ZN | 0.322 | 0.317 | V | A |
| swing with the tail reference 5% high | 0.363 | 0.350 | V | A |
| tail current | 118.7 | 111.4 | uA | A |
| delay from A, B = 0, Z rising | 47.9 | 52.0 | ps | A |
| delay from A, B = 0, Z falling | 49.4 | 53.5 | ps | A |
| delay from A, B = 1, Z rising | 48.3 | 52.6 | ps | A |
| delay from A, B = 1, Z falling | 51.1 | 55.3 | ps | A |
| delay from B, A = 0, Z rising | 106.2 | 110.9 | ps | A |
| delay from B, A = 0, Z falling | 112.2 | 117.4 | ps | A |
| delay from B, A = 1, Z rising | 108.6 | 114.0 | ps | A |
| delay from B, A = 1, Z falling | 131.4 | 138.9 | ps | A |

typ is mos_tt at 1.20 V and 25 C. slow is mos_ss at 1.08 V and 125 C.

Run A is `signoff sim signoff/ucslices.toml ucml_xor2 --corner typ` (and `--corner slow`), which runs benches/ucml_xor2.sp on the extracted netlist. The swing is the least of the Z and ZN swings for a full 0.34 V step on A, taken with B held at 0 and at 1, and it is the figure that the spec row ucml_xor2_swing judges. `signoff run signoff/ucslices.toml --only drc,lvs,pex,lef,spec` gives the same values. The tail current is the cell's supply current.

For the delays, A comes from a buffer stage at the same design point driven by an ideal 20 ps step, and B from an ideal 50 ps ramp from 0 to VDD. Each output carries one such stage and 2 fF of wire, which is the lane's load on ucml_xor2 (the A input of ucml_and2). A delay runs from the zero crossing of A - AN, or from B at VDD/2, to the zero crossing of Z - ZN. The stages in the bench are drawn from kit devices, so their own wiring is not in the load.

On the schematic (Run A with `--schematic`) every delay from A is 31.7 ps at typ and 34.1 ps at slow, so the layout costs 16 ps to 21 ps per edge. The delays from B are 76 ps to 89 ps (typ) and 79 ps to 94 ps (slow) there. A change of B has to pull the newly selected pair's source node down before that pair steers (with 5 um switches S1 idled at 0.78 V and conducted at 0.48 V at typ), and the wide switches load that node, which makes B the slower input. It is a static mode bit in the lane, so only the delays from A matter while data flows.

An earlier layout, with 5 um switches, ran Z across the cell on Metal2 beside A's line. That put 4.9 fF between A and Z, which slowed A's edge from 39 ps to 53 ps (typ) whenever B = 1, because Z then moves against A. Z now crosses on Metal2 under the VDD strap, and the four delays from A lie within 3.2 ps of each other.

The layout before the pairs were balanced (the generator of commit 80cbd42) gave the same swings in Run A, delays from A of 46.3 ps to 50.7 ps (typ) and 50.6 ps to 54.9 ps (slow), and delays from B of 100.9 ps to 124.8 ps (typ) and 105.1 ps to 131.6 ps (slow). The delays from A now take up to 1.6 ps more at typ. The delays from B take 5 ps to 8 ps more, because the S2 node now returns from the BN switch to the S2 pair on a Metal2 line across the whole cell.

## CML table

The CML table (see the CML table document) runs ucml_xor2 in a chain of copies of itself, each output loaded by three ucml_buf gates and 2 fF of wire, on the replica fixture at 0.34 V. B is held at 0 (mode b0) and at 1 (mode b1), with FEED and FEEDN at VDD. The figures are from `python -m ucslices char --corner typ ucml_xor2` and `--corner slow`. Rise and fall are those of Z - ZN, and each edge belongs to the cell's own output in both modes.

| Figure | b0, typ | b1, typ | b0, slow | b1, slow | Unit |
|---|---|---|---|---|---|
| swing, smaller of Z and ZN | 0.320 | 0.320 | 0.311 | 0.311 | V |
| supply current | 118.6 | 118.5 | 111.3 | 111.2 | uA |
| own output capacitance a side | 23.4 | 21.2 | 22.6 | 20.6 | fF |
| delay from A, Z - ZN rising | 80.9 | 82.5 | 87.3 | 89.1 | ps |
| delay from A, Z - ZN falling | 85.5 | 86.8 | 91.9 | 93.2 | ps |
| Z rise, Z fall, 20% to 80% | 138.6, 281.0 | 140.1, 303.6 | 155.6, 280.4 | 157.4, 301.4 | ps |
| ZN rise, ZN fall, 20% to 80% | 145.6, 262.2 | 145.4, 252.6 | 163.4, 259.6 | 163.1, 251.9 | ps |
| 1010 rate kept at 90% of the swing, one stage | 1.87 | 1.85 | 1.84 | 1.82 | Gb/s |
| settled swing of the fifth stage of a chain | 0.319 | 0.319 | 0.307 | 0.307 | V |
| share of the tail steered in the chain | 99.1 | 99.1 | 97.4 | 97.4 | % |
| PRBS7 eye opening of the chain at 1 Gb/s | 0.601 | 0.597 | 0.571 | 0.566 | V |
| PRBS7 rate with half the eye open | 2.25 | 2.20 | 2.07 | 2.02 | Gb/s |

The lane load is 25.7 fF at typ and 25.0 fF at slow, three times the ucml_buf load of Run A, so these delays are about twice Run A's. The slower delay lies 5.5% to 10.9% (typ) below 0.69 R C with R = 2.83 kOhm and C the lane load plus the own capacitance. Z falls 7% (b0) and 20% (b1) slower than ZN at typ. Z leaves the pair on Metal2 under the VDD strap and ZN over the tail node on Metal1, and the cause of the difference is not isolated.

The Verilog model (cells/ucml_xor2.v, from `python -m ucslices verilog`) gives Z = A ^ B with the delays from A of the worse mode at each edge, and x on Z and ZN while B and BN are at one level. It has no delays from B.

## Headroom

The conducting path at the slow corner, with B = 1 and A low, so that MP2, MN2, MN5 and MN7 carry the tail. Vdsat is read from a copy of each device at the same terminal voltages (Run A, `--corner slow`).

| Device | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Budget |
|---|---|---|---|---|
| MP2, load | 0.319 | 0.431 | in triode, Vsg - \|Vtp\| = 0.498 V | Vsw |
| MN2, top pair | 0.398 | 0.235 | 0.163 | at least 0.10 V |
| MN5, lower pair | 0.044 | 0.259 | in triode | at most 0.10 V |
| MN7, tail | 0.319 | 0.239 | 0.080 | at least 0.05 V |

The four drops add up to the whole 1.08 V, since the bench has no rail drop. The tail keeps 80 mV over its Vdsat, 30 mV more than the plan's margin, but the plan's 0.05 V allowance for rail drop is not in these figures. At typ the tail has 0.253 V to spare and the lower pair drops 0.041 V.

The lower pair is 9 um (nine fingers of 1 um at 0.13 um) per side. Each switch joins its pair's source node to the tail node in one string, so its finger count is odd, and nine is the first odd count at or above the 8 um of `doc/speed.md`. In the same bench a 5 um switch dropped 0.074 V and left the tail 0.054 V at slow, only 4 mV over the margin, and a 4 um one left it about 0.04 V. The spec row ucml_xor2_switch_vds holds the drop at 0.10 V or less at typ and slow.

The tail carries 111.4 uA at slow rather than 120 uA, because its drain sits at 0.319 V against about 0.36 V in the replica's tail. The replica loop still holds the swing, since it sets the loads for the replica's current, and the gate swings 0.317 V.

## Devices

| Device | Type | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| MN1, MN2 | sg13_lv_nmos, top pair on S1 | 4 | 0.13 | 4 |
| MN3, MN4 | sg13_lv_nmos, top pair on S2 | 4 | 0.13 | 4 |
| MN5, MN6 | sg13_lv_nmos, lower pair | 9 | 0.13 | 9 |
| MN7 | sg13_lv_nmos, tail | 12 | 0.5 | 12 |
| MP1, MP2 | sg13_lv_pmos, loads | 2 | 0.13 | 4 |

All NMOS fingers are 1 um wide and lie in two strings. The S2 pair stands alone at the left edge, and the second string runs from the S1 pair through the B switch, the tail and the BN switch, sharing diffusion at every joint. The loads sit over the S2 pair.

## Layout couplings

A net that runs beside the VBN or VBP track couples into it, and a differential pair whose two nets couple unequally kicks the bias at every edge ("Design review", Findings while building, B-1). Each pair of the cell is therefore routed so that its two nets couple alike. Both top pairs sit at the left, so A and AN reach their gates on Metal2 lines over the pairs, A's under AN's, and neither runs beside a bias track. A's fingers meet across the gap between the two strings, where their one contact drops to A's line. Z crosses under the VDD strap on Metal2 and ZN over the tail node on Metal1, as before. FEED and FEEDN swap tracks at 11.3 um and 26.2 um from the left edge, half the width apart, FEEDN stepping under FEED on a Metal2 rung at the first and FEED under FEEDN at the second, so that each spends half the width on the track beside VBN. The S2 node comes back from the BN switch on Metal2 under the feed-through and steps over the first rung.

The couplings below are from `python -m ucslices balance ucml_xor2` after `signoff extract signoff/ucslices.toml ucml_xor2`. The imbalance is the true net's coupling to the line less the complement's, and the kick is that charge for a 0.34 V edge on the tail's gate capacitance, which the check takes as 0.52 of Cox W L from the model's Cgg (48.1 fF). The check fails past 2 mV. The previous layout's figures come from the same commands on the generator of commit 80cbd42.

| Pair | Line | Imbalance (fF) | Kick (mV) | Previous layout (mV) |
|---|---|---|---|---|
| A/AN | VBN | +0.015 | 0.10 | 1.51 |
| A/AN | VBP | -0.193 | 1.37 | 39.97 |
| Z/ZN | VBN | +0.035 | 0.24 | 0.06 |
| Z/ZN | VBP | +0.056 | 0.40 | 0.65 |
| FEED/FEEDN | VBN | +0.021 | 0.15 | 42.77 |
| FEED/FEEDN | VBP | +0.004 | 0.03 | 0.68 |

The wiring capacitance of each data pin, the sum of the extracted netlist's capacitors on the net, is below. A and AN lost the Metal3 runs beside VBP and FEEDN, Z and ZN gained 0.6 fF and 0.7 fF, and each feed net now couples 3.1 fF to VBN, where FEED coupled 6.1 fF and FEEDN 0.02 fF.

| Net | Now (fF) | Previous layout (fF) |
|---|---|---|
| A | 2.90 | 5.30 |
| AN | 3.76 | 13.70 |
| Z | 7.18 | 6.56 |
| ZN | 9.14 | 8.42 |
| FEED | 10.98 | 12.52 |
| FEEDN | 11.35 | 12.37 |

## Area

| Cell | Size (um) | Area (um2) | Measured as |
|---|---|---|---|
| ucml_xor2 | 29.76 x 3.78 | 112.49 | boundary, 62 sites of 0.48 um and 9 tracks (lef/ucml_xor2.lef) |
| ucml_xor2 | 30.24 x 4.49 | 135.78 | drawn extent, ucml_xor2.area_um2 from `signoff run signoff/ucslices.toml --only drc,lvs,pex,lef,spec` |
| sg13g2_xor2_1 | 3.84 x 3.78 | 14.52 | boundary (kit LEF) |

ucml_xor2 takes 7.7 times the boundary area of the kit's CMOS XOR2. The 46 NMOS fingers in one row set the width. The twelve tail fingers of 0.5 um take 10.6 um of it and the two switches 9.2 um. The 1.02 um gap between the two strings, where A's contact sits, costs 0.51 um over a shared diffusion and makes the cell two sites (0.96 um) wider than the one-string layout of commit 80cbd42 (28.80 um, 108.86 um2).
