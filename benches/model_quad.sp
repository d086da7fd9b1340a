* model_quad: a unary cell's commutation, its current into OUTP and OUTN with data high and the outputs held,
* its quad driven by LOP and LON as the LO driver gave them in the channel (sources VLOP, VLON from the model bench).
.include $ROOT/benches/model_bias.sp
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
