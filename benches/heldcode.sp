* heldcode: D0..D18 held at the decoder's outputs for the code at node code (noise), each through
* inv_1's pull-up 5.3 kohm (the weaker side; its pull-down is 1.15 kohm).
* The decoder's outputs as functions of the code: T_i = (code >> 4) > i, B_j = bit j of the code.
BD0 dlevel0 0 V={vdd}*u(floor(v(code)/16+0.01)-0-0.5)
BD1 dlevel1 0 V={vdd}*u(floor(v(code)/16+0.01)-1-0.5)
BD2 dlevel2 0 V={vdd}*u(floor(v(code)/16+0.01)-2-0.5)
BD3 dlevel3 0 V={vdd}*u(floor(v(code)/16+0.01)-3-0.5)
BD4 dlevel4 0 V={vdd}*u(floor(v(code)/16+0.01)-4-0.5)
BD5 dlevel5 0 V={vdd}*u(floor(v(code)/16+0.01)-5-0.5)
BD6 dlevel6 0 V={vdd}*u(floor(v(code)/16+0.01)-6-0.5)
BD7 dlevel7 0 V={vdd}*u(floor(v(code)/16+0.01)-7-0.5)
BD8 dlevel8 0 V={vdd}*u(floor(v(code)/16+0.01)-8-0.5)
BD9 dlevel9 0 V={vdd}*u(floor(v(code)/16+0.01)-9-0.5)
BD10 dlevel10 0 V={vdd}*u(floor(v(code)/16+0.01)-10-0.5)
BD11 dlevel11 0 V={vdd}*u(floor(v(code)/16+0.01)-11-0.5)
BD12 dlevel12 0 V={vdd}*u(floor(v(code)/16+0.01)-12-0.5)
BD13 dlevel13 0 V={vdd}*u(floor(v(code)/16+0.01)-13-0.5)
BD14 dlevel14 0 V={vdd}*u(floor(v(code)/16+0.01)-14-0.5)
BD15 dlevel15 0 V={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.01))
BD16 dlevel16 0 V={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
BD17 dlevel17 0 V={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
BD18 dlevel18 0 V={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
RD0 dlevel0 d0 5.3k
RD1 dlevel1 d1 5.3k
RD2 dlevel2 d2 5.3k
RD3 dlevel3 d3 5.3k
RD4 dlevel4 d4 5.3k
RD5 dlevel5 d5 5.3k
RD6 dlevel6 d6 5.3k
RD7 dlevel7 d7 5.3k
RD8 dlevel8 d8 5.3k
RD9 dlevel9 d9 5.3k
RD10 dlevel10 d10 5.3k
RD11 dlevel11 d11 5.3k
RD12 dlevel12 d12 5.3k
RD13 dlevel13 d13 5.3k
RD14 dlevel14 d14 5.3k
RD15 dlevel15 d15 5.3k
RD16 dlevel16 d16 5.3k
RD17 dlevel17 d17 5.3k
RD18 dlevel18 d18 5.3k
