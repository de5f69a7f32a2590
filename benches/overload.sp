rhizodelta overload at -1.5 FS for 40 cycles, then recovery at -0.5 FS
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
.include $ROOT/spice/rhizodelta.spice

.param period=195.3125n reset_cycles=12 overload=40 after=160 over=-1.5 level=-0.5
.param tstep={(reset_cycles+overload)*period-period/4}
.param tstop={(reset_cycles+overload+after+1)*period+2n}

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

* input steps from -1.5 FS to -0.5 FS in the transfer phase before the first -0.5 FS sample, through 100 ohm per side, 10 pF to ground
vinp inp_src 0 pwl(0 {vcm+over*vref/2} {tstep} {vcm+over*vref/2} {tstep+2n} {vcm+level*vref/2})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 pwl(0 {vcm-over*vref/2} {tstep} {vcm-over*vref/2} {tstep+2n} {vcm-level*vref/2})
rinn inn_src INN 100
cinn INN 0 10p

* clock and reset through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50

xdut VDD 0 INP INN VREFP VREFN CLK RST_N BS rhizodelta
cbs BS 0 20f

.save v(BS) v(xdut.Y1P) v(xdut.Y1N) v(xdut.Y2P) v(xdut.Y2N) v(supply)
+ v(xdut.xint1.E1) v(xdut.xint1.E2) v(xdut.xint2.E1) v(xdut.xint2.E2)
* bypass and a 1 ns step ceiling take 40% off a 0.5 ns run, with the first transfers closer to a 50 ps run (doc/failures.md)
.options klu bypass=1
.tran 1n {tstop}

.control
set num_threads=1
run
let period = 195.3125e-9
let vdd_now = v(supply)[0]
let first = 12
let cycles = 40 + 160
echo "cycle,bs,y1,y2,e1a,e1a_end,e2a_end,e1b,e1b_end,e2b_end" > samples.csv
let k = 0
while k < cycles
  let start = (first + k) * period
  let tbit = start + period / 2 + 40e-9
  let tend = start + period - 2e-9
  let tendb = start + 1.5 * period - 2e-9
  let bsk = -1000
  let y1k = -1000
  let y2k = -1000
  meas tran bsk find v(bs) at=$&tbit
  meas tran y1pk find v(xdut.y1p) at=$&tend
  meas tran y1nk find v(xdut.y1n) at=$&tend
  let y1k = y1pk - y1nk
  meas tran y2pk find v(xdut.y2p) at=$&tendb
  meas tran y2nk find v(xdut.y2n) at=$&tendb
  let y2k = y2pk - y2nk

* first stage: E1 high time from its integral, and both ramps' levels at the phase end
  let tfrom = start + period / 2
  let tto = start + period
  meas tran e1aint integ v(xdut.xint1.e1) from=$&tfrom to=$&tto
  let e1ak = e1aint / vdd_now
  meas tran e1aend find v(xdut.xint1.e1) at=$&tend
  meas tran e2aend find v(xdut.xint1.e2) at=$&tend

* second stage, in the next first half cycle
  let tfrom = start + period
  let tto = start + 1.5 * period
  meas tran e1bint integ v(xdut.xint2.e1) from=$&tfrom to=$&tto
  let e1bk = e1bint / vdd_now
  meas tran e1bend find v(xdut.xint2.e1) at=$&tendb
  meas tran e2bend find v(xdut.xint2.e2) at=$&tendb
  echo "$&k,$&bsk,$&y1k,$&y2k,$&e1ak,$&e1aend,$&e2aend,$&e1bk,$&e1bend,$&e2bend" >> samples.csv
  let k = k + 1
end
echo "vdd = $&vdd_now" > values.txt
echo "overload = 40" >> values.txt
echo "after = 160" >> values.txt
echo "level = -0.5" >> values.txt
.endc
.end
