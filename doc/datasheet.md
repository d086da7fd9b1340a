# Pacmix datasheet

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC on SKY130 (sky130A, 1.8 V
devices). It turns 225 MS/s baseband codes straight into sidebands on a 900 MHz carrier into 100 ohm
differential: 19 unit cells (15 unary cells of 16 LSB for CODE[7:4], binary cells of 8, 4, 2 and 1
LSB for CODE[3:0]) each stack a cascoded nfet_01v8 current source, a data switch pair and a
double-balanced LO quad in one current path, so each cell mixes its own bit onto the LO (1-bit local
Gilbert mixing). A binary-to-thermometer decoder registers CODE on CLK, and one static latch per
cell retimes its data so that every data edge falls between two LO edges, with CLK at the phase
against the LO that Interface timing states. Full scale is 255 LSB of
46.875 uA, 11.95 mA, into two 50 ohm poly loads to VDD. All figures are untrimmed.

Every figure below says where it comes from: the channel's transistors (its leaves from their
xschem schematics, the 15-cell unary array from its drawn layout's capacitance-only extraction, the
decoder as its flow's gate netlist in a d_cosim instance, or the decoder as transistors where named),
the real-number model, or the decoder's flow. Each table names its run; the plots name the run they
were drawn from.

## Pins

The full IP is `pacmix_i` (spice/pacmix_i.sp): the decoder as transistors (its gate netlist from the
flow, through Yosys `write_spice`, on the kit's sky130_fd_sc_hd cells) and `pacmix_core`.

| Pin | Order | Dir | Meaning |
|---|---|---|---|
| VDD | 1 | supply | 1.71 to 1.89 V, one supply for the analog core and the logic |
| VSS | 2 | supply | ground |
| IREF | 3 | in | 50 uA sunk into the IP from the user's reference (the benches use a pfet mirror on its own supply); PD gates it, so in power-down it draws leakage alone and the user's source rises to its own rail, which must be no higher than VDD |
| PD | 4 | in | 1 = power-down; CMOS level, asynchronous; it grounds the cells' bias, opens the reference's path to VSS (IREF), clears the decoder's registers, parks CK high and gates CODE; the first two samples after its release are not defined |
| CLK | 5 | in | 225 MHz data clock, duty 50 +- 2% at the pin |
| LO_P, LO_N | 6, 7 | in | 900 MHz complementary LO; may keep running in power-down |
| CODE0 to CODE7 | 8 to 15 | in | the code, offset binary, CODE0 the LSB, captured at CLK rise |
| OUTP, OUTN | 16, 17 | out | current outputs, each with its 50 ohm poly load to VDD; AC-couple them into the balun |

The IP's output network in every bench: 0.5 pF of pad and 1 nH of bond wire per side, 100 pF of AC
coupling, and an LC lattice balun at 900 MHz (17.7 nH at Q 30, 1.77 pF at Q 100) into 100 ohm.
The benches drive CLK with a sky130_fd_sc_hd clkinv_8, each LO pin with a clkinv_4 and PD with a
buf_8, on a supply of their own. CODE comes through inv_1 cells where the decoder runs as
transistors (powerdown, codelimits); in the other decks with edges the d_cosim decoder, clocked by the
channel's own CK, drives D0..D18 through inv_1 cells, its outputs delayed by the flow's clock-to-output
at the deck's supply.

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
Liberty, 5% derate; `decoder_flow`) and shown on the decoder's transistors in `pacmix_i` by
`codelimits` at ss_hot and ff_hot (the LO static, the array extracted and the rest of the core from
schematics), both in the CI run of c431a3a:

| Parameter | Min | Typ | Max | Unit | Shown by |
|---|---|---|---|---|---|
| CODE setup before CLK rise | 0.600 | | | ns | flow slack 0.602 ns (slow), 0.735 ns (fast); codelimits margin 809.7 ps (ss_hot), 743.5 ps (ff_hot) |
| CODE hold after CLK rise | 0.500 | | | ns | flow slack 0.098 ns (slow), 0.223 ns (fast); codelimits margin 226.1 ps (ss_hot), 317.4 ps (ff_hot) |
| Clock-to-output of the user's register launching CODE on CLK rise | 0.500 | | 3.844 | ns | the hold and setup above at 4.444 ns |
| CLK frequency | | 225 | | MHz | |
| CLK duty at the pin | 48 | 50 | 52 | % | celledge at both limits, single runs by hand of 086a562 (doc/clk_duty.md): cell_edge_gap at least 157.2 ps |
| CLK rise at the pin after the latest LO_P or LO_N crossing at the pins (mid-rail), modulo half an LO period (555.6 ps) | 131 | 220 | 309 | ps | the benches' phase, read off sideband's raw files of the CI run of c431a3a (array extracted, other blocks from schematics) with `python3 -m pacmix.record placement`: 220 ps at tt, 218.5 to 227.8 ps at the five corners; Min and Max are that phase moved 88.9 ps either way, as CLK's fall moved in the duty runs at ss_hot and fs_cold, where cell_edge_gap held at 157.2 ps or more (doc/clk_duty.md) |

Each codelimits margin is the distance from the stated limit to the last good 25 ps step before the
first wrong code. The cells' data edges follow CLK fall through the clock gate and the latches, so CLK's
phase against the LO sets where they fall between the LO edges; the user sets it, as the last row
states. At the benches' phase the data edges fall a quarter LO period (278 ps at tt) from the LO
crossings at the cells, and the edge-gap row below holds at that phase. With CLK rise aligned to an
LO edge at the pins, the data edges fall on the LO edges.

PD is asynchronous: the first two samples after its release are not defined.

## Results

From `.ci/run` on a clean clone of c431a3a (2026-12-22): signoff's `spec/table.md` of the channel's
configuration with the margin added (the worst value's distance from its limit). Every row with
edges ran with the d_cosim decoder in its deck, the unary array from its extraction and the other
blocks from their schematics ("on the schematic": signoff's words for a bench with blocks not
drawn); powerdown adds the decoder as transistors, codelimits runs `pacmix_i` as transistors. The
model's rows (model_sideband, model_imd3_long, model_sideband_level) are the model's figures, its
parameters from block runs of the same netlists; the decoder's setup, hold, DRC and power rows come
from its flow. Mismatch rows: 30 fixed seeds at tt. The sideband rows and active power take a
full-scale baseband sine of 21.1 MHz (3 cycles in 32 samples at 225 MS/s); a higher tone gives
less, by the zero-order hold's sin(x)/x. Stretch rows are the project's goals beyond the
specification.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| Each sideband into 100 ohm, full-scale baseband sine, 900 MHz LO | at least -10 | -8.9852 | dBm | fs_cold | -8.9852 | -6.6503 | met on the schematic | 1.01 |
| Each sideband at the typical corner, full-scale baseband sine, 900 MHz LO | at least -10 | -7.5796 | dBm | tt | -7.5796 | -7.3771 | met on the schematic | 2.42 |
| Two-tone IMD3, -6 dBFS per tone, coherent 64-sample record after 16 settling samples | at most -46 | -62.198 | dBc | ss_hot | -64.541 | -62.198 | met on the schematic | 16.2 |
| INL with the LO static, worst over the mismatch run | at most 1 | 0.40559 | LSB | tt sample 16 | 0.11327 | 0.40559 | met on the schematic | 0.594 |
| DNL with the LO static, worst over the mismatch run | at most 0.5 | 0.28023 | LSB | tt sample 18 | 0.087078 | 0.28023 | met on the schematic | 0.220 |
| LO feedthrough at mid-scale against the full-scale sideband, worst over mismatch | at most -30 | -36.36 | dBc | tt sample 6 | -44.697 | -36.36 | met on the schematic | 6.36 |
| Power-down release to within 1% of full-scale current | at most 300 | 110.89 | ns | ss_hot | 78.71 | 110.89 | met on the schematic | 189 |
| Power-down supply current, reference excluded | at most 5 | 0.21024 | uA | ff_hot | 0.21024 | 0.21024 | met on the schematic | 4.79 |
| Active power, full-scale sine | at most 68 | 36.54 | mW | tt | 36.54 | 36.54 | met on the schematic | 31.5 |
| The model's sideband power against the transistors', at each corner | at most 0.5 | 0.15187 | dB | ff_hot | 0.098403 | 0.15187 | met on the schematic | 0.348 |
| Decoder bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | 0 |
| Decoder setup slack at 225 MHz, worst over the flow's corners | at least 0 | 0.174 | ns | tt | 0.174 | 0.174 | met | 0.174 |
| Decoder hold slack, worst over the flow's corners | at least 0 | 0.0988 | ns | tt | 0.0988 | 0.0988 | met | 0.0988 |
| Decoder layout DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met | 0 |
| IMD3 of the model over an 8192-sample record | at most -60 | -60.63 | dBc | tt | -60.63 | -60.63 | met on the schematic (stretch) | 0.630 |
| Output noise density near the carrier, an estimate from .noise | at most -160 | -162.16 | dBm/Hz | tt | -162.16 | -162.16 | met on the schematic (stretch) | 2.16 |
| Decoder power at tt and 225 MHz with the sideband record's CODE activity (E6) | at most 3 | 0.7552 | mW | tt | 0.7552 | 0.7552 | met | 2.24 |
| Current into IREF from the user's 50 uA reference with PD high | at most 1 | 0.00047967 | uA | ff_hot | 0.00047967 | 0.00047967 | met on the schematic | 1.00 |
| Lowest quad source node (A, B) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.65537 | V | ss_cold | 0.65537 | 0.90612 | met on the schematic | 0.155 |
| Lowest data-pair source node (C) of a unary cell across LO and data edges (R1) | at least 0.5 | 0.62207 | V | ss_cold | 0.62207 | 0.86968 | met on the schematic | 0.122 |
| Deepest dip of a unary cell's source current below its mean across edges (R1) | at most 2 | 0.34371 | % | ff_hot | 0.22484 | 0.34371 | met on the schematic | 1.66 |
| Least vds - vdsat of a unary cell's current source M1 across LO and data edges (D1) | at least 0.05 | 0.070417 | V | fs_cold | 0.070417 | 0.082989 | met on the schematic | 0.0204 |
| Least vds - vdsat of a unary cell's cascode M2 across LO and data edges (D1) | at least 0.05 | 0.073437 | V | ss_hot | 0.073437 | 0.30364 | met on the schematic | 0.0234 |
| Peak to peak of VBC at the array across the record (D2) | at most 10 | 6.0032 | mV | ff_hot | 4.473 | 6.0032 | met on the schematic | 4.00 |
| Least time from a unary cell's Q/QB crossing to the nearest LOP/LON crossing, CLK at the stated phase against the LO (R6, D5) | at least 150 | 246.13 | ps | ss_hot | 246.13 | 269.38 | met on the schematic | 96.1 |
| From the stated CODE setup limit to the last 25 ps step before the first wrong code | at least 0 | 743.48 | ps | ff_hot | 743.48 | 809.74 | met on the schematic | 743 |
| From the stated CODE hold limit to the last 25 ps step before the first wrong code | at least 0 | 226.12 | ps | ss_hot | 226.12 | 317.37 | met on the schematic | 226 |
| Each sideband of the model at the typical corner, its parameters from the block runs | at least -10 | -7.8427 | dBm | tt | -7.8427 | -7.5081 | met on the schematic | 2.16 |

The extracted unary array alone (`signoff/unary_array.toml`, same run): INL of its 16 thermometer
levels with the LO running, 0.243 LSB at worst (ff_hot) against 1 LSB; DRC clean, LVS matched, area
43,888 um2.

Active power of the IP: the sideband row's VDD power plus the decoder's (the d_cosim decoder draws
nothing from VDD), 36.54 + 0.76 = 37.3 mW at tt against 68 mW. Power-down current at ff_hot: the
channel 0.1895 uA plus the decoder's transistors 0.0208 uA with CODE changing at 225 MS/s, 0.2102 uA
in all; 0.1895 uA for the channel with LO and CLK stopped. The reference, which that row leaves out, is
gated too: 0.00048 uA into IREF at ff_hot (row pd_iref). All from the schematics with the array
extracted, in the CI run above.

## Error budget (IMD3)

The model splits the third-order products of the twotone record at tt, with the worst of 30 sets of
unit errors (sigma(I)/I 0.378% at k = 16), among its three error sources, one on at a time, each the
complex third-order bins less the model's with every source off, added as phasors (CI run of
c431a3a, the model bench at tt):

| Part | dBc |
|---|---|
| unit mismatch (model) | -59.5 |
| output impedance (model) | -160.7 |
| LO skew (model) | -153.9 |
| phasor sum (model) | -59.5 |
| all sources on (model) | -59.5 |
| the model's IMD3, nominal / worst set | -68.1 / -58.3 |
| the model's IMD3 over 8192 samples, worst set (row model_imd3_long) | -60.6 |
| transistors' imd3_dbc / imd3_circuit_dbc (twotone, tt, no mismatch) | -63.9 / -62.8 |

Mismatch is the only source of the three that reaches the products. The transistors' circuit part
(-62.8 dBc with no mismatch) is therefore none of the three; the model leaves out the data edges' own
transients and any code dependence of the quad's charge at the LO crossings, and which of these sets
it is not split here. Against the 46 dBc limit the worst corner (ss_hot, -62.2 dBc) keeps 16.2 dB.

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

From decoder_flow and the powerdown bench at ff_hot in the CI run of c431a3a. The IP's active power
is the sideband row's VDD power plus the decoder's 0.755 mW (E6).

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
- The decoder in the channel decks: the d_cosim gate netlist has no timing of its own, so each T/B
  edge comes one fixed delay after CK rise, the flow's latest clock-to-output at the deck's supply
  (tt, slow or fast Liberty), with no spread between bits or codes; the spread is checked in the
  flow and on transistors by codelimits, not in the channel's spectra.
- The model's IMD3 over 8192 samples leaves out the data edges' own transients and any code
  dependence of the quad's charge at the LO crossings.

## Plots

Made by `make datasheet RUN="CI run of c431a3a" FOLDERS="..."` (pacmix/plots.py) from that CI run's
folders; each plot names the run. The channel's decks ran the d_cosim decoder, the array extracted
and the rest from schematics.

- Sideband spectrum, 0 to 2 GHz, full-scale sine at 21.1 MHz, tt: both sidebands, the LO, 2 x LO and
  the sampling images at LO +- (225 MHz +- f). ![sideband spectrum](sideband_spectrum.png)
- Two-tone spectrum at -6 dBFS a tone, about the carrier, tt. ![two-tone spectrum](twotone_spectrum.png)
- INL and DNL at tt, LO static, over the 30 mismatch samples (worst 0.406 and 0.280 LSB).
  ![INL and DNL](static_linearity.png)
- Wake-up at tt: PD falls at 20 ns, the LO-demodulated output; the band is the run's own end level
  +- 1%, while wake_ns (93.2 ns at tt) is taken against the reference analysis.
  ![wake-up](wakeup.png)
- The drawn unary array (Magic, from that run's build/layout; not committed as GDS).
  ![unary array](array_layout.png)
