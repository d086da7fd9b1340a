* powerdown_decoder: the decoder's transistors alone, PD high, CK from the clock gate, CODE changing at 225 MS/s, no LO
.include $ROOT/build/decoder/pacmix_decoder.spice
.include $ROOT/build/stimuli/powerdown.sp
.include $ROOT/build/stimuli/powerdown_code.sp
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK GATE
* Only CK for the decoder: the channel's analysis counts the gate's current.
XCLK clk pd ck ckb vdd 0 pacmix_clkgate
* the core's 300 um spine and the wiring among the flops (spice/pacmix_core.sp, spice/pacmix_i.sp)
CWCK ck 0 172f

* DECODER
* Its supply and its PD input through ammeters of their own; T and B into the latches' inputs and wire.
VADEC vdd vdec 0
VAPDDEC pd pddec 0
XDEC ck pddec code0 code1 code2 code3 code4 code5 code6 code7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 0 0 vdec vdec pacmix_decoder
CT0 t0 0 45f
CT1 t1 0 45f
CT2 t2 0 45f
CT3 t3 0 45f
CT4 t4 0 45f
CT5 t5 0 45f
CT6 t6 0 45f
CT7 t7 0 45f
CT8 t8 0 45f
CT9 t9 0 45f
CT10 t10 0 45f
CT11 t11 0 45f
CT12 t12 0 45f
CT13 t13 0 45f
CT14 t14 0 45f
CB0 b0 0 45f
CB1 b1 0 45f
CB2 b2 0 45f
CB3 b3 0 45f

* CLK, PD
* as in the channel (benches/drivers.sp): clkinv_8, input inverted; PD high from t = 0 through buf_8
VCLKIN clk_in 0 pulse({vdd} 0 {tclk0-tedge_clk/2-tclk_drv} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
XDRVCLK clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkinv_8
XDRVPD vbench 0 0 vbench vbench pd sky130_fd_sc_hd__buf_8

* CODE0..CODE7
* inv_1 each on the bench supply, ammeters on the pin side
XDRVC0 cin0 0 0 vbench vbench cout0 sky130_fd_sc_hd__inv_1
XDRVC1 cin1 0 0 vbench vbench cout1 sky130_fd_sc_hd__inv_1
XDRVC2 cin2 0 0 vbench vbench cout2 sky130_fd_sc_hd__inv_1
XDRVC3 cin3 0 0 vbench vbench cout3 sky130_fd_sc_hd__inv_1
XDRVC4 cin4 0 0 vbench vbench cout4 sky130_fd_sc_hd__inv_1
XDRVC5 cin5 0 0 vbench vbench cout5 sky130_fd_sc_hd__inv_1
XDRVC6 cin6 0 0 vbench vbench cout6 sky130_fd_sc_hd__inv_1
XDRVC7 cin7 0 0 vbench vbench cout7 sky130_fd_sc_hd__inv_1
VAC0 cout0 code0 0
VAC1 cout1 code1 0
VAC2 cout2 code2 0
VAC3 cout3 code3 0
VAC4 cout4 code4 0
VAC5 cout5 code5 0
VAC6 cout6 code6 0
VAC7 cout7 code7 0

* CHARGE INTEGRATORS
* as in the channel's analysis: the decoder's supply, and its CODE and PD inputs
BQDEC 0 qdec I=i(vadec)
CQDEC qdec 0 1p
RQDEC qdec 0 1e12
BQDECPINS 0 qdecpins I=i(vapddec)+i(vac0)+i(vac1)+i(vac2)+i(vac3)+i(vac4)+i(vac5)+i(vac6)+i(vac7)
CQDECPINS qdecpins 0 1p
RQDECPINS qdecpins 0 1e12
.ic v(qdec)=0 v(qdecpins)=0

.options klu
.tran 50p {tstop_decoder} 0 1n
.control
save v(qdec) v(qdecpins) v(ck) v(pd) v(code0) v(code7) v(t14) v(b0)
run
write powerdown_decoder.raw
.endc
.end
