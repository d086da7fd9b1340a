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
LO_P, LO_N -> pacmix_lodrv (PD) -> LOP, LON ---+--> pacmix_unary_array (15 x pacmix_cell k=16, drawn,
IREF 50 uA -> pacmix_bias (PD) -> VBN, VBC ----+        3.2 pF MIM on VBC) + 4 x pacmix_cell (k = 8, 4, 2, 1)
                                                        | OUTP, OUTN
                                    pacmix_load (2 x res_generic_po with contact heads to VDD)
bench drivers: sky130_fd_sc_hd cells on a bench supply (clkinv_4 on LO_P/LO_N, 2 x clkinv_16 on CLK,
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
static, whose staircase its 100 pF coupling would slow); their data come from the decoder
RTL's simulation (`make stimuli`), and their figures from the post scripts in `pacmix/post/` (Python,
numpy). The record lengths, tone bins, phases and bench timing live in one header, `pacmix/record.py`.

## Results

From `.ci/run` on a clean clone of commit 3ea898f (2026-12-20, HOME empty; sources as in this commit but
this README), run on this machine before submission. The array's table is signoff's `spec/table.md`; the
channel's is read from the runs' logs, as said below, and 'met' there means within the limit.
The margin column is the worst value's distance from its limit. Corners: tt, ss_cold, ss_hot, ff_hot,
fs_cold (the locked limits); mismatch rows: 30 fixed seeds at tt.

Every channel row runs with the unary array from its extraction (capacitance only, fingers merged)
and the other blocks from their schematics; signoff marks such a row "on the schematic" because
some blocks of its bench are not drawn. The array's own row runs on the extraction alone.

The channel (`signoff/pacmix.toml`). Every row's runs had finished when this README was committed,
but the planted faults were still running, so signoff's own table and verdict for this run were not
yet written: the figures below are read from each run's post.log.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| Each sideband into 100 ohm, full-scale baseband sine, 900 MHz LO | at least -10 | -8.5633 | dBm | fs_cold | -8.5633 | -6.3069 | met | 1.44 |
| Each sideband at the typical corner, full-scale baseband sine, 900 MHz LO | at least -10 | -7.2362 | dBm | tt | -7.2362 | -7.0249 | met | 2.76 |
| Two-tone IMD3, -6 dBFS per tone, coherent 64-sample record after 16 settling samples | at most -46 | -61.902 | dBc | fs_cold | -65.338 | -61.902 | met | 15.9 |
| INL with the LO static, worst over the mismatch run | at most 1 | 0.382 | LSB | tt sample 28 | 0.11576 | 0.382 | met | 0.618 |
| DNL with the LO static, worst over the mismatch run | at most 0.5 | 0.32926 | LSB | tt sample 2 | 0.095336 | 0.32926 | met | 0.171 |
| LO feedthrough at mid-scale against the full-scale sideband, worst over mismatch | at most -30 | -37.744 | dBc | tt sample 29 | -42.679 | -37.744 | met | 7.74 |
| Power-down release to within 1% of full-scale current | at most 300 | 104.12 | ns | ss_hot | 71.963 | 104.12 | met | 196 |
| Power-down supply current, reference excluded | at most 5 | 0.19138 | uA | ff_hot | 0.19138 | 0.19138 | met | 4.81 |
| Active power, full-scale sine | at most 68 | 36.415 | mW | tt | 36.415 | 36.415 | met | 31.6 |
| The model's sideband power against the transistors', at each corner | at most 0.5 |  | dB |  |  |  | not built (pending) |  |
| Decoder bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | 0 |
| Decoder setup slack at 225 MHz, worst over the flow's corners | at least 0 |  | ns |  |  |  | not built (pending) |  |
| Decoder hold slack, worst over the flow's corners | at least 0 |  | ns |  |  |  | not built (pending) |  |
| Decoder layout DRC violations | at most 0 |  |  |  |  |  | not built (pending) |  |
| IMD3 of the model over an 8192-sample record | at most -60 |  | dBc |  |  |  | not built (pending) |  |
| Output noise density near the carrier, an estimate from .noise | at most -160 | -161.38 | dBm/Hz | tt | -161.38 | -161.38 | met (stretch) | 1.38 |
| Lowest quad source node (A, B) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.65331 | V | ss_cold | 0.65331 | 0.90319 | met | 0.153 |
| Lowest data-pair source node (C) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.62112 | V | ss_cold | 0.62112 | 0.86807 | met | 0.121 |
| Deepest dip of a unary cell's source current below its mean across edges (R1) | at most 2 | 0.39012 | % | ff_hot | 0.22996 | 0.39012 | met | 1.61 |
| Least vds - vdsat of a unary cell's current source M1 across LO and data edges (D1) | at least 0.05 | 0.056832 | V | ff_hot | 0.056832 | 0.10963 | met | 0.00683 |
| Least vds - vdsat of a unary cell's cascode M2 across LO and data edges (D1) | at least 0.05 | 0.062946 | V | ss_hot | 0.062946 | 0.32623 | met | 0.0129 |
| Peak to peak of VBC at the array across the record (D2) | at most 10 | 5.9692 | mV | ff_hot | 4.7344 | 5.9692 | met | 4.03 |
| Least time from a unary cell's Q/QB crossing to the nearest LOP/LON crossing (R6, D5) | at least 150 | 260.3 | ps | ff_hot | 260.3 | 275.31 | met | 110 |

The unary array alone (`signoff/unary_array.toml`): **SIGNOFF PASS**, with DRC clean (KLayout and
Magic), LVS matched, the planted fault lo_crossed_cell caught, and area 43,888 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| INL of the extracted unary array's 16 thermometer levels, LO running | at most 1 | 0.30741 | LSB | ss_hot | 0.055201 | 0.30741 | met, extracted | 0.69 |

## Set-up and use

The project needs the machine's ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command: only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on `signoff/pending`.
Python 3 with numpy, scipy, matplotlib and pytest comes from a venv under `build/` that the Makefile
makes from the machine's python3 (`.ci/run` installs Icarus and python3-venv with apt where missing).

Run the channel's benches once each at the typical corner, with no mismatch samples (netlists,
stimuli, the array's layout, then each bench, one after another, on the extracted array; about an hour on one core: 58 minutes for the eight decks in single runs on this machine on 2026-12-20, seven at a time):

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

Each ngspice run takes one core. Measured in the same local run (`python3 -m pacmix.coretime
build/signoff/pacmix`, from each run's log times, with eight runs at a time on 8 cores):

The channel's rows (the planted faults were still running when this README was committed and are not
counted); the array's configuration took another 69.8 core-minutes (array, five runs):

| Bench | ngspice runs | core-minutes |
|---|---|---|
| celledge | 5 | 28.5 |
| feedthrough | 30 | 159.7 |
| noise | 1 | 0.2 |
| powerdown | 1 | 15.2 |
| sideband | 5 | 37.9 |
| static | 30 | 292.1 |
| twotone | 5 | 75.5 |
| wakeup | 5 | 104.0 |
| all | 82 | 713.1 |

This is well over the plan's 220 core-minutes, and a 2-core machine would not finish inside CI's
120 minutes. The static bench dominates: on the extracted array ngspice falls back to gmin stepping
at most of its 256 codes (doc/failures.md), and it runs 30 samples. Bringing CI back within its
budget is open work.

## Documents

- `doc/design_review.rst`: the review table, R1 to R11, D1 to D15 and P1 to P5, each with its test or run and status.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/layout.md`: the unary array's floorplan, its VSS drop and LO branch lengths, and its picture.
