MCML characterisation of @CELL@ at @CORNER@, biased from an ideal replica fixture (no ucml_bias yet)
* Words between @ signs are filled in by python -m ucslices char. The head runs
* once with the stage part and then again with the chain part, as two decks.

.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param vdd = @VDD@
.param vsw = @VSW@
.param iref = 50u
.param vrep = 0.34
.param cwire = @WIRE@
.param tedge = 20p
.param td = 0.5n
.param ui = 2n

@INCLUDES@

Vdd VDD 0 {vdd}

* bias fixture, as in benches/ucml_buf.sp. The replica drops vrep, the
* design swing, whatever step the characterisation's ideal sources take.
Iref VDD VBN {iref}
XMmirror VBN VBN 0 0 sg13_lv_nmos w=5u l=0.5u ng=5
XMrload R VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMrpair R VDD RT 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMrtail RT VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
Bamp VBPA 0 V = max(0, min(v(VDD), 0.6 + 200*(v(R) - (v(VDD) - vrep))))

* The amplifier gets a 100 ns output pole. Without it the loads' gate-drain
* capacitance closes a loop with no delay, which oscillates.
Rpole VBPA VBP 100k
Cpole VBP 0 1p

* Lane load on one differential net: the two A gates of ucml_xor2 and the D1
* gate of ucml_mux2, each a pair with its own tail, plus the wire. The gates
* see one input, so one instance with m stands for all of them.
.subckt lane_load P N VBN VBP VDD
Xgates P N out outn VBN VBP VDD 0 @GATE@ m=@GATES@
Cwirep P 0 {cwire}
Cwiren N 0 {cwire}
.ends

*** stage

* ideal 1010 CML source, 20 ps edges, first rising edge at td
Vin IN 0 PULSE({vdd-vsw} {vdd} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Vinn INN 0 PULSE({vdd} {vdd-vsw} {td} {tedge} {tedge} {ui-tedge} {2*ui})

* driver, a copy of the cell loaded by the DUT and its wire
Xdriver IN INN A AN VBN VBP VDD 0 @CELL@
Cwirea A 0 {cwire}
Cwirean AN 0 {cwire}

* DUT, its supply current read through Vsup
Vsup VDD SUP 0
Xdut A AN Z ZN VBN VBP SUP 0 @CELL@
Xload Z ZN VBN VBP VDD lane_load

* The copies below are needed for the AC run (phase 1) and the slow step
* (phase 2) only. The control part raises phase, which drops them from every
* later run when the deck is parsed again, to save time.
.param phase = 1

* a copy of the load on ideal sources, for its charge over the swing
.if (phase < 3)
Vloadp LP 0 PULSE({vdd-vsw} {vdd} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Vloadn LN 0 PULSE({vdd} {vdd-vsw} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Xloadcopy LP LN VBN VBP VDD lane_load
.endif

* an unloaded copy of the cell with its input held low, for its own output
* capacitance from a differential AC current at the operating point
.if (phase < 2)
Vselfa SA 0 {vdd-vsw}
Vselfan SAN 0 {vdd}
Xself SA SAN SZ SZN VBN VBP VDD 0 @CELL@
Iselfz 0 SZ DC 0 AC 1
Iselfzn 0 SZN DC 0 AC 1 180
.endif

.options seed=1

.control
set num_threads=1

* own output capacitance at 1 GHz, a side
ac lin 1 1e9 1e9
let self = imag(2 / (v(SZ) - v(SZN))) / (2 * pi * 1e9)
echo "self_cap_f = $&self"

* slow step: one rise at td, one fall at td + ui
alterparam phase = 2
reset
tran 2p 4.5n 0 2p

meas tran z_low find v(Z) at=0.45n
meas tran zn_high find v(ZN) at=0.45n
meas tran z_high find v(Z) at=2.45n
meas tran zn_low find v(ZN) at=2.45n
meas tran tail avg i(Vsup) from=2n to=2.45n
let din = v(A) - v(AN)
let dout = v(Z) - v(ZN)
meas tran delay_rise trig din val=0 rise=1 targ dout val=0 rise=1
meas tran delay_fall trig din val=0 fall=1 targ dout val=0 fall=1
meas tran load_charge integ i(Vloadp) from=0.45n to=2n

echo "z_low_v = $&z_low"
echo "z_high_v = $&z_high"
echo "zn_low_v = $&zn_low"
echo "zn_high_v = $&zn_high"
echo "tail_a = $&tail"
echo "delay_rise_s = $&delay_rise"
echo "delay_fall_s = $&delay_fall"
echo "load_charge_c = $&load_charge"

* single-ended 20% to 80% edges of each output
let z20 = z_low + 0.2 * (z_high - z_low)
let z80 = z_low + 0.8 * (z_high - z_low)
let zn20 = zn_low + 0.2 * (zn_high - zn_low)
let zn80 = zn_low + 0.8 * (zn_high - zn_low)
meas tran z_rise trig v(Z) val=$&z20 rise=1 targ v(Z) val=$&z80 rise=1
meas tran z_fall trig v(Z) val=$&z80 fall=1 targ v(Z) val=$&z20 fall=1
meas tran zn_rise trig v(ZN) val=$&zn20 rise=1 targ v(ZN) val=$&zn80 rise=1
meas tran zn_fall trig v(ZN) val=$&zn80 fall=1 targ v(ZN) val=$&zn20 fall=1
echo "z_rise_s = $&z_rise"
echo "z_fall_s = $&z_fall"
echo "zn_rise_s = $&zn_rise"
echo "zn_fall_s = $&zn_fall"

* 1010 pattern at each rate of the list (Mb/s), output peak to peak over the
* last 8 bits, up to the first rate that misses @REACH@ of the full swing.
* td is repeated here because .param values are not vectors. The times are
* kept as variables, because each tran starts a plot that hides older vectors.
let reach = @REACH@ * (z_high - z_low + zn_high - zn_low)
set reach = $&reach
alterparam phase = 3
foreach rate @RATES@
  let unit = 1e-6 / $rate
  let settle = 0.5e-9 + 16 * unit
  let stop = 0.5e-9 + 24 * unit
  let step = unit / 50
  set unit = $&unit
  set settle = $&settle
  set stop = $&stop
  set step = $&step
  alterparam ui = $unit
  reset
  tran $step $stop 0 $step
  let dout = v(Z) - v(ZN)
  meas tran diff_max max dout from=$settle to=$stop
  meas tran diff_min min dout from=$settle to=$stop
  let pp = diff_max - diff_min
  echo "diff_pp_v_$rate = $&pp"
  if pp < $reach
    break
  end
end
.endc

.end

*** chain
* Five copies of the cell in a chain from an ideal CML source. Each output
* also carries @EXTRA@ gates of the lane load and the wire, and a sixth copy
* loads the fifth as a next stage would.
Vin S0 0 PWL(
@PATTERN@
+ )
Binn S0N 0 V = 2 * vdd - vsw - v(S0)
Xstage1 S0 S0N S1 S1N VBN VBP VDD 0 @CELL@
Xstage2 S1 S1N S2 S2N VBN VBP VDD 0 @CELL@
Xstage3 S2 S2N S3 S3N VBN VBP VDD 0 @CELL@
Xstage4 S3 S3N S4 S4N VBN VBP VDD 0 @CELL@
Xstage5 S4 S4N S5 S5N VBN VBP VDD 0 @CELL@
Xnext S5 S5N S6 S6N VBN VBP VDD 0 @CELL@
Xextra1 S1 S1N E1 E1N VBN VBP VDD 0 @GATE@ m=@EXTRA@
Xextra2 S2 S2N E2 E2N VBN VBP VDD 0 @GATE@ m=@EXTRA@
Xextra3 S3 S3N E3 E3N VBN VBP VDD 0 @GATE@ m=@EXTRA@
Xextra4 S4 S4N E4 E4N VBN VBP VDD 0 @GATE@ m=@EXTRA@
Xextra5 S5 S5N E5 E5N VBN VBP VDD 0 @GATE@ m=@EXTRA@
Cwire1 S1 0 {cwire}
Cwire1n S1N 0 {cwire}
Cwire2 S2 0 {cwire}
Cwire2n S2N 0 {cwire}
Cwire3 S3 0 {cwire}
Cwire3n S3N 0 {cwire}
Cwire4 S4 0 {cwire}
Cwire4n S4N 0 {cwire}
Cwire5 S5 0 {cwire}
Cwire5n S5N 0 {cwire}

* A copy with both outputs held at one level, so that its loads carry equal
* currents and the difference of the two holding currents is the difference
* of the pair's branch currents. A second copy with its tails off (VBN at 0)
* carries the loads' current alone, so the two copies give the current that
* reaches the outputs, whatever else the cell draws from VSS. The control
* part drops both from the PRBS runs by clearing hold.
.param hold = 1
.if (hold == 1)
Vholda HA 0 {vdd}
Vholddiff HA HAN 0
Vholdz HZ 0 {vdd - vsw / 2}
Vholdzn HZN 0 {vdd - vsw / 2}
Xhold HA HAN HZ HZN VBN VBP VDD 0 @CELL@
Voffz OZ 0 {vdd - vsw / 2}
Voffzn OZN 0 {vdd - vsw / 2}
Xoff HA HAN OZ OZN 0 VBP VDD 0 @CELL@
.endif

.options seed=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels of the fifth stage settled with the source low, then high
let low = @VDD@ - @VSW@
dc Vin $&low @VDD@ @VSW@
let points = length(v(S5))
echo "chain_points = $&points"
let z_low = v(S5)[0]
let z_high = v(S5)[1]
let zn_high = v(S5N)[0]
let zn_low = v(S5N)[1]
echo "chain_z_low_v = $&z_low"
echo "chain_z_high_v = $&z_high"
echo "chain_zn_low_v = $&zn_low"
echo "chain_zn_high_v = $&zn_high"

* share of the tail steered with the settled swing at the input
let settled = (z_high - z_low + zn_high - zn_low) / 2
set settled = $&settled
dc Vholddiff 0 0.6 0.005
meas dc hold_z find i(Vholdz) at=$settled
meas dc hold_zn find i(Vholdzn) at=$settled
meas dc off_z find i(Voffz) at=$settled
meas dc off_zn find i(Voffzn) at=$settled
echo "steer_hold_z_a = $&hold_z"
echo "steer_hold_zn_a = $&hold_zn"
echo "steer_off_z_a = $&off_z"
echo "steer_off_zn_a = $&off_zn"
alterparam hold = 0

* PRBS7 at each rate of the list (Mb/s), fifth stage's differential output
* written to eye_RATE for the eye. A step of a fifth of a bit runs a fifth
* faster than a tenth and moved ucml_buf's eye rate by 1.5%.
foreach rate @EYE_RATES@
  let unit = 1e-6 / $rate
  let stop = @BITS@ * unit
  let step = unit / 5
  set unit = $&unit
  set stop = $&stop
  set step = $&step
  alterparam ui = $unit
  reset
  tran $step $stop
  let dout = v(S5) - v(S5N)
  wrdata eye_$rate dout
end
.endc

.end
