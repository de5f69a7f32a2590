cbsc_seq block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/cbsc_seq.spice

.param tclk=195.3125n

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* two clock phases, 95 ns high, through 50 ohm and kit inverters
vph1 ph1_src 0 pulse(0 {vdd} 107.65625n 0.5n 0.5n 94.5n {tclk})
rph1 ph1_src ph1_r 50
xph1a ph1_r 0 0 vdd vdd ph1_n sky130_fd_sc_hd__inv_1
xph1b ph1_n 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_2
cph1 ph1 0 20f
vph2 ph2_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 94.5n {tclk})
rph2 ph2_src ph2_r 50
xph2a ph2_r 0 0 vdd vdd ph2_n sky130_fd_sc_hd__inv_1
xph2b ph2_n 0 0 vdd vdd pht sky130_fd_sc_hd__inv_2

* reset low over the last transfer phase
vrst rst_n 0 pwl(0 {vdd} 971.5625n {vdd} 972.0625n 0 1096.5625n 0 1097.0625n {vdd})

* detector: normal, chatter, never trips, overload, edge inside the preset, reset
vdet det 0 pwl(
+ 0n 0 34n 0 34.1n {vdd} 44n {vdd} 44.1n 0 229.312n 0
+ 229.412n {vdd} 229.512n {vdd} 229.612n 0 229.812n 0 229.912n {vdd} 230.012n {vdd}
+ 230.112n 0 230.312n 0 230.412n {vdd} 230.512n {vdd} 230.612n 0 230.812n 0
+ 230.912n {vdd} 239.312n {vdd} 239.412n 0 239.512n 0 239.612n {vdd} 239.812n {vdd}
+ 239.912n 0 240.012n 0 240.112n {vdd} 240.312n {vdd} 240.412n 0 240.512n 0
+ 240.612n {vdd} 240.812n {vdd} 240.912n 0 596.938n 0 597.038n {vdd} 695.938n {vdd}
+ 696.038n 0 792.25n 0 792.35n {vdd} 793.75n {vdd} 793.85n 0 815.25n 0
+ 815.35n {vdd} 825.25n {vdd} 825.35n 0 1010.56n 0 1010.66n {vdd} 1020.56n {vdd}
+ 1020.66n 0
+ )

* the ramp units' bias lines, as the ramp testbench builds them: a unit pair closed through its
* cascode and fed ibias, and a low-voltage cascode gate; the limit timer scales as 1/ibias
.param ibias=5u
iref_p vbp 0 {ibias}
xref_p ref_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xref_pk vbp vbpc ref_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
iref_pc vbpc 0 {ibias}
xref_pc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 nf=1
cdec_p vbp vdd 10p
cdec_pc vbpc vdd 10p

xdut vdd 0 pht rst_n det p pb e1 e1b e2 e2b s sb en eq vbp vbpc cbsc_seq

* sequencer loads
ce1 e1 0 30f
ce1b e1b 0 30f
ce2 e2 0 30f
ce2b e2b 0 30f
cp p 0 20f
cpb pb 0 20f
cs s 0 25f
csb sb 0 25f
cen en 0 20f
ceq eq 0 15f

.save v(pht) v(rst_n) v(det) v(p) v(pb) v(e1) v(e1b) v(e2) v(e2b) v(s) v(sb) v(en) v(eq) v(vdd) i(vsupply)
+ v(xdut.cross) v(xdut.arm)
.tran 0.1n 1116.5625n

.control
set num_threads=1
run
let vm = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vh = 0.9*v(vdd)[0]

* preset width and edge skew
meas tran pwidth trig v(p) val=$&vm rise=1 targ v(p) val=$&vm fall=1
meas tran en_p_skew trig v(p) val=$&vm rise=1 targ v(en) val=$&vm rise=1
meas tran p_e1 trig v(p) val=$&vm fall=1 targ v(e1) val=$&vm rise=1

* equaliser window and its release ahead of the preset's end
meas tran eq_end trig v(p) val=$&vm rise=1 targ v(eq) val=$&vm fall=1
meas tran eq_back trig v(pht) val=$&vm fall=1 targ v(eq) val=$&vm rise=1
let eq_margin = pwidth - eq_end

* blanking from the first crossing to the arming of the second
meas tran arm_delay trig v(xdut.cross) val=$&vm rise=1 targ v(xdut.arm) val=$&vm rise=1

* coarse to fine handover, normal phase
meas tran det_e1 trig v(det) val=$&vm rise=1 targ v(e1) val=$&vm fall=1
meas tran det_e2 trig v(det) val=$&vm rise=1 targ v(e2) val=$&vm rise=1
meas tran e1_10 when v(e1)=$&vl fall=1
meas tran e2_10 when v(e2)=$&vl rise=1
let overlap = det_e1 - det_e2
let overlap10 = e1_10 - e2_10
meas tran det_e2off trig v(det) val=$&vm fall=1 targ v(e2) val=$&vm fall=1
meas tran det_s trig v(det) val=$&vm fall=1 targ v(s) val=$&vm rise=1
meas tran det_en trig v(det) val=$&vm fall=1 targ v(en) val=$&vm fall=1

* output edges, 10 to 90 %
meas tran tr_p trig v(p) val=$&vl rise=1 targ v(p) val=$&vh rise=1
meas tran tf_p trig v(p) val=$&vh fall=1 targ v(p) val=$&vl fall=1
meas tran tr_pb trig v(pb) val=$&vl rise=1 targ v(pb) val=$&vh rise=1
meas tran tf_pb trig v(pb) val=$&vh fall=1 targ v(pb) val=$&vl fall=1
meas tran tr_e1 trig v(e1) val=$&vl rise=1 targ v(e1) val=$&vh rise=1
meas tran tf_e1 trig v(e1) val=$&vh fall=1 targ v(e1) val=$&vl fall=1
meas tran tr_e1b trig v(e1b) val=$&vl rise=1 targ v(e1b) val=$&vh rise=1
meas tran tf_e1b trig v(e1b) val=$&vh fall=1 targ v(e1b) val=$&vl fall=1
meas tran tr_e2 trig v(e2) val=$&vl rise=1 targ v(e2) val=$&vh rise=1
meas tran tf_e2 trig v(e2) val=$&vh fall=1 targ v(e2) val=$&vl fall=1
meas tran tr_e2b trig v(e2b) val=$&vl rise=1 targ v(e2b) val=$&vh rise=1
meas tran tf_e2b trig v(e2b) val=$&vh fall=1 targ v(e2b) val=$&vl fall=1
meas tran tr_s trig v(s) val=$&vl rise=1 targ v(s) val=$&vh rise=1
meas tran tf_s trig v(s) val=$&vh fall=1 targ v(s) val=$&vl fall=1
meas tran tr_sb trig v(sb) val=$&vl rise=1 targ v(sb) val=$&vh rise=1
meas tran tf_sb trig v(sb) val=$&vh fall=1 targ v(sb) val=$&vl fall=1
meas tran tr_en trig v(en) val=$&vl rise=1 targ v(en) val=$&vh rise=1
meas tran tf_en trig v(en) val=$&vh fall=1 targ v(en) val=$&vl fall=1

* sampled states; windows that open after the preset start from its measured end, so a slow corner or an
* extracted sequencer moves them with it
let pend = vector(5)
let k = 0
while k < 5
  let n = k + 1
  meas tran pfall when v(p)=$&vm fall=$&n
  let pend[k] = pfall + 1n
  let k = k + 1
end
let after1 = pend[0]
let after2 = pend[1]
let after3 = pend[2]
let after5 = pend[4]
* normal
let ok_normal = 1
meas tran m_normal_0 min v(e1) from=$&after1 to=33.5000n
if m_normal_0 < vh
let ok_normal = 0
end
meas tran m_normal_1 max v(e2) from=10.0000n to=34.0000n
if m_normal_1 > vl
let ok_normal = 0
end
meas tran m_normal_2 max v(e1) from=34.5000n to=120.0000n
if m_normal_2 > vl
let ok_normal = 0
end
meas tran m_normal_3 min v(e2) from=37.0000n to=43.8000n
if m_normal_3 < vh
let ok_normal = 0
end
meas tran m_normal_4 max v(e2) from=47.0000n to=120.0000n
if m_normal_4 > vl
let ok_normal = 0
end
meas tran m_normal_5 min v(s) from=47.0000n to=104.0000n
if m_normal_5 < vh
let ok_normal = 0
end
meas tran m_normal_6 max v(en) from=47.0000n to=104.0000n
if m_normal_6 > vl
let ok_normal = 0
end
meas tran m_normal_7 max v(s) from=10.0000n to=43.8000n
if m_normal_7 > vl
let ok_normal = 0
end
meas tran m_normal_8 min v(en) from=11.5000n to=43.8000n
if m_normal_8 < vh
let ok_normal = 0
end
meas tran m_normal_9 max v(p) from=$&after1 to=120.0000n
if m_normal_9 > vl
let ok_normal = 0
end
* chatter
let ok_chatter = 1
meas tran m_chatter_0 min v(e1) from=$&after2 to=228.8125n
if m_chatter_0 < vh
let ok_chatter = 0
end
meas tran m_chatter_1 max v(e1) from=229.8125n to=315.3125n
if m_chatter_1 > vl
let ok_chatter = 0
end
meas tran m_chatter_2 min v(e2) from=232.3125n to=239.1125n
if m_chatter_2 < vh
let ok_chatter = 0
end
meas tran m_chatter_3 max v(e2) from=242.3125n to=315.3125n
if m_chatter_3 > vl
let ok_chatter = 0
end
meas tran m_chatter_4 min v(s) from=242.3125n to=299.3125n
if m_chatter_4 < vh
let ok_chatter = 0
end
meas tran m_chatter_5 max v(en) from=242.3125n to=299.3125n
if m_chatter_5 > vl
let ok_chatter = 0
end
meas tran m_chatter_6 max v(s) from=205.3125n to=239.1125n
if m_chatter_6 > vl
let ok_chatter = 0
end
* never trips: the coarse-ramp limit ends the transfer after the longest full-scale ramp and before the phase edge
let ok_never_trips = 1
meas tran m_never_trips_0 min v(e1) from=$&after3 to=447.0000n
if m_never_trips_0 < vh
let ok_never_trips = 0
end
meas tran m_never_trips_1 max v(e2) from=400.6250n to=510.6250n
if m_never_trips_1 > vl
let ok_never_trips = 0
end
meas tran m_never_trips_2 max v(s) from=400.6250n to=447.0000n
if m_never_trips_2 > vl
let ok_never_trips = 0
end
meas tran m_never_trips_3 min v(s) from=490.0000n to=495.1250n
if m_never_trips_3 < vh
let ok_never_trips = 0
end
meas tran m_never_trips_4 max v(e1) from=490.0000n to=510.6250n
if m_never_trips_4 > vl
let ok_never_trips = 0
end
meas tran m_never_trips_5 max v(en) from=490.0000n to=510.6250n
if m_never_trips_5 > vl
let ok_never_trips = 0
end
meas tran coarse_limit trig v(p) val=$&vm fall=3 targ v(e1) val=$&vm fall=3
* overload
let ok_overload = 1
meas tran m_overload_0 max v(e1) from=595.9375n to=705.9375n
if m_overload_0 > vl
let ok_overload = 0
end
meas tran m_overload_1 max v(e2) from=595.9375n to=705.9375n
if m_overload_1 > vl
let ok_overload = 0
end
meas tran m_overload_2 min v(s) from=606.4375n to=690.4375n
if m_overload_2 < vh
let ok_overload = 0
end
meas tran m_overload_3 max v(en) from=604.4375n to=705.9375n
if m_overload_3 > vl
let ok_overload = 0
end
meas tran m_overload_4 max v(s) from=697.4375n to=705.9375n
if m_overload_4 > vl
let ok_overload = 0
end
* edge in preset
let ok_edge_in_preset = 1
meas tran m_edge_in_preset_0 min v(e1) from=$&after5 to=814.7500n
if m_edge_in_preset_0 < vh
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_1 max v(e2) from=791.2500n to=815.2500n
if m_edge_in_preset_1 > vl
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_2 min v(e2) from=818.2500n to=825.0500n
if m_edge_in_preset_2 < vh
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_3 max v(e1) from=815.7500n to=901.2500n
if m_edge_in_preset_3 > vl
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_4 max v(s) from=791.2500n to=825.0500n
if m_edge_in_preset_4 > vl
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_5 min v(s) from=828.2500n to=885.2500n
if m_edge_in_preset_5 < vh
let ok_edge_in_preset = 0
end
meas tran m_edge_in_preset_6 max v(s) from=791.2500n to=794.2500n
if m_edge_in_preset_6 > vl
let ok_edge_in_preset = 0
end
* reset
let ok_reset = 1
meas tran m_reset_0 max v(p) from=981.5625n to=1096.5625n
if m_reset_0 > vl
let ok_reset = 0
end
meas tran m_reset_1 max v(e1) from=981.5625n to=1096.5625n
if m_reset_1 > vl
let ok_reset = 0
end
meas tran m_reset_2 max v(e2) from=981.5625n to=1096.5625n
if m_reset_2 > vl
let ok_reset = 0
end
meas tran m_reset_3 max v(s) from=981.5625n to=1096.5625n
if m_reset_3 > vl
let ok_reset = 0
end
meas tran m_reset_4 max v(en) from=981.5625n to=1096.5625n
if m_reset_4 > vl
let ok_reset = 0
end

* report
echo
print pwidth eq_end eq_margin eq_back arm_delay coarse_limit en_p_skew p_e1 det_e1 det_e2 overlap overlap10 det_e2off det_s det_en
print tr_p tf_p tr_pb tf_pb tr_e1 tf_e1 tr_e1b tf_e1b tr_e2 tf_e2 tr_e2b tf_e2b tr_s tf_s tr_sb tf_sb tr_en tf_en
print ok_normal ok_chatter ok_never_trips ok_overload ok_edge_in_preset ok_reset
.endc
.end
