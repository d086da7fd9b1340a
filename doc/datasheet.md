# Pacmix datasheet

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC on SKY130 (sky130A, 1.8 V
devices). It turns 225 MS/s baseband codes straight into sidebands on a 900 MHz carrier into 100 ohm
differential: 19 unit cells (15 unary cells of 16 LSB for CODE[7:4], binary cells of 8, 4, 2 and 1
LSB for CODE[3:0]) each stack a cascoded nfet_01v8 current source, a data switch pair and a
double-balanced LO quad in one current path, so each cell mixes its own bit onto the LO (1-bit local
Gilbert mixing). A binary-to-thermometer decoder registers CODE on CLK, and one static latch per
cell retimes its data so that every data edge falls between two LO edges. Full scale is 255 LSB of
46.875 uA, 11.95 mA, into two 50 ohm poly loads to VDD. All figures are untrimmed.

Every figure below says where it comes from: the channel's transistors (its leaves from their
xschem schematics, the 15-cell unary array from its drawn layout's capacitance-only extraction, the
decoder's outputs from its RTL's run through the bench's inv_1 drivers, or the decoder as transistors
where named), the real-number model, or the decoder's flow. Each table names its run; the plots name
the run they were drawn from.

## Pins

The full IP is `pacmix_i` (spice/pacmix_i.sp): the decoder as transistors (its gate netlist from the
flow, through Yosys `write_spice`, on the kit's sky130_fd_sc_hd cells) and `pacmix_core`.

| Pin | Order | Dir | Meaning |
|---|---|---|---|
| VDD | 1 | supply | 1.71 to 1.89 V, one supply for the analog core and the logic |
| VSS | 2 | supply | ground |
| IREF | 3 | in | 50 uA sunk into the IP from the user's reference (the benches use a pfet mirror on its own supply) |
| PD | 4 | in | 1 = power-down; CMOS level, asynchronous; it clears the decoder's registers, parks CK high and gates CODE; the first two samples after its release are not defined |
| CLK | 5 | in | 225 MHz data clock, duty 50 +- 2% at the pin |
| LO_P, LO_N | 6, 7 | in | 900 MHz complementary LO; may keep running in power-down |
| CODE0 to CODE7 | 8 to 15 | in | the code, offset binary, CODE0 the LSB, captured at CLK rise |
| OUTP, OUTN | 16, 17 | out | current outputs, each with its 50 ohm poly load to VDD; AC-couple them into the balun |

The IP's output network in every bench: 0.5 pF of pad and 1 nH of bond wire per side, 100 pF of AC
coupling, and an LC lattice balun at 900 MHz (17.7 nH at Q 30, 1.77 pF at Q 100) into 100 ohm.
The benches drive CLK with a sky130_fd_sc_hd clkinv_8, each LO pin with a clkinv_4 and PD with a
buf_8, on a supply of their own; where the decoder runs as transistors (powerdown, codelimits) CODE
comes through inv_1 cells too, and elsewhere D comes from the decoder RTL's run through inv_1 cells.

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

At the pins, CODE against CLK rise. The limits are stated from the decoder's flow (slow and fast
Liberty, 5% derate; `decoder_flow` on 3d89f08) and shown on the decoder's transistors in `pacmix_i`
by `codelimits` (single runs of 3d89f08 at ss_hot and ff_hot, the LO static, the array extracted and
the rest of the core from schematics):

| Parameter | Min | Typ | Max | Unit | Shown by |
|---|---|---|---|---|---|
| CODE setup before CLK rise | 0.600 | | | ns | flow slack 0.602 ns (slow), 0.735 ns (fast); codelimits margin 809.8 ps (ss_hot), 768.7 ps (ff_hot) |
| CODE hold after CLK rise | 0.500 | | | ns | flow slack 0.098 ns (slow), 0.223 ns (fast); codelimits margin 226.1 ps (ss_hot), 317.4 ps (ff_hot) |
| Clock-to-output of the user's register launching CODE on CLK rise | 0.500 | | 3.844 | ns | the hold and setup above at 4.444 ns |
| CLK frequency | | 225 | | MHz | |
| CLK duty at the pin | 48 | 50 | 52 | % | celledge at both limits, single runs of 3d89f08 (doc/clk_duty.md): cell_edge_gap at least 157.2 ps |

Each codelimits margin is the distance from the stated limit to the last good 25 ps step before the
first wrong code. PD is asynchronous: the first two samples after its release are not defined.

## Results

Not yet from a CI run with the decoder in the channel decks (signoff/pending, datasheet and
decoder_in_decks). The README's results table gives every row from the last complete CI run
(09781f2), whose decks took D from the decoder RTL's run, as the decks do again now.

## Error budget (IMD3)

The IMD3 budget splits the third-order products among unit mismatch, output impedance and LO skew on
the model, adding them as phasors; its figures from the CI run of 09781f2 are in the README and in
doc/model.md (mismatch -61.7 dBc at tt for the worst of 30 sets, the other two below -150 dBc).

## The decoder

The decoder (rtl/pacmix_decoder.sv) gates each CODE bit with PD in a hand-placed and2b_1, registers
it on CK, decodes CODE[7:4] to a 15-bit thermometer and registers T and B again, straight from flops;
PD clears both registers asynchronously. It goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (flow/, `make decoder`) at 4.444 ns, timed at CLK's least high time (2.133 ns), with
the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty, a 5% derate early and late,
CODE's input delays from the stated pin limits and the clock gate's transistor delays, and the
half-cycle output delays to the latches from the latch's transistor setup and hold (doc/decoder.md).
PD is a false path. The final design holds 80 kit cells in a 60 um square.

| Figure | Value | Row |
|---|---|---|
| Setup slack, worst over slow and fast | 0.174 ns | decoder_setup, met |
| Hold slack, worst over slow and fast | 0.099 ns | decoder_hold, met |
| DRC violations | 0 | decoder_drc, met |
| Power at tt, 225 MHz, the sideband record's CODE activity | 0.755 mW | decoder_power (at most 3 mW), met |
| CK rise to T/B, tt / slow / fast Liberty | 0.789-0.905 / 1.456-1.719 / 0.527-0.603 ns | |
| Power-down current of the decoder's transistors, CODE at 225 MS/s, ff_hot | 0.021 uA | part of pd_current |

From `signoff sim signoff/pacmix.toml decoder_flow --corner tt` on 3d89f08, and the powerdown bench
at ff_hot (single run of 3d89f08). The IP's active power is the sideband row's VDD power plus the
decoder's 0.755 mW (E6).

## What the estimates leave out

- Noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the
  noise density near the carrier is an estimate from .noise with the LO static: the cells' and the
  bias's baseband noise current at the offset, translated by the square LO's conversion gain, and
  taken through the network's transimpedance at the carrier. It leaves out the quad's own noise
  while it crosses and any noise folded from the LO's harmonics.
- Power-down current: the mean over settled windows of a transient with LO and CLK running, plus
  the decoder's transistors in an analysis of their own with CODE changing and no LO; the two
  analyses do not share a supply, so any current between them is not counted.
- Active power: the channel's row measures VDD over the sideband record, where D comes through the
  bench's inv_1 drivers on their own supply, so the decoder draws nothing from VDD; the IP's active
  power adds the decoder's power from the flow's report at tt (decoder_power_mw).
- Layout: only the unary array is drawn; the rest of the core runs from its schematics with
  estimated wire loads, and the extraction is capacitance only (the VSS drop and the LO tree's
  branch lengths are computed from the drawing's widths and lengths, doc/layout.md).
- The model's IMD3 over 8192 samples leaves out the data edges' own transients and any code
  dependence of the quad's charge at the LO crossings.

## Plots

Made by `make datasheet` (pacmix/plots.py) from single `signoff sim` runs at tt of 9b404ec, whose
decks took D from the decoder RTL's run (each plot names its run; the array extracted, the rest from
schematics). They are to be made again from a CI run with the decoder in the decks.

- Sideband spectrum, 0 to 2 GHz, full-scale sine at 21.1 MHz: both sidebands, the LO, 2 x LO and the
  sampling images at LO +- (225 MHz +- f). ![sideband spectrum](sideband_spectrum.png)
- Two-tone spectrum at -6 dBFS a tone, about the carrier. ![two-tone spectrum](twotone_spectrum.png)
- INL and DNL at tt, LO static, with no mismatch (the script takes every sample a run holds).
  ![INL and DNL](static_linearity.png)
- Wake-up at tt: PD falls at 20 ns, the LO-demodulated output against its reference; the post of
  that run refused it, so the plot is not a figure of the IP. ![wake-up](wakeup.png)
- The drawn unary array (Magic, build/layout; not committed as GDS). ![unary array](array_layout.png)
