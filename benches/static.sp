* static: INL and DNL with the LO static (LOP high) and CLK low (latches transparent), from V(OUTP) - V(OUTN) settled at each
* of codes 0 to 255 in turn (D0..D18 through inv_1); post prints inl_lsb and dnl_lsb (endpoint fit).
.include $ROOT/benches/channel.sp
* No bench network: its 100 pF coupling draws no current at DC, but would take tens of ns to settle after each code.
.include $ROOT/benches/held.sp
.include $ROOT/build/stimuli/static.sp
.include $ROOT/benches/datadrivers.sp
* PSEUDO-TRANSIENT
* Backward Euler (gear, order 1) with the truncation-error control off (trtol): the steps double after
* each D edge up to a few hundred ns, where every capacitor's current has died out, so each hold ends
* on its code's operating point (a .dc sweep fell back to gmin stepping at most codes). bypass skips
* each device whose terminals have not moved, most of them at every step: half the time at tt, with
* the same levels within 2 uV (tt, and a mismatch sample).
.options klu method=gear maxord=1 trtol=1e6 bypass=1
.tran 1n {tstop} 0 {thold}
.control
save v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write static.raw
.endc
.end
