* datadrivers: D0..D18 from inputs din0..din18 (from `make stimuli`, inverted for inv_1) on the bench
* supply, each with a zero-volt ammeter on the bench side (i(vad...)); benches/drivers.sp and static.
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
