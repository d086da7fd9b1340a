* drivers: the kit's standard cells (transistor netlists) that drive every pin of the IP in the decks
* with edges, on the bench supply (VBENCH, benches/channel.sp). Each pin has a zero-volt ammeter on
* the bench side (i(va...) is the current into the pin). The deck supplies the driver inputs: PD at
* pd_in, D0..D18 at din0..din18 (from `make stimuli`, inverted for inv_1; benches/datadrivers.sp).
* The kit's cell netlists give no junction areas, so the drivers' own drain capacitance is left out.
* clocks_stopped=1 holds LO_P low, LO_N high and CLK low (powerdown's leakage without the clocks): it
* delays every LO and CLK edge by 1 s, past the end of any run, so that no source sets a breakpoint.
.param clocks_stopped=0

* LO_P, LO_N
* clkinv_4 (balanced pull-up and pull-down) into the LO driver's first stage (pfet 10/0.18, nfet
* 3/0.15 and wire): 49/39 ps edges (10-90%, tt), where clkinv_8 gave 32/25 ps. Inputs
* complementary, so LO_P rises first.
VLOPIN lo_p_in 0 pulse({vdd} 0 {clocks_stopped} {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
VLONIN lo_n_in 0 pulse(0 {vdd} {clocks_stopped} {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
XDRVLOP lo_p_in 0 0 vbench vbench lo_p_out sky130_fd_sc_hd__clkinv_4
XDRVLON lo_n_in 0 0 vbench vbench lo_n_out sky130_fd_sc_hd__clkinv_4
VALOP lo_p_out lo_p 0
VALON lo_n_out lo_n 0

* CLK
* clkinv_8: the clock gate's CLK input (pfet 40/0.15 into a series node, nfet 8/0.15) takes
* about 0.1 pF, on which it gives 78/61 ps edges (10-90%, tt; clkinv_4 gave 162/120 ps).
* Input inverted, first CLK rise at the pin (mid-rail) at tclk0. clk_duty is CLK's high share of the
* period at the source (0.48 to 0.52 at the pins, design review U4).
.param clk_duty=0.5
VCLKIN clk_in 0 pulse({vdd} 0 {tclk0-tedge_clk/2-tclk_drv+clocks_stopped} {tedge_clk} {tedge_clk} {clk_duty*ts-tedge_clk} {ts})
XDRVCLK clk_in 0 0 vbench vbench clk_out sky130_fd_sc_hd__clkinv_8
VACLK clk_out clk 0

* PD
* buf_8: PD gates the clock gate's 40/0.18 pull-up pfet and 24 um pull-down, the LO driver and the bias: 0.4 ns edges
* (10-90%, tt), which ck_park_ns counts from mid-rail.
XDRVPD pd_in 0 0 vbench vbench pd_out sky130_fd_sc_hd__buf_8
VAPD pd_out pd 0

* D0..D18
.include $ROOT/benches/datadrivers.sp
