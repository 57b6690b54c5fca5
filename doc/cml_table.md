# The CML table

The MCML cells have no Liberty. Their timing and swing are kept in one CSV table per corner, build/char/mcml_typ.csv and mcml_slow.csv, with one row per cell. `python -m ucslices char --corner C` writes it from the extracted netlists, and `python -m ucslices verilog` takes the specify delays of the cells' Verilog models from it.

Each cell is run in two ngspice sessions, one after the other in the same thread, so a corner of two MCML cells takes two threads. Both sessions are made from benches/char_mcml.sp. Its head holds the corner, the netlists and the ideal replica fixture that stands in for ucml_bias. The stage part measures one gate driven by a copy of itself, and the chain part measures five gates in a row. The deck, its log and what it wrote are left in build/char/CELL_C/ and build/char/CELL_C_chain/.

## Lane load

A lane net carries three input pairs a side and 2 fF of wire a side (the two A gates of ucml_xor2 and the D1 gate of ucml_mux2). `ucslices/char/mcml.py` lists the MCML cells with this load, and everything else in the char, verilog and hand commands takes the list from there. A second drive of ucml_buf is added with one line:

```
CELLS = {cell.name: cell for cell in (
    Mcml("ucml_buf"),
    Mcml("ucml_buf2"),
)}
```

The load gates stay of ucml_buf's size for every cell, so a stronger drive sees the same load and its gain shows in the chain. The deck then includes build/extracted/ucml_buf.spice beside the cell's own netlist. The Makefile asks `python -m ucslices known` for the list.

## Stage figures

The DUT is driven by a copy of itself from an ideal 0.34 V CML source with 20 ps edges, and it drives one lane load. A single slow step (one rise, one fall, 2 ns apart) gives the levels, the tail current, the delays and the edges. The 1010 rate is tried at each rate of a fixed list from 1 Gb/s up, in steps of 0.5 Gb/s up to 5 Gb/s, and the deck stops at the first rate whose differential peak to peak falls below 90% of the full swing. The stage rate is where the peak to peak crosses 90%, taken as linear in rate between the last rate that reaches it and the first that misses, since a step is a quarter of the figure.

The copy of the load that measures its charge and the copy of the cell that gives the own capacitance are dropped from the runs that do not need them (a `.if` on the parameter phase, which the control part raises before it parses the deck again). The same is done with the chain's held copy after its DC sweep. Every extracted copy costs the same time in a transient, whether it switches or not. Dropping them moves the 1010 peak to peak at 1 Gb/s from 0.594 V to 0.587 V, nearer the settled 0.580 V, most likely because the copy of the load no longer switches on the fixture's shared bias lines. These figures are from the first ucml_buf at 0.30 V.

## Chain figures

Five copies of the cell are put in a chain from an ideal CML source. Each output carries the next copy, two more lane gates and the wire, and a sixth copy loads the fifth. The settled swing comes from two DC operating points, with the source low and then high, and is the smaller swing of the fifth stage's two outputs.

The steered share is read from a further copy whose two outputs are held at VDD - Vsw/2 by ideal sources. Its loads then carry equal currents, so the difference of the two holding currents over the tail current is the share of the tail that the pair steers. It is read with the chain's settled swing at the copy's input.

The eye uses PRBS7 (x^7 + x^6 + 1, start state 0x7F). The source sends the period's last 8 bits, the whole period of 127 bits and then its first 8 bits, and the fifth stage's differential output is written to eye_RATE. The opening is vertical, at the eye centre, over the 127 bits after the lead. Each of those bits is sampled at one lag after the middle of the source's bit, and the opening at that lag is the least sample of the ones less the greatest sample of the zeros. The eye centre is the lag, in steps of UI/32 up to 8 UI, where the opening is largest, so the chain's own delay is taken out. The eye rate is where the opening falls through half of the chain's settled full differential swing (the swing of Z plus that of ZN), interpolated linearly between the two rates tried that bracket it.

The PRBS runs take most of the time (about 18 s each for ucml_buf, against 27 s for the whole stage part), so only four are made: 1 Gb/s, and 0.75, 1.0 and 1.3 times the one-pole estimate from the stage delay (see the hand figures below). The run fails when the eye is still half open at the highest rate or no longer at 1 Gb/s.

## Columns

| Column | Unit | Figure |
|---|---|---|
| swing_v | V | stage: smaller swing of Z and ZN |
| tail_ua | uA | stage: DUT supply current with Z high |
| load_ff | fF | lane load on one output, its charge over a step of the swing |
| self_ff | fF | own output capacitance a side, from an AC current at 1 GHz |
| delay_rise_ps, delay_fall_ps | ps | stage: differential input to differential output, zero crossings |
| z_rise_ps, z_fall_ps, zn_rise_ps, zn_fall_ps | ps | stage: single-ended 20% to 80% edges of Z and ZN |
| stage_rate_gbps | Gb/s | stage: 1010 rate at which one stage falls to 90% of its swing, between two rates of the list |
| chain_swing_v | V | chain: settled swing of the fifth stage, smaller of Z and ZN |
| steer_pct | % | chain: share of the tail steered with the settled swing at the input |
| eye_low_v | V | chain: PRBS7 eye opening of the fifth stage at 1 Gb/s |
| eye_rate_gbps | Gb/s | chain: PRBS7 rate at which the fifth stage's eye is open by half its full swing |
| vdd_v, temp_c | V, C | corner |

## Results

The figures below are those of the extracted ucml_buf and ucml_buf2 on the ideal fixture, from `python -m ucslices char --corner typ` and `--corner slow`, and are committed as doc/char/mcml_typ.csv and mcml_slow.csv.

| Figure | ucml_buf, typ | ucml_buf, slow | ucml_buf2, typ | ucml_buf2, slow |
|---|---|---|---|---|
| swing_v (V) | 0.336 | 0.329 | 0.336 | 0.329 |
| tail_ua (uA) | 120.4 | 113.4 | 240.7 | 226.6 |
| load_ff, self_ff (fF) | 25.7, 14.9 | 25.0, 14.4 | 25.7, 28.5 | 25.0, 27.3 |
| delay_rise_ps, delay_fall_ps | 76.7, 76.7 | 81.8, 81.9 | 50.1, 50.2 | 54.0, 54.2 |
| z_rise_ps, z_fall_ps | 111.2, 247.0 | 124.3, 245.4 | 78.0, 154.3 | 87.7, 157.5 |
| zn_rise_ps, zn_fall_ps | 115.6, 270.4 | 129.0, 265.5 | 80.7, 171.1 | 90.6, 172.2 |
| stage_rate_gbps | 2.23 | 2.23 | 3.42 | 3.34 |
| chain_swing_v (V) | 0.336 | 0.328 | 0.336 | 0.328 |
| steer_pct | 99.4 | 98.2 | 99.4 | 98.2 |
| eye_low_v (V) | 0.652 | 0.634 | 0.667 | 0.651 |
| eye_rate_gbps | 2.71 | 2.51 | 3.82 | 3.51 |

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
| eye_low_v | the chain's full differential swing, twice chain_swing_v | -3% | -3% |
| eye_rate_gbps | 1 / (sqrt(5) ln 4 tau), tau = delay / ln 2 | -7% | -8% |

The columns are ucml_buf's, from `python -m ucslices hand --corner typ ucml_buf` and `--corner slow`. The stage rate sits nearest the limit, because a 1010 bit must also wait out the slow end of each fall, which a one-pole estimate does not see.

The edges follow from a square-law triode load that carries the tail current at a drop of Vsw, as the loop sets it. Its overdrive is I / (beta Vsw) + Vsw/2 with beta = KP W/L of the load, where KP of sg13_lv_pmos is taken from the load rows of doc/sizing.md (83.3 uA/V2 at typ, 67.1 uA/V2 at slow). A falling output takes the whole tail into C_L against the load, and a rising one is pulled up by the load alone, which gives the two edges in closed form. The driver's edge of the same kind, worked out the same way for its own load of one pair gate, the wire and its drains, is added in squares, as cascaded edges are. ln 4 R C_L alone, the figure of a linear load, would be 160 ps for ucml_buf at typ and put the falls 55% and 69% off.

The eye estimate treats each stage as one pole with the time constant of its delay. One such pole keeps half its eye open after ln 4 time constants a bit, and five in a chain stretch the edge by about the root of five. `make hand` runs typ only; at the chosen point slow is as close.
