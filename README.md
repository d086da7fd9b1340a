# Pacmix: a transmit mixing-DAC on SKY130

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC for a multicarrier GSM base-station
radio, on SKY130 (sky130A, 1.8 V devices). It turns 225 MS/s baseband codes straight into sidebands
on a 900 MHz carrier into 100 ohm differential. Each of its 19 unit cells (15 unary for the upper four
bits, 4 binary for the lower four, 12 mA full scale) stacks a cascoded nfet_01v8 current source, a
differential data switch pair and a double-balanced LO quad in one current path: 1-bit local Gilbert
mixing with the LO on the quad gates. Supply 1.71 to 1.89 V, -40 to 85 C; the radio keys it in TDMA
bursts, so it must wake within 300 ns (104 ns at worst in the run below) and
draw under 5 uA in power-down (0.19 uA at ff_hot). All figures are untrimmed.

The channel is built to its specification's rows at every corner: every block in transistors, every
pin driven through the kit's standard cells, the 15-cell unary array drawn in Magic and simulated from
its extraction in every channel bench. A real-number model takes its parameters from block runs at
each corner and carries the long two-tone records (`doc/model.md`). What is not built yet (the
decoder through the flow, the datasheet) stands in `signoff/pending`.

The IP has no feedback amplifier and no self-biased block, so no stability or start-up row applies:
the bias starts from the user's reference, and its boost is covered by the wakeup bench.

## Block diagram

```
CODE[7:0] -> pacmix_decoder (SV): PD gate, input register, thermometer, output register, clocked by CK
CLK ------> pacmix_clkgate: CK = CLK or PD (one static gate) -> CK, CKB
                      -> 19 x pacmix_latch on CKB (transparent while CK is low, opaque while high)
                                               |  Q/QB = DP/DN
LO_P, LO_N -> pacmix_lodrv (PD) -> LOP, LON ---+--> pacmix_unary_array (15 x pacmix_cell k=16, drawn,
IREF 50 uA -> pacmix_bias (PD) -> VBN, VBC ----+        3.2 pF MIM on VBC) + 4 x pacmix_cell (k = 8, 4, 2, 1)
                                                        | OUTP, OUTN
                                    pacmix_load (2 x res_generic_po with contact heads to VDD)
bench drivers: sky130_fd_sc_hd cells on a bench supply (clkinv_4 on LO_P/LO_N, clkinv_8 on CLK,
               buf_8 on PD, inv_1 on D); IREF from a pfet mirror; 120 fF on CK for the decoder
bench: OUTP/OUTN -> 0.5 pF pad + 1 nH bond wire per side -> 100 pF AC coupling
       -> LC lattice balun at 900 MHz (L 17.7 nH Q 30, C 1.77 pF Q 100) -> 100 ohm
```

Leaves are xschem schematics (`xschem/`, netlisted by `make netlists` into `build/netlists/`); the levels
above are hand-written SPICE (`spice/pacmix_unary_array.sp`, `spice/pacmix_core.sp`). The unary array is
drawn by a short Magic script (`layout/pacmix_unary_array.tcl`, `make layout`, notes in `doc/layout.md`);
every channel deck simulates it from signoff's capacitance-only extraction, with each device's fingers
merged back into one (`make extracted`), and `signoff/unary_array.toml` judges its DRC, LVS and INL alone. The decoder is
SystemVerilog (`rtl/`, bench in `tb/`). Benches are plain ngspice decks (`benches/`) sharing one harness
(`benches/channel.sp`), one set of pin drivers (`benches/drivers.sp`, with D0..D18's in
`benches/datadrivers.sp`; `benches/held.sp` holds LO, CLK and PD without edges in static and noise, and
`benches/heldcode.sp` noise's D levels) and one bench network (`benches/network.sp`, in every deck but
static, which settles each code to its operating point, where the network's coupling carries no
current); their data come from the decoder
RTL's simulation (`make stimuli`), and their figures from the post scripts in `pacmix/post/` (Python,
numpy). The record lengths, tone bins, phases and bench timing live in one header, `pacmix/record.py`.

## Results

The load, bias and finger repairs (E1, E2, E3 and U5 in the review table) came after both CI runs
below and have not been through CI yet; their runs by hand at the locked and crossed corners are in
The channel at crossed corners, section The runs.

Both configurations' figures are from `.ci/run` on a clean clone of commit 1e1964f (2026-12-21, HOME
empty, 39.0 minutes), run on this machine before submission; the commits since change only the
README, the review table, the failure notes, `doc/layout.md`, `signoff/pending` (one listed row
added), a comment in `layout/merge_fingers.py`, and the held pins' resistors in `benches/held.sp`
(the clkinv_4, clkinv_8 and buf_8 output resistances, where clkinv_8's and a first reading stood; no
current flows through them, and noise and static at tt read the same with either, in single runs).
A second `.ci/run` on a clean clone of de1b21f, with those changes, gave the same verdicts, the same
channel table and the same planted-fault results, in 39.2 minutes and 254.0 core-minutes of CPU. Both tables are signoff's `spec/table.md` of that run, with the margin
added (the worst value's distance from its limit). Corners: tt, ss_cold, ss_hot, ff_hot, fs_cold
(the locked limits); mismatch rows: 30 fixed seeds at tt.

Three changes came after those runs, and CI has not run on them yet: the static bench settles each
code to its operating point instead of stepping a 16 ns staircase (see CI core time), the power-down
figure is taken only once it has settled and a second one with LO and CLK stopped, and the array's
own configuration simulates the merged extraction. Their figures below come from single runs by
hand, each named where it is given; the tables are still those of the CI run.

Every channel row runs with the unary array from its extraction (capacitance only, fingers merged)
and the other blocks from their schematics; signoff marks such a row "on the schematic" because
some blocks of its bench are not drawn. The array's own row runs on the same merged extraction.

The channel (`signoff/pacmix.toml`): **SIGNOFF OPEN**, every failure on `signoff/pending` (the
model and the decoder's flow, not built yet; the planted fault ck_parked_low, a listed miss).
Planted faults: thermometer_off_by_one caught (decoder bench, 2172 failures), lodrv_unskewed caught
(cascode margin 0.0028 V at ss_hot), pd_gate_tied_low caught (power-down current 417 uA at ff_hot);
ck_parked_low not caught, as listed (doc/design_review.rst, R2).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| Each sideband into 100 ohm, full-scale baseband sine, 900 MHz LO | at least -10 | -8.704 | dBm | fs_cold | -8.704 | -6.3912 | met on the schematic | 1.3 |
| Each sideband at the typical corner, full-scale baseband sine, 900 MHz LO | at least -10 | -7.241 | dBm | tt | -7.241 | -7.0393 | met on the schematic | 2.76 |
| Two-tone IMD3, -6 dBFS per tone, coherent 64-sample record after 16 settling samples | at most -46 | -64.078 | dBc | ss_hot | -66.444 | -64.078 | met on the schematic | 18.1 |
| INL with the LO static, worst over the mismatch run | at most 1 | 0.3714 | LSB | tt sample 20 | 0.13441 | 0.3714 | met on the schematic | 0.629 |
| DNL with the LO static, worst over the mismatch run | at most 0.5 | 0.3167 | LSB | tt sample 25 | 0.11083 | 0.3167 | met on the schematic | 0.183 |
| LO feedthrough at mid-scale against the full-scale sideband, worst over mismatch | at most -30 | -37.912 | dBc | tt sample 26 | -43.633 | -37.912 | met on the schematic | 7.91 |
| Power-down release to within 1% of full-scale current | at most 300 | 100.89 | ns | ss_hot | 72.043 | 100.89 | met on the schematic | 199 |
| Power-down supply current, reference excluded | at most 5 | 0.18538 | uA | ff_hot | 0.18538 | 0.18538 | met on the schematic | 4.81 |
| Active power, full-scale sine | at most 68 | 36.12 | mW | tt | 36.12 | 36.12 | met on the schematic | 31.9 |
| The model's sideband power against the transistors', at each corner | at most 0.5 |  | dB |  |  |  | not built (pending) |  |
| Decoder bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | 0 |
| Decoder setup slack at 225 MHz, worst over the flow's corners | at least 0 |  | ns |  |  |  | not built (pending) |  |
| Decoder hold slack, worst over the flow's corners | at least 0 |  | ns |  |  |  | not built (pending) |  |
| Decoder layout DRC violations | at most 0 |  |  |  |  |  | not built (pending) |  |
| IMD3 of the model over an 8192-sample record | at most -60 |  | dBc |  |  |  | not built (pending, stretch) |  |
| Output noise density near the carrier, an estimate from .noise | at most -160 | -161.38 | dBm/Hz | tt | -161.38 | -161.38 | met on the schematic (stretch) | 1.38 |
| Lowest quad source node (A, B) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.65471 | V | ss_cold | 0.65471 | 0.90262 | met on the schematic | 0.155 |
| Lowest data-pair source node (C) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.62185 | V | ss_cold | 0.62185 | 0.86705 | met on the schematic | 0.122 |
| Deepest dip of a unary cell's source current below its mean across edges (R1) | at most 2 | 0.39719 | % | ff_hot | 0.21973 | 0.39719 | met on the schematic | 1.6 |
| Least vds - vdsat of a unary cell's current source M1 across LO and data edges (D1) | at least 0.05 | 0.057201 | V | ff_hot | 0.057201 | 0.10928 | met on the schematic | 0.0072 |
| Least vds - vdsat of a unary cell's cascode M2 across LO and data edges (D1) | at least 0.05 | 0.063905 | V | ss_hot | 0.063905 | 0.32524 | met on the schematic | 0.0139 |
| Peak to peak of VBC at the array across the record (D2) | at most 10 | 5.98 | mV | ff_hot | 4.6209 | 5.98 | met on the schematic | 4.02 |
| Least time from a unary cell's Q/QB crossing to the nearest LOP/LON crossing (R6, D5) | at least 150 | 246.25 | ps | ss_hot | 246.25 | 269.31 | met on the schematic | 96.2 |

The power-down current is the mean current of VDD and the input pins over the last 20 CLK periods
while LO and CLK keep running, a small remainder of much larger edge currents. With the earlier clock
path it was still falling when the run ended, and read 1.13 uA at ff_hot under KLU and 0.19 uA under
ngspice's default solver (8aa5208). The post now refuses the record unless the 20 periods before
the last 20 agree with them within 10% or 0.1 uA. At ff_hot the two windows read 0.1861 and 0.1854 uA, and the same deck with LO
and CLK stopped, a third analysis that CI runs with the row, reads 0.1854 uA (ipd_static_ua), so the
clocks' charge adds nothing measurable. ngspice's default solver gives the same three figures to
five digits, so the solver no longer matters (`signoff sim ... powerdown --corner ff_hot`, single
runs of 60e9f98 by hand). With the planted fault pd_gate_tied_low the windows read 416.92 and
416.91 uA, and the fault is still caught.

The unary array alone (`signoff/unary_array.toml`): **SIGNOFF PASS**, with DRC clean (KLayout and
Magic), LVS matched, the planted fault lo_crossed_cell caught, and area 43,888 um2. The table is the CI
run's, on signoff's finger-level extraction. On the merged extraction, which the configuration now
simulates, `signoff run signoff/unary_array.toml -j 2` in a clean clone of 60e9f98 after `make all`
also passed, with the same DRC, LVS and fault results and array_inl 0.0662, 0.0772, 0.3075, 0.0844
and 0.0552 LSB at tt, ss_cold, ss_hot, ff_hot and fs_cold (11.2 core-minutes of CPU in all).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| INL of the extracted unary array's 16 thermometer levels, each the LO-demodulated output with the LO running, in LSB of the full scale | at most 1 | 0.3074 | LSB | ss_hot | 0.055201 | 0.3074 | met, extracted | 0.693 |

The channel's decks simulate the array from the same extraction with each device's fingers merged
into one instance of one finger's width and m = N (`make extracted`). Merged as W summed with nf = N
it had read 0.153 LSB at ss_hot against 0.307 here and a 0.7% larger span: the kit scales each
corner's threshold shift by the instance's width (doc/failures.md). Merged as now, the array bench
read the finger-level figures at all five corners, inl_lsb within 1e-4 LSB and the span within
0.01 mV (single runs at each corner of both netlists, by hand, not in CI). `make extracted` makes the
merged netlist through the array's configuration itself, with its netlist key emptied
(`-D array_netlist=`): with the key in place, signoff refuses to extract on a clean tree, since the
merged netlist it names is not there yet.

### Crossed corners

Outside CI, celledge and sideband ran once at seven corners that cross the locked pairings within
the specification's ranges (fast and hot at low supply, slow and cold, passives against
transistors; `signoff/crossed.toml`, run by hand), and wakeup at two. With VBC's offset above VBN
from a resistor, one row missed there: the current source's margin at ss, 1.71 V, 85 C with res and
cap low, 0.036 V against 0.05 V. VBC now comes from devices that track M1's vdsat (pacmix_bias), and
on that commit every row of those benches is met at all seven crossed corners and at the five locked
ones: M1's margin 0.068 to 0.082 V and M2's at least 0.073 V (single runs by hand of 726bf58, with
the 50 ohm loads and the schematics' fingers written as m = N; The channel at crossed corners). A
filter on the bias's VBN feed (cdb0c08) then brought the noise estimate back to -162.1 dBm/Hz at tt
at the cost of wake-up, 122 ns at ss_hot; its reruns are listed in the same notes.

## Set-up and use

The project needs the machine's ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command: only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on `signoff/pending`.
Python 3 with numpy, scipy, matplotlib and pytest comes from a venv under `build/` that the Makefile
makes from the machine's python3 (`.ci/run` installs Icarus and python3-venv with apt where missing).

Run the channel's benches once each at the typical corner, with no mismatch samples (netlists,
stimuli, the array's layout, then each bench, one after another, on the extracted array; about 37 minutes on one core, the sum of the eight decks' tt runs in the CI run of 1e1964f (powerdown's at ff_hot, its only corner there), where eight ran at a time, so a lone run is faster):

    make tt

Run the tests (the measurement code: FFT, IMD3, raw reader, stimuli, each post script's arithmetic):

    make test

`make sim BENCH=twotone CORNER=ss_hot` runs one bench at one corner while designing; `make layout`
draws the array; `signoff run signoff/pacmix.toml` and `signoff run signoff/unary_array.toml` run
everything, as CI does (`.ci/run`).

## Interface timing

- CODE is captured by the decoder's input register at CK rise, and CK follows CLK rise by the clock
  gate's delay (132 ps at tt, the record header's value from a sideband run at tt with the kit-cell
  drivers) plus the decoder's clock tree. CODE must therefore be held after CLK rise for at least the
  slowest corner's gate delay plus the tree's insertion delay plus the register's hold, and set up
  before CLK rise less the fastest such delay. The flow's input delays come from these numbers once
  the decoder goes through the flow (pending `decoder_flow`, R10).
- CLK, LO_P and LO_N want sharp edges: the benches drive CLK with one sky130_fd_sc_hd clkinv_8
  (about 0.1 pF of clock-gate input, 78/61 ps edges at tt) and each LO pin with a clkinv_4
  (49/39 ps). PD is driven by a buf_8; the bias buffers PD for its supply switches.
- In power-down CK parks high, the decoder gates each CODE bit with PD at its first cell, and CODE
  may keep changing (the powerdown bench runs with CODE changing at 225 MS/s through the decoder RTL).
- LO_P/LO_N keep running in power-down; IREF is 50 uA sunk into the IP from the user's reference.

## CI core time

Measured in the CI run of 1e1964f named above: `.ci/run` took 39.0 minutes from start to end on 8
cores, and its processes used 248.2 core-minutes of CPU (bash's `time` of the whole `.ci/run`: user
246.4 plus system 1.8 minutes, every tool included). The table gives each bench's ngspice runs and
the sum of their times from start to end, from each run's log times. That sum is above the CPU time
because the array's configuration runs beside the channel's, so at the start up to 13 runs share the
8 cores. `python3 -m pacmix.coretime build/signoff/pacmix build/signoff/unary_array` now gives a row
for every tool run of both configurations (each bench and its posts, DRC, LVS and extraction, and each
fault's patch, build and runs), and names what a run folder cannot show: the builds before signoff.

| Bench | ngspice runs | run-minutes |
|---|---|---|
| celledge | 5 | 4.9 |
| celledge (fault lodrv_unskewed) | 5 | 4.3 |
| feedthrough | 30 | 27.9 |
| noise | 1 | 0.1 |
| powerdown | 1 | 5.5 |
| powerdown (fault ck_parked_low) | 1 | 5.4 |
| powerdown (fault pd_gate_tied_low) | 1 | 5.5 |
| sideband | 5 | 37.0 |
| static | 30 | 72.6 |
| twotone | 5 | 51.1 |
| wakeup | 5 | 39.0 |
| array (`signoff/unary_array.toml`, finger-level extraction) | 5 | 36.1 |
| all | 94 | 289.6 |

The CI run before (8aa5208) took 52.6 minutes and 353.5 run-minutes (its CPU time was not
recorded). What changed since: wakeup runs under KLU (its reference analysis had stopped at the
breakpoints of a PD fall that moves nothing; the fall is now past its end, and wake_ns is the same
at all five corners in 0.75 of the time); the clock path has fewer transistors (a 14-device latch
written through nfets on CKB against 22, a smaller clock gate, one clkinv_8 on CLK against two
clkinv_16: 593 transistors in the decks with the LO running against 803, sideband at tt 147 s
against 225 s alone); and the merged array netlist is exact, so the channel's decks keep it.

Tried and dropped, each in single runs by hand at tt: a .dc sweep with D ramped over eighths of a
code (in signoff's HSPICE-compatible mode ngspice solves every .dc point as a new operating point;
537 points had fallen back to gmin stepping when it was stopped, and on a 33-point stretch 19 did,
against 2 without that mode); a 30 or 40 ps largest step in sideband (10157 and 10115 time points
against 11096, with more Newton iterations: the truncation error sets the step, not the limit);
Gear integration in static (58143 iterations against 32228); the static staircase in a Gray order,
one cell switching a code (16% fewer iterations, but levels up to 128 uV from the binary order's).

The static bench now settles each code instead of stepping a 16 ns staircase. Each code is held 1 us
with the D sources ramping over 0.5 us, and the deck steps by backward Euler with the
truncation-error control off and ngspice's device bypass on: after each edge the steps double to a
few hundred ns, every capacitor's current dies out, and the level at the hold's end is the code's
operating point. The post refuses a level that moved by more than 0.002 LSB over the last 0.1 us.
The attempts on the way, with their figures, are in the failure notes (Core time).

| Static, tt | Staircase (d8200a0) | Settled (dfdc354) |
|---|---|---|
| ngspice time points, iterations | 7942, 32129 | 2312, 15950 |
| ngspice CPU, no mismatch, alone | 117 s | 27 s |
| ngspice CPU, sample 20 | 118 s | 33 s |
| run-minutes in `signoff sim`, no mismatch | 2.4 (CI) | 0.42 (0.69 beside two other runs) |
| INL, DNL, no mismatch (LSB) | 0.10536, 0.11918 | 0.10337, 0.10979 |
| INL, DNL, sample 20 (LSB) | 0.37140, 0.20273 | 0.37061, 0.20867 |

Both figures lie within 0.01 LSB of the staircase's. Level by level the two differ by up to 86 uV
(0.017 LSB) at codes 16 and 32, where the staircase rang (failure notes). Sample 20, the worst INL of
CI's 30, was run by hand as signoff runs it (the kit's tt_mm section, `.option seed=20`), and the
staircase read the CI run's 0.3714 LSB there. Without device bypass the settled deck read the same
INL and DNL at that sample within 1e-5 LSB (levels within 1.8 uV) in 55 s.

All 30 samples ran once through `signoff sim signoff/pacmix.toml static --samples 30 -j 2` (dfdc354's
deck, two at a time beside other work): every level passed the settling check, the inl row read
0.1333 to 0.3706 LSB, worst at sample 20 (CI's staircase: 0.1344 to 0.3714, sample 20), and the dnl
row 0.1030 to 0.3220 LSB, worst at sample 25 (0.1108 to 0.3167, sample 25). The 30 runs took 21.5
run-minutes (0.72 a sample) and the whole command 21.1 core-minutes of CPU, against the row's 72.6
run-minutes in CI.

It is still over the plan's 220 core-minutes (P5 in the review table): 248.2 of CPU. On a 2-core
machine the same work would take somewhere between 75 and 125 minutes (248 core-minutes here, runs
about 1.7 times slower eight at a time than alone), near CI's 120 at the upper end. What remains is
device evaluation, about 70% of ngspice's time, over some 600 transistors in 30-sample static and
feedthrough rows and 80-sample two-tone records on the full channel.

## Documents

- `doc/design_review.rst`: the review table, R1 to R11, D1 to D15 and P1 to P5, each with its test or run and status.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/layout.md`: the unary array's floorplan, its VSS drop and LO branch lengths, and its picture.
- `doc/crossed_corners.md`: the channel at seven crossed corners, run by hand, and the one miss.
- `doc/model.md`: the real-number model, its block runs, its agreement with the transistors and the IMD3 budget.
