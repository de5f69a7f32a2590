v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=VREFP}
C {ipin.sym} 40 -280 0 0 {name=p5 lab=VREFN}
C {opin.sym} 40 -250 0 0 {name=p6 lab=VCMI}
C {opin.sym} 40 -220 0 0 {name=p7 lab=VBP}
C {opin.sym} 40 -190 0 0 {name=p8 lab=VBPC}
C {opin.sym} 40 -160 0 0 {name=p9 lab=VBN}
C {opin.sym} 40 -130 0 0 {name=p10 lab=VBNC}
C {opin.sym} 40 -100 0 0 {name=p11 lab=VBNREF}
C {opin.sym} 40 -70 0 0 {name=p12 lab=IDET1}
C {opin.sym} 40 -40 0 0 {name=p13 lab=IDET2}
T {non-overlapping phases} 160 240 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 360 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 360 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 240 360 0 1 {name=l2 lab=clkb}
T {input buffer} 160 410 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 460 360 0 0 {name=xph1n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 400 340 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 400 380 0 0 {name=l4 lab=ph2}
C {lab_pin.sym} 520 360 0 1 {name=l5 lab=ph1r}
T {phase 1 while clk low} 420 410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 360 0 0 {name=xph1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 360 0 0 {name=l6 lab=ph1r}
C {lab_pin.sym} 760 360 0 1 {name=l7 lab=ph1b}
T {drives two switch gates} 680 410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 980 360 0 0 {name=xph1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 360 0 0 {name=l8 lab=ph1b}
C {lab_pin.sym} 1020 360 0 1 {name=l9 lab=ph1}
T {feeds back, sets the gap} 940 410 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1240 360 0 0 {name=xph2n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1180 340 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1180 380 0 0 {name=l11 lab=ph1}
C {lab_pin.sym} 1300 360 0 1 {name=l12 lab=ph2r}
T {phase 2 while clk high} 1200 410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 360 0 0 {name=xph2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 360 0 0 {name=l13 lab=ph2r}
C {lab_pin.sym} 1540 360 0 1 {name=l14 lab=ph2b}
T {drives two switch gates} 1460 410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1760 360 0 0 {name=xph2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1720 360 0 0 {name=l15 lab=ph2b}
C {lab_pin.sym} 1800 360 0 1 {name=l16 lab=ph2}
T {feeds back, sets the gap} 1720 410 0 0 0.2 0.2 {}
T {constant-gm core with start-up} 160 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MC1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 690 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 720 0 0 {name=l18 lab=vpcore}
C {lab_pin.sym} 220 750 0 1 {name=l19 lab=vncore}
C {lab_pin.sym} 220 720 0 1 {name=l20 lab=VDD}
T {same width per ua as the units} 160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 720 0 0 {name=MC2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 690 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 720 0 0 {name=l22 lab=vpcore}
C {lab_pin.sym} 480 750 0 1 {name=l23 lab=vpcore}
C {lab_pin.sym} 480 720 0 1 {name=l24 lab=VDD}
T {equal to mc1} 420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MC3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 1 {name=l25 lab=vncore}
C {lab_pin.sym} 700 720 0 0 {name=l26 lab=vncore}
C {lab_pin.sym} 740 750 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 720 0 1 {name=l28 lab=VSS}
T {long, weak inversion} 680 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MC4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 690 0 1 {name=l29 lab=vpcore}
C {lab_pin.sym} 960 720 0 0 {name=l30 lab=vncore}
C {lab_pin.sym} 1000 750 0 1 {name=l31 lab=coresrc}
C {lab_pin.sym} 1000 720 0 1 {name=l32 lab=VSS}
T {four times mc3} 940 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 720 0 0 {name=RC1 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 690 0 1 {name=l33 lab=coresrc}
C {lab_pin.sym} 1240 750 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l35 lab=VSS}
T {about 25 kohm, sets n ut ln4 across it} 1200 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=MS1 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 690 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1480 720 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l38 lab=kick}
C {lab_pin.sym} 1520 720 0 1 {name=l39 lab=VDD}
T {long, under 1 ua once the core runs} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 720 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 690 0 1 {name=l40 lab=kick}
C {lab_pin.sym} 1740 720 0 0 {name=l41 lab=vncore}
C {lab_pin.sym} 1780 750 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1780 720 0 1 {name=l43 lab=VSS}
T {clears kick once the core runs} 1720 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 720 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2040 690 0 1 {name=l44 lab=vpcore}
C {lab_pin.sym} 2000 720 0 0 {name=l45 lab=kick}
C {lab_pin.sym} 2040 750 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2040 720 0 1 {name=l47 lab=VSS}
T {pulls the pmos gates down at power-up} 1980 770 0 0 0.2 0.2 {}
T {cascode gate bias} 160 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=MB1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1050 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 180 1080 0 0 {name=l49 lab=vpcore}
C {lab_pin.sym} 220 1110 0 1 {name=l50 lab=VBNC}
C {lab_pin.sym} 220 1080 0 1 {name=l51 lab=VDD}
T {1.25 ua} 160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1080 0 0 {name=MB2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1050 0 1 {name=l52 lab=VBNC}
C {lab_pin.sym} 440 1080 0 0 {name=l53 lab=VBNC}
C {lab_pin.sym} 480 1110 0 1 {name=l54 lab=bnmid}
C {lab_pin.sym} 480 1080 0 1 {name=l55 lab=VSS}
T {quarter of the unit cascode} 420 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1080 0 0 {name=MB3 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1050 0 1 {name=l56 lab=bnmid}
C {lab_pin.sym} 700 1080 0 0 {name=l57 lab=VBNC}
C {lab_pin.sym} 740 1110 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 740 1080 0 1 {name=l59 lab=VSS}
T {long and narrow, runs in triode and sets the unit vds near 0.27 v} 680 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1080 0 0 {name=MB4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 1050 0 1 {name=l60 lab=VBPC}
C {lab_pin.sym} 960 1080 0 0 {name=l61 lab=vncore}
C {lab_pin.sym} 1000 1110 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1000 1080 0 1 {name=l63 lab=VSS}
T {1.25 ua} 940 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1080 0 0 {name=MB5 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1050 0 1 {name=l64 lab=bpmid}
C {lab_pin.sym} 1220 1080 0 0 {name=l65 lab=VBPC}
C {lab_pin.sym} 1260 1110 0 1 {name=l66 lab=VBPC}
C {lab_pin.sym} 1260 1080 0 1 {name=l67 lab=VDD}
T {quarter of the unit cascode} 1200 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1080 0 0 {name=MB6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1050 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1480 1080 0 0 {name=l69 lab=VBPC}
C {lab_pin.sym} 1520 1110 0 1 {name=l70 lab=bpmid}
C {lab_pin.sym} 1520 1080 0 1 {name=l71 lab=VDD}
T {long and narrow, runs in triode and sets the unit vsd near 0.27 v} 1460 1130 0 0 0.2 0.2 {}
T {detector bias outputs} 160 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MD1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1410 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 180 1440 0 0 {name=l73 lab=vpcore}
C {lab_pin.sym} 220 1470 0 1 {name=l74 lab=det1mid}
C {lab_pin.sym} 220 1440 0 1 {name=l75 lab=VDD}
T {4x core, 10 ua} 160 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1440 0 0 {name=MD2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1410 0 1 {name=l76 lab=det1mid}
C {lab_pin.sym} 440 1440 0 0 {name=l77 lab=VBPC}
C {lab_pin.sym} 480 1470 0 1 {name=l78 lab=IDET1}
C {lab_pin.sym} 480 1440 0 1 {name=l79 lab=VDD}
T {cascode, same density as units} 420 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MD3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1410 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 700 1440 0 0 {name=l81 lab=vpcore}
C {lab_pin.sym} 740 1470 0 1 {name=l82 lab=det2mid}
C {lab_pin.sym} 740 1440 0 1 {name=l83 lab=VDD}
T {4x core, 10 ua} 680 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1440 0 0 {name=MD4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 1410 0 1 {name=l84 lab=det2mid}
C {lab_pin.sym} 960 1440 0 0 {name=l85 lab=VBPC}
C {lab_pin.sym} 1000 1470 0 1 {name=l86 lab=IDET2}
C {lab_pin.sym} 1000 1440 0 1 {name=l87 lab=VDD}
T {cascode, same density as units} 940 1490 0 0 0.2 0.2 {}
T {switched-capacitor resistor, charged in ph1 and emptied into sum in ph2} 160 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=CR1 model=cap_mim_m3_1 W=11.52 L=11.52 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l88 lab=reftop}
C {lab_pin.sym} 200 1830 0 1 {name=l89 lab=refbot}
T {cref, about 0.3 pf, 0.8 v at 5.12 mhz gives 1.25 ua} 160 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1800 0 0 {name=MR1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1770 0 1 {name=l90 lab=VREFP}
C {lab_pin.sym} 440 1800 0 0 {name=l91 lab=ph1b}
C {lab_pin.sym} 480 1830 0 1 {name=l92 lab=reftop}
C {lab_pin.sym} 480 1800 0 1 {name=l93 lab=VDD}
T {lvt at minimum length, passes 1.3 v at 1.62 v} 420 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1770 0 1 {name=l94 lab=refbot}
C {lab_pin.sym} 700 1800 0 0 {name=l95 lab=ph1}
C {lab_pin.sym} 740 1830 0 1 {name=l96 lab=VREFN}
C {lab_pin.sym} 740 1800 0 1 {name=l97 lab=VSS}
T {settles 0.3 pf in a few ns} 680 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1800 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 1770 0 1 {name=l98 lab=reftop}
C {lab_pin.sym} 960 1800 0 0 {name=l99 lab=ph2}
C {lab_pin.sym} 1000 1830 0 1 {name=l100 lab=VREFN}
C {lab_pin.sym} 1000 1800 0 1 {name=l101 lab=VSS}
T {settles 0.3 pf in a few ns} 940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1770 0 1 {name=l102 lab=refbot}
C {lab_pin.sym} 1220 1800 0 0 {name=l103 lab=ph2}
C {lab_pin.sym} 1260 1830 0 1 {name=l104 lab=sum}
C {lab_pin.sym} 1260 1800 0 1 {name=l105 lab=VSS}
T {minimum, injection far below the 0.25 pc packet} 1200 1850 0 0 0.2 0.2 {}
T {charge-balance integrator} 160 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2160 0 0 {name=CP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2130 0 1 {name=l106 lab=sum}
C {lab_pin.sym} 200 2190 0 1 {name=l107 lab=VSS}
T {0.25 pf, kept small so sum settles inside a phase} 160 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2160 0 0 {name=CI1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=8 spiceprefix=X}
C {lab_pin.sym} 460 2130 0 1 {name=l108 lab=integ}
C {lab_pin.sym} 460 2190 0 1 {name=l109 lab=sum}
T {2 pf, loop settles in about two cycles without ringing} 420 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2160 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2130 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 700 2160 0 0 {name=l111 lab=vpcore}
C {lab_pin.sym} 740 2190 0 1 {name=l112 lab=otatail}
C {lab_pin.sym} 740 2160 0 1 {name=l113 lab=VDD}
T {5 ua tail} 680 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2160 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 2130 0 1 {name=l114 lab=otatail}
C {lab_pin.sym} 960 2160 0 0 {name=l115 lab=VREFN}
C {lab_pin.sym} 1000 2190 0 1 {name=l116 lab=otamir}
C {lab_pin.sym} 1000 2160 0 1 {name=l117 lab=otatail}
T {lvt, works at 0.5 v input} 940 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2160 0 0 {name=MA3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2130 0 1 {name=l118 lab=otatail}
C {lab_pin.sym} 1220 2160 0 0 {name=l119 lab=sum}
C {lab_pin.sym} 1260 2190 0 1 {name=l120 lab=integ}
C {lab_pin.sym} 1260 2160 0 1 {name=l121 lab=otatail}
T {equal to ma2} 1200 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2160 0 0 {name=MA4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2130 0 1 {name=l122 lab=otamir}
C {lab_pin.sym} 1480 2160 0 0 {name=l123 lab=otamir}
C {lab_pin.sym} 1520 2190 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1520 2160 0 1 {name=l125 lab=VSS}
T {long for gain} 1460 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2160 0 0 {name=MA5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 2130 0 1 {name=l126 lab=integ}
C {lab_pin.sym} 1740 2160 0 0 {name=l127 lab=otamir}
C {lab_pin.sym} 1780 2190 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1780 2160 0 1 {name=l129 lab=VSS}
T {equal to ma4} 1720 2210 0 0 0.2 0.2 {}
T {sample at the end of ph1, share into hold in ph2} 160 2400 0 0 0.3 0.3 {}
T {hold only changes once a cycle, so the copies carry no sawtooth} 160 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2520 0 0 {name=CS1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 2490 0 1 {name=l130 lab=sample}
C {lab_pin.sym} 200 2550 0 1 {name=l131 lab=VDD}
T {1 pf, four times the hold side} 160 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2520 0 0 {name=CH1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 2490 0 1 {name=l132 lab=hold}
C {lab_pin.sym} 460 2550 0 1 {name=l133 lab=VDD}
T {0.25 pf, to vdd so hold starts high at power-up} 420 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2520 0 0 {name=MT1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2490 0 1 {name=l134 lab=integ}
C {lab_pin.sym} 700 2520 0 0 {name=l135 lab=ph1}
C {lab_pin.sym} 740 2550 0 1 {name=l136 lab=sample}
C {lab_pin.sym} 740 2520 0 1 {name=l137 lab=VSS}
T {minimum, low injection} 680 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2520 0 0 {name=MT2 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 2490 0 1 {name=l138 lab=integ}
C {lab_pin.sym} 960 2520 0 0 {name=l139 lab=ph1b}
C {lab_pin.sym} 1000 2550 0 1 {name=l140 lab=sample}
C {lab_pin.sym} 1000 2520 0 1 {name=l141 lab=VDD}
T {minimum lvt, completes the gate} 940 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2520 0 0 {name=MT3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2490 0 1 {name=l142 lab=sample}
C {lab_pin.sym} 1220 2520 0 0 {name=l143 lab=ph2}
C {lab_pin.sym} 1260 2550 0 1 {name=l144 lab=hold}
C {lab_pin.sym} 1260 2520 0 1 {name=l145 lab=VSS}
T {minimum lvt, low injection} 1200 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2520 0 0 {name=MT4 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2490 0 1 {name=l146 lab=sample}
C {lab_pin.sym} 1480 2520 0 0 {name=l147 lab=ph2b}
C {lab_pin.sym} 1520 2550 0 1 {name=l148 lab=hold}
C {lab_pin.sym} 1520 2520 0 1 {name=l149 lab=VDD}
T {minimum lvt, completes the gate} 1460 2570 0 0 0.2 0.2 {}
T {unit current chain} 160 2760 0 0 0.3 0.3 {}
T {the series copy into sum is the only one inside the loop, the unit copies follow vbp} 160 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2880 0 0 {name=ML1 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 2850 0 1 {name=l150 lab=VBP}
C {lab_pin.sym} 180 2880 0 0 {name=l151 lab=hold}
C {lab_pin.sym} 220 2910 0 1 {name=l152 lab=loopsrc}
C {lab_pin.sym} 220 2880 0 1 {name=l153 lab=VSS}
T {wide lvt, keeps hold inside the ota swing} 160 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 2880 0 0 {name=RL1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 2850 0 1 {name=l154 lab=loopsrc}
C {lab_pin.sym} 460 2910 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 440 2880 0 0 {name=l156 lab=VSS}
T {about 50 kohm, 0.25 v drop cuts the loop gm and caps the start-up current} 420 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2880 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 2850 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 700 2880 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 740 2910 0 1 {name=l159 lab=pdmid}
C {lab_pin.sym} 740 2880 0 1 {name=l160 lab=VDD}
T {unit, diode for vbp} 680 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2880 0 0 {name=MP2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 2850 0 1 {name=l161 lab=pdmid}
C {lab_pin.sym} 960 2880 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 1000 2910 0 1 {name=l163 lab=VBP}
C {lab_pin.sym} 1000 2880 0 1 {name=l164 lab=VDD}
T {unit cascode} 940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2880 0 0 {name=MP3A W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2850 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1220 2880 0 0 {name=l166 lab=VBP}
C {lab_pin.sym} 1260 2910 0 1 {name=l167 lab=p3a}
C {lab_pin.sym} 1260 2880 0 1 {name=l168 lab=VDD}
T {four units in series make a quarter unit} 1200 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2880 0 0 {name=MP3B W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2850 0 1 {name=l169 lab=p3a}
C {lab_pin.sym} 1480 2880 0 0 {name=l170 lab=VBP}
C {lab_pin.sym} 1520 2910 0 1 {name=l171 lab=p3b}
C {lab_pin.sym} 1520 2880 0 1 {name=l172 lab=VDD}
T {series unit} 1460 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2880 0 0 {name=MP3C W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 2850 0 1 {name=l173 lab=p3b}
C {lab_pin.sym} 1740 2880 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 1780 2910 0 1 {name=l175 lab=p3c}
C {lab_pin.sym} 1780 2880 0 1 {name=l176 lab=VDD}
T {series unit} 1720 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2880 0 0 {name=MP3D W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2040 2850 0 1 {name=l177 lab=p3c}
C {lab_pin.sym} 2000 2880 0 0 {name=l178 lab=VBP}
C {lab_pin.sym} 2040 2910 0 1 {name=l179 lab=p3mid}
C {lab_pin.sym} 2040 2880 0 1 {name=l180 lab=VDD}
T {series unit} 1980 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2880 0 0 {name=MP4 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 2850 0 1 {name=l181 lab=p3mid}
C {lab_pin.sym} 2260 2880 0 0 {name=l182 lab=VBPC}
C {lab_pin.sym} 2300 2910 0 1 {name=l183 lab=sum}
C {lab_pin.sym} 2300 2880 0 1 {name=l184 lab=VDD}
T {unit cascode} 2240 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 2880 0 0 {name=MP5 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 2850 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2520 2880 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} 2560 2910 0 1 {name=l187 lab=p5mid}
C {lab_pin.sym} 2560 2880 0 1 {name=l188 lab=VDD}
T {unit, feeds the vbn diode} 2500 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2880 0 0 {name=MP6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 2850 0 1 {name=l189 lab=p5mid}
C {lab_pin.sym} 2780 2880 0 0 {name=l190 lab=VBPC}
C {lab_pin.sym} 2820 2910 0 1 {name=l191 lab=VBN}
C {lab_pin.sym} 2820 2880 0 1 {name=l192 lab=VDD}
T {unit cascode} 2760 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 2880 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3080 2850 0 1 {name=l193 lab=VBN}
C {lab_pin.sym} 3040 2880 0 0 {name=l194 lab=VBNC}
C {lab_pin.sym} 3080 2910 0 1 {name=l195 lab=n1mid}
C {lab_pin.sym} 3080 2880 0 1 {name=l196 lab=VSS}
T {unit cascode} 3020 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 2880 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3340 2850 0 1 {name=l197 lab=n1mid}
C {lab_pin.sym} 3300 2880 0 0 {name=l198 lab=VBN}
C {lab_pin.sym} 3340 2910 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3340 2880 0 1 {name=l200 lab=VSS}
T {unit, wide-swing diode} 3280 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 2880 0 0 {name=MP7 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3600 2850 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 3560 2880 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 3600 2910 0 1 {name=l203 lab=p7mid}
C {lab_pin.sym} 3600 2880 0 1 {name=l204 lab=VDD}
T {unit, feeds the vbnref diode} 3540 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 2880 0 0 {name=MP8 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3860 2850 0 1 {name=l205 lab=p7mid}
C {lab_pin.sym} 3820 2880 0 0 {name=l206 lab=VBPC}
C {lab_pin.sym} 3860 2910 0 1 {name=l207 lab=VBNREF}
C {lab_pin.sym} 3860 2880 0 1 {name=l208 lab=VDD}
T {unit cascode} 3800 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 2880 0 0 {name=MN3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 2850 0 1 {name=l209 lab=VBNREF}
C {lab_pin.sym} 4080 2880 0 0 {name=l210 lab=VBNC}
C {lab_pin.sym} 4120 2910 0 1 {name=l211 lab=n3mid}
C {lab_pin.sym} 4120 2880 0 1 {name=l212 lab=VSS}
T {unit cascode} 4060 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 2880 0 0 {name=MN4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4380 2850 0 1 {name=l213 lab=n3mid}
C {lab_pin.sym} 4340 2880 0 0 {name=l214 lab=VBNREF}
C {lab_pin.sym} 4380 2910 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 4380 2880 0 1 {name=l216 lab=VSS}
T {unit, own diode} 4320 2930 0 0 0.2 0.2 {}
T {decoupling} 160 3120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3240 0 0 {name=CD1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 200 3210 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 200 3270 0 1 {name=l218 lab=VBP}
T {1 pf, small so vbp follows hold within a cycle} 160 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 3240 0 0 {name=CD2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=8 spiceprefix=X}
C {lab_pin.sym} 460 3210 0 1 {name=l219 lab=VBPC}
C {lab_pin.sym} 460 3270 0 1 {name=l220 lab=VSS}
T {2 pf, to vss so the cascodes start on} 420 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 3240 0 0 {name=CD3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=16 spiceprefix=X}
C {lab_pin.sym} 720 3210 0 1 {name=l221 lab=VBN}
C {lab_pin.sym} 720 3270 0 1 {name=l222 lab=VSS}
T {4 pf} 680 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 3240 0 0 {name=CD4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=8 spiceprefix=X}
C {lab_pin.sym} 980 3210 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 980 3270 0 1 {name=l224 lab=VBNC}
T {2 pf, to vdd so the cascodes start on} 940 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 3240 0 0 {name=CD5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=40 spiceprefix=X}
C {lab_pin.sym} 1240 3210 0 1 {name=l225 lab=VBNREF}
C {lab_pin.sym} 1240 3270 0 1 {name=l226 lab=VSS}
T {10 pf, 50 fc kick stays under 1 mv} 1200 3290 0 0 0.2 0.2 {}
T {common-mode reference, 1/16 of the way from vrefn to vrefp} 160 3480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3600 0 0 {name=CV1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3570 0 1 {name=l227 lab=cmtop1}
C {lab_pin.sym} 200 3630 0 1 {name=l228 lab=VSS}
T {one unit at vrefp} 160 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 3600 0 0 {name=CV2 model=cap_mim_m3_1 W=5 L=5 MF=15 spiceprefix=X}
C {lab_pin.sym} 460 3570 0 1 {name=l229 lab=cmtop2}
C {lab_pin.sym} 460 3630 0 1 {name=l230 lab=VSS}
T {fifteen units at vrefn} 420 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 3600 0 0 {name=CV3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 720 3570 0 1 {name=l231 lab=cmref}
C {lab_pin.sym} 720 3630 0 1 {name=l232 lab=VSS}
T {1 pf hold} 680 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 3600 0 0 {name=MV1 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 3570 0 1 {name=l233 lab=VREFP}
C {lab_pin.sym} 960 3600 0 0 {name=l234 lab=ph1b}
C {lab_pin.sym} 1000 3630 0 1 {name=l235 lab=cmtop1}
C {lab_pin.sym} 1000 3600 0 1 {name=l236 lab=VDD}
T {lvt for 1.3 v} 940 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3600 0 0 {name=MV2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 3570 0 1 {name=l237 lab=cmtop2}
C {lab_pin.sym} 1220 3600 0 0 {name=l238 lab=ph1}
C {lab_pin.sym} 1260 3630 0 1 {name=l239 lab=VREFN}
C {lab_pin.sym} 1260 3600 0 1 {name=l240 lab=VSS}
T {minimum} 1200 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3600 0 0 {name=MV3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 3570 0 1 {name=l241 lab=cmtop1}
C {lab_pin.sym} 1480 3600 0 0 {name=l242 lab=ph2}
C {lab_pin.sym} 1520 3630 0 1 {name=l243 lab=cmref}
C {lab_pin.sym} 1520 3600 0 1 {name=l244 lab=VSS}
T {minimum} 1460 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3600 0 0 {name=MV4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 3570 0 1 {name=l245 lab=cmtop2}
C {lab_pin.sym} 1740 3600 0 0 {name=l246 lab=ph2}
C {lab_pin.sym} 1780 3630 0 1 {name=l247 lab=cmref}
C {lab_pin.sym} 1780 3600 0 1 {name=l248 lab=VSS}
T {minimum} 1720 3650 0 0 0.2 0.2 {}
T {common-mode buffer} 160 3840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3960 0 0 {name=MV5 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 3930 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 180 3960 0 0 {name=l250 lab=vpcore}
C {lab_pin.sym} 220 3990 0 1 {name=l251 lab=cmtail}
C {lab_pin.sym} 220 3960 0 1 {name=l252 lab=VDD}
T {5 ua tail} 160 4010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 3960 0 0 {name=MV6 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 3930 0 1 {name=l253 lab=cmtail}
C {lab_pin.sym} 440 3960 0 0 {name=l254 lab=cmref}
C {lab_pin.sym} 480 3990 0 1 {name=l255 lab=cmmir}
C {lab_pin.sym} 480 3960 0 1 {name=l256 lab=cmtail}
T {lvt for a 0.55 v input} 420 4010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3960 0 0 {name=MV7 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 3930 0 1 {name=l257 lab=cmtail}
C {lab_pin.sym} 700 3960 0 0 {name=l258 lab=VCMI}
C {lab_pin.sym} 740 3990 0 1 {name=l259 lab=VCMI}
C {lab_pin.sym} 740 3960 0 1 {name=l260 lab=cmtail}
T {unity-gain feedback side} 680 4010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 3960 0 0 {name=MV8 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 3930 0 1 {name=l261 lab=cmmir}
C {lab_pin.sym} 960 3960 0 0 {name=l262 lab=cmmir}
C {lab_pin.sym} 1000 3990 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1000 3960 0 1 {name=l264 lab=VSS}
T {mirror} 940 4010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3960 0 0 {name=MV9 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 3930 0 1 {name=l265 lab=VCMI}
C {lab_pin.sym} 1220 3960 0 0 {name=l266 lab=cmmir}
C {lab_pin.sym} 1260 3990 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1260 3960 0 1 {name=l268 lab=VSS}
T {mirror} 1200 4010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3960 0 0 {name=CV4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=40 spiceprefix=X}
C {lab_pin.sym} 1500 3930 0 1 {name=l269 lab=VCMI}
C {lab_pin.sym} 1500 3990 0 1 {name=l270 lab=VSS}
T {10 pf, takes the top-plate charge each cycle} 1460 4010 0 0 0.2 0.2 {}
T {clock-loss preset} 160 4200 0 0 0.3 0.3 {}
T {without a running clock, alive sinks low and the loop nodes are held at the replica value, so a dc start lands near the final state} 160 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4320 0 0 {name=CK1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4290 0 1 {name=l271 lab=pump}
C {lab_pin.sym} 200 4350 0 1 {name=l272 lab=VSS}
T {0.2 pf, twice alive, one dump releases the preset} 160 4370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 4320 0 0 {name=CK2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 4290 0 1 {name=l273 lab=alive}
C {lab_pin.sym} 460 4350 0 1 {name=l274 lab=VSS}
T {0.1 pf} 420 4370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 4320 0 0 {name=MK1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 4290 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 700 4320 0 0 {name=l276 lab=ph1b}
C {lab_pin.sym} 740 4350 0 1 {name=l277 lab=pump}
C {lab_pin.sym} 740 4320 0 1 {name=l278 lab=VDD}
T {minimum, charges pump in ph1} 680 4370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 4320 0 0 {name=MK2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 4290 0 1 {name=l279 lab=pump}
C {lab_pin.sym} 960 4320 0 0 {name=l280 lab=ph2b}
C {lab_pin.sym} 1000 4350 0 1 {name=l281 lab=alive}
C {lab_pin.sym} 1000 4320 0 1 {name=l282 lab=VDD}
T {minimum, pmos passes a full high level} 940 4370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 4320 0 0 {name=MK3 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 4290 0 1 {name=l283 lab=alive}
C {lab_pin.sym} 1220 4320 0 0 {name=l284 lab=vncore}
C {lab_pin.sym} 1260 4350 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 1260 4320 0 1 {name=l286 lab=VSS}
T {long, about 0.1 ua, alive drops in microseconds once the clock stops} 1200 4370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 4320 0 0 {name=xpre1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 4320 0 0 {name=l287 lab=alive}
C {lab_pin.sym} 1540 4320 0 1 {name=l288 lab=preset}
T {high while no clock} 1460 4370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1760 4320 0 0 {name=xpre2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1720 4320 0 0 {name=l289 lab=preset}
C {lab_pin.sym} 1800 4320 0 1 {name=l290 lab=presetb}
T {complement for the pmos switches} 1720 4370 0 0 0.2 0.2 {}
T {replica of the loop copy and preset switches} 160 4560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4680 0 0 {name=MQ1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 4650 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 180 4680 0 0 {name=l292 lab=vpcore}
C {lab_pin.sym} 220 4710 0 1 {name=l293 lab=vpre}
C {lab_pin.sym} 220 4680 0 1 {name=l294 lab=VDD}
T {twice the core, about 5 ua like ml1} 160 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 4680 0 0 {name=MQ2 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 4650 0 1 {name=l295 lab=vpre}
C {lab_pin.sym} 440 4680 0 0 {name=l296 lab=vpre}
C {lab_pin.sym} 480 4710 0 1 {name=l297 lab=presrc}
C {lab_pin.sym} 480 4680 0 1 {name=l298 lab=VSS}
T {same as ml1} 420 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 4680 0 0 {name=RQ1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 4650 0 1 {name=l299 lab=presrc}
C {lab_pin.sym} 720 4710 0 1 {name=l300 lab=VSS}
C {lab_pin.sym} 700 4680 0 0 {name=l301 lab=VSS}
T {same as rl1} 680 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 4680 0 0 {name=MQ3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 4650 0 1 {name=l302 lab=integ}
C {lab_pin.sym} 960 4680 0 0 {name=l303 lab=preset}
C {lab_pin.sym} 1000 4710 0 1 {name=l304 lab=vpre}
C {lab_pin.sym} 1000 4680 0 1 {name=l305 lab=VSS}
T {minimum, only has to win over the ota offset current} 940 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 4680 0 0 {name=MQ4 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 4650 0 1 {name=l306 lab=integ}
C {lab_pin.sym} 1220 4680 0 0 {name=l307 lab=presetb}
C {lab_pin.sym} 1260 4710 0 1 {name=l308 lab=vpre}
C {lab_pin.sym} 1260 4680 0 1 {name=l309 lab=VDD}
T {minimum lvt, completes the gate} 1200 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 4680 0 0 {name=MQ5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 4650 0 1 {name=l310 lab=hold}
C {lab_pin.sym} 1480 4680 0 0 {name=l311 lab=preset}
C {lab_pin.sym} 1520 4710 0 1 {name=l312 lab=vpre}
C {lab_pin.sym} 1520 4680 0 1 {name=l313 lab=VSS}
T {minimum, low injection at release} 1460 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 4680 0 0 {name=MQ6 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 4650 0 1 {name=l314 lab=hold}
C {lab_pin.sym} 1740 4680 0 0 {name=l315 lab=presetb}
C {lab_pin.sym} 1780 4710 0 1 {name=l316 lab=vpre}
C {lab_pin.sym} 1780 4680 0 1 {name=l317 lab=VDD}
T {minimum lvt, completes the gate} 1720 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 4680 0 0 {name=MQ7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2040 4650 0 1 {name=l318 lab=sum}
C {lab_pin.sym} 2000 4680 0 0 {name=l319 lab=preset}
C {lab_pin.sym} 2040 4710 0 1 {name=l320 lab=VREFN}
C {lab_pin.sym} 2040 4680 0 1 {name=l321 lab=VSS}
T {wide, takes the 1.25 ua copy with a few mv drop} 1980 4730 0 0 0.2 0.2 {}
