rhizodelta short sine run at an accurate step control, for the model comparison
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
.include $ROOT/spice/rhizodelta.spice

* the sine's peak falls 24 cycles after reset, inside the 40 kept cycles, so the window reaches the largest
* input and the longest coarse ramps
.param period=195.3125n reset_cycles=8 settle=4 count=40 amplitude=0.5 fin=20k phase=45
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
vinp inp_src 0 sin({vcm} {amplitude*vref/2} {fin} 0 0 {phase})
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 sin({vcm} {-amplitude*vref/2} {fin} 0 0 {phase})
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
* reltol 1e-4 without bypass holds each transfer's step within 0.15 mV of a 50 ps run, where the bitstream
* benches' bypass and reltol 1e-3 leave 4 to 9 mVrms (doc/step_control.md)
.options klu reltol=1e-4 bypass=0
.tran 1n {tstop}

.control
set num_threads=1
run
let ud = v(inp) - v(inn)
let period = 195.3125e-9
let vdd_now = v(supply)[0]
let first = 8
let cycles = 4 + 40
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
echo "settle = 4" >> values.txt
echo "fs = $&fs_now" >> values.txt
.endc
.end
