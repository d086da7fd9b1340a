* channel: the harness that every channel deck includes: supply, the 50 uA reference on its own
* bench supply (not counted), the IP (pacmix_core) and the bench network to the 100 ohm load.
* The deck adds the sources it owns: LO_P/LO_N, CLK, PD and the data D0..D18.
.include $ROOT/spice/pacmix_core.sp
.include $ROOT/benches/network.sp
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 50u
XDUT vdd 0 iref pd clk lo_p lo_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 ck outp outn pacmix_core
XNET outp outn load 0 pacmix_balun
