* network_ac: the bench network's transfer with the channel in place, by .ac, in an ngspice process of its
* own (the transients keep one analysis a process, U3): a test current between OUTP and OUTN, every driver at its
* t = 0 level, D at code 128's word (the feedthrough stimulus's first, whose D sources the .ac takes at their
* t = 0 values). The caller sets ac_points, ac_start and ac_stop.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/feedthrough.sp
.include $ROOT/benches/drivers.sp
VPD pd_in 0 0
IOUTAC outp outn dc 0 ac 1
.csparam ac_points={ac_points}
.csparam ac_start={ac_start}
.csparam ac_stop={ac_stop}
.control
save v(load) v(outp) v(outn)
ac lin $&ac_points $&ac_start $&ac_stop
write network_ac.raw
.endc
.end
