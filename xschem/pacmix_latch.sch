v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacmix_latch: static differential latch, transparent while CK is low (CKB high), opaque while CK is high (R6).} -600 -290 0 0 0.3 0.3 {}
T {DB and DT settle while CKB is low; at CKB rise two nfets write XB and X together, the weak cross-coupled pair restores} -600 -260 0 0 0.3 0.3 {}
T {the high side and holds (fully static, CK parked high in PD); Q/QB cross high for the data pair (R1). CK is not an input: the write nfets take CKB alone.} -600 -230 0 0 0.3 0.3 {}
T {One finger's W with m = N fingers a device, ad, as, pd, ps each finger's share of the N-finger totals: the kit scales a corner's Vth shift by the instance's W.} -600 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.2 W=10 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPI1 W=10 L=0.2: input inverter D->DB, settles while CKB is low (opaque), so it adds no skew; 10 um lifts XB to VDD - Vth through MNW1; L 0.2: off with the supply across in PD} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI1 L=0.15 W=5 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=DB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {MNI1 W=5 L=0.15: input inverter pull-down, 5 um: with MNW1 pulls XB down against MPK2} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPI2 L=0.2 W=10 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=DT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {MPI2 W=10 L=0.2: second input inverter DB->DT (true data), as MPI1: X and XB driven alike} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI2 L=0.15 W=5 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=DT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MNI2 W=5 L=0.15: second input inverter pull-down, as MNI1} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNW1 L=0.15 W=4 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=DB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=XB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {MNW1 W=4 L=0.15: write nfet DB->XB, on while CKB is high; 4 um: 2 x 4 um of gate on CKB a latch and none on CK (the transmission gates and clocked keepers had 12 um on CKB, 17 um on CK); 3 um was 15 ps slower} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNW2 L=0.15 W=4 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 lab=DT}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=CKB}
C {devices/lab_pin.sym} 20 970 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {MNW2 W=4 L=0.15: write nfet DT->X, as MNW1: X and XB are written at the same CKB rise} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPK1 L=0.2 W=2 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=XB}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
T {MPK1 W=2 L=0.2: keeper pull-up, 2 um: lifts X from the write nfet's VDD - Vth to VDD; MNW2 and MNI2 in series pull X down against it about 3 to 1; L 0.2: off with the supply across in PD} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNK1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=XB}
C {devices/lab_pin.sym} 920 170 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {MNK1 W=0.65 L=0.15: keeper pull-down, small: holds X low; the write nfet lifts it with little fight} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPK2 L=0.2 W=2 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l33 lab=XB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 0 {name=l36 lab=VDD}
T {MPK2 W=2 L=0.2: keeper pull-up on XB, as MPK1} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNK2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l39 lab=XB}
C {devices/lab_pin.sym} 920 600 0 0 {name=l40 lab=VSS}
T {MNK2 W=0.65 L=0.15: keeper pull-down on XB, as MNK1} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPQ L=0.18 W=5.5 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 lab=XB}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l44 lab=VDD}
T {MPQ W=5.5 L=0.18 m=4: Q pull-up 22 um (L 0.18, 5.5 um fingers: under 0.14 nA/um off at ff_hot): 70 ps rise (10-90%) into the data pair at ss_hot} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNQ L=0.15 W=3.5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 lab=XB}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l47 lab=Q}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l48 lab=VSS}
T {MNQ W=3.5 L=0.15 m=2: Q pull-down 7 um, ratio 3.1 to the pull-up: Q/QB cross at 0.84 VDD at ff_hot, where the write nfet lifts X furthest, 0.97 VDD at ss_cold (10 um with 2.5 um keepers: 0.77 at ff_hot); 112 ps fall at ss_hot} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPQB L=0.18 W=5.5 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l49 lab=QB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l52 lab=VDD}
T {MPQB W=5.5 L=0.18 m=4 (22 um): QB pull-up, as MPQ} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNQB L=0.15 W=3.5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l55 lab=QB}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l56 lab=VSS}
T {MNQB W=3.5 L=0.15 m=2 (7 um): QB pull-down, as MNQ} 1860 540 0 0 0.2 0.2 {}
