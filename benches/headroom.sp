Operating point of every stacked device of @CELL@ at @CORNER@, biased from an ideal replica fixture (no ucml_bias yet)
* Words between @ signs are filled in by python -m ucslices headroom. Each
* copy of the cell holds one input state at static CML and CMOS levels, and
* draws its supply through its own sources, so its current is its own.

.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param vdd = @VDD@
.param vsw = 0.34
.param iref = 50u

.include @NETLIST@

Vdd VDD 0 {vdd}

* bias fixture, as in benches/ucml_buf.sp
Iref VDD VBN {iref}
XMmirror VBN VBN 0 0 sg13_lv_nmos w=5u l=0.5u ng=5
XMrload R VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMrpair R VDD RT 0 sg13_lv_nmos w=4u l=0.13u ng=4
XMrtail RT VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
Bamp VBPA 0 V = max(0, min(v(VDD), 0.6 + 200*(v(R) - (v(VDD) - vsw))))
Rpole VBPA VBP 100k
Cpole VBP 0 1p

* static levels
Vhigh HIGH 0 {vdd}
Vlow LOW 0 {vdd-vsw}
Vzero ZERO 0 0

@COPIES@

.control
set num_threads=1
op
echo "vbp_v = $&v(VBP)"
echo "vbn_v = $&v(VBN)"
@PRINTS@
.endc

.end
