slice_1 lane swing at 5 Gb/s and PRBS7 eye rate, biased from an ideal replica fixture (no ucml_bias yet)
* The lane input comes from a ucml_buf copy on an ideal CML source, as in the
* speed study's lane. ucslices.post prints the smaller 1010 swing of Q and QN,
* and ucslices.eyerate the rate at which the eye at Q closes to half the
* settled differential swing.

.param vsw = 0.34
.param iref = 50u
.param cwire = 2f
.param tedge = 20p
.param ui = 200p
.param pattern = 0

Vdd VDD 0 {vdd}
Vddh VDDH 0 {vddh}

* bias fixture, as in benches/ucml_buf.sp
Iref VDD VBN {iref}
XMmirror VBN VBN 0 0 sg13_lv_nmos w=5u l=0.5u ng=5
XMrload R VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMrpair R VDD RT 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMrtail RT VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
Bamp VBPA 0 V = max(0, min(v(VDD), 0.6 + 200*(v(R) - (v(VDD) - vsw))))

* A 100 ns pole on the amplifier's output keeps the loop stable. Without it
* the loads' gate-drain capacitance closes a loop with no delay, which oscillates.
Rpole VBPA VBP 100k
Cpole VBP 0 1p

* Data source, one of three by pattern: a static level (0), 1010 (1) or
* PRBS7 (2). The control part switches them with alterparam and reset.
Vstep STEP 0 0
Vtoggle TOGGLE 0 PULSE(0 1 0 {tedge} {tedge} {ui - tedge} {2 * ui})
.include prbs7.inc
Bsource S 0 V = pattern > 1.5 ? v(PRBS) : vdd - vsw + vsw * (pattern > 0.5 ? v(TOGGLE) : v(STEP))
Bsourcen SN 0 V = 2 * vdd - vsw - v(S)

* driver of the lane input and its wire
Xdriver S SN D DN VBN VBP VDD 0 ucml_buf
Cwired D 0 {cwire}
Cwiredn DN 0 {cwire}

* control bits at CMOS levels: fast path, POL = 0, EN = 1, ISO = 0
Vhigh HIGH 0 {vdd}
Vlow LOW 0 0
Xlane D DN Q QN HIGH LOW LOW HIGH LOW HIGH HIGH LOW ENECHO VBN VBP VDD 0 VDDH slice_1

* Q and QN will drive ucml_and2's A, one 4 um pair. Until ucml_and2 is drawn,
* the input of an extracted ucml_buf, whose pair is the same, stands in for it.
* Each side adds 2 fF of wire, as on every lane net.
Xnext Q QN NEXT NEXTN VBN VBP VDD 0 ucml_buf
Cwireq Q 0 {cwire}
Cwireqn QN 0 {cwire}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled levels with the input held low, then high
dc Vstep 0 1 1
let q_low = v(Q)[0]
let q_high = v(Q)[1]
let qn_high = v(QN)[0]
let qn_low = v(QN)[1]
let q_settled = q_high - q_low
let qn_settled = qn_high - qn_low
let diff_settled = q_settled + qn_settled
echo "q_low_v = $&q_low"
echo "q_high_v = $&q_high"
echo "qn_low_v = $&qn_low"
echo "qn_high_v = $&qn_high"
echo "settled_q_v = $&q_settled"
echo "settled_qn_v = $&qn_settled"
echo "settled_diff_v = $&diff_settled"

* 1010 at each rate (Mb/s), peak to peak of each output over bits 16 to 32.
* The row takes 5 Gb/s, and 2 and 2.5 Gb/s show how far below it the lane holds.
* Every net's swing is also printed as half its differential peak to peak,
* which is how the speed study reads its inner nets.
alterparam pattern = 1
foreach rate 2000 2500 5000
  let unit = 1e-6 / $rate
  let from = 16 * unit
  let to = 32 * unit
  let stop = 32.5 * unit
  let step = unit / 100
  set unit = $&unit
  set from = $&from
  set to = $&to
  set stop = $&stop
  set step = $&step
  alterparam ui = $unit
  reset
  tran $step $stop 0 $step
  meas tran q_pp pp v(Q) from=$from to=$to
  meas tran qn_pp pp v(QN) from=$from to=$to
  echo "swing_q_v_$rate = $&q_pp"
  echo "swing_qn_v_$rate = $&qn_pp"
  let diff_d = v(D) - v(DN)
  let diff_e = v(xlane.delayed) - v(xlane.delayed_n)
  let diff_f = v(xlane.buffered) - v(xlane.buffered_n)
  let diff_q = v(Q) - v(QN)
  meas tran d_pp pp diff_d from=$from to=$to
  meas tran e_pp pp diff_e from=$from to=$to
  meas tran f_pp pp diff_f from=$from to=$to
  meas tran dq_pp pp diff_q from=$from to=$to
  let d_half = d_pp / 2
  let e_half = e_pp / 2
  let f_half = f_pp / 2
  let q_half = dq_pp / 2
  echo "swing_d_diff_v_$rate = $&d_half"
  echo "swing_e_diff_v_$rate = $&e_half"
  echo "swing_f_diff_v_$rate = $&f_half"
  echo "swing_q_diff_v_$rate = $&q_half"
end

* PRBS7 at each rate (Mb/s), Q - QN written to eye_RATE. The times are kept
* as variables, because each tran starts a plot that hides older vectors.
* Steps of 1 Gb/s around the lane's 3.7 to 4.1 Gb/s keep the bench's time in
* CI down; the rate is interpolated between the two that bracket it.
set bits = $&prbs_bits
set runs = 0
alterparam pattern = 2
foreach rate 2000 3000 4000 5000 6000
  let unit = 1e-6 / $rate
  let stop = $bits * unit
  let step = unit / 10
  set unit = $&unit
  set stop = $&stop
  set step = $&step
  alterparam ui = $unit
  reset
  tran $step $stop 0 $step
  let dout = v(Q) - v(QN)
  wrdata eye_$rate dout
  let count = $runs + 1
  set runs = $&count
end
echo "eye_runs = $runs"
.endc

.end
