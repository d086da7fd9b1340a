* noise: output noise density at the 100 ohm load near the carrier (880 to 920 MHz), LO static, code 128, from
* .noise; post prints it as power into the load per hertz (noise_dbm_hz), an estimate: with the LO static the
* current sources' baseband noise is not mixed up, so it reads the output network's and switches' share.
.include $ROOT/benches/channel.sp
VLOP lo_p 0 {vdd} ac 0
VLON lo_n 0 0
VCLK clk 0 0
VPD pd 0 0
VCODE code 0 128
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
.noise v(load) VLOP lin 41 880meg 920meg
.control
run
setplot noise1
write noise.raw
.endc
.end
