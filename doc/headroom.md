# Headroom of the MCML gates

Every MCML gate is a stack between VDD and VSS. From the top, a PMOS load drops the swing, a top pair steers the tail current into one load, a lower pair of switches picks the top pair in a two-level gate (ucml_xor2, and the half tails of ucml_dly), and the tail sets the current. The one-level gates (ucml_buf, ucml_buf2) have no switch. At the slow corner (ss, 1.08 V, 125 C) all of it must fit in 1.08 V, less what the supply rails drop on the way to the gate.

The budget of the plan, restated at the chosen point of `doc/speed.md` (0.34 V swing), is this:

| Device | Budget at slow | Judged as |
|---|---|---|
| PMOS load | Vsd = Vsw = 0.34 V, in triode | Vsd of the conducting load below its Vdsat |
| top pair | Vds >= Vdsat + 0.10 V | Vds - Vdsat of the conducting device at least 0.10 V |
| lower pair (switch) | Vds <= 0.10 V, in triode | Vds of the conducting switch at most 0.10 V and below its Vdsat |
| tail | Vds >= Vdsat + 0.05 V | Vds - Vdsat at least 0.05 V |
| supply drop, VDD and VSS rails | 0.05 V | worst drop of the lane's supply network, VDD and VSS together |

Vdsat is the model's own saturation voltage (the PSP op output vdss), which is our Vov. A load in triode has a negative Vds - Vdsat, as intended, since only a triode load holds the swing when the tail current moves (`doc/sizing.md`).

## How the figures are made

The operating point is that of the extracted netlists, with the ideal bias fixture of `benches/ucml_buf.sp` standing in for ucml_bias:

```
make build extract
python -m ucslices headroom --corner slow
python -m ucslices headroom --corner typ
```

The command fills `benches/headroom.sp` once per cell and corner. The deck holds one copy of the extracted cell for each input state, each on its own supply sources, and runs `.op` in one ngspice thread. A state is a setting of the CMOS controls (B of ucml_xor2, FAST and SLOW of ucml_dly) with A high, and again with A low, at static CML levels (VDD and VDD - 0.34 V). Magic extracts each finger as its own device, so the command matches every finger to its schematic device in `cells/CELL.cdl` by model, gate and drain and source nets, and reports a device by its worst finger. A device is steered while it carries at least a tenth of the largest current of its kind (loads, pairs, switches or tails) in that copy, and unsteered otherwise. The command writes `build/headroom/CORNER.csv` with every device of every state and fails when a steered device misses its budget.

A low mirrors A high exactly at both corners, with the two sides of each pair exchanged, so the tables give A high only.

## Slow and typical corners

The tables give Vds - Vdsat in volts, for the steered device plainly and for the unsteered one in parentheses. Every figure comes from the two commands above.

ucml_buf and ucml_buf2, A high:

| Device | Role | ucml_buf, slow | ucml_buf, typ | ucml_buf2, slow | ucml_buf2, typ |
|---|---|---|---|---|---|
| MP1 | load | (-0.423) | (-0.378) | (-0.423) | (-0.378) |
| MP2 | load | -0.098 | -0.047 | -0.098 | -0.047 |
| MN1 | pair | 0.150 | 0.164 | 0.150 | 0.164 |
| MN2 | pair | (0.570) | (0.597) | (0.570) | (0.597) |
| MN3 | tail | 0.121 | 0.291 | 0.121 | 0.291 |

ucml_buf2 is ucml_buf at twice the width and current, so its devices sit at the same voltages.

ucml_xor2, A high:

| Device | Role | B = 1, slow | B = 0, slow | B = 1, typ | B = 0, typ |
|---|---|---|---|---|---|
| MP1 | load | -0.112 | (-0.423) | -0.061 | (-0.378) |
| MP2 | load | (-0.423) | -0.112 | (-0.378) | -0.061 |
| MN1 | pair | 0.163 | (-0.088) | 0.177 | (-0.032) |
| MN2 | pair | (0.567) | (0.111) | (0.594) | (0.106) |
| MN3 | pair | (-0.088) | 0.163 | (-0.032) | 0.177 |
| MN4 | pair | (0.111) | (0.567) | (0.106) | (0.594) |
| MN5 | switch | -0.215 | (0.553) | -0.203 | (0.543) |
| MN6 | switch | (0.553) | -0.215 | (0.543) | -0.203 |
| MN7 | tail | 0.080 | 0.080 | 0.253 | 0.253 |

The top pair whose switch is off has its source pulled up to about one Vgs below the input, so its devices are off with a small or negative margin. That is expected and is not judged.

ucml_dly at slow, A high:

| Device | Role | FAST = 1, SLOW = 0 | FAST = 0, SLOW = 1 | FAST = 1, SLOW = 1 | FAST = 0, SLOW = 0 |
|---|---|---|---|---|---|
| MP1 | output load | (-0.424) | (-0.423) | (-0.425) | (-0.425) |
| MP2 | output load | -0.114 | -0.115 | -0.094 | -0.094 |
| MP3 | slow path load | (-0.423) | (-0.423) | (-0.423) | (-0.423) |
| MP4 | slow path load | -0.098 | -0.098 | -0.098 | -0.098 |
| MN1 | fast pair | 0.165 | (-0.147) | 0.116 | 0.116 |
| MN2 | fast pair | (0.567) | (0.166) | (0.507) | (0.507) |
| MN3 | slow path, first pair | 0.150 | 0.150 | 0.150 | 0.150 |
| MN4 | slow path, first pair | (0.570) | (0.570) | (0.570) | (0.570) |
| MN6 | slow path, second pair | (-0.147) | 0.168 | 0.117 | 0.117 |
| MN7 | slow path, second pair | (0.168) | (0.568) | (0.509) | (0.509) |
| MN8 | switch, half tail one | -0.212 | (0.303) | -0.169 | (-0.076) |
| MN9 | switch, half tail one | (0.300) | -0.213 | (-0.079) | -0.170 |
| MN11 | switch, half tail two | (0.300) | -0.213 | -0.170 | (-0.079) |
| MN12 | switch, half tail two | -0.212 | (0.303) | (-0.076) | -0.169 |
| MN5 | slow path tail | 0.121 | 0.121 | 0.121 | 0.121 |
| MN10 | half tail one | 0.076 | 0.075 | 0.116 | 0.115 |
| MN13 | half tail two | 0.076 | 0.075 | 0.115 | 0.116 |

ucml_dly at typ, A high:

| Device | Role | FAST = 1, SLOW = 0 | FAST = 0, SLOW = 1 | FAST = 1, SLOW = 1 | FAST = 0, SLOW = 0 |
|---|---|---|---|---|---|
| MP1 | output load | (-0.378) | (-0.378) | (-0.379) | (-0.379) |
| MP2 | output load | -0.063 | -0.063 | -0.046 | -0.046 |
| MP3 | slow path load | (-0.378) | (-0.378) | (-0.378) | (-0.378) |
| MP4 | slow path load | -0.047 | -0.047 | -0.047 | -0.047 |
| MN1 | fast pair | 0.179 | (-0.124) | 0.138 | 0.138 |
| MN2 | fast pair | (0.594) | (0.196) | (0.537) | (0.537) |
| MN3 | slow path, first pair | 0.164 | 0.164 | 0.164 | 0.164 |
| MN4 | slow path, first pair | (0.597) | (0.597) | (0.597) | (0.597) |
| MN6 | slow path, second pair | (-0.124) | 0.180 | 0.139 | 0.139 |
| MN7 | slow path, second pair | (0.197) | (0.595) | (0.538) | (0.538) |
| MN8 | switch, half tail one | -0.201 | (0.320) | -0.158 | (-0.058) |
| MN9 | switch, half tail one | (0.319) | -0.202 | (-0.059) | -0.158 |
| MN11 | switch, half tail two | (0.319) | -0.202 | -0.158 | (-0.059) |
| MN12 | switch, half tail two | -0.201 | (0.320) | (-0.058) | -0.158 |
| MN5 | slow path tail | 0.291 | 0.291 | 0.291 | 0.291 |
| MN10 | half tail one | 0.248 | 0.248 | 0.286 | 0.285 |
| MN13 | half tail two | 0.248 | 0.248 | 0.285 | 0.286 |

The slow path's first stage runs on its own tail in every setting. Where both half tails feed one path (FAST = 1 with SLOW = 0, or the reverse), the other path's pair carries nothing and both its devices are unsteered. In the two mid settings each path gets half the tail, so its pair runs at a lower overdrive and keeps less margin than with the whole tail.

Against the budget, the worst steered device of each kind is:

| Kind | Budget | Slow | Typ | Where |
|---|---|---|---|---|
| load Vsd | 0.34 V, triode | 0.337 V, triode | 0.338 V, triode | ucml_dly MP2, FAST = SLOW |
| top pair Vds - Vdsat | >= 0.10 V | 0.116 V | 0.138 V | ucml_dly MN1, FAST = SLOW |
| switch Vds | <= 0.10 V, triode | 0.070 V | 0.065 V | ucml_dly MN8, FAST = SLOW = 1 |
| tail Vds - Vdsat | >= 0.05 V | 0.075 V | 0.248 V | ucml_dly MN10, FAST = 0, SLOW = 1 |

Every steered device meets its budget at both corners. The least room is the half tail of ucml_dly at slow, 25 mV above its budget, and ucml_xor2's tail has 30 mV (0.080 V). In the two-level stack of ucml_xor2 at slow the load drops 0.319 V, the pair 0.398 V, the switch 0.044 V and the tail 0.319 V, which add up to the 1.08 V supply.

As a check on the model's Vdsat, the square law gives the tail's overdrive as Vgs - Vth from the model's own threshold. For ucml_buf's MN3 at slow that is 0.490 V - 0.273 V = 0.218 V, against a model Vdsat of 0.239 V (ratio 1.10), and at typ 0.463 V - 0.291 V = 0.172 V against 0.187 V (1.09). The tail is 0.5 um long, so the square law holds within about 10%. The command makes the same comparison for every tail of every run, and stops when the ratio leaves 0.7 to 1.4.

## Supply rails

The lane's cells carry their own supply: a 0.44 um Metal1 rail and a 0.64 um Metal3 strap along each edge, joined by single-cut Via1 and Via2 stacks inside the cell. Abutted cells continue both. The rail drop and the current density of that network come from our own check:

```
python -m ucslices density BLOCK.def --currents build/headroom/currents_slow.csv --lef lef/CELL.lef ...
```

It reads the block's special nets and pins from its DEF, each cell's supply pin shapes from its LEF and the stacks between a pin's Metal1 and Metal3 shapes from the cell's GDS (build/gds), and solves VDD and VSS as resistor networks fed at the block's supply pins. Each MCML cell draws the current that `python -m ucslices headroom` measured (the largest of its states), spread over its Metal1 pin at one point a site. Static CMOS cells draw only leakage, nA against the lane's mA, and `tests/cases/density/cmos_currents.csv` lists them at 0 uA, so a block with row cells takes it as a second `--currents`. The routed echo block (`make block`), whose cells are all static CMOS, reads cleanly that way and carries no DC current. Every wire segment between two nodes is held to the kit's DC limit for its layer and width, and every via to its limit per cut. The command exits non-zero when any segment is over, and writes every segment to `build/density/DESIGN.csv`.

| Item | Value | Source |
|---|---|---|
| sheet resistance | Metal1 0.135, Metal2 to Metal5 0.103 ohm/sq | the kit's technology LEF (sg13g2_tech), equal to the maximum of the SG13G2 Process Specification, section 2.13 |
| temperature | Metal1 +3400 ppm/K, Metal2 to Metal5 +3500 ppm/K from 27 C | SG13G2 Process Specification, section 2.13 |
| via resistance | 20 ohm a cut, Via1 to Via4 | technology LEF, the maximum of the Process Specification, section 2.14 |
| DC limit | Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut | technology LEF, equal to the Process Specification, section 2.15, for 11 years at 105 C |

The kit states its limits at 105 C and gives no derating to the slow corner's 125 C, so the check holds the lane to the 105 C figures. The specification also allows a fixed 0.36 mA on Metal1 narrower than 0.36 um (0.6 mA on Metal2 to Metal5 narrower than 0.3 um). We judge every width by mA/um, which is stricter there. The drop uses the sheet resistance at the corner's temperature (`--temp`, 125 C at slow), and the density uses the fast corner's currents, which are the largest (`python -m ucslices headroom --corner fast`, with `--temp -40`).

The one-lane slice is not routed yet, so the figures below are from fixtures in `tests/cases/density/` built of the drawn cells. `lane.def` abuts ucml_dly, ucml_buf2 and three ucml_xor2 in lane order (158.9 um), the last two standing in for ucml_and2 and ucml_mux2, and feeds both rails at the left end only, where ucml_tap will sit. `two_lanes.def` flips a second lane onto the first so that they share the VDD rail and strap, as a four-lane block would, and `two_lanes_both_ends.def` feeds every rail of that pair at both ends. None of them has ucml_bias.

| Fixture | Corner | Lane current (mA) | VDD drop (mV) | VSS drop (mV) | Largest ratio | Largest Metal1 ratio |
|---|---|---|---|---|---|---|
| lane | slow | 0.732 | 9.9 | 9.1 | 0.572 | 0.405 |
| lane | fast | 0.836 | 7.1 | 6.3 | 0.653 | 0.490 |
| two_lanes | slow | 1.465 on VDD | 19.7 | 9.1 | 1.144, over | 0.810 |
| two_lanes | fast | 1.672 on VDD | 14.2 | 6.3 | 1.306, over | 0.980 |
| two_lanes_both_ends | slow | 1.465 on VDD | 7.8 | 2.9 | 0.631 | 0.409 |
| two_lanes_both_ends | fast | 1.672 on VDD | 6.6 | 2.2 | 0.737 | 0.530 |

Run: `python -m ucslices density tests/cases/density/FIXTURE.def --currents build/headroom/currents_CORNER.csv --lef lef/ucml_dly.lef --lef lef/ucml_buf2.lef --lef lef/ucml_xor2.lef --temp T` with T = 125 at slow and -40 at fast. The largest ratio is always the Metal3 strap next to the feed, which carries the whole net's current. The Metal1 rail carries up to 0.18 mA of one lane at slow (0.22 mA at fast), a third to a half of its own limit, because a 40 ohm stack is not small against the few ohms of strap between two stacks.

A shared strap fed at one end only carries 1.67 mA at fast against its 1.28 mA, and its Metal1 rail comes within 2% of its limit. So the four-lane block needs a feed at more than one end of each shared rail, as the plan's vertical block straps give. Feeding both ends brings the largest ratio to 0.737.

As a hand check of the one-lane VDD drop at slow, a strap of 0.64 um of Metal3 at 125 C (0.216 ohm/um) with 0.732 mA drawn evenly over 158.9 um and fed at one end drops r I L / 2 = 12.6 mV, and with the Metal1 rail fully in parallel (0.141 ohm/um) 8.2 mV. The solver's 9.9 mV lies between the two, nearer the parallel case, as stacks every few um would give.

### What the drop takes from the stack

The plan gives the two rails 0.05 V together. The one-lane fixture uses 19 mV of it at slow (9.9 mV on VDD and 9.1 mV on VSS), and the shared VDD of two lanes fed at one end 29 mV. The drop comes off the tail, since the tail's drain follows the input's high level, set by the driver's VDD, and its source sits on the gate's own VSS. ucml_dly's half tail at slow (0.075 V) would keep 0.056 V with one lane's drop, and ucml_xor2's tail (0.080 V) 0.061 V.

The bias is the tighter limit. VBN and VBP are referred to ucml_bias's own rails, and the design review (R5-3) found that a gate whose VSS sits 4 mV above the bias cell's, or whose VDD sits 5 mV below it, leaves the tail or swing rows. The rail offset between ucml_bias and any gate must therefore stay under 4 mV on VSS and 5 mV on VDD. The one-lane fixture fed at one end gives about twice that at its far end, so with ucml_bias at the feed a lane needs more feeds than one, or its bias sent as currents to each gate.

### The routed one-lane slice

`make density` runs the same check on the routed one-lane slice (build/block/slice_1.def from `python -m ucslices slice --lanes 1`), whose supply grid feeds the lane's rails and straps from five pairs of vertical Metal4 straps, one every 20.25 um, rather than from one end:

| Corner | Lane current (mA) | VDD drop (mV) | VSS drop (mV) | Largest ratio |
|---|---|---|---|---|
| slow (125 C) | 0.509 | 1.7 | 1.6 | 0.256 |
| fast (-40 C) | 0.581 | 1.7 | 1.7 | 0.378 |

The largest ratio is on the VDD Metal1 rail at the lane's right end, by ucml_xor2 (0.166 mA at fast on 0.44 um, against 0.44 mA). The figures are those of `make density` in the clean-clone CI run of main at ee8e7cf. The slice has ucml_dly, ucml_buf2 and ucml_xor2 only, so it draws less than the fixture lane above, and its feeds every 20 um keep the drop under the 4 mV and 5 mV of R5-3. `make check` runs `make density`, which fails when any segment is over its limit.
