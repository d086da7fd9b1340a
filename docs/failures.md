# Design failures

Each failure met while designing Pacmix: what failed, why, and what fixed it. Newest last.

## Issue 2: the first cut of the channel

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
