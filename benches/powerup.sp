rhizodelta dc accuracy at 0.25 FS from a supply ramp, reset released with the supply
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
.include $ROOT/spice/rhizodelta.spice

.param period=195.3125n ramp=1u settle=56 count=128 target=0.25
.param tstop={(settle+count+1)*period+2n}

* supply through 1 ohm, rising from 0 V, so every node of the modulator, the common-mode restore outputs among them, starts at 0 V
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply VDD 1

* references and input rise with the supply, through 10 ohm with 1 nF and 100 ohm with 10 pF
vrefp refp 0 pwl(0 0 {ramp} {vcm+vref/2})
rrefp refp VREFP 10
crefp VREFP 0 1n
vrefn refn 0 pwl(0 0 {ramp} {vcm-vref/2})
rrefn refn VREFN 10
crefn VREFN 0 1n
vinp inp_src 0 pwl(0 0 {ramp} {vcm+target*vref/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(0 0 {ramp} {vcm-target*vref/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock running from the start; reset follows the supply, so it is never asserted
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {ramp} {vdd})
rrst rst_src RST_N 50

xdut VDD 0 INP INN VREFP VREFN CLK RST_N BS rhizodelta
cbs BS 0 20f

.save v(BS) v(supply) v(xdut.xint1.E1) v(xdut.xint1.VCMFB) v(xdut.xint2.VCMFB)
* bypass and a 1 ns step ceiling take 40% off a 0.5 ns run, with the first transfers closer to a 50 ps run (doc/failures.md)
.options klu bypass=1
.tran 1n {tstop}

.control
set num_threads=1
run
let period = 195.3125e-9
let vdd_now = v(supply)[length(v(supply)) - 1]
let cycles = 56 + 128
echo "cycle,bs,e1a" > samples.csv
let k = 0
while k < cycles
  let start = k * period
  let tbit = start + period / 2 + 40e-9
  let bsk = -1000
  meas tran bsk find v(bs) at=$&tbit
  let tfrom = start + period / 2
  let tto = start + period
  meas tran e1aint integ v(xdut.xint1.e1) from=$&tfrom to=$&tto
  let e1ak = e1aint / vdd_now
  echo "$&k,$&bsk,$&e1ak" >> samples.csv
  let k = k + 1
end
let vcmfb1 = v(xdut.xint1.vcmfb)[0]
let vcmfb2 = v(xdut.xint2.vcmfb)[0]
echo "vdd = $&vdd_now" > values.txt
echo "settle = 56" >> values.txt
echo "count = 128" >> values.txt
echo "target = 0.25" >> values.txt
echo "vcmfb_start = $&vcmfb1" >> values.txt
echo "vcmfb2_start = $&vcmfb2" >> values.txt
.endc
.end
