MCML characterisation of ucml_buf at @CORNER@, biased from an ideal replica fixture (no ucml_bias yet)
* Words between @ signs are filled in by python -m ucslices char.

.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param vdd = @VDD@
.param vsw = @VSW@
.param iref = 50u
.param wtail = 4u
.param ltail = 0.25u
.param cwire = 2f
.param tedge = 20p
.param td = 0.5n
.param ui = 2n

.include @NETLIST@

Vdd VDD 0 {vdd}

* bias fixture, as in benches/ucml_buf.sp
Iref VDD VBN {iref}
XMmirror VBN VBN 0 0 sg13_lv_nmos w={wtail*50/120} l={ltail}
XMrload R VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMrpair R VDD RT 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMrtail RT VBN 0 0 sg13_lv_nmos w={wtail} l={ltail} ng=4
Bamp VBPA 0 V = max(0, min(v(VDD), 0.6 + 200*(v(R) - (v(VDD) - vsw))))

* The amplifier gets a 100 ns output pole. Without it the loads' gate-drain
* capacitance closes a loop with no delay, which oscillates.
Rpole VBPA VBP 100k
Cpole VBP 0 1p

* Lane load on one differential net: the two A gates of ucml_xor2 and the D1
* gate of ucml_mux2, each a pair with its own tail, plus 2 fF of wire a side.
.subckt lane_load P N VBN VBP VDD
Xgate1 P N out1 out1n VBN VBP VDD 0 ucml_buf
Xgate2 P N out2 out2n VBN VBP VDD 0 ucml_buf
Xgate3 P N out3 out3n VBN VBP VDD 0 ucml_buf
Cwirep P 0 {cwire}
Cwiren N 0 {cwire}
.ends

* ideal 1010 CML source, 20 ps edges, first rising edge at td
Vin IN 0 PULSE({vdd-vsw} {vdd} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Vinn INN 0 PULSE({vdd} {vdd-vsw} {td} {tedge} {tedge} {ui-tedge} {2*ui})

* driver, a ucml_buf loaded by the DUT and its wire
Xdriver IN INN A AN VBN VBP VDD 0 ucml_buf
Cwirea A 0 {cwire}
Cwirean AN 0 {cwire}

* DUT, its supply current read through Vsup
Vsup VDD SUP 0
Xdut A AN Z ZN VBN VBP SUP 0 ucml_buf
Xload Z ZN VBN VBP VDD lane_load

* a copy of the load on ideal sources, for its charge over the swing
Vloadp LP 0 PULSE({vdd-vsw} {vdd} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Vloadn LN 0 PULSE({vdd} {vdd-vsw} {td} {tedge} {tedge} {ui-tedge} {2*ui})
Xloadcopy LP LN VBN VBP VDD lane_load

* an unloaded copy of the cell with its input held low, for its own output
* capacitance from a differential AC current at the operating point
Vselfa SA 0 {vdd-vsw}
Vselfan SAN 0 {vdd}
Xself SA SAN SZ SZN VBN VBP VDD 0 ucml_buf
Iselfz 0 SZ DC 0 AC 1
Iselfzn 0 SZN DC 0 AC 1 180

.options seed=1

.control
set num_threads=1

* own output capacitance at 1 GHz, a side
ac lin 1 1e9 1e9
let self = imag(2 / (v(SZ) - v(SZN))) / (2 * pi * 1e9)
echo "self_cap_f = $&self"

* slow step: one rise at td, one fall at td + ui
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

* 1010 pattern at each rate of the list (Mb/s), output peak to peak over the last 8 bits
* td is repeated here because .param values are not vectors. The times are
* kept as variables, because each tran starts a plot that hides older vectors.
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
end
.endc

.end
