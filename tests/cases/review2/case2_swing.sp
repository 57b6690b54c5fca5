Case 2 study: ucml_buf swing with a 5% tail offset, VBP floor of the plan's OTA
* Study deck for review case 2, not a sign-off bench. The plan's loads are
* drawn for 2.5 kOhm at ss, 125 C with VBP at 0.30 V, the project's loads are
* those of cells/ucml_buf.cdl. run.sh rewrites the corner lines below.

.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd = 1.08

.param vsw = 0.3
.param ibias = 120u
.param offset = 1.05
.param wpair = 4u
.param wtail = 4u
.param ltail = 0.5u
.param wplan = 4.1u
.param wown = 2u
.param vbpfloor = 0.3

.subckt buf A AN Z ZN VBN VBP VDD VSS wload=2u wt=4u
XMn1 ZN A T VSS sg13_lv_nmos w={wpair} l=0.13u ng=4
XMn2 Z AN T VSS sg13_lv_nmos w={wpair} l=0.13u ng=4
XMtail T VBN VSS VSS sg13_lv_nmos w={wt} l={ltail} ng=4
XMp1 Z VBP VDD VDD sg13_lv_pmos w={wload} l=0.13u ng=4
XMp2 ZN VBP VDD VDD sg13_lv_pmos w={wload} l=0.13u ng=4
.ends

* The ideal amplifier sets VBP so that the replica drops vsw, but never below
* vbpmin, which stands for the output floor of the OTA.
.subckt replica R VBN VBP VDD VSS TS wload=2u vbpmin=0
XMload R VBP VDD VDD sg13_lv_pmos w={wload} l=0.13u ng=4
XMpair R VDD RT VSS sg13_lv_nmos w={wpair} l=0.13u ng=4
XMtail RT VBN TS VSS sg13_lv_nmos w={wtail} l={ltail} ng=4
Bamp VBP VSS V = max(vbpmin, min(v(VDD), 0.6 + 1000*(v(R) - (v(VDD) - vsw))))
.ends

Vdd VDD 0 {vdd}
Va A 0 {vdd}
Van AN 0 {vdd-vsw}

* VBN holds the plan replica's tail at exactly ibias. The offset gates get a
* tail 5% wider on the same VBN.
Bvbn VBN 0 V = 0.6 + 1e6*(ibias - i(Vsense))
Vsense TSP 0 0

* plan sizing, VBP floored at 0.30 V
Xrplan RP VBN VBPP VDD 0 TSP replica wload={wplan} vbpmin={vbpfloor}
Xplan A AN ZP ZNP VBN VBPP VDD 0 buf wload={wplan} wt={wtail}
Xplanoff A AN ZPO ZNPO VBN VBPP VDD 0 buf wload={wplan} wt={offset*wtail}

* project sizing, VBP free
Xrown RO VBN VBPO VDD 0 0 replica wload={wown} vbpmin=0
Xown A AN ZO ZNO VBN VBPO VDD 0 buf wload={wown} wt={wtail}
Xownoff A AN ZOO ZNOO VBN VBPO VDD 0 buf wload={wown} wt={offset*wtail}

* project sizing behind the plan's OTA floor
Xrfloor RF VBN VBPF VDD 0 0 replica wload={wown} vbpmin={vbpfloor}
Xflooroff A AN ZFO ZNFO VBN VBPF VDD 0 buf wload={wown} wt={offset*wtail}

* plan load alone at VBP = 0.30 V and 0.30 V across it
Vrg RG 0 {vbpfloor}
Vrd RD 0 {vdd-vsw}
XMrprobe RD RG VDD VDD sg13_lv_pmos w={wplan} l=0.13u ng=4

* load probe of the plan's offset gate, conducting side
Eprobe PD 0 ZNPO 0 1
XMprobe PD VBPP VDD VDD sg13_lv_pmos w={wplan} l=0.13u ng=4

.control
set num_threads=1
save all @n.xmprobe.nsg13_lv_pmos[vdss]
op
let replica_ua = 1e6*i(Vsense)
let load_r_plan_ohm = (v(VDD) - v(RD))/i(Vrd)
let vbp_plan_v = v(VBPP)
let swing_plan_v = v(ZP) - v(ZNP)
let swing_offset_plan_v = v(ZPO) - v(ZNPO)
let load_vsd_plan_v = v(VDD) - v(ZNPO)
let load_vdsat_plan_v = @n.xmprobe.nsg13_lv_pmos[vdss]
let vbp_own_v = v(VBPO)
let swing_own_v = v(ZO) - v(ZNO)
let swing_offset_own_v = v(ZOO) - v(ZNOO)
let vbp_own_floor_v = v(VBPF)
let swing_offset_own_floor_v = v(ZFO) - v(ZNFO)
echo "replica_ua = $&replica_ua"
echo "load_r_plan_ohm = $&load_r_plan_ohm"
echo "vbp_plan_v = $&vbp_plan_v"
echo "swing_plan_v = $&swing_plan_v"
echo "swing_offset_plan_v = $&swing_offset_plan_v"
echo "load_vsd_plan_v = $&load_vsd_plan_v"
echo "load_vdsat_plan_v = $&load_vdsat_plan_v"
echo "vbp_own_v = $&vbp_own_v"
echo "swing_own_v = $&swing_own_v"
echo "swing_offset_own_v = $&swing_offset_own_v"
echo "vbp_own_floor_v = $&vbp_own_floor_v"
echo "swing_offset_own_floor_v = $&swing_offset_own_floor_v"
.endc

.end
