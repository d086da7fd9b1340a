* pacmix_balun: the bench-side network from the IP's OUTP/OUTN to the 100 ohm load, one for every deck.
* Per side a 0.5 pF pad and a 1 nH bond wire (Q 30 at 900 MHz), a 100 pF AC coupling, then an LC
* lattice balun centred on 900 MHz: sqrt(L/C) = 100 ohm = sqrt(100 ohm differential x 100 ohm load),
* 1/(2 pi sqrt(LC)) = 899.7 MHz. Inductors Q 30 (series R = wL/Q), capacitors Q 100 (series R = 1/(wCQ)).
* LOAD is the single-ended output across the 100 ohm load; power is V(LOAD)^2 / (2 x 100 ohm).
.subckt pacmix_balun OUTP OUTN LOAD VSS
Cpadp OUTP VSS 0.5p
Cpadn OUTN VSS 0.5p
Lbwp OUTP bwp 1n
Rbwp bwp pinp 0.19
Lbwn OUTN bwn 1n
Rbwn bwn pinn 0.19
Cacp pinp bp 100p
Cacn pinn bn 100p
* Lattice: L from bp to LOAD, C from bn to LOAD; C from bp to ground, L from bn to ground.
L1 bp l1 17.7n
R1 l1 LOAD 3.34
C1 bn c1 1.77p
R2 c1 LOAD 1.0
C2 bp c2 1.77p
R3 c2 VSS 1.0
L2 bn l2 17.7n
R4 l2 VSS 3.34
Rload LOAD VSS 100
.ends pacmix_balun
