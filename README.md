# Pacmix: a transmit mixing-DAC on SKY130

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC for a multicarrier GSM base-station
radio, on SKY130 (sky130A, 1.8 V devices). It turns 225 MS/s baseband codes straight into sidebands
on a 900 MHz carrier into 100 ohm differential. Each of its 19 unit cells (15 unary for the upper four
bits, 4 binary for the lower four, 12 mA full scale) stacks a cascoded nfet_01v8 current source, a
differential data switch pair and a double-balanced LO quad in one current path: 1-bit local Gilbert
mixing with the LO on the quad gates. Supply 1.71 to 1.89 V, -40 to 85 C; the radio keys it in TDMA
bursts, so it wakes within 300 ns (161 ns at worst in the run below) and draws under 5 uA in
power-down (0.49 uA at ff_hot). All figures are untrimmed.

The channel is built to its specification's rows at every corner: every block in transistors, every
pin driven through the kit's standard cells, the 15-cell unary array drawn in Magic and simulated from
its extraction in every channel bench. What is not built yet (the real-number model, the decoder
through the flow, the datasheet) stands in `signoff/pending`.

The IP has no feedback amplifier and no self-biased block, so no stability or start-up row applies:
the bias starts from the user's reference, and its boost is covered by the wakeup bench.

## Block diagram

```
CODE[7:0] -> pacmix_decoder (SV): PD gate, input register, thermometer, output register, clocked by CK
CLK ------> pacmix_clkgate: CK = CLK or PD (one static gate) -> CK, CKB
                      -> 19 x pacmix_latch (transparent while CK is low, opaque while high)
                                               |  Q/QB = DP/DN
LO_P, LO_N -> pacmix_lodrv (PD) -> LOP, LON ---+--> pacmix_unary_array (15 x pacmix_cell k=16)
IREF 50 uA -> pacmix_bias (PD) -> VBN, VBC ----+    + 4 x pacmix_cell (k = 8, 4, 2, 1)
                                                        | OUTP, OUTN
                                    pacmix_load (2 x 50 ohm res_generic_po to VDD)
bench: OUTP/OUTN -> 0.5 pF pad + 1 nH bond wire per side -> 100 pF AC coupling
       -> LC lattice balun at 900 MHz (L 17.7 nH Q 30, C 1.77 pF Q 100) -> 100 ohm
```

Leaves are xschem schematics (`xschem/`, netlisted by `make netlists` into `build/netlists/`); the levels
above are hand-written SPICE (`spice/pacmix_unary_array.sp`, `spice/pacmix_core.sp`). The decoder is
SystemVerilog (`rtl/`, bench in `tb/`). Benches are plain ngspice decks (`benches/`) sharing one harness
(`benches/channel.sp`) and one bench network (`benches/network.sp`); their data come from the decoder
RTL's simulation (`make stimuli`), and their figures from the post scripts in `pacmix/post/` (Python,
numpy). The record lengths, tone bins, phases and bench timing live in one header, `pacmix/record.py`.

## Results

From `.ci/run` on a clean clone of commit 43643d6 (2026-12-19; sources as in this commit but this README
and the review table): signoff's `spec/table.md`, verdict **SIGNOFF OPEN** (all that failed is on
`signoff/pending`). Every row is on the schematics; no layout is drawn yet. Corners: tt, ss_cold, ss_hot,
ff_hot, fs_cold (the locked limits); mismatch rows: 30 fixed seeds at tt. The last three rows are the
project's own (design review R1).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each sideband into 100 ohm, full-scale baseband sine, 900 MHz LO | at least -10 | -8.6253 | dBm | fs_cold | -8.6253 | -6.8255 | met on the schematic |
| Two-tone IMD3, -6 dBFS per tone, coherent 64-sample record after 16 settling samples | at most -46 | -66.814 | dBc | ss_hot | -69.772 | -66.814 | met on the schematic |
| INL with the LO static, worst over the mismatch run | at most 1 | 0.2927 | LSB | tt sample 18 | 0.1163 | 0.2927 | met on the schematic |
| DNL with the LO static, worst over the mismatch run | at most 0.5 | 0.22087 | LSB | tt sample 18 | 0.048648 | 0.22087 | met on the schematic |
| LO feedthrough at mid-scale against the full-scale sideband, worst over mismatch | at most -30 | -39.196 | dBc | tt sample 26 | -46.247 | -39.196 | met on the schematic |
| Power-down release to within 1% of full-scale current | at most 300 | 161.11 | ns | ss_hot | 73.333 | 161.11 | met on the schematic |
| Power-down supply current, reference excluded | at most 5 | 0.49072 | uA | ff_hot | 0.49072 | 0.49072 | met on the schematic |
| Active power, full-scale sine | at most 68 | 34.13 | mW | tt | 34.13 | 34.13 | met on the schematic |
| The model's sideband power against the transistors', at each corner | at most 0.5 |  | dB |  |  |  | not measured |
| Decoder bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decoder setup slack at 225 MHz, worst over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Decoder hold slack, worst over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Decoder layout DRC violations | at most 0 |  |  |  |  |  | not measured |
| IMD3 of the model over an 8192-sample record | at most -60 |  | dBc |  |  |  | not measured (stretch) |
| Output noise density near the carrier, an estimate from .noise | at most -160 | -166.28 | dBm/Hz | tt | -166.28 | -166.28 | met on the schematic (stretch) |
| Lowest quad source node (A, B) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.64619 | V | fs_cold | 0.64619 | 0.86489 | met on the schematic |
| Lowest data-pair source node (C) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.57887 | V | ss_cold | 0.57887 | 0.76507 | met on the schematic |
| Deepest dip of a unary cell's source current below its mean across edges (R1) | at most 2 | 1.9951 | % | ss_hot | 0.89448 | 1.9951 | met on the schematic |

## Set-up and use

The project needs the machine's ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command: only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on `signoff/pending`.
Python 3 with numpy, scipy, matplotlib and pytest comes from a venv under `build/` that the Makefile
makes from the machine's python3 (`.ci/run` installs Icarus and python3-venv with apt where missing).

Run the channel's benches once each at the typical corner, with no mismatch samples (netlists,
stimuli, the array's layout, then each bench, one after another, on the extracted array; TT-TIME-FILL):

    make tt

Run the tests (the measurement code: FFT, IMD3, raw reader, stimuli, each post script's arithmetic):

    make test

`make sim BENCH=twotone CORNER=ss_hot` runs one bench at one corner while designing; `make layout`
draws the array; `signoff run signoff/pacmix.toml` and `signoff run signoff/unary_array.toml` run
everything, as CI does (`.ci/run`).

## Interface timing

- CODE is captured by the decoder's input register at CK rise, and CK follows CLK rise by the clock
  gate's delay (144 ps at tt, the record header's value from a sideband run at tt with the kit-cell
  drivers) plus the decoder's clock tree. CODE must therefore be held after CLK rise for at least the
  slowest corner's gate delay plus the tree's insertion delay plus the register's hold, and set up
  before CLK rise less the fastest such delay. The flow's input delays come from these numbers once
  the decoder goes through the flow (pending `decoder_flow`, R10).
- CLK, LO_P and LO_N want sharp edges: the benches drive CLK with two sky130_fd_sc_hd clkinv_16 in
  parallel (about 0.3 pF of clock-gate input, 67/54 ps edges at tt) and each LO pin with a clkinv_4
  (49/39 ps). PD is driven by a buf_8; the bias buffers PD for its supply switches.
- In power-down CK parks high, the decoder gates each CODE bit with PD at its first cell, and CODE
  may keep changing (the powerdown bench runs with CODE changing at 225 MS/s through the decoder RTL).
- LO_P/LO_N keep running in power-down; IREF is 50 uA sunk into the IP from the user's reference.

## CI core time

Each ngspice run takes one core. Measured in the same CI run (`python3 -m pacmix.coretime build/signoff/pacmix`,
from each run's log times); the whole signoff run took 28 minutes on 8 cores, within the plan's 200
core-minutes; on a 2-core machine that would be about 95 minutes (estimated, not run).

| Bench | ngspice runs | core-minutes |
|---|---|---|
| celledge | 5 | 4.6 |
| feedthrough | 30 | 38.4 |
| noise | 1 | 0.0 |
| powerdown | 1 | 2.0 |
| powerdown (fault ck_parked_low) | 1 | 2.2 |
| sideband | 5 | 18.4 |
| static | 30 | 43.7 |
| twotone | 5 | 37.0 |
| wakeup | 5 | 39.1 |
| all | 83 | 185.4 |

## Documents

- `doc/design_review.rst`: the review table, R1 to R11, D1 to D15 and P1 to P5, each with its test or run and status.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/layout.md`: the unary array's floorplan, its VSS drop and LO branch lengths, and its picture.
