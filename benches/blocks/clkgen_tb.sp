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
.tran 10p {ncycles*tclk}

.control
set num_threads=1
run
let vmid = 0.5*vdd
let vlow = 0.1*vdd
let t0 = 2*tclk
* gaps at half supply and at 10 % of supply
meas tran gap12 trig v(ph1) val=vmid fall=2 targ v(ph2) val=vmid rise=2
meas tran gap21 trig v(ph2) val=vmid fall=2 targ v(ph1) val=vmid rise=3
meas tran gap12_10 trig v(ph1) val=vlow fall=2 targ v(ph2) val=vlow rise=2
meas tran gap21_10 trig v(ph2) val=vlow fall=2 targ v(ph1) val=vlow rise=3
meas tran gap1d2_10 trig v(ph1d) val=vlow fall=2 targ v(ph2) val=vlow rise=2
meas tran gap2d1_10 trig v(ph2d) val=vlow fall=2 targ v(ph1) val=vlow rise=3
* bottom-plate delays
meas tran d1r trig v(ph1) val=vmid rise=3 targ v(ph1d) val=vmid rise=3
meas tran d1f trig v(ph1) val=vmid fall=2 targ v(ph1d) val=vmid fall=2
meas tran d2r trig v(ph2) val=vmid rise=2 targ v(ph2d) val=vmid rise=2
meas tran d2f trig v(ph2) val=vmid fall=2 targ v(ph2d) val=vmid fall=2
* complement skew
meas tran skew1 trig v(ph1) val=vmid rise=3 targ v(ph1b) val=vmid fall=3
meas tran skew2 trig v(ph2) val=vmid rise=2 targ v(ph2b) val=vmid fall=2
* quantizer window
meas tran qmargin trig v(qclk) val=vmid rise=2 targ v(ph2) val=vmid rise=2
meas tran qfall trig v(ph1) val=vmid rise=3 targ v(qclk) val=vmid fall=3
meas tran ph1width trig v(ph1) val=vmid rise=2 targ v(ph1) val=vmid fall=2
meas tran ph2width trig v(ph2) val=vmid rise=2 targ v(ph2) val=vmid fall=2
meas tran trise1 trig v(ph1) val=vlow rise=3 targ v(ph1) val={0.9*vdd} rise=3
* supply current over one cycle
meas tran isupply avg i(vsupply) from=t0 to={t0+tclk}
let isupply_ua = -isupply*1e6
print isupply_ua
.endc
.end
