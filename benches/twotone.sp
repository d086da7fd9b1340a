* twotone: two tones at -6 dBFS (bins and phases of the record header) over 64 samples after 16 settling;
* post prints the worst IMD3 product against the mean wanted tone of its side (imd3_dbc) and the circuit's share.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/twotone.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/decoder.sp
VPD pd_in 0 0
* KLU solver: the same figures as ngspice's default Sparse 1.3 (feedthrough at tt, to six digits), 1.6x faster
.options klu
* 20 ps largest step: against 10 ps, sideband at tt moved 0.01 dB and IMD3 0.8 dB (-68.2 to
* -67.4 dBc), at 0.55 of the time
.tran 2p {tstop} 0 20p
.control
* trtol as without the decoder: ngspice drops it to 1 where there are A devices
set xtrtol=7
save v(load) v(ck) v(xdut.ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write twotone.raw
.endc
.end
