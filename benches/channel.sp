* channel: the harness that every channel deck includes: supply, the 50 uA reference through a pfet
* mirror on its own bench supply (not counted), the IP (pacmix_core), the decoder's load on CK and the
* supply of the pins' drivers. The deck adds what drives LO_P/LO_N, CLK, PD and D0..D18, and the bench
* network to the 100 ohm load (benches/network.sp) where it needs it.
.include $ROOT/spice/pacmix_core.sp
VDD vdd 0 {vdd}
XDUT vdd 0 iref pd clk lo_p lo_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 ck outp outn pacmix_core
* The pins' drivers and held levels on a bench supply of their own (not counted in VDD's current).
VBENCH vbench 0 {vdd}

* REFERENCE
* The user's 50 uA as a pfet mirror's output, so IREF sees a real compliance: the copy stays saturated
* while IREF is below about VDD - 0.35 V, and follows the pin down to VSS in power-down.
VREF vref 0 {vdd}
IREFSET refdiode 0 50u
XMREFD refdiode refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 40/2: Vov about 0.3 V at 50 uA, output resistance above 2 Mohm
XMREFO irefout refdiode vref vref sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
VAIREF irefout iref 0

* DECODER CLOCK LOAD
* The decoder's 27 flops clocked straight from CK (no tree of their own): 27 dfrtp_1 CLK pins at
* 1.79 fF (the kit's Liberty, tt) = 48 fF, plus about 450 um of met1/met2 from the clock gate and
* among the flops at 0.16 fF/um = 72 fF. Until the decoder goes through the flow.
CCKLOAD ck 0 120f
