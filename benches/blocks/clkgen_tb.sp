clkgen block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/clkgen.spice

.param tclk=195.3125n
.param ncycles=4

* supply and clock source
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50

xdut vdd 0 clk ph1 ph1b ph1d ph2 ph2b ph2d qclk clkgen

* switch gate loads and quantizer clock input
cph1 ph1 0 150f
cph1b ph1b 0 150f
cph1d ph1d 0 150f
cph2 ph2 0 150f
cph2b ph2b 0 150f
cph2d ph2d 0 150f
cqclk qclk 0 10f

.save v(clk) v(ph1) v(ph1b) v(ph1d) v(ph2) v(ph2b) v(ph2d) v(qclk) i(vsupply)
.tran 0.5n {ncycles*tclk}

.meas tran gap12 trig v(ph1) val={0.5*vdd} fall=2 targ v(ph2) val={0.5*vdd} rise=2
.meas tran gap21 trig v(ph2) val={0.5*vdd} fall=3 targ v(ph1) val={0.5*vdd} rise=3
.meas tran gap12_10 trig v(ph1) val={0.1*vdd} fall=2 targ v(ph2) val={0.1*vdd} rise=2
.meas tran gap21_10 trig v(ph2) val={0.1*vdd} fall=3 targ v(ph1) val={0.1*vdd} rise=3
.meas tran gap1d2_10 trig v(ph1d) val={0.1*vdd} fall=2 targ v(ph2) val={0.1*vdd} rise=2
.meas tran gap2d1_10 trig v(ph2d) val={0.1*vdd} fall=3 targ v(ph1) val={0.1*vdd} rise=3
.meas tran d1r trig v(ph1) val={0.5*vdd} rise=3 targ v(ph1d) val={0.5*vdd} rise=3
.meas tran d1f trig v(ph1) val={0.5*vdd} fall=2 targ v(ph1d) val={0.5*vdd} fall=2
.meas tran d2r trig v(ph2) val={0.5*vdd} rise=2 targ v(ph2d) val={0.5*vdd} rise=2
.meas tran d2f trig v(ph2) val={0.5*vdd} fall=2 targ v(ph2d) val={0.5*vdd} fall=2
.meas tran skew1 trig v(ph1) val={0.5*vdd} rise=3 targ v(ph1b) val={0.5*vdd} fall=3
.meas tran skew2 trig v(ph2) val={0.5*vdd} rise=2 targ v(ph2b) val={0.5*vdd} fall=2
.meas tran qmargin trig v(qclk) val={0.5*vdd} rise=2 targ v(ph2) val={0.5*vdd} rise=2
.meas tran qfall trig v(ph1) val={0.5*vdd} rise=3 targ v(qclk) val={0.5*vdd} fall=3
.meas tran ph1width trig v(ph1) val={0.5*vdd} rise=2 targ v(ph1) val={0.5*vdd} fall=2
.meas tran ph2width trig v(ph2) val={0.5*vdd} rise=2 targ v(ph2) val={0.5*vdd} fall=3
.meas tran trise1 trig v(ph1) val={0.1*vdd} rise=3 targ v(ph1) val={0.9*vdd} rise=3
.meas tran isupply avg i(vsupply) from={2*tclk} to={3*tclk}

.control
set num_threads=1
run
.endc
.end
