* drivers: the kit's standard cells (transistor netlists) that drive every pin of the IP in the decks
* with edges, on a bench supply of their own (VBENCH, not counted in VDD's current). Each pin has a
* zero-volt ammeter on the bench side (i(va...) is the current into the pin). The deck supplies the
* driver inputs: PD at pd_in, D0..D18 at din0..din18 (from `make stimuli`, inverted for inv_1).
* The kit's cell netlists give no junction areas, so the drivers' own drain capacitance is left out.
VBENCH vbench 0 {vdd}
* clocks_stopped=1 holds LO_P low, LO_N high and CLK low (powerdown's leakage without the clocks).
.param clocks_stopped=0

* LO_P, LO_N
* clkinv_4 (balanced pull-up and pull-down) into the LO driver's first stage (pfet 10/0.18, nfet
* 3/0.15 and wire): 49/39 ps edges (10-90%, tt), where clkinv_8 gave 32/25 ps. Inputs
* complementary, so LO_P rises first.
VLOPIN lo_p_in 0 pulse({vdd} {vdd*clocks_stopped} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLONIN lo_n_in 0 pulse(0 {vdd*(1-clocks_stopped)} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
XDRVLOP lo_p_in 0 0 vbench vbench lo_p_out sky130_fd_sc_hd__clkinv_4
XDRVLON lo_n_in 0 0 vbench vbench lo_n_out sky130_fd_sc_hd__clkinv_4
VALOP lo_p_out lo_p 0
VALON lo_n_out lo_n 0

* CLK
* Two clkinv_16 in parallel: the clock gate's CLK input (pfet 140/0.15 into a series node, nfet
* 24/0.15) takes about 0.3 pF with Miller, on which one clkinv_16 gave 127/100 ps edges (10-90%,
* tt); two give 67/54 ps. Input inverted, first CLK rise at the pin (mid-rail) at tclk0.
VCLKIN clk_in 0 pulse({vdd} {vdd*clocks_stopped} {tclk0-tedge_clk/2-tclk_drv} {tedge_clk} {tedge_clk} {ts/2-tedge_clk} {ts})
XDRVCLKA clk_in 0 0 vbench vbench clk_out sky130_fd_sc_hd__clkinv_16
XDRVCLKB clk_in 0 0 vbench vbench clk_out sky130_fd_sc_hd__clkinv_16
VACLK clk_out clk 0

* PD
* buf_8: PD gates the clock gate's 140/0.18 pull-up pfet, the LO driver and the bias: 0.4 ns edges
* (10-90%, tt), which ck_park_ns counts from mid-rail.
XDRVPD pd_in 0 0 vbench vbench pd_out sky130_fd_sc_hd__buf_8
VAPD pd_out pd 0

* D0..D18
* inv_1, as the decoder's output flops would drive them, into a latch input of about 25 fF:
* 330/120 ps edges (10-90%, tt).
XDRVD0 din0 0 0 vbench vbench dout0 sky130_fd_sc_hd__inv_1
XDRVD1 din1 0 0 vbench vbench dout1 sky130_fd_sc_hd__inv_1
XDRVD2 din2 0 0 vbench vbench dout2 sky130_fd_sc_hd__inv_1
XDRVD3 din3 0 0 vbench vbench dout3 sky130_fd_sc_hd__inv_1
XDRVD4 din4 0 0 vbench vbench dout4 sky130_fd_sc_hd__inv_1
XDRVD5 din5 0 0 vbench vbench dout5 sky130_fd_sc_hd__inv_1
XDRVD6 din6 0 0 vbench vbench dout6 sky130_fd_sc_hd__inv_1
XDRVD7 din7 0 0 vbench vbench dout7 sky130_fd_sc_hd__inv_1
XDRVD8 din8 0 0 vbench vbench dout8 sky130_fd_sc_hd__inv_1
XDRVD9 din9 0 0 vbench vbench dout9 sky130_fd_sc_hd__inv_1
XDRVD10 din10 0 0 vbench vbench dout10 sky130_fd_sc_hd__inv_1
XDRVD11 din11 0 0 vbench vbench dout11 sky130_fd_sc_hd__inv_1
XDRVD12 din12 0 0 vbench vbench dout12 sky130_fd_sc_hd__inv_1
XDRVD13 din13 0 0 vbench vbench dout13 sky130_fd_sc_hd__inv_1
XDRVD14 din14 0 0 vbench vbench dout14 sky130_fd_sc_hd__inv_1
XDRVD15 din15 0 0 vbench vbench dout15 sky130_fd_sc_hd__inv_1
XDRVD16 din16 0 0 vbench vbench dout16 sky130_fd_sc_hd__inv_1
XDRVD17 din17 0 0 vbench vbench dout17 sky130_fd_sc_hd__inv_1
XDRVD18 din18 0 0 vbench vbench dout18 sky130_fd_sc_hd__inv_1
VAD0 dout0 d0 0
VAD1 dout1 d1 0
VAD2 dout2 d2 0
VAD3 dout3 d3 0
VAD4 dout4 d4 0
VAD5 dout5 d5 0
VAD6 dout6 d6 0
VAD7 dout7 d7 0
VAD8 dout8 d8 0
VAD9 dout9 d9 0
VAD10 dout10 d10 0
VAD11 dout11 d11 0
VAD12 dout12 d12 0
VAD13 dout13 d13 0
VAD14 dout14 d14 0
VAD15 dout15 d15 0
VAD16 dout16 d16 0
VAD17 dout17 d17 0
VAD18 dout18 d18 0
