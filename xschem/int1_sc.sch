v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input sample, positive side (cs1p takes inn, so the stage does not invert)} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=INN}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PH1D}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=BOTP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {lvt gate, under 5k from 0.45 to 1.35 V at ss, 1.62 V, -40 C} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PH1DB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=BOTP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {2x the nmos for equal conductance} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TOPP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PH1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {top plate near 0.55 V, under 5k at ss, -40 C} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=TOPP}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=PH2}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {low-threshold transmission gate with M17, so no dead band between 0.7 and 1.1 V at ss, 1.62 V, -40 C} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=BOTP}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=DNP}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=VREFN}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {0.9 ns with cs1, the bottom plate settles inside the preset} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=VREFP}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=DPPB}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=BOTP}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VDD}
T {pmos passes 1.3 V, sized with the nmos for equal settling} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=VGP}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
T {reset only, least leakage} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 2280 0 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 2320 30 0 1 {name=l31 lab=VCMI}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l33 lab=TOPP}
C {lab_pin.sym} 2600 30 0 1 {name=l34 lab=BOTP}
T {cs1, 4 units of 0.25 pf, kT/C} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=16 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l35 lab=VGP}
C {lab_pin.sym} 2900 30 0 1 {name=l36 lab=OUTP}
T {cf1, 16 units, a1 = 1/4} 2860 50 0 0 0.2 0.2 {}
T {input sample, negative side} 180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l37 lab=INP}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=PH1D}
C {lab_pin.sym} 220 330 0 1 {name=l39 lab=BOTN}
C {lab_pin.sym} 220 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 480 300 0 0 {name=l42 lab=PH1DB}
C {lab_pin.sym} 520 330 0 1 {name=l43 lab=BOTN}
C {lab_pin.sym} 520 300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=TOPN}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=PH1}
C {lab_pin.sym} 820 330 0 1 {name=l47 lab=VCMI}
C {lab_pin.sym} 820 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l49 lab=TOPN}
C {lab_pin.sym} 1080 300 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 1120 330 0 1 {name=l51 lab=VGN}
C {lab_pin.sym} 1120 300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l53 lab=BOTN}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=DNN}
C {lab_pin.sym} 1420 330 0 1 {name=l55 lab=VREFN}
C {lab_pin.sym} 1420 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M14 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l57 lab=VREFP}
C {lab_pin.sym} 1680 300 0 0 {name=l58 lab=DPNB}
C {lab_pin.sym} 1720 330 0 1 {name=l59 lab=BOTN}
C {lab_pin.sym} 1720 300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l61 lab=VGN}
C {lab_pin.sym} 1980 300 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 2020 330 0 1 {name=l63 lab=VCMI}
C {lab_pin.sym} 2020 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 2280 300 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 2320 330 0 1 {name=l67 lab=VCMI}
C {lab_pin.sym} 2320 300 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=C3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=l69 lab=TOPN}
C {lab_pin.sym} 2600 330 0 1 {name=l70 lab=BOTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=C4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=16 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l71 lab=VGN}
C {lab_pin.sym} 2900 330 0 1 {name=l72 lab=OUTN}
T {dac select, v high puts vrefn on botp and vrefp on botn} 180 480 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 600 0 0 {name=l73 lab=PH1D}
C {lab_pin.sym} 240 600 0 1 {name=l74 lab=PH1DB}
C {sky130_stdcells/and2_1.sym} 500 600 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 580 0 0 {name=l75 lab=PH2D}
C {lab_pin.sym} 440 620 0 0 {name=l76 lab=V}
C {lab_pin.sym} 560 600 0 1 {name=l77 lab=DNP}
C {sky130_stdcells/nand2_1.sym} 800 600 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 580 0 0 {name=l78 lab=PH2D}
C {lab_pin.sym} 740 620 0 0 {name=l79 lab=VB}
C {lab_pin.sym} 860 600 0 1 {name=l80 lab=DPPB}
C {sky130_stdcells/and2_1.sym} 1100 600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 580 0 0 {name=l81 lab=PH2D}
C {lab_pin.sym} 1040 620 0 0 {name=l82 lab=VB}
C {lab_pin.sym} 1160 600 0 1 {name=l83 lab=DNN}
C {sky130_stdcells/nand2_1.sym} 1400 600 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 580 0 0 {name=l84 lab=PH2D}
C {lab_pin.sym} 1340 620 0 0 {name=l85 lab=V}
C {lab_pin.sym} 1460 600 0 1 {name=l86 lab=DPNB}
C {sky130_stdcells/inv_1.sym} 1700 600 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1660 600 0 0 {name=l87 lab=RST_N}
C {lab_pin.sym} 1740 600 0 1 {name=l88 lab=RST}
C {iopin.sym} 100 800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 830 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 860 0 0 {name=p3 lab=INP}
C {ipin.sym} 100 890 0 0 {name=p4 lab=INN}
C {ipin.sym} 100 920 0 0 {name=p5 lab=VREFP}
C {ipin.sym} 100 950 0 0 {name=p6 lab=VREFN}
C {ipin.sym} 100 980 0 0 {name=p7 lab=VCMI}
C {ipin.sym} 100 1010 0 0 {name=p8 lab=PH1}
C {ipin.sym} 100 1040 0 0 {name=p9 lab=PH1D}
C {ipin.sym} 100 1070 0 0 {name=p10 lab=PH2}
C {ipin.sym} 100 1100 0 0 {name=p11 lab=PH2D}
C {ipin.sym} 100 1130 0 0 {name=p12 lab=V}
C {ipin.sym} 100 1160 0 0 {name=p13 lab=VB}
C {ipin.sym} 100 1190 0 0 {name=p14 lab=RST_N}
C {iopin.sym} 100 1220 0 0 {name=p15 lab=VGP}
C {iopin.sym} 100 1250 0 0 {name=p16 lab=VGN}
C {iopin.sym} 100 1280 0 0 {name=p17 lab=OUTP}
C {iopin.sym} 100 1310 0 0 {name=p18 lab=OUTN}
C {iopin.sym} 100 1340 0 0 {name=p19 lab=BOTP}
C {iopin.sym} 100 1370 0 0 {name=p20 lab=BOTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M17 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l200 lab=TOPP}
C {lab_pin.sym} 1080 -300 0 0 {name=l201 lab=PH2N}
C {lab_pin.sym} 1120 -270 0 1 {name=l202 lab=VGP}
C {lab_pin.sym} 1120 -300 0 1 {name=l203 lab=VDD}
T {conducts while the preset lifts the virtual ground past the nmos range, so the top plate follows it} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M18 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l204 lab=TOPN}
C {lab_pin.sym} 1380 -300 0 0 {name=l205 lab=PH2N}
C {lab_pin.sym} 1420 -270 0 1 {name=l206 lab=VGN}
C {lab_pin.sym} 1420 -300 0 1 {name=l207 lab=VDD}
C {sky130_stdcells/inv_2.sym} 1700 -300 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1660 -300 0 0 {name=l208 lab=PH2}
C {lab_pin.sym} 1740 -300 0 1 {name=l209 lab=PH2N}
T {drives both top-plate pmos gates} 1660 -250 0 0 0.2 0.2 {}
