# Layout of the unary array

We draw the 15 unary cells (k = 16) of the I channel, each with its node C capacitor, their LO
tree, output buses, bias lines and the VBC capacitor in one Magic script of placements and straight wires, with the kit's device
generators. The script writes its GDS and .mag files to build/ only:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pacmix_unary_array.tcl
    $PYTHON_EXE layout/plot.py            # this page's figure, from the GDS
    python3 layout/figures.py             # the two figures below, from the drawn segments

![The drawn unary array](unary_array.png)

*Figure: the drawn layout (GDS), 292 um x 150.3 um = 43,888 um2.*

## Floorplan

From the bottom up (y in um):

| Band | y | What | Layers |
|---|---|---|---|
| VSS return | 0 to 20 | the source row's return, 292 um long, with a substrate tap along its top | met1 to met5 in parallel, full via arrays |
| Source row | 21.5 to 26.1 | 32 slots at 9 um: 30 source halves (32/0.75, 8 fingers of 4 um) and a dummy half at each end | gates on a met1 bar, drains on met2 |
| VBN | 27 to 28 | along the source row, one via stack to each half's gate bar | met3 |
| VBC capacitor | 29.7 to 52.9 | 4 MIM units of 20 x 20 um (3.2 pF), top plates to VSS, bottom plates to VBC | met3, capm, met4 |
| Source tracks | 54 to 77.4 | 15 tracks at 1.6 um, one a cell, joining its two source halves to its cascode; the source drains rise on met2 under the capacitor | met3 tracks, met2 risers |
| Cascode row | 78 to 82.8 | 15 columns at 18 um: M2 (64/0.5, 16 fingers); the VBC line over it | met2, met4 |
| Node C capacitor | 84 to 98.7 | CC of each cell over its column (MIM 12.25 x 12.25 um, about 300 fF), top plate to node C, bottom plate to a substrate tap along the band's top | met3, capm, met4 |
| Data pair | 99 to 110.6 | M3 under the quad's A side, M4 under its B side (40/0.15, 4 fingers of 10 um each), sources joined (node C) | met2 |
| Quad | 112.3 to 121.1 | M5, M6, M8, M7 (32/0.15, 4 fingers each); LOP on the outer two, LON on the inner two | met1, met2 |
| Output buses | 124.8 to 133.8 | OUTP and OUTN, 4 um each, the whole width | met4 |
| LO trees | 135.3 to 150.3 | LOP and LON binary trees, 16 leaves at the column pitch | met4 levels, met3 risers |

Substrate taps run under the source row, under the cascode row, between the node C capacitors and
the data pairs, and over the quads, tied to the VSS
return by met1 rails at both ends (Magic's latch-up rule wants a tap within 15 um of every n-diffusion).

**Sources.** Each unary source is split into two halves placed mirror-wise about the array's
centre: cell T[i] takes slots 15 - i and 16 + i, so every source's centroid is the centre and a
linear gradient across the row cancels in every cell. Slots 0 and 31 hold dummy halves whose gate,
drain and source are all on VSS; LVS drops them, so the array's netlist has none.

**Thermometer order.** The cells' columns alternate about the centre: T0 at column 7, T1 at 8, T2
at 6, T3 at 9 and so on to T14 at column 0. Column 15 stays empty: the LO tree has 16 leaves and
15 cells. Consecutive codes add cells on alternate sides, so a drop that is symmetric about the
centre also cancels to first order.

**LO trees.** Each phase is a binary tree with 16 leaves at the 18 um column pitch, its four levels
on met4 4 um apart and joined by met3 risers at each segment's midpoint. LON is LOP's copy 2 um
higher and 1.4 um to the left, and its taps sit 2 um above LOP's, so both phases have the same
length and the same vias (at each quad: via1 to the gate bars, via2, then one via3 at each level)
to every quad. Inside a column LOP joins M5 and M7 on a met2 strap and LON joins M6 and M8 on their
met1 gate bars. The roots, the pins LOP and LON, are at the top of the trees.

**Node C capacitors.** Node C runs on one met2 strap from M2's drain up to the data pair's joined
sources, under its cell's capacitor. Just above the capacitor's bottom plate the strap rises through
via2 and via3 to a met4 tongue on the top plate, 1.75 um clear of the plate (the kit's MIM wants
1.2 um from its bottom plate and 1.34 um from the capacitor to other met3). The bottom plate reaches
the tap beside it through a met3 tab on its right and a via2 and via1 stack. Every cell's capacitor
and its two connections are the same drawing, one column pitch apart.

**Outputs.** Each quad's drains rise on met3 to the OUTP or OUTN bus; the buses are equal in width,
length and taps (two to each bus from every column).

**Bias.** VBN runs on met3 along the source row; VBC runs on met4 over the cascodes and down to the
capacitor's bottom plates on two met4 straps. The capacitor's top plates reach the VSS return
through four met4 straps.

## What the extraction cannot show

Magic's extraction here is capacitance only, so the wiring's resistance is computed from the drawn
widths and lengths instead (the script reads the segments that the layout script drew).

**VSS return along the source row.** Each source half sinks 375 uA into the return; the return is
the five metals in parallel over 292 x 20 um (kit sheet resistances, typical: met1 and met2 125,
met3 and met4 47, met5 28.5 mohm/sq, 10.7 mohm/sq together), held at 0 V at both ends or at its
centre by the level above.

| Figure | Fed at both ends | Fed at the centre | Limit |
|---|---|---|---|
| Largest drop from the feed to a source half | 0.236 mV | 0.203 mV | 0.3 mV |
| Spread between the 30 halves | 0.189 mV | 0.189 mV | |
| Spread between the 15 cells (each the mean of its halves) | 0.189 mV | 0.189 mV | |

At gm/I of about 8 /V, 0.19 mV moves a cell's current by 0.15%.

**LO tree lengths.** Path length along the drawn centrelines from each root to each of the 15 quad
taps:

| Phase | Shortest | Longest | Spread | Limit |
|---|---|---|---|---|
| LOP | 162.02 um | 162.02 um | 0.000% | 1% |
| LON | 162.02 um | 162.02 um | 0.000% | 1% |

Each path is 15.0 um of leaf riser, 3 x 4 um of level risers and 9 + 18 + 36 + 72 um across.

## Checks

Both from the array's signoff configuration, on the GDS above:

| Check | Result |
|---|---|
| DRC, KLayout (the kit's deck) and Magic (full rules) | no violation |
| LVS (Magic extraction, netgen) | 139 devices and 37 ports match |
| Wiring capacitance (extraction) | 3,240 fF |
| array_inl on the extraction, five corners | 0.056 to 0.186 LSB (at most 1) |
| Planted fault lo_crossed_cell (one cell's quad drawn in the wrong order) | LVS fails: nets xu7/a and xu7/b wired differently |

## The array on its extraction

The array bench runs the extracted array alone. The LO driver, bias and loads are bench fixtures,
not blocks of the array's configuration: the deck includes their schematic netlists with xschem's
commented top subcircuit opened (build/fixtures/), so signoff judges the row on the extraction.
The LO reaches the LO driver from two clkinv_8 cells, the bias takes 50 uA from a pfet mirror, the
two 50 ohm loads sit on VDD, and each of the 30 data pins is driven by an inv_8 cell on a bench
supply of its own (in the channel the latch's 22/0.18 over 7/0.15 output stage drives them). The
thermometer steps from 0 to 15, each level held 4 LO periods, with the data edges a quarter LO
period after an LO rise. We demodulate each level by the LO's sign at the array's pins over its
last three LO periods and take the INL of the 16 levels against their endpoints, in LSB of the
full scale (a unary step is 16 LSB).

| Corner | array.inl_lsb (extracted array) | Demodulated span | Largest step error | Bench time |
|---|---|---|---|---|
| tt | 0.056 LSB | 922 mV | 0.022 LSB | 5.1 min |
| ss_cold | 0.080 LSB | 886 mV | 0.042 LSB | 5.1 min |
| ss_hot | 0.186 LSB | 927 mV | 0.121 LSB | 4.4 min |
| ff_hot | 0.080 LSB | 923 mV | 0.032 LSB | 4.6 min |
| fs_cold | 0.060 LSB | 772 mV | 0.026 LSB | 5.3 min |

*Table: `signoff sim signoff/unary_array.toml array --corner tt,ss_cold,ss_hot,ff_hot,fs_cold -j 2
--samples 0`, extracted array (capacitance only) with the settled cell (data pair 40/0.15, CC on
node C), fixtures from their schematics, inv_8 data drivers, no mismatch; the row's limit is 1 LSB.
Bench time is the run's wall time, two corners at a time on a shared machine. The full run of the
configuration (`signoff run signoff/unary_array.toml -j 2`) gives the same figures and SIGNOFF PASS.*

**The ss_cold first step was the bench's data driver.** With the settled cell and inv_1 data
drivers the extracted array gave 0.480 LSB at tt, 1.538 at ss_cold, 1.191 at ss_hot, 0.157 at
ff_hot and 0.339 at fs_cold, each from a long first step (17.54 LSB at ss_cold, the fourteen others
15.84 to 15.91). One ss_cold run with VBN and VBC saved shows the bias settled before the first
data edge: over the four LO periods before it VBN holds 880.15 mV and VBC 1422.10 mV to within
0.01 mV. The edge pulls VBN down 1.1 mV and VBC 7 mV, both back within two LO periods; their window
means differ from level 1's by 0.14 mV and 0.64 mV, worth about 0.3 LSB. The output demodulated one
LO period at a time shows the rest:

| LO period | 2 to 4 | 5 (edge) | 6 | 7 | 8 | 9 (edge) | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|
| Demodulated output, inv_1 drivers (mV) | 440.8 | 422.4 | 364.2 | 382.2 | 382.1 | 364.0 | 306.3 | 323.6 | 323.6 |

The period that begins 3/4 of a period after each data edge, the first of the level's window, is
18 mV (5 LSB) past the settled level; the settled levels step evenly by 58.6 to 58.7 mV. Level 0
alone has no edge before its window, so the first step carried the whole error. The cell's schematic
gives the same at ss_cold (1.217 LSB), and with inv_4 drivers 0.096 LSB, with that period settled
(419.69 against 419.66 mV): inv_1 (1/0.65 um) charges the 40 um data pair's 65 fF gates too slowly,
and the edge ran into the window. The latch that drives these pins in the channel is stronger than
inv_8, so inv_8 stays on the conservative side.

## The bench's cost

The row runs at five corners in CI. The bench took 11.5 min at tt with a 5 ps largest step and the
earlier cell. With 25 ps it took 2.9 to 4.1 min a corner with inv_1 data drivers, and takes 4.4 to
5.3 min with the inv_8 drivers that the settled cell needs (table above): each inv_8 is 16 finger
transistors, 480 in all beside the 904 of the extracted array. inv_4 drivers (240 transistors) give
0.091 LSB at ss_hot in 3.9 min. The time step is limited by the LO edges rather than by the largest
step: a 5 ps rerun of the tt deck (inv_1 drivers) gives 0.4808 LSB against 0.4802 LSB, the levels
within 0.06 LSB of each other. Ngspice spends about 30 s of each run expanding the kit's
subcircuits. Two other savings were tried and dropped: a 50 ps largest step saves only 3% more,
and a sine ahead of the LO inverters (no breakpoints) saves 25% but moves the demodulated level by
2%, since it changes the LO edges that reach the quads. The level hold (4 LO periods), the settling
before level 0 (4 LO periods) and the saved vectors (the two outputs and the two LO phases) are as
planned.
