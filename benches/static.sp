* static: INL and DNL with the LO static (LOP high) and CLK low (latches transparent), from V(OUTP) - V(OUTN) at the end of
* each hold of a staircase of codes 0 to 255 (D0..D18 through inv_1); post prints inl_lsb and dnl_lsb (endpoint fit).
.include $ROOT/benches/channel.sp
* No bench network: its 100 pF coupling draws no current at DC, but would take tens of ns to settle after each code.
.include $ROOT/benches/held.sp
.include $ROOT/build/stimuli/static.sp
.include $ROOT/benches/datadrivers.sp
* KLU solver: the same figures as ngspice's default Sparse 1.3 (feedthrough at tt, to six digits), 1.6x faster
.options klu
* Largest step a whole hold, so that the steps grow from each code's settling to the next edge (the default is 10 ps).
.tran 10p {tstop} 0 {thold}
.control
save v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write static.raw
.endc
.end
