bias_gen block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/bias_gen.spice

.param tclk=195.3125n
.param tramp=1u
.param tstop=8u
.param vrefp=1.3 vrefn=0.5

* supply, references and clock ramp up together
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vrefpsrc refp_src 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vrefnsrc refn_src 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_src vrefn 10
crefn vrefn 0 1n
vclkraw clk_raw 0 pulse(0 1 10n 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclk clk_src 0 v=v(clk_raw)*v(supply)
rclk clk_src clk 50

xdut vdd 0 clk vrefp vrefn vcmi vbp vbpc vbn vbnc vbnref idet1 idet2 bias_gen

* gate load of 26 units per line
cload_vbp vbp vdd 1p
cload_vbpc vbpc vdd 1p
cload_vbn vbn 0 1p
cload_vbnc vbnc 0 1p

* common-mode restore shares 25 ff onto vbnref every phase
vshare share_src 0 pulse(0 0.2 60n 0.2n 0.2n {tclk/2-0.2n} {tclk})
cshare share_src vbnref 25f

* top plates switched onto vcmi, 3 pf arriving 50 mv off every cycle
vtop top_src 0 pulse(0 0.05 110n 0.5n 0.5n {tclk/2-0.5n} {tclk})
ctop top_src vcmi 3p

* unit probes, output held at 0.9 v
xprobe_p1 vdd vbp probe_p_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_p2 probe_p_mid vbpc probe_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_p probe_p 0 0.9
xprobe_n1 probe_n vbnc probe_n_mid 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_n2 probe_n_mid vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_n probe_n 0 0.9

* compliance probes at 0.5 v and 1.3 v
xlow_p1 vdd vbp low_p_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_p2 low_p_mid vbpc low_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlow_p low_p 0 0.5
xhigh_p1 vdd vbp high_p_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_p2 high_p_mid vbpc high_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhigh_p high_p 0 1.3
xlow_n1 low_n vbnc low_n_mid 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_n2 low_n_mid vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlow_n low_n 0 0.5
xhigh_n1 high_n vbnc high_n_mid 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_n2 high_n_mid vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhigh_n high_n 0 1.3

* detector diodes
vdet1 idet1 det1 0
xdet1 det1 det1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet2 idet2 det2 0
xdet2 det2 det2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(supply) v(vcmi) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vbnref) v(xdut.hold) v(xdut.integ) v(xdut.sum)
.save v(probe_p_mid) v(probe_n_mid) i(vlow_p) i(vhigh_p) i(vlow_n) i(vhigh_n)
.save i(vsupply) i(vprobe_p) i(vprobe_n) i(vdet1) i(vdet2) i(vrefpsrc) i(vrefnsrc)
.tran 0.2n {tstop}

* measurement windows are the last 8 and 4 clock cycles
.control
set num_threads=1
run
let tend = time[length(time)-1]
let from8 = tend - 8 * 195.3125n
let from4 = tend - 4 * 195.3125n
let nedge = floor((tend - 60n) / 195.3125n) - 1
let tpre = 60n + nedge * 195.3125n - 1n
let tpost = tpre + 21n

* unit currents and ripple
let ip = i(vprobe_p)
let in = -i(vprobe_n)
meas tran iunit_p avg ip from=$&from8 to=$&tend
meas tran iunit_n avg in from=$&from8 to=$&tend
meas tran ripple_p pp ip from=$&from4 to=$&tend
meas tran ripple_n pp in from=$&from4 to=$&tend
meas tran ilow_p avg i(vlow_p) from=$&from8 to=$&tend
meas tran ihigh_p avg i(vhigh_p) from=$&from8 to=$&tend
meas tran ilow_n avg i(vlow_n) from=$&from8 to=$&tend
meas tran ihigh_n avg i(vhigh_n) from=$&from8 to=$&tend
meas tran vsd_unit_p avg v(probe_p_mid) from=$&from8 to=$&tend
meas tran vds_unit_n avg v(probe_n_mid) from=$&from8 to=$&tend

* common mode, vbnref and detector currents
meas tran vcmi_avg avg v(vcmi) from=$&from8 to=$&tend
meas tran vcmi_pp pp v(vcmi) from=$&from4 to=$&tend
let vbnref_diff = v(vbnref) - v(vbn)
meas tran vbnref_err avg vbnref_diff from=$&from8 to=$&tend
meas tran vbnref_pre find v(vbnref) at=$&tpre
meas tran vbnref_post find v(vbnref) at=$&tpost
meas tran idet1 avg i(vdet1) from=$&from8 to=$&tend
meas tran idet2 avg i(vdet2) from=$&from8 to=$&tend

* supply current without the detector outputs and the pmos probes
let ibias = -i(vsupply) - i(vdet1) - i(vdet2) - ip - i(vlow_p) - i(vhigh_p)
meas tran ibias_avg avg ibias from=$&from8 to=$&tend
meas tran irefp avg i(vrefpsrc) from=$&from8 to=$&tend
meas tran irefn avg i(vrefnsrc) from=$&from8 to=$&tend

* start-up: last exit from a 5% and a 2% band, counted from 90% supply
let vfinal = v(supply)[length(v(supply))-1]
let v90 = 0.9 * vfinal
meas tran t90 when v(supply)=$&v90 rise=1
let band = 0.05 * iunit_p
let dev = abs(ip - iunit_p)
meas tran tlast when dev=$&band cross=last

let iunit_p_ua = 1e6 * iunit_p
let iunit_n_ua = 1e6 * iunit_n
let ripple_p_pct = 100 * ripple_p / iunit_p
let ripple_n_pct = 100 * ripple_n / iunit_n
let compliance_p_pct = 100 * (ilow_p - ihigh_p) / iunit_p
let compliance_n_pct = 100 * (ihigh_n - ilow_n) / iunit_n
let vsd_unit_p = vfinal - vsd_unit_p
let vbnref_err_mv = 1000 * vbnref_err
let vbnref_kick_mv = 1000 * (vbnref_post - vbnref_pre)
let idet1_ua = 1e6 * idet1
let idet2_ua = 1e6 * idet2
let ibias_ua = 1e6 * ibias_avg
let irefp_ua = -1e6 * irefp
let irefn_ua = 1e6 * irefn
let tstart_us = 1e6 * (tlast - t90)
let band2p = 0.02 * iunit_p
let band2n = 0.02 * iunit_n
let devp = abs(ip - iunit_p)
let devn = abs(in - iunit_n)
meas tran tramp_p when devp=$&band2p cross=last
meas tran tramp_n when devn=$&band2n cross=last
let tramp_p_us = 1e6 * (tramp_p - t90)
let tramp_n_us = 1e6 * (tramp_n - t90)
echo "results"
print iunit_p_ua iunit_n_ua ripple_p_pct ripple_n_pct compliance_p_pct compliance_n_pct vsd_unit_p vds_unit_n
print vcmi_avg vcmi_pp vbnref_err_mv vbnref_kick_mv idet1_ua idet2_ua ibias_ua irefp_ua irefn_ua tstart_us tramp_p_us tramp_n_us

* start from the operating point with supply and references already up
* the pwl corners are moved to t=0 so the clock is the only thing that starts
let vsettled = vfinal
alter @vsupply[pwl] = [ 0 $&vsettled 1 $&vsettled ]
alter @vrefpsrc[pwl] = [ 0 1.3 1 1.3 ]
alter @vrefnsrc[pwl] = [ 0 0.5 1 0.5 ]
tran 0.2n 4u
let tend = time[length(time)-1]
let from8 = tend - 8 * 195.3125n
let ip = i(vprobe_p)
let in = -i(vprobe_n)
meas tran iop_p avg ip from=$&from8 to=$&tend
meas tran iop_n avg in from=$&from8 to=$&tend
let band2p = 0.02 * iop_p
let band2n = 0.02 * iop_n
let devp = abs(ip - iop_p)
let devn = abs(in - iop_n)
* a current that never leaves its band has settled from the operating point on, so its time is zero
let top_p = -1
let top_n = -1
if vecmax(devp) < band2p
  let top_p = 0
else
  meas tran top_p when devp=$&band2p cross=last
end
if vecmax(devn) < band2n
  let top_n = 0
else
  meas tran top_n when devn=$&band2n cross=last
end
let iop_p_ua = 1e6 * iop_p
let iop_n_ua = 1e6 * iop_n
let top_p_us = 1e6 * top_p
let top_n_us = 1e6 * top_n
echo "results from the operating point"
print iop_p_ua iop_n_ua top_p_us top_n_us
.endc
.end
