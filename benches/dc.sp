rhizodelta dc accuracy, power and common-mode restore at 0.25 FS
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
.include $ROOT/spice/rhizodelta.spice

.param period=195.3125n reset_cycles=12 settle=16 count=128 target=0.25
* one cycle more than counted, so the second stage's last transfer is inside the run
.param tstop={(reset_cycles+settle+count+1)*period+2n}

* supply through 1 ohm
vsup supply 0 {vdd}
rsup supply VDD 1

* references through 10 ohm, 1 nF at the pins
vrefp refp 0 {vcm+vref/2}
rrefp refp VREFP 10
crefp VREFP 0 1n
vrefn refn 0 {vcm-vref/2}
rrefn refn VREFN 10
crefn VREFN 0 1n

* input 0.25 FS through 100 ohm per side, 10 pF to ground
vinp inp_src 0 {vcm+target*vref/2}
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 {vcm-target*vref/2}
rinn inn_src INN 100
cinn INN 0 10p

* clock and reset through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50

xdut VDD 0 INP INN VREFP VREFN CLK RST_N BS rhizodelta
cbs BS 0 20f

.save v(BS) v(xdut.Y1P) v(xdut.Y1N) v(xdut.V) v(xdut.PH1D) v(xdut.xint1.E1) v(xdut.xint2.E1)
+ i(vsup) i(vrefp) i(vrefn) v(supply) v(refp) v(refn)
* bypass and a 1 ns step ceiling take 40% off a 0.5 ns run, with the first transfers closer to a 50 ps run (doc/failures.md)
.options klu bypass=1
.tran 1n {tstop}

.control
set num_threads=1
run
let period = 195.3125e-9
let vdd_now = v(supply)[0]
let first = 12
let cycles = 16 + 128
let half = vdd_now / 2
echo "cycle,bs,y1p,y1n,e1a,e1a_end,e1b" > samples.csv
let k = 0
let changes = 0
while k < cycles
  let start = (first + k) * period
  let tbit = start + period / 2 + 40e-9
  let tend = start + period - 2e-9
  let bsk = -1000
  let y1pk = -1000
  let y1nk = -1000
  let e1ak = -1000
  let e1bk = -1000
  meas tran bsk find v(bs) at=$&tbit
  meas tran y1pk find v(xdut.y1p) at=$&tend
  meas tran y1nk find v(xdut.y1n) at=$&tend
  let tfrom = start + period / 2
  let tto = start + period
  * E1 high time from its integral, which is zero in a phase with no coarse ramp
  meas tran e1aint integ v(xdut.xint1.e1) from=$&tfrom to=$&tto
  let e1ak = e1aint / vdd_now
  * E1 still high where y1 is read means the coarse ramp ran to the phase edge
  meas tran e1endk find v(xdut.xint1.e1) at=$&tend
  let tfrom = start + period
  let tto = start + 1.5 * period
  meas tran e1bint integ v(xdut.xint2.e1) from=$&tfrom to=$&tto
  let e1bk = e1bint / vdd_now
  let tearly = start + 5e-9
  let tlate = start + period / 2 - 1e-9
  meas tran vearly find v(xdut.v) at=$&tearly
  meas tran vlate find v(xdut.v) at=$&tlate
  if abs(vearly - vlate) > half
    let changes = changes + 1
  end
  echo "$&k,$&bsk,$&y1pk,$&y1nk,$&e1ak,$&e1endk,$&e1bk" >> samples.csv
  let k = k + 1
end
let tfrom = (first + 16) * period
let tto = (first + 16 + 128) * period
meas tran isup avg i(vsup) from=$&tfrom to=$&tto
meas tran irefp avg i(vrefp) from=$&tfrom to=$&tto
meas tran irefn avg i(vrefn) from=$&tfrom to=$&tto
let vrefp_now = v(refp)[0]
let vrefn_now = v(refn)[0]
echo "vdd = $&vdd_now" > values.txt
echo "settle = 16" >> values.txt
echo "count = 128" >> values.txt
echo "target = 0.25" >> values.txt
echo "isup = $&isup" >> values.txt
echo "vsup = $&vdd_now" >> values.txt
echo "irefp = $&irefp" >> values.txt
echo "vrefp = $&vrefp_now" >> values.txt
echo "irefn = $&irefn" >> values.txt
echo "vrefn = $&vrefn_now" >> values.txt
echo "v_changes_in_ph1 = $&changes" >> values.txt
.endc
.end
