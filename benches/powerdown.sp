* powerdown: PD high from t = 0 with LO and CLK running and CODE changing (decoder RTL); post prints the mean current
* the IP draws from VDD and from its input pins over the last 20 CLK periods (ipd_ua); the reference is not counted.
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/powerdown.sp
* LO from the bench: 900 MHz, complementary, 50 ps ramps, LO_P rising at t = 0.
VLOP lo_p 0 pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLON lo_n 0 pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
* CLK from the bench: 225 MHz, 60 ps ramps, first rise (mid-ramp) at tclk0.
VCLK clk 0 pulse(0 {vdd} {tclk0-tedge_clk/2} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
* Power-down throughout.
VPD pd 0 {vdd}
.tran 10p {tstop} 0 20p
.control
save i(vdd) i(vlop) i(vlon) i(vclk) i(vpd) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7) i(vd8) i(vd9) i(vd10) i(vd11) i(vd12) i(vd13) i(vd14) i(vd15) i(vd16) i(vd17) i(vd18) v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write powerdown.raw
.endc
.end
