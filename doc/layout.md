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
| LVS (Magic extraction, netgen) | 124 devices and 37 ports match |
| Planted fault lo_crossed_cell (one cell's quad drawn in the wrong order) | LVS fails: nets xu7/a and xu7/b wired differently |

## The array on its extraction

The array bench runs the extracted array alone: the LO through the LO driver (schematic) from two
clkinv_8 cells, the bias (schematic) from a 50 uA pfet mirror, the two 50 ohm loads (schematic),
and each of the 30 data pins from an inv_1 cell on a bench supply of its own. The thermometer steps
from 0 to 15, each level held 4 LO periods, with the data edges a quarter LO period after an LO
rise. We demodulate each level by the LO's sign at the array's pins over its last three LO periods
and take the INL of the 16 levels against their endpoints, in LSB of the full scale (a unary step
is 16 LSB).

| Corner | array.inl_lsb (extracted array) | Demodulated span |
|---|---|---|
| tt | 0.067 LSB | 945 mV |
| ss_cold | 0.141 LSB | 919 mV |
| ss_hot | 0.118 LSB | 953 mV |
| ff_hot | 0.066 LSB | 933 mV |
| fs_cold | 0.084 LSB | 790 mV |

*Table: the array signoff configuration's full run, extracted array (capacitance only), LO driver,
bias and loads from their schematics, no mismatch; the row's limit is 1 LSB.*

The levels bow in an S of under 0.07 LSB at tt. At ss_cold the first step (T0) is 0.14 LSB long
while the other steps lie within 0.05 LSB of 16; both level 0 and level 1 have settled within their
windows (their last three periods agree within 0.003 LSB). A run at ss_cold with the thermometer
order reversed (T14 first) gives a long first step again (0.19 LSB) and a normal step for T0, so the
error belongs to the record's start, not to a cell. Nor is it the bench's settling: with 24 LO
periods before level 0 the first step is still 0.13 LSB long. With VBN and VBC saved, the first data
edge moves VBC down by 7.8 mV and VBN by 1.5 mV at ss_cold, and they recover over tens of
nanoseconds (VBC's 3.2 pF against the bias's output resistance). Level 0 is the only level taken
before any data edge, so its step carries the shift. The kick of the data edges on the bias lines
is the open point this row shows. signoff counts the row as met on the schematic until the
LO driver, bias and loads are drawn as well, so the row is on the pending list with this run
standing in.
