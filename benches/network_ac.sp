* network_ac: the bench network's transfer with the channel in place, by .ac, for the decks whose transient runs
* the decoder (one d_cosim analysis a process, U3): a test current between OUTP and OUTN, every driver at its
* t = 0 level and D held at code 128's word. The caller sets ac_points, ac_start and ac_stop.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/feedthrough_params.sp
.include $ROOT/benches/drivers.sp
VPD pd_in 0 0
* code 128: T0..T7 high
VDH0 din0 0 0
VDH1 din1 0 0
VDH2 din2 0 0
VDH3 din3 0 0
VDH4 din4 0 0
VDH5 din5 0 0
VDH6 din6 0 0
VDH7 din7 0 0
VDH8 din8 0 {vdd}
VDH9 din9 0 {vdd}
VDH10 din10 0 {vdd}
VDH11 din11 0 {vdd}
VDH12 din12 0 {vdd}
VDH13 din13 0 {vdd}
VDH14 din14 0 {vdd}
VDH15 din15 0 {vdd}
VDH16 din16 0 {vdd}
VDH17 din17 0 {vdd}
VDH18 din18 0 {vdd}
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
