rhizodelta first-integrator undershoot at nine output levels from -0.6 V to +0.6 V
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice

.param period=195.3125n reset_cycles=8 cycles=10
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

* input and bit per cycle: y1 steps to -0.4 and -0.6 V, then up by 0.15 V to +0.6 V (inputs through 100 ohm, 10 pF)
vinp inp_src 0 pwl(0.0000n {vcm+(0.8)/2} 1562.5000n {vcm+(0.8)/2} 1563.0000n {vcm+(0.8)/2} 1757.8125n {vcm+(0.8)/2} 1758.3125n {vcm+(0.0)/2} 1953.1250n {vcm+(0.0)/2} 1953.6250n {vcm+(0.2)/2} 2148.4375n {vcm+(0.2)/2} 2148.9375n {vcm+(0.2)/2} 2343.7500n {vcm+(0.2)/2} 2344.2500n {vcm+(0.2)/2} 2539.0625n {vcm+(0.2)/2} 2539.5625n {vcm+(0.2)/2} 2734.3750n {vcm+(0.2)/2} 2734.8750n {vcm+(0.2)/2} 2929.6875n {vcm+(0.2)/2} 2930.1875n {vcm+(0.2)/2} 3125.0000n {vcm+(0.2)/2} 3125.5000n {vcm+(0.2)/2} 3320.3125n {vcm+(0.2)/2} 3320.8125n {vcm+(0.2)/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(0.0000n {vcm-(0.8)/2} 1562.5000n {vcm-(0.8)/2} 1563.0000n {vcm-(0.8)/2} 1757.8125n {vcm-(0.8)/2} 1758.3125n {vcm-(0.0)/2} 1953.1250n {vcm-(0.0)/2} 1953.6250n {vcm-(0.2)/2} 2148.4375n {vcm-(0.2)/2} 2148.9375n {vcm-(0.2)/2} 2343.7500n {vcm-(0.2)/2} 2344.2500n {vcm-(0.2)/2} 2539.0625n {vcm-(0.2)/2} 2539.5625n {vcm-(0.2)/2} 2734.3750n {vcm-(0.2)/2} 2734.8750n {vcm-(0.2)/2} 2929.6875n {vcm-(0.2)/2} 2930.1875n {vcm-(0.2)/2} 3125.0000n {vcm-(0.2)/2} 3125.5000n {vcm-(0.2)/2} 3320.3125n {vcm-(0.2)/2} 3320.8125n {vcm-(0.2)/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock, reset and the quantizer's bit through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50
vbit bit_src 0 pwl(0.0000n {0} 1562.5000n {0} 1563.0000n {0} 1757.8125n {0} 1758.3125n {0} 1953.1250n {0} 1953.6250n {vdd} 2148.4375n {vdd} 2148.9375n {vdd} 2343.7500n {vdd} 2344.2500n {vdd} 2539.0625n {vdd} 2539.5625n {vdd} 2734.3750n {vdd} 2734.8750n {vdd} 2929.6875n {vdd} 2930.1875n {vdd} 3125.0000n {vdd} 3125.5000n {vdd} 3320.3125n {vdd} 3320.8125n {vdd})
rbit bit_src V 50
vbitb bitb_src 0 pwl(0.0000n {vdd} 1562.5000n {vdd} 1563.0000n {vdd} 1757.8125n {vdd} 1758.3125n {vdd} 1953.1250n {vdd} 1953.6250n {0} 2148.4375n {0} 2148.9375n {0} 2343.7500n {0} 2344.2500n {0} 2539.0625n {0} 2539.5625n {0} 2734.3750n {0} 2734.8750n {0} 2929.6875n {0} 2930.1875n {0} 3125.0000n {0} 3125.5000n {0} 3320.3125n {0} 3320.8125n {0})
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

.save v(xint1.E1) v(xint1.E2) v(xint1.VGP) v(xint1.VGN) v(Y1P) v(Y1N) v(supply)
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
echo "cycle,vg,y1,slope" > samples.csv
let k = 0
while k < 10
  let start = (first + k) * period
  let t0 = start + period / 2
  let t1 = start + period
  let tend = t1 - 2e-9
  let vgk = -1000
  let y1k = -1000
  let te1f = -1
  let te2f = -1
  let slope = 0
  meas tran vgk find vgd at=$&tend
  meas tran y1k find y1d at=$&tend
  meas tran te1f when v(xint1.e1)=$&half fall=1 from=$&t0 to=$&t1
  meas tran te2f when v(xint1.e2)=$&half fall=1 from=$&t0 to=$&t1
  let ta = te1f + 0.25 * (te2f - te1f)
  let tb = te1f + 0.75 * (te2f - te1f)
  meas tran ya find v(y1p) at=$&ta
  meas tran yb find v(y1p) at=$&tb
  let slope = (yb - ya) / (tb - ta) * 1e-6
  echo "$&k,$&vgk,$&y1k,$&slope" >> samples.csv
  let k = k + 1
end
let tfrom = first * period
let tto = (first + 10) * period
meas tran vgpmin min v(xint1.vgp) from=$&tfrom to=$&tto
meas tran vgnmin min v(xint1.vgn) from=$&tfrom to=$&tto
let vgmin = vgpmin
if vgnmin < vgmin
  let vgmin = vgnmin
end
* cf / (cf + cs + cp), with the detector input (110 ff) and 35 ff of wiring and switch drains in cp
echo "feedback_ratio = 0.777" > values.txt
echo "vg_min = $&vgmin" >> values.txt
.endc
.end
