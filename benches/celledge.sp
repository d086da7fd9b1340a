* celledge: unary cell 7 toggled every sample (codes 112/143) with the LO running: its source nodes, M1 and M2 margins,
* VBC ripple at the array and the data edges' distance to the LO crossings (R1, D1, D2, D5).
.include $ROOT/benches/channel.sp
.include $ROOT/build/stimuli/celledge.sp
.include $ROOT/benches/drivers.sp
VPD pd_in 0 0
.tran 2p {tstop} 0 10p
.control
save v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
save v(xdut.xarr.xu7.a) v(xdut.xarr.xu7.b) v(xdut.xarr.xu7.c) v(xdut.lop) v(xdut.lon) v(xdut.q7) v(xdut.qb7) v(xdut.vbc)
save @m.xdut.xarr.xu7.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarr.xu7.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarr.xu7.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarr.xu7.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarr.xu7.xm2.msky130_fd_pr__nfet_01v8[vdsat]
run
write celledge.raw
.endc
.end
