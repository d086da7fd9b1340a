# Pacmix: a transmit mixing-DAC on SKY130

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC for a multicarrier GSM base-station
radio, on SKY130 (sky130A, 1.8 V devices). It turns 225 MS/s baseband codes straight into sidebands
on a 900 MHz carrier into 100 ohm differential. Each of its 19 unit cells (15 unary for the upper four
bits, 4 binary for the lower four, 12 mA full scale) stacks a cascoded nfet_01v8 current source, a
differential data switch pair and a double-balanced LO quad in one current path: 1-bit local Gilbert
mixing with the LO on the quad gates. Supply 1.71 to 1.89 V, -40 to 85 C; the radio keys it in TDMA
bursts, so it wakes in well under 300 ns and draws leakage alone in power-down. All figures are untrimmed.

This is the first cut of the whole channel (issue 2): every block in transistors at first-cut sizes,
every bench in place, measured at every corner and over mismatch. Corners, mismatch and the drawn
unary array are closed in later work; what is not met or not built stands in `signoff/pending`.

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

RESULTS_TABLE

## Set-up and use

The project needs the machine's ngspice, xschem, Icarus Verilog, the sky130A kit under `$PDK_ROOT`,
and **signoff**, the project's sign-off command: only a last line of **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on `signoff/pending`. Python 3 with numpy, scipy,
matplotlib and pytest (`.ci/run` makes a venv under `build/`).

Run the channel's benches at the typical corner (netlists, stimuli, then each bench at tt, the
mismatch rows with 2 samples; about 25 minutes on one core):

    make tt

Run the tests (the measurement code: FFT, IMD3, raw reader, stimuli):

    make test

`make sim BENCH=twotone CORNER=ss_hot` runs one bench at one corner while designing;
`signoff run signoff/pacmix.toml` runs everything, as CI does (`.ci/run`).

## Interface timing

- CODE is captured by the decoder's input register at CK rise, and CK follows CLK rise by the clock
  gate's delay (129 ps at tt, measured in the channel) plus the decoder's clock tree. CODE must
  therefore be held after CLK rise for at least the slowest corner's gate delay plus the tree's
  insertion delay plus the register's hold, and set up before CLK rise less the fastest such delay.
  The flow's input delays will be derived from these numbers once the decoder goes through the flow
  (pending `decoder_flow`; second review, case 1).
- In power-down CK parks high, the decoder gates each CODE bit with PD at its first cell, and CODE
  may keep changing (the powerdown bench runs with CODE changing at 225 MS/s through the decoder RTL).
- LO_P/LO_N keep running in power-down; IREF is 50 uA sunk into the IP from the user's reference.

## CI core time

CORE_TIME_TABLE

## Documents

- `docs/review.md`: the review table, R1 to R9 and the second review's cases, with the test or run of each.
- `docs/failures.md`: each design failure met, with its cause and fix.
