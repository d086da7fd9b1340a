* wakeup: code 255, LO and CLK running, PD falls at 20 ns, run to 340 ns, then a 40 ns reference with PD low throughout;
* post prints the time from PD fall to the demodulated output staying within 1% of the reference's level (wake_ns). R7, D9.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/wakeup.sp
.include $ROOT/benches/drivers.sp
* pdref = 1 holds PD low throughout for the reference run, with PD's (empty) fall moved past its end:
* under KLU a breakpoint there with nothing moving stopped the ss_hot reference (timestep too small at
* the bias's boost source node SB).
.param pdref=0
.csparam stop_reference={tstop_ref}
VPD pd_in 0 pwl(0 {vdd*(1-pdref)} {tpd_fall-tedge_pd/2+pdref*tstop} {vdd*(1-pdref)} {tpd_fall+tedge_pd/2+pdref*tstop} 0)
* KLU solver: wake_ns as with ngspice's default solver at all five corners (to six digits), 0.75 of the time
.options klu
.tran 5p {tstop} 0 20p
.control
save v(outp) v(outn) v(pd)
run
write wakeup.raw
alterparam pdref=1
reset
tran 5p $&stop_reference 0 20p
set appendwrite
write wakeup.raw
.endc
.end
