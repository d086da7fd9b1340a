* model_quad: a unary cell's commutation, its current into OUTP and OUTN with data high and the outputs held,
* its quad driven by LOP and LON as the LO driver gave them in the channel (sources VLOP, VLON from the model bench).
VDD vdd 0 {vdd}
VPD pd 0 0
VREF vref 0 {vdd}
IREFSET refdiode 0 50u
XMREFD refdiode refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMREFO iref refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XBIAS iref pd vbn vbc vdd 0 pacmix_bias
VDP dp 0 {vdd}
VDN dn 0 0
VOP outp 0 {v_ref}
VON outn 0 {v_ref}
XCELL outp outn lop lon dp dn vbn vbc 0 pacmix_cell k=16
.tran 1p {tstop_quad} 0 5p
.control
save i(vop) i(von)
run
write model_quad.raw
.endc
