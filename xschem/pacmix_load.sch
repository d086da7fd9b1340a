v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=OUTN}
T {pacmix_load: two 50 ohm res_generic_po loads to VDD, with their contact heads. 48.2 ohm/sq (tt), +0.09 %/K; W = 24 um for 12 mA peak at 0.5 mA/um.} -300 -200 0 0 0.2 0.2 {}
T {Heads from the kit's contact models (D8): per end 70 licon on poly (mrcp1, 145 ohm each at tt, 225 at ss_hot) and 67 mcon (mrcl1, 9.3 ohm):} -300 -180 0 0 0.2 0.2 {}
T {2.2 ohm an end at tt, 3.5 at ss_hot, 0.8 at fs_cold. The body is shortened so that each load is 50 ohm terminal to terminal at tt, heads included (E1): the back-termination the balun is designed for.} -300 -160 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -300 0 0 {name=RPM1 value=mrcl1 m=67}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=P1}
T {67 mcon across the 24 um head} 30 -310 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -150 0 0 {name=RPC1 value=mrcp1 m=70}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l3 lab=P1}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 lab=P2}
T {70 licon on poly across the head (0.34 um pitch)} 30 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RP W=24 L=22.64 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=P2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=P3}
T {RP 24/22.64: body 45.6 ohm, 50.0 with its heads at tt (62.4 at ss_hot, 43.9 at ff_hot, 39.2 at fs_cold); W 24 for 0.5 mA/um at 12 mA} 30 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 0 150 0 0 {name=RPC2 value=mrcp1 m=70}
C {devices/lab_pin.sym} 0 120 0 0 {name=l7 lab=P3}
C {devices/lab_pin.sym} 0 180 0 0 {name=l8 lab=P4}
C {devices/res.sym} 0 300 0 0 {name=RPM2 value=mrcl1 m=67}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 lab=P4}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=OUTP}
C {devices/res.sym} 600 -300 0 0 {name=RNM1 value=mrcl1 m=67}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l12 lab=N1}
C {devices/res.sym} 600 -150 0 0 {name=RNC1 value=mrcp1 m=70}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l14 lab=N2}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=RN W=24 L=22.64 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 lab=N2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 lab=N3}
T {RN = RP, heads as RP's} 630 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 600 150 0 0 {name=RNC2 value=mrcp1 m=70}
C {devices/lab_pin.sym} 600 120 0 0 {name=l17 lab=N3}
C {devices/lab_pin.sym} 600 180 0 0 {name=l18 lab=N4}
C {devices/res.sym} 600 300 0 0 {name=RNM2 value=mrcl1 m=67}
C {devices/lab_pin.sym} 600 270 0 0 {name=l19 lab=N4}
C {devices/lab_pin.sym} 600 330 0 0 {name=l20 lab=OUTN}
