* noise: .noise estimate at the 100 ohm load, 880 to 920 MHz, code 128, LO static, plus the cells' and bias's baseband noise
* translated by the square LO; leaves out the quad's noise while it crosses, the drivers' jitter and noise folded from LO harmonics.
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/benches/held.sp
.include $ROOT/benches/heldcode.sp
VCODE code 0 128
* Test current for the transimpedances by .ac, and the noise analyses' input: zero at DC.
IOUTAC outp outn dc 0 ac 1
.control
* carrier band with the LO static
noise v(load) IOUTAC lin 41 880meg 920meg
setplot noise1
write noise.raw
* baseband at the offsets: the cells' and bias's current noise across the loads and network
noise v(outp,outn) IOUTAC lin 21 1meg 21meg
setplot noise3
set appendwrite
write noise.raw
* transimpedances from the differential output current
ac lin 21 1meg 21meg
write noise.raw v(outp) v(outn)
ac lin 41 880meg 920meg
write noise.raw v(load)
.endc
.end
