rhizodelta both integrators with the quantizer's bits forced from a recorded bitstream, for the step comparison
* same input, reset and window as record.sp; V and VB come from bits.spice through 50 ohm with 0.5 ns edges,
* moving 3 ns after mid-period as in the transfer and restore-step benches, and 10 fF stands in for the quantizer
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

* recorded bits
.include bits.spice
rbit bit_src V 50
rbitb bitb_src VB 50

xclk VDD 0 CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen
xint1 VDD 0 INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N  VBP VBPC VBN VBNC VBNREF IDET1 Y1P Y1N S1 S1B cbsc_int1
xint2 VDD 0 Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1B PH1D PH2 PH2D V VB RST_N  VBP VBPC VBN VBNC VBNREF IDET2 Y2P Y2N S2 S2B cbsc_int2
cquant1 Y2P 0 10f
cquant2 Y2N 0 10f

.save v(Y1P) v(Y1N) v(INP) v(INN) v(supply)
.include control.spice

.control
set num_threads=1
run
rusage time
let ud = v(inp) - v(inn)
let period = 195.3125e-9
echo "cycle,u,y1p,y1n" > samples.csv
let k = 0
while k < 40
  let start = (8 + k) * period
  let tsample = start + period / 2
  let tend = start + period - 2e-9
  let uk = -1000
  let y1pk = -1000
  let y1nk = -1000
  meas tran uk find ud at=$&tsample
  meas tran y1pk find v(y1p) at=$&tend
  meas tran y1nk find v(y1n) at=$&tend
  echo "$&k,$&uk,$&y1pk,$&y1nk" >> samples.csv
  let k = k + 1
end
.endc
.end
