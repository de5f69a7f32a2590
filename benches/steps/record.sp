rhizodelta short sine run that records the loop's own bits for the forced-bits step comparison
* the agree bench cut to 8 reset and 40 converting cycles at its own step control, with the sine's phase moved
* so that the converting cycles run from 0.66 of its peak through the peak
.include header.spice

.param period=195.3125n reset_cycles=8 count=40 amplitude=0.5 fin=20k phase=30
.param tstop={(reset_cycles+count)*period+2n}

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

.save v(BS) v(xdut.Y1P) v(xdut.Y1N) v(INP) v(INN) v(supply)
.include control.spice

.control
set num_threads=1
run
rusage time
let ud = v(inp) - v(inn)
let period = 195.3125e-9
let half = v(supply)[0] / 2
let cycles = 8 + 40

* bit of every cycle, reset included, read 40 ns after the latch; the first line is the state before any latch
let bs0 = v(bs)[0]
let bit0 = bs0 gt half
echo "cycle,bit" > bits.csv
echo "-1,$&bit0" >> bits.csv
echo "cycle,u,y1p,y1n" > samples.csv
let k = 0
while k < cycles
  let start = k * period
  let tbit = start + period / 2 + 40e-9
  let tsample = start + period / 2
  let tend = start + period - 2e-9
  let bsk = -1000
  let uk = -1000
  let y1pk = -1000
  let y1nk = -1000
  meas tran bsk find v(bs) at=$&tbit
  meas tran uk find ud at=$&tsample
  meas tran y1pk find v(xdut.y1p) at=$&tend
  meas tran y1nk find v(xdut.y1n) at=$&tend
  let bitk = bsk gt half
  if bsk < -100
    let bitk = -1
  end
  echo "$&k,$&bitk" >> bits.csv
  if k ge 8
    let n = k - 8
    echo "$&n,$&uk,$&y1pk,$&y1nk" >> samples.csv
  end
  let k = k + 1
end
.endc
.end
