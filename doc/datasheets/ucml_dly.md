# ucml_dly

ucml_dly is the MCML delay cell at the head of each lane. It follows the interpolation delay cell of the thesis "Suppressing Delta-I Noise in MCML Circuits in Mixed Signal Environment" (chapter 5). A fast path of one differential pair and a slow path of two pairs in series drive the same pair of PMOS loads, and the cell's 120 uA tail is split into two half tails of 60 uA that lower pairs steer into one path or the other. FAST steers half one into the fast path (FAST = 1) or the slow path (FAST = 0), and SLOW steers half two into the slow path (SLOW = 1) or the fast path (SLOW = 0). The loads therefore always carry the whole tail, so one VBP from the replica loop serves every setting and the swing stays put. Z follows A and ZN follows AN in every setting. The cell is a LEF block with its wells tied inside, and its data pins sit on the same tracks as ucml_buf's, so the two abut.

| FAST | SLOW | Fast path | Slow path | Delay |
|---|---|---|---|---|
| 1 | 0 | 120 uA | 0 | least |
| 0 | 1 | 0 | 120 uA | greatest |
| 1 | 1 | 60 uA | 60 uA | between |
| 0 | 0 | 60 uA | 60 uA | between, the same as 1 1 |

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| A | input | CML top | data input, Metal2 on the left edge |
| AN | input | CML top | complement of A |
| FAST, FASTN | input | 1.2 V CMOS | half one to the fast path while FAST is high, Metal2 pins inside the block |
| SLOW, SLOWN | input | 1.2 V CMOS | half two to the slow path while SLOW is high |
| Z | output | CML top | Z = A, Metal2 on the right edge |
| ZN | output | CML top | ZN = !A |
| VBN | input | bias | tail bias, Metal3 track |
| VBP | input | bias | load bias from the replica loop, Metal3 track |
| VDD | supply | 1.2 V | supply |
| VSS | supply | 0 V | ground and substrate |

FAST and FASTN, and SLOW and SLOWN, must be driven to opposite levels, as ls_dn's true and complement outputs do. With FAST = FASTN = 1 the half tail splits between both paths and Z still follows A. With FAST = FASTN = 0 (or SLOW = SLOWN = 0) that half tail has no path and the swing falls far below 0.25 V, and with both pairs at 0 both outputs sit at VDD.

## Devices

| Device | Type | W (um) | Fingers | L (um) | Role |
|---|---|---|---|---|---|
| MP1, MP2 | sg13_lv_pmos | 2 | 4 | 0.13 | output loads on VBP |
| MN1, MN2 | sg13_lv_nmos | 4 | 4 | 0.13 | fast pair |
| MN3, MN4 | sg13_lv_nmos | 2 | 2 | 0.13 | slow path, first stage pair |
| MN5 | sg13_lv_nmos | 6 | 6 | 0.5 | first stage tail, 60 uA |
| MP3, MP4 | sg13_lv_pmos | 1 | 2 | 0.13 | first stage loads on VBP |
| MN6, MN7 | sg13_lv_nmos | 4 | 4 | 0.13 | slow path, second stage pair |
| MN8, MN9 | sg13_lv_nmos | 4 | 4 | 0.13 | lower pair of half one, on FAST and FASTN |
| MN10 | sg13_lv_nmos | 6 | 6 | 0.5 | half tail one, 60 uA |
| MN11, MN12 | sg13_lv_nmos | 4 | 4 | 0.13 | lower pair of half two, on SLOW and SLOWN |
| MN13 | sg13_lv_nmos | 6 | 6 | 0.5 | half tail two, 60 uA |

Every finger has ucml_buf's geometry (1 um by 0.13 um in the pairs, 1 um by 0.5 um in the tails, 0.5 um by 0.13 um in the loads), and the two half tails together equal ucml_buf's tail, so one VBN and one VBP serve both cells. The first stage of the slow path runs at half the current with half the load fingers, which gives it the same swing, and it draws 60 uA in every setting. The lower pairs have four fingers because two left the half tails 0.28 V of drain voltage against a saturation voltage of 0.24 V at slow, short of the 0.05 V margin of the headroom budget, in a DC operating point of the schematic at slow on the same fixture. Four fingers give 0.31 V. `doc/speed.md` asks for 8 um switches under a two-level gate's 120 uA tail. Each lower pair here carries one half tail at most, so 4 um is the same current per um.

## Performance

The figures are from the extracted netlist (build/extracted/ucml_dly.spice, capacitance only) on the ideal replica fixture of the design point (50 uA into a diode of five tail fingers, the replica held at 0.34 V, as in `doc/speed.md`), with a full 0.34 V input step with 20 ps edges. Each output carries one ucml_buf gate and 2 fF of wire, from the ucml_buf that is drawn now (its 4 um pair is that of the design point). A delay runs from the zero crossing of the differential input to that of the differential output and is the larger of the two edges. A swing is the smaller of Z and ZN. Run A is `signoff sim signoff/ucslices.toml ucml_dly --corner typ` (and `--corner slow`), which runs benches/ucml_dly.sp, and run B is the same with `--schematic`.

| Figure | FAST, SLOW | typ | slow | Unit | Run |
|---|---|---|---|---|---|
| swing | 1, 0 | 0.321 | 0.316 | V | A |
| swing | 0, 1 | 0.320 | 0.313 | V | A |
| swing | 1, 1 | 0.338 | 0.336 | V | A |
| swing | 0, 0 | 0.338 | 0.336 | V | A |
| delay | 1, 0 | 64.7 | 68.6 | ps | A |
| delay | 0, 1 | 118.7 | 127.1 | ps | A |
| delay | 1, 1 | 95.5 | 101.3 | ps | A |
| delay | 0, 0 | 95.5 | 101.3 | ps | A |
| step, slow setting less fast setting, smaller of the two edges | | 51.1 | 55.6 | ps | A |
| supply current | 1, 0 | 178.3 | 167.5 | uA | A |
| delay | 1, 0 | 29.2 | 31.2 | ps | B |
| delay | 0, 1 | 66.7 | 70.5 | ps | B |
| delay | 1, 1 | 49.4 | 52.0 | ps | B |
| step | | 37.5 | 39.3 | ps | B |

typ is mos_tt at 1.20 V and 25 C. slow is mos_ss at 1.08 V and 125 C. The spec rows ucml_dly_swing_fast, _slow and _mid (0.25 V to 0.40 V) and ucml_dly_step (at least 10 ps) judge the same figures in `signoff run signoff/ucslices.toml`.

The swing with one path carrying the whole tail is about 0.02 V below that of the split settings. The pair that takes the whole tail sits at a lower source voltage, and the drop across the lower pair then leaves the tail less drain voltage than the replica's, so it draws a little less.

The extracted delays are about twice the schematic ones, because the wiring puts about 14 fF on each of Z and ZN. The outputs cross the two half tails on Metal3 to reach the right edge, and the second stage's drains reach the loads over the fast pair. The lane of `doc/speed.md` took ucml_dly as a schematic stand-in with ucml_buf's pin wiring, so its net E is slower in the drawn cell than that study assumed. In the fast setting Z rises and falls within 0.1 ps of each other. In the other settings Z rises about 3 ps later than it falls, where M carries 6.3 fF of wire against 1.9 fF on MN.

The layout before the pairs were balanced (the generator of commit 80cbd42) gave, in Run A on the same bench and loads, delays of 64.9 ps, 119.2 ps and 95.8 ps (typ) for the settings 1 0, 0 1 and 1 1, a step of 48.9 ps (typ) and 53.3 ps (slow), and 180.5 uA (typ) of supply current. Its edges differed by 3 ps in the fast path and up to 9 ps in the slow path, with the fall always the faster, as in ucml_buf before its pairs were balanced. The worse edges are now within 0.6 ps of theirs, and the step, which takes the smaller edge, grew by 2.2 ps (typ).

## Layout couplings

A net that runs beside the VBN or VBP track couples into it, and a differential pair whose two nets couple unequally kicks the bias at every edge ("Design review", Findings while building, B-1). A and AN, and Z and ZN, therefore cross the cell as twisted pairs on the data tracks, with the true track beside VBN and the complement track beside VBP. At a twist one net jogs between the tracks on Metal3, the other steps across on a Metal2 rung under the jog, and the net on the middle track between them (M for the inputs, CS for the outputs) hops under the jog on Metal2. The inputs rise to their tracks together at AN's first stage contact, twist once at 8.5 um, and leave them together at A's fast pair contact, from where AN reaches its own contact on Metal2. The outputs rise together at Z's outer drain, ZN from its Metal2 line over the fast pair, and twist at 24.7 um and 37.0 um on their way to the right edge.

The couplings below are from `python -m ucslices balance ucml_dly` after `signoff extract signoff/ucslices.toml ucml_dly`. The imbalance is the true net's coupling to the line less the complement's, and the kick is that charge for a 0.34 V edge on the three tails' gate capacitance, which the check takes as 0.52 of Cox W L from the model's Cgg (72.2 fF). The check fails past 2 mV. The previous layout's figures come from the same commands on the generator of commit 80cbd42.

| Pair | Line | Imbalance (fF) | Kick (mV) | Previous layout (mV) |
|---|---|---|---|---|
| A/AN | VBN | -0.172 | 0.81 | 16.49 |
| A/AN | VBP | -0.107 | 0.50 | 15.59 |
| Z/ZN | VBN | -0.185 | 0.87 | 23.67 |
| Z/ZN | VBP | +0.107 | 0.50 | 25.47 |

A single twist leaves the net that takes the rung about 1 um shorter on Metal3, which is most of what remains on the inputs. The wiring capacitance of each data pin, the sum of the extracted netlist's capacitors on the net, is below. Each net now couples about 1.5 fF (inputs) or 2.5 fF (outputs) to each bias line instead of 3.4 fF to 5.6 fF to one of them.

| Net | Now (fF) | Previous layout (fF) |
|---|---|---|
| A | 8.01 | 8.10 |
| AN | 8.14 | 8.71 |
| Z | 14.28 | 13.76 |
| ZN | 13.84 | 13.87 |

CF, the fast pair's common source, still runs beside VBP on the Metal3 track above it for 12 um and couples 2.7 fF to it. It is no differential pair, so the balance check does not read it, but it moves at every edge of the fast pair.

## CML table

The CML table (see the CML table document) runs ucml_dly in a chain of copies of itself, each output loaded by three ucml_buf gates and 2 fF of wire, on the same fixture, in the settings 1 0, 0 1 and 1 1; 0 0 takes the row of 1 1 (see the CML table document). The figures are from `python -m ucslices char --corner typ ucml_dly` and `--corner slow`. A delay here is from A - AN to Z - ZN, for each edge of Z - ZN.

| Figure | FAST, SLOW | typ | slow | Unit |
|---|---|---|---|---|
| swing, smaller of Z and ZN | 1, 0 | 0.318 | 0.309 | V |
|  | 0, 1 | 0.320 | 0.311 | V |
|  | 1, 1 and 0, 0 | 0.338 | 0.336 | V |
| supply current | 1, 0 | 178.2 | 167.4 | uA |
|  | 0, 1 | 178.2 | 167.4 | uA |
|  | 1, 1 and 0, 0 | 180.1 | 169.6 | uA |
| own output capacitance a side | 1, 0 | 31.4 | 30.0 | fF |
|  | 0, 1 | 30.5 | 29.9 | fF |
|  | 1, 1 and 0, 0 | 31.4 | 31.0 | fF |
| delay, Z - ZN rising, falling | 1, 0 | 110.0, 109.5 | 118.1, 117.8 | ps |
|  | 0, 1 | 162.6, 166.1 | 175.8, 179.3 | ps |
|  | 1, 1 and 0, 0 | 127.4, 128.8 | 137.5, 139.1 | ps |
| Z rise, Z fall, 20% to 80% | 1, 0 | 185.0, 324.1 | 207.1, 327.9 | ps |
|  | 0, 1 | 171.6, 339.8 | 198.7, 354.8 | ps |
|  | 1, 1 and 0, 0 | 170.1, 300.8 | 192.6, 312.1 | ps |
| ZN rise, ZN fall, 20% to 80% | 1, 0 | 183.4, 358.8 | 205.9, 357.9 | ps |
|  | 0, 1 | 173.5, 329.1 | 201.5, 339.4 | ps |
|  | 1, 1 and 0, 0 | 172.9, 306.0 | 196.1, 314.1 | ps |
| 1010 rate kept at 90% of the swing, one stage | 1, 0 | 1.51 | 1.49 | Gb/s |
|  | 0, 1 | 1.62 | 1.53 | Gb/s |
|  | 1, 1 and 0, 0 | 1.58 | 1.53 | Gb/s |
| settled swing of the fifth stage of a chain | 1, 0 | 0.317 | 0.305 | V |
|  | 0, 1 | 0.320 | 0.310 | V |
|  | 1, 1 and 0, 0 | 0.338 | 0.336 | V |
| share of the output pairs' current steered in the chain | 1, 0 | 99.0 | 97.2 | % |
|  | 0, 1 | 99.4 | 98.1 | % |
|  | 1, 1 and 0, 0 | 99.8 | 99.5 | % |
| PRBS7 eye opening of the chain at 1 Gb/s | 1, 0 | 0.541 | 0.497 | V |
|  | 0, 1 | 0.578 | 0.543 | V |
|  | 1, 1 and 0, 0 | 0.618 | 0.607 | V |
| PRBS7 rate with half the eye open | 1, 0 | 1.75 | 1.60 | Gb/s |
|  | 0, 1 | 1.82 | 1.64 | Gb/s |
|  | 1, 1 and 0, 0 | 1.88 | 1.76 | Gb/s |

The settings 1, 1 and 0, 0 gave the same figures within 0.1 ps and 0.1 mV when the table ran both, on the layout before the pairs were balanced. The supply current counts both half tails and the first stage of the slow path, and the steered share counts only the current of the pairs on Z and ZN.

The lane load (25.7 fF at typ) is three times the load of Run A, and the outputs carry about 31 fF of their own, so these delays are nearly twice Run A's. The step from the fast to the slow setting, the smaller of the two edges, is 52.6 ps (typ) and 57.7 ps (slow), against 51.1 ps and 55.6 ps that Run A gives, since the first stage's delay does not depend on the output's load. The fast setting, scaled to ucml_buf's output capacitance, is within 4% of ucml_buf's delay in the same table.

The fast setting misses 90% of its swing at 1.5 Gb/s by 0.5 mV (typ), so its stage rate falls to the 1.0 Gb/s step of the list. Its PRBS7 rate is also the lowest of the four settings, because the fast pair takes the slow edges of the ucml_dly that drives it straight from A, while the lightly loaded first stage of the slow path sharpens them.

The Verilog model (cells/ucml_dly.v, from `python -m ucslices verilog`) gives Z = A and ZN = !A, with each setting's delays on a path under its condition on FAST and SLOW. Z and ZN are x while FAST and FASTN, or SLOW and SLOWN, are both 0. With both at 1 the model follows A, as the cell does. The model has no delays from FAST and SLOW.

## Area

| Cell | Size (um) | Area (um2) | Measured as |
|---|---|---|---|
| ucml_dly | 42.24 x 3.78 | 159.67 | boundary, 88 sites of 0.48 um and 9 tracks (lef/ucml_dly.lef) |
| ucml_dly | | 191.81 | drawn extent, ucml_dly.area_um2 from `signoff run signoff/ucslices.toml` |

The tails take 18 fingers at 0.88 um each, the pairs, lower pairs and first stage 36 fingers at 0.51 um, and every string has its gate contacts at its ends or between its drains.
