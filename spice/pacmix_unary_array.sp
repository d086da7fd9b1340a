* pacmix_unary_array: the 15 unary (k=16) mixing-DAC cells of the I channel with estimated wire loads
* Cell i takes thermometer bit T[i] as DPi/DNi. The dummy cells around the array exist in the layout only
* (layout/pacmix_unary_array.tcl); they carry no current and are not in this netlist. The wire loads below
* are first estimates for a drawn array: 15 cells in a row inside a dummy ring, 15 um pitch (17 x 15 =
* 255 um), common-centroid current sources, a balanced LO tree; they go once the array is extracted. Caps
* from the kit's Magic values to substrate: met2 17.5 aF/um2 + 37.8 aF/um edge, met3 12.4 aF/um2 + 41 aF/um.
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
* LOP, LON: equal-length 1-D tree on met3, 1 um wide, to 16 taps: 4 levels x 8 pitches = 480 um across plus
* about 150 um of risers, 630 um: 8 fF area + 52 fF edge; plus about 40 fF side coupling to the other phase
* and neighbours, lumped to VSS. 100 fF a phase (the 15 cells' gates add 15 x 54 fF = 0.81 pF).
cwlop LOP VSS 100f
cwlon LON VSS 100f
* OUTP, OUTN: symmetric buses on met3, 4 um wide for 12 mA, 255 um, plus 15 drops of 2 x 15 um:
* 1470 um2 x 12.4 aF = 18 fF, 960 um of edge x 41 aF = 39 fF, with vias about 60 fF a side.
cwoutp OUTP VSS 60f
cwoutn OUTN VSS 60f
* VBN, VBC: met2, 1 um wide, 255 um along the array plus 15 drops of 10 um, 405 um: 7 fF area + 31 fF
* edge, about 40 fF each (small beside the 15 current-source gates, about 6 pF on VBN).
cwvbn VBN VSS 40f
cwvbc VBC VSS 40f
* VBC decoupling above the source row (D2): 4 MIM units of 20 x 20 um, 0.81 pF each (2 fF/um2 less
* the edge trim), 3.2 pF beside the cascodes' 4 pF of gate; VBN takes none (P2).
xcvbc0 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
xcvbc1 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
xcvbc2 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
xcvbc3 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
.ends pacmix_unary_array
