v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=VBC}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {pacmix_bias: cascode bias of the 19 cells from IREF = 50 uA (sunk), turned round in MR, a diode of its own apart from the copies.} -400 -500 0 0 0.2 0.2 {}
T {PD = 1: MS0 and MS0B cut every pfet copy from VDD, VBN and VBC grounded, and MSR, MSM, MSMB open the sources of MR, MM, MMB: IREF draws leakage alone and the user's source rises to its rail (at most VDD). On release MR pulls IREF back to its level in about 8 ns.} -400 -480 0 0 0.2 0.2 {}
T {Four replicas of one k=16 cell /15 at 200 uA: 750 uA per unary cell. Self-timed 4x boost copy, fed from a pfet mirror of its own, for ~45 ns after PD falls.} -400 -460 0 0 0.2 0.2 {}
T {One finger's W with m = N fingers a device, ad, as, pd, ps each finger's share of the N-finger totals: the kit scales a corner's Vth shift by the instance's W.} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=2 W=4 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=SR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MR W=4 L=2 m=4: the reference's own diode, apart from the copies (P2); L=2 so MM copies it within 1% at its lower drain} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MM L=2 W=4 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=PG}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=SM}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {MM W=4 L=2 m=4 = MR: copies IREF into the pfet diode} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS0 L=0.5 W=5 nf=1 mult=20 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=VDDS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=PDS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
T {MS0 W=5 L=0.5 m=20: PD cuts the reference mirror from VDD; L=0.5 for PD leakage; about 9 mV at its 450 uA} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPD L=1 W=4 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=VDDS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} -20 450 0 0 {name=l15 lab=PG}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=VDD}
T {MPD W=4 L=1 m=8: pfet diode, the unit of every copy below; vdsat 0.15 V (8 um left MPC in triode at ss_hot)} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC L=1 W=4.19 nf=1 mult=32 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=VDDS}
C {devices/lab_pin.sym} 20 630 0 0 {name=l18 lab=VBNF}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=PG}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VDD}
T {MPC W=4.1625 L=1 m=32 = 4 MPD + 4% for its 0.6 V lower drain: 200 uA through RF into the wide-swing replica on VBN, 748 uA a unary cell at tt (op)} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M2R L=0.5 W="'64/15'" nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 20 930 0 0 {name=l25 lab=XR}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=VBC}
C {devices/lab_pin.sym} 20 900 0 0 {name=l27 lab=VSS}
T {M2R W=64/15 L=0.5 m=4: 4 x cell M2 at k=16 /15; drain = VBN (wide-swing diode)} 50 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M1R L=0.75 W="'64/15'" nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l28 lab=XR}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l31 lab=VSS}
T {M1R W=64/15 L=0.75 m=4: 4 x cell M1 at k=16 /15; 200 uA sets 750 uA per unary cell; XR sits at the cells' node S} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MMB L=2 W=4 nf=1 mult=16 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l32 lab=SB}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l33 lab=SMB}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l35 lab=VSS}
T {MMB W=4 L=2 m=16 = 4 MM: 200 uA into the boost's pfet diode, only while BOOST} 850 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MSB L=0.15 W=5 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l36 lab=PGB}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l37 lab=SB}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 lab=BOOSTD}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l39 lab=VSS}
T {MSB W=5 L=0.15 m=2: the boost mirror's switch, at the drain so MMB keeps its gate drive; on BOOSTD, so the copy keeps its current until the TGs are open} 850 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -750 0 0 {name=MS0B L=0.5 W=5 nf=1 mult=80 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l41 lab=VDDB}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l42 lab=PDS}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l43 lab=VDD}
T {MS0B W=5 L=0.5 m=80: the boost's own PD switch, so the sag of its 1.8 mA stays off the main mirror} 850 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPDB L=1 W=4.1625 nf=1 mult=32 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l44 lab=VDDB}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l45 lab=PGB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l46 lab=PGB}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l47 lab=VDD}
T {MPDB W=4.1625 L=1 m=32: the boost's pfet diode at 200 uA} 850 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB L=1 W=4.3125 nf=1 mult=128 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l48 lab=VDDB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l49 lab=QB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=PGB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=VDD}
T {MPB W=4.3125 L=1 m=128 = 4 MPC: 800 uA into QB, on within a nanosecond of BOOST (D3); its own gate line, so its channel charge at hand-over leaves PG alone} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MPU L=2 W=0.42 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l52 lab=VDDB}
C {devices/lab_pin.sym} 820 180 0 0 {name=l53 lab=PGB}
C {devices/lab_pin.sym} 780 150 0 0 {name=l54 lab=BOOST}
C {devices/lab_pin.sym} 820 150 0 0 {name=l55 lab=VDD}
T {MPU 0.42/2: weak pull-up that turns MPB and MPBC off over ~10 ns after BOOST, once the TGs are open (a drain switch cut the copy before the TGs opened and pulled VBC down)} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M2B L=0.5 W="'64/15'" nf=1 mult=16 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l59 lab=QB}
C {devices/lab_pin.sym} 820 480 0 0 {name=l60 lab=XB}
C {devices/lab_pin.sym} 780 450 0 0 {name=l61 lab=PB}
C {devices/lab_pin.sym} 820 450 0 0 {name=l62 lab=VSS}
T {M2B W=64/15 L=0.5 m=16 = 4 M2R} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M1B L=0.75 W="'64/15'" nf=1 mult=16 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l63 lab=XB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 820 600 0 0 {name=l66 lab=VSS}
T {M1B W=64/15 L=0.75 m=16 = 4 M1R: same density, so it hands over near the final VBN, VBC} 850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MT1P L=0.15 W=5 nf=1 mult=16 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l67 lab=PB}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l68 lab=VBC}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l69 lab=BOOSTB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l70 lab=VDD}
T {MT1 TG 80/40: copy to VBC while BOOST; 4/2 dropped 0.3 V and left VBC 0.25 V short at hand-over} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MT1N L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l71 lab=PB}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l72 lab=VBC}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l73 lab=BOOST}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MT2P L=0.15 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l76 lab=VBN}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l77 lab=BOOSTB}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l78 lab=VDD}
T {MT2 TG 40/20: copy to VBN while BOOST} 1650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MT2N L=0.15 W=5 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l79 lab=QB}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l80 lab=VBN}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l81 lab=BOOST}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l83 lab=VBC}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l85 lab=PD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l86 lab=VSS}
T {MP1 2/0.15: grounds VBC in PD} 2450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l87 lab=VBN}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l89 lab=PD}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l90 lab=VSS}
T {MP2 2/0.15: grounds VBN in PD (cells off)} 2450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l91 lab=PB}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l93 lab=PD}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l94 lab=VSS}
T {MP3, MP4 1/0.15: reset the boost copy in PD} 2450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l95 lab=QB}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l97 lab=PD}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l100 lab=BOOSTD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l101 lab=BR}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l102 lab=VDD}
T {MDP 2/0.15: BOOSTD rises with BR's fall, at once} 3250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 150 0 0 {name=RDLY L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 120 0 0 {name=l103 lab=BOOST}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l104 lab=BOOSTD}
C {devices/lab_pin.sym} 3180 150 0 0 {name=l105 lab=VSS}
T {RDLY high_po 0.35/55: 50 k; with MDC, BOOSTD falls about 6 ns after BOOST} 3230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MDC L=4 W=4 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l108 lab=BOOSTD}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l109 lab=VSS}
T {MDC 4/4: 0.13 pF on BOOSTD} 3250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MPCC L=1 W=4.14 nf=1 mult=32 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=lcc0 lab=VDDS}
C {devices/lab_pin.sym} 5620 30 0 0 {name=lcc1 lab=VBC}
C {devices/lab_pin.sym} 5580 0 0 0 {name=lcc2 lab=PG}
C {devices/lab_pin.sym} 5620 0 0 0 {name=lcc3 lab=VDD}
T {MPCC W=4.14 L=1 m=32: 200 uA into the VBC diode} 5650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 150 0 0 {name=MBC L=0.5 W='64/15' nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 120 0 0 {name=lbc0 lab=VBC}
C {devices/lab_pin.sym} 5620 180 0 0 {name=lbc1 lab=YC}
C {devices/lab_pin.sym} 5580 150 0 0 {name=lbc2 lab=VBC}
C {devices/lab_pin.sym} 5620 150 0 0 {name=lbc3 lab=VSS}
T {MBC W=64/15 L=0.5: one finger of M2R at 4x its current density, so VBC sits a cascode's vgs, plus one overdrive (sqrt 4 - 1), above YC} 5650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=MBT L=0.75 W='64/15' nf=1 mult=6 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 270 0 0 {name=lbt0 lab=YC}
C {devices/lab_pin.sym} 5620 330 0 0 {name=lbt1 lab=VSS}
C {devices/lab_pin.sym} 5580 300 0 0 {name=lbt2 lab=VBN}
C {devices/lab_pin.sym} 5620 300 0 0 {name=lbt3 lab=VSS}
T {MBT W=64/15 L=0.75 m=6: M1R's finger on VBN at 1.5x M1R's width for the same current, so in triode at about 0.4 of M1's overdrive (op: m=8 gave 40 mV less M1 margin, m=4 0.12 to 0.24 V more)} 5650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 600 0 0 {name=MPBC L=1 W=4.3125 nf=1 mult=128 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 570 0 0 {name=lpbc0 lab=VDDB}
C {devices/lab_pin.sym} 5620 630 0 0 {name=lpbc1 lab=PB}
C {devices/lab_pin.sym} 5580 600 0 0 {name=lpbc2 lab=PGB}
C {devices/lab_pin.sym} 5620 600 0 0 {name=lpbc3 lab=VDD}
T {MPBC = MPB: the boost's 800 uA into its VBC diode} 5650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 750 0 0 {name=MBCB L=0.5 W='64/15' nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 720 0 0 {name=lbcb0 lab=PB}
C {devices/lab_pin.sym} 5620 780 0 0 {name=lbcb1 lab=YB}
C {devices/lab_pin.sym} 5580 750 0 0 {name=lbcb2 lab=PB}
C {devices/lab_pin.sym} 5620 750 0 0 {name=lbcb3 lab=VSS}
T {MBCB = 4 MBC} 5650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 900 0 0 {name=MBTB L=0.75 W='64/15' nf=1 mult=24 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 870 0 0 {name=lbtb0 lab=YB}
C {devices/lab_pin.sym} 5620 930 0 0 {name=lbtb1 lab=VSS}
C {devices/lab_pin.sym} 5580 900 0 0 {name=lbtb2 lab=QB}
C {devices/lab_pin.sym} 5620 900 0 0 {name=lbtb3 lab=VSS}
T {MBTB = 4 MBT, on the boost's VBN copy QB} 5650 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 6400 0 0 0 {name=RF W=4 L=57.4 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=lrf0 lab=VBNF}
C {devices/lab_pin.sym} 6400 30 0 0 {name=lrf1 lab=VBN}
C {devices/lab_pin.sym} 6380 0 0 0 {name=lrf2 lab=VSS}
T {RF n+ diffusion 4/57.4, 2 k, with CF: MPC's current noise low-passed (about 16 MHz) before VBN, where it moves every cell at once; straight into VBN it raised the output noise 2.7 dB (noise, tt). No DC role: MPC's drain sits 0.4 V up} 6430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 150 0 0 {name=CF W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 120 0 0 {name=lcf0 lab=VBNF}
C {devices/lab_pin.sym} 6400 180 0 0 {name=lcf1 lab=VSS}
T {CF MIM 50 x 50 um, 5 pF: noise -162.1 dBm/Hz at tt (70 x 70: -163.0; none: -160.0)} 6430 140 0 0 0.2 0.2 {}
T {VBC from a branch of its own (MPCC, MBC, MBT): node S = VBC - vgs(M2) is then a sum of nfet overdrives on VBN, about 1.3 vdsat of M1, so both margins follow M1's corner and temperature, not a resistor's (E2).} 0 1200 0 0 0.2 0.2 {}
T {VBN + 200 uA x RC (n+ diffusion) left M1 0.036 V at ss, 1.71 V, 85 C with res low. At the op, S - vdsat1 is 0.074 to 0.088 V at the twelve corners; node C at the LO crossing leaves M2 the rest.} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MI1P L=0.5 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l75 lab=PDB}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l77 lab=PD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l78 lab=VDD}
T {MI1 1/0.5, 0.5/0.15: PDB; long p for PD leakage} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l79 lab=PDB}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l81 lab=PD}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l83 lab=D}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l85 lab=PDB}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l86 lab=VDD}
T {MD1 1/0.15: D reset high in PD} 850 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1650 0 0 {name=RD L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l87 lab=D}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l88 lab=DR}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l89 lab=VSS}
T {RD high_po 0.35/165: ~150 k (910 ohm/um; not xhigh_po, which loses its tempco) x CD ~0.3 pF: D falls to the NAND threshold ~40 ns after PD falls} 850 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l90 lab=DR}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l92 lab=PDB}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1950 0 0 {name=MCD L=6 W=6 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l96 lab=D}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l97 lab=VSS}
T {MCD 6/6: gate cap ~0.3 pF} 850 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MN1P L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l98 lab=BR}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l100 lab=PDB}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l101 lab=VDD}
T {MN: BR = NAND(PDB, D), low while boosting} 1650 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1650 0 0 {name=MN2P L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l102 lab=BR}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l104 lab=D}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MN1N L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l106 lab=BR}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l107 lab=N1}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l108 lab=PDB}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1950 0 0 {name=MN2N L=0.15 W=1 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l110 lab=N1}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l112 lab=D}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MI2P L=0.5 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l114 lab=BOOST}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l116 lab=BR}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l117 lab=VDD}
T {MI2 8/0.5, 4/0.15 and MI3 16, 8: square up BOOST, BOOSTB and switch the 120 um TGs within 0.3 ns (1 um took 4 ns)} 2450 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1650 0 0 {name=MI2N L=0.15 W=4 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l118 lab=BOOST}
C {devices/lab_pin.sym} 2420 1680 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2380 1650 0 0 {name=l120 lab=BR}
C {devices/lab_pin.sym} 2420 1650 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MI3P L=0.15 W=4 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l122 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l124 lab=BOOST}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1950 0 0 {name=MI3N L=0.15 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l126 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 1980 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2380 1950 0 0 {name=l128 lab=BOOST}
C {devices/lab_pin.sym} 2420 1950 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1500 0 0 {name=MQ1P L=0.5 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1470 0 0 {name=lq1a lab=VDD}
C {devices/lab_pin.sym} 4420 1530 0 0 {name=lq1b lab=PDN}
C {devices/lab_pin.sym} 4380 1500 0 0 {name=lq1c lab=PD}
C {devices/lab_pin.sym} 4420 1500 0 0 {name=lq1d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1650 0 0 {name=MQ1N L=0.15 W=3 nf=1 mult=1 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1620 0 0 {name=lq2a lab=PDN}
C {devices/lab_pin.sym} 4420 1680 0 0 {name=lq2b lab=VSS}
C {devices/lab_pin.sym} 4380 1650 0 0 {name=lq2c lab=PD}
C {devices/lab_pin.sym} 4420 1650 0 0 {name=lq2d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1500 0 0 {name=MQ2P L=0.18 W=5 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1470 0 0 {name=lq3a lab=VDD}
C {devices/lab_pin.sym} 4820 1530 0 0 {name=lq3b lab=PDS}
C {devices/lab_pin.sym} 4780 1500 0 0 {name=lq3c lab=PDN}
C {devices/lab_pin.sym} 4820 1500 0 0 {name=lq3d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1650 0 0 {name=MQ2N L=0.5 W=4 nf=1 mult=4 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1620 0 0 {name=lq4a lab=PDS}
C {devices/lab_pin.sym} 4820 1680 0 0 {name=lq4b lab=VSS}
C {devices/lab_pin.sym} 4780 1650 0 0 {name=lq4c lab=PDN}
C {devices/lab_pin.sym} 4820 1650 0 0 {name=lq4d lab=VSS}
T {PD buffer for MS0 and MS0B (about 2.2 pF of gate), its PDN for the source switches: the pin then loads a kit buffer with about 20 fF, not 2.5 pF} 4400 1380 0 0 0.2 0.2 {}
T {MQ1 8/0.5, 3/0.15 and MQ2 40/0.18, 16/0.5: L 0.5 on the devices that are off with VDD across them in power-down} 4400 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=MSR L=0.15 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=lMSRd lab=SR}
C {devices/lab_pin.sym} 7220 30 0 0 {name=lMSRs lab=VSS}
C {devices/lab_pin.sym} 7180 0 0 0 {name=lMSRg lab=PDN}
C {devices/lab_pin.sym} 7220 0 0 0 {name=lMSRb lab=VSS}
T {MSR W=4 L=0.15 m=2: MR's source switch, which PD opens to gate the reference; at VSS with all of VDD on its gate, so 5 to 7 mV at 50 uA at the five corners (op of the bias alone); on PDN, whose MQ1 drives the 48 um of switch gates} 7250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 150 0 0 {name=MSM L=0.15 W=4 nf=1 mult=2 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 120 0 0 {name=lMSMd lab=SM}
C {devices/lab_pin.sym} 7220 180 0 0 {name=lMSMs lab=VSS}
C {devices/lab_pin.sym} 7180 150 0 0 {name=lMSMg lab=PDN}
C {devices/lab_pin.sym} 7220 150 0 0 {name=lMSMb lab=VSS}
T {MSM = MSR in MM's source, so MM copies MR with the same drop} 7250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 300 0 0 {name=MSMB L=0.15 W=4 nf=1 mult=8 ad="'int((mult+1)/2) * W * 0.29 / mult'" pd="'2*int((mult+1)/2) * (W + 0.29) / mult'" as="'int((mult+2)/2) * W * 0.29 / mult'" ps="'2*int((mult+2)/2) * (W + 0.29) / mult'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 270 0 0 {name=lMSMBd lab=SMB}
C {devices/lab_pin.sym} 7220 330 0 0 {name=lMSMBs lab=VSS}
C {devices/lab_pin.sym} 7180 300 0 0 {name=lMSMBg lab=PDN}
C {devices/lab_pin.sym} 7220 300 0 0 {name=lMSMBb lab=VSS}
T {MSMB = 4 MSR in MMB's source, at MMB's 4x current} 7250 290 0 0 0.2 0.2 {}
