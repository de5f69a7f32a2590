rhizodelta switch on-resistance over each switch's voltage range
.include $ROOT/build/xschem/int1_sc.spice
.include $ROOT/build/xschem/int2_sc.spice
.include $ROOT/build/xschem/cbsc_det_chop.spice

* each switch is measured inside its own copy of the cell: a 10 mV source across the closed
* switch carries 10 mV / R, and every other path between its ends is a capacitor or an open switch

.param step=0.01
vsup VDD 0 {vdd}
vrefp VREFP 0 {vcm+vref/2}
vrefn VREFN 0 {vcm-vref/2}
vsweep x 0 0

* int1 input gate, input from 0.45 to 1.35 V
bin1 in1 0 v={0.45+0.9*v(x)}
vd1 in1 bot1 {step}
xa VDD 0 0 in1 VREFP VREFN VCMI1 0 VDD 0 0 0 VDD VDD vg1 vgn1 out1 outn1 bot1 botn1 int1_sc
vcmi1 VCMI1 0 0.55

* int1 top plate: the vcmi switch from 0.45 to 0.65 V, and the transmission gate to the virtual ground from
* 0.3 to 1.35 V, which the dac step and the preset cross in every transfer; each from its conductance at zero vds
btop1 cm2 0 v={0.45+0.2*v(x)}
xb VDD 0 0 0 VREFP VREFN cm2 VDD 0 VDD 0 0 VDD VDD cm2 vgn2 out2 outn2 bot2 botn2 int1_sc
btop1w cm2w 0 v={0.3+1.05*v(x)}
xbw VDD 0 0 0 VREFP VREFN cm2w VDD 0 VDD 0 0 VDD VDD cm2w vgn2w out2w outn2w bot2w botn2w int1_sc

* int1 dac to vrefn (v high) and to vrefp (v low)
vd3 bot3 VREFN {step}
xc VDD 0 0 0 VREFP VREFN VCMI1 0 0 0 VDD VDD 0 VDD vg3 vgn3 out3 outn3 bot3 botn3 int1_sc
vd4 bot4 VREFP {step}
xd VDD 0 0 0 VREFP VREFN VCMI1 0 0 0 VDD 0 VDD VDD vg4 vgn4 out4 outn4 bot4 botn4 int1_sc

* int2 y1 sample gate, 0.45 to 1.35 V
bin5 in5 0 v={0.45+0.9*v(x)}
vd5 in5 bota5 {step}
xe VDD 0 0 in5 VREFP VREFN VCMI1 0 0 0 VDD VDD 0 VDD VDD vg5 vgn5 out5 outn5 bota5 botan5 botb5 botbn5 int2_sc

* int2 top plate, the same two ways
btop6 cm6 0 v={0.45+0.2*v(x)}
xf VDD 0 0 0 VREFP VREFN cm6 0 VDD 0 VDD 0 0 VDD VDD cm6 vgn6 out6 outn6 bota6 botan6 botb6 botbn6 int2_sc
btop6w cm6w 0 v={0.3+1.05*v(x)}
xfw VDD 0 0 0 VREFP VREFN cm6w 0 VDD 0 VDD 0 0 VDD VDD cm6w vgn6w out6w outn6w bota6w botan6w botb6w botbn6w int2_sc

* int2 bottom join of cs2a, 0.45 to 1.35 V
bin7 in7 0 v={0.45+0.9*v(x)}
vj7 bota7 in7 0
vd7 bota7 botan7 {step}
xg VDD 0 0 0 VREFP VREFN VCMI1 0 0 VDD 0 0 0 VDD VDD vg7 vgn7 out7 outn7 bota7 botan7 botb7 botbn7 int2_sc

* first-stage detector: straight and crossed input switches and the vcmi (equaliser) switches, each from its
* conductance at zero vds, with both inputs and vcmi at the swept virtual-ground level, 0.45 to 0.65 V
bvg8 vg8 0 v={0.45+0.2*v(x)}
ib8 0 ib8 10u
ib9 0 ib9 10u
ib10 0 ib10 10u
xstraight VDD 0 vg8 vg8 vg8 0 0 VDD out8 ib8 cbsc_det_chop
xcrossed VDD 0 vg8 vg8 vg8 0 VDD 0 out9 ib9 cbsc_det_chop
xequal VDD 0 vg8 vg8 vg8 VDD 0 VDD out10 ib10 cbsc_det_chop
.save all @m.xstraight.xmsa.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xstraight.xmsb.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xcrossed.xmxa.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xcrossed.xmxb.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xequal.xmca.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xequal.xmcb.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xb.xm3.msky130_fd_pr__nfet_01v8[gds] @m.xf.xm3.msky130_fd_pr__nfet_01v8[gds]
+ @m.xbw.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xbw.xm17.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xfw.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xfw.xm21.msky130_fd_pr__pfet_01v8_lvt[gds]

.control
set num_threads=1
dc vsweep 0 1 0.02
let r1 = 0.01/abs(i(vd1))/1000
let r2 = 1/@m.xb.xm3.msky130_fd_pr__nfet_01v8[gds]/1000
let r2w = 1/(@m.xbw.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xbw.xm17.msky130_fd_pr__pfet_01v8_lvt[gds])/1000
let r3 = 0.01/abs(i(vd3))/1000
let r4 = 0.01/abs(i(vd4))/1000
let r5 = 0.01/abs(i(vd5))/1000
let r6 = 1/@m.xf.xm3.msky130_fd_pr__nfet_01v8[gds]/1000
let r6w = 1/(@m.xfw.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfw.xm21.msky130_fd_pr__pfet_01v8_lvt[gds])/1000
let r7 = 0.01/abs(i(vd7))/1000
let r8 = 1/@m.xstraight.xmsa.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r9 = 1/@m.xstraight.xmsb.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r10 = 1/@m.xcrossed.xmxa.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r11 = 1/@m.xcrossed.xmxb.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r12 = 1/@m.xequal.xmca.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r13 = 1/@m.xequal.xmcb.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let r_input = vecmax(r1)
let r_top1 = vecmax(r2)
if vecmax(r2w) > r_top1
  let r_top1 = vecmax(r2w)
end
let r_dac_low = vecmax(r3)
let r_dac_high = vecmax(r4)
let r_sample2 = vecmax(r5)
let r_top2 = vecmax(r6)
if vecmax(r6w) > r_top2
  let r_top2 = vecmax(r6w)
end
let r_join2 = vecmax(r7)
let r_chop = vecmax(r8)
if vecmax(r9) > r_chop
  let r_chop = vecmax(r9)
end
if vecmax(r10) > r_chop
  let r_chop = vecmax(r10)
end
if vecmax(r11) > r_chop
  let r_chop = vecmax(r11)
end
let r_equal = vecmax(r12)
if vecmax(r13) > r_equal
  let r_equal = vecmax(r13)
end
let r_all = vecmax(r1)
if r_top1 > r_all
  let r_all = r_top1
end
if vecmax(r3) > r_all
  let r_all = vecmax(r3)
end
if vecmax(r4) > r_all
  let r_all = vecmax(r4)
end
if vecmax(r5) > r_all
  let r_all = vecmax(r5)
end
if r_top2 > r_all
  let r_all = r_top2
end
if vecmax(r7) > r_all
  let r_all = vecmax(r7)
end
if r_chop > r_all
  let r_all = r_chop
end
if r_equal > r_all
  let r_all = r_equal
end
echo "r_input_kohm = $&r_input"
echo "r_top1_kohm = $&r_top1"
echo "r_dac_low_kohm = $&r_dac_low"
echo "r_dac_high_kohm = $&r_dac_high"
echo "r_sample2_kohm = $&r_sample2"
echo "r_top2_kohm = $&r_top2"
let r_gate1 = vecmax(r2w)
let r_gate2 = vecmax(r6w)
echo "r_top_gate1_kohm = $&r_gate1"
echo "r_top_gate2_kohm = $&r_gate2"
echo "r_join2_kohm = $&r_join2"
echo "r_chop_kohm = $&r_chop"
echo "r_equal_kohm = $&r_equal"
echo "r_max_kohm = $&r_all"
.endc
.end
