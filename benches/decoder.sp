* decoder: pacmix_decoder's gate netlist as one d_cosim instance (Verilator on the kit's functional cell
* models, build/decoder/pacmix_decoder_cosim.so from make decoder) from v(ck), v(pd) and the deck's CODE
* source (code_source, in its stimulus) to the D drivers' inputs din0..din18 (benches/datadrivers.sp). A
* deck that includes this runs one analysis with it (a reference without it is a deck of its own, U3).
.include $ROOT/build/decoder/timing.sp

* CLOCK-TO-OUTPUT
* The kit's functional cells give no delay in the simulator, so the instance's output delay is the flow's CK to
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
.model decoder_gates d_cosim(simulation="$ROOT/build/decoder/pacmix_decoder_cosim.so" delay={dec_delay})
ABRIDGEOUT [din18_dig din17_dig din16_dig din15_dig din14_dig din13_dig din12_dig din11_dig din10_dig din9_dig din8_dig din7_dig din6_dig din5_dig din4_dig din3_dig din2_dig din1_dig din0_dig]
+ [din18_dac din17_dac din16_dac din15_dac din14_dac din13_dac din12_dac din11_dac din10_dac din9_dac din8_dac din7_dac din6_dac din5_dac din4_dac din3_dac din2_dac din1_dac din0_dac] decoder_out
.model decoder_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise={tedge_d} t_fall={tedge_d} input_load=1f)
* 10 ohm from each bridge to its start source: a bridge output is an ideal source, and with it straight
* in series with VSTART into inv_1's gate Newton failed every few time points (celledge at fs_cold, 13
* minutes against 36 s with the resistor). With inv_1's input of a few fF it adds well under 1 ps.
RDAC0 din0_dac din0_b 10
RDAC1 din1_dac din1_b 10
RDAC2 din2_dac din2_b 10
RDAC3 din3_dac din3_b 10
RDAC4 din4_dac din4_b 10
RDAC5 din5_dac din5_b 10
RDAC6 din6_dac din6_b 10
RDAC7 din7_dac din7_b 10
RDAC8 din8_dac din8_b 10
RDAC9 din9_dac din9_b 10
RDAC10 din10_dac din10_b 10
RDAC11 din11_dac din11_b 10
RDAC12 din12_dac din12_b 10
RDAC13 din13_dac din13_b 10
RDAC14 din14_dac din14_b 10
RDAC15 din15_dac din15_b 10
RDAC16 din16_dac din16_b 10
RDAC17 din17_dac din17_b 10
RDAC18 din18_dac din18_b 10

* BENCH START
* The bridges start at 0 (code 255's word at D), and the wrapper's start word reaches them one delay
* later. A step from there to the first code at 1 ns would ring the balun (Q 30, 900 MHz) into the first
* records, so each input starts at its start level (dstartN, in the deck's stimulus) through a source in
* series that ramps to zero with the bridge's own ramp: constant at the inv_1 input, zero from then on.
VSTART0 din0 din0_b pwl(0 {vdd*(1-dstart0)} {dec_delay} {vdd*(1-dstart0)} {dec_delay+tedge_d} 0)
VSTART1 din1 din1_b pwl(0 {vdd*(1-dstart1)} {dec_delay} {vdd*(1-dstart1)} {dec_delay+tedge_d} 0)
VSTART2 din2 din2_b pwl(0 {vdd*(1-dstart2)} {dec_delay} {vdd*(1-dstart2)} {dec_delay+tedge_d} 0)
VSTART3 din3 din3_b pwl(0 {vdd*(1-dstart3)} {dec_delay} {vdd*(1-dstart3)} {dec_delay+tedge_d} 0)
VSTART4 din4 din4_b pwl(0 {vdd*(1-dstart4)} {dec_delay} {vdd*(1-dstart4)} {dec_delay+tedge_d} 0)
VSTART5 din5 din5_b pwl(0 {vdd*(1-dstart5)} {dec_delay} {vdd*(1-dstart5)} {dec_delay+tedge_d} 0)
VSTART6 din6 din6_b pwl(0 {vdd*(1-dstart6)} {dec_delay} {vdd*(1-dstart6)} {dec_delay+tedge_d} 0)
VSTART7 din7 din7_b pwl(0 {vdd*(1-dstart7)} {dec_delay} {vdd*(1-dstart7)} {dec_delay+tedge_d} 0)
VSTART8 din8 din8_b pwl(0 {vdd*(1-dstart8)} {dec_delay} {vdd*(1-dstart8)} {dec_delay+tedge_d} 0)
VSTART9 din9 din9_b pwl(0 {vdd*(1-dstart9)} {dec_delay} {vdd*(1-dstart9)} {dec_delay+tedge_d} 0)
VSTART10 din10 din10_b pwl(0 {vdd*(1-dstart10)} {dec_delay} {vdd*(1-dstart10)} {dec_delay+tedge_d} 0)
VSTART11 din11 din11_b pwl(0 {vdd*(1-dstart11)} {dec_delay} {vdd*(1-dstart11)} {dec_delay+tedge_d} 0)
VSTART12 din12 din12_b pwl(0 {vdd*(1-dstart12)} {dec_delay} {vdd*(1-dstart12)} {dec_delay+tedge_d} 0)
VSTART13 din13 din13_b pwl(0 {vdd*(1-dstart13)} {dec_delay} {vdd*(1-dstart13)} {dec_delay+tedge_d} 0)
VSTART14 din14 din14_b pwl(0 {vdd*(1-dstart14)} {dec_delay} {vdd*(1-dstart14)} {dec_delay+tedge_d} 0)
VSTART15 din15 din15_b pwl(0 {vdd*(1-dstart15)} {dec_delay} {vdd*(1-dstart15)} {dec_delay+tedge_d} 0)
VSTART16 din16 din16_b pwl(0 {vdd*(1-dstart16)} {dec_delay} {vdd*(1-dstart16)} {dec_delay+tedge_d} 0)
VSTART17 din17 din17_b pwl(0 {vdd*(1-dstart17)} {dec_delay} {vdd*(1-dstart17)} {dec_delay+tedge_d} 0)
VSTART18 din18 din18_b pwl(0 {vdd*(1-dstart18)} {dec_delay} {vdd*(1-dstart18)} {dec_delay+tedge_d} 0)
