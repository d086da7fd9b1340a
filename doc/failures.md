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

## Real margins at every corner

**Replica-set VBC did not fit (pacmix_bias).** A replica of the top of the stack (quad gate high, drain
at a copy of the lowest output, VBC level-shifted from its node C) moved VBC one for one with node C,
about 0.25 V across the corners, where the two margins need S to track only half of that, and it
landed 0.1 to 0.3 V high (1.35 to 1.72 V where ss_hot needs 1.21 to 1.25 V). Fix: VBC = VBN + 200 uA
x RC, with RC an n+ diffusion resistor, whose value falls 14% from ss_hot to ff_hot against 24% for
high_po poly.

**M1 margin 0.044 V at ff_hot with a poly RC (pacmix_bias).** Cause: high_po falls 24% from ss_hot to
ff_hot, so one offset could not serve both corners. Fix: the n+ diffusion RC, a 300 fF MIM on each
cell's node C and the data pair at 2.5k; the least M1 margin is now at ff_hot (celledge).

**Node C had no room for both margins at ss_hot (pacmix_cell).** With the right cell current, the
wider M2 (4k) alone left M1 and M2 about 0.107 V between them. Fix: the node-C capacitor, which holds
C through the 50 ps of each LO crossing, and the wider data pair (smaller drop from A to C).

**The first bias copies ran 6 to 14% short (pacmix_bias).** An 8 um pfet mirror with its gates at
0.32 V left the copy pfet in triode at ss_hot: 644 uA a cell, node C 20 mV high. Fix: 32 um pfets at
4 um fingers, the reference diode and mirror at 16/2.

**Wake-up took 310 ns with the first pfet-fed boost (pacmix_bias).** The 4/2 transmission gates
dropped 0.3 V, the 40 um PD switch sagged 0.2 V and the boost copy fell into triode. Fix: larger gates
and drivers, a 400 um switch and a mirror of its own for the boost.

**VBC dipped 36 mV at hand-over (pacmix_bias).** The boost current was cut as the gates opened. Fix:
the boost switch runs on BOOST delayed by about 6 ns, with a weak pull-up. A 5% dip of the cell
current about 15 ns after hand-over remains, unexplained; wake-up stays at 70 to 94 ns (wakeup bench,
schematic, the cell branch's runs).

**CK parked 1.7 ns after PD rose at ss_hot (pacmix_clkgate).** The 2 um PD pull-down fought the gate's
PD pfet, still on while PD rises. Fix: 96 um; PD then loads its pin with about 0.45 pF, so the bench
drives it with a buf_8 (a buf_4 gave 0.33 ns at ss_cold).

**Shortening the loads for their contact heads cost 0.45 dB at fs_cold (pacmix_load).** Fix: the
body keeps its length and the heads (the kit's licon and mcon models) add 0.8 to 3.5 ohm a side.

**LO edges too sharp, CLK edges too slow (bench drivers).** clkinv_8 gave 32/25 ps on LO_P/LO_N into
about 30 fF; one clkinv_16 gave 127/100 ps on CLK, whose clock-gate input is about 0.3 pF, not 110 fF.
Fix: clkinv_4 on the LO (49/39 ps), two clkinv_16 on CLK (67/54 ps).

**Data edges 264 ps from the LO edges with the old CLK phase (bench drivers).** The drivers' delays
and the loaded CK moved them. Fix: the phase is computed from three delays measured in the sideband
run (`python3 -m pacmix.record placement RAW VDD`).

**Wake-up aborted with a time step too small at 20.05 ns.** The 100 ps PD ramp's corner fell on an LO
source corner. Fix: a 60 ps ramp, with corners at 19.97 and 20.03 ns.

**Power-down means wrong by up to 0.4 uA, and the negative VDD current (powerdown).** ngspice restarts
its integration with backward Euler at every source corner, so a trapezoid of the saved currents
misreads each edge's charge: at ff_hot VDD 0.35 uA and the pins -0.40 uA where charge integrators
inside ngspice give 0.13 and 0.00 uA, and a run with LO and CLK stopped gives 0.131 uA. The first
cut's -0.345 uA on VDD was the same error. Fix: 1 pF integrators in the deck; whole CLK periods only
(other windows swung the mean by 10 uA).

**Power-down current still settling after an active lead-in (powerdown).** VDD fell from 0.95 to
0.59 uA over the last 180 ns at ff_hot as floating nodes settled. Fix: PD high from t = 0 for
ipd_ua; CK's parking is measured in a short second run.

**Metal1 spacing errors in the short-gate devices (array layout).** The script assumed a finger pitch
of L + 0.29 um, but the kit's generator draws 0.15 um fingers at 0.48 um. Fix: pitch max(L + 0.29, 0.48).

**Latch-up rule LU.2 (array layout).** n-diffusion more than 15 um from a p-tap, with the only tap
at the bottom of the VSS return. Fix: tap strips under the source row, under the cascodes and over
the quads, tied to VSS at both ends.

**Wrong-signed INL (array measurement code).** The LSB came from a signed span, so falling levels
gave a negative INL. The known-answer test caught it. Fix: the span's magnitude.

**MIM keep-out at the node C contact (array layout).** The via stack that lifts node C to its
capacitor's top plate sat 0.35 um above the bottom plate: KLayout capm.2b_a, Magic capm.11 and
met3.3d. The kit's MIM keeps other met3 further away than the plain spacing rules. Fix: the stack
1.75 um above the capacitor's edge.

**array_inl missed with inv_1 data drivers (array bench).** On the extraction with the settled cell it
read 0.48, 1.54, 1.19, 0.16 and 0.34 LSB at tt, ss_cold, ss_hot, ff_hot and fs_cold. inv_1 is too weak
for the 65 fF gates of the wider data pair, so each level's data edge ran into its measuring window;
level 0, the only one without such an edge, made the first step long. Fix: inv_8 data drivers (the
latch that drives these gates in the channel is stronger still): 0.06 to 0.19 LSB.

**The array bench took 11.5 minutes a corner (array bench).** A 5 ps largest step. Fix: 25 ps, which
moved INL at tt from 0.4802 to 0.4808 LSB against a 5 ps rerun.

**The channel's decks several times slower on the extracted array (channel benches).** Magic extracts
every finger as a transistor of its own: 875 in the array then (856 now) against 135 devices in its schematic, so
celledge at tt went from under 3 minutes to well over 8 before it was stopped. Fix: the channel
simulates signoff's own extraction with each device's fingers merged back into one instance (every
capacitor kept; layout/merge_fingers.py, 140 instances; its form is in the merged-netlist note below).

**The static bench's sweep needs gmin stepping (static).** On the extracted array ngspice fell
back to dynamic gmin stepping at 181 of the 256 codes (155 with the array's schematic), so one sample takes about 6 minutes at tt and
the 30-sample rows dominate CI's core time. Raising the DC iteration limit (itl2 400) did not avoid
it. Cause: in signoff's HSPICE-compatible mode every .dc point starts from a cold operating point.
Fix: the deck is a transient staircase, codes 0 to 255 each held 16 ns with D through inv_1: 145 s
at tt against the sweep's 287 s, INL 0.1049 and DNL 0.1100 LSB against the sweep's 0.1034 and 0.1098.

**A 2 ns hold left the static staircase unsettled (static).** INL came out 0.124 LSB against the .dc
sweep's 0.103. When a cell switches, the source node of its quad pair on the side it leaves charges
from the output through the quad device whose gate is high, in subthreshold: some 20 uV at the
output 2 ns after a binary LSB step, still 9 uV at 16 ns, and the tails of successive codes add up
(up to 215 uV behind the sweep's levels). Fix: 16 ns holds, at most 28 uV from the sweep's levels.

**The LO driver's skew is not where the plan put it (planted fault lodrv_unskewed).** An output stage
at equal p and n widths moved the LOP/LON crossing only from about 1.5 V to 1.3 V at tt, and the cells
did not notice. The crossing is set by the first stage (a NOR whose two series pfets rise slowly):
sizing that stage as a balanced gate brings it to 0.83 V in a block deck into 1 pF. The fault was
written that way.

**M1 margin 0.036 V at a crossed corner, ss, 1.71 V, 85 C with res and cap low (pacmix_bias).**
celledge at x_ss_hot_rlow (signoff/crossed.toml, run by hand) missed cell_source_margin. Cause: VBC is
VBN plus 200 uA through the n+ diffusion RC, chosen for the least spread between ss_hot and ff_hot;
with res low the offset is 71 mV smaller than at ss_hot and node S 54 mV lower, while the slow, hot
M1 keeps its 0.267 V vdsat. The locked corners never pair slow, hot nfets with low resistors.
Fixed later by an offset from devices (the bias entry under the repairs below).

**ngspice refuses .noise under the KLU solver (noise).** With KLU set for every simulation of the
configuration (`[spice] options`), the noise deck's four .noise analyses stopped with "Noise simulation
is not (yet) supported with 'option KLU'" and the row had no value. Fix: each transient deck sets
`.options klu` itself; noise keeps ngspice's default solver.

**wakeup stopped at a breakpoint under KLU (wakeup, ss_hot).** In the local CI run of a5662c4 the ss_hot
run ended "timestep too small" at 20.03 ns, at the bias's boost source node SB. It was first read as
PD's fall; a run of 6f121f4's deck under KLU showed the main run complete and the second analysis, the
reference with PD low throughout, stop there: at the breakpoints of PD's fall, which in the reference
moves nothing. Fix at first: wakeup kept ngspice's default solver. Fix: in the reference PD's
(empty) fall is moved past the end of the run, and the deck runs under KLU; wake_ns then equals the
default solver's at all five corners (87.5297, 95.26, 104.121, 84.2211, 71.9632 ns) in 0.75 of the
time (single runs by hand of the deck as committed after 6f121f4, five at once).

**pd_current depends on the solver at the 1 uA level (powerdown).** At ff_hot the same deck read
0.191 uA with ngspice's default solver and 1.129 uA with KLU (single runs of 8aa5208 and the CI run of
a5662c4), and 1.85 uA with the run cut from 300 to 200 ns. The figure is the mean of VDD's current
over 20 CLK periods while LO and CLK run: a small remainder of much larger edge currents, still
falling at the end of the run, so it sits near ngspice's tolerance. Both solvers leave it well under
5 uA; the deck keeps KLU and its 300 ns, and the README quotes the higher reading. Fix: the
figure is now the last of two successive 20-period windows, and the post refuses the record unless
they agree within 10% or 0.1 uA. With the present clock path the windows read 0.18608 and 0.18538 uA
at ff_hot under KLU in the 300 ns run, which was not lengthened, and 0.18535 uA with LO and CLK
stopped; ngspice's default solver read the same three figures to five digits (single runs by hand
of the deck as committed, signoff sim at ff_hot). With the patch pd_gate_tied_low the windows read
416.92 and 416.91 uA, so the fault is still caught and not refused.

**The merged array netlist read the array unlike its fingers (array bench).** Merged into one
instance of W summed and nf=N a device, the extraction read array_inl 0.153 LSB and a 1173.1 mV span
at ss_hot against the finger-level 0.307 LSB and 1164.8 mV, and 0.155 against 0.066 LSB at tt with
the span equal. Found on one cell's devices alone, fingers against merged, in a DC deck and a 900 MHz
transient deck. Two causes:
- The kit's fet wrapper scales the corner's Vth shift by narrow-width and area factors of the
  instance's w, (0.245/w + 0.965)(0.056/(w l) + 0.999): a finger's 4 um, or the summed 64 um. At
  ss (15 mV) a 4 um finger of M1 shifts 16.88 mV and the w=64 instance 15.66; M2 17.71 against
  16.29, the quad and data pair about 1.1 mV less too. The merged cell drew 742.9 uA at ss_hot against 737.4 (+0.74%, the span's +0.71%);
  at tt, with no shift, the two agreed to 1e-7. Binning (W/nf under hsa), junction and overlap
  capacitances agreed.
- ngspice's step control saw one charge where the fingers have N: under the deck's tolerances a
  cell's demodulated output at tt read 37610.0 uV against the fingers' 37585.1, and both 37618.2 at
  reltol 1e-5. In the array that alone moved INL by 0.09 LSB at tt.
At reltol 1e-5 the array read 0.061 LSB and 1030.1 mV at tt on either netlist, and at ss_hot 0.273
LSB and 1166.8 mV with the fingers' Vth shift against 0.174 and 1174.9 with the summed width's: the
fingers are right, each a narrow channel of its own. Fix: layout/merge_fingers.py writes each
device as one finger's width with m=mult=N and the fingers' mean junction areas. On it the array's
row reads the finger-level figures at all five corners, inl_lsb to 1e-4 LSB and the span to 0.01 mV,
in 0.56 of the time.

**A latch written through pfets crossed low (pacmix_latch, fewer devices).** A first 16-device cut
wrote X and XB through pfets on CK, with weak cross-coupled inverters holding them: the side that
falls stopped near |Vtp|, the output it drives rose late, and Q/QB crossed at 0.03 VDD; node C fell
to 0.38 V (block deck, tt, LO static, not committed). Cause: a pfet passes a high level, not a low
one, so the falling output led. Fix: write through nfets on CKB. The side that rises then stops at
VDD - Vth, the output it drives falls late, and the pair crosses high; the keeper's pfet completes the
rise. CK carries no latch gate at all.

**Q/QB crossing lower at ff_hot (pacmix_latch, nfet write).** With the old 10 um output pull-downs and
2.5 um keeper pfets the crossing fell to 0.77 VDD at ff_hot (0.82 with the old latch), where the
write nfet lifts X nearest VDD, and node C sat 19 mV lower at the data edges (block deck), where
M1's margin had 9 mV to spare. Fix: 7 um pull-downs and 2 um keepers: 0.84 VDD at ff_hot and 0.91
to 0.97 at the other corners, node C and M1's margin as before at every corner (celledge).

**The schematics' multi-finger devices take the corner shift of their summed width.** Found
with the merged-netlist cause above: the kit's fet wrapper scales each corner's threshold shift by
(0.245/w + 0.965)(0.056/(w l) + 0.999) of the instance's w, and the xschem schematics write a device
as W summed with nf fingers (the bias's replica XM1R and XM2R at 17.07 um in 4 fingers, every device
of pacmix_cell). At ss, ff and fs the replica and the four binary cells therefore take a smaller
shift than one finger would, while the extracted array now takes its fingers'. At tt, where the
mismatch rows are judged, there is no shift. How far it moves the corner rows is not measured. Mend
(not made): each multi-finger device as one finger's width with m = N, then every corner again;
listed on signoff/pending (schematic_finger_width). Fixed later (the finger entry under the repairs below).

## The real-number model

**The model's sideband 0.65 dB under the transistors' (model bench, tt).** With each quad steering its
cell's current by a ramp on LOP - LON, the model read -7.75 and -8.07 dBm against the transistors'
-7.11 and -7.38 (0.69 dB, the row allows 0.5). Cause: at each LO crossing the quad nearly starves (a
k=16 cell's current falls to about 0.15 mA of its 750 uA in a block run on the driver's own LOP and
LON, outputs held), and node C's capacitor and the quad's source nodes give the charge back after the
crossing, about 200 ps of overshoot into the newly chosen output. That puts 0.46 dB more into the LO
fundamental than a clean square of the same mean. Fix: the model's commutation is the cell's own
current into OUTP and OUTN over one LO period, from that block run at the corner (128 points); with
it the model reads -7.16 and -7.49 dBm, 0.11 dB from the transistors.

**A fixed-point solve of the output levels (model).** Three passes of i = I + g (v - v_ref), v = VDD -
R i were exact for the cells' 0.2 uS, but a known-answer test with 1 mS a unary cell (R G = 0.6)
read 12.7 mA against 10.5 mA. Fix: the two load equations solved in closed form.

## Core time

**The 16 ns static staircase rang where five cells switch (static).** Against the settled levels of
the pseudo-transient below, the staircase read codes 16 and 32 86 and 84 uV off at tt with no
mismatch (0.017 LSB), every other code within 31 uV. In those holds its last time points alternate by
up to 145 uV from one to the next (568.827, 568.946, 568.800, 568.921 mV at code 16): trapezoidal
integration ringing on 4 ns steps, sampled at the hold's end. It read INL 0.1054 and DNL 0.1192 LSB
against the settled 0.1034 and 0.1098, and the unary steps' spread 0.049% against 0.0013%. Fix: the
static bench settles each code by backward Euler with the truncation-error control off.

**Cheaper static levels that did not serve (static).** Each a single run by hand at tt with no
mismatch, ngspice alone on one core of the shared machine, against the staircase's 7942 time points,
32129 iterations and 117 s:
- The truncation-error control off (trtol 1e6) on the 16 ns staircase with trapezoidal integration:
  3080 points, 16855 iterations, 62 s, but levels up to 5.6 mV off (INL 1.10 LSB), since steps of a
  whole hold ring.
- Backward Euler with the control off and 1 ms holds (0.5 ms ramps): settled (INL 0.10335, DNL
  0.10978 LSB) but 21112 iterations in 2377 points, 81 s. With steps of hundreds of us the capacitors
  no longer damp Newton's steps, and each point takes about 9 iterations.
- The same in an order with one D bit switching a code (a Gray order of the low nibble, reversed at
  each step of the high one): the same levels, so the order no longer matters, and 19412 iterations.
- 1 us holds with 0.5 us ramps: 13935 iterations, 50 s, within 0.8 uV of the 1 ms holds. 100 ns
  holds took 13408 iterations with the levels up to 13 uV behind, and 30 ns holds 13546 with them up to
  108 uV behind.
- Ramps as long as the holds, so one breakpoint a code: 1164 points but 11189 iterations, and the
  levels up to 33 uV behind.
- abstol 1e-10 A: 13883 iterations, no fewer.

**Device bypass in powerdown (powerdown, dropped).** The option that halves static's time saved
little here (5.0 against 5.5 minutes at ff_hot), and the power-down current's two windows read 0.405
and then 0.045 uA, which the post refused: skipping devices whose terminals barely moved misplaces
the small remainder of the edge currents. powerdown keeps full evaluation.

## The load, bias and finger repairs

**Loads 54.4 ohm at tt, not 50 (pacmix_load).** The bodies were 50.0 ohm and the contact heads added
2.2 ohm an end, so the back-termination was 108.8 ohm differential against the 100 ohm that the
balun is designed for, and the sideband read about 0.3 dB high. Cause: the heads were added to a body
that kept its length, because shortening it had cost 0.45 dB at fs_cold; that loss was the true
figure. Fix: the body at 24/22.64, 50.0 ohm terminal to terminal at tt with its heads (62.4 at
ss_hot, 43.9 at ff_hot, 39.2 at fs_cold; an operating point of the load alone), at the same 24 um
for 12 mA. The sideband then read -9.006 dBm at fs_cold against -8.704 with the long body (a single
run of 34816ec against the README's CI run), and with the new bias below -7.549 dBm at tt and
-8.967 dBm at fs_cold (single runs of 726bf58).

**M1's margin followed the resistor corner (pacmix_bias).** VBC sat 200 uA through RC, an n+
diffusion resistor, above VBN, so node S followed the resistor's corner while M1's vdsat followed the
nfet's: 0.036 V at x_ss_hot_rlow, and 0.057 V at ff_hot among the locked corners. Fix: VBC from a
branch of its own. MPCC's 200 uA flows into MBC, one finger of the cascode replica at four times its
current density, sitting on MBT, six fingers of M1's replica on VBN, which at 1.5 times M1R's width
for the same current runs in triode. Node S, a cascode's vgs below VBC, then sits at MBT's drop plus
MBC's extra overdrive, both nfet overdrives on VBN, so it follows M1's vdsat over process, supply and
temperature: S - vdsat1 is 0.073 to 0.088 V at the twelve corners at the operating point, against
0.040 to 0.128 V with RC (a scratch deck of the bias and one k=16 cell at DC). MBT's finger count sets
that level steeply: 8 fingers gave 40 mV less, 4 fingers 0.12 to 0.24 V more. The boost's RB2 went
the same way (MPBC, MBCB and MBTB, each four times), and MPC, whose drain now sits at VBN, not VBC,
went from 133.2 to 132.5 um for 751 uA a unary cell at tt. On 726bf58 celledge read M1's margin
0.068 to 0.082 V and M2's at least 0.073 V at the five locked and seven crossed corners, wake-up 56
to 84 ns at seven corners and pd_current 0.190 uA at ff_hot (single runs by hand).

**Multi-finger schematic devices (every leaf but the load).** Fix of the open entry above: each
device is one finger's width with m = mult = N. The kit's xschem symbol writes its mult into both the
netlist's mult (the mismatch term's sqrt(l w mult)) and m (the multiplier), and every device's ad,
as, pd and ps are written once, as each finger's share of the N-finger totals in terms of W and mult,
since one finger with m = N and the symbol's own areas carries a whole drain a finger. pacmix_cell
keeps its k: N = k for M1 and M2, max(1, k/4) for the data pair and the quad. At tt a cell of each
k from 1 to 16 draws the same current in either form; at ss and 85 C, with VBN and VBC held at 0.85
and 1.25 V, a k=16 cell drew 601.3 uA as W summed and 596.4 uA as fingers, 16 times the k=1 cell's
37.27 uA (operating points of the cell alone). The drawn array's LVS still matches the cell.
One LO driver phase into 1 pF at tt, driven by clkinv_4, rose and fell in 64.3 and 55.9 ps as
fingers against 64.8 and 56.3 ps as W summed, its mid-rail crossings within 0.4 ps and the LOP/LON
crossing at 1.470 V against 1.469 V; with the symbol's whole-drain areas a finger it rose in 67.4 ps
and crossed mid-rail 8 ps late (a scratch deck with both netlists side by side, one run each).

**Output noise 1.4 dB worse once VBN was fed straight from MPC (pacmix_bias).** On 726bf58 the noise
estimate read -159.96 dBm/Hz at tt against -161.38 before, its translated baseband part -161.06
against -163.78, just past the stretch row's -160 dBm/Hz. Cause: with RC gone MPC's 200 uA went
straight into VBN, which moves every cell at once, where before it had passed the VBC capacitor and
RC, a low-pass filter on its current noise. Found with 1 nF added on VBN in a scratch copy
(translated part -167.5 dBm/Hz) against 1 nF on VBC (-161.4). Fix: RF, 2 k of n+ diffusion, between
MPC's drain and VBN, with CF, a 5 pF MIM, at the drain: -162.07 dBm/Hz at tt (noise, a single run
of cdb0c08; 9.8 pF gave -163.0). RF carries no bias role, since MPC is a current source, but lifts
its drain 0.4 V, so MPC went back to 134.1 um (4.19 x 32) for 748 uA a unary cell at tt. The price
is wake-up: CF starts empty after power-down and takes MPC's current for its first tens of
nanoseconds, so wakeup read 122.0 ns at ss_hot against 78.7 ns without it, and 117.6 against 84.3 at
x_sf_hot (single runs of cdb0c08 and 726bf58), inside the 200 ns budget.

## The decoder in the decks

**A wake-up reference that was not settled (wakeup, tt).** Once PD cleared both of the decoder's
registers, the reference's precomputed D held the cleared word for its first 20 ns (the RTL's run
had PD high until then), and the post refused it: "the reference moves by 29.82% of its level" at tt
on 9b404ec. Fix: the reference is a deck of its own (benches/wakeup_reference.sp) that holds D at
code 255's word from the start, and the post refuses a reference whose D carries any other code.

**A conditional netlist that broke the kit's resistor models (celledge, tt).** The first way to
leave the d_cosim instance out of wakeup's reference was `.if (decoder_held == 0)` around it, with
`alterparam` and `reset`. Any `.if` in the deck makes ngspice evaluate every `.model` line at
parse time, and the kit's resistor models name parameters (rrdl, cp1f and others) that the typical
rescap file does not define: "Undefined parameter [rrdl]" and a fatal error. Fix: no `.if`. The
reference runs in an ngspice process of its own, through the wakeup command bench.

**D edges with no ramp (d_cosim bench).** A dac_bridge with its levels reversed (out_low = VDD,
out_high = 0), to undo the inv_1 drivers' inversion, stepped its output within one time point: its
slope is computed from out_high - out_low, and a negative one fails its "still rising" test at once.
Fix: the decoder's bench wrapper inverts the outputs, and the bridges keep 0 to VDD with 60 ps ramps.

**Steps five times shorter with the decoder in (celledge, tt).** With any XSPICE A device in the
circuit, ngspice lowers trtol from 7 to 1, and celledge took 126 s instead of 75 s. Fix: `set
xtrtol=7` in each deck with the decoder, the tolerance the decks were settled with. Run time back to
77 s; against the run at trtol 1, va_min moved 0.14 mV, edge_gap 0.8 ps and the VBC ripple 5.34 to
5.18 mV.

**Channel decks stalled under CI's parallel runs with the decoder in (CI of 166de34, stopped).**
Sideband at ss_cold and fs_cold and twotone at ss_cold had each run over 30 minutes, against about 5
and 9 before the decoder, and one feedthrough sample over 18 minutes against about 1, when the run was
stopped at 38 minutes. Two things were seen, and the cause is not fully isolated. (1) ngspice's Icarus
shim runs vvp in a thread of its own, so each such deck holds a second thread beside ngspice's. (2)
With the decoder in, the cold corners converge slowly: a celledge deck at fs_cold, cut to its first
15 ns and run alone, took 2412 time points and 92,786 iterations (38 a point), and its first 5 ns took
31,978 iterations against 9,654 with the d_cosim instance taken out (single runs by hand of the
decks of 1a6f34f); a larger CK bridge delay or hysteresis on the bridge changed nothing. Taken: the
d_cosim instance is the same gate netlist on the kit's functional models built by Verilator through
ngspice's vlnggen, whose shim runs in ngspice's own thread (one thread a run under signoff, checked on
the runs of the fix); the wrapper no longer relies on X, which a two-state simulator does not have, to
tell an unfilled register. On the kit's own flop model the first Verilator deck failed its code check
("D carries code 143 at CK fall 3, where the decoder RTL gives 128", feedthrough at tt): the kit's
dfrtp_1 is a sequential UDP, which Verilator evaluates without non-blocking semantics, so B, a flop fed
by a flop, took CODE a period early. The d_cosim build takes the flop as its behaviour
(tb/pacmix_cosim_dfrtp.v, the kit's own model left out by its include guard); every other cell is the
kit's. The cold corners' slow convergence (2) is not fixed: celledge at fs_cold took 13 minutes on
the fix, run by hand (about 1.3 before the decoder). In the CI run of dae8b68, with Verilator,
sideband and twotone at ss_cold and fs_cold ran past signoff's 30-minute limit and gave no value, and
at ff_hot the d_cosim outputs never left the start word (sideband and twotone refused: "D carries code
128 at CK fall 2, where the decoder RTL gives 198"; not traced). The channel decks take D from the
decoder RTL's run again, as before the decoder was built into them; the d_cosim build stays, and its
place in the decks is open (signoff/pending, decoder_in_decks).

**The cold corners' slow convergence, found (celledge, fs_cold).** Cut to its first 5 ns and run by hand
with `rusage` (decks of dae8b68), the d_cosim deck took 34,262 iterations and 870 time points against 3,674
and 387 for the deck with D from the RTL's run. Taking parts out one at a time: the CK bridge alone, the
CODE source alone, or the dac bridges into resistors changed nothing; the d_cosim instance replaced by a
d_source giving the same start word changed nothing either (34,262 again); the start sources (VSTART) held
at 0 V, or a 10 ohm resistor between each dac bridge and its start source, gave the PWL deck's counts
(3,696 and 393 with the resistor). After the start handoff the time steps grew 2x, 4x and were cut back by
8 every few points: Newton failing, with the bridge's ideal output in series with VSTART straight into
inv_1's gate. Fix: 10 ohm from each bridge output (benches/decoder.sp); with inv_1's input of a few fF
it adds well under 1 ps. The whole celledge deck at fs_cold then ran in 36 s by hand (13 minutes before),
and the decks run the decoder again (PWL_BENCHES is powerdown alone). With the fix, sideband at ff_hot
read -7.897/-7.686 dBm (as with D from the RTL's run) and its outputs followed the codes, so the stuck
outputs of dae8b68's CI run at ff_hot did not come back; sideband at ss_cold ran in 2.5 minutes (single
runs by hand).

**Two D sources on one node once the decks took D from the RTL again (feedthrough and wakeup, tt).**
network_ac.sp and wakeup_reference.sp included the deck's stimulus for its timing and held D with
sources of their own, which the stimulus now also drove: "Transient op failed, timestep too small" and
no value (single runs of 29a2468). Fix: network_ac takes D at the stimulus's t = 0 word (code 128,
feedthrough's first), and wakeup's reference includes the timing alone (build/stimuli/wakeup_params.sp);
feedthrough then read -39.41 dBc and wakeup 100.94 ns at tt, 122 ns at ss_hot (single runs).

## The decoder's flow

**Final timing at a 50% duty (ORFS global route).** The final report timed T and B against CK fall
at 2.222 ns, not at 2.133 ns, CLK's least high time. Cause: the stock global route writes a
reference SDC and redefines the clock from its period alone, so every later stage ran with the
default waveform. Fix: the SDC is read again after global route (POST_GLOBAL_ROUTE_TCL), and the
final SDC carries the 2.133 ns high time.

## The decoder as transistors

**The decoder drew 1.5 uA, then 13.7 uA, in power-down with CODE changing (powerdown, ff_hot).**
On the stand-in Yosys netlist its own analysis read 1.494 uA (single run of 2689a01): each CODE bit was
gated by a nor2b_1 whose inverted input B_N took CODE, so the cell's own inverter switched at CODE's
rate while PD held the output low. On the flow's netlist it read 13.675 uA, and pd_current missed its
5 uA (13.86 uA in all; single run of 7d6832f): the flow had buffered every CODE port and its hold
repair had turned those buffers into clkdlybuf4s15_1 delay cells, all ahead of the PD gate, so eight
delay cells and the gates' inverters switched in power-down. Fix: the RTL places the gates by hand,
an and2b_1 a bit with CODE on B (one gate of its NAND stack) and PD on A_N; the flow buffers outputs
only (BUFFER_PORTS_ARGS = -outputs) and keeps the gates and the CODE nets as drawn (flow/dont_touch.tcl).
Hold repair then had nowhere to delay CODE, and the slow corner missed the 0.4 ns pin hold by 1 ps, so
the stated hold is 0.5 ns. The decoder's part is now 0.021 uA at ff_hot (0.058 uA in the window
before), 0.210 uA in all (single run of the fix).

**Two runs in one ngspice process parse the decoder twice (codelimits, powerdown).** The kit's fet
models are subcircuits holding their binned model cards, so each of the decoder's transistors takes
about 50 ms to parse: a deck with the decoder spends about 50 s before its first time point, and a
`reset` after `alterparam` parses it again. An `.if` on a parameter, to leave the decoder out of some
analyses, broke the kit's corner parameters (Undefined parameter, then a fatal error). Fix:
codelimits moves its CODE sources for the hold run with `alter @vcN[pwl]`, which needs no reset, and
powerdown runs the decoder in a second ngspice process (a command bench).

**codelimits over its CPU line (codelimits, not fixed).** 7.4 minutes at ss_hot and 6.9 at ff_hot
(single runs of 2689a01 with the stand-in limits of 0.4 and 0.6 ns), against 2 for both. Each run steps
47 samples, since the search runs from 50 ps inside one limit to 50 ps past the other; each sample
takes about 90 time points at about 30 ms an iteration on the decoder's and core's transistors.
Device bypass saved 15% on a 45 ns piece and was not taken. The flow's own limits will set the span.

## Power-down and the reference

**Power-down left the reference running (pacmix_bias, powerdown).** With PD high IREF still sank
49.963 uA at ff_hot, the whole reference (signoff sim of powerdown at ff_hot on 2d417ab, the new row
pd_iref, schematics with the array extracted). The specification's build order (item 4) has power-down gate the reference, but the bias
turned IREF round in MR, a diode to VSS that PD never touched, so that the copies would conduct at
once on release; PD cut only the pfet copies from VDD and grounded VBN and VBC. No bench read IREF
with PD high, since pd_current leaves the reference out. First attempt: an nfet switch between the
IREF pin and MR's drain and gate, on PDB, with MR's gate grounded in PD. Its source sat a diode's vgs
up, so at ss_cold its gate drive was about 0.1 V over a body-raised threshold: the pin rose to 1.525 V
and the user's mirror fell out of saturation at 45.5 uA (operating point of the bias's schematic alone with the
bench's reference mirror). Fix: a switch in the source of MR (MSR, 8/0.15 on PDN, at VSS with all of
VDD on its gate, 5 to 7 mV at 50 uA at the five corners), and the same switch in the sources of MM
and, four times over, MMB, so the copies keep their ratio. In power-down the pin rises to the user's
rail and IREF draws leakage alone: pd_iref 0.00048 uA at ff_hot, pd_current 0.2102 uA (signoff sim
of powerdown at ff_hot on the fix, schematics with the array extracted). MR pulls IREF back down in about 8 ns on release (the bias's
schematic alone at ss_hot), and wake-up became faster, 78.7 to 110.9 ns against 88.7 to 122 ns (signoff sim of wakeup
at the five corners on the fix), since MR's and the copies' gates start from the rail and the first
nanoseconds of the copies run high.

**What the fix moved, in the CI run of c431a3a against that of 086a562.** Wake-up's worst fell from
122 to 110.9 ns (ss_hot), since the reference diode and its copies now start from the pin's rail; the
sideband, node, margin, ripple and edge-gap rows moved by at most 0.01 in their units. The mismatch
rows moved more, because ngspice draws each device's mismatch in instance order and the bias's three
new switches come before the cells, so every sample of the same seed now draws other cells: sample
14's INL at tt reads 0.3656 LSB with the earlier bias and 0.1386 LSB with this one, the deck
otherwise the same (the CI run's sample 14 deck, run by hand with each bias). INL's worst went from
0.366 to 0.406 LSB, DNL's from 0.342 to 0.280 LSB, LO feedthrough's from -37.09 to -36.36 dBc, and
the model's unit sigma, drawn the same way, from 0.295% to 0.378% (0.2954% with the earlier bias in
this run's mismatch deck), which took its long IMD3 from -62.6 to -60.6 dBc. IMD3 at tt, which has no
mismatch, went from -63.77 to -63.92 dBc and its worst from -61.89 to -62.20 dBc (ss_hot);
codelimits' setup margin at ff_hot fell one 25 ps step, from 768.7 to 743.5 ps.
