* sideband: full-scale sine at bin 3 of 32 samples (21.1 MHz) after 8 settling samples; post prints each
* sideband's power at the 100 ohm load in dBm (sideband_dbm) and the mean VDD power over the record (active_mw).
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/sideband.sp
* LO from the bench: 900 MHz, complementary, 50 ps ramps, LO_P rising at t = 0.
VLOP lo_p 0 pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLON lo_n 0 pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
* CLK from the bench: 225 MHz, 60 ps ramps, first rise (mid-ramp) at tclk0.
VCLK clk 0 pulse(0 {vdd} {tclk0-tedge_clk/2} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
VPD pd 0 0
.tran 2p {tstop} 0 10p
.control
save v(load) i(vdd) v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write sideband.raw
.endc
.end
