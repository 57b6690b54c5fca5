ucml_buf swing and tail current, biased from an ideal replica fixture (no ucml_bias yet)
* The fixture stands in for ucml_bias: an ideal 50 uA source into a diode of
* five tail fingers gives VBN, and a bounded ideal amplifier (gain 200) moves
* VBP until a replica half circuit carrying the whole tail drops vsw from VDD.
* The replica's devices are copies of those in cells/ucml_buf.cdl.

.param vsw = 0.34
.param iref = 50u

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

* full CML step on the input, 20 ps edges
Va A 0 PWL(0 {vdd-vsw} 1n {vdd-vsw} 1.02n {vdd})
Van AN 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-vsw})

* DUT on the replica's bias, supply current read through Vsup
Vsup VDD SUP 0
Xdut A AN Z ZN VBN VBP SUP 0 ucml_buf

* same cell with the 5% heavier tail
Vsup2 VDD SUP2 0
Xoffset A AN Z2 ZN2 VBN2 VBP SUP2 0 ucml_buf

* third copy on a static 0.25 V input, with a probe copy of its conducting
* pair device to read the share of the tail that the pair steers
Vsteera SA 0 {vdd}
Vsteeran SAN 0 {vdd-0.25}
Vsup3 VDD SUP3 0
Xsteer SA SAN SZ SZN VBN VBP SUP3 0 ucml_buf
Esteerd SPE 0 SZN 0 1
Vsteerprobe SPE SPD 0
Esteers SPS 0 xsteer.T 0 1
XMprobesteer SPD SA SPS 0 sg13_lv_nmos w=4u l=0.13u ng=4

* A chain of six copies, each on the one before, settles to the swing at which
* a gate's output just repeats its input. The last one's conducting device is
* probed for its share of the tail at that swing.
Xchain1 Z ZN C1 C1N VBN VBP VDD 0 ucml_buf
Xchain2 C1 C1N C2 C2N VBN VBP VDD 0 ucml_buf
Xchain3 C2 C2N C3 C3N VBN VBP VDD 0 ucml_buf
Xchain4 C3 C3N C4 C4N VBN VBP VDD 0 ucml_buf
Xchain5 C4 C4N C5 C5N VBN VBP VDD 0 ucml_buf
Vsup6 VDD SUP6 0
Xchain6 C5 C5N C6 C6N VBN VBP SUP6 0 ucml_buf
Echaind CPE 0 C6 0 1
Vchainprobe CPE CPD 0
Echains CPS 0 xchain6.T 0 1
XMprobechain CPD C5N CPS 0 sg13_lv_nmos w=4u l=0.13u ng=4

* Probes for the operating point of the DUT's conducting side while Z is low:
* copies of its load, pair device and tail at the same terminal voltages, so
* that their model figures can be read on an extracted DUT too.
Eloadd PLD 0 Z 0 1
XMprobeload PLD VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
Epaird PPD 0 Z 0 1
Epairs PPS 0 xdut.T 0 1
XMprobepair PPD VDD PPS 0 sg13_lv_nmos w=4u l=0.13u ng=4
Etaild PTD 0 xdut.T 0 1
XMprobetail PTD VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
.save all @n.xmprobeload.nsg13_lv_pmos[vth] @n.xmprobeload.nsg13_lv_pmos[vdss]
+ @n.xmprobepair.nsg13_lv_nmos[vdss] @n.xmprobetail.nsg13_lv_nmos[vdss]

.tran 2p 4n

* outputs settled in each state
.meas tran z_low_v find v(Z) at=0.95n
.meas tran zn_high_v find v(ZN) at=0.95n
.meas tran z_high_v find v(Z) at=3.9n
.meas tran zn_low_v find v(ZN) at=3.9n
.meas tran swing_v param='min(z_high_v - z_low_v, zn_high_v - zn_low_v)'

.meas tran z2_low_v find v(Z2) at=0.95n
.meas tran zn2_high_v find v(ZN2) at=0.95n
.meas tran z2_high_v find v(Z2) at=3.9n
.meas tran zn2_low_v find v(ZN2) at=3.9n
.meas tran swing_offset_v param='min(z2_high_v - z2_low_v, zn2_high_v - zn2_low_v)'

.meas tran c6_low_v find v(C6) at=0.95n
.meas tran c6n_high_v find v(C6N) at=0.95n
.meas tran c6_high_v find v(C6) at=3.9n
.meas tran c6n_low_v find v(C6N) at=3.9n
.meas tran swing_chain_v param='min(c6_high_v - c6_low_v, c6n_high_v - c6n_low_v)'

* operating point with Z low: load in triode while its vsd stays under vsg - |vtp|
.meas tran load_vsd_v find par('v(VDD) - v(Z)') at=0.95n
.meas tran load_vsg_v find par('v(VDD) - v(VBP)') at=0.95n
.meas tran load_vth_v find @n.xmprobeload.nsg13_lv_pmos[vth] at=0.95n
.meas tran load_vov_v param='load_vsg_v - load_vth_v'
.meas tran load_vdsat_v find @n.xmprobeload.nsg13_lv_pmos[vdss] at=0.95n
.meas tran pair_vds_v find par('v(Z) - v(xdut.T)') at=0.95n
.meas tran pair_vdsat_v find @n.xmprobepair.nsg13_lv_nmos[vdss] at=0.95n
.meas tran tail_vds_v find v(xdut.T) at=0.95n
.meas tran tail_vdsat_v find @n.xmprobetail.nsg13_lv_nmos[vdss] at=0.95n
.meas tran vbp_v find v(VBP) at=0.95n

* a cell's supply current is its tail current
.meas tran tail_ua avg par('i(Vsup)*1e6') from=3n to=3.9n
.meas tran tail_offset_ua avg par('i(Vsup2)*1e6') from=3n to=3.9n
.meas tran steer_pct avg par('100*i(Vsteerprobe)/i(Vsup3)') from=3n to=3.9n
.meas tran steer_chain_pct avg par('100*i(Vchainprobe)/i(Vsup6)') from=0.5n to=0.95n

.end
