# Second review: study runs

The five cases of the second review were run on small study decks in `tests/cases/review2/`, one deck per case. `tests/cases/review2/run.sh` runs them all with the kit's `.spiceinit` in `build/review2/` and prints every figure as "name = value". It takes about two minutes and is not part of CI. Every figure below comes from the deck named with it.

The ls_up decks (cases 1, 3, 4 and 5) use a schematic cell drawn as the plan describes it, not the cell that will be built. Two sg13_hv_nmos pull-downs take A. The first pulls XB down with its gate on A, and the second pulls X down with its gate on VDD and its source on A. A cross-coupled sg13_hv_pmos pair restores VDDH, a long sg13_hv_nmos with its gate at VDDH pulls X to VSS, and a matching long sg13_hv_pmos with its gate at VSS pulls XB up. Most decks also run the same cell with the two default devices switched off (gates at VSS and VDDH), which is how case 1 leaves them while VDD is present.

| Device | Type | W | L |
|---|---|---|---|
| pull-downs | sg13_hv_nmos | 2 um | 0.45 um |
| latch | sg13_hv_pmos | 0.5 um | 0.40 um |
| default pull-down | sg13_hv_nmos | 0.3 um | 10 um |
| default pull-up | sg13_hv_pmos | 0.3 um | 10 um |

These are plain starting values. Where a result depends on them, the decks also report the smallest pull-down width that still switches X within 300 ns (the critical width), searched in 0.1 um steps from the kit's 0.3 um minimum, so the margin can be read without the stated sizes.

## Case 1: static current of the default devices

case1_static.sp holds A at 1 and then at 0 and averages the VDDH current once the latch has settled. With A = 1, X is high and the default pull-down conducts straight through the on latch PMOS, while the default pull-up on XB fights the on input pull-down.

| Corner | A = 1 | default pull-down | default pull-up | A = 0 | defaults off, larger state |
|---|---|---|---|---|---|
| typ | 13.4 uA | 10.3 uA | 3.0 uA | 0.4 pA | 0.4 pA |
| slow | 7.2 uA | 5.5 uA | 1.7 uA | 30 pA | 30 pA |
| fast | 23.1 uA | 18.2 uA | 4.9 uA | 0.9 pA | 1.4 pA |

ls_up_static is the A = 1 figure, so the plan's cell draws 134 times the specification's 100 nA at typ. The default devices cannot simply be made weaker, because W = 0.3 um and L = 10 um are already the edge of the range the kit's hv models cover. Staying under 100 nA in total would take stacks of tens to hundreds of such devices in series. With the default devices off, the static current is leakage of a few tens of pA at most.

The case held. The rule for ls_up is that its default devices are off while VDD is present and on once it is gone. The circuit that senses VDD counts against ls_up_static too.

## Case 2: swing with a 5% tail offset

case2_swing.sp biases each gate from an ideal amplifier that makes a replica half circuit drop 0.30 V at 120 uA, and sets beside it a gate whose tail is 5% wider on the same VBN. The swing is read as in `benches/ucml_buf.sp`, with a 0.30 V CML input, as the high minus the low level of one output. The plan's loads are 4.1 um wide (L = 0.13 um, 4 fingers), which is 2.50 kOhm at ss, 125 C with VBP held at 0.30 V, and their amplifier cannot take VBP below 0.30 V. The project's loads are those of ucml_buf (2 um), with no floor on VBP.

| Corner | VBP, plan | swing with offset, plan | VBP, ucml_buf | swing with offset, ucml_buf | ucml_buf with VBP floored at 0.30 V |
|---|---|---|---|---|---|
| slow (ss, 1.08 V, 125 C) | 0.300 V | 0.313 V | 0.105 V | 0.307 V | 0.700 V |
| typ (tt, 1.20 V, 25 C) | 0.461 V | 0.334 V | 0.300 V | 0.325 V | 0.325 V |
| fast (ff, 1.32 V, -40 C) | 0.636 V | 0.344 V | 0.500 V | 0.336 V | 0.336 V |

At typ and fast the plan's load does sit in saturation (Vsd 0.337 V against Vdsat 0.289 V at typ), but a 0.13 um PMOS has so much channel-length modulation that 5% more current adds at most about 0.05 V. The plan's sizing stays under the specification's 0.40 V at every corner, so the case did not hold.

The same deck shows a related failure. ucml_buf's loads need VBP at 0.105 V at the slow corner, and behind an amplifier that stops at 0.30 V the same gate swings 0.70 V. The rule for ucml_bias is that its VBP amplifier reaches 0.10 V at ss, 125 C, so an NMOS-input OTA whose output stops near 0.3 V cannot bias ucml_buf as drawn.

## Case 3: A driven by a real inverter

case3_driver.sp starts with X high, lets A fall at ss with VDD 1.08 V and VDDH 3.6 V and a 10 fF load on X, and compares an ideal A with A driven by an sg13_lv inverter whose pull-down is 3.2 kOhm at 125 C (2.7 kOhm at -40 C). The second pull-down sinks the latch PMOS current through that inverter, so A rises by 0.10 V at 125 C and 0.11 V at -40 C while X falls. The switch time runs from A at half VDD to X at half VDDH, as in ls_up_contention.

| Cell, pull-down width | Temp | ideal A | driven A |
|---|---|---|---|
| plan, 2 um | 125 C | 1.40 ns | 2.40 ns |
| plan, 3 um | 125 C | 1.04 ns | 2.31 ns |
| plan, 4 um | 125 C | 0.87 ns | 2.37 ns |
| plan, 2 um | -40 C | 0.90 ns | 1.56 ns |
| defaults off, 2 um | 125 C | 3.85 ns | 82 ns |
| defaults off, 2 um | -40 C | 4.82 ns | X stays at 3.21 V |

At 2 um the plan's cell does not rise at all at ss (case 4 needs 2.2 um), so the 3 um and 4 um rows are the ones a working cell would see. With the plan's cell, the ideal source meets the specification's 2 ns at 125 C and the real driver misses it, and wider pull-downs do not help, because the driver sets the current. Once the default devices are off, the driver raises the critical width from 1.0 um to 1.5 um at 125 C. At -40 C no width up to 4 um switches X, and with 2 um pull-downs the driver's pull-down must be 1.2 um wide, 0.84 kOhm, before X falls.

The case held. The rule for ls_up is that ls_up_contention drives A from ls_dn's own output inverter rather than an ideal source, on the falling edge as well as the rising one. The rule for ls_dn is that its EN output pull-down is sized together with ls_up's complement pull-down, and the datasheet of ls_up states the largest driver resistance it accepts.

## Case 4: the contention bench at -40 C

case4_cold.sp runs both edges from an ideal A at VDD 1.08 V and VDDH 3.6 V, at 125 C and -40 C, for mos_ss and mos_sf of cornerMOShv.lib. The kit's comment on mos_sf reads "Slow n, Fast p", which is the corner where the input devices are weakest against the latch. The threshold is read from a pull-down with VDD on its gate and half of VDDH on its drain.

| Corner | Temp | pull-down Vth | overdrive | critical width, plan, rising | critical width, defaults off, rising / falling | switch at 2 um, defaults off, rising / falling |
|---|---|---|---|---|---|---|
| ss | 125 C | 0.617 V | 0.463 V | 2.2 um | 1.1 / 1.0 um | 3.6 / 3.8 ns |
| ss | -40 C | 0.703 V | 0.377 V | 2.3 um | 1.5 / 1.6 um | 3.5 / 4.8 ns |
| sf | 125 C | 0.582 V | 0.498 V | 2.3 um | 1.0 / 0.9 um | 4.1 / 4.5 ns |
| sf | -40 C | 0.668 V | 0.412 V | 2.5 um | 1.5 / 1.7 um | 5.7 / 13.6 ns |

The threshold rises by 0.086 V from 125 C to -40 C, not the 0.15 V of the case, and the pull-down's own current at mid-swing even grows in the cold (47 uA to 69 uA at ss). The latch PMOS gains as much (86 uA to 115 uA), and once the default devices are off the critical width still rises by 36% to 89%. The plan's falling edge switches at the 0.3 um minimum at every point, because its always-on default devices finish that edge.

The case held. The rule for ls_up is that ls_up_contention runs at -40 C as well as 125 C, for mos_ss and mos_sf. The sf point at -40 C is the worst one seen here.

## Case 5: VDD lost while X is high

case5_vdd_loss.sp runs two benches at typ. The first is the plan's ENECHO bench, with VDD and A at 0 and VDDH ramped from 0 to 3.3 V in 10 us. A 10 fF capacitor from VDDH to X or to XB makes the latch come up in that state when nothing else decides it. The second starts with both supplies up and A = 1, ramps VDD and A to 0 in 100 ns, and reads X 1 us later. ISO plays no part inside ls_up, so it is released in both.

| Cell | ramp, started high | ramp, started low | X before VDD loss | X 1 us after VDD loss |
|---|---|---|---|---|
| plan | 0.00 V | 0.00 V | 3.22 V | 0.00 V |
| no default pull-up | 0.00 V | 0.00 V | 3.22 V | 3.22 V |
| no default devices | 3.30 V | 1.37 V | 3.30 V | 3.30 V |

The bare cell shows that the capacitor does set the starting state (its low side has nothing holding it, so it floats to 1.37 V). A cell without the default pull-up passes the plan's bench from both states, since the default pull-down decides the latch while VDDH is still low, and it then holds X at 3.22 V after VDD is gone. The plan's cell takes X below 0.33 V 5.0 ns after VDD crosses half its value.

The case held. The rule for ls_up is that the ENECHO bench also removes VDD and A while X is high, with ISO released, and X must be below 0.33 V 1 us later. With case 1's rule in place, whatever turns the default devices on must do so inside that 1 us.

## Summary

ls_up, ls_dn and ucml_bias are not built yet, so each rule goes into that part's description.

| Case | Held | Part | Rule |
|---|---|---|---|
| 1 | yes | ls_up | The default devices are off while VDD is present and on once it is gone, and the VDD sensing counts against ls_up_static. |
| 2 | no | ucml_bias | The VBP amplifier reaches 0.10 V at ss, 125 C, which ucml_buf's loads need. |
| 3 | yes | ls_up, ls_dn | ls_up_contention drives A from ls_dn's output inverter on both edges, and ls_dn's EN pull-down is sized with ls_up's complement pull-down. |
| 4 | yes | ls_up | ls_up_contention runs at 125 C and -40 C, for mos_ss and mos_sf. |
| 5 | yes | ls_up | The ENECHO bench also removes VDD and A from X = 1 with ISO released, and X is below 0.33 V 1 us later. |
