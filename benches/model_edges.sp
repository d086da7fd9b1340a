* model_edges: the channel with unary cell 7 toggled every sample (codes 112/143): the LO driver's edges into
* its load and the cells' data crossings against the LO (the network's transfer is network_ac.sp's).
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/celledge.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/decoder.sp
VPD pd_in 0 0
.options klu
.tran 2p {tstop_edges} 0 20p
.control
* trtol as without the decoder: ngspice drops it to 1 where there are A devices
set xtrtol=7
save v(xdut.lop) v(xdut.lon) v(xdut.q7) v(xdut.qb7) v(ck) v(load) v(outp) v(outn)
run
write model_edges.raw
.endc
