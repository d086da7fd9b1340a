# Pacmix: a transmit mixing-DAC on SKY130

Pacmix is one 8-bit Cartesian I channel of a transmit mixing-DAC for a multicarrier GSM base-station
radio, on SKY130 (sky130A, 1.8 V devices). It turns 225 MS/s baseband codes straight into sidebands
on a 900 MHz carrier into 100 ohm differential. Each of its 19 unit cells (15 unary for the upper four
bits, 4 binary for the lower four, 12 mA full scale) stacks a cascoded nfet_01v8 current source, a
differential data switch pair and a double-balanced LO quad in one current path: 1-bit local Gilbert
mixing with the LO on the quad gates. Supply 1.71 to 1.89 V, -40 to 85 C; the radio keys it in TDMA
bursts, so it must wake within 300 ns (111 ns at worst in the run below) and
draw under 5 uA in power-down (0.21 uA at ff_hot, the decoder included), with the reference
gated too. All figures are untrimmed.

The channel is built to its specification's rows at every corner: every block in transistors, every
pin driven through the kit's standard cells, the 15-cell unary array drawn in Magic and simulated from
its extraction in every channel bench. A real-number model takes its parameters from block runs at
each corner and carries the long two-tone records (`doc/model.md`). The decoder goes through the kit's
stock OpenROAD flow (`doc/decoder.md`) and acts in every channel deck with data edges as its gate
netlist; `spice/pacmix_i.sp` is the whole IP as one SPICE level. The datasheet is
[`doc/datasheet.md`](doc/datasheet.md).

The IP has no feedback amplifier and no self-biased block, so no stability or start-up row applies:
the bias starts from the user's reference, and its boost is covered by the wakeup bench.

## Block diagram

```
CODE[7:0] -> pacmix_decoder (SV): PD gate, input register, thermometer, output register, clocked by CK;
             its flow's gate netlist as transistors in powerdown, codelimits and pacmix_i
CLK ------> pacmix_clkgate: CK = CLK or PD (one static gate) -> CK, CKB
                      -> 19 x pacmix_latch on CKB (transparent while CK is low, opaque while high)
                                               |  Q/QB = DP/DN
LO_P, LO_N -> pacmix_lodrv (PD) -> LOP, LON ---+--> pacmix_unary_array (15 x pacmix_cell k=16, drawn,
IREF 50 uA -> pacmix_bias (PD) -> VBN, VBC ----+        3.2 pF MIM on VBC) + 4 x pacmix_cell (k = 8, 4, 2, 1)
                                                        | OUTP, OUTN
                                    pacmix_load (2 x res_generic_po with contact heads to VDD)
bench drivers: sky130_fd_sc_hd cells on a bench supply (clkinv_4 on LO_P/LO_N, clkinv_8 on CLK,
               buf_8 on PD, inv_1 on D and CODE); IREF from a pfet mirror; 120 fF on CK for the decoder's pin and wire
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
current). In every deck with edges the decoder acts as a d_cosim instance (`benches/decoder.sp`): the
flow's gate netlist on the kit's functional cell models, built by Verilator through ngspice's vlnggen
(`make decoder`), clocked by the channel's own CK through an adc bridge, its T and B through dac
bridges into the bench's inv_1 drivers of D0..D18, delayed by the flow's clock-to-output at the
deck's supply, and its CODE from the record's sequences, launched as a user's register would
(`make stimuli`). powerdown holds D at the cleared word and runs the decoder as transistors in a
second ngspice process; codelimits runs the whole IP, `spice/pacmix_i.sp`, as transistors. The figures come from the post scripts in `pacmix/post/` (Python, numpy), which
check every D edge against both sides of the latches' window and the decoder's codes against its
RTL's. The record lengths, tone bins, phases and bench timing live in one header, `pacmix/record.py`.

## Results

Both configurations' figures are from `.ci/run` on a clean clone of commit c431a3a (2026-12-22,
HOME empty), run on this machine: 12.2 minutes on 8 cores and 57.9 core-minutes of CPU (CI core
time, below). The tables are signoff's `spec/table.md` of that run, with the margin added (the worst
value's distance from its limit). Corners: tt, ss_cold, ss_hot, ff_hot, fs_cold (the locked limits);
mismatch rows: 30 fixed seeds at tt. The sideband rows and active power take a full-scale baseband
sine of 21.1 MHz (3 cycles in 32 samples at 225 MS/s); a higher tone gives less, by the zero-order
hold's sin(x)/x. The clone sat in a folder beside the lock, so that the lock was compared too
(PASS). After that run only the documents, the plots and `signoff/pending` changed, and a second
`.ci/run` on a clean clone of a0d3274 in a temporary folder (the lock not applicable there) gave the
same verdicts and both tables to the digit in 12.3 minutes and 58.0 core-minutes of CPU. After that
one, the powerdown deck's header comment, a shorter form of `record.clk_after_lo` (the same
figures from the same raw files) and the review table's and pending list's open rows changed.

Every channel row with edges runs with the decoder acting as its d_cosim gate netlist, the unary
array from its extraction (capacitance only, fingers merged) and the other blocks from their
schematics; signoff marks such a row "on the schematic" because some blocks of its bench are not
drawn. powerdown runs the decoder as transistors in an analysis of its own, and codelimits runs the
whole of `pacmix_i` as transistors. The model's rows come from the model, its parameters from block
runs of the same schematics and extraction at each corner. The decoder's flow rows come from the
flow (OpenROAD on the kit's Liberty). The array's own row runs on the same merged extraction.

The channel (`signoff/pacmix.toml`): **SIGNOFF OPEN**, spec 26 of 26 items passed; the one open item
is the planted fault ck_parked_low, a listed miss on `signoff/pending`. Planted faults:
thermometer_off_by_one caught (decoder bench, 2122 failures), bias_replica_double caught (the
model's own sideband -13.62 dBm at tt), lodrv_unskewed caught (cascode margin 0.0112 V at ss_hot),
pd_gate_tied_low caught (power-down current 417.2 uA at ff_hot); ck_parked_low not caught, as listed
(doc/design_review.rst, R2).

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

signoff prints the model's three rows (model_sideband, model_imd3_long, model_sideband_level) "on
the schematic", since the model's block runs simulate the schematics; their figures are the model's.
The decoder's flow rows (setup, hold, DRC, power) are printed at tt because the flow runs once; it
times its own slow and fast Liberty corners and gives its power at the typical one.

The IP's active power is the sideband row's VDD power plus the decoder's, since the d_cosim decoder
draws nothing from VDD: 36.54 + 0.76 = 37.3 mW at tt against 68 mW (E6). pd_current (0.2102 uA at
ff_hot) is the channel's 0.1895 uA plus the decoder's transistors' 0.0208 uA with CODE changing at
225 MS/s; with LO and CLK stopped the channel reads 0.1895 uA (ipd_static_ua), and the windows before
read 0.1902 and 0.0576 uA. pd_iref, the current into IREF with PD high, reads 0.00048 uA in both of
its windows. All of these are from the schematics, with the array extracted.

The datasheet's plots come from `make datasheet RUN="CI run of c431a3a" FOLDERS="..."`
(`pacmix/plots.py`) on that run's folders, with the run's name in every title: the sideband spectrum
to 2 GHz, the two-tone spectrum about the LO, INL and DNL over the 30 mismatch samples, the wake-up
envelope (drawn against its own run's end level; the wake_ns figure is taken against the reference
analysis) and the drawn array.

![Sideband spectrum](doc/sideband_spectrum.png)
![Two-tone spectrum](doc/twotone_spectrum.png)
![INL and DNL](doc/static_linearity.png)
![Wake-up](doc/wakeup.png)

The power-down current is the mean current of VDD and the input pins over the last 20 CLK periods
while LO and CLK keep running, taken only where it has settled: the post refuses the record unless
the 20 periods before agree within 10% or 0.1 uA. With an earlier clock path the figure had still
been falling and read 1.13 uA under KLU against 0.19 uA under ngspice's default solver (8aa5208);
since, both solvers give the same figures to five digits (single runs of 60e9f98 by hand). That row
leaves the reference out; the project's row pd_iref reads the mean current into IREF over the same
two windows, refused unless they agree, and holds it to 1 uA at ff_hot. PD gates the reference: it
opens the sources of the bias's reference diode and of its two nfet copies, so with PD high IREF
draws leakage alone, 0.00048 uA at ff_hot in the CI run above (on the schematic).

### The model and the IMD3 budget

The model (`model/pacmix_model.sv`, `doc/model.md`) sums the 19 cells' currents, each with its unit
error and output conductance, commutated by the LO as a block run of one cell on the LO driver's own
waveforms gives it, into the two loads, and takes the difference through the bench network's
transfer from an .ac. Its sideband against a short full-channel transistor run on the same codes,
from the CI run above:

| Corner | Model USB / LSB (dBm) | Transistors USB / LSB (dBm) | sideband_error_db | load_ohm |
|---|---|---|---|---|
| tt | -7.508 / -7.843 | -7.447 / -7.718 | 0.125 | 50.00 |
| ss_cold | -7.279 / -7.608 | -7.286 / -7.510 | 0.098 | 55.60 |
| ss_hot | -6.748 / -7.077 | -6.726 / -6.935 | 0.142 | 62.49 |
| ff_hot | -7.867 / -8.190 | -7.758 / -8.038 | 0.152 | 43.90 |
| fs_cold | -8.896 / -9.217 | -8.890 / -9.117 | 0.099 | 39.24 |

The IMD3 budget (`pacmix/budget.py`) runs the model on the twotone bench's own record at tt with the
worst of the 30 sets of unit errors (sigma(I)/I 0.378% at k = 16 from 32 cells with the kit's
mismatch on), one error source on at a time, each taken as the complex third-order bins less the
model's with every source off, and adds them as phasors. Beside it, the transistors' twotone at tt
of the same CI run, which has no mismatch:

| Part | dBc |
|---|---|
| unit mismatch (model) | -59.5 |
| output impedance (model) | -160.7 |
| LO skew (model) | -153.9 |
| phasor sum (model) | -59.5 |
| all sources on (model) | -59.5 |
| the model's IMD3, all sources on, nominal / worst set | -68.1 / -58.3 |
| transistors' imd3_dbc / imd3_circuit_dbc (twotone, tt, no mismatch) | -63.9 / -62.8 |

Mismatch is the only one of the three sources that reaches the products: the cascoded cells'
output conductance (0.19 uS a unary cell at tt) and the driver's 0.5 ps of skew come out more than 85 dB
down. The transistors' circuit part, -62.8 dBc without any mismatch, is therefore none of the
budget's three sources. The model leaves out the data edges' own transient and any code dependence
of the quad's charge at the LO crossings; which of these sets the transistors' figure is not split
here.

The unary array alone (`signoff/unary_array.toml`): **SIGNOFF PASS**, with DRC clean (KLayout and
Magic), LVS matched, the planted fault lo_crossed_cell caught, and area 43,888 um2, on the merged
extraction (fingers merged as one finger's width with m = N), which the channel's decks use too.
`make extracted` makes the merged netlist through the array's configuration itself, with its netlist
key emptied (`-D array_netlist=`), since signoff refuses to extract while the key names a netlist
that is not there yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin |
|---|---|---|---|---|---|---|---|---|
| INL of the extracted unary array's 16 thermometer levels, each the LO-demodulated output with the LO running, in LSB of the full scale | at most 1 | 0.24324 | LSB | ff_hot | 0.088414 | 0.24324 | met | 0.757 |

### Crossed corners

Outside CI, celledge ran once at seven corners that cross the locked pairings within the
specification's ranges (fast and hot at low supply, slow and cold, passives against transistors;
`signoff/crossed.toml`, run by hand), sideband at the seven and wakeup at two. With VBC's offset
above VBN from a resistor, one row had missed there: the current source's margin at ss, 1.71 V,
85 C with res and cap low, 0.036 V against 0.05 V. VBC now comes from devices that track M1's
vdsat, and celledge on 09781f2's circuits (cdb0c08) meets every row at all twelve corners: M1's
margin 0.068 to 0.083 V, M2's at least 0.073 V. The runs, and the ones not repeated after the
bias's noise filter, are in `doc/crossed_corners.md`.

### Release

Not repeated on c431a3a. `signoff run --release` on both configurations, on a clean clone of
086a562, before PD gated the reference, in a folder beside the
lock (so that the lock was compared too), run by hand with HOME set to the clone's build/home, after
`make test` and the same builds as `.ci/run`:

- `signoff run signoff/unary_array.toml --release`: **SIGNOFF PASS** (6 passed: lock, pex, lvs, drc,
  spec, faults; LEF, rebuilt and goals not applicable).
- `signoff run signoff/pacmix.toml --release`: **SIGNOFF FAIL**. Lock passed and spec passed 25 of 25
  items; the one failure is the planted fault ck_parked_low (4 of 5 faults caught), which a release
  does not admit as open. That fault cannot be caught in this design (the decoder gates CODE with PD
  and is clocked from the same CK, so D never moves in power-down; design review R2), and the plan
  lists it as a kept miss, so it stays in the configuration and on `signoff/pending` and the
  channel's release verdict stays FAIL. No specification row is unmet at the release, and its spec
  table is the CI run's to the digit.

## Set-up and use

The project needs the machine's ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, and **signoff**, the project's sign-off command: only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on `signoff/pending`.
Python 3 with numpy, scipy, matplotlib and pytest comes from a venv under `build/` that the Makefile
makes from the machine's python3 (`.ci/run` installs Icarus and python3-venv with apt where missing).
The model builds with the machine's Verilator (`make model`); its tests run it under Icarus. The
decoder goes through the machine's OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd, with Yosys,
OpenROAD and KLayout; `make decoder`, about 2.5 core-minutes), and its d_cosim build for the decks
through Verilator and ngspice's vlnggen.

Run the channel's benches once each at the typical corner, with no mismatch samples (netlists,
stimuli, the array's layout, the model, the decoder's flow, then each bench one after another on the
extracted array, codelimits included, which signoff judges at ss_hot and ff_hot only). The time it
takes alone was not measured; the CI core-time table below gives each bench's runs:

    make tt

Run the tests (the measurement code: FFT, IMD3, raw reader, stimuli, each post script's arithmetic,
the model and the error budget):

    make test

`make sim BENCH=twotone CORNER=ss_hot` runs one bench at one corner while designing; `make layout`
draws the array; `signoff run signoff/pacmix.toml` and `signoff run signoff/unary_array.toml` run
everything, as CI does (`.ci/run`).

## The IP as one netlist

`spice/pacmix_i.sp` is the netlist a user integrates: the subcircuit `pacmix_i`, holding the decoder's
gate netlist as transistors and `pacmix_core`, with CK from the core's clock gate into the decoder
and T/B into the latches' D. The decoder's netlist is generated (`make decoder`: Yosys `write_spice`
on the kit's sky130_fd_sc_hd cells, declared with their ports in the order of the kit's SPICE, since
write_spice connects by position) into `build/decoder/pacmix_decoder.spice`, which `pacmix_i.sp`
includes. `make decoder-check` runs that netlist at tt through a PD clear and ten codes and compares
every T/B bit with the two registers' expected words.

| Pin | Order | Dir | Meaning |
|---|---|---|---|
| VDD, VSS | 1, 2 | supply | 1.71 to 1.89 V, one supply for analog and logic |
| IREF | 3 | in | 50 uA sunk into the IP; leakage alone in power-down, when the user's source rises to its own rail (at most VDD) |
| PD | 4 | in | 1 = power-down, asynchronous; it also gates IREF |
| CLK | 5 | in | 225 MHz data clock |
| LO_P, LO_N | 6, 7 | in | 900 MHz complementary LO |
| CODE0 to CODE7 | 8 to 15 | in | the code, CODE0 the LSB, captured at CLK rise |
| OUTP, OUTN | 16, 17 | out | current outputs with their 50 ohm loads |

## Interface timing

At the IP's pins, CODE against CLK rise, from the decoder's flow (`decoder_flow`, slow and fast
Liberty with a 5% derate) and shown on the decoder's transistors in `pacmix_i` by `codelimits` at
ss_hot and ff_hot; figures from the CI run of c431a3a:

| Parameter | Min | Typ | Max | Unit | Shown by |
|---|---|---|---|---|---|
| CODE setup before CLK rise | 0.600 | | | ns | flow: 0.602 ns of slack at slow, 0.735 at fast; codelimits: margin 743.5 ps (ff_hot), 809.7 ps (ss_hot) |
| CODE hold after CLK rise | 0.500 | | | ns | flow: 0.098 ns of slack at slow, 0.223 at fast; codelimits: margin 226.1 ps (ss_hot), 317.4 ps (ff_hot) |
| Clock-to-output of a user register launching CODE on CLK rise | 0.500 | | 3.844 | ns | the hold and setup above, at a 4.444 ns period |
| CLK frequency | | 225 | | MHz | |
| CLK duty at the pin | 48 | 50 | 52 | % | celledge at both limits, single runs by hand of 086a562 (doc/clk_duty.md): cell_edge_gap at least 157.2 ps |
| CLK rise at the pin after the latest LO_P or LO_N crossing at the pins (mid-rail), modulo half an LO period (555.6 ps) | 131 | 220 | 309 | ps | the benches' phase, read off sideband's raw files of the CI run of c431a3a (array extracted, other blocks from schematics) with `python3 -m pacmix.record placement`: 220 ps at tt, 218.5 to 227.8 ps at the five corners; Min and Max are that phase moved 88.9 ps either way, as CLK's fall moved in the duty runs at ss_hot and fs_cold, where cell_edge_gap held at 157.2 ps or more (doc/clk_duty.md) |
| PD | | | | | asynchronous; the first two samples after its release are not defined |

- The hold is positive because the clock gate (0.103 ns at ff_hot to 0.151 ns at ss_hot, CLK to CK
  on transistors) and the decoder's clock tree delay the capture, so the user's register needs a
  clock-to-output above 0.5 ns. On transistors the capture sits about 0.2 to 0.3 ns after CLK rise at
  the pins: both stated limits hold with margin (codelimits' setup margin 743.5 ps, hold margin 226.1
  ps at the worse corner, each to the last good 25 ps step).
- Inside the IP, T and B leave the decoder's output register 0.79 to 0.90 ns after CK rise at tt
  (1.46 to 1.72 ns on the slow Liberty, 0.53 to 0.60 ns on the fast one) and reach the latches before CK fall
  less the latch's setup; the latches release them at CK fall, so every cell's data edge follows CLK
  fall (R6). The flow times this half-cycle path at CLK's least high time, 2.133 ns (U4).
- CLK's phase against the LO sets where the data edges fall between the LO edges, and the IP does
  not set it: the user does, as the row above states. At the benches' phase, CLK rise at the pin
  about 220 ps after an LO_P or LO_N crossing at the pins, the cells' data edges fall a quarter LO
  period (278 ps at tt) from the LO crossings at the cells, and cell_edge_gap holds. With CLK rise
  aligned to an LO edge at the pins, the data edges fall on the LO edges.
- CLK, LO_P and LO_N want sharp edges: the benches drive CLK with one sky130_fd_sc_hd clkinv_8
  (about 0.1 pF of clock-gate input, 78/61 ps edges at tt) and each LO pin with a clkinv_4
  (49/39 ps). PD is driven by a buf_8; the bias buffers PD for its supply switches.
- In power-down CK parks high, both of the decoder's registers are cleared, and its hand-placed
  and2b_1 gates hold CODE out, so CODE may keep changing: powerdown runs the decoder's transistors with
  CODE at 225 MS/s and adds their current (0.021 uA at ff_hot, the CI run of c431a3a) to the
  channel's.
- LO_P/LO_N keep running in power-down. IREF is 50 uA sunk into the IP from the user's reference,
  and PD gates it: switches open the sources of the bias's reference diode and of its copies, so in
  power-down IREF draws leakage alone and the user's source rises to its own rail, which must be no
  higher than VDD. On release the diode pulls IREF back to its level in about 8 ns.

## CI core time

Measured in the CI run of c431a3a named above: `.ci/run` took 12.2 minutes from start to end on 8
cores, and its processes used 57.9 core-minutes of CPU (`/usr/bin/time -v` of the whole `.ci/run`:
user 56.5 plus system 1.4 minutes, every tool and build included, the decoder's flow too), against
the plan's 220. This machine (AMD EPYC, 8 cores) ran the same benches in under a third of the CPU
time that the CI run of 086a562 took on the machine that ran it (191.4 core-minutes), and the plan's
split below was set on that earlier machine. On a 2-core machine of this kind that is about 29
minutes of CPU a core, inside CI's 120; no 2-core run was made. The table gives each bench's and
fault's runs and the sum of their times from start to end (`python3 -m pacmix.coretime build/signoff/pacmix
build/signoff/unary_array`, from each run's log times), beside the plan's split. That sum, 61.5
run-minutes, is above the CPU time because the array's configuration runs beside the channel's, so
at the start more runs than cores share the 8 cores; it leaves out the builds before signoff (`make
test`, netlists, stimuli, layout, extraction, the model's Verilator build, the decoder's flow and its
d_cosim build), which the CPU time includes.

| Bench or fault | Runs | Run-minutes | Split |
|---|---|---|---|
| twotone | 5 | 10.6 | 45 |
| wakeup | 5 | 9.2 | 30 |
| feedthrough | 30 | 6.7 | 24 |
| sideband | 5 | 6.6 | 28 |
| codelimits | 2 | 6.2 | 2 |
| static | 30 | 5.1 | 22 |
| array (`signoff/unary_array.toml`, merged extraction; DRC, LVS, extraction, its fault) | 5 | 4.9 | 16 |
| powerdown, and its faults ck_parked_low and pd_gate_tied_low | 3 | 5.2 | 16 |
| model | 5 | 2.7 | 16 |
| model, fault bias_replica_double (tt) | 1 | 0.8 | 4 |
| celledge, and its fault lodrv_unskewed | 10 | 3.1 | 8 |
| noise | 1 | 0.0 | |
| decoder_sim and decoder_flow (the flow itself runs in the builds), the decoder fault; magic, netgen and patch of each configuration | | 0.5 | 5 |
| all signoff runs | | 61.5 | 216 |

The split's 220 is the sum of its lines, builds included (4). codelimits is over its line by 4.2
run-minutes even on this machine: each of its two runs simulates `pacmix_i` with the decoder's 80
cells as transistors (a long parse, then a setup and a hold analysis of 51 CLK periods each, one 25
ps step a period), where the plan counted a short deck; in the CI run of 086a562 it took 18.4. Every
other line is under its split here, so the whole run stays inside the 220.

What cut the time from the CI run of 1e1964f (248.2 core-minutes of CPU, 39.0 minutes): the static
bench settles each code (below), 72.6 to 19.3 run-minutes; the array's configuration simulates the
merged extraction, 36.1 to 17.8 in all. The model bench and its fault added 13.7.

The static bench settles each code instead of stepping a 16 ns staircase. Each code is held 1 us
with the D sources ramping over 0.5 us, and the deck steps by backward Euler with the
truncation-error control off and ngspice's device bypass on: after each edge the steps double to a
few hundred ns, every capacitor's current dies out, and the level at the hold's end is the code's
operating point. The post refuses a level that moved by more than 0.002 LSB over the last 0.1 us.
Against the staircase, on the circuits before the load, bias and finger repairs (single runs by hand
at tt; the attempts on the way, with their figures, are in the failure notes, Core time):

| Static, tt | Staircase (d8200a0) | Settled (dfdc354) |
|---|---|---|
| ngspice time points, iterations | 7942, 32129 | 2312, 15950 |
| ngspice CPU, no mismatch, alone | 117 s | 27 s |
| ngspice CPU, sample 20 | 118 s | 33 s |
| INL, DNL, no mismatch (LSB) | 0.10536, 0.11918 | 0.10337, 0.10979 |
| INL, DNL, sample 20 (LSB) | 0.37140, 0.20273 | 0.37061, 0.20867 |

Both figures lie within 0.01 LSB of the staircase's. Level by level the two differ by up to 86 uV
(0.017 LSB) at codes 16 and 32, where the staircase rang (failure notes). Sample 20, the worst INL of
the earlier CI run's 30, was run by hand as signoff runs it (the kit's tt_mm section, `.option
seed=20`), and the staircase read that run's 0.3714 LSB there. In the CI run of 09781f2 the 30
samples took 19.3 run-minutes, 0.64 a sample, against the plan's 0.8.

Tried and dropped before, each in single runs by hand at tt: a .dc sweep with D ramped over eighths
of a code (in signoff's HSPICE-compatible mode ngspice solves every .dc point as a new operating
point, and most fell back to gmin stepping); a 30 or 40 ps largest step in sideband (the truncation
error sets the step, not the limit); Gear integration of the staircase; the staircase in a Gray order.

## Documents

- `doc/design_review.rst`: the review table, R1 to R11, D1 to D15, P1 to P5, E1 to E7, U1 to U5 and C1, each with its test or run and status.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/layout.md`: the unary array's floorplan, its VSS drop and LO branch lengths, and its picture.
- `doc/crossed_corners.md`: the channel at seven crossed corners, run by hand, the earlier miss and its mend.
- `doc/model.md`: the real-number model, its block runs, its agreement with the transistors and the IMD3 budget.
- `doc/datasheet.md`: the datasheet, with its plots (`make datasheet`).
- `doc/decoder.md`: the decoder's flow, the transistor figures behind its constraints, and its timing and power.
- `doc/clk_duty.md`: celledge at both limits of CLK's duty, run by hand.
