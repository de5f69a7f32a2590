rhizodelta first-integrator transfer time for steps to +0.6 V and -0.6 V
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice

.param period=195.3125n reset_cycles=8 cycles=6
.param tstop={(reset_cycles+cycles)*period+2n}

* supply through 1 ohm, references through 10 ohm with 1 nF
vsup supply 0 {vdd}
rsup supply VDD 1
vrefp refp 0 {vcm+vref/2}
rrefp refp VREFP 10
crefp VREFP 0 1n
vrefn refn 0 {vcm-vref/2}
rrefn refn VREFN 10
crefn VREFN 0 1n

* input and bit per cycle: y1 ends near +0.1, +0.3, 0, -0.35 and -0.7 V, then holds -0.7 V (u equal to the dac)
* so that the target 0.1 V from the preset level is met in both chop states (inputs through 100 ohm, 10 pF)
vinp inp_src 0 pwl(0.0000n {vcm+(-0.8)/2} 1562.5000n {vcm+(-0.8)/2} 1563.0000n {vcm+(-0.8)/2} 1757.8125n {vcm+(-0.8)/2} 1758.3125n {vcm+(0.0)/2} 1953.1250n {vcm+(0.0)/2} 1953.6250n {vcm+(0.8)/2} 2148.4375n {vcm+(0.8)/2} 2148.9375n {vcm+(0.8)/2} 2343.7500n {vcm+(0.8)/2} 2344.2500n {vcm+(0.8)/2} 2539.0625n {vcm+(0.8)/2} 2539.5625n {vcm+(-0.8)/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(0.0000n {vcm-(-0.8)/2} 1562.5000n {vcm-(-0.8)/2} 1563.0000n {vcm-(-0.8)/2} 1757.8125n {vcm-(-0.8)/2} 1758.3125n {vcm-(0.0)/2} 1953.1250n {vcm-(0.0)/2} 1953.6250n {vcm-(0.8)/2} 2148.4375n {vcm-(0.8)/2} 2148.9375n {vcm-(0.8)/2} 2343.7500n {vcm-(0.8)/2} 2344.2500n {vcm-(0.8)/2} 2539.0625n {vcm-(0.8)/2} 2539.5625n {vcm-(-0.8)/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock, reset and the quantizer's bit through 50 ohm, 0.5 ns edges; the bit moves 3 ns after mid-period,
* as the quantizer's own output does, never under a first-stage transfer
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50
vbit bit_src 0 pwl(0.0000n {vdd} 1663.1562n {vdd} 1663.6562n {vdd} 1858.4688n {vdd} 1858.9688n {vdd} 2053.7812n {vdd} 2054.2812n {0} 2249.0938n {0} 2249.5938n {0} 2444.4062n {0} 2444.9062n {0})
rbit bit_src V 50
vbitb bitb_src 0 pwl(0.0000n {0} 1663.1562n {0} 1663.6562n {0} 1858.4688n {0} 1858.9688n {0} 2053.7812n {0} 2054.2812n {vdd} 2249.0938n {vdd} 2249.5938n {vdd} 2444.4062n {vdd} 2444.9062n {vdd})
rbitb bitb_src VB 50

* first stage with its clocks and bias, loaded by the second stage
xclk VDD 0 CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen
xint1 VDD 0 INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET1 Y1P Y1N S1 S1B cbsc_int1
xint2 VDD 0 Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1B PH1D PH2 PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET2 Y2P Y2N S2 S2B cbsc_int2
cquant1 Y2P 0 10f
cquant2 Y2N 0 10f

.save v(PH2) v(xint1.P) v(xint1.EQ) v(xint1.CHOP) v(xint1.E1) v(xint1.E2) v(xint1.VGP) v(xint1.VGN) v(Y1P) v(Y1N) v(supply)
* klu factors this matrix about a fifth faster than sparse 1.3
.options klu
.tran 0.2n {tstop}

.control
set num_threads=1
run
let vgd = v(xint1.vgp) - v(xint1.vgn)
let y1d = v(y1p) - v(y1n)
let period = 195.3125e-9
let first = 8
let vdd_now = v(supply)[0]
let half = vdd_now / 2
echo "cycle,t_ns,p_ns,e1_ns,e2_ns,delay1_ns,delay2_ns,y1,done,chop" > samples.csv
let k = 0
while k < 6
  let start = (first + k) * period
  let t0 = start + period / 2
  let t1 = start + period
  let tph = -1
  let tp = -1
  let te1r = -1
  let te1f = -1
  let te2f = -1
  let tx1 = -1
  let tx2 = -1
  let y1k = -1000
  let chopk = -1
  meas tran tph when v(ph2)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tp when v(xint1.p)=$&half fall=1 from=$&t0 to=$&t1
  meas tran te1r when v(xint1.e1)=$&half rise=1 from=$&t0 to=$&t1
  meas tran te1f when v(xint1.e1)=$&half fall=1 from=$&t0 to=$&t1
  meas tran te2f when v(xint1.e2)=$&half fall=1 from=$&t0 to=$&t1
  meas tran tx1 when vgd=0 rise=1 from=$&te1r to=$&t1
  meas tran tx2 when vgd=0 fall=1 from=$&tx1 to=$&t1
  let tend = t1 - 2e-9
  meas tran y1k find y1d at=$&tend
  meas tran chopk find v(xint1.chop) at=$&t0
  let tt = (te2f - tph) * 1e9
  let pw = (tp - tph) * 1e9
  let e1w = (te1f - te1r) * 1e9
  let e2w = (te2f - te1f) * 1e9
  let d1 = (te1f - tx1) * 1e9
  let d2 = (te2f - tx2) * 1e9
  let done = 1

* a fine ramp still running at the phase edge has taken the whole phase
  if te2f < 0
    let tt = (t1 - tph) * 1e9
    let e2w = -1
    let d2 = -1
    let done = 0
  end
  if tx1 < 0
    let d1 = -1
  end
  if tx2 < 0
    let d2 = -1
  end
  let chopbit = chopk gt half
  echo "$&k,$&tt,$&pw,$&e1w,$&e2w,$&d1,$&d2,$&y1k,$&done,$&chopbit" >> samples.csv
  let k = k + 1
end
.endc
.end
