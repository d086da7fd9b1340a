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
(`signoff/pacmix.toml` for the locked corners) of commit 726bf58, on 2026-12-21: the loads at 50 ohm
terminal to terminal (E1), VBC from a branch of its own that tracks M1 (E2), and every multi-finger
schematic device as one finger's width with m = N (E3). There is no mismatch; the unary array is
simulated from its extraction (capacitance only, fingers merged, `make extracted`) and every other
block from its schematic, so signoff reports each row "on the schematic". Margin is the figure's
distance from its limit. At the crossed corners celledge and sideband ran at all seven and wakeup at
two; at the locked corners celledge and wakeup ran at all five, sideband at tt and fs_cold, and
powerdown at ff_hot. Twotone, static, feedthrough, noise and the array's own bench were not run on
this commit, and nothing here says more of them or of mismatch. None of these runs is from CI.
celledge at ss_hot and x_ss_hot_rlow and wakeup at ss_hot ran just before that commit, on netlists
equal to its own (it added only comments to the bias's schematic).

### celledge at the crossed corners (unary cell 7 across LO and data edges)

| Row (figure) | Limit | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|---|
| cell_node_a (va_min_v) | at least 0.5 V | 0.751 (+0.251) | 0.7271 (+0.227) | 0.6546 (+0.155) | 0.6934 (+0.193) | 0.7961 (+0.296) | 0.7478 (+0.248) | 0.7076 (+0.208) |
| cell_node_c (vc_min_v) | at least 0.5 V | 0.7118 (+0.212) | 0.7059 (+0.206) | 0.6192 (+0.119) | 0.6463 (+0.146) | 0.7704 (+0.27) | 0.7108 (+0.211) | 0.681 (+0.181) |
| cell_tail_dip (tail_dip_pct) | at most 2 % | 0.2529 (+1.75) | 0.4332 (+1.57) | 0.3841 (+1.62) | 0.2976 (+1.7) | 0.3411 (+1.66) | 0.2751 (+1.72) | 0.5641 (+1.44) |
| cell_source_margin (m1_margin_v) | at least 0.05 V | 0.07604 (+0.026) | 0.06772 (+0.0177) | 0.07027 (+0.0203) | 0.0775 (+0.0275) | 0.07491 (+0.0249) | 0.07813 (+0.0281) | 0.06791 (+0.0179) |
| cell_cascode_margin (m2_margin_v) | at least 0.05 V | 0.1535 (+0.103) | 0.3176 (+0.268) | 0.2197 (+0.17) | 0.07288 (+0.0229) | 0.3638 (+0.314) | 0.1453 (+0.0953) | 0.289 (+0.239) |
| cascode_gate_ripple (vbc_ripple_mv) | at most 10 mV | 4.655 (+5.34) | 4.744 (+5.26) | 5.825 (+4.17) | 6.604 (+3.4) | 4.604 (+5.4) | 5.303 (+4.7) | 6.87 (+3.13) |
| cell_edge_gap (edge_gap_ps) | at least 150 ps | 264.7 (+115) | 256.2 (+106) | 246.9 (+96.9) | 246.2 (+96.2) | 274.9 (+125) | 265.3 (+115) | 259.6 (+110) |

### celledge at the locked corners

| Row (figure) | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|---|
| cell_node_a (va_min_v) | at least 0.5 V | 0.7809 (+0.281) | 0.6549 (+0.155) | 0.6914 (+0.191) | 0.9058 (+0.406) | 0.6714 (+0.171) |
| cell_node_c (vc_min_v) | at least 0.5 V | 0.7481 (+0.248) | 0.6216 (+0.122) | 0.6478 (+0.148) | 0.8693 (+0.369) | 0.636 (+0.136) |
| cell_tail_dip (tail_dip_pct) | at most 2 % | 0.3013 (+1.7) | 0.2942 (+1.71) | 0.2348 (+1.77) | 0.3481 (+1.65) | 0.3197 (+1.68) |
| cell_source_margin (m1_margin_v) | at least 0.05 V | 0.07763 (+0.0276) | 0.07079 (+0.0208) | 0.07796 (+0.028) | 0.08195 (+0.0319) | 0.0694 (+0.0194) |
| cell_cascode_margin (m2_margin_v) | at least 0.05 V | 0.2565 (+0.206) | 0.2214 (+0.171) | 0.07365 (+0.0237) | 0.3034 (+0.253) | 0.241 (+0.191) |
| cascode_gate_ripple (vbc_ripple_mv) | at most 10 mV | 5.229 (+4.77) | 4.485 (+5.52) | 5.168 (+4.83) | 6.016 (+3.98) | 4.789 (+5.21) |
| cell_edge_gap (edge_gap_ps) | at least 150 ps | 269.5 (+119) | 246.9 (+96.9) | 246.1 (+96.1) | 251.1 (+101) | 253.6 (+104) |

Across the twelve corners M1's margin lies between 0.068 V (x_ff_cold_lv) and 0.082 V (ff_hot), and
M2's least is 0.073 V at both slow, hot corners, where node C is lowest against the two overdrives.

### sideband (full-scale sine, 900 MHz LO, into 100 ohm through the bench network)

| Row (figure) | Limit | tt | fs_cold | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| sideband (sideband_dbm, weaker of the two) | at least -10 dBm | -7.549 (+2.45) | -8.967 (+1.03) | -6.67 (+3.33) | -7.28 (+2.72) | -8.873 (+1.13) | -8.145 (+1.86) | -7.093 (+2.91) | -6.627 (+3.37) | -8.818 (+1.18) |
| upper sideband (usb_dbm) | | -7.346 | -8.7958 | -6.4647 | -7.0609 | -8.7134 | -8.0023 | -6.8851 | -6.4127 | -8.5992 |
| LO at the output (lo_dbm) | | -53.785 | -55.63 | -53.768 | -54.483 | -55.27 | -54.961 | -53.178 | -53.878 | -55.347 |
| active power (active_mw) | | 36.615 | 33.402 | 34.558 | 33.593 | 33.097 | 33.913 | 38.761 | 34.074 | 33.166 |

The specification sets active power at tt alone (row `active_power`), so 68 mW is no limit at the
other corners; signoff sim printed the row as met at each of them, as it did `sideband_typical`, a
tt row. With 50 ohm loads the weakest sideband is fs_cold's, -8.967 dBm, 1.03 dB above the limit;
with the 54.4 ohm loads before, it had read -8.704 dBm there (the README's CI run).

### wakeup (power-down release to within 1% of the full-scale carrier)

| Row (figure) | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | x_sf_hot | x_ff_hot_lv |
|---|---|---|---|---|---|---|---|---|
| wakeup (wake_ns) | at most 300 ns | 70.94 (+229) | 75.34 (+225) | 78.67 (+221) | 68.74 (+231) | 56.49 (+244) | 84.26 (+216) | 79.83 (+220) |
| carrier_v (reference level) | | 0.4044 V | 0.4135 V | 0.4450 V | 0.3889 V | 0.3428 V | 0.4499 V | 0.4477 V |

Wakeup ran at the five locked corners and at the two crossed corners judged slowest to wake, the
two at 85 C with res and cap high. The slowest is x_sf_hot, 84.3 ns (104 and 108.6 ns at ss_hot and
x_sf_hot before the bias changed).

### powerdown (ff_hot, its only corner)

At ff_hot, powerdown printed ipd_ua 0.190 uA (pd_current, at most 5 uA; VDD 0.190 uA, the input pins'
drivers -0.0005 uA), ck_park_ns 0.098 ns, IREF 49.96 uA still flowing in the reference's own
diode. The README's CI run read 0.185 uA with the RC bias.

### After the noise filter (cdb0c08)

726bf58 fed MPC's 200 uA straight into VBN, which raised the output noise estimate to -159.96 dBm/Hz
at tt, past the stretch row's -160. Commit cdb0c08 puts RF (2 k) and CF (5 pF) at MPC's drain, which
moves MPC's drain and trims its width, so the bias's operating point moves by a few millivolts. On
that commit these runs were made again, one each: noise at tt, celledge at all twelve corners,
wakeup at tt, ss_cold, ss_hot and x_sf_hot, sideband at fs_cold, and powerdown at ff_hot. The
tables above stand for 726bf58; sideband at tt and at the crossed corners, and wakeup at ff_hot,
fs_cold and x_ff_hot_lv, were not rerun on cdb0c08.

| Figure | Limit | 726bf58 | cdb0c08 |
|---|---|---|---|
| noise_dbm_hz, tt | at most -160 dBm/Hz (stretch) | -159.96 | -162.07 |
| m1_margin_v, ss_hot | at least 0.05 V | 0.0780 | 0.0830 |
| m2_margin_v, ss_hot | at least 0.05 V | 0.0737 | 0.0736 |
| m1_margin_v, x_ss_hot_rlow | at least 0.05 V | 0.0775 | 0.0800 |
| m2_margin_v, x_ss_hot_rlow | at least 0.05 V | 0.0729 | 0.0728 |
| m1_margin_v, fs_cold | at least 0.05 V | 0.0694 | 0.0703 |
| m1_margin_v, x_ff_cold_lv | at least 0.05 V | 0.0677 | 0.0694 |
| vbc_ripple_mv, x_ss_hot_rlow | at most 10 mV | 6.60 | 6.59 |
| wake_ns, ss_hot | at most 300 ns | 78.67 | 122.00 |
| wake_ns, tt | at most 300 ns | 70.94 | 100.94 |
| wake_ns, ss_cold | at most 300 ns | 75.34 | 110.90 |
| wake_ns, x_sf_hot | at most 300 ns | 84.26 | 117.59 |
| ipd_ua, ff_hot | at most 5 uA | 0.190 | 0.190 |
| sideband_dbm, fs_cold (weaker) | at least -10 dBm | -8.967 | -8.995 |

celledge on cdb0c08 at all twelve corners (the other rows: node A at least 0.6547 V, node C at least
0.6196 V, tail dip at most 0.560 %, edge gap at least 246.1 ps, all met):

| Row (figure) | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | x_ff_hot_lv | x_ff_cold_lv | x_ss_cold_rlow | x_ss_hot_rlow | x_ss_cold_hv | x_sf_hot | x_sf_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_source_margin (m1_margin_v) | at least 0.05 V | 0.07889 | 0.07249 | 0.08297 | 0.08267 | 0.07031 | 0.0805 | 0.06939 | 0.07095 | 0.07996 | 0.07556 | 0.08211 | 0.0684 |
| cell_cascode_margin (m2_margin_v) | at least 0.05 V | 0.2562 | 0.2213 | 0.07358 | 0.3035 | 0.241 | 0.1541 | 0.3178 | 0.2197 | 0.07281 | 0.3639 | 0.1454 | 0.289 |
| cascode_gate_ripple (vbc_ripple_mv) | at most 10 mV | 5.237 | 4.464 | 5.141 | 6.007 | 4.799 | 4.586 | 4.756 | 5.82 | 6.586 | 4.596 | 5.275 | 6.864 |

The circuits of cdb0c08 are those of the CI run of 09781f2, whose celledge, sideband and wakeup
rows at the five locked corners are in the README's results; they agree with the single runs above.

Against 726bf58, M1's margin rose by up to 5 mV and M2's moved by under 0.2 mV, nodes A and C rose
by up to 2.7 mV, the tail dip and the ripple moved by at most 0.012 % and 0.07 mV, and the edge gap
by under 0.2 ps. Wake-up is slower
with CF: it starts empty after power-down (RF ties it to VBN, which PD grounds) and takes MPC's
current for its first tens of nanoseconds, so VBN leans on the boost alone until then and creeps
after the hand-over. It stays within the plan's 200 ns budget.

## The earlier miss and its mend

Before E2, celledge at x_ss_hot_rlow missed cell_source_margin: M1 kept 0.036 V against at least
0.05 V, in DC rather than on the edges. The bias set VBC as VBN plus 200 uA through RC, an n+
diffusion resistor, and node S sits a cascode's gate-source voltage below VBC, so with res low the
offset fell by 71 mV and S by 54 mV, while M1's vdsat, set by the slow, hot nfet, stayed near
0.265 V. The margin moved between M1 and M2 with the resistor corner.

VBC now comes from a branch of its own: 200 uA into one finger of the cascode replica at four times
its current density, diode-connected, on six fingers of M1's replica, gate on VBN, in triode. Every
term of node S is then an nfet overdrive on VBN, and the resistor corner no longer enters. An
operating point of the bias and one k=16 cell at DC (a scratch deck, by hand) shows it:

| | VBC - VBN (V) | node S (V) | M1 vdsat (V) | S - vdsat1 (V) | M1 margin, celledge (V) | M2 margin, celledge (V) |
|---|---|---|---|---|---|---|
| ss_hot, RC offset | 0.400 | 0.361 | 0.264 | 0.098 | 0.092 | 0.064 |
| x_ss_hot_rlow, RC offset | 0.329 | 0.307 | 0.267 | 0.040 | 0.036 | 0.117 |
| ss_hot, device offset | 0.383 | 0.348 | 0.266 | 0.083 | 0.078 | 0.074 |
| x_ss_hot_rlow, device offset | 0.383 | 0.348 | 0.266 | 0.083 | 0.078 | 0.073 |

The celledge figures with the RC offset are from the earlier runs (ss_hot on 34816ec, x_ss_hot_rlow
on ca88b3c); the operating points are the same deck with either bias. Over the twelve corners the
same deck gives S - vdsat1 from 0.073 to 0.088 V with the devices, against 0.040 to 0.128 V with RC.
