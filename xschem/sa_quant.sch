v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {tail sized for a 1 mV decision in 1 ns at ss} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {L=0.3 halves the pair offset; it is noise-shaped anyway} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {matches M2} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=DP}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=DN}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {latch regeneration} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=DN}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=DP}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=XN}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {matches M4} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=DN}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VDD}
T {latch pull-up} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=DN}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VDD}
T {matches M6} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=VDD}
T {precharge, done in 1 ns} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=DN}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VDD}
T {matches M8} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VDD}
T {clears the pair drains to avoid memory} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1120 330 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 1120 300 0 1 {name=l44 lab=VDD}
T {matches M10} 1060 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 300 0 0 {name=l45 lab=DP}
C {lab_pin.sym} 1540 300 0 1 {name=l46 lab=SETV}
T {equal loads on both latch nodes whatever V holds} 1460 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 300 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 1840 300 0 1 {name=l48 lab=SETVB}
T {matches x1} 1760 350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1500 600 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 580 0 0 {name=l49 lab=SETVB}
C {lab_pin.sym} 1440 620 0 0 {name=l50 lab=VB}
C {lab_pin.sym} 1560 600 0 1 {name=l51 lab=V}
T {set-reset latch holds V through precharge} 1460 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1800 600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 580 0 0 {name=l52 lab=SETV}
C {lab_pin.sym} 1740 620 0 0 {name=l53 lab=V}
C {lab_pin.sym} 1860 600 0 1 {name=l54 lab=VB}
T {drives the dac logic of both stages} 1760 650 0 0 0.2 0.2 {}
C {iopin.sym} 100 900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 930 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 960 0 0 {name=p3 lab=INP}
C {ipin.sym} 100 990 0 0 {name=p4 lab=INN}
C {ipin.sym} 100 1020 0 0 {name=p5 lab=CLK}
C {opin.sym} 100 1050 0 0 {name=p6 lab=V}
C {opin.sym} 100 1080 0 0 {name=p7 lab=VB}
