# The channel at crossed corners

The locked corners (signoff/pacmix.limits.toml: tt, ss_cold, ss_hot, ff_hot, fs_cold) pair process,
supply, temperature and the passives' corner in the ways expected to be worst. Before those pairings
count as closed, the shortest benches were run once, by hand and outside CI, at seven corners that
cross them within the specification's ranges (1.71 to 1.89 V, -40 to 85 C, res and cap low or high
together). They are listed in `signoff/crossed.toml`, which includes `signoff/pacmix.toml` and which
`.ci/run` does not name. The locked corners are unchanged.

| Corner | Process | VDD (V) | Temp (C) | res, cap | Crossing |
|---|---|---|---|---|---|
| x_ff_hot_lv | ff | 1.71 | 85 | high | fast and hot at low supply, passives against |
| x_ff_cold_lv | ff | 1.71 | -40 | high | fast and cold at low supply, passives against |
| x_ss_cold_rlow | ss | 1.71 | -40 | low | slow and cold, passives against |
| x_ss_hot_rlow | ss | 1.71 | 85 | low | slow and hot, passives against |
| x_ss_cold_hv | ss | 1.89 | -40 | high | slow and cold at high supply |
| x_sf_hot | sf | 1.71 | 85 | high | slow n, fast p, hot |
| x_sf_cold | sf | 1.71 | -40 | low | slow n, fast p, cold, passives low |

## The runs

Each figure below is from one `signoff sim signoff/crossed.toml BENCH --corner NAME --samples 0` run
of commit ca88b3c (the sources of 371dafd and this configuration), on 2026-12-20: no mismatch, the
unary array from its extraction (capacitance only, fingers merged, `make extracted`) and every other
block from its schematic, so signoff reports each row "on the schematic". Margin is the figure's
distance from its limit, negative where missed. Only celledge, sideband and wakeup ran at these
corners; twotone, static, feedthrough, powerdown and noise did not, and nothing here says more of
them or of mismatch.

### celledge (unary cell 7 across LO and data edges)

| Row (figure) | Limit | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|---|
| cell_node_a (va_min_v) | at least 0.5 V | 0.7507 (+0.251) | 0.7267 (+0.227) | 0.6526 (+0.153) | 0.6919 (+0.192) | 0.7984 (+0.298) | 0.7458 (+0.246) | 0.7043 (+0.204) |
| cell_node_c (vc_min_v) | at least 0.5 V | 0.7121 (+0.212) | 0.7056 (+0.206) | 0.6187 (+0.119) | 0.6464 (+0.146) | 0.7725 (+0.272) | 0.7096 (+0.210) | 0.6785 (+0.179) |
| cell_tail_dip (tail_dip_pct) | at most 2 % | 0.2237 (+1.78) | 0.3120 (+1.69) | 0.3972 (+1.60) | 0.3449 (+1.66) | 0.2534 (+1.75) | 0.2523 (+1.75) | 0.5636 (+1.44) |
| cell_source_margin (m1_margin_v) | at least 0.05 V | 0.1103 (+0.060) | 0.1216 (+0.072) | 0.0612 (+0.011) | **0.0362 (-0.014), missed** | 0.1174 (+0.067) | 0.1028 (+0.053) | 0.0657 (+0.016) |
| cell_cascode_margin (m2_margin_v) | at least 0.05 V | 0.1208 (+0.071) | 0.2636 (+0.214) | 0.2296 (+0.180) | 0.1170 (+0.067) | 0.3258 (+0.276) | 0.1190 (+0.069) | 0.2863 (+0.236) |
| cascode_gate_ripple (vbc_ripple_mv) | at most 10 mV | 4.915 (+5.08) | 4.817 (+5.18) | 5.708 (+4.29) | 6.119 (+3.88) | 4.701 (+5.30) | 5.625 (+4.37) | 6.918 (+3.08) |
| cell_edge_gap (edge_gap_ps) | at least 150 ps | 261.8 (+112) | 262.6 (+113) | 275.3 (+125) | 272.9 (+123) | 271.2 (+121) | 255.2 (+105) | 254.5 (+104) |

### sideband (full-scale sine, 900 MHz LO, into 100 ohm through the bench network)

| Row (figure) | Limit | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|---|
| sideband (sideband_dbm, weaker of the two) | at least -10 dBm | -6.484 (+3.52) | -7.024 (+2.98) | -8.478 (+1.52) | -7.833 (+2.17) | -6.769 (+3.23) | -6.442 (+3.56) | -8.429 (+1.57) |
| upper sideband (usb_dbm) | | -6.266 | -6.792 | -8.272 | -7.635 | -6.554 | -6.212 | -8.197 |
| LO at the output (lo_dbm) | | -54.55 | -54.06 | -56.11 | -55.64 | -53.08 | -53.83 | -55.83 |
| active power (active_mw) | 68 mW at tt | 34.19 | 33.34 | 33.02 | 33.70 | 38.68 | 33.74 | 33.01 |

The specification sets active power at tt alone (row `active_power`), so 68 mW is no limit at these
corners; signoff sim printed the row as met at each of them, as it did `sideband_typical`, a tt row.
The sideband bench prints no headroom figure of its own: the load's headroom shows in the sideband
power and in celledge's node A (least 0.653 V, x_ss_cold_rlow).

### wakeup (power-down release to within 1% of the full-scale carrier)

| Row (figure) | Limit | x_sf_hot | x_ff_hot_lv |
|---|---|---|---|
| wakeup (wake_ns) | at most 300 ns | 108.62 (+191) | 104.20 (+196) |
| carrier_v (reference level) | | 0.4608 V | 0.4581 V |

Wakeup ran at the two crossed corners judged slowest to wake: the two at 85 C with res and cap high,
the pairing of ss_hot, the slowest of the locked corners (104 ns in the README's run). The wake-up
time is set after the boost, not by it: in the x_ff_hot_lv run the demodulated carrier is within 1%
about 30 ns after release, falls by up to 5.3% from about 52 ns (the schematic's boost timer
hands over about 45 ns after PD falls) and is back within 1% at 104 ns. That dip and its recovery run through the bias's
resistors (RD and its gate capacitance time the boost; RC into the VBC capacitance sets the
recovery), which res and cap high lengthen; of the locked corners the hot one with res and cap high,
ss_hot, woke last. x_ss_cold_hv also has res and cap high but is at -40 C. x_sf_hot (108.6 ns) is the
slowest wake-up in these and the README's runs, 4.5 ns past ss_hot's 104 ns, with 191 ns to spare.

## The miss

**cell_source_margin at x_ss_hot_rlow: 0.0362 V against at least 0.05 V.** The current source M1
loses it, not the cascode, and it loses it in DC, not on the edges: its vds - vdsat is 0.0389 V at
the median over the record and 0.0362 V at the least, a dip of under 3 mV across the LO and data edges.
The same bench at the locked ss_hot (the same process, supply and temperature with res and cap high,
a control run of the same commit) gives an M1 margin of 0.0933 V and an M2 margin of 0.0629 V.
From the two runs (the probe copies of M1 and M2 at cell 7's nodes, and the operating point):

| | VBN (V) | VBC (V) | VBC - VBN (V) | node S = M1 vds, median (V) | M1 vdsat (V) | M1 margin, least (V) | M2 margin, least (V) |
|---|---|---|---|---|---|---|---|
| ss_hot (res, cap high) | 0.882 | 1.281 | 0.399 | 0.359 | 0.263 | 0.093 | 0.063 |
| x_ss_hot_rlow (res, cap low) | 0.887 | 1.216 | 0.328 | 0.306 | 0.267 | 0.036 | 0.117 |

The bias sets VBC as VBN plus 200 uA through RC, an n+ diffusion resistor, and node S sits a
cascode's gate-source voltage below VBC. With res low, RC drops the offset by 71 mV, and S falls
by 54 mV, while M1's vdsat, set by the slow, hot nfet at its fixed 46 uA a finger, stays near 0.265 V.
The margin moves from M1 to M2: the offset that gives the cascode room at ss_hot (res high) takes it
from the source at the same transistors with the passives low. The locked corners never pair slow,
hot nfets with low resistors; the tightest locked M1 margin is ff_hot's 0.057 V (res low with fast
nfets, the README's run). The two other res-low corners here have the next least M1 margins, and
meet the row: x_ss_cold_rlow 0.061 V and x_sf_cold 0.066 V (node S 0.244 and 0.249 V at the
operating point; M1 vdsat 0.179 V in the x_sf_cold record).

No circuit was changed.

## Run times

Wall time of each `signoff sim` run, three at a time on 8 cores that other runs shared (one ngspice
thread each):

| Bench | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|
| celledge (s) | 168 | 187 | 167 | 197 | 196 | 196 | 216 |
| sideband (s) | 309 | 343 | 362 | 354 | 376 | 307 | 285 |
| wakeup (s) | 651 | | | | | 610 | |

The control runs of celledge took 193 s (x_ss_hot_rlow again, the same figures) and 184 s (ss_hot).
