strongarm quantizer block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/sa_quant.spice

.param tclk=195.3125n dv=1m

* supply, clock through a kit buffer as clkgen drives it
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk_in 50
xbuf clk_in 0 0 vdd vdd qclk sky130_fd_sc_hd__buf_2

* integrator 2 outputs: held on 0.6 pf, sign of the input flips each cycle
vinp inp_src 0 pwl(0 {0.9+dv/2} {tclk} {0.9+dv/2} {tclk+1n} {0.9-dv/2} {2*tclk} {0.9-dv/2} {2*tclk+1n} {0.9+dv/2})
vinn inn_src 0 pwl(0 {0.9-dv/2} {tclk} {0.9-dv/2} {tclk+1n} {0.9+dv/2} {2*tclk} {0.9+dv/2} {2*tclk+1n} {0.9-dv/2})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.6p
cinn inn 0 0.6p

xdut vdd 0 inp inn qclk v vb sa_quant

* dac logic of both stages, buffer and wiring
cv v 0 60f
cvb vb 0 60f

.save v(qclk) v(v) v(vb) v(inp) v(inn) i(vsupply)
* the latch resolves in tens of picoseconds at ff; a 0.1 ns step leaves a numerical offset of about 1.5 mV there
.tran 0.01n {3*tclk}

* decisions: v high in the first and third cycles, low in the second
.meas tran v1 find v(v) at={20n+tclk/2-5n}
.meas tran v2 find v(v) at={20n+1.5*tclk-5n}
.meas tran v3 find v(v) at={20n+2.5*tclk-5n}
.meas tran tdec trig v(qclk) val={0.5*vdd} rise=2 targ v(vb) val={0.5*vdd} rise=1 td={20n+tclk-1n}
.meas tran isupply avg i(vsupply) from={tclk} to={3*tclk}

.control
set num_threads=1
.endc
.end
