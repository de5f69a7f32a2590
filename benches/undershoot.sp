rhizodelta first-integrator undershoot at nine output levels 0.2 V apart from -0.6 V, three transfers each
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice

.param period=195.3125n reset_cycles=12 cycles=37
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

* y1 goes to -0.6 V in two transfers, then up in steps of 0.2 V, so that an input-referred offset of a few tens of mV
* still leaves levels beyond +0.6 V; levels past +/-0.65 V are not read
* each level is held for three transfers with the input equal to the dac (u = v)
vinp inp_src 0 pwl(
+ 0.0000n {vcm+(0.8)/2} 2343.7500n {vcm+(0.8)/2} 2344.2500n {vcm+(0.8)/2} 2539.0625n {vcm+(0.8)/2} 2539.5625n {vcm+(0.0)/2} 2734.3750n {vcm+(0.0)/2}
+ 2734.8750n {vcm+(-0.8)/2} 2929.6875n {vcm+(-0.8)/2} 2930.1875n {vcm+(-0.8)/2} 3125.0000n {vcm+(-0.8)/2} 3125.5000n {vcm+(-0.8)/2} 3320.3125n {vcm+(-0.8)/2}
+ 3320.8125n {vcm+(0.0)/2} 3515.6250n {vcm+(0.0)/2} 3516.1250n {vcm+(0.8)/2} 3710.9375n {vcm+(0.8)/2} 3711.4375n {vcm+(0.8)/2} 3906.2500n {vcm+(0.8)/2}
+ 3906.7500n {vcm+(0.8)/2} 4101.5625n {vcm+(0.8)/2} 4102.0625n {vcm+(0.0)/2} 4296.8750n {vcm+(0.0)/2} 4297.3750n {vcm+(0.8)/2} 4492.1875n {vcm+(0.8)/2}
+ 4492.6875n {vcm+(0.8)/2} 4687.5000n {vcm+(0.8)/2} 4688.0000n {vcm+(0.8)/2} 4882.8125n {vcm+(0.8)/2} 4883.3125n {vcm+(0.0)/2} 5078.1250n {vcm+(0.0)/2}
+ 5078.6250n {vcm+(0.8)/2} 5273.4375n {vcm+(0.8)/2} 5273.9375n {vcm+(0.8)/2} 5468.7500n {vcm+(0.8)/2} 5469.2500n {vcm+(0.8)/2} 5664.0625n {vcm+(0.8)/2}
+ 5664.5625n {vcm+(0.0)/2} 5859.3750n {vcm+(0.0)/2} 5859.8750n {vcm+(0.8)/2} 6054.6875n {vcm+(0.8)/2} 6055.1875n {vcm+(0.8)/2} 6250.0000n {vcm+(0.8)/2}
+ 6250.5000n {vcm+(0.8)/2} 6445.3125n {vcm+(0.8)/2} 6445.8125n {vcm+(0.0)/2} 6640.6250n {vcm+(0.0)/2} 6641.1250n {vcm+(0.8)/2} 6835.9375n {vcm+(0.8)/2}
+ 6836.4375n {vcm+(0.8)/2} 7031.2500n {vcm+(0.8)/2} 7031.7500n {vcm+(0.8)/2} 7226.5625n {vcm+(0.8)/2} 7227.0625n {vcm+(0.0)/2} 7421.8750n {vcm+(0.0)/2}
+ 7422.3750n {vcm+(0.8)/2} 7617.1875n {vcm+(0.8)/2} 7617.6875n {vcm+(0.8)/2} 7812.5000n {vcm+(0.8)/2} 7813.0000n {vcm+(0.8)/2} 8007.8125n {vcm+(0.8)/2}
+ 8008.3125n {vcm+(0.0)/2} 8203.1250n {vcm+(0.0)/2} 8203.6250n {vcm+(0.8)/2} 8398.4375n {vcm+(0.8)/2} 8398.9375n {vcm+(0.8)/2} 8593.7500n {vcm+(0.8)/2}
+ 8594.2500n {vcm+(0.8)/2} 8789.0625n {vcm+(0.8)/2} 8789.5625n {vcm+(0.0)/2} 8984.3750n {vcm+(0.0)/2} 8984.8750n {vcm+(0.8)/2} 9179.6875n {vcm+(0.8)/2}
+ 9180.1875n {vcm+(0.8)/2} 9375.0000n {vcm+(0.8)/2} 9375.5000n {vcm+(0.8)/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(
+ 0.0000n {vcm-(0.8)/2} 2343.7500n {vcm-(0.8)/2} 2344.2500n {vcm-(0.8)/2} 2539.0625n {vcm-(0.8)/2} 2539.5625n {vcm-(0.0)/2} 2734.3750n {vcm-(0.0)/2}
+ 2734.8750n {vcm-(-0.8)/2} 2929.6875n {vcm-(-0.8)/2} 2930.1875n {vcm-(-0.8)/2} 3125.0000n {vcm-(-0.8)/2} 3125.5000n {vcm-(-0.8)/2} 3320.3125n {vcm-(-0.8)/2}
+ 3320.8125n {vcm-(0.0)/2} 3515.6250n {vcm-(0.0)/2} 3516.1250n {vcm-(0.8)/2} 3710.9375n {vcm-(0.8)/2} 3711.4375n {vcm-(0.8)/2} 3906.2500n {vcm-(0.8)/2}
+ 3906.7500n {vcm-(0.8)/2} 4101.5625n {vcm-(0.8)/2} 4102.0625n {vcm-(0.0)/2} 4296.8750n {vcm-(0.0)/2} 4297.3750n {vcm-(0.8)/2} 4492.1875n {vcm-(0.8)/2}
+ 4492.6875n {vcm-(0.8)/2} 4687.5000n {vcm-(0.8)/2} 4688.0000n {vcm-(0.8)/2} 4882.8125n {vcm-(0.8)/2} 4883.3125n {vcm-(0.0)/2} 5078.1250n {vcm-(0.0)/2}
+ 5078.6250n {vcm-(0.8)/2} 5273.4375n {vcm-(0.8)/2} 5273.9375n {vcm-(0.8)/2} 5468.7500n {vcm-(0.8)/2} 5469.2500n {vcm-(0.8)/2} 5664.0625n {vcm-(0.8)/2}
+ 5664.5625n {vcm-(0.0)/2} 5859.3750n {vcm-(0.0)/2} 5859.8750n {vcm-(0.8)/2} 6054.6875n {vcm-(0.8)/2} 6055.1875n {vcm-(0.8)/2} 6250.0000n {vcm-(0.8)/2}
+ 6250.5000n {vcm-(0.8)/2} 6445.3125n {vcm-(0.8)/2} 6445.8125n {vcm-(0.0)/2} 6640.6250n {vcm-(0.0)/2} 6641.1250n {vcm-(0.8)/2} 6835.9375n {vcm-(0.8)/2}
+ 6836.4375n {vcm-(0.8)/2} 7031.2500n {vcm-(0.8)/2} 7031.7500n {vcm-(0.8)/2} 7226.5625n {vcm-(0.8)/2} 7227.0625n {vcm-(0.0)/2} 7421.8750n {vcm-(0.0)/2}
+ 7422.3750n {vcm-(0.8)/2} 7617.1875n {vcm-(0.8)/2} 7617.6875n {vcm-(0.8)/2} 7812.5000n {vcm-(0.8)/2} 7813.0000n {vcm-(0.8)/2} 8007.8125n {vcm-(0.8)/2}
+ 8008.3125n {vcm-(0.0)/2} 8203.1250n {vcm-(0.0)/2} 8203.6250n {vcm-(0.8)/2} 8398.4375n {vcm-(0.8)/2} 8398.9375n {vcm-(0.8)/2} 8593.7500n {vcm-(0.8)/2}
+ 8594.2500n {vcm-(0.8)/2} 8789.0625n {vcm-(0.8)/2} 8789.5625n {vcm-(0.0)/2} 8984.3750n {vcm-(0.0)/2} 8984.8750n {vcm-(0.8)/2} 9179.6875n {vcm-(0.8)/2}
+ 9180.1875n {vcm-(0.8)/2} 9375.0000n {vcm-(0.8)/2} 9375.5000n {vcm-(0.8)/2})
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
+ 3320.8125n {vdd} 3515.6250n {vdd} 3516.1250n {vdd} 3710.9375n {vdd} 3711.4375n {vdd} 3906.2500n {vdd}
+ 3906.7500n {vdd} 4101.5625n {vdd} 4102.0625n {vdd} 4296.8750n {vdd} 4297.3750n {vdd} 4492.1875n {vdd}
+ 4492.6875n {vdd} 4687.5000n {vdd} 4688.0000n {vdd} 4882.8125n {vdd} 4883.3125n {vdd} 5078.1250n {vdd}
+ 5078.6250n {vdd} 5273.4375n {vdd} 5273.9375n {vdd} 5468.7500n {vdd} 5469.2500n {vdd} 5664.0625n {vdd}
+ 5664.5625n {vdd} 5859.3750n {vdd} 5859.8750n {vdd} 6054.6875n {vdd} 6055.1875n {vdd} 6250.0000n {vdd}
+ 6250.5000n {vdd} 6445.3125n {vdd} 6445.8125n {vdd} 6640.6250n {vdd} 6641.1250n {vdd} 6835.9375n {vdd}
+ 6836.4375n {vdd} 7031.2500n {vdd} 7031.7500n {vdd} 7226.5625n {vdd} 7227.0625n {vdd} 7421.8750n {vdd}
+ 7422.3750n {vdd} 7617.1875n {vdd} 7617.6875n {vdd} 7812.5000n {vdd} 7813.0000n {vdd} 8007.8125n {vdd}
+ 8008.3125n {vdd} 8203.1250n {vdd} 8203.6250n {vdd} 8398.4375n {vdd} 8398.9375n {vdd} 8593.7500n {vdd}
+ 8594.2500n {vdd} 8789.0625n {vdd} 8789.5625n {vdd} 8984.3750n {vdd} 8984.8750n {vdd} 9179.6875n {vdd}
+ 9180.1875n {vdd} 9375.0000n {vdd} 9375.5000n {vdd})
rbit bit_src V 50
vbitb bitb_src 0 pwl(
+ 0.0000n {vdd} 2343.7500n {vdd} 2344.2500n {vdd} 2539.0625n {vdd} 2539.5625n {vdd} 2734.3750n {vdd}
+ 2734.8750n {vdd} 2929.6875n {vdd} 2930.1875n {vdd} 3125.0000n {vdd} 3125.5000n {vdd} 3320.3125n {vdd}
+ 3320.8125n {0} 3515.6250n {0} 3516.1250n {0} 3710.9375n {0} 3711.4375n {0} 3906.2500n {0}
+ 3906.7500n {0} 4101.5625n {0} 4102.0625n {0} 4296.8750n {0} 4297.3750n {0} 4492.1875n {0}
+ 4492.6875n {0} 4687.5000n {0} 4688.0000n {0} 4882.8125n {0} 4883.3125n {0} 5078.1250n {0}
+ 5078.6250n {0} 5273.4375n {0} 5273.9375n {0} 5468.7500n {0} 5469.2500n {0} 5664.0625n {0}
+ 5664.5625n {0} 5859.3750n {0} 5859.8750n {0} 6054.6875n {0} 6055.1875n {0} 6250.0000n {0}
+ 6250.5000n {0} 6445.3125n {0} 6445.8125n {0} 6640.6250n {0} 6641.1250n {0} 6835.9375n {0}
+ 6836.4375n {0} 7031.2500n {0} 7031.7500n {0} 7226.5625n {0} 7227.0625n {0} 7421.8750n {0}
+ 7422.3750n {0} 7617.1875n {0} 7617.6875n {0} 7812.5000n {0} 7813.0000n {0} 8007.8125n {0}
+ 8008.3125n {0} 8203.1250n {0} 8203.6250n {0} 8398.4375n {0} 8398.9375n {0} 8593.7500n {0}
+ 8594.2500n {0} 8789.0625n {0} 8789.5625n {0} 8984.3750n {0} 8984.8750n {0} 9179.6875n {0}
+ 9180.1875n {0} 9375.0000n {0} 9375.5000n {0})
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
* chgtol 1e-16 keeps steps short across the sequencer latches, whose nodes hold a few fC, so that the
* fine ramp's end is timed to a few ps
.options klu chgtol=1e-16
.tran 0.2n {tstop}

.control
set num_threads=1
run
let vgd = v(xint1.vgp) - v(xint1.vgn)
let y1d = v(y1p) - v(y1n)
let period = 195.3125e-9
let first = 12
let cycles = 37
* level of each transfer (-1 for a step between levels) and its place in the hold
compose level values (-1) (-1) 0 0 0 (-1) 1 1 1 (-1) 2 2 2 (-1) 3 3 3 (-1) 4 4 4 (-1) 5 5 5 (-1) 6 6 6 (-1) 7 7 7 (-1) 8 8 8
compose hold values (-1) (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2 (-1) 0 1 2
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
* cf / (cf + cs + cp), with the detector input (110 ff) and 35 ff of wiring and switch drains in cp
echo "feedback_ratio = 0.777" > values.txt
echo "vg_min = $&vgmin" >> values.txt
.endc
.end
