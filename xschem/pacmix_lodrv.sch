v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacmix_lodrv: LO driver, two tapered chains NOR-INV-INV-INV (taper about 3.5) into 1 pF per phase} -600 -290 0 0 0.3 0.3 {}
T {Skewed stages (fast rise at the outputs, slow fall) and cross-coupled pfets put the LOP/LON crossing near 0.8 VDD (R1, R4).} -600 -260 0 0 0.3 0.3 {}
T {PD=1: NOR outputs low, every internal node static, LOP and LON parked HIGH (quads conducting); LO_P/LO_N may keep running.} -600 -230 0 0 0.3 0.3 {}
T {One finger's W with m = N fingers a device, ad, as, pd, ps each finger's share of the N-finger totals: the kit scales a corner's Vth shift by the instance's W.} -600 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=LO_P}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=LO_N}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=LOP}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=LON}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1P L=0.18 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP1P W=5 L=0.18 m=2 (10 um): NOR pull-up, PD pfet at VDD side (off in PD, so no VDD-fed node follows LO); L 0.18: L 0.15 pfets leak 30-45 nA/um at ff_hot} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2P L=0.18 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=aP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=LO_P}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=mP}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {MP2P W=5 L=0.18 m=2: NOR pull-up, LO pfet at output side; 10 um in series sets the slow (late) rise of a} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1P L=0.15 W=3 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=aP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=LO_P}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MN1P W=3 L=0.15: NOR pull-down from LO; 3 um, input load about 13 fF with the pfet} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2P L=0.15 W=3 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=aP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MN2P W=3 L=0.15: PD pull-down: parks a low, b high, c low, output HIGH; static only} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3P L=0.15 W=4.4 nf=1 mult=5 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=bP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=aP}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {MP3P W=4.4 L=0.15 m=5 (22 um): stage 2 pull-up (on in PD, so L 0.15); taper 3 from the NOR} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3P L=0.15 W="'14/3'" nf=1 mult=3 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=bP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=aP}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {MN3P W=14/3 L=0.15 m=3: stage 2 pull-down 14 um: sets how late c rises, the crossing trim (10 um: 0.91 VDD, 18 um: 0.80 VDD at ss_hot)} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP4P L=0.18 W=5 nf=1 mult=18 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l25 lab=cP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=bP}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VDD}
T {MP4P W=5 L=0.18 m=18: stage 3 pull-up (off in PD: L 0.18); 90 um so c rises in time for 70 ps output falls at ss_hot} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN4P L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 lab=cP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=bP}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSS}
T {MN4P W=5 L=0.15 m=8: stage 3 pull-down 40 um: fast fall of c, early output rise; taper about 3 to 360 um} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP5P L=0.15 W=5 nf=1 mult=52 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l33 lab=LOP}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l34 lab=cP}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l36 lab=VDD}
T {MP5P W=5 L=0.15 m=52: output pull-up 260 um (on in PD, L 0.15): 77 ps 10-90% rise into 1 pF at ss_hot} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN5P L=0.15 W=5 nf=1 mult=20 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l37 lab=LOP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l38 lab=cP}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l40 lab=VSS}
T {MN5P W=5 L=0.15 m=20: output pull-down 100 um, weaker than the pull-up (2.5x per um): late fall, 70 ps at ss_hot} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MXP L=0.15 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l41 lab=LOP}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l42 lab=LON}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l44 lab=VDD}
T {MXP W=5 L=0.15 m=2 (10 um): cross-coupled pfet (inverter with zero-width nfet: no fight when both park high): LOP pulled up as LON falls} 60 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1N L=0.18 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l45 lab=mN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 lab=PD}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l48 lab=VDD}
T {MP1N W=5 L=0.18 m=2 (10 um): NOR pull-up, PD pfet at VDD side (off in PD, so no VDD-fed node follows LO); L 0.18: L 0.15 pfets leak 30-45 nA/um at ff_hot} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP2N L=0.18 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l49 lab=aN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l50 lab=LO_N}
C {devices/lab_pin.sym} 920 170 0 0 {name=l51 lab=mN}
C {devices/lab_pin.sym} 920 200 0 0 {name=l52 lab=VDD}
T {MP2N W=5 L=0.18 m=2: NOR pull-up, LO pfet at output side; 10 um in series sets the slow (late) rise of a} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN1N L=0.15 W=3 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l53 lab=aN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l54 lab=LO_N}
C {devices/lab_pin.sym} 920 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l56 lab=VSS}
T {MN1N W=3 L=0.15: NOR pull-down from LO; 3 um, input load about 13 fF with the pfet} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN2N L=0.15 W=3 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l57 lab=aN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l58 lab=PD}
C {devices/lab_pin.sym} 920 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l60 lab=VSS}
T {MN2N W=3 L=0.15: PD pull-down: parks a low, b high, c low, output HIGH; static only} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP3N L=0.15 W=4.4 nf=1 mult=5 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l61 lab=bN}
C {devices/lab_pin.sym} 880 800 0 0 {name=l62 lab=aN}
C {devices/lab_pin.sym} 920 770 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 920 800 0 0 {name=l64 lab=VDD}
T {MP3N W=4.4 L=0.15 m=5 (22 um): stage 2 pull-up (on in PD, so L 0.15); taper 3 from the NOR} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MN3N L=0.15 W="'14/3'" nf=1 mult=3 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l65 lab=bN}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l66 lab=aN}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l68 lab=VSS}
T {MN3N W=14/3 L=0.15 m=3: stage 2 pull-down 14 um: sets how late c rises, the crossing trim (10 um: 0.91 VDD, 18 um: 0.80 VDD at ss_hot)} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MP4N L=0.18 W=5 nf=1 mult=18 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l69 lab=cN}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l70 lab=bN}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l72 lab=VDD}
T {MP4N W=5 L=0.18 m=18: stage 3 pull-up (off in PD: L 0.18); 90 um so c rises in time for 70 ps output falls at ss_hot} 960 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MN4N L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l73 lab=cN}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l74 lab=bN}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l76 lab=VSS}
T {MN4N W=5 L=0.15 m=8: stage 3 pull-down 40 um: fast fall of c, early output rise; taper about 3 to 360 um} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MP5N L=0.15 W=5 nf=1 mult=52 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l77 lab=LON}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l78 lab=cN}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l80 lab=VDD}
T {MP5N W=5 L=0.15 m=52: output pull-up 260 um (on in PD, L 0.15): 77 ps 10-90% rise into 1 pF at ss_hot} 960 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MN5N L=0.15 W=5 nf=1 mult=20 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l81 lab=LON}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l82 lab=cN}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l84 lab=VSS}
T {MN5N W=5 L=0.15 m=20: output pull-down 100 um, weaker than the pull-up (2.5x per um): late fall, 70 ps at ss_hot} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MXN L=0.15 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l85 lab=LON}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l86 lab=LOP}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l88 lab=VDD}
T {MXN W=5 L=0.15 m=2 (10 um): cross-coupled pfet (inverter with zero-width nfet: no fight when both park high): LON pulled up as LOP falls} 960 1940 0 0 0.2 0.2 {}
