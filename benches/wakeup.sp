* wakeup: code 255, LO and CLK running, PD falls at 20 ns; a second run with PD low throughout is the reference;
* post prints the time from PD fall to the demodulated output staying within 1% of the reference (wake_ns). R7.
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/wakeup.sp
* LO from the bench: 900 MHz, complementary, 50 ps ramps, LO_P rising at t = 0.
VLOP lo_p 0 pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLON lo_n 0 pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
* CLK from the bench: 225 MHz, 60 ps ramps, first rise (mid-ramp) at tclk0.
VCLK clk 0 pulse(0 {vdd} {tclk0-tedge_clk/2} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
* PD falls at 20 ns in the first run; pdref = 1 holds it low throughout for the reference run.
.param pdref=0
VPD pd 0 pwl(0 {vdd*(1-pdref)} 19.97n {vdd*(1-pdref)} 20.03n 0)
.tran 5p {tstop} 0 20p
.control
save v(outp) v(outn)
run
write wakeup.raw
alterparam pdref=1
reset
run
set appendwrite
write wakeup.raw
.endc
.end
