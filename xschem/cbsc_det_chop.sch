v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ibias diode, ten 1 um fingers} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB1 W=2 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {two fingers of MB0, 2 uA} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MB2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDD}
T {reference diode for the tails} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MT W=58 L=1 nf=58 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1220 -270 0 1 {name=l15 lab=S}
C {lab_pin.sym} 1220 -300 0 1 {name=l16 lab=VDD}
T {58 fingers of MB2, about 115 uA for the pair's gm} 1160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MT2 W=29 L=1 nf=29 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1620 -270 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 1620 -300 0 1 {name=l20 lab=VDD}
T {29 fingers, about 58 uA, sets the stage 2 slew} 1560 -250 0 0 0.2 0.2 {}
T {input chopper and equaliser} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=GA}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=GS}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
T {lvt, under 1 kohm from 0.45 to 0.65 V at ss_cold} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MSB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=GB}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=GS}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
T {same as MSA} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MXA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=GA}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=GX}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=INN}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
T {same as MSA, crossed} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MXB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l33 lab=GB}
C {lab_pin.sym} 1180 600 0 0 {name=l34 lab=GX}
C {lab_pin.sym} 1220 630 0 1 {name=l35 lab=INP}
C {lab_pin.sym} 1220 600 0 1 {name=l36 lab=VSS}
T {same as MSA, crossed} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MCA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 1 {name=l37 lab=GA}
C {lab_pin.sym} 1580 600 0 0 {name=l38 lab=GCM}
C {lab_pin.sym} 1620 630 0 1 {name=l39 lab=VCMI}
C {lab_pin.sym} 1620 600 0 1 {name=l40 lab=VSS}
T {gates to vcmi while equalised, small for low injection} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MCB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l41 lab=GB}
C {lab_pin.sym} 1980 600 0 0 {name=l42 lab=GCM}
C {lab_pin.sym} 2020 630 0 1 {name=l43 lab=VCMI}
C {lab_pin.sym} 2020 600 0 1 {name=l44 lab=VSS}
T {same as MCA} 1960 650 0 0 0.2 0.2 {}
T {stage 1} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M1 W=150 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=S}
C {lab_pin.sym} -20 1100 0 0 {name=l46 lab=GA}
C {lab_pin.sym} 20 1130 0 1 {name=l47 lab=A1}
C {lab_pin.sym} 20 1100 0 1 {name=l48 lab=VDD}
T {wide lvt in weak inversion for gm, L=0.5 for output resistance} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=M2 W=150 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1070 0 1 {name=l49 lab=S}
C {lab_pin.sym} 380 1100 0 0 {name=l50 lab=GB}
C {lab_pin.sym} 420 1130 0 1 {name=l51 lab=B1}
C {lab_pin.sym} 420 1100 0 1 {name=l52 lab=VDD}
T {nwell on vdd lifts the source for headroom at ff_hot} 360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=RA W=0.35 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 1 {name=l53 lab=A1}
C {lab_pin.sym} 800 1130 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l55 lab=VSS}
T {about 9 kohm: gain 4.6 or more at the crossings; longer drives the pair out of saturation at ff_hot with high poly} 760 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RB W=0.35 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 1 {name=l56 lab=B1}
C {lab_pin.sym} 1200 1130 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l58 lab=VSS}
T {same as RA} 1160 1150 0 0 0.2 0.2 {}
T {stage 2} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=S2}
C {lab_pin.sym} -20 1600 0 0 {name=l60 lab=A1}
C {lab_pin.sym} 20 1630 0 1 {name=l61 lab=M}
C {lab_pin.sym} 20 1600 0 1 {name=l62 lab=S2}
T {lvt, passes 0.5 V inputs; its gates load stage 1} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1570 0 1 {name=l63 lab=S2}
C {lab_pin.sym} 380 1600 0 0 {name=l64 lab=B1}
C {lab_pin.sym} 420 1630 0 1 {name=l65 lab=X}
C {lab_pin.sym} 420 1600 0 1 {name=l66 lab=S2}
T {same as M3} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1570 0 1 {name=l67 lab=M}
C {lab_pin.sym} 780 1600 0 0 {name=l68 lab=M}
C {lab_pin.sym} 820 1630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l70 lab=VSS}
T {lvt mirror keeps X low enough for the pair's vsd} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1570 0 1 {name=l71 lab=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l72 lab=M}
C {lab_pin.sym} 1220 1630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l74 lab=VSS}
T {same as M5} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=MXC W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1570 0 1 {name=l75 lab=X}
C {lab_pin.sym} 1580 1600 0 0 {name=l76 lab=GCM}
C {lab_pin.sym} 1620 1630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l78 lab=VSS}
T {holds X low while equalised, so stage 3 draws no crowbar current} 1560 1650 0 0 0.2 0.2 {}
T {stage 3 and output} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l79 lab=Y}
C {lab_pin.sym} -20 2100 0 0 {name=l80 lab=X}
C {lab_pin.sym} 20 2130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l82 lab=VSS}
T {lvt, trips near the balance level of X} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2070 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 380 2100 0 0 {name=l84 lab=X}
C {lab_pin.sym} 420 2130 0 1 {name=l85 lab=Y}
C {lab_pin.sym} 420 2100 0 1 {name=l86 lab=VDD}
T {weak pull-up against M7} 360 2150 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_2.sym} 800 2100 0 0 {name=xout VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 2080 0 0 {name=l87 lab=Y}
C {lab_pin.sym} 740 2120 0 0 {name=l88 lab=CHOPB}
C {lab_pin.sym} 860 2100 0 1 {name=l89 lab=OUT}
T {swaps back in logic, drives the sequencer} 740 2160 0 0 0.2 0.2 {}
T {switch phases, break before make} 0 2380 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 2600 0 0 {name=xeqb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 2600 0 0 {name=l90 lab=EQ}
C {lab_pin.sym} 40 2600 0 1 {name=l91 lab=EQB}
T {} -60 2660 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_2.sym} 400 2600 0 0 {name=xgs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 2560 0 0 {name=l92 lab=EQ}
C {lab_pin.sym} 340 2600 0 0 {name=l93 lab=CHOP}
C {lab_pin.sym} 340 2640 0 0 {name=l94 lab=GCM}
C {lab_pin.sym} 460 2600 0 1 {name=l95 lab=GS}
T {straight switches; nor3_2 lifts their gates within the preset at ss, -40 C, low poly (nor3_1 took 4 ns)} 340 2660 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_2.sym} 800 2600 0 0 {name=xgx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 2560 0 0 {name=l96 lab=EQ}
C {lab_pin.sym} 740 2600 0 0 {name=l97 lab=CHOPB}
C {lab_pin.sym} 740 2640 0 0 {name=l98 lab=GCM}
C {lab_pin.sym} 860 2600 0 1 {name=l99 lab=GX}
T {crossed switches, driven as the straight ones} 740 2660 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1200 2600 0 0 {name=xgcm VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 2560 0 0 {name=l100 lab=EQB}
C {lab_pin.sym} 1140 2600 0 0 {name=l101 lab=GS}
C {lab_pin.sym} 1140 2640 0 0 {name=l102 lab=GX}
C {lab_pin.sym} 1260 2600 0 1 {name=l103 lab=GCM}
T {vcmi switches once both others are off} 1140 2660 0 0 0.2 0.2 {}
C {iopin.sym} -300 3000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 3030 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 3060 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 3090 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 3120 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -300 3150 0 0 {name=p6 lab=EQ}
C {ipin.sym} -300 3180 0 0 {name=p7 lab=CHOP}
C {ipin.sym} -300 3210 0 0 {name=p8 lab=CHOPB}
C {opin.sym} -300 3240 0 0 {name=p9 lab=OUT}
C {ipin.sym} -300 3270 0 0 {name=p10 lab=IBIAS}
