rhizodelta sine conversion at -6 dBFS, 20 kHz, for the tracking figure
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
.include $ROOT/spice/rhizodelta.spice

.param period=195.3125n reset_cycles=8 settle=16 count=256 amplitude=0.5 fin=20k
.param tstop={(reset_cycles+settle+count)*period+2n}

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

* input -6 dBFS sine through 100 ohm per side, 10 pF to ground
vinp inp_src 0 sin({vcm} {amplitude*vref/2} {fin})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 sin({vcm} {-amplitude*vref/2} {fin})
rinn inn_src INN 100
cinn INN 0 10p

* clock and reset through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50

xdut VDD 0 INP INN VREFP VREFN CLK RST_N BS rhizodelta
cbs BS 0 20f

.save v(BS) v(xdut.Y1P) v(xdut.Y1N) v(INP) v(INN) v(supply) v(refp) v(refn)
* bypass and a 1 ns step ceiling take 40% off a 0.5 ns run, with the first transfers closer to a 50 ps run (doc/failures.md)
.options klu bypass=1
.tran 1n {tstop}

.control
set num_threads=1
run
let ud = v(inp) - v(inn)
let period = 195.3125e-9
let vdd_now = v(supply)[0]
let first = 8
let cycles = 16 + 256
echo "cycle,bs,u,y1p,y1n" > samples.csv
let k = 0
while k < cycles
  let start = (first + k) * period
  let tsample = start + period / 2
  let tbit = start + period / 2 + 40e-9
  let tend = start + period - 2e-9
  let bsk = -1000
  let uk = -1000
  let y1pk = -1000
  let y1nk = -1000
  meas tran bsk find v(bs) at=$&tbit
  meas tran uk find ud at=$&tsample
  meas tran y1pk find v(xdut.y1p) at=$&tend
  meas tran y1nk find v(xdut.y1n) at=$&tend
  echo "$&k,$&bsk,$&uk,$&y1pk,$&y1nk" >> samples.csv
  let k = k + 1
end
let fs_now = v(refp)[0] - v(refn)[0]
echo "vdd = $&vdd_now" > values.txt
echo "settle = 16" >> values.txt
echo "fs = $&fs_now" >> values.txt
.endc
.end
