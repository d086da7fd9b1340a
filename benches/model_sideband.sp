* model_sideband: the transistors' reference for the model, a full-scale sine at bin 1 of 8 samples (28.1 MHz)
* after 2 settling samples, on the channel with the extracted array and the bench network.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/model.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/decoder.sp
VPD pd_in 0 0
.options klu
.tran 2p {tstop} 0 20p
.control
* trtol as without the decoder: ngspice drops it to 1 where there are A devices
set xtrtol=7
save v(load) v(ck) v(xdut.ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write model_sideband.raw
.endc
