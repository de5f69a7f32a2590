cbsc_ramp block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/cbsc_ramp.spice

.param vsup={vdd}
.param lpc=1.5 lnc=1.5

vsupply vdd 0 {vsup}
vramp vddr 0 {vsup}

* bias reference, a unit pair closed through its cascode and fed 5 uA
iref_p vbp 0 5u
xref_p ref_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xref_pk vbp vbpc ref_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
iref_n vdd vbn 5u
xref_n ref_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
xref_nk vbn vbnc ref_n 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1

* low-voltage cascode gates
iref_pc vbpc 0 5u
xref_pc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L={lpc} nf=1
iref_nc vdd vbnc 5u
xref_nc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lnc} nf=1
vcmfb vcmfb vbn 0

* bias line decoupling, as at the bias_gen outputs
cdec_p vbp vdd 10p
cdec_pc vbpc vdd 10p
cdec_n vbn 0 10p
cdec_nc vbnc 0 10p

* held controls for the dc sweeps
ven en 0 {vsup}
ve1 e1 0 {vsup}
ve1b e1b 0 0
ve2 e2 0 0
ve2b e2b 0 {vsup}
voutp outp 0 0.9
voutn outn 0 0.9
xdc vddr 0 outp outn en e1 e1b e2 e2b vbp vbpc vbn vbnc vcmfb cbsc_ramp

* switched controls: enable at 2 ns, coarse at 6 ns, fine at 11 ns
ven_t ent 0 pwl(0 0 2n 0 2.1n {vsup})
ve1_t e1t 0 pwl(0 0 6n 0 6.1n {vsup} 11n {vsup} 11.1n 0)
ve1b_t e1bt 0 pwl(0 {vsup} 6n {vsup} 6.1n 0 11n 0 11.1n {vsup})
ve2_t e2t 0 pwl(0 0 11n 0 11.1n {vsup})
ve2b_t e2bt 0 pwl(0 {vsup} 11n {vsup} 11.1n 0)

* handover near 0.7 and 1.1 V on 1.6 pF loads
xlow vdd 0 outp_a outn_a ent e1t e1bt e2t e2bt vbp vbpc vbn vbnc vcmfb cbsc_ramp
cla_p outp_a 0 1.6p
cla_n outn_a 0 1.6p
xhigh vdd 0 outp_b outn_b ent e1t e1bt e2t e2bt vbp vbpc vbn vbnc vcmfb cbsc_ramp
clb_p outp_b 0 1.6p
clb_n outn_b 0 1.6p
.ic v(outp_a)=0.53 v(outn_a)=1.27 v(outp_b)=0.93 v(outn_b)=0.87

* edge timing with the outputs held at 0.9 V
xedge vdd 0 outp_c outn_c ent e1t e1bt e2t e2bt vbp vbpc vbn vbnc vcmfb cbsc_ramp
voutp_c outp_c 0 0.9
voutn_c outn_c 0 0.9

.control
set num_threads=1

* currents against output voltage, both supplies
foreach vs 1.8 1.62
  alterparam vsup=$vs
  reset
  echo
  echo supply $vs V
  alter ve1 dc=$vs
  alter ve2 dc=0
  alter ve1b dc=0
  alter ve2b dc=$vs
  dc voutp 0.5 1.25 0.01
  let ic = i(voutp)
  let rc = ic/ic[40]
  let dev_coarse_outp = 100*vecmax(abs(rc-1))
  let i_coarse_outp = ic[40]
  print i_coarse_outp dev_coarse_outp
  dc voutp 0.5 1.2 0.01
  let dev_coarse_outp_1v2 = 100*vecmax(abs(i(voutp)/i(voutp)[40]-1))
  print dev_coarse_outp_1v2
  dc voutn 0.55 1.3 0.01
  let ic = -i(voutn)
  let dev_coarse_outn = 100*vecmax(abs(ic/ic[35]-1))
  let i_coarse_outn = ic[35]
  print i_coarse_outn dev_coarse_outn
  alter ve1 dc=0
  alter ve1b dc=$vs
  alter ve2 dc=$vs
  alter ve2b dc=0
  dc voutn 0.55 1.25 0.01
  let ifn = i(voutn)
  let dev_fine_outn = 100*vecmax(abs(ifn/ifn[35]-1))
  let i_fine_outn = ifn[35]
  print i_fine_outn dev_fine_outn
  dc voutp 0.55 1.25 0.01
  let ifp = -i(voutp)
  let dev_fine_outp = 100*vecmax(abs(ifp/ifp[35]-1))
  let i_fine_outp = ifp[35]
  print i_fine_outp dev_fine_outp
end

alterparam vsup=1.8
reset
op
print v(vbp) v(vbpc) v(vbn) v(vbnc) v(xdc.cp_a) v(xdc.cp_x) v(xdc.cn_a) v(xdc.cn_x)
alter ven dc=0
alter ve1 dc=0
alter ve1b dc=1.8
alter ve2 dc=0
alter ve2b dc=1.8
op
let i_off = -i(vramp)
print i_off

* hold leakage into the outputs with every source parked, each steering switch at its widest drop
alter voutp dc=0.5
alter voutn dc=1.3
op
let leak_outp_low_na = 1e9*i(voutp)
let leak_outn_high_na = 1e9*i(voutn)
print leak_outp_low_na leak_outn_high_na
alter voutp dc=1.3
alter voutn dc=0.5
op
let leak_outp_high_na = 1e9*i(voutp)
let leak_outn_low_na = 1e9*i(voutn)
print leak_outp_high_na leak_outn_low_na
alter voutp dc=0.9
alter voutn dc=0.9

* handover step, line fits before and after the e1 fall at 11.05 ns
tran 0.05n 30n
foreach node outp_a outn_a outp_b outn_b
  meas tran c1 find v($node) at=8.5n
  meas tran c2 find v($node) at=10.5n
  meas tran f1 find v($node) at=16n
  meas tran f2 find v($node) at=26n
  let coarse_at_switch = c2 + (c2 - c1)*0.55/2
  let fine_at_switch = f1 - (f2 - f1)*4.95/10
  let step_mv = 1000*(fine_at_switch - coarse_at_switch)
  echo $node
  print coarse_at_switch step_mv
end

* source edges against the 50 % control edges
meas tran ic_on find i(voutp_c) at=10.5n
meas tran if_on find i(voutn_c) at=20n
let ic90 = 0.9*ic_on
let ic10 = 0.1*ic_on
let if90 = 0.9*if_on
meas tran t_coarse_on when i(voutp_c)=ic90 td=5n rise=1
meas tran t_coarse_off when i(voutp_c)=ic10 td=10.5n fall=1
meas tran t_fine_on when i(voutn_c)=if90 td=10.5n rise=1
let coarse_on_ns = 1e9*t_coarse_on - 6.05
let coarse_off_ns = 1e9*t_coarse_off - 11.05
let fine_on_ns = 1e9*t_fine_on - 11.05
print coarse_on_ns coarse_off_ns fine_on_ns

* bias line disturbance, three ramps on the lines
meas tran vbp_enable pp v(vbp) from=1.5n to=5.5n
meas tran vbp_handover pp v(vbp) from=5.5n to=30n
meas tran vbn_enable pp v(vbn) from=1.5n to=5.5n
meas tran vbn_handover pp v(vbn) from=5.5n to=30n

.endc
.end
