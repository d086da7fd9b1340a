v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacmix_clkgate: n1 = NOR(CLK, PD), CK = not n1, CKB = not CK, so CK = CLK or PD in one static gate (R2).} -600 -290 0 0 0.3 0.3 {}
T {PD=1: CK parks high (latches opaque); the PD pfet sits at VDD, so no node fed from VDD follows CLK.} -600 -260 0 0 0.3 0.3 {}
T {Load: CK the decoder (120 fF) and 100 fF of wire; CKB 19 latches (2 x 4 um of nfet gate each) and 100 fF of wire.} -600 -230 0 0 0.3 0.3 {}
T {One finger's W with m = N fingers a device, ad, as, pd, ps each finger's share of the N-finger totals: the kit scales a corner's Vth shift by the instance's W.} -600 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=CKB}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.18 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP1 W=5 L=0.18 m=8 (40 um): NOR pull-up, PD pfet at the VDD side (R2): off in PD, so neither m nor n1 follows CLK from VDD; L 0.18, 5 um fingers: about 0.1 nA/um off at ff_hot} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {MP2 W=5 L=0.15 m=8: NOR pull-up, CLK pfet at the output side; 2 x 40 um in series raise n1 (the CK inverter's 90 um of gate) in step with MN1} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MN1 W=4 L=0.15 m=2: NOR pull-down from CLK, 8 um: n1 falls as fast as it rises; CLK sees 48 um of gate, about 0.1 pF, which one clkinv_8 drives with 78/61 ps edges (tt)} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2 L=0.15 W=4.8 nf=1 mult=5 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MN2 W=4.8 L=0.15 m=5 (24 um): NOR pull-down from PD, 3 x MN1 to beat the PD pfet still on as PD rises: CK parks high 0.10 ns (ff_hot) to 0.19 ns (ss_cold) after PD (D6; powerdown at each corner); PD's buf_8 still gives 0.4 ns edges} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=0.15 W=5 nf=1 mult=12 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=CK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {MP3 W=5 L=0.15 m=12: CK inverter pull-up 60 um (on in PD, so L 0.15): CK carries the decoder (120 fF), 100 fF of wire and the CKB inverter's 120 um, about 0.4 pF: 101/73 ps edges (tt)} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=0.15 W=5 nf=1 mult=6 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l23 lab=CK}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {MN3 W=5 L=0.15 m=6: CK inverter pull-down 30 um} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP4 L=0.18 W=5 nf=1 mult=16 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l25 lab=CKB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=CK}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VDD}
T {MP4 W=5 L=0.18 m=16: CKB inverter pull-up 80 um: CKB carries 19 x 8 um of write nfets plus 100 fF of wire, about 0.35 pF; L 0.18, 5 um fingers: off in PD} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN4 L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l31 lab=CKB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSS}
T {MN4 W=5 L=0.15 m=8: CKB inverter pull-down 40 um: the latches close one inverter after CK rises, long before the decoder's data move} 60 1340 0 0 0.2 0.2 {}
