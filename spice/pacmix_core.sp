* pacmix_core: the Pacmix I channel below the decoder: clock gate, 19 retiming latches, LO driver,
* bias, the 15-cell unary array, 4 binary cells and the output loads (hand-written level above the leaves).
* D0..D14 = T0..T14 (unary, thermometer), D15..D18 = B0..B3 (binary, k = 1, 2, 4, 8), from the decoder's
* output register; each latch passes its bit to its cell at CK fall (design review R6).
.include pacmix_unary_array.sp
.subckt pacmix_core VDD VSS IREF PD CLK LO_P LO_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 CK OUTP OUTN
* CK = CLK or PD: parked high in power-down, latches opaque (R2). CK also clocks the decoder.
xclk CLK PD CK CKB VDD VSS pacmix_clkgate
xlo LO_P LO_N PD LOP LON VDD VSS pacmix_lodrv
xbias IREF PD VBN VBC VDD VSS pacmix_bias
xload VDD OUTP OUTN pacmix_load
xl0 D0 CKB Q0 QB0 VDD VSS pacmix_latch
xl1 D1 CKB Q1 QB1 VDD VSS pacmix_latch
xl2 D2 CKB Q2 QB2 VDD VSS pacmix_latch
xl3 D3 CKB Q3 QB3 VDD VSS pacmix_latch
xl4 D4 CKB Q4 QB4 VDD VSS pacmix_latch
xl5 D5 CKB Q5 QB5 VDD VSS pacmix_latch
xl6 D6 CKB Q6 QB6 VDD VSS pacmix_latch
xl7 D7 CKB Q7 QB7 VDD VSS pacmix_latch
xl8 D8 CKB Q8 QB8 VDD VSS pacmix_latch
xl9 D9 CKB Q9 QB9 VDD VSS pacmix_latch
xl10 D10 CKB Q10 QB10 VDD VSS pacmix_latch
xl11 D11 CKB Q11 QB11 VDD VSS pacmix_latch
xl12 D12 CKB Q12 QB12 VDD VSS pacmix_latch
xl13 D13 CKB Q13 QB13 VDD VSS pacmix_latch
xl14 D14 CKB Q14 QB14 VDD VSS pacmix_latch
xl15 D15 CKB Q15 QB15 VDD VSS pacmix_latch
xl16 D16 CKB Q16 QB16 VDD VSS pacmix_latch
xl17 D17 CKB Q17 QB17 VDD VSS pacmix_latch
xl18 D18 CKB Q18 QB18 VDD VSS pacmix_latch
xarr OUTP OUTN LOP LON Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 VBN VBC VSS pacmix_unary_array
xb0 OUTP OUTN LOP LON Q15 QB15 VBN VBC VSS pacmix_cell k=1
xb1 OUTP OUTN LOP LON Q16 QB16 VBN VBC VSS pacmix_cell k=2
xb2 OUTP OUTN LOP LON Q17 QB17 VBN VBC VSS pacmix_cell k=4
xb3 OUTP OUTN LOP LON Q18 QB18 VBN VBC VSS pacmix_cell k=8
* Wire estimates until the core is drawn: the binary cells sit at one end of the unary array, about
* 60 um of LO, output and bias wiring beyond it (0.2 fF/um on metal 2 to 4).
cwlop LOP VSS 12f
cwlon LON VSS 12f
cwop OUTP VSS 12f
cwon OUTN VSS 12f
* Wire estimates on metal 2 at 0.2 fF/um until the core is drawn (design review D5).
* CK: a 300 um spine to the decoder; CKB: the spine plus 19 drops of 10 um to the latches, 490 um:
* 100 fF each, as first estimated.
cwck CK VSS 100f
cwckb CKB VSS 100f
* Q, QB: 19 runs of about 40 um from each latch to its cell's data pair: 8 fF each.
cwq0 Q0 VSS 8f
cwq1 Q1 VSS 8f
cwq2 Q2 VSS 8f
cwq3 Q3 VSS 8f
cwq4 Q4 VSS 8f
cwq5 Q5 VSS 8f
cwq6 Q6 VSS 8f
cwq7 Q7 VSS 8f
cwq8 Q8 VSS 8f
cwq9 Q9 VSS 8f
cwq10 Q10 VSS 8f
cwq11 Q11 VSS 8f
cwq12 Q12 VSS 8f
cwq13 Q13 VSS 8f
cwq14 Q14 VSS 8f
cwq15 Q15 VSS 8f
cwq16 Q16 VSS 8f
cwq17 Q17 VSS 8f
cwq18 Q18 VSS 8f
cwqb0 QB0 VSS 8f
cwqb1 QB1 VSS 8f
cwqb2 QB2 VSS 8f
cwqb3 QB3 VSS 8f
cwqb4 QB4 VSS 8f
cwqb5 QB5 VSS 8f
cwqb6 QB6 VSS 8f
cwqb7 QB7 VSS 8f
cwqb8 QB8 VSS 8f
cwqb9 QB9 VSS 8f
cwqb10 QB10 VSS 8f
cwqb11 QB11 VSS 8f
cwqb12 QB12 VSS 8f
cwqb13 QB13 VSS 8f
cwqb14 QB14 VSS 8f
cwqb15 QB15 VSS 8f
cwqb16 QB16 VSS 8f
cwqb17 QB17 VSS 8f
cwqb18 QB18 VSS 8f
* VBN, VBC: about 100 um from the bias to the array's end: 20 fF each.
cwvbn VBN VSS 20f
cwvbc VBC VSS 20f
* PD: about 300 um across the core to the clock gate, LO driver and bias: 60 fF.
cwpd PD VSS 60f
.ends pacmix_core
