* model_mismatch: separate cells with the kit's mismatch on, each its own draw, from one bias; their
* currents give the model's unit errors' sigma for each weight. The model bench adds the cells.
VDD vdd 0 {vdd}
VPD pd 0 0
VREF vref 0 {vdd}
IREFSET refdiode 0 50u
XMREFD refdiode refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMREFO iref refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XBIAS iref pd vbn vbc vdd 0 pacmix_bias
VLOP lop 0 {vdd}
VLON lon 0 0
VDP dp 0 {vdd}
VDN dn 0 0
VOUT vout 0 {v_out}
