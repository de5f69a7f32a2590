cbsc_det_chop block testbench
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/cbsc_det_chop.spice

.param cm=0.55 rsrc=200 cvg=1p cout=15f

* differential input at the virtual grounds, one 100 ns phase each: a 1 V preset overdrive at 10 ns that
* settles by 12.3 ns, the equaliser released at 13.5 ns, the preset's end at 16 ns, then the coarse ramp
* runs 2 ns past the crossing and the fine ramp returns through it
* phase 0: coarse 57 mV/ns up, fine 4.8 mV/ns down
* phase 1: the same in the other chop state
* phase 2: coarse 57 mV/ns down, fine 4.8 mV/ns up
* phase 3: the same in the other chop state
* phase 4: coarse 110 mV/ns up, fine 14 mV/ns down
* phase 5: the same in the other chop state
* phase 6: coarse 20 mV/ns up, fine 2.5 mV/ns down
* phase 7: the same in the other chop state
* phase 8: 10 mV short of the crossing when the preset ends, after 1 V of overdrive
* phase 9: the same in the other chop state
* phase 10: already 15 mV past the crossing when the preset ends, no ramp
* phase 11: the same in the other chop state
vdiff diff 0 dc 0 ac 1 pwl(0n 0
+ 10.00n 0 10.30n 1 12.30n -0.06 16.00n -0.06 19.05n 0.114 47.80n -0.024 80.00n -0.024 81.00n 0
+ 110.00n 0 110.30n 1 112.30n -0.06 116.00n -0.06 119.05n 0.114 147.80n -0.024 180.00n -0.024 181.00n 0
+ 210.00n 0 210.30n -1 212.30n 0.06 216.00n 0.06 219.05n -0.114 247.80n 0.024 280.00n 0.024 281.00n 0
+ 310.00n 0 310.30n -1 312.30n 0.06 316.00n 0.06 319.05n -0.114 347.80n 0.024 380.00n 0.024 381.00n 0
+ 410.00n 0 410.30n 1 412.30n -0.06 416.00n -0.06 418.55n 0.22 439.26n -0.07 480.00n -0.07 481.00n 0
+ 510.00n 0 510.30n 1 512.30n -0.06 516.00n -0.06 518.55n 0.22 539.26n -0.07 580.00n -0.07 581.00n 0
+ 610.00n 0 610.30n 1 612.30n -0.06 616.00n -0.06 621.00n 0.04 642.00n -0.0125 680.00n -0.0125 681.00n 0
+ 710.00n 0 710.30n 1 712.30n -0.06 716.00n -0.06 721.00n 0.04 742.00n -0.0125 780.00n -0.0125 781.00n 0
+ 810.00n 0 810.30n 1 812.30n -0.01 816.00n -0.01 818.18n 0.114 846.93n -0.024 880.00n -0.024 881.00n 0
+ 910.00n 0 910.30n 1 912.30n -0.01 916.00n -0.01 918.18n 0.114 946.93n -0.024 980.00n -0.024 981.00n 0
+ 1010.00n 0 1010.30n -1 1012.30n 0.015 1016.00n 0.015 1080.00n 0.015 1081.00n 0
+ 1110.00n 0 1110.30n -1 1112.30n 0.015 1116.00n 0.015 1180.00n 0.015 1181.00n 0)

* equaliser high from 85 ns of each phase until 13.5 ns of the next; the chop state changes at 2 ns, while equalised
veq eq_src 0 pwl(0n 0 1n 0 1.1n {vdd} 13.5n {vdd} 13.6n 0 85.0n 0 85.1n {vdd} 113.5n {vdd} 113.6n 0 185.0n 0 185.1n {vdd} 213.5n {vdd} 213.6n 0 285.0n 0 285.1n {vdd} 313.5n {vdd} 313.6n 0 385.0n 0 385.1n {vdd} 413.5n {vdd} 413.6n 0 485.0n 0 485.1n {vdd} 513.5n {vdd} 513.6n 0 585.0n 0 585.1n {vdd} 613.5n {vdd} 613.6n 0 685.0n 0 685.1n {vdd} 713.5n {vdd} 713.6n 0 785.0n 0 785.1n {vdd} 813.5n {vdd} 813.6n 0 885.0n 0 885.1n {vdd} 913.5n {vdd} 913.6n 0 985.0n 0 985.1n {vdd} 1013.5n {vdd} 1013.6n 0 1085.0n 0 1085.1n {vdd} 1113.5n {vdd} 1113.6n 0 1185.0n 0 1185.1n {vdd})
req eq_src eq 100
vchop chop_src 0 pwl(0n 0 102.0n {0*vdd} 102.1n {1*vdd} 202.0n {1*vdd} 202.1n {0*vdd} 302.0n {0*vdd} 302.1n {1*vdd} 402.0n {1*vdd} 402.1n {0*vdd} 502.0n {0*vdd} 502.1n {1*vdd} 602.0n {1*vdd} 602.1n {0*vdd} 702.0n {0*vdd} 702.1n {1*vdd} 802.0n {1*vdd} 802.1n {0*vdd} 902.0n {0*vdd} 902.1n {1*vdd} 1002.0n {1*vdd} 1002.1n {0*vdd} 1102.0n {0*vdd} 1102.1n {1*vdd})
rchop chop_src chop 100
vchopb chopb_src 0 pwl(0n {vdd} 102.0n {1*vdd} 102.1n {0*vdd} 202.0n {0*vdd} 202.1n {1*vdd} 302.0n {1*vdd} 302.1n {0*vdd} 402.0n {0*vdd} 402.1n {1*vdd} 502.0n {1*vdd} 502.1n {0*vdd} 602.0n {0*vdd} 602.1n {1*vdd} 702.0n {1*vdd} 702.1n {0*vdd} 802.0n {0*vdd} 802.1n {1*vdd} 902.0n {1*vdd} 902.1n {0*vdd} 1002.0n {0*vdd} 1002.1n {1*vdd} 1102.0n {1*vdd} 1102.1n {0*vdd})
rchopb chopb_src chopb 100

* virtual grounds through a source impedance, loaded as in the first stage
binp inp_src 0 v={cm}+0.5*v(diff)
binn inn_src 0 v={cm}-0.5*v(diff)
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}
cinp inp 0 {cvg}
cinn inn 0 {cvg}
vcmi vcmi 0 {cm}
vdd vdd 0 {vdd}
ibias 0 ibias 10u
xdet vdd 0 inp inn vcmi eq chop chopb out ibias cbsc_det_chop
cout out 0 {cout}
bvd vd 0 v=v(inp)-v(inn)

.save v(vdd) v(diff) v(vd) v(eq) v(chop) v(out) v(xdet.a1) v(xdet.b1) v(xdet.x) v(xdet.y) i(vdd)

.control
set num_threads=1

* stage 1 gain at balance, equaliser released and chop state low as at time zero
op
print v(xdet.a1) v(xdet.b1) v(xdet.x) v(xdet.y)
ac dec 10 1e3 10g
let a1 = mag(v(xdet.b1)-v(xdet.a1))
meas ac gain1 find a1 at=1e3
meas ac bw1 when a1=0.7071*gain1 fall=1
let gain1_s = gain1
let bw1_s = bw1
set gain1 = "$&gain1_s"
set bw1 = "$&bw1_s"

tran 0.05n 1200n
let vm = 0.5*v(vdd)[0]

* crossing to output, coarse and fine, each phase
meas tran coarse_0 trig v(vd) val=0 cross=1 td=16.45n targ v(out) val=$&vm cross=1 td=16.45n
meas tran fine_0 trig v(vd) val=0 cross=1 td=42.20n targ v(out) val=$&vm cross=1 td=42.20n
meas tran coarse_1 trig v(vd) val=0 cross=1 td=116.45n targ v(out) val=$&vm cross=1 td=116.45n
meas tran fine_1 trig v(vd) val=0 cross=1 td=142.20n targ v(out) val=$&vm cross=1 td=142.20n
meas tran coarse_2 trig v(vd) val=0 cross=1 td=216.45n targ v(out) val=$&vm cross=1 td=216.45n
meas tran fine_2 trig v(vd) val=0 cross=1 td=242.20n targ v(out) val=$&vm cross=1 td=242.20n
meas tran coarse_3 trig v(vd) val=0 cross=1 td=316.45n targ v(out) val=$&vm cross=1 td=316.45n
meas tran fine_3 trig v(vd) val=0 cross=1 td=342.20n targ v(out) val=$&vm cross=1 td=342.20n
meas tran coarse_4 trig v(vd) val=0 cross=1 td=415.95n targ v(out) val=$&vm cross=1 td=415.95n
meas tran fine_4 trig v(vd) val=0 cross=1 td=433.66n targ v(out) val=$&vm cross=1 td=433.66n
meas tran coarse_5 trig v(vd) val=0 cross=1 td=515.95n targ v(out) val=$&vm cross=1 td=515.95n
meas tran fine_5 trig v(vd) val=0 cross=1 td=533.66n targ v(out) val=$&vm cross=1 td=533.66n
meas tran coarse_6 trig v(vd) val=0 cross=1 td=618.40n targ v(out) val=$&vm cross=1 td=618.40n
meas tran fine_6 trig v(vd) val=0 cross=1 td=636.40n targ v(out) val=$&vm cross=1 td=636.40n
meas tran coarse_7 trig v(vd) val=0 cross=1 td=718.40n targ v(out) val=$&vm cross=1 td=718.40n
meas tran fine_7 trig v(vd) val=0 cross=1 td=736.40n targ v(out) val=$&vm cross=1 td=736.40n
meas tran coarse_8 trig v(vd) val=0 cross=1 td=815.58n targ v(out) val=$&vm cross=1 td=815.58n
meas tran fine_8 trig v(vd) val=0 cross=1 td=841.33n targ v(out) val=$&vm cross=1 td=841.33n
meas tran coarse_9 trig v(vd) val=0 cross=1 td=915.58n targ v(out) val=$&vm cross=1 td=915.58n
meas tran fine_9 trig v(vd) val=0 cross=1 td=941.33n targ v(out) val=$&vm cross=1 td=941.33n

* output level when the preset ends: low before the crossing, high past it
let ok_level = 1
meas tran level_0 find v(out) at=15.9n
if level_0 > vm
  let ok_level = 0
end
meas tran level_1 find v(out) at=115.9n
if level_1 > vm
  let ok_level = 0
end
meas tran level_2 find v(out) at=215.9n
if level_2 < vm
  let ok_level = 0
end
meas tran level_3 find v(out) at=315.9n
if level_3 < vm
  let ok_level = 0
end
meas tran level_4 find v(out) at=415.9n
if level_4 > vm
  let ok_level = 0
end
meas tran level_5 find v(out) at=515.9n
if level_5 > vm
  let ok_level = 0
end
meas tran level_6 find v(out) at=615.9n
if level_6 > vm
  let ok_level = 0
end
meas tran level_7 find v(out) at=715.9n
if level_7 > vm
  let ok_level = 0
end
meas tran level_8 find v(out) at=815.9n
if level_8 > vm
  let ok_level = 0
end
meas tran level_9 find v(out) at=915.9n
if level_9 > vm
  let ok_level = 0
end
meas tran level_10 find v(out) at=1015.9n
if level_10 < vm
  let ok_level = 0
end
meas tran level_11 find v(out) at=1115.9n
if level_11 < vm
  let ok_level = 0
end

* supply current, over a whole phase and equalised
meas tran iphase avg i(vdd) from=0n to=100n
meas tran iequal avg i(vdd) from=90n to=110n

echo
echo "gain1 = $gain1"
echo "bw1 = $bw1"
print coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7 coarse_8 coarse_9
print fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9
print ok_level iphase iequal
.endc
.end
