# ls_up

ls_up is the up shifter of the echo path. It takes a 1.2 V input A from the switchable VDD domain and gives X = A at 3.3 V in the always-on VDDH domain, and X reads 0 whenever VDD is absent. Two sg13_hv_nmos pull-downs drive a cross-coupled sg13_hv_pmos latch (MN1 with its gate on A, MN2 with its gate at VDD and its source on A, which makes the complement without any 1.2 V PMOS), and an output inverter on QB drives X. QB is also pulled up through two diode-connected sg13_hv_pmos and a third whose gate is VDD. With VDD present that path runs in weak inversion and costs a few nA. With VDD gone it lifts QB, and a weak pull-down on Q gated by QB completes the flip, so the latch settles with X = 0 from either state. The cell is a double-height row cell on the kit's CoreSite with a VDDH NWell island around its middle rail.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| A | input | 1.2 V CMOS (VDD) | data input |
| X | output | 3.3 V CMOS (VDDH) | X = A, and 0 without VDD |
| VDD | supply | 1.2 V | middle rail, senses the 1.2 V domain |
| VDDH | supply | 3.3 V | Metal3 track at 3.78 um |
| VSS | supply | 0 V | rails at the bottom and top edges, substrate |

A sinks current while X falls, because MN2 discharges Q through it, so A's fall capacitance in the Liberty is about 39 fF against 19 fF rising. The driver on A must be an inverter of at least the kit's drive 1 (R2-3 in the review table asks for a bench with ls_dn's own output stage, which is not built yet).

## Devices

| Device | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| MN1 | sg13_hv_nmos | 3 | 0.45 | pulls QB down when A = 1 |
| MN2 | sg13_hv_nmos | 3 | 0.45 | pulls Q down to A when A = 0 |
| MP1, MP2 | sg13_hv_pmos | 0.3 | 1.0, 0.7 | latch, MP2 the stronger half |
| MNW | sg13_hv_nmos | 0.3 | 1.0 | default pull-down on Q, gated by QB |
| MPS1, MPS2, MPS3 | sg13_hv_pmos | 0.3 | 0.45 | default pull-up on QB, two diodes and a device gated by VDD |
| MN3, MP3 | sg13_hv_nmos, sg13_hv_pmos | 0.6, 0.9 | 0.45 | output inverter |

## Performance

Every figure is from the extracted netlist (build/extracted/ls_up.spice). typ is tt at VDD 1.20 V, VDDH 3.30 V and 25 C, slow is ss at 1.08 V, 3.00 V and 125 C.

| Figure | typ | slow | Limit | Run |
|---|---|---|---|---|
| VDDH current, A = 1 (the larger state) | 6.41 nA | 9.80 nA | 100 nA | A |
| X 1 us after VDDH is up with VDD at 0 V, started high (worse of the ramp and the VDD loss) | 0.47 uV | 0.11 uV | 0.33 V | B |
| X 1 us after VDDH is up with VDD at 0 V, started low | 0.86 nV | 0.11 uV | 0.33 V | B |
| ENECHO through iso_lo with ISO released, after the VDD loss | 5.5 uV | -8.6 uV | | B |
| VDD below which X reads 0 (falling VDD, A = VDD). On a rising VDD, X switches at a higher VDD. | 0.511 V | 0.447 V | | B |
| slower edge, A at VDD/2 to X at 1.8 V, VDDH 3.6 V, 10 fF, A from an ideal source with 100 ps edges | 0.70 ns | 1.15 ns | 2 ns | C |
| the same at -40 C and VDD 1.08 V | 0.63 ns | 0.77 ns | 2 ns | C |

Run A is `signoff sim signoff/ucslices.toml ls_up --corner typ` (and `--corner slow`), which runs benches/ls_up.sp. Run B runs benches/ls_up_off.sp the same way, and run C benches/ls_up_weak.sp, with `--at vdd=1.08` for the cold row. The same figures are judged by the specification's rows in `signoff run signoff/ucslices.toml`.

Delays for timing come from lib/ucslices_typ.lib and lib/ucslices_slow.lib (see `doc/liberty.md`). The A-to-X tables are for a straight ramp on A. A kit gate on A is held off its rail by the current through MN2, so ls_up switches later than its Liberty says, most when A rises, and STA through ls_up is optimistic. At 0.0966 ns of input slew and 23.4 fF of load, A to X takes 461 ps rising and 878 ps falling at typ, and 872 ps and 1488 ps at slow. The falling edge is slower because the latch has to flip against MP1 before the output inverter moves.

## Limits of use

- ISO must be asserted from VDDH power-on until every lane's VDD is up. With VDD near 0.3 V and A = VDD during a slow VDDH ramp, X can follow VDDH up to about 2 V before the default pull-up wins (R4-5).
- X reads 1 while VDD is above the trip level in the table, even if that is far below the 1.08 V that a lane needs. ENECHO therefore shows that VDD is present, not that it is good (R4-3).
- While VDD is between about 0.5 V and the level at which X switches, VDDH draws far more than its static current, most on a rising VDD with A = VDD, where MN1 fights MP2 until the latch flips (R4-4).
- At 125 C with VDD at 1.08 V and VDDH at 3.6 V, the VDDH current with A = 1 is 92 nA at ss but 239 nA at tt and 506 nA at ff, outside the specification's corners (R4-2).

## Area

| Cell | Size (um) | Area (um2) | Measured as |
|---|---|---|---|
| ls_up | 7.20 x 7.56 | 54.43 | 15 sites, two rows; ls_up.area_um2 from `signoff run signoff/ucslices.toml` |
| sg13g2_LevelUp | | 95.2 | the kit's IO-library up shifter, drawn extent with NWell overhang |

The release goal is 50 um2. At 13 sites the thick-oxide well rules leave NMOS columns of 0.56 um beside the island, too narrow for the 3 um pull-downs, so the cell misses it by 4.4 um2 (`doc/area.md`).
