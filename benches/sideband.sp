* sideband: full-scale sine at bin 3 of 32 samples (21.1 MHz) after 3 settling samples; post prints each
* sideband's power at the 100 ohm load in dBm (sideband_dbm) and the mean VDD power over the record (active_mw).
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/sideband.sp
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
* LOP, LON, CLK, Q7 and QB7 for the CLK placement (python3 -m pacmix.record placement); LO_P and LO_N
* at the pins for CLK's phase against the LO there, which the interface timing states
save v(lo_p) v(lo_n) v(clk) v(xdut.lop) v(xdut.lon) v(xdut.q7) v(xdut.qb7) v(load) i(vdd) v(ck) v(xdut.ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write sideband.raw
.endc
.end
