Case 1 study: ls_up static VDDH current with always-on default devices
* Study deck for review case 1, not the cell. The ls_up here is the plan's
* schematic with plain sizes. run.sh rewrites the corner lines below.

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

Vdd VDD 0 {vdd}
Va A 0 PWL(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0)

* plan's cell, default gates tied to the rails
Vddh VDDH 0 {vddh}
Vweakn WKN 0 {vddh}
Xplan A X XB VDD VDDH 0 WKN 0 ls_up_study
Cx X 0 5f

* same cell with its default devices switched off
Vddhoff VDDHOFF 0 {vddh}
Xoff A XOFF XBOFF VDD VDDHOFF 0 0 VDDHOFF ls_up_study
Cxoff XOFF 0 5f

.control
set num_threads=1
save all @n.xplan.xmwd.nsg13_hv_nmos[ids] @n.xplan.xmwu.nsg13_hv_pmos[ids]
tran 2n 8u
meas tran i_vddh_a1 avg i(Vddh) from=4u to=4.9u
meas tran i_vddh_a0 avg i(Vddh) from=7u to=7.9u
meas tran i_pull_down find @n.xplan.xmwd.nsg13_hv_nmos[ids] at=4.5u
meas tran i_pull_up find @n.xplan.xmwu.nsg13_hv_pmos[ids] at=4.5u
meas tran x_a1 find v(X) at=4.5u
meas tran i_off_a1 avg i(Vddhoff) from=4u to=4.9u
meas tran i_off_a0 avg i(Vddhoff) from=7u to=7.9u
meas tran x_off_a1 find v(XOFF) at=4.5u
let a1_na = abs(1e9*i_vddh_a1)
let a0_na = abs(1e9*i_vddh_a0)
let down_na = abs(1e9*i_pull_down)
let up_na = abs(1e9*i_pull_up)
let static_na = max(a1_na, a0_na)
let off_a1_na = abs(1e9*i_off_a1)
let off_a0_na = abs(1e9*i_off_a0)
let static_off_na = max(off_a1_na, off_a0_na)
echo "x_a1_v = $&x_a1"
echo "i_vddh_a1_na = $&a1_na"
echo "i_vddh_a0_na = $&a0_na"
echo "i_default_down_na = $&down_na"
echo "i_default_up_na = $&up_na"
echo "ls_up_static_na = $&static_na"
echo "x_a1_defaults_off_v = $&x_off_a1"
echo "ls_up_static_defaults_off_na = $&static_off_na"
.endc

.end
