Case 3 study: ls_up falling edge with A driven by an ls_dn output inverter
* Study deck for review case 3, not the cell. X starts high and A falls, so the
* complement pull-down sinks the latch current through A's driver. The driver
* is an sg13_lv inverter of about 3 kOhm pull-down at ss, 125 C, VDD 1.08 V.
* Each cell is run with its default devices as the plan draws them and with
* them switched off, as they are while VDD is present once case 1 is fixed.

.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.param vdd = 1.08
.param vddh = 3.6

.param wpd = 2u
.param lpd = 0.45u
.param wlatch = 0.5u
.param llatch = 0.4u
.param wweak = 0.3u
.param lweak = 10u
.param wdrvn = 0.42u
.param wdrvp = 1u
.param cx = 10f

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

.subckt driver IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_lv_nmos w={wdrvn} l=0.13u
XMp OUT IN VDD VDD sg13_lv_pmos w={wdrvp} l=0.13u
.ends

Vdd VDD 0 {vdd}
Vddh VDDH 0 {vddh}

* EN falls at 10 ns, ideal and through the driver
Va A 0 PWL(0 {vdd} 10n {vdd} 11n 0)
Vd D 0 PWL(0 0 10n 0 11n {vdd})
Xdrvplan D APLAN VDD 0 driver
Xdrvoff D AOFF VDD 0 driver

* plan's cell
Xplan A XPI XBPI VDD VDDH 0 VDDH 0 ls_up_study
Xplandrv APLAN XPD XBPD VDD VDDH 0 VDDH 0 ls_up_study

* default devices off
Xoff A XOI XBOI VDD VDDH 0 0 VDDH ls_up_study
Xoffdrv AOFF XOD XBOD VDD VDDH 0 0 VDDH ls_up_study

* driver pull-down resistance at 0.1 V
Vprobe PR 0 0.1
XMprobe PR VDD 0 0 sg13_lv_nmos w={wdrvn} l=0.13u

Cpi XPI 0 {cx}
Cpd XPD 0 {cx}
Coi XOI 0 {cx}
Cod XOD 0 {cx}
.ic v(XPI)={vddh} v(XBPI)=0 v(XPD)={vddh} v(XBPD)=0
.ic v(XOI)={vddh} v(XBOI)=0 v(XOD)={vddh} v(XBOD)=0

.control
set num_threads=1
foreach t 125 -40
  if $t gt 0
    set tag = hot
  else
    set tag = cold
  end

  * stated pull-down width, switch time from A to X at half swing
  alterparam wpd = 2u
  reset
  option temp = $t
  tran 0.1n 300n
  let vhalf = mean(v(VDDH))/2
  let vin = mean(v(VDD))/2
  let r_driver = -0.1/mean(i(Vprobe))
  meas tran a_plan max v(APLAN) from=12n to=299n
  meas tran a_off max v(AOFF) from=12n to=299n
  meas tran x_pd find v(XPD) at=299n
  meas tran x_od find v(XOD) at=299n
  let plan_ideal = -1
  let plan_driver = -1
  let off_ideal = -1
  let off_driver = -1
  meas tran plan_ideal trig v(A) val=vin fall=1 targ v(XPI) val=vhalf fall=1
  meas tran plan_driver trig v(APLAN) val=vin fall=1 targ v(XPD) val=vhalf fall=1
  meas tran off_ideal trig v(A) val=vin fall=1 targ v(XOI) val=vhalf fall=1
  meas tran off_driver trig v(AOFF) val=vin fall=1 targ v(XOD) val=vhalf fall=1
  echo "r_driver_ohm_$tag = $&r_driver"
  echo "a_rise_plan_v_$tag = $&a_plan"
  echo "a_rise_off_v_$tag = $&a_off"
  echo "x_plan_driver_v_$tag = $&x_pd"
  echo "x_off_driver_v_$tag = $&x_od"
  foreach run plan_ideal plan_driver off_ideal off_driver
    let ns = 1e9*$run
    if $run lt 0
      echo "switch_{$run}_ns_$tag = none"
    else
      echo "switch_{$run}_ns_$tag = $&ns"
    end
  end

  * plan's cell with wider pull-downs
  foreach w 3u 4u
    alterparam wpd = $w
    reset
    option temp = $t
    tran 0.1n 300n
    let vhalf = mean(v(VDDH))/2
    let vin = mean(v(VDD))/2
    meas tran plan_ideal trig v(A) val=vin fall=1 targ v(XPI) val=vhalf fall=1
    meas tran plan_driver trig v(APLAN) val=vin fall=1 targ v(XPD) val=vhalf fall=1
    let ideal_ns = 1e9*plan_ideal
    let driver_ns = 1e9*plan_driver
    echo "switch_plan_ideal_ns_w{$w}_$tag = $&ideal_ns"
    echo "switch_plan_driver_ns_w{$w}_$tag = $&driver_ns"
  end

  * smallest pull-down width that still switches X, defaults off
  set wc_ideal = 0
  set wc_driver = 0
  foreach w 0.3u 0.4u 0.5u 0.6u 0.7u 0.8u 0.9u 1u 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 1.9u 2u 2.2u 2.4u 2.6u 2.8u 3u 3.5u 4u
    alterparam wpd = $w
    reset
    option temp = $t
    tran 0.2n 300n
    let vhalf = mean(v(VDDH))/2
    meas tran x_oi find v(XOI) at=299n
    meas tran x_od find v(XOD) at=299n
    if ($wc_ideal eq 0) and (x_oi lt vhalf)
      set wc_ideal = $w
    end
    if ($wc_driver eq 0) and (x_od lt vhalf)
      set wc_driver = $w
      break
    end
  end
  let wc_ideal_um = 1e6*$wc_ideal
  let wc_driver_um = 1e6*$wc_driver
  echo "w_crit_off_ideal_um_$tag = $&wc_ideal_um"
  if $wc_driver eq 0
    echo "w_crit_off_driver_um_$tag = none up to 4"
  else
    echo "w_crit_off_driver_um_$tag = $&wc_driver_um"
  end

  * smallest driver pull-down that lets X switch at the stated width
  alterparam wpd = 2u
  set wd_min = 0
  foreach wd 0.42u 0.6u 0.8u 1u 1.2u 1.6u 2u 3u
    alterparam wdrvn = $wd
    reset
    option temp = $t
    tran 0.2n 300n
    let vhalf = mean(v(VDDH))/2
    meas tran x_od find v(XOD) at=299n
    if x_od lt vhalf
      set wd_min = $wd
      let r_min = -0.1/mean(i(Vprobe))
      break
    end
  end
  alterparam wdrvn = 0.42u
  let wd_min_um = 1e6*$wd_min
  echo "w_driver_min_um_$tag = $&wd_min_um"
  echo "r_driver_max_ohm_$tag = $&r_min"
end
.endc

.end
