* celledge: unary cell 7 toggled every sample (codes 112/143) with the LO running; post prints the lowest quad
* source node (va_min_v), the lowest data-pair source node (vc_min_v) and the tail current's dip (tail_dip_pct). R1.
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/celledge.sp
* LO from the bench: 900 MHz, complementary, 50 ps ramps, LO_P rising at t = 0.
VLOP lo_p 0 pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLON lo_n 0 pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
* CLK from the bench: 225 MHz, 60 ps ramps, first rise (mid-ramp) at tclk0.
VCLK clk 0 pulse(0 {vdd} {tclk0-tedge_clk/2} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
VPD pd 0 0
.tran 2p {tstop} 0 10p
.control
save v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(xdut.xarr.xu7.a) v(xdut.xarr.xu7.b) v(xdut.xarr.xu7.c) @m.xdut.xarr.xu7.xm1.msky130_fd_pr__nfet_01v8[id]
run
write celledge.raw
.endc
.end
