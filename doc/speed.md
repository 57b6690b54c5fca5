# Design point and drive of the MCML gates

The MCML gates now run at a swing of 0.34 V on a 120 uA tail, with 4 um pairs and 2 um loads, and the lane's buffer is ucml_buf2, ucml_buf at twice the drive. ucml_xor2, ucml_and2, ucml_mux2 and ucml_dly are to be drawn at the same point.

| Device | ucml_buf | ucml_buf2 | Bias fixture |
|---|---|---|---|
| pair, sg13_lv_nmos | 4 x 1 um by 0.13 um | 8 x 1 um by 0.13 um | replica pair as ucml_buf |
| tail, sg13_lv_nmos | 12 x 1 um by 0.5 um | 24 x 1 um by 0.5 um | diode 5 x 1 um by 0.5 um, replica tail as ucml_buf |
| loads, sg13_lv_pmos | 4 x 0.5 um by 0.13 um | 8 x 0.5 um by 0.13 um | replica load as ucml_buf |
| tail current, design | 120 uA (12/5 of IREF) | 240 uA | IREF = 50 uA |
| swing, replica drop | 0.34 V | 0.34 V | 0.34 V |
| power at 1.2 V | 0.145 mW | 0.29 mW | |
| boundary | 15.84 um by 3.78 um, 59.9 um2 | 30.24 um by 3.78 um, 114.3 um2 | |

"4 x 1 um" is four fingers of 1 um each. The tail and the mirror's diode are made of the same finger, so the tail carries exactly 12/5 of IREF when its drain sits at the diode's voltage. Gates with a lower pair (ucml_xor2, ucml_and2, ucml_mux2, ucml_dly) need 8 um switches under it, as explained below.

At the slow corner the lane with this point keeps a half-swing PRBS7 eye up to 5.7 Gb/s, but a 1010 pattern at 5 Gb/s leaves only 0.220 V of swing at its output, against the 0.25 V of slice_1_swing. No point in reach of the locked limits gets there, for the reason given in "Why the lane misses 0.25 V at 5 Gb/s". On the drawn cells the one-lane slice keeps only 0.121 V at slow, as "The lane on the drawn cells" shows.

## How the study was run

The study decks are in `tests/cases/speed/`, and `tests/cases/speed/run.sh` runs all of them (about an hour, never more than three ngspice runs at once, one thread each). `study.py` writes each run's corner, design point and data source into its own folder under `build/speed/` and prints every figure, and `test_study.py` beside it tests its measurements. Every number in this document comes from that script's output, and the step of `run.sh` that printed it is named with each table.

The lane is the plan's lane netlist with the real load on every net:

| Net | Driver | Load a side |
|---|---|---|
| D | a gate of the same point, from an ideal PWL source | ucml_dly input (its fast pair and its slow path's first gate), 2 fF |
| E | ucml_dly, FAST = 1, SLOW = 0 | ucml_buf or ucml_buf2 input, 2 fF |
| F | ucml_buf or ucml_buf2 | ucml_xor2 A (two top pairs), ucml_mux2 D1, 2 fF, and 2 fF more for D1's feed-through over ucml_xor2 and ucml_and2 |
| G | ucml_xor2, POL = 0 | ucml_and2 A, 2 fF |
| H | ucml_and2, EN = 1 | ucml_mux2 D0, 2 fF |
| Q | ucml_mux2, SEL = 0 | one gate of the next block, 2 fF |

ucml_xor2, ucml_and2, ucml_mux2 and ucml_dly are not drawn yet, so `gates.inc` holds schematic stand-ins with the plan's devices at the design point. The control bits are at full CMOS levels. The bias is the same ideal fixture as in `benches/ucml_buf.sp`, with its mirror's diode made of the tail's fingers. On the extracted runs, ucml_buf and ucml_buf2 are the netlists of `signoff extract`, and every stand-in pair carries at each gate and each drain the wiring capacitance that the drawn ucml_buf has at its own pins.

The figures are these:

| Figure | How it is measured |
|---|---|
| chain swing | DC swing of the eighth gate of a chain of ucml_buf (or of two-level gates, B = 0), each on the output of the one before, with a full swing on the first |
| steering | share of the tail in the conducting device of that eighth gate |
| tail margin | tail Vds minus Vdsat in the eighth gate |
| load margin | Vsg - \|Vtp\| less Vsd of the conducting load in the eighth ucml_buf, positive in triode |
| offset swing | swing of a ucml_buf whose mirror's reference is 5% above the replica's, full input |
| 1010 swing | the smaller peak-to-peak of Q and QN over 16 bits of a 1010 pattern, single ended |
| eye | vertical opening of Q - QN over one PRBS7 period (after one period to settle) at the best sampling delay |
| eye rate | the rate at which the eye falls to half of the lane's settled differential swing, interpolated on 2 to 8 Gb/s |
| swing rate | the rate at which the 1010 swing falls to 0.25 V, on the same grid |
| FO3 delay | third of five ucml_buf stages, each loaded by the next and two more gates and 2 fF a side, zero crossing to zero crossing, slower edge |

The PRBS7 pattern is x^7 + x^6 + 1 from the start state 0x7F, so every run sees the same bits.

## DC at every corner

Run: step "DC at every corner" of `run.sh`, on schematic devices. The table holds the chosen point at all five corners of both limits files.

| Corner | VBP (V) | Tail, ucml_buf / two-level (uA) | Chain swing, ucml_buf / two-level (V) | Steering, ucml_buf / two-level (%) | Tail margin, ucml_buf / two-level (V) | Load margin (V) | Offset swing (V) |
|---|---|---|---|---|---|---|---|
| typ | 0.312 | 120.8 / 118.6 | 0.336 / 0.317 | 99.5 / 99.2 | 0.290 / 0.248 | 0.113 | 0.380 |
| slow | 0.142 | 113.7 / 111.2 | 0.328 / 0.305 | 98.6 / 97.8 | 0.119 / 0.075 | 0.168 | 0.368 |
| fast | 0.493 | 129.5 / 127.4 | 0.337 / 0.319 | 99.7 / 99.5 | 0.448 / 0.407 | 0.076 | 0.387 |
| sf | 0.361 | 118.3 / 116.1 | 0.337 / 0.317 | 99.6 / 99.4 | 0.269 / 0.227 | 0.096 | 0.384 |
| fs | 0.264 | 123.3 / 121.1 | 0.336 / 0.318 | 99.4 / 99.1 | 0.313 / 0.271 | 0.126 | 0.378 |

Every corner keeps both chains inside 0.25 V to 0.40 V, the pair steering at least 97.8% of the tail at the chain's swing, the tail at least 0.075 V into saturation, the loads in triode and the offset swing under 0.40 V. VBP stays above the 0.10 V that ucml_bias's amplifier must reach at slow (R2-2). Every tail current lies inside ucml_bias_tail's 108 uA to 132 uA.

The other points of the same step show why each choice was made. The first two columns are at slow, the offset swing at fast.

| Point | Two-level chain swing (V) | Two-level steering (%) | Two-level tail margin (V) | Offset swing, fast (V) | Verdict |
|---|---|---|---|---|---|
| old: 0.30 V, tail 4 x 1 um by 0.25 um on a 1.6667 um diode, 4 um switches | 0.219 | 92.5 | 0.030 | 0.332 | chain and steering fail at slow |
| v30: 0.30 V, new tail | 0.246 | 94.1 | 0.076 | 0.328 | chain and steering fail at slow |
| v33: 0.33 V | 0.292 | 97.2 | 0.075 | 0.372 | passes |
| v34: 0.34 V, chosen | 0.305 | 97.8 | 0.075 | 0.387 | passes |
| v35: 0.35 V | 0.317 | 98.3 | 0.074 | 0.401 | offset swing fails at fast |
| v34 with 3 um pairs | 0.285 | 95.4 | 0.051 | 0.382 | steering and tail at their limits |
| v35 with 3 um pairs | 0.301 | 96.4 | 0.051 | 0.397 | offset swing 3 mV from its limit |
| v34 with 2.5 um pairs | 0.259 | 92.1 | 0.039 | 0.377 | steering fails |
| v34 with 4 um switches | 0.284 | 96.9 | 0.038 | 0.387 | tail margin under the 0.05 V budget |
| v34 with the tail at 0.375 um | 0.301 | 97.7 | 0.095 | 0.385 | passes, 130.9 uA at fast |
| v34 with 1.5 um loads | 0.311 | 98.1 | 0.074 | 0.382 | VBP 0.041 V at slow, under the amplifier's reach |

The swing is the strongest lever for DC. A long chain settles where each gate just repeats its input, and a 0.30 V gate on a 0.27 V input no longer steers all of its tail at slow, so the two-level chain sinks to 0.22 V to 0.25 V. At 0.34 V the input is large enough that the pair steers 98% and the chain holds 0.305 V. The limit from above is the offset swing. A 5% heavier tail grows the swing by 13%, because a triode load's resistance rises with its Vsd, so 0.35 V reaches 0.401 V at fast.

Denser pairs are faster (see below) but run out of steering and headroom at slow. At 40 uA/um (3 um) the two-level chain steers 95.4% and the tail keeps 0.051 V, both at their limits, and at 48 uA/um (2.5 um) steering fails. The 4 um pair at about 30 uA/um is the densest one with margin.

The two-level gates also need their lower switch at 8 um. With 4 um switches the switch drops enough that the tail keeps only 0.038 V at slow. The tail at 0.5 um rather than 0.375 um costs 1.5 um of cell width and keeps the fast corner's 129.5 uA further from ucml_bias_tail's 132 uA.

## Tail current and the mirror's fingers

Run: step "tail current of the old and new mirrors" of `run.sh`. Each tail's drain is held at the diode's voltage.

| Corner | Old tail, 4 x 1 um by 0.25 um (uA) | 2.4 copies of the old diode (uA) | New tail, 12 x 1 um by 0.5 um (uA) |
|---|---|---|---|
| typ | 113.6 | 120.0 | 120.0 |
| slow | 113.3 | 120.0 | 120.0 |
| fast | 115.0 | 120.0 | 120.0 |
| sf | 112.4 | 120.0 | 120.0 |
| fs | 114.7 | 120.0 | 120.0 |

The old fixture's 1.6667 um single-finger diode and the tail's 1 um fingers differ in width and in their diffusion ends, so the tail fell 5% short before any drain voltage came into it. With one finger geometry the ratio is exact, and what is left is the tail's own drain voltage: 113.7 uA at slow, where the tail sits lower than the diode, and 129.5 uA at fast.

## Speed on schematic devices

Runs: steps "the lane and five FO3 stages on schematic devices" and "net capacitance" of `run.sh`. Rates are in Gb/s, and the lane swing is the settled single-ended swing at Q.

| Point | Corner | FO3 delay (ps) | Five FO3 stages, eye rate | Lane swing (V) | Lane eye rate | Lane 1010 swing at 5 Gb/s (V) | Lane swing rate |
|---|---|---|---|---|---|---|---|
| old | typ | 62.6 | 3.58 | 0.257 | 5.68 | 0.180 | 2.80 |
| old | slow | 65.5 | 3.35 | 0.229 | 5.21 | 0.142 | below 2 |
| v34, ucml_buf | typ | 61.7 | 3.72 | 0.317 | 6.13 | 0.247 | 4.93 |
| v34, ucml_buf | slow | 64.3 | 3.50 | 0.306 | 5.58 | 0.213 | 4.14 |
| v34, ucml_buf2 | typ | - | - | 0.317 | 6.28 | 0.255 | 5.11 |
| v34, ucml_buf2 | slow | - | - | 0.306 | 5.73 | 0.220 | 4.30 |

The FO3 chain was run at drive 1 only. The old point's lane settles at 0.229 V at slow, so it misses 0.25 V even at DC. The new point lifts the lane's settled swing by a third and its 1010 swing at 5 Gb/s from 0.142 V to 0.213 V. The FO3 figures barely move, since they measure a one-level gate whose load grows with its own pair.

### Drive of ucml_buf

The same step ran the lane with ucml_buf, with ucml_buf2, and with the load of net F split between two ucml_buf (one for ucml_xor2, one for ucml_mux2's D1). Slower-edge delays of each stage, at slow:

| Lane | ucml_dly | buffer | ucml_xor2 | ucml_and2 | ucml_mux2 | Eye rate | 1010 swing at 5 Gb/s (V) |
|---|---|---|---|---|---|---|---|
| ucml_buf | 43.2 | 52.1 | 34.1 | 38.1 | 41.1 | 5.58 | 0.213 |
| ucml_buf2 | 56.3 | 34.6 | 34.0 | 37.9 | 41.1 | 5.73 | 0.220 |
| two ucml_buf | 56.3 | 40.0 | 34.0 | 37.8 | 40.7 | 5.70 | 0.219 |
| ucml_buf2, ucml_dly at twice the drive | 42.8 | 34.7 | 34.2 | 38.0 | 41.1 | 5.33 | 0.211 |
| ucml_buf2, ucml_dly on its slow path | 81.9 | 34.6 | 34.1 | 38.0 | 41.1 | 5.71 | 0.223 |
| 3 um pairs, ucml_buf | 37.9 | 46.0 | 30.7 | 34.1 | 36.5 | 5.93 | 0.201 |

Net F is the slowest net of the lane with ucml_buf, and ucml_buf2 takes 17.5 ps off it. Most of that comes back at ucml_dly, whose output now drives a pair twice as wide (the capacitance of net E grows from 21.7 fF to 27.2 fF, from the "net capacitance" step). Splitting the load gives the same result with two cells and a change to the lane netlist. A ucml_dly of twice the drive in turn loads the lane's input, and is worse. The net gain of ucml_buf2 is 7 mV of 1010 swing and 0.15 Gb/s of eye rate at slow. At typ it takes the 1010 swing at 5 Gb/s from 0.247 V to 0.255 V, over the row.

We therefore pick ucml_buf2 for the lane. It costs 120 uA (0.145 mW) and 54 um2 more than a ucml_buf, so it draws 240 uA (0.29 mW) in all. It is the only change that helps without a new lane netlist, and it keeps ucml_dly and the two-level gates at one drive. 3 um pairs give a faster eye (5.93 Gb/s) but a smaller 1010 swing, because their chains settle lower, and they leave no steering margin at slow.

## Why the lane misses 0.25 V at 5 Gb/s

A 1010 pattern at 5 Gb/s gives each bit 200 ps, and after five stages the lane keeps only about 72% of its settled swing. Every net of the lane carries about 20 fF a side at slow even at a fan-out of one (one pair's gates, two pairs' drains and the loads, 4 fF of wire), and the loads are vsw / Itail = 0.34 V / 113.7 uA = 3.0 kOhm there. Each stage thus has a time constant near 60 ps, so a bit lasts only about three of them, and what one stage loses of a short bit the next does not restore.

| Net (slow, v34) | D | E | F | G | H | Q |
|---|---|---|---|---|---|---|
| capacitance a side, ucml_buf (fF) | 20.8 | 21.7 | 26.8 | 19.6 | 19.8 | 20.0 |
| capacitance a side, ucml_buf2 (fF) | 20.9 | 27.2 | 35.8 | 19.4 | 19.8 | 20.0 |

These are read at 1 GHz from a differential AC current into each net at its operating point (`nodes.sp`).

Holding 0.25 V would need either a settled lane swing near 0.35 V, or time constants about a third shorter on every net. Neither is in reach of the locked limits:

- The swing is held at 0.34 V by the offset swing, which reaches 0.40 V at fast for 0.35 V. Loads that are more linear than a triode PMOS (a resistor, or a PMOS with a diode-connected one beside it) would allow more.
- More current per gate is barred by ucml_bias_tail (108 uA to 132 uA). Raising every gate's drive together does not shorten the time constants either, because every pair's gate capacitance grows with its current.
- A denser pair has less capacitance for the same current, but 40 uA/um is the limit of steering and tail headroom at slow, and its shorter delays come with a lower settled swing.

The best lane reached is therefore the chosen one: at slow it keeps 0.25 V of 1010 swing up to 4.3 Gb/s and a half-swing PRBS7 eye up to 5.7 Gb/s on schematic devices, and the stretch row's 10 Gb/s is about 4 Gb/s beyond it.

## The plan's figures at this point

The plan's sizing and budgets were written for 0.30 V on 2.5 kOhm. At the chosen point they read as follows, and the lane netlist changes in one place: net F is driven by ucml_buf2, not ucml_buf.

| Plan item | Plan | Chosen point |
|---|---|---|
| swing Vsw = Ibias R | 0.30 V, 120 uA, 2.5 kOhm | 0.34 V, 120 uA, 2.83 kOhm |
| buffer on net F | ucml_buf | ucml_buf2, 240 uA |
| lower pair of a two-level gate | not sized | 8 um switches (ucml_xor2 has 9 um, an odd finger count, see its datasheet) |
| headroom sum at slow, two-level gate | 0.90 V of 1.08 V | 0.94 V of 1.08 V (0.34 V of load drop) |
| VBP that ucml_bias must reach | 0.10 V at slow | 0.14 V at slow to 0.49 V at fast (R5-1) |

The review of this point (doc/design_review.rst, R5-1 to R5-6) found that load mismatch and rail offset between ucml_bias and a gate can each move the swing or the tail out of their rows, which the nominal figures above do not show. Those rows stay open in signoff/pending.

## The lane on the drawn cells

The one-lane slice, tiled and routed from the drawn ucml_dly, ucml_buf2 and ucml_xor2, is measured on its extracted netlist by its own testbench (`benches/slice_1.sp`), which `signoff` runs for slice_1_swing and slice_1_rate. Its output Q is net G of the study's lane, since ucml_and2 and ucml_mux2 are not in the slice yet. D is driven by a ucml_buf on an ideal 0.34 V source with 20 ps edges and 2 fF of wire a side, as in the study. Q and QN carry a ucml_buf's input, whose 4 um pair stands in for ucml_and2's A, and 2 fF of wire a side. ucml_dly is on its fast path (FAST = 1, SLOW = 0), POL = 0, EN = 1 and ISO = 0, and the bias is the ideal fixture of `benches/ucml_buf.sp`.

The 1010 swing is read as in the study, over bits 16 to 32. The eye is that of the CML table's chain, with the same PRBS7 generator, start state and eye measure, and the eye rate is where it falls to half of the settled differential swing, interpolated between the two rates around it in the list 2, 3, 4, 5 and 6 Gb/s.

Run: the bench as `signoff run signoff/ucslices.toml` ran it in the clean-clone CI run of main at commit ee8e7cf, on the balanced ucml_xor2 and ucml_dly (`signoff sim signoff/ucslices.toml slice_1 --corner typ` and `--corner slow` give the same).

| Figure | typ | slow | Row |
|---|---|---|---|
| settled swing of Q and QN (V) | 0.321 | 0.312 | |
| 1010 swing at 2 Gb/s (V) | 0.299 | 0.282 | |
| 1010 swing at 2.5 Gb/s (V) | 0.276 | 0.254 | |
| 1010 swing at 5 Gb/s (V) | 0.148 | 0.121 | slice_1_swing, 0.25 V to 0.40 V, missed |
| eye rate (Gb/s) | 4.11 | 3.76 | slice_1_rate, at least 10 (stretch), missed |

The slice holds 0.25 V up to 2.5 Gb/s at both corners. At 5 Gb/s it keeps less than half of its settled swing, far below the 0.220 V that the five schematic stages keep at slow.

### Against the study's drawn lane

The study's own lane deck was run again at slow with the extracted ucml_buf and ucml_buf2 among its stand-ins, as the "drawn" step of `run.sh` does. Run: `python tests/cases/speed/study.py --decks lane --drawn build/extracted --label drawn --corners slow --rates 2,3 v34_drive2`, then with `--rates 4,5`, `6,7` and `8`, read net by net with `python tests/cases/speed/nets.py build/speed/drawn/v34_drive2/slow`. The slice's testbench prints the same half-differential swing of its own nets (`swing_d_diff_v_5000` and the others) in the slow run above.

| At slow | D | E, after ucml_dly | F, after ucml_buf2 | G, slice_1's Q | Eye rate at G (Gb/s) | Settled at G (V) |
|---|---|---|---|---|---|---|
| 1010 swing at 5 Gb/s, slice_1 (V) | 0.250 | 0.155 | 0.156 | 0.121 | 3.76 | 0.312 |
| 1010 swing at 5 Gb/s, study (V) | 0.258 | 0.173 | 0.160 | 0.128 | 3.87 | 0.311 |

The swings here are half the differential peak to peak. At Q of the slice that is 0.121 V, as for the smaller single-ended side that the row takes.

Both settle to the same swing, and at G the slice is 5% lower in 1010 swing and 3% lower in eye rate. The gap starts on D, which ucml_dly's input loads, is widest after ucml_dly and opens again at ucml_xor2, the two cells that are drawn in the slice and stand-ins in the study. The two eye rates are also read on different bits, since the study's PRBS7 generator and lead are its own. The stand-ins carry ucml_buf's pin wiring (1.30 fF a data input, 5.33 fF an output), but the capacitors at the drawn cells' pins in `build/extracted` add up to about 8 fF on each input of ucml_dly and 14 fF on each of its outputs. ucml_xor2's inputs carry 2.9 fF (A) and 3.8 fF (AN) since its redraw, against 5.3 fF and 13.7 fF before. The slice's F has no ucml_mux2 D1 on it, which the study's has, so it loses less there.

The study's drawn lane keeps only 0.096 V at 5 Gb/s at its own Q, after ucml_and2 and ucml_mux2, against 0.220 V on schematic devices. The drawn cells' wiring, more than the slice's routing, thus takes the lane this far below the row.
