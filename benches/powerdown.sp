* powerdown: PD high from t = 0, LO and CLK running and CODE changing, a short run that parks CK, then PD high with LO and CLK
* stopped; post prints the mean current of VDD and the input pins over the last 20 CLK periods of the first run (ipd_ua) and
* of the third (ipd_static_ua), each once two successive 20-period windows agree, the current into IREF over the
* first run's same windows (iref_ua, the reference that ipd_ua leaves out), and PD to CK parked high (ck_park_ns).
.include $ROOT/benches/channel.sp
.include $ROOT/benches/network.sp
XNET outp outn load 0 pacmix_balun
.include $ROOT/build/stimuli/powerdown.sp
.include $ROOT/benches/drivers.sp
* park = 1: PD low through a short active lead-in, rising in the middle of CLK low.
.param park=0
.csparam stop_park={tstop_park}
.csparam stop={tstop}
VPD pd_in 0 pwl(0 {vdd*(1-park)} {tpd_rise-tedge_pd/2} {vdd*(1-park)} {tpd_rise+tedge_pd/2} {vdd})
* CHARGE INTEGRATORS
* ngspice restarts its integration with backward Euler after every source corner, so a trapezoid of
* the saved currents misreads each edge's charge: at ff_hot it gave VDD 0.35 uA and the pins -0.40 uA
* for 0.13 and 0.00 uA. These 1 pF capacitors integrate VDD's current and the pins' (ngspice's
* signs) by the devices' own method.
BQVDD 0 qvdd I=i(vdd)
CQVDD qvdd 0 1p
RQVDD qvdd 0 1e12
BQPINS 0 qpins I=i(valop)+i(valon)+i(vaclk)+i(vapd)+i(vad0)+i(vad1)+i(vad2)+i(vad3)+i(vad4)+i(vad5)+i(vad6)+i(vad7)+i(vad8)+i(vad9)+i(vad10)+i(vad11)+i(vad12)+i(vad13)+i(vad14)+i(vad15)+i(vad16)+i(vad17)+i(vad18)
CQPINS qpins 0 1p
RQPINS qpins 0 1e12
.ic v(qvdd)=0 v(qpins)=0
* KLU solver: the same figures as ngspice's default Sparse 1.3 (feedthrough at tt, to six digits), 1.6x faster
.options klu
.tran 10p {tstop} 0 20p
.control
save v(qvdd) v(qpins) i(vdd) i(valop) i(valon) i(vaclk) i(vapd) i(vairef) i(vad0) i(vad1) i(vad2) i(vad3) i(vad4) i(vad5) i(vad6) i(vad7) i(vad8) i(vad9) i(vad10) i(vad11) i(vad12) i(vad13) i(vad14) i(vad15) i(vad16) i(vad17) i(vad18) v(pd) v(ck) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18)
run
write powerdown.raw
alterparam park=1
reset
tran 5p $&stop_park 0 10p
set appendwrite
write powerdown.raw
* static leakage: no edge, so the steps grow to 1 ns at once
alterparam park=0
alterparam clocks_stopped=1
reset
tran 10p $&stop 0 1n
write powerdown.raw
.endc
.end
