* latchtiming: the clock gate's CLK-to-CK delay and a retiming latch's setup and hold (D against CK rise) for the decoder's flow
* The clock gate drives its real load: 19 latches on CKB, the decoder's CK pin and the wire estimates of
* pacmix_core. One latch's D is moved by a bisection; a setup passes when Q has reached 90% of the new
* level 0.6 ns after CLK rise, a hold when Q never strays 10% of VDD from the old level.
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VPD pd 0 0

* CLOCK
* clkinv_8 into CLK as in the channel decks; first CLK rise at the pin near 1 ns, CLK then stays high
.param tclk=1n tedge=60p tdrv_clk=58p
VCLKIN clk_in 0 pwl(0 {vdd} {tclk-tdrv_clk-tedge/2} {vdd} {tclk-tdrv_clk+tedge/2} 0)
XDRVCLK clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkinv_8
XGATE clk pd ck ckb vdd 0 pacmix_clkgate
* the decoder's CK pin (one clkbuf_8 and its wire, 10 fF in the flow's final design) and the CK and
* CKB wires of pacmix_core
CCKLOAD ck 0 10f
CWCK ck 0 100f
CWCKB ckb 0 100f

* LATCH UNDER TEST
* D from inv_1 as in the channel decks; dpol = 1 moves D from 0 to 1, dpol = 0 from 1 to 0, at tdata
* from the CLK pin's rise (the source leads by the driver's 70 ps)
.param dpol=1 tdata=0 tdrv_d=70p
VDIN din 0 pwl(0 {vdd*dpol} {tclk+tdata-tdrv_d-tedge/2} {vdd*dpol} {tclk+tdata-tdrv_d+tedge/2} {vdd*(1-dpol)})
XDRVD din 0 0 vbench vbench dout sky130_fd_sc_hd__inv_1
VAD dout d 0
XL0 d ckb q qb vdd 0 pacmix_latch
* a unary cell's data pair gate (40/0.15) and 8 fF of wire on each side
CQ q 0 70f
CQB qb 0 70f

* the other 18 latches, on CKB only
VDHELD dheld 0 0
XL1 dheld ckb q1 qb1 vdd 0 pacmix_latch
XL2 dheld ckb q2 qb2 vdd 0 pacmix_latch
XL3 dheld ckb q3 qb3 vdd 0 pacmix_latch
XL4 dheld ckb q4 qb4 vdd 0 pacmix_latch
XL5 dheld ckb q5 qb5 vdd 0 pacmix_latch
XL6 dheld ckb q6 qb6 vdd 0 pacmix_latch
XL7 dheld ckb q7 qb7 vdd 0 pacmix_latch
XL8 dheld ckb q8 qb8 vdd 0 pacmix_latch
XL9 dheld ckb q9 qb9 vdd 0 pacmix_latch
XL10 dheld ckb q10 qb10 vdd 0 pacmix_latch
XL11 dheld ckb q11 qb11 vdd 0 pacmix_latch
XL12 dheld ckb q12 qb12 vdd 0 pacmix_latch
XL13 dheld ckb q13 qb13 vdd 0 pacmix_latch
XL14 dheld ckb q14 qb14 vdd 0 pacmix_latch
XL15 dheld ckb q15 qb15 vdd 0 pacmix_latch
XL16 dheld ckb q16 qb16 vdd 0 pacmix_latch
XL17 dheld ckb q17 qb17 vdd 0 pacmix_latch
XL18 dheld ckb q18 qb18 vdd 0 pacmix_latch

.csparam vdd_cs={vdd}
.csparam tclk_cs={tclk}
.tran 5p 3n
.control
* Control vectors live in the const plot, which every run's plot reads; each run's measures reach
* them through shell variables, since a let in a run's plot is lost with the next run.
set nolegend
setplot const
let half = vdd_cs / 2
let lo10 = 0.1 * vdd_cs
let hi90 = 0.9 * vdd_cs
let tsettle = tclk_cs + 0.6e-9
let tend = 2.9e-9

* CLOCK GATE AND D PIN: D far ahead of CK
alterparam tdata = -0.6e-9
reset
save v(clk) v(ck) v(d) v(q) i(vad)
run
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_ck when v(ck)=$&half rise=1
meas tran ck10 when v(ck)=$&lo10 rise=1
meas tran ck90 when v(ck)=$&hi90 rise=1
* charge into D over its rising edge: the latch's input capacitance
meas tran d_start when v(d)=$&lo10 rise=1
let d_from = d_start - 0.2e-9
let d_to = d_start + 0.6e-9
meas tran qd integ i(vad) from=$&d_from to=$&d_to
let gate_delay_ns = (t_ck - t_clk) * 1e9
let ck_rise_ps = (ck90 - ck10) * 1e12
let d_cap_ff = abs(qd) / vdd_cs * 1e15
echo "gate_delay_ns = $&gate_delay_ns"
echo "ck_rise_ps = $&ck_rise_ps"
echo "latch_d_cap_ff = $&d_cap_ff"
destroy
setplot const

* BISECTIONS
* kind 0: setup (D early passes), kind 1: hold (D late passes), for D falling (pol 0) and rising
* (pol 1). tdata spans -0.6 to +0.6 ns from the CLK pin's rise: 10 halvings leave 1.2 ps.
let kind = 0
while kind < 2
  let pol = 0
  while pol < 2
    alterparam dpol = $&pol
    let early = -0.6e-9
    let late = 0.6e-9
    let found = -1
    let step = 0
    while step < 10
      let mid = (early + late) / 2
      alterparam tdata = $&mid
      reset
      run
      meas tran q_at find v(q) at=$&tsettle
      meas tran q_max max v(q) from=$&tclk_cs to=$&tend
      meas tran q_min min v(q) from=$&tclk_cs to=$&tend
      meas tran t_dmid when v(d)=$&half cross=1
      meas tran t_ckmid when v(ck)=$&half rise=1
      set q_at = "$&q_at"
      set q_max = "$&q_max"
      set q_min = "$&q_min"
      set t_dmid = "$&t_dmid"
      set t_ckmid = "$&t_ckmid"
      destroy
      setplot const
      let good = 0
      if kind = 0
        if abs($q_at - vdd_cs * pol) < lo10
          let good = 1
        end
      else
        if pol = 0
          if $q_min > hi90
            let good = 1
          end
        else
          if $q_max < lo10
            let good = 1
          end
        end
      end
      if kind = 0
        if good = 1
          let early = mid
          let found = $t_ckmid - $t_dmid
        else
          let late = mid
        end
      else
        if good = 1
          let late = mid
          let found = $t_dmid - $t_ckmid
        else
          let early = mid
        end
      end
      let step = step + 1
    end
    if found = -1
      echo "latchtiming: no passing D edge in the search range (kind $&kind, polarity $&pol)"
      quit 1
    end
    if kind = 0
      if pol = 0
        let setup_fall = found
      else
        let setup_rise = found
      end
    else
      if pol = 0
        let hold_fall = found
      else
        let hold_rise = found
      end
    end
    let pol = pol + 1
  end
  let kind = kind + 1
end

* a setup or hold over both D edges, from the CK pin's rise
let setup_fall_ps = setup_fall * 1e12
let setup_rise_ps = setup_rise * 1e12
let hold_fall_ps = hold_fall * 1e12
let hold_rise_ps = hold_rise * 1e12
let setup_ps = setup_fall_ps
if setup_rise_ps > setup_ps
  let setup_ps = setup_rise_ps
end
let hold_ps = hold_fall_ps
if hold_rise_ps > hold_ps
  let hold_ps = hold_rise_ps
end
echo "latch_setup_ps = $&setup_ps"
echo "latch_hold_ps = $&hold_ps"
echo "latch_setup_d_fall_ps = $&setup_fall_ps"
echo "latch_setup_d_rise_ps = $&setup_rise_ps"
echo "latch_hold_d_fall_ps = $&hold_fall_ps"
echo "latch_hold_d_rise_ps = $&hold_rise_ps"
.endc
.end
