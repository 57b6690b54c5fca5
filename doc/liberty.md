# Liberty of the 3.3 V row cells

iso_lo and ls_up are delivered with one Liberty file per corner, lib/ucslices_typ.lib and lib/ucslices_slow.lib. `python -m ucslices char --corner C` writes them to build/lib from the netlists that `signoff extract` wrote, and `make views` copies them to lib/. Each cell runs in its own ngspice session (build/char/CELL_C/run.sp and run.log), and the sessions of one corner run side by side.

| Corner | Models | VDD (V) | VDDH (V) | Temp (C) |
|---|---|---|---|---|
| typ | cornerMOShv.lib mos_tt | 1.20 | 3.30 | 25 |
| slow | cornerMOShv.lib mos_ss | 1.08 | 3.00 | 125 |

The corners are read from signoff/ucslices.limits.toml, so the characterisation and signoff never disagree on them.

## Pins and supplies

Each cell has pg_pin groups for VDD, VDDH and VSS, and the library gives their voltages in voltage_map. Every signal pin names its own rail in related_power_pin.

| Cell | Pin | Rail | Liberty attributes |
|---|---|---|---|
| iso_lo | A | VDDH | isolation_cell_data_pin |
| iso_lo | ISO | VDDH | isolation_cell_enable_pin |
| iso_lo | X | VDDH | function A&!ISO, cell is_isolation_cell |
| ls_up | A | VDD | level_shifter_data_pin |
| ls_up | X | VDDH | function A, cell is_level_shifter, level_shifter_type LH |

VDD is a pass-through rail in iso_lo and carries no current there. OpenSTA reads every attribute above, and Yosys reads the files without a complaint.

## Tables

The header keeps the kit's units (ns, pF, V, uA, pW, and pJ for energy) and thresholds: delays from 50% of the input to 50% of the output, each on its own rail, and slews from 20% to 80% with slew_derate_from_library 1. The tables use the kit's TIMING_DELAY_7x7ds1 indices, 0.0186 ns to 2.5074 ns of input slew by 0.001 pF to 0.3 pF of load.

Every input edge is a straight ramp from an ideal source, lasting the table's slew over 0.6. An arc is run with its other inputs where they let it through (ISO = 0 for A of iso_lo, A = 1 for ISO), first with the input rising and then falling, each edge in a window long enough for the output to settle. A window is the ramp plus 2 ns plus 100 ns per pF of load. The run fails if the output ends a window more than 2% of its swing away from its rail. Note that a slow ramp can move an output before the input is half way, so a few delays at the largest slews are negative. They are kept as they are.

| Figure | How it is measured |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | each arc at every slew and load |
| rise_power | charge from every supply over the rise window times its voltage, less the load's charge (C times the output's own step) times the output's rail |
| fall_power | the same over the fall window, with nothing taken off for the load |
| rise_capacitance, fall_capacitance | charge from the input's source over its edge, over the input swing, at the first slew and load, the greater over every state of the other inputs |
| capacitance | the mean of the two |
| leakage_power | power from every supply and input at the DC operating point of each input state |
| cell_leakage_power | the mean of the states |

Every charge is counted less the standing current of its source, taken from the DC operating point of the state that the window ends in. The current at the end of a window would not do, since after a heavy load the output's tail current can still be well above the standing one, which would make rise_power negative at 0.3 pF at the slow corner.

The charge that flows between ls_up's input and Q through MN2 counts as input capacitance, so ls_up's A has a much larger fall capacitance than rise capacitance.

The A-to-X tables are for a straight ramp on A. A kit gate on A is held off its rail by the current through MN2, so ls_up switches later than its Liberty says, most when A rises, and STA through ls_up is optimistic.

## Results

These figures are from lib/ucslices_typ.lib and lib/ucslices_slow.lib, characterised on build/extracted/iso_lo.spice and ls_up.spice (Magic, capacitance only). Delays, slews and energies are at 0.0966 ns of input slew and 0.0234 pF of load, the point that the Verilog models use.

| Cell | Arc | Corner | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | rise_power (fJ) | fall_power (fJ) |
|---|---|---|---|---|---|---|---|---|
| iso_lo | A to X | typ | 529 | 258 | 610 | 195 | 28.1 | 61.8 |
| iso_lo | A to X | slow | 828 | 369 | 980 | 287 | 22.5 | 49.2 |
| iso_lo | ISO to X | typ | 484 | 187 | 610 | 202 | 42.6 | -0.6 |
| iso_lo | ISO to X | slow | 764 | 260 | 980 | 295 | 34.3 | 0.0 |
| ls_up | A to X | typ | 461 | 878 | 289 | 287 | 127.3 | 188.2 |
| ls_up | A to X | slow | 872 | 1488 | 497 | 450 | 115.5 | 154.2 |

| Cell | Figure | typ | slow |
|---|---|---|---|
| iso_lo | area (um2) | 47.17 | 47.17 |
| iso_lo | A capacitance (fF) | 2.91 | 2.81 |
| iso_lo | ISO capacitance (fF) | 3.45 | 3.33 |
| iso_lo | cell_leakage_power (pW) | 0.58 | 80.3 |
| ls_up | area (um2) | 54.43 | 54.43 |
| ls_up | A rise, fall capacitance (fF) | 18.1, 38.9 | 17.3, 38.5 |
| ls_up | leakage with A = 0, A = 1 (pW) | 2.05, 21150 | 178, 29390 |

iso_lo's X rises about twice as slowly as it falls, mostly because it rises through two 0.9 um hv PMOS in series. ls_up is the other way round: when A falls, Q is pulled down through MN2 first, and QB only rises once MP2 (0.3 um by 0.7 um) turns on, so its fall waits for the latch to flip. The leakage of ls_up with A = 1 is the VDD sensor's 6.4 nA from VDDH (R2-1). ISO's fall energy is close to zero, and slightly negative at typ: X discharges into VSS, and the little that VDDH gives while MP2 turns off is about balanced by the charge that ISO couples back into VDDH through MP2's gate.

## Verilog

`python -m ucslices verilog` writes cells/iso_lo.v and cells/ls_up.v with one specify path per arc. Their delays are cell_rise and cell_fall at 0.0966 ns of input slew and 0.0234 pF of load, the second point of each axis, in whole ps, as min:typ:max with typ for min and typ and slow for max.

## Checks

`signoff run signoff/ucslices.toml --only logic,liberty,arcs` simulates every Liberty figure again on the same extracted netlist. For iso_lo every delay and slew that it drew came within 1.3% of its own run, at both corners.

tests/test_cmos.py characterises the kit's sg13g2_inv_1 (its schematic netlist, cornerMOSlv.lib) with the same code and holds its delays and slews at 0.0186 ns of input slew to the kit's own typ Liberty within 5% or 4 ps. At that slew the driver's shape hardly matters, and rise and fall differ by 15% to 35%, so a swapped edge shows.

| sg13g2_inv_1, typ, 0.0186 ns | Load (pF) | Ours (ps) | Kit (ps) |
|---|---|---|---|
| cell_rise | 0.0234 | 82.7 | 84.9 |
| cell_fall | 0.0234 | 68.5 | 72.1 |
| cell_rise | 0.3 | 845 | 849 |
| cell_fall | 0.3 | 675 | 682 |
| rise_transition | 0.3 | 1207 | 1212 |
| fall_transition | 0.3 | 896 | 903 |

At the slower input slews the kit's delays come out up to 10% longer than ours, which suggests that the kit was characterised with a driver waveform other than a straight ramp.
