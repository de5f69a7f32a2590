cbsc_det block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/cbsc_det.spice

.param cm1=0.45 cm2=0.55 cm3=0.65
.param rsrc=1k cvg=1p cout=15f

* differential input at the virtual grounds, one phase each at 10n, 80n and 150n
* first phase: +1 V preset overdrive, back to -60 mV, coarse ramp up at 57 mV/ns, fine ramp down at 4.8 mV/ns
* second phase: the same with the opposite sign
* third phase: enable with +50 mV held
vdiff diff 0 pwl(0 1 12n 1 13n -0.06 20n -0.06 23.0526n 0.114 53.0526n -0.03 62n -0.03 63n -1
+ 82n -1 83n 0.06 90n 0.06 93.0526n -0.114 123.0526n 0.03 132n 0.03 133n 0.05)
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0
+ 150n 0 150.1n {vdd} 165n {vdd} 165.1n 0)
ren en_src en 100

* one detector for each input common mode
binp1 inp1_src 0 v={cm1}+0.5*v(diff)
binn1 inn1_src 0 v={cm1}-0.5*v(diff)
rinp1 inp1_src inp1 {rsrc}
rinn1 inn1_src inn1 {rsrc}
cinp1 inp1 0 {cvg}
cinn1 inn1 0 {cvg}
vdd1 vdd1 0 {vdd}
ibias1 0 ibias1 10u
xdet1 vdd1 0 inp1 inn1 en out1 ibias1 cbsc_det
cout1 out1 0 {cout}
bvd1 vd1 0 v=v(inp1)-v(inn1)

binp2 inp2_src 0 v={cm2}+0.5*v(diff)
binn2 inn2_src 0 v={cm2}-0.5*v(diff)
rinp2 inp2_src inp2 {rsrc}
rinn2 inn2_src inn2 {rsrc}
cinp2 inp2 0 {cvg}
cinn2 inn2 0 {cvg}
vdd2 vdd2 0 {vdd}
ibias2 0 ibias2 10u
xdet2 vdd2 0 inp2 inn2 en out2 ibias2 cbsc_det
cout2 out2 0 {cout}
bvd2 vd2 0 v=v(inp2)-v(inn2)
bvc2 vc2 0 v=0.5*(v(inp2)+v(inn2))

binp3 inp3_src 0 v={cm3}+0.5*v(diff)
binn3 inn3_src 0 v={cm3}-0.5*v(diff)
rinp3 inp3_src inp3 {rsrc}
rinn3 inn3_src inn3 {rsrc}
cinp3 inp3 0 {cvg}
cinn3 inn3 0 {cvg}
vdd3 vdd3 0 {vdd}
ibias3 0 ibias3 10u
xdet3 vdd3 0 inp3 inn3 en out3 ibias3 cbsc_det
cout3 out3 0 {cout}
bvd3 vd3 0 v=v(inp3)-v(inn3)

.save v(diff) v(en) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(vd1) v(vd2) v(vd3) v(vc2)
+ v(out1) v(out2) v(out3) i(vdd1) i(vdd2) i(vdd3)
.tran 0.05n 195n

* enable to a correct output, with +1 V held and with +50 mV held
.meas tran tpu_od1 trig v(en) val={0.5*vdd} rise=1 targ v(out1) val={0.5*vdd} rise=1
.meas tran tpu_od2 trig v(en) val={0.5*vdd} rise=1 targ v(out2) val={0.5*vdd} rise=1
.meas tran tpu_od3 trig v(en) val={0.5*vdd} rise=1 targ v(out3) val={0.5*vdd} rise=1
.meas tran tpu_small1 trig v(en) val={0.5*vdd} rise=3 targ v(out1) val={0.5*vdd} rise=1 td=145n
.meas tran tpu_small2 trig v(en) val={0.5*vdd} rise=3 targ v(out2) val={0.5*vdd} rise=1 td=145n
.meas tran tpu_small3 trig v(en) val={0.5*vdd} rise=3 targ v(out3) val={0.5*vdd} rise=1 td=145n

* recovery once the input is back within 0.1 V
.meas tran trec_pos1 trig v(vd1) val=0.1 fall=1 targ v(out1) val={0.5*vdd} fall=1
.meas tran trec_pos2 trig v(vd2) val=0.1 fall=1 targ v(out2) val={0.5*vdd} fall=1
.meas tran trec_pos3 trig v(vd3) val=0.1 fall=1 targ v(out3) val={0.5*vdd} fall=1
.meas tran trec_neg1 trig v(vd1) val=-0.1 rise=1 td=80n targ v(out1) val={0.5*vdd} rise=1 td=80n
.meas tran trec_neg2 trig v(vd2) val=-0.1 rise=1 td=80n targ v(out2) val={0.5*vdd} rise=1 td=80n
.meas tran trec_neg3 trig v(vd3) val=-0.1 rise=1 td=80n targ v(out3) val={0.5*vdd} rise=1 td=80n

* crossing to output delays
.meas tran tcoarse_rise1 trig v(vd1) val=0 rise=1 td=18n targ v(out1) val={0.5*vdd} rise=1 td=18n
.meas tran tcoarse_rise2 trig v(vd2) val=0 rise=1 td=18n targ v(out2) val={0.5*vdd} rise=1 td=18n
.meas tran tcoarse_rise3 trig v(vd3) val=0 rise=1 td=18n targ v(out3) val={0.5*vdd} rise=1 td=18n
.meas tran tfine_fall1 trig v(vd1) val=0 fall=1 td=28n targ v(out1) val={0.5*vdd} fall=1 td=28n
.meas tran tfine_fall2 trig v(vd2) val=0 fall=1 td=28n targ v(out2) val={0.5*vdd} fall=1 td=28n
.meas tran tfine_fall3 trig v(vd3) val=0 fall=1 td=28n targ v(out3) val={0.5*vdd} fall=1 td=28n
.meas tran tcoarse_fall1 trig v(vd1) val=0 fall=1 td=88n targ v(out1) val={0.5*vdd} fall=1 td=88n
.meas tran tcoarse_fall2 trig v(vd2) val=0 fall=1 td=88n targ v(out2) val={0.5*vdd} fall=1 td=88n
.meas tran tcoarse_fall3 trig v(vd3) val=0 fall=1 td=88n targ v(out3) val={0.5*vdd} fall=1 td=88n
.meas tran tfine_rise1 trig v(vd1) val=0 rise=1 td=98n targ v(out1) val={0.5*vdd} rise=1 td=98n
.meas tran tfine_rise2 trig v(vd2) val=0 rise=1 td=98n targ v(out2) val={0.5*vdd} rise=1 td=98n
.meas tran tfine_rise3 trig v(vd3) val=0 rise=1 td=98n targ v(out3) val={0.5*vdd} rise=1 td=98n

* supply current, settled between the crossings, over the whole enabled phase, and disabled
.meas tran ion1 avg i(vdd1) from=28n to=38n
.meas tran ion2 avg i(vdd2) from=28n to=38n
.meas tran ion3 avg i(vdd3) from=28n to=38n
.meas tran iphase2 avg i(vdd2) from=10n to=60n
.meas tran ioff1 avg i(vdd1) from=185n to=195n
.meas tran ioff2 avg i(vdd2) from=185n to=195n
.meas tran ioff3 avg i(vdd3) from=185n to=195n

* kickback, seen as common-mode movement at the virtual grounds around the coarse crossing
.meas tran kick_cm2 pp v(vc2) from=20n to=26n

.control
set num_threads=1
run
.endc
.end
