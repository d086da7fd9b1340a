* static: INL and DNL with the LO static (LOP high) and CLK low (latches transparent), from V(OUTP) - V(OUTN)
* over a .dc sweep of all 256 codes, pins through their drivers' resistance; post prints inl_lsb and dnl_lsb (endpoint fit).
.include $ROOT/benches/channel.sp
.include $ROOT/benches/held.sp
.include $ROOT/benches/heldcode.sp
VCODE code 0 0
.dc VCODE 0 255 1
.control
save v(outp) v(outn)
run
write static.raw
.endc
.end
