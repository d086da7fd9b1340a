# CLK duty and the cells' data edges

The retiming latches release at CK fall, so every cell's data edge sits at CLK rise plus CLK's high
time plus the clock gate and latch delays. CLK's duty at the pins is specified as 50 +- 2%, and the
cells' edges must keep at least 150 ps from the nearest LO crossing (the project's row
cell_edge_gap) at both limits. We ran celledge at the two corners where the gap is least, ss_hot and
fs_cold, with CLK's high time at each limit of the duty.

## Runs

The decks take CLK's high share of the period as the parameter `clk_duty` (benches/drivers.sp,
default 0.5), which `signoff sim ... --at clk_duty=0.48` sets. Each run is one celledge run by hand
on commit 086a562, with the decoder as a d_cosim instance carrying the flow's clock-to-output, the
unary array from its merged extraction and the other blocks from their schematics; no mismatch
samples. The 50% rows are the CI run of 086a562's celledge at the same corners:

    signoff sim signoff/pacmix.toml celledge --corner ss_hot --samples 0 --at clk_duty=0.48 --out build/signoff/duty.ss_hot.0.48

## Results

| Corner | CLK duty | edge_gap_ps | va_min_v | vc_min_v | m1_margin_v | m2_margin_v | vbc_ripple_mv |
|---|---|---|---|---|---|---|---|
| ss_hot | 48% | 218.51 | 0.69297 | 0.64971 | 0.082960 | 0.073541 | 5.1921 |
| ss_hot | 50% | 246.14 | 0.69299 | 0.64977 | 0.082967 | 0.073573 | 5.1153 |
| ss_hot | 52% | 157.16 | 0.69169 | 0.64801 | 0.082932 | 0.071865 | 5.1644 |
| fs_cold | 48% | 211.95 | 0.67143 | 0.63706 | 0.070355 | 0.24154 | 4.7574 |
| fs_cold | 50% | 253.65 | 0.67162 | 0.63691 | 0.070352 | 0.24139 | 4.7703 |
| fs_cold | 52% | 164.07 | 0.66907 | 0.63453 | 0.070325 | 0.23905 | 4.8113 |

Every run meets the 150 ps row, and the node and margin rows move by at most 2.6 mV. The long
high time is the tight side: at 52% the data edges move 89 ps later, towards the next LO crossing,
and the gap at ss_hot falls to 157.2 ps, 7 ps above the row. A duty above about 52.2% would break
it at ss_hot, so the 50 +- 2% limit has no room to widen without moving CLK's phase.
