* codelimits: pacmix_i with the LO static, CODE stepped past its setup limit, then its hold limit; post reads the latches
.include $ROOT/spice/pacmix_i.sp
.include $ROOT/build/stimuli/codelimits.sp
VDD vdd 0 {vdd}
XDUT vdd 0 iref pd clk lo_p lo_n code0 code1 code2 code3 code4 code5 code6 code7 outp outn pacmix_i
VBENCH vbench 0 {vdd}

* REFERENCE
* 50 uA from a pfet mirror on its own supply, as in the channel's harness
VREF vref 0 {vdd}
IREFSET refdiode 0 50u
XMREFD refdiode refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMREFO iref refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* LO STATIC
* LO_P high, LO_N low through the channel's clkinv_4 drivers: the quads steer without edges
XDRVLOP 0 0 0 vbench vbench lo_p sky130_fd_sc_hd__clkinv_4
XDRVLON vbench 0 0 vbench vbench lo_n sky130_fd_sc_hd__clkinv_4

* CLK
* clkinv_8 as in the channel, input inverted, first rise at the pin at tclk0
VCLKIN clk_in 0 pulse({vdd} 0 {tclk0-tedge_clk/2-tclk_drv} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
XDRVCLK clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkinv_8

* PD
XDRVPD 0 0 0 vbench vbench pd sky130_fd_sc_hd__buf_8

* CODE0..CODE7
* inv_1 each, from the stimulus sources (0 or 1, inverted) scaled to the bench supply
ECIN0 cin0 0 cn0 0 {vdd}
ECIN1 cin1 0 cn1 0 {vdd}
ECIN2 cin2 0 cn2 0 {vdd}
ECIN3 cin3 0 cn3 0 {vdd}
ECIN4 cin4 0 cn4 0 {vdd}
ECIN5 cin5 0 cn5 0 {vdd}
ECIN6 cin6 0 cn6 0 {vdd}
ECIN7 cin7 0 cn7 0 {vdd}
XDRVC0 cin0 0 0 vbench vbench code0 sky130_fd_sc_hd__inv_1
XDRVC1 cin1 0 0 vbench vbench code1 sky130_fd_sc_hd__inv_1
XDRVC2 cin2 0 0 vbench vbench code2 sky130_fd_sc_hd__inv_1
XDRVC3 cin3 0 0 vbench vbench code3 sky130_fd_sc_hd__inv_1
XDRVC4 cin4 0 0 vbench vbench code4 sky130_fd_sc_hd__inv_1
XDRVC5 cin5 0 0 vbench vbench code5 sky130_fd_sc_hd__inv_1
XDRVC6 cin6 0 0 vbench vbench code6 sky130_fd_sc_hd__inv_1
XDRVC7 cin7 0 0 vbench vbench code7 sky130_fd_sc_hd__inv_1

.options klu
.csparam stop={tstop}
.tran 50p {tstop} 0 1n
.control
save v(clk) v(ck) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
save v(xdut.xcore.q0) v(xdut.xcore.q1) v(xdut.xcore.q2) v(xdut.xcore.q3) v(xdut.xcore.q4) v(xdut.xcore.q5) v(xdut.xcore.q6) v(xdut.xcore.q7) v(xdut.xcore.q8) v(xdut.xcore.q9) v(xdut.xcore.q10) v(xdut.xcore.q11) v(xdut.xcore.q12) v(xdut.xcore.q13) v(xdut.xcore.q14) v(xdut.xcore.q15) v(xdut.xcore.q16) v(xdut.xcore.q17) v(xdut.xcore.q18)
save v(xdut.xcore.qb0) v(xdut.xcore.qb1) v(xdut.xcore.qb2) v(xdut.xcore.qb3) v(xdut.xcore.qb4) v(xdut.xcore.qb5) v(xdut.xcore.qb6) v(xdut.xcore.qb7) v(xdut.xcore.qb8) v(xdut.xcore.qb9) v(xdut.xcore.qb10) v(xdut.xcore.qb11) v(xdut.xcore.qb12) v(xdut.xcore.qb13) v(xdut.xcore.qb14) v(xdut.xcore.qb15) v(xdut.xcore.qb16) v(xdut.xcore.qb17) v(xdut.xcore.qb18)
run
write codelimits.raw
* HOLD RUN
.include $ROOT/build/stimuli/codelimits_hold.ctl
tran 50p $&stop 0 1n
set appendwrite
write codelimits.raw
.endc
.end
