v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -700 -300 0 0 {name=p1 lab=OUTP}
C {devices/opin.sym} -700 -260 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=LOP}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=LON}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=DP}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=DN}
C {devices/ipin.sym} -700 -60 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -700 -20 0 0 {name=p8 lab=VBC}
C {devices/iopin.sym} -700 20 0 0 {name=p9 lab=VSS}
T {pacmix_cell: one mixing-DAC unit cell of weight k LSB (I_LSB = 46.875 uA; k=16 carries 750 uA).} -700 -440 0 0 0.3 0.3 {}
T {* default: k=16} 0 -400 0 0 0.2 0.2 {}
T {Each device one finger's W with m = N fingers (N scales with k), ad, as, pd, ps each finger's share of the N-finger totals: the kit scales a corner's Vth shift by the instance's W, so W summed with nf = N took a smaller shift than the drawn fingers (E3). One mismatch draw a device, scaled by sqrt(l w m); separate cells stay separate instances. Bodies to VSS.} -700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M5 L=0.15 W="'2*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} -420 100 0 0 {name=l52 lab=LOP}
C {devices/lab_pin.sym} -380 130 0 0 {name=l53 lab=A}
C {devices/lab_pin.sym} -380 100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=M6 L=0.15 W="'2*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 70 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} -170 100 0 0 {name=l62 lab=LON}
C {devices/lab_pin.sym} -130 130 0 0 {name=l63 lab=A}
C {devices/lab_pin.sym} -130 100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M7 L=0.15 W="'2*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 70 0 0 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 130 100 0 0 {name=l72 lab=LOP}
C {devices/lab_pin.sym} 170 130 0 0 {name=l73 lab=B}
C {devices/lab_pin.sym} 170 100 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M8 L=0.15 W="'2*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l82 lab=LON}
C {devices/lab_pin.sym} 420 130 0 0 {name=l83 lab=B}
C {devices/lab_pin.sym} 420 100 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M3 L=0.15 W="'2.5*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l31 lab=A}
C {devices/lab_pin.sym} -220 300 0 0 {name=l32 lab=DP}
C {devices/lab_pin.sym} -180 330 0 0 {name=l33 lab=C}
C {devices/lab_pin.sym} -180 300 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4 L=0.15 W="'2.5*k/max(1,int(k/4))'" nf=1 mult="'max(1,int(k/4))'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l41 lab=B}
C {devices/lab_pin.sym} 180 300 0 0 {name=l42 lab=DN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l43 lab=C}
C {devices/lab_pin.sym} 220 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M2 L=0.5 W=4 nf=1 mult="'k'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 lab=VBC}
C {devices/lab_pin.sym} 20 480 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} 20 450 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=CC W="'sqrt(k*150/16)'" L="'sqrt(k*150/16)'" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 0 {name=l91 lab=C}
C {devices/lab_pin.sym} 600 480 0 0 {name=l92 lab=VSS}
T {CC MIM 12.2 x 12.2 um at k=16 (area k x 9.4 um2), 300 fF on node C: holds C through the 50 ps of each LO crossing;
with the wider data pair +50 mV on its lowest point at ss_hot, where M1 and M2 had 0.107 V of margin between them (P1)} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.75 W=4 nf=1 mult="'k'" ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l14 lab=VSS}
T {M5-M8 quad 2k um at L=0.15 in N = max(1, k/4) fingers of 2k/N um, m=N (4 x 8/0.15 at k=16): LO load 54 fF a phase a k=16 cell (0.87 pF for 255 LSB);
Vgs 0.93 V at 750 uA (Vth 0.84 V with body at A), so A = 0.87 V with LOP high, >= 0.78 V at a 0.8 VDD crossing (tt);
Vds 0.30 V > vdsat 0.15 V at OUT = 1.0 V (ss_hot, loads with their heads): stays saturated} -700 160 0 0 0.2 0.2 {}
T {M3/M4 data pair 2.5k um at L=0.15 in N = max(1, k/4) fingers, m=N (4 x 10/0.15 at k=16): 65 fF on DP/DN a full swing;
triode when on, 0.05 V drop A to C (1.5k: 0.08 V): with CC, the 45 mV that lets M1 and M2 both keep 50 mV at ss_hot and ff_hot} -700 360 0 0 0.2 0.2 {}
T {M2 cascode W=4 L=0.5 m=k (64 um at k=16): vdsat 0.2 V at 750 uA, ss_hot (0.34 V at 2k);
node C must clear vdsat1 + vdsat2 + 0.1 V at the LO crossing (P1); VBC from the bias replica shares the rest} 60 460 0 0 0.2 0.2 {}
T {M1 source W=4 L=0.75 m=k (64 um at k=16): 4 um unit fingers, one an LSB, the bias replica's finger,
so every k is an exact multiple (8 um fingers ran 6% high against the 4.27 um replica);
750 uA at Vov 0.26 V, vdsat 0.22 V; 48 um2, sigma(I)/I ~0.4% from A_VT 3.36 mV um} 60 610 0 0 0.2 0.2 {}
