* celledge: unary cell 7 toggled every sample (codes 112/143) with the LO running: its source nodes, M1 and M2 margins,
* VBC ripple at the array and the data edges' distance to the LO crossings (R1, D1, D2, D5).
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/celledge.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/decoder.sp
VPD pd_in 0 0
* PROBES
* The extracted array is flat and its devices are named by the extraction, so one finger of M1 and
* of M2 (4/0.75 and 4/0.5, as drawn) is copied on the bench side at unary cell 7's own node
* voltages: its vds, vdsat and current are those of every finger of that device.
ESCOPY s_copy 0 xdut.xarr.xu7_s 0 1
ECCOPY c_copy 0 xdut.xarr.xu7_c 0 1
EVBN vbn_copy 0 xdut.vbn 0 1
EVBC vbc_copy 0 xdut.vbc 0 1
XPROBE1 s_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.75 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XPROBE2 c_copy vbc_copy s_copy 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
* KLU solver: the same figures as ngspice's default Sparse 1.3 (feedthrough at tt, to six digits), 1.6x faster
.options klu
* 20 ps largest step: against 10 ps at tt the margins moved at most 1.2 mV (va_min), edge_gap 0.5 ps
.tran 2p {tstop} 0 20p
.control
* trtol as without the decoder: ngspice drops it to 1 where there are A devices
set xtrtol=7
save v(ck) v(xdut.ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
save v(xdut.xarr.xu7_a) v(xdut.xarr.xu7_b) v(xdut.xarr.xu7_c) v(xdut.lop) v(xdut.lon) v(xdut.q7) v(xdut.qb7) v(xdut.vbc)
save @m.xprobe1.msky130_fd_pr__nfet_01v8[id] @m.xprobe1.msky130_fd_pr__nfet_01v8[vds] @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe2.msky130_fd_pr__nfet_01v8[vds] @m.xprobe2.msky130_fd_pr__nfet_01v8[vdsat]
run
write celledge.raw
.endc
.end
