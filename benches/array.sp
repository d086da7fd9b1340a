* array: INL of the unary array's 16 thermometer levels with the LO running
.param tlo={1/900e6} tedge=50p tset={4*tlo} tlevel={4*tlo} tstop={tset+15*tlevel}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* REFERENCE
* 50 uA from a pfet mirror on the bench supply
IREFSRC iref_d 0 50u
XMRD iref_d iref_d vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMRO iref iref_d vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DRIVERS
* LO_P rising at t = 0
VLOPIN lo_p_in 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLONIN lo_n_in 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
XDRVLOP lo_p_in 0 0 vbench vbench lo_p sky130_fd_sc_hd__clkinv_8
XDRVLON lo_n_in 0 0 vbench vbench lo_n sky130_fd_sc_hd__clkinv_8
VPDIN pd_in 0 0
XDRVPD pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_8

* LO DRIVER, BIAS, LOADS
* bench fixtures, not blocks of the array's configuration: their schematics with the top subckt
* uncommented (the Makefile's fixtures rule)
.include $ROOT/build/fixtures/pacmix_lodrv.spice
.include $ROOT/build/fixtures/pacmix_bias.spice
.include $ROOT/build/fixtures/pacmix_load.spice
XLO lo_p lo_n pd lop lon vdd 0 pacmix_lodrv
XBIAS iref pd vbn vbc vdd 0 pacmix_bias
XLOAD vdd outp outn pacmix_load

* THERMOMETER
* T[i] rises at level i+1, a quarter LO period after an LO rise; each level 4 LO periods
* inv_8 (8/5.2), under the latch's 22/10 output stage: inv_1 let the 40 um data pair's edge run
* into the next level's window
VDPIN0 dpin0 0 pwl(0 {vdd} {tset+0*tlevel+tlo/4-tedge/2} {vdd} {tset+0*tlevel+tlo/4+tedge/2} 0)
VDNIN0 dnin0 0 pwl(0 0 {tset+0*tlevel+tlo/4-tedge/2} 0 {tset+0*tlevel+tlo/4+tedge/2} {vdd})
XDRVP0 dpin0 0 0 vbench vbench dp0 sky130_fd_sc_hd__inv_8
XDRVN0 dnin0 0 0 vbench vbench dn0 sky130_fd_sc_hd__inv_8
VDPIN1 dpin1 0 pwl(0 {vdd} {tset+1*tlevel+tlo/4-tedge/2} {vdd} {tset+1*tlevel+tlo/4+tedge/2} 0)
VDNIN1 dnin1 0 pwl(0 0 {tset+1*tlevel+tlo/4-tedge/2} 0 {tset+1*tlevel+tlo/4+tedge/2} {vdd})
XDRVP1 dpin1 0 0 vbench vbench dp1 sky130_fd_sc_hd__inv_8
XDRVN1 dnin1 0 0 vbench vbench dn1 sky130_fd_sc_hd__inv_8
VDPIN2 dpin2 0 pwl(0 {vdd} {tset+2*tlevel+tlo/4-tedge/2} {vdd} {tset+2*tlevel+tlo/4+tedge/2} 0)
VDNIN2 dnin2 0 pwl(0 0 {tset+2*tlevel+tlo/4-tedge/2} 0 {tset+2*tlevel+tlo/4+tedge/2} {vdd})
XDRVP2 dpin2 0 0 vbench vbench dp2 sky130_fd_sc_hd__inv_8
XDRVN2 dnin2 0 0 vbench vbench dn2 sky130_fd_sc_hd__inv_8
VDPIN3 dpin3 0 pwl(0 {vdd} {tset+3*tlevel+tlo/4-tedge/2} {vdd} {tset+3*tlevel+tlo/4+tedge/2} 0)
VDNIN3 dnin3 0 pwl(0 0 {tset+3*tlevel+tlo/4-tedge/2} 0 {tset+3*tlevel+tlo/4+tedge/2} {vdd})
XDRVP3 dpin3 0 0 vbench vbench dp3 sky130_fd_sc_hd__inv_8
XDRVN3 dnin3 0 0 vbench vbench dn3 sky130_fd_sc_hd__inv_8
VDPIN4 dpin4 0 pwl(0 {vdd} {tset+4*tlevel+tlo/4-tedge/2} {vdd} {tset+4*tlevel+tlo/4+tedge/2} 0)
VDNIN4 dnin4 0 pwl(0 0 {tset+4*tlevel+tlo/4-tedge/2} 0 {tset+4*tlevel+tlo/4+tedge/2} {vdd})
XDRVP4 dpin4 0 0 vbench vbench dp4 sky130_fd_sc_hd__inv_8
XDRVN4 dnin4 0 0 vbench vbench dn4 sky130_fd_sc_hd__inv_8
VDPIN5 dpin5 0 pwl(0 {vdd} {tset+5*tlevel+tlo/4-tedge/2} {vdd} {tset+5*tlevel+tlo/4+tedge/2} 0)
VDNIN5 dnin5 0 pwl(0 0 {tset+5*tlevel+tlo/4-tedge/2} 0 {tset+5*tlevel+tlo/4+tedge/2} {vdd})
XDRVP5 dpin5 0 0 vbench vbench dp5 sky130_fd_sc_hd__inv_8
XDRVN5 dnin5 0 0 vbench vbench dn5 sky130_fd_sc_hd__inv_8
VDPIN6 dpin6 0 pwl(0 {vdd} {tset+6*tlevel+tlo/4-tedge/2} {vdd} {tset+6*tlevel+tlo/4+tedge/2} 0)
VDNIN6 dnin6 0 pwl(0 0 {tset+6*tlevel+tlo/4-tedge/2} 0 {tset+6*tlevel+tlo/4+tedge/2} {vdd})
XDRVP6 dpin6 0 0 vbench vbench dp6 sky130_fd_sc_hd__inv_8
XDRVN6 dnin6 0 0 vbench vbench dn6 sky130_fd_sc_hd__inv_8
VDPIN7 dpin7 0 pwl(0 {vdd} {tset+7*tlevel+tlo/4-tedge/2} {vdd} {tset+7*tlevel+tlo/4+tedge/2} 0)
VDNIN7 dnin7 0 pwl(0 0 {tset+7*tlevel+tlo/4-tedge/2} 0 {tset+7*tlevel+tlo/4+tedge/2} {vdd})
XDRVP7 dpin7 0 0 vbench vbench dp7 sky130_fd_sc_hd__inv_8
XDRVN7 dnin7 0 0 vbench vbench dn7 sky130_fd_sc_hd__inv_8
VDPIN8 dpin8 0 pwl(0 {vdd} {tset+8*tlevel+tlo/4-tedge/2} {vdd} {tset+8*tlevel+tlo/4+tedge/2} 0)
VDNIN8 dnin8 0 pwl(0 0 {tset+8*tlevel+tlo/4-tedge/2} 0 {tset+8*tlevel+tlo/4+tedge/2} {vdd})
XDRVP8 dpin8 0 0 vbench vbench dp8 sky130_fd_sc_hd__inv_8
XDRVN8 dnin8 0 0 vbench vbench dn8 sky130_fd_sc_hd__inv_8
VDPIN9 dpin9 0 pwl(0 {vdd} {tset+9*tlevel+tlo/4-tedge/2} {vdd} {tset+9*tlevel+tlo/4+tedge/2} 0)
VDNIN9 dnin9 0 pwl(0 0 {tset+9*tlevel+tlo/4-tedge/2} 0 {tset+9*tlevel+tlo/4+tedge/2} {vdd})
XDRVP9 dpin9 0 0 vbench vbench dp9 sky130_fd_sc_hd__inv_8
XDRVN9 dnin9 0 0 vbench vbench dn9 sky130_fd_sc_hd__inv_8
VDPIN10 dpin10 0 pwl(0 {vdd} {tset+10*tlevel+tlo/4-tedge/2} {vdd} {tset+10*tlevel+tlo/4+tedge/2} 0)
VDNIN10 dnin10 0 pwl(0 0 {tset+10*tlevel+tlo/4-tedge/2} 0 {tset+10*tlevel+tlo/4+tedge/2} {vdd})
XDRVP10 dpin10 0 0 vbench vbench dp10 sky130_fd_sc_hd__inv_8
XDRVN10 dnin10 0 0 vbench vbench dn10 sky130_fd_sc_hd__inv_8
VDPIN11 dpin11 0 pwl(0 {vdd} {tset+11*tlevel+tlo/4-tedge/2} {vdd} {tset+11*tlevel+tlo/4+tedge/2} 0)
VDNIN11 dnin11 0 pwl(0 0 {tset+11*tlevel+tlo/4-tedge/2} 0 {tset+11*tlevel+tlo/4+tedge/2} {vdd})
XDRVP11 dpin11 0 0 vbench vbench dp11 sky130_fd_sc_hd__inv_8
XDRVN11 dnin11 0 0 vbench vbench dn11 sky130_fd_sc_hd__inv_8
VDPIN12 dpin12 0 pwl(0 {vdd} {tset+12*tlevel+tlo/4-tedge/2} {vdd} {tset+12*tlevel+tlo/4+tedge/2} 0)
VDNIN12 dnin12 0 pwl(0 0 {tset+12*tlevel+tlo/4-tedge/2} 0 {tset+12*tlevel+tlo/4+tedge/2} {vdd})
XDRVP12 dpin12 0 0 vbench vbench dp12 sky130_fd_sc_hd__inv_8
XDRVN12 dnin12 0 0 vbench vbench dn12 sky130_fd_sc_hd__inv_8
VDPIN13 dpin13 0 pwl(0 {vdd} {tset+13*tlevel+tlo/4-tedge/2} {vdd} {tset+13*tlevel+tlo/4+tedge/2} 0)
VDNIN13 dnin13 0 pwl(0 0 {tset+13*tlevel+tlo/4-tedge/2} 0 {tset+13*tlevel+tlo/4+tedge/2} {vdd})
XDRVP13 dpin13 0 0 vbench vbench dp13 sky130_fd_sc_hd__inv_8
XDRVN13 dnin13 0 0 vbench vbench dn13 sky130_fd_sc_hd__inv_8
VDPIN14 dpin14 0 pwl(0 {vdd} {tset+14*tlevel+tlo/4-tedge/2} {vdd} {tset+14*tlevel+tlo/4+tedge/2} 0)
VDNIN14 dnin14 0 pwl(0 0 {tset+14*tlevel+tlo/4-tedge/2} 0 {tset+14*tlevel+tlo/4+tedge/2} {vdd})
XDRVP14 dpin14 0 0 vbench vbench dp14 sky130_fd_sc_hd__inv_8
XDRVN14 dnin14 0 0 vbench vbench dn14 sky130_fd_sc_hd__inv_8

* ARRAY
XDUT outp outn lop lon dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 vbn vbc 0 pacmix_unary_array

* KLU solver: the same figures as ngspice's default Sparse 1.3 (feedthrough at tt, to six digits), 1.6x faster
.options klu
.tran 5p {tstop} 0 25p
.control
save v(outp) v(outn) v(lop) v(lon)
run
write array.raw
.endc
.end
