rhizodelta bias start-up on a supply ramp with the clock running
.include $ROOT/spice/cbsc_int1.spice

.param period=195.3125n ramp_us=1
.param tramp={ramp_us*1u} tstop={ramp_us*1u+25u}

* supply ramp through 1 ohm
vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply VDD 1

* references and clock come up with the supply
vrefp refp 0 pwl(0 0 {tramp} {vcm+vref/2})
rrefp refp VREFP 10
crefp VREFP 0 1n
vrefn refn 0 pwl(0 0 {tramp} {vcm-vref/2})
rrefn refn VREFN 10
crefn VREFN 0 1n
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50

xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen

* loads: the ramp sources of both stages, the detectors, top-plate charge on vcmi
xramp1 VDD 0 OUT1P OUT1N 0 0 VDD 0 VDD VBP VBPC VBN VBNC VBNREF cbsc_ramp
xramp2 VDD 0 OUT2P OUT2N 0 0 VDD 0 VDD VBP VBPC VBN VBNC VBNREF cbsc_ramp
xdet1 VDD 0 VCMI VCMI 0 DET1 IDET1 cbsc_det
xdet2 VDD 0 VCMI VCMI 0 DET2 IDET2 cbsc_det
cvcmi VCMI 0 2p

* probe: one coarse source held on, its output at mid supply
xprobe VDD 0 PROBEP PROBEN VDD VDD 0 0 VDD VBP VBPC VBN VBNC VBNREF cbsc_ramp
vprobep PROBEP 0 {vcm}
vproben PROBEN 0 {vcm}

.save i(vprobep) i(vproben) v(supply)
* klu factors this matrix about a fifth faster than sparse 1.3
.options klu
.tran 2n {tstop}

.control
set num_threads=1
run
linearize i(vprobep) i(vproben) v(supply)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(supply) i(vprobep) i(vproben)
.endc
.end
