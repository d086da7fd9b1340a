* model_mismatch: separate cells with the kit's mismatch on, each its own draw, from one bias; their
* currents give the model's unit errors' sigma for each weight. The model bench adds the cells.
.include $ROOT/benches/model_bias.sp
VLOP lop 0 {vdd}
VLON lon 0 0
VDP dp 0 {vdd}
VDN dn 0 0
VOUT vout 0 {v_out}
