# Design failures

Each failure met while designing Pacmix: what failed, why, and what fixed it. Newest last.

## The first cut of the channel

**Unit current 5.9% high (pacmix_cell).** A k=16 cell ran 794 uA at tt instead of 750 uA. Cause: M1
used 8 um fingers while the bias replica is one 4.27 um finger, and narrow-width threshold and
mobility differ between the two. Fix: M1 nf = k, one 4 um finger per LSB like the replica; k=16 now
gives 749.4 uA and the binary cells lie within 0.4% (cell bench, tt).

**A celledge drive that crossed at 0.7 VDD, not 0.8 (cell bench).** The cell's own bench showed vc_min
0.46 V at ss_cold, an apparent R1 failure. Cause: the PWL pulse width was written T/2 - (2x-1) tr
instead of T/2 - 2(1-x) tr. Fix: corrected, and the bench measures its crossings. It showed R1's
sensitivity: about 65 mV at node C per 0.1 VDD of data crossing.

**A false 1% drift of the tail current (cell bench).** Cause: LON and DN started low at t = 0, so every
switch was off and VBN was kicked; its replica (about 1.2 ns) was still recovering in the window.
Fix: the sources start in a valid state. The real dip is 0.2% at tt.

**Bias boost switch leaked in power-down (pacmix_bias).** 0.78 uA at ff_hot, 0.69 uA through the boost
supply switch MS1 (pfet 20/0.15). Cause: subthreshold leakage of a short pfet with the whole supply
across it. Fix: L = 0.5 on MS1 and on the pfets that are off in power-down: 0.15 nA.

**Bias boost current low (pacmix_bias).** 290 uA instead of 400 uA, VBN 40 mV low at hand-over.
Cause: VBC sits only 0.25 to 0.4 V below VDD, and the switch ate that headroom. Fix: MS1 40/0.5 and
RB1 1.6 um. Its tracking over corners stays the weak point (ff_hot +4%, ss low).

**IREF floating (pacmix_bias, first hand netlist).** IREF was meant to be the node VBC, which two ports
cannot share. Fix: RA (0.5 kohm) between IREF and VBC, and a switch of its own to VSS in power-down.

**pfet leakage at ff_hot (pacmix_lodrv, pacmix_clkgate, pacmix_latch).** A pfet_01v8 of L = 0.15 leaks 27
to 45 nA/um when off at 1.89 V, 85 C, which would break every power-down budget. Fix: every pfet that
is off with the supply across it in power-down has L = 0.18 (fingers of 5 um or more, at most
0.14 nA/um) or 0.2; L = 0.15 only on pfets that are on in power-down.

**Leakage misread by averaging (block benches).** `meas avg i(vdd)` over the saved points was off by
about 100 nA, since every clock edge moves about 100 fC through the supply. Fix: integrate the supply
current over whole periods away from the edges. The channel's powerdown post script resamples the
current on a 1 ps grid over 20 whole CLK periods.

**Leakage read too soon after PD (block benches).** Measured shortly after PD rose, the clock gate's
inner node (between its two series pfets) was still settling through its well capacitance: 60 to
100 nA at fs_cold, where the true leakage is zero. Fix: PD high from t = 0, as the powerdown bench has it.

**LO driver crossing far too high (pacmix_lodrv, first cut).** Every stage skewed and 40 um
cross-coupled pfets gave a 0.97 VDD crossing, 68% duty at VDD/2 and 130 ps edges. Fix: skew only the
output stage, trim the crossing with the second stage's nfet, 10 um cross-coupled pfets.

**Latch X rising too late (pacmix_latch, first cut with clocked inverters).** X rose through two series
pfets 250 ps after XB fell: a 0.94 to 0.97 VDD crossing and 100 ps edges. Fix: write X and XB through
transmission gates from local input inverters, which settle while the latch is opaque.

**Slow CKB (pacmix_clkgate, first cut).** With 2 x 40 um series pull-up pfets CKB rose in 250 ps, 80 ps
of CK/CKB skew. Fix: 2 x 140 um series pfets and a stronger CK inverter (skew 42 to 65 ps).

**A held last word in every record (channel benches).** twotone at tt first read -24 dBc. Cause: the
stimuli held exactly settle + record codes, but a code reaches the cells three half-periods after two
CK rises, so the last periods of the record held the last word instead of the periodic sequence.
Fix: every stimulus runs `PIPELINE` = 3 periods past its record (pacmix/record.py); -68 dBc at tt.

**Start phases on rounding ties (record header).** The first phase search, on a
grid of pi/16, found -75.7 dBc by the code DFT, but the same bins gave -56 dBc through the ideal
hold: the chosen phases put codes exactly on .5 ties, and the stored (rounded) phases rounded the
other way. Fix: phases off the grid and rounded as stored before scoring: bins 11 and 12, -70.5 dBc.

**ngspice stalled at the stop time (powerdown, wakeup).** "Timestep too small" at exactly 300 ns, and
at the PD ramp's end at 20.05 ns. Cause: a stop time or source corner on an LO breakpoint (300 ns
is 270 LO periods; 20.05 ns is an LO ramp's end). Fix: stop 0.1 ns past the window; PD ramp 19.97
to 20.03 ns.

**Power-down VDD current below zero (powerdown, ff_hot).** VDD read -0.35 uA. Cause: with LO and CLK
running, the input stages' floating inner nodes are pumped through their junctions into VDD; the
bench's LO and CLK drivers supply +0.84 uA. Fix of the measurement: ipd_ua is the VDD current plus
the mean currents drawn from every input pin's driver (0.49 uA), printed with both parts.

**res_xhigh_po in the bias's boost timer.** The timer's 150 kohm was res_xhigh_po, which the kit's
ngspice model runs without its temperature coefficient and which can give a false operating point.
Fix: res_high_po_0p35, 165 um (910 ohm/um measured at tt).
