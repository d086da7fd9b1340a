* powerdown: PD rises in the middle of CLK low after a short active lead-in, LO and CLK running and CODE changing;
* post prints the mean current of VDD and the input pins over the last 20 CLK periods (ipd_ua) and PD to CK parked (ck_park_ns).
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/powerdown.sp
.include $ROOT/benches/drivers.sp
* clocks_stopped=1 (signoff sim ... --at clocks_stopped=1) stops LO and CLK, to part VDD's leakage from the clocks' charge.
VPD pd_in 0 pwl(0 0 {tpd_rise-tedge_pd/2} 0 {tpd_rise+tedge_pd/2} {vdd})
.tran 10p {tstop} 0 20p
.control
save i(vdd) i(valop) i(valon) i(vaclk) i(vapd) i(vairef) i(vad0) i(vad1) i(vad2) i(vad3) i(vad4) i(vad5) i(vad6) i(vad7) i(vad8) i(vad9) i(vad10) i(vad11) i(vad12) i(vad13) i(vad14) i(vad15) i(vad16) i(vad17) i(vad18) v(pd) v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write powerdown.raw
.endc
.end
