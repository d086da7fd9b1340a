# Pacmix datasheet

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC on SKY130 (sky130A, 1.8 V
devices). It turns 225 MS/s baseband codes straight into sidebands on a 900 MHz carrier into 100 ohm
differential: 19 unit cells (15 unary cells of 16 LSB for CODE[7:4], binary cells of 8, 4, 2 and 1
LSB for CODE[3:0]) each stack a cascoded nfet_01v8 current source, a data switch pair and a
double-balanced LO quad in one current path, so each cell mixes its own bit onto the LO (1-bit local
Gilbert mixing). A binary-to-thermometer decoder registers CODE on CLK, and one static latch per
cell retimes its data so that every data edge falls between two LO edges. Full scale is 255 LSB of
46.875 uA, 11.95 mA, into two 50 ohm poly loads to VDD. All figures are untrimmed.

FILL_SOURCES

## Pins

The full IP is `pacmix_i` (spice/pacmix_i.sp): the decoder as transistors (its gate netlist from the
flow, through Yosys `write_spice`, on the kit's sky130_fd_sc_hd cells) and `pacmix_core`.

FILL_PINS

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD (analog and logic, one supply) | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 85 | C |
| IREF, sunk into the IP | | 50 | | uA |
| CLK frequency | | 225 | | MHz |
| CLK duty at the pin | 48 | 50 | 52 | % |
| LO frequency (LO_P, LO_N complementary) | | 900 | | MHz |
| Load, differential through the balun | | 100 | | ohm |

The corners that sign-off runs: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, poly and MIM high),
ss_hot (1.71 V, 85 C, high), ff_hot (1.89 V, 85 C, low) and fs_cold (1.71 V, -40 C, low).

## Interface timing

FILL_TIMING

## Results

FILL_RESULTS

## Error budget (IMD3)

FILL_BUDGET

## The decoder

FILL_DECODER

## What the estimates leave out

- Noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the
  noise density near the carrier is an estimate from .noise with the LO static: the cells' and the
  bias's baseband noise current at the offset, translated by the square LO's conversion gain, and
  taken through the network's transimpedance at the carrier. It leaves out the quad's own noise
  while it crosses and any noise folded from the LO's harmonics.
- Power-down current: the mean over settled windows of a transient with LO and CLK running, plus
  the decoder's transistors in an analysis of their own with CODE changing and no LO; the two
  analyses do not share a supply, so any current between them is not counted.
- Active power: the channel's row measures VDD over the sideband record with the decoder as a
  d_cosim instance, which draws nothing from VDD; the IP's active power adds the decoder's power
  from the flow's report at tt (decoder_power_mw).
- Layout: only the unary array is drawn; the rest of the core runs from its schematics with
  estimated wire loads, and the extraction is capacitance only (the VSS drop and the LO tree's
  branch lengths are computed from the drawing's widths and lengths, doc/layout.md).
- The model's IMD3 over 8192 samples leaves out the data edges' own transients and any code
  dependence of the quad's charge at the LO crossings.

## Plots

FILL_PLOTS
