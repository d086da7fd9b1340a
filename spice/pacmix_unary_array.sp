* pacmix_unary_array: the 15 unary (k=16) mixing-DAC cells of the I channel and the VBC capacitor
* Cell i takes thermometer bit T[i] as DPi/DNi. Drawn in layout/pacmix_unary_array.tcl; the wire loads
* come from its extraction. Its dummy source halves have every terminal on VSS, so LVS drops them
* and they are not in this netlist.
* The leaf pacmix_cell is not included here: decks include it from build/netlists/ (signoff lists leaves).
.subckt pacmix_unary_array OUTP OUTN LOP LON
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14
+ VBN VBC VSS
xu0 OUTP OUTN LOP LON DP0 DN0 VBN VBC VSS pacmix_cell k=16
xu1 OUTP OUTN LOP LON DP1 DN1 VBN VBC VSS pacmix_cell k=16
xu2 OUTP OUTN LOP LON DP2 DN2 VBN VBC VSS pacmix_cell k=16
xu3 OUTP OUTN LOP LON DP3 DN3 VBN VBC VSS pacmix_cell k=16
xu4 OUTP OUTN LOP LON DP4 DN4 VBN VBC VSS pacmix_cell k=16
xu5 OUTP OUTN LOP LON DP5 DN5 VBN VBC VSS pacmix_cell k=16
xu6 OUTP OUTN LOP LON DP6 DN6 VBN VBC VSS pacmix_cell k=16
xu7 OUTP OUTN LOP LON DP7 DN7 VBN VBC VSS pacmix_cell k=16
xu8 OUTP OUTN LOP LON DP8 DN8 VBN VBC VSS pacmix_cell k=16
xu9 OUTP OUTN LOP LON DP9 DN9 VBN VBC VSS pacmix_cell k=16
xu10 OUTP OUTN LOP LON DP10 DN10 VBN VBC VSS pacmix_cell k=16
xu11 OUTP OUTN LOP LON DP11 DN11 VBN VBC VSS pacmix_cell k=16
xu12 OUTP OUTN LOP LON DP12 DN12 VBN VBC VSS pacmix_cell k=16
xu13 OUTP OUTN LOP LON DP13 DN13 VBN VBC VSS pacmix_cell k=16
xu14 OUTP OUTN LOP LON DP14 DN14 VBN VBC VSS pacmix_cell k=16
* VBC capacitor: 4 MIM units of 20 x 20 um (2 fF/um2, 3.2 pF), top plates on VSS; the 19 cascodes
* share no switching ripple (D2)
xcvbc0 VSS VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbc1 VSS VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbc2 VSS VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbc3 VSS VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends pacmix_unary_array
