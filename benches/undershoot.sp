rhizodelta first-integrator undershoot at eleven output levels over the swing, three transfers each
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice

.param period=195.3125n reset_cycles=12 cycles=52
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

* two sweeps, each from a reset: y1 goes down to -0.5, -0.55 and -0.6 V and back up to 0 V, then up to +0.6, +0.7
* and +0.75 V and back down to +0.2 V. The held levels drift by their mean undershoot (4 to 7 mV a transfer), so
* the close levels at each end leave one inside 0.55 to 0.65 V at every corner, and the levels after them land lower
* than their nominal values; levels past +/-0.65 V are not read
* each level is held for three transfers with the input equal to the dac (u = v)
vinp inp_src 0 pwl(
+ 0.0000n {vcm+(0.8)/2} 2539.0625n {vcm+(0.8)/2} 2539.5625n {vcm+(0.8)/2} 2734.3750n {vcm+(0.8)/2} 2734.8750n {vcm+(0.2)/2} 2929.6875n {vcm+(0.2)/2}
+ 2930.1875n {vcm+(0.2)/2} 3125.0000n {vcm+(0.2)/2} 3125.5000n {vcm+(-0.8)/2} 3320.3125n {vcm+(-0.8)/2} 3320.8125n {vcm+(-0.8)/2} 3515.6250n {vcm+(-0.8)/2}
+ 3516.1250n {vcm+(-0.8)/2} 3710.9375n {vcm+(-0.8)/2} 3711.4375n {vcm+(-0.6)/2} 3906.2500n {vcm+(-0.6)/2} 3906.7500n {vcm+(-0.8)/2} 4101.5625n {vcm+(-0.8)/2}
+ 4102.0625n {vcm+(-0.8)/2} 4296.8750n {vcm+(-0.8)/2} 4297.3750n {vcm+(-0.8)/2} 4492.1875n {vcm+(-0.8)/2} 4492.6875n {vcm+(-0.6)/2} 4687.5000n {vcm+(-0.6)/2}
+ 4688.0000n {vcm+(-0.8)/2} 4882.8125n {vcm+(-0.8)/2} 4883.3125n {vcm+(-0.8)/2} 5078.1250n {vcm+(-0.8)/2} 5078.6250n {vcm+(-0.8)/2} 5273.4375n {vcm+(-0.8)/2}
+ 5273.9375n {vcm+(0)/2} 5468.7500n {vcm+(0)/2} 5469.2500n {vcm+(-0.8)/2} 5664.0625n {vcm+(-0.8)/2} 5664.5625n {vcm+(-0.8)/2} 5859.3750n {vcm+(-0.8)/2}
+ 5859.8750n {vcm+(-0.8)/2} 6054.6875n {vcm+(-0.8)/2} 6055.1875n {vcm+(0)/2} 6250.0000n {vcm+(0)/2} 6250.5000n {vcm+(-0.8)/2} 6445.3125n {vcm+(-0.8)/2}
+ 6445.8125n {vcm+(-0.8)/2} 6640.6250n {vcm+(-0.8)/2} 6641.1250n {vcm+(-0.8)/2} 6835.9375n {vcm+(-0.8)/2} 6836.4375n {vcm+(0)/2} 7031.2500n {vcm+(0)/2}
+ 7031.7500n {vcm+(0.8)/2} 7226.5625n {vcm+(0.8)/2} 7227.0625n {vcm+(0.8)/2} 7421.8750n {vcm+(0.8)/2} 7422.3750n {vcm+(0.8)/2} 7617.1875n {vcm+(0.8)/2}
+ 7617.6875n {vcm+(0.8)/2} 7812.5000n {vcm+(0.8)/2} 7813.0000n {vcm+(0.8)/2} 8007.8125n {vcm+(0.8)/2} 8008.3125n {vcm+(0.8)/2} 8203.1250n {vcm+(0.8)/2}
+ 8203.6250n {vcm+(0.8)/2} 8398.4375n {vcm+(0.8)/2} 8398.9375n {vcm+(-0.4)/2} 8593.7500n {vcm+(-0.4)/2} 8594.2500n {vcm+(-0.4)/2} 8789.0625n {vcm+(-0.4)/2}
+ 8789.5625n {vcm+(0.8)/2} 8984.3750n {vcm+(0.8)/2} 8984.8750n {vcm+(0.8)/2} 9179.6875n {vcm+(0.8)/2} 9180.1875n {vcm+(0.8)/2} 9375.0000n {vcm+(0.8)/2}
+ 9375.5000n {vcm+(0.4)/2} 9570.3125n {vcm+(0.4)/2} 9570.8125n {vcm+(0.8)/2} 9765.6250n {vcm+(0.8)/2} 9766.1250n {vcm+(0.8)/2} 9960.9375n {vcm+(0.8)/2}
+ 9961.4375n {vcm+(0.8)/2} 10156.2500n {vcm+(0.8)/2} 10156.7500n {vcm+(0.6)/2} 10351.5625n {vcm+(0.6)/2} 10352.0625n {vcm+(0.8)/2} 10546.8750n {vcm+(0.8)/2}
+ 10547.3750n {vcm+(0.8)/2} 10742.1875n {vcm+(0.8)/2} 10742.6875n {vcm+(0.8)/2} 10937.5000n {vcm+(0.8)/2} 10938.0000n {vcm+(0.6)/2} 11132.8125n {vcm+(0.6)/2}
+ 11133.3125n {vcm+(0.8)/2} 11328.1250n {vcm+(0.8)/2} 11328.6250n {vcm+(0.8)/2} 11523.4375n {vcm+(0.8)/2} 11523.9375n {vcm+(0.8)/2} 11718.7500n {vcm+(0.8)/2}
+ 11719.2500n {vcm+(0)/2} 11914.0625n {vcm+(0)/2} 11914.5625n {vcm+(0.8)/2} 12109.3750n {vcm+(0.8)/2} 12109.8750n {vcm+(0.8)/2} 12304.6875n {vcm+(0.8)/2}
+ 12305.1875n {vcm+(0.8)/2} 12500.0000n {vcm+(0.8)/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(
+ 0.0000n {vcm-(0.8)/2} 2539.0625n {vcm-(0.8)/2} 2539.5625n {vcm-(0.8)/2} 2734.3750n {vcm-(0.8)/2} 2734.8750n {vcm-(0.2)/2} 2929.6875n {vcm-(0.2)/2}
+ 2930.1875n {vcm-(0.2)/2} 3125.0000n {vcm-(0.2)/2} 3125.5000n {vcm-(-0.8)/2} 3320.3125n {vcm-(-0.8)/2} 3320.8125n {vcm-(-0.8)/2} 3515.6250n {vcm-(-0.8)/2}
+ 3516.1250n {vcm-(-0.8)/2} 3710.9375n {vcm-(-0.8)/2} 3711.4375n {vcm-(-0.6)/2} 3906.2500n {vcm-(-0.6)/2} 3906.7500n {vcm-(-0.8)/2} 4101.5625n {vcm-(-0.8)/2}
+ 4102.0625n {vcm-(-0.8)/2} 4296.8750n {vcm-(-0.8)/2} 4297.3750n {vcm-(-0.8)/2} 4492.1875n {vcm-(-0.8)/2} 4492.6875n {vcm-(-0.6)/2} 4687.5000n {vcm-(-0.6)/2}
+ 4688.0000n {vcm-(-0.8)/2} 4882.8125n {vcm-(-0.8)/2} 4883.3125n {vcm-(-0.8)/2} 5078.1250n {vcm-(-0.8)/2} 5078.6250n {vcm-(-0.8)/2} 5273.4375n {vcm-(-0.8)/2}
+ 5273.9375n {vcm-(0)/2} 5468.7500n {vcm-(0)/2} 5469.2500n {vcm-(-0.8)/2} 5664.0625n {vcm-(-0.8)/2} 5664.5625n {vcm-(-0.8)/2} 5859.3750n {vcm-(-0.8)/2}
+ 5859.8750n {vcm-(-0.8)/2} 6054.6875n {vcm-(-0.8)/2} 6055.1875n {vcm-(0)/2} 6250.0000n {vcm-(0)/2} 6250.5000n {vcm-(-0.8)/2} 6445.3125n {vcm-(-0.8)/2}
+ 6445.8125n {vcm-(-0.8)/2} 6640.6250n {vcm-(-0.8)/2} 6641.1250n {vcm-(-0.8)/2} 6835.9375n {vcm-(-0.8)/2} 6836.4375n {vcm-(0)/2} 7031.2500n {vcm-(0)/2}
+ 7031.7500n {vcm-(0.8)/2} 7226.5625n {vcm-(0.8)/2} 7227.0625n {vcm-(0.8)/2} 7421.8750n {vcm-(0.8)/2} 7422.3750n {vcm-(0.8)/2} 7617.1875n {vcm-(0.8)/2}
+ 7617.6875n {vcm-(0.8)/2} 7812.5000n {vcm-(0.8)/2} 7813.0000n {vcm-(0.8)/2} 8007.8125n {vcm-(0.8)/2} 8008.3125n {vcm-(0.8)/2} 8203.1250n {vcm-(0.8)/2}
+ 8203.6250n {vcm-(0.8)/2} 8398.4375n {vcm-(0.8)/2} 8398.9375n {vcm-(-0.4)/2} 8593.7500n {vcm-(-0.4)/2} 8594.2500n {vcm-(-0.4)/2} 8789.0625n {vcm-(-0.4)/2}
+ 8789.5625n {vcm-(0.8)/2} 8984.3750n {vcm-(0.8)/2} 8984.8750n {vcm-(0.8)/2} 9179.6875n {vcm-(0.8)/2} 9180.1875n {vcm-(0.8)/2} 9375.0000n {vcm-(0.8)/2}
+ 9375.5000n {vcm-(0.4)/2} 9570.3125n {vcm-(0.4)/2} 9570.8125n {vcm-(0.8)/2} 9765.6250n {vcm-(0.8)/2} 9766.1250n {vcm-(0.8)/2} 9960.9375n {vcm-(0.8)/2}
+ 9961.4375n {vcm-(0.8)/2} 10156.2500n {vcm-(0.8)/2} 10156.7500n {vcm-(0.6)/2} 10351.5625n {vcm-(0.6)/2} 10352.0625n {vcm-(0.8)/2} 10546.8750n {vcm-(0.8)/2}
+ 10547.3750n {vcm-(0.8)/2} 10742.1875n {vcm-(0.8)/2} 10742.6875n {vcm-(0.8)/2} 10937.5000n {vcm-(0.8)/2} 10938.0000n {vcm-(0.6)/2} 11132.8125n {vcm-(0.6)/2}
+ 11133.3125n {vcm-(0.8)/2} 11328.1250n {vcm-(0.8)/2} 11328.6250n {vcm-(0.8)/2} 11523.4375n {vcm-(0.8)/2} 11523.9375n {vcm-(0.8)/2} 11718.7500n {vcm-(0.8)/2}
+ 11719.2500n {vcm-(0)/2} 11914.0625n {vcm-(0)/2} 11914.5625n {vcm-(0.8)/2} 12109.3750n {vcm-(0.8)/2} 12109.8750n {vcm-(0.8)/2} 12304.6875n {vcm-(0.8)/2}
+ 12305.1875n {vcm-(0.8)/2} 12500.0000n {vcm-(0.8)/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock, reset and the quantizer's bit through 50 ohm, 0.5 ns edges; the bit moves 3 ns after mid-period,
* as the quantizer's own output does, never under a first-stage transfer
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 2392.5781n 0 2393.0781n {vdd} 7666.0156n {vdd} 7666.5156n 0 8056.6406n 0 8057.1406n {vdd})
rrst rst_src RST_N 50
vbit bit_src 0 pwl(
+ 0.0000n {vdd} 2639.7188n {vdd} 2640.2188n {vdd} 2835.0312n {vdd} 2835.5312n {0} 3030.3438n {0}
+ 3030.8438n {0} 3225.6562n {0} 3226.1562n {0} 3420.9688n {0} 3421.4688n {0} 3616.2812n {0}
+ 3616.7812n {0} 3811.5938n {0} 3812.0938n {0} 4006.9062n {0} 4007.4062n {0} 4202.2188n {0}
+ 4202.7188n {0} 4397.5312n {0} 4398.0312n {0} 4592.8438n {0} 4593.3438n {0} 4788.1562n {0}
+ 4788.6562n {0} 4983.4688n {0} 4983.9688n {0} 5178.7812n {0} 5179.2812n {0} 5374.0938n {0}
+ 5374.5938n {vdd} 5569.4062n {vdd} 5569.9062n {0} 5764.7188n {0} 5765.2188n {0} 5960.0312n {0}
+ 5960.5312n {0} 6155.3438n {0} 6155.8438n {vdd} 6350.6562n {vdd} 6351.1562n {0} 6545.9688n {0}
+ 6546.4688n {0} 6741.2812n {0} 6741.7812n {0} 6936.5938n {0} 6937.0938n {vdd} 7131.9062n {vdd}
+ 7132.4062n {vdd} 7327.2188n {vdd} 7327.7188n {vdd} 7522.5312n {vdd} 7523.0312n {vdd} 7717.8438n {vdd}
+ 7718.3438n {vdd} 7913.1562n {vdd} 7913.6562n {vdd} 8108.4688n {vdd} 8108.9688n {vdd} 8303.7812n {vdd}
+ 8304.2812n {vdd} 8499.0938n {vdd} 8499.5938n {vdd} 8694.4062n {vdd} 8694.9062n {vdd} 8889.7188n {vdd}
+ 8890.2188n {vdd} 9085.0312n {vdd} 9085.5312n {vdd} 9280.3438n {vdd} 9280.8438n {vdd} 9475.6562n {vdd}
+ 9476.1562n {vdd} 9670.9688n {vdd} 9671.4688n {vdd} 9866.2812n {vdd} 9866.7812n {vdd} 10061.5938n {vdd}
+ 10062.0938n {vdd} 10256.9062n {vdd} 10257.4062n {vdd} 10452.2188n {vdd} 10452.7188n {vdd} 10647.5312n {vdd}
+ 10648.0312n {vdd} 10842.8438n {vdd} 10843.3438n {vdd} 11038.1562n {vdd} 11038.6562n {0} 11233.4688n {0}
+ 11233.9688n {vdd} 11428.7812n {vdd} 11429.2812n {vdd} 11624.0938n {vdd} 11624.5938n {vdd} 11819.4062n {vdd}
+ 11819.9062n {0} 12014.7188n {0} 12015.2188n {vdd} 12210.0312n {vdd} 12210.5312n {vdd} 12405.3438n {vdd}
+ 12405.8438n {vdd} 12600.6562n {vdd})
rbit bit_src V 50
vbitb bitb_src 0 pwl(
+ 0.0000n {0} 2639.7188n {0} 2640.2188n {0} 2835.0312n {0} 2835.5312n {vdd} 3030.3438n {vdd}
+ 3030.8438n {vdd} 3225.6562n {vdd} 3226.1562n {vdd} 3420.9688n {vdd} 3421.4688n {vdd} 3616.2812n {vdd}
+ 3616.7812n {vdd} 3811.5938n {vdd} 3812.0938n {vdd} 4006.9062n {vdd} 4007.4062n {vdd} 4202.2188n {vdd}
+ 4202.7188n {vdd} 4397.5312n {vdd} 4398.0312n {vdd} 4592.8438n {vdd} 4593.3438n {vdd} 4788.1562n {vdd}
+ 4788.6562n {vdd} 4983.4688n {vdd} 4983.9688n {vdd} 5178.7812n {vdd} 5179.2812n {vdd} 5374.0938n {vdd}
+ 5374.5938n {0} 5569.4062n {0} 5569.9062n {vdd} 5764.7188n {vdd} 5765.2188n {vdd} 5960.0312n {vdd}
+ 5960.5312n {vdd} 6155.3438n {vdd} 6155.8438n {0} 6350.6562n {0} 6351.1562n {vdd} 6545.9688n {vdd}
+ 6546.4688n {vdd} 6741.2812n {vdd} 6741.7812n {vdd} 6936.5938n {vdd} 6937.0938n {0} 7131.9062n {0}
+ 7132.4062n {0} 7327.2188n {0} 7327.7188n {0} 7522.5312n {0} 7523.0312n {0} 7717.8438n {0}
+ 7718.3438n {0} 7913.1562n {0} 7913.6562n {0} 8108.4688n {0} 8108.9688n {0} 8303.7812n {0}
+ 8304.2812n {0} 8499.0938n {0} 8499.5938n {0} 8694.4062n {0} 8694.9062n {0} 8889.7188n {0}
+ 8890.2188n {0} 9085.0312n {0} 9085.5312n {0} 9280.3438n {0} 9280.8438n {0} 9475.6562n {0}
+ 9476.1562n {0} 9670.9688n {0} 9671.4688n {0} 9866.2812n {0} 9866.7812n {0} 10061.5938n {0}
+ 10062.0938n {0} 10256.9062n {0} 10257.4062n {0} 10452.2188n {0} 10452.7188n {0} 10647.5312n {0}
+ 10648.0312n {0} 10842.8438n {0} 10843.3438n {0} 11038.1562n {0} 11038.6562n {vdd} 11233.4688n {vdd}
+ 11233.9688n {0} 11428.7812n {0} 11429.2812n {0} 11624.0938n {0} 11624.5938n {0} 11819.4062n {0}
+ 11819.9062n {vdd} 12014.7188n {vdd} 12015.2188n {0} 12210.0312n {0} 12210.5312n {0} 12405.3438n {0}
+ 12405.8438n {0} 12600.6562n {0})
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

.save v(xint1.VGP) v(xint1.VGN) v(Y1P) v(Y1N) v(supply)
* klu factors this matrix about a fifth faster than sparse 1.3
* reltol 1e-4 without bypass at a 1 ns ceiling holds each transfer's step within 0.033 to 0.074 mVrms (worst
* 0.145 mV) of a 50 ps reference with reltol 1e-4 and chgtol 1e-16 at tt, ss_cold and ff_hot on forced bits
* (doc/step_control.md); against the 0.2 ns ceiling it moved var_mv by 0.006 mV at ss_cold (doc/run_time.md)
.options klu bypass=0 reltol=1e-4
.tran 1n {tstop}

.control
set num_threads=1
run
let vgd = v(xint1.vgp) - v(xint1.vgn)
let y1d = v(y1p) - v(y1n)
let period = 195.3125e-9
let first = 12
let cycles = 52
* level of each transfer (-1 for a step between levels) and its place in the hold
compose level values (-1) (-1) (-1) (-1) 0 0 0 (-1) 1 1 1 (-1) 2 2 2 (-1) 3 3 3 (-1) 4 4 4 (-1) 5 5 5 (-1) (-1) (-1) (-1) (-1) (-1) 6 6 6 (-1) 7 7 7 (-1) 8 8 8 (-1) 9 9 9 (-1) 10 10 10
compose hold values (-1) (-1) (-1) (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) (-1) (-1) (-1) (-1) (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2
echo "cycle,level,hold,vg,y1" > samples.csv
let k = 0
while k < cycles
  let tend = (first + k + 1) * period - 2e-9
  let vgk = -1000
  let y1k = -1000
  meas tran vgk find vgd at=$&tend
  meas tran y1k find y1d at=$&tend
  let levk = level[k]
  let holdk = hold[k]
  echo "$&k,$&levk,$&holdk,$&vgk,$&y1k" >> samples.csv
  let k = k + 1
end
let tfrom = first * period
let tto = (first + cycles) * period
meas tran vgpmin min v(xint1.vgp) from=$&tfrom to=$&tto
meas tran vgnmin min v(xint1.vgn) from=$&tfrom to=$&tto
let vgmin = vgpmin
if vgnmin < vgmin
  let vgmin = vgnmin
end
* cf / (cf + cs + cp), with the chopped detector's input (175 ff, miller part included) and 35 ff of wiring and
* switch drains in cp
echo "feedback_ratio = 0.768" > values.txt
echo "vg_min = $&vgmin" >> values.txt
.endc
.end
