v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacmix_latch: static differential latch, transparent while CK is low, opaque while CK is high (R6).} -600 -290 0 0 0.3 0.3 {}
T {DB and DT settle while CK is high; at CK fall two transmission gates write XB and X together, and Q/QB leave one stage later.} -600 -260 0 0 0.3 0.3 {}
T {Clocked hold inverters (on while CK high): fully static, holds with CK parked high in PD. Q/QB cross high for the data pair (R1).} -600 -230 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=DB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPI1 W=10 L=0.2 nf=1: input inverter D->DB, settles while CK is high (opaque), so it adds no skew; 10/5 drives XB (about 45 fF) through the gate} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {MNI1 W=5 L=0.15 nf=1: input inverter pull-down, 5 um: with MNT1 pulls XB down in about 50 ps at tt} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPI2 L=0.2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=DT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {MPI2 W=10 L=0.2 nf=1: second input inverter DB->DT (true data), same size as MPI1: X and XB driven alike} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=DT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MNI2 W=5 L=0.15 nf=1: second input inverter pull-down, as MNI1} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNT1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=XB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=DB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {MNT1 W=5 L=0.15 nf=1: transmission gate DB->XB, nfet (on while CKB high); 5 um: 2 x 5 um of gate on CKB a latch} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPT1 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 lab=XB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 20 970 0 0 {name=l23 lab=DB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {MPT1 W=8 L=0.2 nf=1: transmission gate DB->XB, pfet (on while CK low); 8 um: 2 x 8 um of gate on CK a latch} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNT2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 lab=DT}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VSS}
T {MNT2 W=5 L=0.15 nf=1: transmission gate DT->X, nfet: X and XB are written at the same CK fall} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPT2 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l31 lab=DT}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VDD}
T {MPT2 W=8 L=0.2 nf=1: transmission gate DT->X, pfet, as MPT1} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l33 lab=u3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l36 lab=VDD}
T {MP5 W=1 L=0.2 nf=1: hold inverter X->XB, minimum: holds the state only} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP6 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=XB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=CKB}
C {devices/lab_pin.sym} 920 170 0 0 {name=l39 lab=u3}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=VDD}
T {MP6 W=1 L=0.2 nf=1: hold clock pfet, on while CKB low: no fight with the write} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l41 lab=XB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 920 430 0 0 {name=l43 lab=v3}
C {devices/lab_pin.sym} 920 400 0 0 {name=l44 lab=VSS}
T {MN6 W=0.65 L=0.15 nf=1: hold clock nfet, on while CK high} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN5 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l45 lab=v3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l48 lab=VSS}
T {MN5 W=0.65 L=0.15 nf=1: hold inverter X->XB pull-down} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP7 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l49 lab=u4}
C {devices/lab_pin.sym} 880 800 0 0 {name=l50 lab=XB}
C {devices/lab_pin.sym} 920 770 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 920 800 0 0 {name=l52 lab=VDD}
T {MP7 W=1 L=0.2 nf=1: hold inverter XB->X, minimum} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MP8 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l53 lab=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 920 970 0 0 {name=l55 lab=u4}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l56 lab=VDD}
T {MP8 W=1 L=0.2 nf=1: hold clock pfet} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MN8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l59 lab=v4}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l60 lab=VSS}
T {MN8 W=0.65 L=0.15 nf=1: hold clock nfet} 960 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MN7 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l61 lab=v4}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l62 lab=XB}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l64 lab=VSS}
T {MN7 W=0.65 L=0.15 nf=1: hold inverter XB->X pull-down} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPQ L=0.18 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 lab=XB}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l68 lab=VDD}
T {MPQ W=22 L=0.18 nf=4: Q pull-up 22 um (L 0.18, 5.5 um fingers: under 0.14 nA/um off at ff_hot): 78 ps rise into 50 fF at ss_hot} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNQ L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l70 lab=XB}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l72 lab=VSS}
T {MNQ W=10 L=0.15 nf=2: Q pull-down 10 um: 74 ps fall at ss_hot; ratio 2.2 to the pull-up puts the crossing at 0.83-0.90 VDD} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPQB L=0.18 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l73 lab=QB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l74 lab=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l76 lab=VDD}
T {MPQB W=22 L=0.18 nf=4: QB pull-up, as MPQ} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNQB L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l77 lab=QB}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l78 lab=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l80 lab=VSS}
T {MNQB W=10 L=0.15 nf=2: QB pull-down, as MNQ} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MXQ L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l84 lab=VDD}
T {MXQ W=2 L=0.2 nf=1: cross-coupled pfet 2 um: Q pulled up as QB falls; aligns the pair and raises the crossing} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MXQB L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l86 lab=Q}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l88 lab=VDD}
T {MXQB W=2 L=0.2 nf=1: cross-coupled pfet, as MXQ} 1860 940 0 0 0.2 0.2 {}
