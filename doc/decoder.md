# The decoder and its flow

The decoder (`rtl/pacmix_decoder.sv`) gates CODE with PD, registers it, decodes CODE[7:4] to a
15-bit thermometer and registers T and B on CK rise. CK is the clock gate's output (CLK or PD), so
the decoder captures CODE a gate delay and its own clock tree after CLK rises at the pin, and its
outputs must reach the 19 retiming latches in half a period: the latches are opaque while CK is
high and release their data at CK fall. We take the RTL through the stock OpenROAD flow on
sky130hd and time both ends of it against figures measured on the clock gate and latch
transistors.

## Flow

`flow/flow.sh` runs ORFS (`$FLOW_HOME`, platform sky130hd) in `build/flow` with `flow/config.mk`;
`make decoder` runs it from the start whenever the RTL or a flow file changes, then writes:

| File | What |
|---|---|
| build/decoder/pacmix_decoder.v | the final netlist (6_final.v without fill, tap and decap cells), ports CK PD CODE T B |
| build/decoder/sta.rpt | STA of the final design (`flow/report.tcl`): pin limits, clock-to-output, CODE slack, power |
| build/decoder/timing.sp | the decks' include: code_setup, code_hold, dec_cq_{tt,ss,ff}, dec_cqmin_{tt,ss,ff} in seconds |

The settings that matter:

- Corners: slow is ss at 1.60 V and 100 C, fast is ff at 1.95 V and -40 C. Each lies beyond the
  IP's 1.71 to 1.89 V and -40 to 85 C. The clock-to-output figures add the typical Liberty.
- Clock: CK at 4.444 ns, high for 2.133 ns, which is CLK's least high time at a 48% duty (U4).
- Derates of 5%, early and late, on cells and nets.
- Timing repair after the clock tree against the SDC read again (`SKIP_CTS_REPAIR_TIMING`,
  `flow/post_cts.tcl`), with a hold margin of 0.1 ns and a setup margin of 0.2 ns.
- The SDC is read again after global route (`flow/read_sdc.tcl`): the stock global route rewrites
  the clock at a 50% duty (doc/failures.md).
- Die 60 x 60 um: 86 cells besides the taps and fill, 27 of them flops (1321 um2).

The flow's `make lvs` fails as installed and is not run. The platform's KLayout deck checks the
metal and via layers and the grid (its FEOL rules are off as installed); the router's own DRC
report is counted with it.

## Figures from transistors

We measure the clock gate and a latch with `benches/latchtiming.sp`, which gives the clock gate its
real load (19 latches on CKB, the core's 100 fF wires on CK and CKB, and the decoder's CK pin of
10 fF from the flow's final design) and drives CLK through a clkinv_8 and D through an inv_1, as the
channel decks do. The latch's setup and hold are found by bisection of the D edge against CK rise
(10 halvings, 1.2 ps): a setup passes when Q reaches 90% of the new level 0.6 ns after CLK rise, a
hold when Q never strays by 10% of VDD from the old level. Runs: `signoff sim` of latchtiming at each
corner with `--samples 0` (the bench now sits in signoff/characterise.toml, outside CI) on the
schematic netlists, deck as in 1af09cf.

| Corner | CLK rise to CK rise | CK rise, 10-90% | Setup, D falls / rises | Hold, D falls / rises | D input |
|---|---|---|---|---|---|
| tt | 0.120 ns | 75 ps | 178 / 125 ps | -172 / -100 ps | 20.9 fF |
| ss_hot | 0.151 ns | 89 ps | 227 / 163 ps | -213 / -138 ps | 20.5 fF |
| ff_hot | 0.103 ns | 69 ps | 145 / 112 ps | -142 / -86 ps | 22.2 fF |

With the decoder's CK pin at the 120 fF that the channel decks still assume, the gate took 0.131,
0.164 and 0.113 ns; the setup and hold moved by less than 3 ps.

## Constraints

`flow/pacmix_decoder.sdc` holds every number below once.

| Path | Constraint | Value |
|---|---|---|
| CODE, max | period - CODE setup - least gate delay (ff_hot) | 4.444 - 0.600 - 0.103 = 3.741 ns after CK rise |
| CODE, min | CODE hold - largest gate delay (ss_hot) | 0.500 - 0.151 = 0.349 ns |
| T, B, max, against CK fall | latch setup (ss_hot) + CK skew to the latches | 0.227 + 0.020 = 0.247 ns before CK fall |
| T, B, min, against CK rise | latch hold (ff_hot) - CK skew | -0.086 - 0.020: no change before 0.066 ns ahead of CK rise |
| PD | false path: asynchronous, and the first two samples after release are not defined | |

The 20 ps of skew covers the CK spine between the clock gate and the decoder's pin (about 300 um)
in either direction. T and B each drive a latch's D (22 fF at ff_hot) and 300 um of metal 2 at
0.2 fF/um: 82 fF. CK's transition is ss_hot's 89 ps; CODE is driven by an inv_2 and PD by a buf_8.

## Results

decoder_flow in the CI runs of 086a562 and c431a3a (the same figures as `signoff sim signoff/pacmix.toml
decoder_flow --corner tt --samples 0` on 3d89f08, after CODE's power-down gates were placed by hand
and the pin hold raised to 0.5 ns; doc/failures.md). The slacks and DRC count come from the flow's own reports
(6_report.json, 6_drc.lyrdb, 5_route_drc.rpt), the rest from `flow/report.tcl` on the final design.

| Figure | Value | Row |
|---|---|---|
| Setup slack, worst over slow and fast | 0.174 ns | decoder_setup, met |
| Hold slack, worst over slow and fast | 0.099 ns (CODE at the slow corner) | decoder_hold, met |
| DRC violations | 0 | decoder_drc, met |
| Power at tt, 225 MHz, the sideband record's CODE activity | 0.755 mW | decoder_power (at most 3 mW, its share of the active-power budget), met |

The decoder's supply reaches no VDD source in the channel decks, so the IP's active power is the
sideband bench's active_mw plus this figure (E6).

The power takes each CODE bit's toggle rate and duty from the sideband record's 32 periodic codes
(`pacmix/flow.py`, from the record header): CODE[0] to CODE[7] toggle 0.56, 0.69, 0.44, 0.31,
0.56, 0.31, 0.44 and 0.19 times a period, each high half the time; PD is held low.

## Pin timing for the datasheet

| Parameter | Value | Slack in the flow (slow / fast) |
|---|---|---|
| CODE setup to CLK rise at the pins | 0.600 ns | 0.602 / 0.735 ns |
| CODE hold after CLK rise at the pins | 0.500 ns | 0.098 / 0.223 ns |
| CK rise to T/B at the decoder's pins (tt) | 0.789 to 0.905 ns | |
| the same, slow Liberty | 1.456 to 1.719 ns | |
| the same, fast Liberty | 0.527 to 0.603 ns | |

The hold is positive because the clock gate and the decoder's tree delay the capture: a user's
register that launches CODE on CLK rise needs a clock-to-output above 0.5 ns at the pins. The
clock-to-output figures carry the SDC's derates (the latest over bits at +5%, the earliest at -5%)
and the 82 fF load; they are what `build/decoder/timing.sp` gives the d_cosim decoder (benches/decoder.sp) in every
channel deck with edges.

## CPU

`make decoder` from an empty build/flow, STA included, took 162.1 s of CPU (146.1 user, 16.0
system: 2.7 core-minutes, `/usr/bin/time -v`) in 2 min 41 s on da9abb6, with other jobs sharing the
machine; the same flow took 146 to 181 s in earlier runs. With nothing changed it does nothing, and
the decoder_flow bench then only reads the reports (0.3 s). The CI's line for the decoder's
simulation and flow is 5 core-minutes.
