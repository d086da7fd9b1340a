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
T {pacmix_bias: cascode bias of the 19 cells from IREF = 50 uA (sunk); PD = 1 grounds VBN, VBC and steers IREF to VSS.} -400 -500 0 0 0.2 0.2 {}
T {Replica of one k=16 cell /15 (same W/L density): array current = 255/16 x 15/16... = 255 x 46.875 uA. Self-timed 8x boost for ~40 ns after PD falls.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RA L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=VBC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
T {RA 1.41/1: 0.5 k, 25 mV; keeps the IREF pin a net of its own} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=RC L=48.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l10 lab=VBC}
C {devices/lab_pin.sym} 0 230 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=VSS}
T {RC 1.41/48.6: 11.5 k; VBC-VBN = 0.575 V puts M1 drain ~0.15 V over Vdsat at ss_hot, 0.25 V at cold} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2R L=0.5 W=2.1333 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l14 lab=XR}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=VBC}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
T {M2R 2.1333/0.5: cell M2 at k=16 /15; drain = VBN (wide-swing diode)} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1R L=0.75 W=4.2667 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=XR}
C {devices/lab_pin.sym} 20 630 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VSS}
T {M1R 4.2667/0.75: cell M1 at k=16 /15 (64/15); 50 uA sets 750 uA per unary cell} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MP0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=IREF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=PD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
T {MP0 2/0.15: PD steers IREF to VSS (50 uA, ~10 mV)} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l25 lab=VBC}
C {devices/lab_pin.sym} 820 180 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 780 150 0 0 {name=l27 lab=PD}
C {devices/lab_pin.sym} 820 150 0 0 {name=l28 lab=VSS}
T {MP1 2/0.15: grounds VBC in PD} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=VSS}
T {MP2 2/0.15: grounds VBN in PD (cells off)} 850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 820 480 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 450 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 820 450 0 0 {name=l36 lab=VSS}
T {MP3, MP4 1/0.15: reset the boost copy in PD} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l39 lab=PD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS1 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 lab=NB}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l43 lab=BOOSTB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l44 lab=VDD}
T {MS1 40/0.5: boost supply switch; L=0.5 for PD leakage (L=0.15 leaked 0.7 uA at ff_hot)} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 150 0 0 {name=RB1 L=1.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 1600 150 0 0 {name=l47 lab=VSS}
T {RB1 1.41/1.6: ~0.6 k; with MS1 ~400 uA = 8 x IREF into the copy at tt} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 300 0 0 {name=RB2 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l48 lab=PB}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l49 lab=QB}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l50 lab=VSS}
T {RB2 1.41/5: 1.44 k = RC/8} 1650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=M2B L=0.5 W=17.0667 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l51 lab=QB}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l52 lab=XB}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l54 lab=VSS}
T {M2B 17.07/0.5 = 8 x M2R} 1650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M1B L=0.75 W=34.1333 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l55 lab=XB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 lab=QB}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l58 lab=VSS}
T {M1B 34.13/0.75 = 8 x M1R: copy sits at the same density, so it hands over near the final VBN} 1650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MT1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l59 lab=PB}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l60 lab=VBC}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l61 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l62 lab=VDD}
T {MT1 TG 4/2: copy to VBC while BOOST} 2450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MT1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l63 lab=PB}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l64 lab=VBC}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l65 lab=BOOST}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MT2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l67 lab=QB}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l68 lab=VBN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l69 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l70 lab=VDD}
T {MT2 TG 4/2: copy to VBN while BOOST} 2450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MT2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l71 lab=QB}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l72 lab=VBN}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l73 lab=BOOST}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MI1P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l75 lab=PDB}
C {devices/lab_pin.sym} 20 970 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l77 lab=PD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l78 lab=VDD}
T {MI1 1/0.5, 0.5/0.15: PDB; long p for PD leakage} 50 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l79 lab=PDB}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l81 lab=PD}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l83 lab=D}
C {devices/lab_pin.sym} 820 970 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l85 lab=PDB}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l86 lab=VDD}
T {MD1 1/0.15: D reset high in PD} 850 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1150 0 0 {name=RD L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l87 lab=D}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l88 lab=DR}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l89 lab=VSS}
T {RD high_po 0.35/165: ~150 k (910 ohm/um; not xhigh_po, which loses its tempco) x CD ~0.3 pF: D falls to the NAND threshold ~40 ns after PD falls} 850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l90 lab=DR}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l92 lab=PDB}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1450 0 0 {name=MCD L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l96 lab=D}
C {devices/lab_pin.sym} 820 1450 0 0 {name=l97 lab=VSS}
T {MCD 6/6: gate cap ~0.3 pF} 850 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MN1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l98 lab=BR}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l100 lab=PDB}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l101 lab=VDD}
T {MN: BR = NAND(PDB, D), low while boosting} 1650 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1150 0 0 {name=MN2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l102 lab=BR}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l104 lab=D}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MN1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l106 lab=BR}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l107 lab=N1}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l108 lab=PDB}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MN2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l110 lab=N1}
C {devices/lab_pin.sym} 1620 1480 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l112 lab=D}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MI2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l114 lab=BOOST}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l116 lab=BR}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l117 lab=VDD}
T {MI2, MI3: square up BOOST, BOOSTB} 2450 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1150 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l118 lab=BOOST}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l120 lab=BR}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l122 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l124 lab=BOOST}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1450 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l126 lab=BOOSTB}
C {devices/lab_pin.sym} 2420 1480 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2380 1450 0 0 {name=l128 lab=BOOST}
C {devices/lab_pin.sym} 2420 1450 0 0 {name=l129 lab=VSS}
