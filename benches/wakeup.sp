* wakeup: code 255, LO and CLK running, PD falls at 20 ns, run to 340 ns; its reference is a deck of its own
* (wakeup_reference.sp), and pacmix/post/wakeup.py runs both and prints the time from PD fall to the demodulated
* output staying within 1% of the reference's level (wake_ns). R7, D9, U3.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/wakeup.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/decoder.sp
VPD pd_in 0 pwl(0 {vdd} {tpd_fall-tedge_pd/2} {vdd} {tpd_fall+tedge_pd/2} 0)
* KLU solver: wake_ns as with ngspice's default solver at all five corners (to six digits), 0.75 of the time
.options klu
.tran 5p {tstop} 0 20p
.control
* trtol as without the decoder: ngspice drops it to 1 where there are A devices
set xtrtol=7
save v(outp) v(outn) v(pd) v(ck) v(xdut.ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write wakeup.raw
.endc
.end
