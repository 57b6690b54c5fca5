Case 4 study: ls_up contention at VDD 1.08 V, VDDH 3.6 V, 125 C against -40 C
* Study deck for review case 4, not the cell. A is ideal, as in the plan's
* contention bench. Both edges are run on the plan's cell and on the same cell
* with its default devices off. run.sh rewrites the corner line below.

.lib cornerMOShv.lib mos_ss
.param vdd = 1.08
.param vddh = 3.6

.param wpd = 2u
.param lpd = 0.45u
.param wlatch = 0.5u
.param llatch = 0.4u
.param wweak = 0.3u
.param lweak = 10u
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

Vdd VDD 0 {vdd}
Vddh VDDH 0 {vddh}

* A rises or falls at 10 ns
Vrise AR 0 PWL(0 0 10n 0 11n {vdd})
Vfall AF 0 PWL(0 {vdd} 10n {vdd} 11n 0)

Xplanrise AR XPR XBPR VDD VDDH 0 VDDH 0 ls_up_study
Xplanfall AF XPF XBPF VDD VDDH 0 VDDH 0 ls_up_study
Xoffrise AR XOR XBOR VDD VDDH 0 0 VDDH ls_up_study
Xofffall AF XOF XBOF VDD VDDH 0 0 VDDH ls_up_study
Cpr XPR 0 {cx}
Cpf XPF 0 {cx}
Cor XOR 0 {cx}
Cof XOF 0 {cx}
.ic v(XPR)=0 v(XBPR)={vddh} v(XOR)=0 v(XBOR)={vddh}
.ic v(XPF)={vddh} v(XBPF)=0 v(XOF)={vddh} v(XBOF)=0

* pull-down and latch pmos at mid-swing, where they fight
Vnd ND 0 {vddh/2}
XMnprobe ND VDD 0 0 sg13_hv_nmos w={wpd} l={lpd}
Vpd PD 0 {vddh/2}
XMpprobe PD 0 VDDH VDDH sg13_hv_pmos w={wlatch} l={llatch}

.control
set num_threads=1
save all @n.xmnprobe.nsg13_hv_nmos[vth]
foreach t 125 -40
  if $t gt 0
    set tag = hot
  else
    set tag = cold
  end

  reset
  option temp = $t
  op
  let vth = @n.xmnprobe.nsg13_hv_nmos[vth]
  let vov = v(VDD) - vth
  let i_n = -i(Vnd)*1e6
  let i_p = i(Vpd)*1e6
  echo "pull_down_vth_v_$tag = $&vth"
  echo "pull_down_overdrive_v_$tag = $&vov"
  echo "pull_down_ua_$tag = $&i_n"
  echo "latch_pmos_ua_$tag = $&i_p"

  * stated pull-down width, switch time from A to X at half swing
  alterparam wpd = 2u
  reset
  option temp = $t
  tran 0.1n 300n
  let vhalf = mean(v(VDDH))/2
  let vin = mean(v(VDD))/2
  let plan_rise = -1
  let plan_fall = -1
  let off_rise = -1
  let off_fall = -1
  meas tran plan_rise trig v(AR) val=vin rise=1 targ v(XPR) val=vhalf rise=1
  meas tran plan_fall trig v(AF) val=vin fall=1 targ v(XPF) val=vhalf fall=1
  meas tran off_rise trig v(AR) val=vin rise=1 targ v(XOR) val=vhalf rise=1
  meas tran off_fall trig v(AF) val=vin fall=1 targ v(XOF) val=vhalf fall=1
  foreach run plan_rise plan_fall off_rise off_fall
    let ns = 1e9*$run
    if $run lt 0
      echo "switch_{$run}_ns_$tag = none"
    else
      echo "switch_{$run}_ns_$tag = $&ns"
    end
  end

  * smallest pull-down width that switches X on each edge
  set wc_pr = 0
  set wc_pf = 0
  set wc_or = 0
  set wc_of = 0
  foreach w 0.3u 0.4u 0.5u 0.6u 0.7u 0.8u 0.9u 1u 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 1.9u 2u 2.1u 2.2u 2.3u 2.4u 2.5u 2.6u 2.8u 3u 3.5u 4u
    alterparam wpd = $w
    reset
    option temp = $t
    tran 0.2n 300n
    let vhalf = mean(v(VDDH))/2
    meas tran x_pr find v(XPR) at=299n
    meas tran x_pf find v(XPF) at=299n
    meas tran x_or find v(XOR) at=299n
    meas tran x_of find v(XOF) at=299n
    if ($wc_pr eq 0) and (x_pr gt vhalf)
      set wc_pr = $w
    end
    if ($wc_pf eq 0) and (x_pf lt vhalf)
      set wc_pf = $w
    end
    if ($wc_or eq 0) and (x_or gt vhalf)
      set wc_or = $w
    end
    if ($wc_of eq 0) and (x_of lt vhalf)
      set wc_of = $w
    end
    if ($wc_pr ne 0) and ($wc_pf ne 0) and ($wc_or ne 0) and ($wc_of ne 0)
      break
    end
  end
  alterparam wpd = 2u
  let wc_pr_um = 1e6*$wc_pr
  let wc_pf_um = 1e6*$wc_pf
  let wc_or_um = 1e6*$wc_or
  let wc_of_um = 1e6*$wc_of
  echo "w_crit_plan_rise_um_$tag = $&wc_pr_um"
  echo "w_crit_plan_fall_um_$tag = $&wc_pf_um"
  echo "w_crit_off_rise_um_$tag = $&wc_or_um"
  echo "w_crit_off_fall_um_$tag = $&wc_of_um"
end
.endc

.end
