# The CML table

The MCML cells have no Liberty. Their timing and swing are kept in one CSV table per corner, build/char/mcml_typ.csv and mcml_slow.csv, with one row per cell and mode. `python -m ucslices char --corner C` writes it from the extracted netlists, and `python -m ucslices verilog` takes the specify delays of the cells' Verilog models from it.

Each row is run in two ngspice sessions, one after the other in the same thread, and the command runs two rows at a time (`--jobs` sets another count). Both sessions are made from benches/char_mcml.sp. Its head holds the corner, the netlists and the ideal replica fixture that stands in for ucml_bias. The stage part measures one gate driven by a copy of itself, and the chain part measures five gates in a row. The deck, its log and what it wrote are left in build/char/CELL_C/ and build/char/CELL_C_chain/, or build/char/CELL_MODE_C/ and build/char/CELL_MODE_C_chain/ for a cell with modes.

## Lane load

A lane net carries three input pairs a side and 2 fF of wire a side (the two A gates of ucml_xor2 and the D1 gate of ucml_mux2). `ucslices/char/mcml.py` lists the MCML cells with this load, and everything else in the char, verilog and hand commands takes the list from there. A second drive of ucml_buf is added with one line:

```
CELLS = {cell.name: cell for cell in (
    Mcml("ucml_buf"),
    Mcml("ucml_buf2"),
)}
```

The load gates stay of ucml_buf's size for every cell, so a stronger drive sees the same load and its gain shows in the chain. The deck then includes build/extracted/ucml_buf.spice beside the cell's own netlist. The Makefile asks `python -m ucslices known` for the list.

## Modes

Every deck instantiates a buffer, with the ports A, AN, Z, ZN, VBN, VBP, VDD and VSS. A cell with mode bits is wrapped in a subcircuit of that shape, which ties each mode bit to VDD or VSS, and each setting of its mode bits is a mode with a row of its own. Feed-through ports are tied to VDD in every mode.

| Cell | Mode | Held | Z |
|---|---|---|---|
| ucml_buf, ucml_buf2 | - | | A |
| ucml_xor2 | b0 | B = 0, BN = 1 | A |
| ucml_xor2 | b1 | B = 1, BN = 0 | !A |
| ucml_dly | fast | FAST = 1, SLOW = 0 | A |
| ucml_dly | slow | FAST = 0, SLOW = 1 | A |
| ucml_dly | mid | FAST = 1, SLOW = 1 | A |

FASTN and SLOWN are always held at the other rail from FAST and SLOW. FAST = SLOW = 0 gives each path one half tail, as FAST = SLOW = 1 does, only from the other lower pair, so the table has no row of its own for it. The ucml_dly bench measures both settings at typ and slow, and their delays agree within 0.1 ps and their swings within 1 mV (doc/datasheets/ucml_dly.md). The characterisation of an earlier layout ran both and found them equal in every figure to 0.1 ps. In the b1 mode ucml_xor2 inverts, so the wrapper connects the cell's ZN to the deck's Z and its Z to the deck's ZN, and the deck measures a buffer as usual. The command then swaps the two outputs' edges and the rise and fall delays back, so that every row gives the edges of the cell's own Z and ZN, and rise and fall are those of Z - ZN.

The Verilog model of ucml_xor2 takes each delay from A as the worse of b0 and b1, since B only sets the polarity. ucml_dly's model gives each setting its own delays, as a path under the condition on FAST and SLOW, and FAST = SLOW = 0 takes the row of FAST = SLOW = 1 (the condition FAST == SLOW). Neither model has delays from its mode bits. Both give x on Z and ZN where a pair of mode bits sits at one level (B = BN, FAST = FASTN = 0 or SLOW = SLOWN = 0), because the outputs then sit level or both high. FAST = FASTN = 1 (or SLOW = SLOWN = 1) splits that half tail between the two paths, and Z still follows A there.

## Stage figures

The DUT is driven by a copy of itself from an ideal 0.34 V CML source with 20 ps edges, and it drives one lane load. A single slow step (one rise, one fall, 2 ns apart) gives the levels, the tail current, the delays and the edges. The 1010 rate is tried at each rate of a fixed list from 1 Gb/s up, in steps of 0.5 Gb/s up to 5 Gb/s, and the deck stops at the first rate whose differential peak to peak falls below 90% of the full swing. The stage rate is where the peak to peak crosses 90%, taken as linear in rate between the last rate that reaches it and the first that misses, since a step is a quarter of the figure.

The copy of the load that measures its charge and the copy of the cell that gives the own capacitance are dropped from the runs that do not need them (a `.if` on the parameter phase, which the control part raises before it parses the deck again). The same is done with the chain's held copy after its DC sweep. Every extracted copy costs the same time in a transient, whether it switches or not. Dropping them moves the 1010 peak to peak at 1 Gb/s from 0.594 V to 0.587 V, nearer the settled 0.580 V, most likely because the copy of the load no longer switches on the fixture's shared bias lines. These figures are from the first ucml_buf at 0.30 V.

## Chain figures

Five copies of the cell are put in a chain from an ideal CML source. Each output carries the next copy, two more lane gates and the wire, and a sixth copy loads the fifth. The settled swing comes from two DC operating points, with the source low and then high, and is the smaller swing of the fifth stage's two outputs.

The steered share is read from a further copy whose two outputs are held at VDD - Vsw/2 by ideal sources. Its loads then carry equal currents, so the difference of the two holding currents is the difference of the pair's branch currents. A second copy with VBN at 0 V has its outputs held at the same level, and its holding currents are the loads' currents alone. The two copies together give the current that the pairs on Z and ZN carry, and the share is the difference of the branch currents over that sum. It is read with the chain's settled swing at the copy's input. The share takes nothing but output currents, so it holds for a cell whose VSS current has more in it than the output pair's tail, such as ucml_dly with the first stage of its slow path. For ucml_buf the old share, over the held copy's VSS current, and the new one are both 99.4% at typ.

The eye uses PRBS7 (x^7 + x^6 + 1, start state 0x7F). The source sends the period's last 8 bits, the whole period of 127 bits and then its first 8 bits, and the fifth stage's differential output is written to eye_RATE. The opening is vertical, at the eye centre, over the 127 bits after the lead. Each of those bits is sampled at one lag after the middle of the source's bit, and the opening at that lag is the least sample of the ones less the greatest sample of the zeros. The eye centre is the lag, in steps of UI/32 up to 8 UI, where the opening is largest, so the chain's own delay is taken out. The eye rate is where the opening falls through half of the chain's settled full differential swing (the swing of Z plus that of ZN), interpolated linearly between the two rates tried that bracket it.

The PRBS runs take most of the time, and each costs about the same whatever its rate, so only three are made, each at a step of a fifth of a bit: 1 Gb/s, and 0.8 and 1.5 times the one-pole estimate from the stage delay (see the hand figures below). The cells' eye rates come out at 0.86 to 1.40 times the estimate, so the two shares bracket them. These choices keep the table's part of CI near a third of its hour. Against four runs at 0.75, 1.0 and 1.3 times the estimate and a step of a tenth of a bit (`python -m ucslices char`, the code before this change), the eye rates came out 0% to 2% lower for ucml_buf, ucml_buf2 and ucml_xor2 and 0% to 9% lower for ucml_dly, whose eye closes less linearly between the two shares. If the eye is still half open at the higher share, the chain part is run again with 1.3 and 1.7 times that share added, and once more after that. The run fails when the eye is still half open after three runs, or no longer at 1 Gb/s.

## Columns

| Column | Unit | Figure |
|---|---|---|
| cell, mode | | the cell and its mode, - for a cell without mode bits |
| swing_v | V | stage: smaller swing of Z and ZN |
| tail_ua | uA | stage: DUT supply current with Z high (for ucml_dly, both half tails and the slow path's first stage) |
| load_ff | fF | lane load on one output, its charge over a step of the swing |
| self_ff | fF | own output capacitance a side, from an AC current at 1 GHz |
| delay_rise_ps, delay_fall_ps | ps | stage: differential input to the rise or fall of Z - ZN, zero crossings |
| z_rise_ps, z_fall_ps, zn_rise_ps, zn_fall_ps | ps | stage: single-ended 20% to 80% edges of Z and ZN |
| stage_rate_gbps | Gb/s | stage: 1010 rate at which one stage falls to 90% of its swing, between two rates of the list |
| chain_swing_v | V | chain: settled swing of the fifth stage, smaller of Z and ZN |
| steer_pct | % | chain: share of the output pairs' current steered with the settled swing at the input |
| eye_low_v | V | chain: PRBS7 eye opening of the fifth stage at 1 Gb/s |
| eye_rate_gbps | Gb/s | chain: PRBS7 rate at which the fifth stage's eye is open by half its full swing |
| vdd_v, temp_c | V, C | corner |

## Results

The figures below are those of the extracted cells on the ideal fixture, from `python -m ucslices char --corner typ ucml_buf ucml_buf2 ucml_xor2 ucml_dly` and the same with `--corner slow`. The lane load (load_ff) is 25.7 fF at typ and 25.0 fF at slow in every row.

typ (mos_tt, 1.20 V, 25 C):

| Cell | Mode | swing_v | tail_ua | self_ff | delay_rise_ps, delay_fall_ps | z_rise_ps, z_fall_ps | zn_rise_ps, zn_fall_ps | stage_rate_gbps | chain_swing_v | steer_pct | eye_low_v | eye_rate_gbps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ucml_buf | - | 0.336 | 120.4 | 14.9 | 76.7, 76.7 | 111.2, 246.9 | 115.5, 270.2 | 2.23 | 0.336 | 99.4 | 0.655 | 2.69 |
| ucml_buf2 | - | 0.336 | 240.7 | 28.5 | 50.0, 50.2 | 78.0, 154.2 | 80.6, 171.1 | 3.42 | 0.336 | 99.4 | 0.668 | 3.74 |
| ucml_xor2 | b0 | 0.320 | 118.6 | 23.4 | 80.9, 85.5 | 138.6, 281.0 | 145.6, 262.2 | 1.87 | 0.319 | 99.1 | 0.601 | 2.25 |
| ucml_xor2 | b1 | 0.320 | 118.5 | 21.2 | 82.5, 86.8 | 140.1, 303.6 | 145.4, 252.6 | 1.85 | 0.319 | 99.1 | 0.597 | 2.20 |
| ucml_dly | fast | 0.318 | 178.2 | 31.4 | 110.0, 109.5 | 185.0, 324.1 | 183.4, 358.8 | 1.51 | 0.317 | 99.0 | 0.541 | 1.75 |
| ucml_dly | slow | 0.320 | 178.2 | 30.5 | 162.6, 166.1 | 171.6, 339.8 | 173.5, 329.1 | 1.62 | 0.320 | 99.4 | 0.578 | 1.82 |
| ucml_dly | mid | 0.338 | 180.1 | 31.4 | 127.4, 128.8 | 170.1, 300.8 | 172.9, 306.0 | 1.58 | 0.338 | 99.8 | 0.618 | 1.88 |

slow (mos_ss, 1.08 V, 125 C):

| Cell | Mode | swing_v | tail_ua | self_ff | delay_rise_ps, delay_fall_ps | z_rise_ps, z_fall_ps | zn_rise_ps, zn_fall_ps | stage_rate_gbps | chain_swing_v | steer_pct | eye_low_v | eye_rate_gbps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ucml_buf | - | 0.329 | 113.4 | 14.3 | 81.7, 81.8 | 124.3, 245.3 | 128.9, 265.3 | 2.23 | 0.328 | 98.3 | 0.637 | 2.51 |
| ucml_buf2 | - | 0.329 | 226.6 | 27.3 | 54.0, 54.2 | 87.7, 157.4 | 90.5, 172.2 | 3.34 | 0.328 | 98.3 | 0.652 | 3.47 |
| ucml_xor2 | b0 | 0.311 | 111.3 | 22.6 | 87.3, 91.9 | 155.6, 280.4 | 163.4, 259.6 | 1.84 | 0.307 | 97.4 | 0.571 | 2.07 |
| ucml_xor2 | b1 | 0.311 | 111.2 | 20.6 | 89.1, 93.2 | 157.4, 301.4 | 163.1, 251.9 | 1.82 | 0.307 | 97.4 | 0.566 | 2.02 |
| ucml_dly | fast | 0.309 | 167.4 | 30.0 | 118.1, 117.8 | 207.1, 327.9 | 205.9, 357.9 | 1.49 | 0.305 | 97.2 | 0.497 | 1.60 |
| ucml_dly | slow | 0.311 | 167.4 | 29.9 | 175.8, 179.3 | 198.7, 354.8 | 201.5, 339.4 | 1.53 | 0.310 | 98.1 | 0.543 | 1.64 |
| ucml_dly | mid | 0.336 | 169.6 | 31.0 | 137.5, 139.1 | 192.6, 312.1 | 196.1, 314.1 | 1.53 | 0.336 | 99.5 | 0.607 | 1.76 |
ucml_buf's row is the same, figure for figure, with the share read over the VSS current as before and with the share read from the output currents (`python -m ucslices char --corner typ ucml_buf`, run before and after the change).

A falling output is about twice as slow as a rising one. The loads are in triode, and their incremental resistance at the full drop is about twice the R that the replica loop sets, so the last part of a fall settles slowly. The first drawing at this point had ZN fall in 336 ps against Z's 189 ps at typ, because AN alone coupled into the bias lines and kicked them at every edge (design review B-1). Since the outputs cross the tail as a twisted pair, the two falls are within 9% of each other for ucml_buf and 11% for ucml_buf2.

## Hand figures

`python -m ucslices hand --corner C` (`make hand` runs typ) puts each row of the table beside figures by hand and fails when any is more than 30% off, so a factor of 2, a swapped edge or an output of the wrong sense fails. The device sizes are read from the cell's schematic, cells/CELL.cdl. The pair, the tail and the loads are found by what their gates connect to (A and AN, VBN, VBP), and a missing or garbled device line stops the command with the line's number. The load gates' size comes from the gate cell's CDL, and IREF and the mirror's diode from the fixture in benches/char_mcml.sp. The design tail current is IREF times the mirror's W/L ratio, and R is Vsw over that current.

| Figure | Hand figure | typ | slow |
|---|---|---|---|
| tail_ua | IREF times the mirror ratio | 0% | -6% |
| load_ff | three gates of Cox W L and the wire | -1% | -4% |
| swing_v | Ibias R | -2% | +2% |
| slower delay | 0.69 R C_L | -3% | +6% |
| stage_rate_gbps | a 1010 bit of 2 atanh(0.9) time constants, tau = delay / ln 2 | -27% | -22% |
| z_rise_ps, zn_rise_ps | triode load rise with the driver's rise | -20%, -17% | -17%, -13% |
| z_fall_ps, zn_fall_ps | triode load fall with the driver's fall | -16%, -8% | -12%, -5% |
| chain_swing_v | Ibias R times the steered share | -1% | +4% |
| eye_low_v | the chain's full differential swing, twice chain_swing_v | -2% | -3% |
| eye_rate_gbps | 1 / (sqrt(5) ln 4 tau), tau = delay / ln 2 | -8% | -8% |

The columns are ucml_buf's, from `python -m ucslices hand --corner typ ucml_buf` and `--corner slow`. The stage rate sits nearest the limit, because a 1010 bit must also wait out the slow end of each fall, which a one-pole estimate does not see.

The edges follow from a square-law triode load that carries the tail current at a drop of Vsw, as the loop sets it. Its overdrive is I / (beta Vsw) + Vsw/2 with beta = KP W/L of the load, where KP of sg13_lv_pmos is taken from the load rows of doc/sizing.md (83.3 uA/V2 at typ, 67.1 uA/V2 at slow). A falling output takes the whole tail into C_L against the load, and a rising one is pulled up by the load alone, which gives the two edges in closed form. The driver's edge of the same kind, worked out the same way for its own load of one pair gate, the wire and its drains, is added in squares, as cascaded edges are. ln 4 R C_L alone, the figure of a linear load, would be 160 ps for ucml_buf at typ and put the falls 55% and 69% off.

The eye estimate treats each stage as one pole with the time constant of its delay. One such pole keeps half its eye open after ln 4 time constants a bit, and five in a chain stretch the edge by about the root of five. `make hand` runs typ only; at the chosen point slow is as close.

The hand figures are a buffer's, so `python -m ucslices hand` without cell names compares only the rows without modes. The rows of ucml_xor2 and ucml_dly are held to the figures below by `tests/test_cml_rows.py`, which reads the committed tables (doc/char/mcml_typ.csv and mcml_slow.csv). Each figure is compared with a hand figure or with another run, tightly enough to catch a factor of 2 or edges of the wrong output.

| Figure | Compared with | Limit | typ | slow |
|---|---|---|---|---|
| ucml_xor2 slower delay, b0 and b1 | 0.69 R (load_ff + self_ff), R of ucml_buf's design (2.83 kOhm) | 30%, typ only | -10.9%, -5.5% | -1.4%, +4.5% |
| ucml_xor2 b1 edges of Z rise, Z fall, ZN rise, ZN fall | b0's edges of the other output, which moves on the same edge of A | 20% | -4%, +16%, +5%, -10% | -4%, +16%, +5%, -10% |
| ucml_dly fast, slower delay times C of ucml_buf over its own C | ucml_buf's slower delay, the same pair, loads and current | 30% | +2.0% | +3.3% |
| ucml_dly slow less fast, smaller of the two edges | the step from ucml_dly's own bench, 51.1 ps (typ) and 55.6 ps (slow), from `signoff sim signoff/ucslices.toml ucml_dly --corner typ` and `--corner slow` | 25% | 52.6 ps, +2.9% | 57.7 ps, +3.8% |
| ucml_dly mid delays, each edge | the mean of the fast and slow settings' | 20% | -6.5%, -6.5% | -6.4%, -6.4% |
| chain_swing_v of every row | 0.34 V times steer_pct | 10% | -0.4% to -5.8% | -0.7% to -7.6% |

The last row catches a share read against the wrong current. Over ucml_dly's whole VSS current the share would come out near 67%, a third low.
