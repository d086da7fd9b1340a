* static: INL and DNL with the LO static (LOP high) and CLK low (latches transparent), from V(OUTP) - V(OUTN)
* over a .dc sweep of all 256 codes; post prints inl_lsb and dnl_lsb (endpoint fit). Mismatch: the row's samples.
.include $ROOT/benches/channel.sp
* LO static: LO_P high, LO_N low. CLK low: the latches pass D. PD low.
VLOP lo_p 0 {vdd}
VLON lo_n 0 0
VCLK clk 0 0
VPD pd 0 0
VCODE code 0 0
* The decoder's outputs as functions of the code: T_i = (code >> 4) > i, B_j = bit j of the code.
BD0 d0 0 V={vdd}*u(floor(v(code)/16+0.01)-0-0.5)
BD1 d1 0 V={vdd}*u(floor(v(code)/16+0.01)-1-0.5)
BD2 d2 0 V={vdd}*u(floor(v(code)/16+0.01)-2-0.5)
BD3 d3 0 V={vdd}*u(floor(v(code)/16+0.01)-3-0.5)
BD4 d4 0 V={vdd}*u(floor(v(code)/16+0.01)-4-0.5)
BD5 d5 0 V={vdd}*u(floor(v(code)/16+0.01)-5-0.5)
BD6 d6 0 V={vdd}*u(floor(v(code)/16+0.01)-6-0.5)
BD7 d7 0 V={vdd}*u(floor(v(code)/16+0.01)-7-0.5)
BD8 d8 0 V={vdd}*u(floor(v(code)/16+0.01)-8-0.5)
BD9 d9 0 V={vdd}*u(floor(v(code)/16+0.01)-9-0.5)
BD10 d10 0 V={vdd}*u(floor(v(code)/16+0.01)-10-0.5)
BD11 d11 0 V={vdd}*u(floor(v(code)/16+0.01)-11-0.5)
BD12 d12 0 V={vdd}*u(floor(v(code)/16+0.01)-12-0.5)
BD13 d13 0 V={vdd}*u(floor(v(code)/16+0.01)-13-0.5)
BD14 d14 0 V={vdd}*u(floor(v(code)/16+0.01)-14-0.5)
BD15 d15 0 V={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.01))
BD16 d16 0 V={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
BD17 d17 0 V={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
BD18 d18 0 V={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
.dc VCODE 0 255 1
.control
save v(outp) v(outn)
run
write static.raw
.endc
.end
