v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=OUTN}
T {pacmix_load: two 50 ohm res_generic_po loads to VDD. 48.2 ohm/sq (tt), +0.09 %/K; W = 24 um for 12 mA peak at 0.5 mA/um.} -300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RP W=24 L=24.84 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=OUTP}
T {RP 24/24.84: 48.2 x 24.84/(24-0.056) = 50.0 ohm; 0.5 mA/um at 12 mA} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RN W=24 L=24.84 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l7 lab=OUTN}
T {RN = RP} 330 -10 0 0 0.2 0.2 {}
