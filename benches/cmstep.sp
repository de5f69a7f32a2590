rhizodelta first-integrator common-mode restore, step response at a short and a long coarse ramp
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice

.param period=195.3125n reset_cycles=12 cycles=35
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

* y1 held at -0.6 V (coarse ramp of a few ns) for 15 transfers, then at +0.6 V (the longest ramp of the swing)
vinp inp_src 0 pwl(
+ 0.0000n {vcm+(0.8)/2} 2343.7500n {vcm+(0.8)/2} 2344.2500n {vcm+(0.8)/2} 2539.0625n {vcm+(0.8)/2} 2539.5625n {vcm+(0.0)/2} 2734.3750n {vcm+(0.0)/2}
+ 2734.8750n {vcm+(-0.8)/2} 2929.6875n {vcm+(-0.8)/2} 2930.1875n {vcm+(-0.8)/2} 3125.0000n {vcm+(-0.8)/2} 3125.5000n {vcm+(-0.8)/2} 3320.3125n {vcm+(-0.8)/2}
+ 3320.8125n {vcm+(-0.8)/2} 3515.6250n {vcm+(-0.8)/2} 3516.1250n {vcm+(-0.8)/2} 3710.9375n {vcm+(-0.8)/2} 3711.4375n {vcm+(-0.8)/2} 3906.2500n {vcm+(-0.8)/2}
+ 3906.7500n {vcm+(-0.8)/2} 4101.5625n {vcm+(-0.8)/2} 4102.0625n {vcm+(-0.8)/2} 4296.8750n {vcm+(-0.8)/2} 4297.3750n {vcm+(-0.8)/2} 4492.1875n {vcm+(-0.8)/2}
+ 4492.6875n {vcm+(-0.8)/2} 4687.5000n {vcm+(-0.8)/2} 4688.0000n {vcm+(-0.8)/2} 4882.8125n {vcm+(-0.8)/2} 4883.3125n {vcm+(-0.8)/2} 5078.1250n {vcm+(-0.8)/2}
+ 5078.6250n {vcm+(-0.8)/2} 5273.4375n {vcm+(-0.8)/2} 5273.9375n {vcm+(-0.8)/2} 5468.7500n {vcm+(-0.8)/2} 5469.2500n {vcm+(-0.8)/2} 5664.0625n {vcm+(-0.8)/2}
+ 5664.5625n {vcm+(-0.8)/2} 5859.3750n {vcm+(-0.8)/2} 5859.8750n {vcm+(-0.8)/2} 6054.6875n {vcm+(-0.8)/2} 6055.1875n {vcm+(-0.8)/2} 6250.0000n {vcm+(-0.8)/2}
+ 6250.5000n {vcm+(0.8)/2} 6445.3125n {vcm+(0.8)/2} 6445.8125n {vcm+(0.8)/2} 6640.6250n {vcm+(0.8)/2} 6641.1250n {vcm+(0.8)/2} 6835.9375n {vcm+(0.8)/2}
+ 6836.4375n {vcm+(0.8)/2} 7031.2500n {vcm+(0.8)/2} 7031.7500n {vcm+(0.8)/2} 7226.5625n {vcm+(0.8)/2} 7227.0625n {vcm+(0.8)/2} 7421.8750n {vcm+(0.8)/2}
+ 7422.3750n {vcm+(0.8)/2} 7617.1875n {vcm+(0.8)/2} 7617.6875n {vcm+(0.8)/2} 7812.5000n {vcm+(0.8)/2} 7813.0000n {vcm+(0.8)/2} 8007.8125n {vcm+(0.8)/2}
+ 8008.3125n {vcm+(0.8)/2} 8203.1250n {vcm+(0.8)/2} 8203.6250n {vcm+(0.8)/2} 8398.4375n {vcm+(0.8)/2} 8398.9375n {vcm+(0.8)/2} 8593.7500n {vcm+(0.8)/2}
+ 8594.2500n {vcm+(0.8)/2} 8789.0625n {vcm+(0.8)/2} 8789.5625n {vcm+(0.8)/2} 8984.3750n {vcm+(0.8)/2} 8984.8750n {vcm+(0.8)/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(
+ 0.0000n {vcm-(0.8)/2} 2343.7500n {vcm-(0.8)/2} 2344.2500n {vcm-(0.8)/2} 2539.0625n {vcm-(0.8)/2} 2539.5625n {vcm-(0.0)/2} 2734.3750n {vcm-(0.0)/2}
+ 2734.8750n {vcm-(-0.8)/2} 2929.6875n {vcm-(-0.8)/2} 2930.1875n {vcm-(-0.8)/2} 3125.0000n {vcm-(-0.8)/2} 3125.5000n {vcm-(-0.8)/2} 3320.3125n {vcm-(-0.8)/2}
+ 3320.8125n {vcm-(-0.8)/2} 3515.6250n {vcm-(-0.8)/2} 3516.1250n {vcm-(-0.8)/2} 3710.9375n {vcm-(-0.8)/2} 3711.4375n {vcm-(-0.8)/2} 3906.2500n {vcm-(-0.8)/2}
+ 3906.7500n {vcm-(-0.8)/2} 4101.5625n {vcm-(-0.8)/2} 4102.0625n {vcm-(-0.8)/2} 4296.8750n {vcm-(-0.8)/2} 4297.3750n {vcm-(-0.8)/2} 4492.1875n {vcm-(-0.8)/2}
+ 4492.6875n {vcm-(-0.8)/2} 4687.5000n {vcm-(-0.8)/2} 4688.0000n {vcm-(-0.8)/2} 4882.8125n {vcm-(-0.8)/2} 4883.3125n {vcm-(-0.8)/2} 5078.1250n {vcm-(-0.8)/2}
+ 5078.6250n {vcm-(-0.8)/2} 5273.4375n {vcm-(-0.8)/2} 5273.9375n {vcm-(-0.8)/2} 5468.7500n {vcm-(-0.8)/2} 5469.2500n {vcm-(-0.8)/2} 5664.0625n {vcm-(-0.8)/2}
+ 5664.5625n {vcm-(-0.8)/2} 5859.3750n {vcm-(-0.8)/2} 5859.8750n {vcm-(-0.8)/2} 6054.6875n {vcm-(-0.8)/2} 6055.1875n {vcm-(-0.8)/2} 6250.0000n {vcm-(-0.8)/2}
+ 6250.5000n {vcm-(0.8)/2} 6445.3125n {vcm-(0.8)/2} 6445.8125n {vcm-(0.8)/2} 6640.6250n {vcm-(0.8)/2} 6641.1250n {vcm-(0.8)/2} 6835.9375n {vcm-(0.8)/2}
+ 6836.4375n {vcm-(0.8)/2} 7031.2500n {vcm-(0.8)/2} 7031.7500n {vcm-(0.8)/2} 7226.5625n {vcm-(0.8)/2} 7227.0625n {vcm-(0.8)/2} 7421.8750n {vcm-(0.8)/2}
+ 7422.3750n {vcm-(0.8)/2} 7617.1875n {vcm-(0.8)/2} 7617.6875n {vcm-(0.8)/2} 7812.5000n {vcm-(0.8)/2} 7813.0000n {vcm-(0.8)/2} 8007.8125n {vcm-(0.8)/2}
+ 8008.3125n {vcm-(0.8)/2} 8203.1250n {vcm-(0.8)/2} 8203.6250n {vcm-(0.8)/2} 8398.4375n {vcm-(0.8)/2} 8398.9375n {vcm-(0.8)/2} 8593.7500n {vcm-(0.8)/2}
+ 8594.2500n {vcm-(0.8)/2} 8789.0625n {vcm-(0.8)/2} 8789.5625n {vcm-(0.8)/2} 8984.3750n {vcm-(0.8)/2} 8984.8750n {vcm-(0.8)/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock, reset and the quantizer's bit through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50
vbit bit_src 0 pwl(
+ 0.0000n {0} 2343.7500n {0} 2344.2500n {0} 2539.0625n {0} 2539.5625n {0} 2734.3750n {0}
+ 2734.8750n {0} 2929.6875n {0} 2930.1875n {0} 3125.0000n {0} 3125.5000n {0} 3320.3125n {0}
+ 3320.8125n {0} 3515.6250n {0} 3516.1250n {0} 3710.9375n {0} 3711.4375n {0} 3906.2500n {0}
+ 3906.7500n {0} 4101.5625n {0} 4102.0625n {0} 4296.8750n {0} 4297.3750n {0} 4492.1875n {0}
+ 4492.6875n {0} 4687.5000n {0} 4688.0000n {0} 4882.8125n {0} 4883.3125n {0} 5078.1250n {0}
+ 5078.6250n {0} 5273.4375n {0} 5273.9375n {0} 5468.7500n {0} 5469.2500n {0} 5664.0625n {0}
+ 5664.5625n {vdd} 5859.3750n {vdd} 5859.8750n {vdd} 6054.6875n {vdd} 6055.1875n {vdd} 6250.0000n {vdd}
+ 6250.5000n {vdd} 6445.3125n {vdd} 6445.8125n {vdd} 6640.6250n {vdd} 6641.1250n {vdd} 6835.9375n {vdd}
+ 6836.4375n {vdd} 7031.2500n {vdd} 7031.7500n {vdd} 7226.5625n {vdd} 7227.0625n {vdd} 7421.8750n {vdd}
+ 7422.3750n {vdd} 7617.1875n {vdd} 7617.6875n {vdd} 7812.5000n {vdd} 7813.0000n {vdd} 8007.8125n {vdd}
+ 8008.3125n {vdd} 8203.1250n {vdd} 8203.6250n {vdd} 8398.4375n {vdd} 8398.9375n {vdd} 8593.7500n {vdd}
+ 8594.2500n {vdd} 8789.0625n {vdd} 8789.5625n {vdd} 8984.3750n {vdd} 8984.8750n {vdd})
rbit bit_src V 50
vbitb bitb_src 0 pwl(
+ 0.0000n {vdd} 2343.7500n {vdd} 2344.2500n {vdd} 2539.0625n {vdd} 2539.5625n {vdd} 2734.3750n {vdd}
+ 2734.8750n {vdd} 2929.6875n {vdd} 2930.1875n {vdd} 3125.0000n {vdd} 3125.5000n {vdd} 3320.3125n {vdd}
+ 3320.8125n {vdd} 3515.6250n {vdd} 3516.1250n {vdd} 3710.9375n {vdd} 3711.4375n {vdd} 3906.2500n {vdd}
+ 3906.7500n {vdd} 4101.5625n {vdd} 4102.0625n {vdd} 4296.8750n {vdd} 4297.3750n {vdd} 4492.1875n {vdd}
+ 4492.6875n {vdd} 4687.5000n {vdd} 4688.0000n {vdd} 4882.8125n {vdd} 4883.3125n {vdd} 5078.1250n {vdd}
+ 5078.6250n {vdd} 5273.4375n {vdd} 5273.9375n {vdd} 5468.7500n {vdd} 5469.2500n {vdd} 5664.0625n {vdd}
+ 5664.5625n {0} 5859.3750n {0} 5859.8750n {0} 6054.6875n {0} 6055.1875n {0} 6250.0000n {0}
+ 6250.5000n {0} 6445.3125n {0} 6445.8125n {0} 6640.6250n {0} 6641.1250n {0} 6835.9375n {0}
+ 6836.4375n {0} 7031.2500n {0} 7031.7500n {0} 7226.5625n {0} 7227.0625n {0} 7421.8750n {0}
+ 7422.3750n {0} 7617.1875n {0} 7617.6875n {0} 7812.5000n {0} 7813.0000n {0} 8007.8125n {0}
+ 8008.3125n {0} 8203.1250n {0} 8203.6250n {0} 8398.4375n {0} 8398.9375n {0} 8593.7500n {0}
+ 8594.2500n {0} 8789.0625n {0} 8789.5625n {0} 8984.3750n {0} 8984.8750n {0})
rbitb bitb_src VB 50

* charge steps into the restore's hold capacitor, in the hold before the sixth transfer of each level
* 20 ff against its 1 pf moves the sink bias by about 35 mV, up at the short ramp and down at the long one
vinj inj_src 0 pwl(0 0 3759.7656n 0 3760.2656n {vdd} 7275.3906n {vdd} 7275.8906n 0)
rinj inj_src INJ 50
cinj INJ xint1.VCMFB 20f

* first stage with its clocks and bias, loaded by the second stage
xclk VDD 0 CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen
xint1 VDD 0 INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET1 Y1P Y1N S1 S1B cbsc_int1
xint2 VDD 0 Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1B PH1D PH2 PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET2 Y2P Y2N S2 S2B cbsc_int2
cquant1 Y2P 0 10f
cquant2 Y2N 0 10f

.save v(Y1P) v(Y1N) v(xint1.VCMFB) v(xint1.E1) v(supply)
* klu factors this matrix about a fifth faster than sparse 1.3
* chgtol 1e-16 keeps steps short across the sequencer latches, whose nodes hold a few fC, so that the
* fine ramp's end is timed to a few ps
.options klu chgtol=1e-16
.tran 0.2n {tstop}

.control
set num_threads=1
run
let ycm = (v(y1p) + v(y1n)) / 2
let y1d = v(y1p) - v(y1n)
let period = 195.3125e-9
let first = 12
let cycles = 35
let vdd_now = v(supply)[0]
* level of each transfer (0 short ramp, 1 long ramp, -1 a step between levels), and transfers since the charge step
compose section values (-1) (-1) 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 (-1) (-1) (-1) 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose after values (-1) (-1) (-1) (-1) (-1) (-1) (-1) 0 1 2 3 4 5 6 7 8 9 (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 0 1 2 3 4 5 6 7 8 9
echo "cycle,section,after,cm,vcmfb,y1,e1" > samples.csv
let k = 0
while k < cycles
  let start = (first + k) * period
  let tend = start + period - 2e-9
  let thold = start + period / 2 - 1e-9
  let cmk = -1000
  let vcmfbk = -1000
  let y1k = -1000
  meas tran cmk find ycm at=$&tend
  meas tran y1k find y1d at=$&tend
  meas tran vcmfbk find v(xint1.vcmfb) at=$&thold
  let tfrom = start + period / 2
  let tto = start + period
  meas tran e1int integ v(xint1.e1) from=$&tfrom to=$&tto
  let e1k = e1int / vdd_now
  let sectionk = section[k]
  let afterk = after[k]
  echo "$&k,$&sectionk,$&afterk,$&cmk,$&vcmfbk,$&y1k,$&e1k" >> samples.csv
  let k = k + 1
end
.endc
.end
