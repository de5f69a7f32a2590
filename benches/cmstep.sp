rhizodelta first-integrator common-mode restore, step response at a short and a long coarse ramp
.include $ROOT/spice/cbsc_int1.spice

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

* clock, reset and the quantizer's bit through 50 ohm, 0.5 ns edges; the bit moves 3 ns after mid-period,
* as the quantizer's own output does, never under a first-stage transfer
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50
vbit bit_src 0 pwl(
+ 0.0000n {0} 2444.4062n {0} 2444.9062n {0} 2639.7188n {0} 2640.2188n {0} 2835.0312n {0}
+ 2835.5312n {0} 3030.3438n {0} 3030.8438n {0} 3225.6562n {0} 3226.1562n {0} 3420.9688n {0}
+ 3421.4688n {0} 3616.2812n {0} 3616.7812n {0} 3811.5938n {0} 3812.0938n {0} 4006.9062n {0}
+ 4007.4062n {0} 4202.2188n {0} 4202.7188n {0} 4397.5312n {0} 4398.0312n {0} 4592.8438n {0}
+ 4593.3438n {0} 4788.1562n {0} 4788.6562n {0} 4983.4688n {0} 4983.9688n {0} 5178.7812n {0}
+ 5179.2812n {0} 5374.0938n {0} 5374.5938n {0} 5569.4062n {0} 5569.9062n {0} 5764.7188n {0}
+ 5765.2188n {vdd} 5960.0312n {vdd} 5960.5312n {vdd} 6155.3438n {vdd} 6155.8438n {vdd} 6350.6562n {vdd}
+ 6351.1562n {vdd} 6545.9688n {vdd} 6546.4688n {vdd} 6741.2812n {vdd} 6741.7812n {vdd} 6936.5938n {vdd}
+ 6937.0938n {vdd} 7131.9062n {vdd} 7132.4062n {vdd} 7327.2188n {vdd} 7327.7188n {vdd} 7522.5312n {vdd}
+ 7523.0312n {vdd} 7717.8438n {vdd} 7718.3438n {vdd} 7913.1562n {vdd} 7913.6562n {vdd} 8108.4688n {vdd}
+ 8108.9688n {vdd} 8303.7812n {vdd} 8304.2812n {vdd} 8499.0938n {vdd} 8499.5938n {vdd} 8694.4062n {vdd}
+ 8694.9062n {vdd} 8889.7188n {vdd} 8890.2188n {vdd} 9085.0312n {vdd} 9085.5312n {vdd})
rbit bit_src V 50
vbitb bitb_src 0 pwl(
+ 0.0000n {vdd} 2444.4062n {vdd} 2444.9062n {vdd} 2639.7188n {vdd} 2640.2188n {vdd} 2835.0312n {vdd}
+ 2835.5312n {vdd} 3030.3438n {vdd} 3030.8438n {vdd} 3225.6562n {vdd} 3226.1562n {vdd} 3420.9688n {vdd}
+ 3421.4688n {vdd} 3616.2812n {vdd} 3616.7812n {vdd} 3811.5938n {vdd} 3812.0938n {vdd} 4006.9062n {vdd}
+ 4007.4062n {vdd} 4202.2188n {vdd} 4202.7188n {vdd} 4397.5312n {vdd} 4398.0312n {vdd} 4592.8438n {vdd}
+ 4593.3438n {vdd} 4788.1562n {vdd} 4788.6562n {vdd} 4983.4688n {vdd} 4983.9688n {vdd} 5178.7812n {vdd}
+ 5179.2812n {vdd} 5374.0938n {vdd} 5374.5938n {vdd} 5569.4062n {vdd} 5569.9062n {vdd} 5764.7188n {vdd}
+ 5765.2188n {0} 5960.0312n {0} 5960.5312n {0} 6155.3438n {0} 6155.8438n {0} 6350.6562n {0}
+ 6351.1562n {0} 6545.9688n {0} 6546.4688n {0} 6741.2812n {0} 6741.7812n {0} 6936.5938n {0}
+ 6937.0938n {0} 7131.9062n {0} 7132.4062n {0} 7327.2188n {0} 7327.7188n {0} 7522.5312n {0}
+ 7523.0312n {0} 7717.8438n {0} 7718.3438n {0} 7913.1562n {0} 7913.6562n {0} 8108.4688n {0}
+ 8108.9688n {0} 8303.7812n {0} 8304.2812n {0} 8499.0938n {0} 8499.5938n {0} 8694.4062n {0}
+ 8694.9062n {0} 8889.7188n {0} 8890.2188n {0} 9085.0312n {0} 9085.5312n {0})
rbitb bitb_src VB 50

* charge steps into the restore's hold capacitor, in the hold before the sixth transfer of each level
* 20 ff against its 1 pf moves the sink bias by about 35 mV, up at the short ramp and down at the long one
vinj inj_src 0 pwl(0 0 3759.7656n 0 3760.2656n {vdd} 7275.3906n {vdd} 7275.8906n 0)
rinj inj_src INJ 50
cinj INJ xint1.VCMFB 20f

* first stage with its clocks and bias
xclk VDD 0 CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen
xint1 VDD 0 INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET1 Y1P Y1N S1 S1B cbsc_int1

* its load: the second stage's sampling network with its bottom plates, held in reset so that its core is
* left out; the restore's gain per cycle depends on the first stage and this load, not on the second stage's
* own transfers, and the core's kit cells would double the run time
xload VDD 0 Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1D PH2 PH2D V VB 0 VG2P VG2N Y2P Y2N
+ BOTAP BOTAN BOTBP BOTBN int2_sc
cbotap BOTAP 0 15f
cbotan BOTAN 0 15f
cbotbp BOTBP 0 4f
cbotbn BOTBN 0 4f

.save v(Y1P) v(Y1N) v(xint1.VCMFB) v(xint1.E1) v(supply)
* klu factors this matrix about a fifth faster than sparse 1.3
* reltol 1e-4 without bypass at a 1 ns ceiling holds each transfer's step within 0.033 to 0.074 mVrms (worst
* 0.145 mV) of a 50 ps reference with reltol 1e-4 and chgtol 1e-16 at tt, ss_cold and ff_hot on forced bits
* (doc/step_control.md); against the 0.2 ns ceiling it moved the ratios by 0.0004 at ss_cold (doc/run_time.md)
.options klu bypass=0 reltol=1e-4
.tran 1n {tstop}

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
