Case 5 study: ls_up output after VDD is lost while the latch holds a 1
* Study deck for review case 5, not the cell. Two benches run side by side.
* The first is the plan's ENECHO bench (VDD held at 0, VDDH ramped), the
* second starts with both supplies up and X high and then removes VDD and A.
* Each bench has the plan's cell, a cell without the weak pull-up, and a cell
* with no default devices at all. run.sh rewrites the corner lines below.

.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd = 1.2
.param vddh = 3.3

.param wpd = 2u
.param lpd = 0.45u
.param wlatch = 0.5u
.param llatch = 0.4u
.param wweak = 0.3u
.param lweak = 10u
.param cx = 5f
.param ckick = 10f
.param tramp = 10u
.param tloss = 2u
.param tfall = 100n

.subckt ls_up_study A X XB VDD VDDH VSS WKN WKP
* input pull-downs, the second one makes the complement from A
XMn1 XB A VSS VSS sg13_hv_nmos w={wpd} l={lpd}
XMn2 X VDD A VSS sg13_hv_nmos w={wpd} l={lpd}

* latch
XMp1 X XB VDDH VDDH sg13_hv_pmos w={wlatch} l={llatch}
XMp2 XB X VDDH VDDH sg13_hv_pmos w={wlatch} l={llatch}

* default devices
XMwd X WKN VSS VSS sg13_hv_nmos w={wweak} l={lweak}
XMwu XB WKP VDDH VDDH sg13_hv_pmos w={wweak} l={lweak}
.ends

* plan's bench: VDD and A at 0, VDDH ramped from 0
* A capacitor from VDDH to one latch node makes the latch come up in that
* state when nothing else decides it, which stands for each starting state.
Vddhr VDDHR 0 PWL(0 0 {tramp} {vddh})
Xplan1 0 XP1 XBP1 0 VDDHR 0 VDDHR 0 ls_up_study
Xplan0 0 XP0 XBP0 0 VDDHR 0 VDDHR 0 ls_up_study
Xnoup1 0 XN1 XBN1 0 VDDHR 0 VDDHR VDDHR ls_up_study
Xnoup0 0 XN0 XBN0 0 VDDHR 0 VDDHR VDDHR ls_up_study
Xbare1 0 XB1 XBB1 0 VDDHR 0 0 VDDHR ls_up_study
Xbare0 0 XB0 XBB0 0 VDDHR 0 0 VDDHR ls_up_study
Ckp1 VDDHR XP1 {ckick}
Ckp0 VDDHR XBP0 {ckick}
Ckn1 VDDHR XN1 {ckick}
Ckn0 VDDHR XBN0 {ckick}
Ckb1 VDDHR XB1 {ckick}
Ckb0 VDDHR XBB0 {ckick}

* VDD loss: both supplies up and A = 1, then VDD and A fall to 0 together
Vddh VDDH 0 {vddh}
Vdd VDD 0 PWL(0 {vdd} {tloss} {vdd} {tloss+tfall} 0)
Xplanl VDD XPL XBPL VDD VDDH 0 VDDH 0 ls_up_study
Xnoupl VDD XNL XBNL VDD VDDH 0 VDDH VDDH ls_up_study
Xbarel VDD XBL XBBL VDD VDDH 0 0 VDDH ls_up_study
Cpl XPL 0 {cx}
Cnl XNL 0 {cx}
Cbl XBL 0 {cx}

.control
set num_threads=1
tran 5n 12u
let tcheck = 2u + 100n + 1u
meas tran ramp_plan_from1 find v(XP1) at=11.9u
meas tran ramp_plan_from0 find v(XP0) at=11.9u
meas tran ramp_noup_from1 find v(XN1) at=11.9u
meas tran ramp_noup_from0 find v(XN0) at=11.9u
meas tran ramp_bare_from1 find v(XB1) at=11.9u
meas tran ramp_bare_from0 find v(XB0) at=11.9u
meas tran loss_plan_before find v(XPL) at=1.9u
meas tran loss_noup_before find v(XNL) at=1.9u
meas tran loss_plan find v(XPL) at=3.1u
meas tran loss_noup find v(XNL) at=3.1u
meas tran loss_bare find v(XBL) at=3.1u
meas tran loss_plan_fall trig v(VDD) val=0.6 fall=1 targ v(XPL) val=0.33 fall=1
let fall_ns = 1e9*loss_plan_fall
echo "ramp_x_plan_from_1_v = $&ramp_plan_from1"
echo "ramp_x_plan_from_0_v = $&ramp_plan_from0"
echo "ramp_x_no_pull_up_from_1_v = $&ramp_noup_from1"
echo "ramp_x_no_pull_up_from_0_v = $&ramp_noup_from0"
echo "ramp_x_no_defaults_from_1_v = $&ramp_bare_from1"
echo "ramp_x_no_defaults_from_0_v = $&ramp_bare_from0"
echo "loss_x_plan_before_v = $&loss_plan_before"
echo "loss_x_no_pull_up_before_v = $&loss_noup_before"
echo "loss_x_plan_1us_v = $&loss_plan"
echo "loss_x_no_pull_up_1us_v = $&loss_noup"
echo "loss_x_no_defaults_1us_v = $&loss_bare"
echo "loss_plan_to_0p33_ns = $&fall_ns"
.endc

.end
