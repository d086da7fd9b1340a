* decoder: pacmix_decoder's gate netlist as one d_cosim instance (Icarus on the kit's functional cell models)
* from v(ck), v(pd) and the deck's CODE source (code_source, in its stimulus) to the D drivers' inputs din0..din18
* (benches/datadrivers.sp). Icarus keeps static state and cannot start again in the same ngspice process, so a
* deck that includes this runs one analysis with it (a reference without it is a deck of its own).
.include $ROOT/build/decoder/timing.sp

* CLOCK-TO-OUTPUT
* The kit's functional cells and Icarus give no delay, so the instance's output delay is the flow's CK to
* T/B less the CK bridge, half the bridges' ramp and inv_1's mean delay. A deck knows its supply alone: 1.89 V takes
* the fast Liberty's figures, 1.71 V the slow one's (fs_cold too: the kit has no fs Liberty), 1.8 V tt's.
.param dec_cq={vdd > 1.85 ? dec_cq_ff : (vdd < 1.75 ? dec_cq_ss : dec_cq_tt)}
.param tinv1_corner={vdd > 1.85 ? tinv1_ff : (vdd < 1.75 ? tinv1_ss : tinv1)}
.param dec_delay={dec_cq-tck_bridge-tedge_d/2-tinv1_corner}

ABRIDGEIN [ck pd] [ck_dig pd_dig] decoder_in
.model decoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tck_bridge} fall_delay={tck_bridge})
ACODE [code7 code6 code5 code4 code3 code2 code1 code0] code_source
* outputs ~{B, T}, MSB first, for the inv_1 drivers
ADECODER [ck_dig pd_dig code7 code6 code5 code4 code3 code2 code1 code0]
+ [din18_dig din17_dig din16_dig din15_dig din14_dig din13_dig din12_dig din11_dig din10_dig din9_dig din8_dig din7_dig din6_dig din5_dig din4_dig din3_dig din2_dig din1_dig din0_dig] decoder_gates
.model decoder_gates d_cosim(simulation="ivlng" sim_args=["$ROOT/build/decoder/pacmix_decoder_cosim.vvp"] delay={dec_delay})
* d_cosim's outputs start at 0, so D starts at code 255's word until the output register fills
ABRIDGEOUT [din18_dig din17_dig din16_dig din15_dig din14_dig din13_dig din12_dig din11_dig din10_dig din9_dig din8_dig din7_dig din6_dig din5_dig din4_dig din3_dig din2_dig din1_dig din0_dig]
+ [din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] decoder_out
.model decoder_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise={tedge_d} t_fall={tedge_d} input_load=1f)
