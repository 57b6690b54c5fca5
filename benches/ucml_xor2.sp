ucml_xor2 swing, tail current, delays and headroom, biased from an ideal replica fixture (no ucml_bias yet)
* The fixture stands in for ucml_bias: an ideal 50 uA source into a diode of
* five tail fingers gives VBN, and a bounded ideal amplifier (gain 200) moves
* VBP until a replica half circuit carrying the whole tail drops vsw from VDD.
* The replica's devices are those of ucml_buf at the same design point.

.param vsw = 0.34
.param iref = 50u
.param cwire = 2f
.param tedge = 20p
.param tedgeb = 50p

Vdd VDD 0 {vdd}

* bias fixture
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

* second mirror on a reference 5% above the replica's
Iref2 VDD VBN2 {1.05*iref}
XMmirror2 VBN2 VBN2 0 0 sg13_lv_nmos w=5u l=0.5u ng=5

* one buffer stage at the design point, as driver and as load
.subckt stage A AN Z ZN VBN VBP VDD
XMpair1 ZN A T 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMpair2 Z AN T 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMtail T VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
XMload1 Z VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMload2 ZN VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
.ends

* the feed-through pair held at static CML levels
Vfeed FEED 0 {vdd}
Vfeedn FEEDN 0 {vdd-vsw}

* static copies for the swing, B low and B high, each with a full CML step on A
Va A 0 PWL(0 {vdd-vsw} 1n {vdd-vsw} {1n+tedge} {vdd})
Van AN 0 PWL(0 {vdd} 1n {vdd} {1n+tedge} {vdd-vsw})
Vhigh HIGH 0 {vdd}
Vsup0 VDD SUP0 0
Xlow A AN 0 HIGH Z0 ZN0 VBN VBP SUP0 0 FEED FEEDN ucml_xor2
Vsup1 VDD SUP1 0
Xhigh A AN HIGH 0 Z1 ZN1 VBN VBP SUP1 0 FEED FEEDN ucml_xor2

* the same two with the 5% heavier tail
Xlowoff A AN 0 HIGH Z2 ZN2 VBN2 VBP VDD 0 FEED FEEDN ucml_xor2
Xhighoff A AN HIGH 0 Z3 ZN3 VBN2 VBP VDD 0 FEED FEEDN ucml_xor2

* Delay copy: A from a stage on an ideal step, B from a CMOS ramp, each output
* loaded by one stage and 2 fF of wire. The inputs take each of the eight
* (input, other input, edge) cases once, one event a nanosecond, and Z
* toggles at every event: (A, B) = 00, 10, 11, 01, 00, 01, 11, 10, 00.
Vin IN 0 PWL(0 {vdd-vsw} 1n {vdd-vsw} {1n+tedge} {vdd} 3n {vdd} {3n+tedge} {vdd-vsw}
+ 6n {vdd-vsw} {6n+tedge} {vdd} 8n {vdd} {8n+tedge} {vdd-vsw})
Vinn INN 0 PWL(0 {vdd} 1n {vdd} {1n+tedge} {vdd-vsw} 3n {vdd-vsw} {3n+tedge} {vdd}
+ 6n {vdd} {6n+tedge} {vdd-vsw} 8n {vdd-vsw} {8n+tedge} {vdd})
Xdriver IN INN DA DAN VBN VBP VDD stage
Cwirea DA 0 {cwire}
Cwirean DAN 0 {cwire}
Vb DB 0 PWL(0 0 2n 0 {2n+tedgeb} {vdd} 4n {vdd} {4n+tedgeb} 0
+ 5n 0 {5n+tedgeb} {vdd} 7n {vdd} {7n+tedgeb} 0)
Vbn DBN 0 PWL(0 {vdd} 2n {vdd} {2n+tedgeb} 0 4n 0 {4n+tedgeb} {vdd}
+ 5n {vdd} {5n+tedgeb} 0 7n 0 {7n+tedgeb} {vdd})
Xdut DA DAN DB DBN DZ DZN VBN VBP VDD 0 FEED FEEDN ucml_xor2
Cwirez DZ 0 {cwire}
Cwirezn DZN 0 {cwire}
Xload DZ DZN LZ LZN VBN VBP VDD stage

* Probes for the operating point of the conducting path of Xhigh before the
* step (A low, B high, so MN2, MN5 and MP2 carry the tail): copies of its
* load, top pair device, switch and tail at the same terminal voltages, so
* that their model figures can be read on an extracted netlist too.
Eloadd PLD 0 ZN1 0 1
XMprobeload PLD VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
Epaird PPD 0 ZN1 0 1
Epairs PPS 0 xhigh.S1 0 1
XMprobepair PPD VDD PPS 0 sg13_lv_nmos w=4u l=0.13u ng=4
Eswitchd PSD 0 xhigh.S1 0 1
Eswitchs PSS 0 xhigh.T 0 1
XMprobeswitch PSD VDD PSS 0 sg13_lv_nmos w=9u l=0.13u ng=9
Etaild PTD 0 xhigh.T 0 1
XMprobetail PTD VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
.save all @n.xmprobeload.nsg13_lv_pmos[vth] @n.xmprobeload.nsg13_lv_pmos[vdss]
+ @n.xmprobepair.nsg13_lv_nmos[vdss] @n.xmprobeswitch.nsg13_lv_nmos[vdss]
+ @n.xmprobetail.nsg13_lv_nmos[vdss]

.tran 2p 9n

* swing, the least of both outputs in both B states
.meas tran z0_low_v find v(Z0) at=0.95n
.meas tran zn0_high_v find v(ZN0) at=0.95n
.meas tran z0_high_v find v(Z0) at=4.9n
.meas tran zn0_low_v find v(ZN0) at=4.9n
.meas tran z1_high_v find v(Z1) at=0.95n
.meas tran zn1_low_v find v(ZN1) at=0.95n
.meas tran z1_low_v find v(Z1) at=4.9n
.meas tran zn1_high_v find v(ZN1) at=4.9n
.meas tran swing_b0_v param='min(z0_high_v - z0_low_v, zn0_high_v - zn0_low_v)'
.meas tran swing_b1_v param='min(z1_high_v - z1_low_v, zn1_high_v - zn1_low_v)'
.meas tran swing_v param='min(swing_b0_v, swing_b1_v)'

.meas tran z2_low_v find v(Z2) at=0.95n
.meas tran zn2_high_v find v(ZN2) at=0.95n
.meas tran z2_high_v find v(Z2) at=4.9n
.meas tran zn2_low_v find v(ZN2) at=4.9n
.meas tran z3_high_v find v(Z3) at=0.95n
.meas tran zn3_low_v find v(ZN3) at=0.95n
.meas tran z3_low_v find v(Z3) at=4.9n
.meas tran zn3_high_v find v(ZN3) at=4.9n
.meas tran swing_offset_b0_v param='min(z2_high_v - z2_low_v, zn2_high_v - zn2_low_v)'
.meas tran swing_offset_b1_v param='min(z3_high_v - z3_low_v, zn3_high_v - zn3_low_v)'
.meas tran swing_offset_v param='min(swing_offset_b0_v, swing_offset_b1_v)'

* a cell's supply current is its tail current
.meas tran tail_b0_ua avg par('i(Vsup0)*1e6') from=4n to=4.9n
.meas tran tail_b1_ua avg par('i(Vsup1)*1e6') from=4n to=4.9n

* Delays between zero crossings of the differential signals, B from half VDD.
* Each is named by its input, the other input's level and Z's edge.
.meas tran a_b0_rise_s trig par('v(DA) - v(DAN)') val=0 rise=1 targ par('v(DZ) - v(DZN)') val=0 rise=1
.meas tran b_a1_fall_s trig v(DB) val={vdd/2} rise=1 targ par('v(DZ) - v(DZN)') val=0 fall=1
.meas tran a_b1_rise_s trig par('v(DA) - v(DAN)') val=0 fall=1 targ par('v(DZ) - v(DZN)') val=0 rise=2
.meas tran b_a0_fall_s trig v(DB) val={vdd/2} fall=1 targ par('v(DZ) - v(DZN)') val=0 fall=2
.meas tran b_a0_rise_s trig v(DB) val={vdd/2} rise=2 targ par('v(DZ) - v(DZN)') val=0 rise=3
.meas tran a_b1_fall_s trig par('v(DA) - v(DAN)') val=0 rise=2 targ par('v(DZ) - v(DZN)') val=0 fall=3
.meas tran b_a1_rise_s trig v(DB) val={vdd/2} fall=2 targ par('v(DZ) - v(DZN)') val=0 rise=4
.meas tran a_b0_fall_s trig par('v(DA) - v(DAN)') val=0 fall=2 targ par('v(DZ) - v(DZN)') val=0 fall=4
.meas tran delay_a_b0_rise_ps param='a_b0_rise_s*1e12'
.meas tran delay_a_b0_fall_ps param='a_b0_fall_s*1e12'
.meas tran delay_a_b1_rise_ps param='a_b1_rise_s*1e12'
.meas tran delay_a_b1_fall_ps param='a_b1_fall_s*1e12'
.meas tran delay_b_a0_rise_ps param='b_a0_rise_s*1e12'
.meas tran delay_b_a0_fall_ps param='b_a0_fall_s*1e12'
.meas tran delay_b_a1_rise_ps param='b_a1_rise_s*1e12'
.meas tran delay_b_a1_fall_ps param='b_a1_fall_s*1e12'

* headroom of the conducting path, each Vds less its Vdsat; the switch in triode
.meas tran load_vsd_v find par('v(VDD) - v(ZN1)') at=0.95n
.meas tran load_vsg_v find par('v(VDD) - v(VBP)') at=0.95n
.meas tran load_vth_v find @n.xmprobeload.nsg13_lv_pmos[vth] at=0.95n
.meas tran load_vov_v param='load_vsg_v - load_vth_v'
.meas tran load_vdsat_v find @n.xmprobeload.nsg13_lv_pmos[vdss] at=0.95n
.meas tran pair_vds_v find par('v(ZN1) - v(xhigh.S1)') at=0.95n
.meas tran pair_vdsat_v find @n.xmprobepair.nsg13_lv_nmos[vdss] at=0.95n
.meas tran pair_margin_v param='pair_vds_v - pair_vdsat_v'
.meas tran switch_vds_v find par('v(xhigh.S1) - v(xhigh.T)') at=0.95n
.meas tran switch_vdsat_v find @n.xmprobeswitch.nsg13_lv_nmos[vdss] at=0.95n
.meas tran tail_vds_v find v(xhigh.T) at=0.95n
.meas tran tail_vdsat_v find @n.xmprobetail.nsg13_lv_nmos[vdss] at=0.95n
.meas tran tail_margin_v param='tail_vds_v - tail_vdsat_v'

.end
