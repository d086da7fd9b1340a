* model_cells: the model's cell parameters at the corner: each cell's current and output conductance at two
* output levels (the extracted unary array and the four binary cells, from the bias), and the loads'
* resistance at half the full-scale current. The model bench (pacmix/model.py) sets v_high, v_low and i_half.
.include $ROOT/benches/model_bias.sp

* CELLS
* Every cell on, LOP high: each one's current leaves through its OUTP, held at vout.
VLOP lop 0 {vdd}
VLON lon 0 0
VDP dp 0 {vdd}
VDN dn 0 0
VOUT vout 0 {v_high}
VAU outu vout 0
VA8 out8 vout 0
VA4 out4 vout 0
VA2 out2 vout 0
VA1 out1 vout 0
XARR outu vout lop lon dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn vbn vbc 0 pacmix_unary_array
XB3 out8 vout lop lon dp dn vbn vbc 0 pacmix_cell k=8
XB2 out4 vout lop lon dp dn vbn vbc 0 pacmix_cell k=4
XB1 out2 vout lop lon dp dn vbn vbc 0 pacmix_cell k=2
XB0 out1 vout lop lon dp dn vbn vbc 0 pacmix_cell k=1

* LOADS
ILP outlp 0 {i_half}
ILN outln 0 {i_half}
XLOAD vdd outlp outln pacmix_load

.csparam v_high={v_high}
.csparam v_low={v_low}
.control
save i(vau) i(va8) i(va4) i(va2) i(va1) v(outlp) v(outln)
op
write model_cells.raw
set appendwrite
alter vout $&v_low
op
write model_cells.raw
.endc
