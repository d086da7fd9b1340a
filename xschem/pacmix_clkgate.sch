v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacmix_clkgate: CKB = NOR(CLK, PD), CK = not CKB, so CK = CLK or PD in one static gate (R2).} -600 -290 0 0 0.3 0.3 {}
T {PD=1: CK parks high (latches opaque); the PD pfet sits at VDD, so no node fed from VDD follows CLK.} -600 -260 0 0 0.3 0.3 {}
T {Load: 19 latches plus about 100 fF of wire on each of CK and CKB.} -600 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.18 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP1 W=140 L=0.18 nf=28: NOR pull-up, PD pfet at the VDD side (R2): off in PD, so neither m nor CKB follows CLK from VDD; L 0.18, 5 um fingers: about 0.1 nA/um off at ff_hot} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 L=0.15 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {MP2 W=140 L=0.15 nf=28: NOR pull-up, CLK pfet at the output side; 2 x 140 um in series raise CKB (0.19 pF of latches, 0.1 pF wire, 0.18 pF CK inverter)} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=CKB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MN1 W=24 L=0.15 nf=5: NOR pull-down from CLK, 24 um: CKB fall as fast as its rise} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2 L=0.15 W=96 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=CKB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MN2 W=96 L=0.15 nf=20: NOR pull-down from PD, 4 x MN1 to beat the PD pfet still on as PD rises: CK parks high 0.21 to 0.26 ns after PD at the slow corners (D6; 2 um took 1.7 ns); PD takes 0.45 pF in all, a buf_8 (0.33 ns at ss_cold through a buf_4)} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=CK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {MP3 W=80 L=0.15 nf=16: CK inverter pull-up 80 um (on in PD, so L 0.15): CK carries 19 x 16 um of TG pfets plus 0.1 pF wire, about 0.45 pF} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=CK}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=CKB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {MN3 W=40 L=0.15 nf=8: CK inverter pull-down 40 um: CK lags CKB by 40-65 ps (one inverter)} 60 940 0 0 0.2 0.2 {}
