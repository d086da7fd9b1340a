* model_bias: what the model's block runs share: the supply, PD held low through buf_8's pull-down (as
* benches/held.sp), the 50 uA reference as in the channel (a pfet mirror on its own supply) and the bias.
VDD vdd 0 {vdd}
RPD pd 0 178
VREF vref 0 {vdd}
IREFSET refdiode 0 50u
XMREFD refdiode refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMREFO iref refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XBIAS iref pd vbn vbc vdd 0 pacmix_bias
