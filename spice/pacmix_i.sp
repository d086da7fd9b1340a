* pacmix_i: the full IP as the user integrates it, the decoder's gate netlist as transistors and the core.
* Pins in order: VDD VSS IREF PD CLK LO_P LO_N CODE0..CODE7 (CODE0 the LSB) OUTP OUTN.
* The decoder's netlist is generated (make decoder: Yosys write_spice on the kit's cells) and ends in the
* kit cells' supplies VGND VNB VPB VPWR.
.include pacmix_core.sp
.include ../build/decoder/pacmix_decoder.spice
.subckt pacmix_i VDD VSS IREF PD CLK LO_P LO_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OUTP OUTN
xdec CK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3
+ VSS VSS VDD VDD pacmix_decoder
xcore VDD VSS IREF PD CLK LO_P LO_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 CK OUTP OUTN pacmix_core

* WIRE ESTIMATES
* Until the decoder is placed with the core: CK from the clock gate to the decoder's pin, about 450 um
* of met1/met2 at 0.16 fF/um (the flow's netlist holds the tree beyond the pin); each T/B run from the
* decoder to its latch, about 100 um at 0.2 fF/um.
cwckdec CK VSS 72f
cwt0 T0 VSS 20f
cwt1 T1 VSS 20f
cwt2 T2 VSS 20f
cwt3 T3 VSS 20f
cwt4 T4 VSS 20f
cwt5 T5 VSS 20f
cwt6 T6 VSS 20f
cwt7 T7 VSS 20f
cwt8 T8 VSS 20f
cwt9 T9 VSS 20f
cwt10 T10 VSS 20f
cwt11 T11 VSS 20f
cwt12 T12 VSS 20f
cwt13 T13 VSS 20f
cwt14 T14 VSS 20f
cwb0 B0 VSS 20f
cwb1 B1 VSS 20f
cwb2 B2 VSS 20f
cwb3 B3 VSS 20f
.ends pacmix_i
