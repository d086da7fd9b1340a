* wakeup_reference: the wakeup deck's reference, PD low throughout and D held at code 255's word by the D
* drivers' inputs, with no decoder (one d_cosim analysis a process, U3: it runs in the wakeup deck's own); its level is the
* demodulated output's once the network has settled.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/wakeup_params.sp
.include $ROOT/benches/drivers.sp
VPD pd_in 0 0
* D0..D18 high: T and B all ones
VDH0 din0 0 0
VDH1 din1 0 0
VDH2 din2 0 0
VDH3 din3 0 0
VDH4 din4 0 0
VDH5 din5 0 0
VDH6 din6 0 0
VDH7 din7 0 0
VDH8 din8 0 0
VDH9 din9 0 0
VDH10 din10 0 0
VDH11 din11 0 0
VDH12 din12 0 0
VDH13 din13 0 0
VDH14 din14 0 0
VDH15 din15 0 0
VDH16 din16 0 0
VDH17 din17 0 0
VDH18 din18 0 0
.options klu
.tran 5p {tstop_ref} 0 20p
.control
save v(outp) v(outn) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write wakeup_reference.raw
.endc
.end
