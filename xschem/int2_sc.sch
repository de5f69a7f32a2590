v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y1 sample, crossed so the stage does not invert} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=Y1N}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PH2D}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=BOTAP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {lvt gate, under 5k over the y1 range at ss, 1.62 V, -40 C} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=Y1N}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PH2DB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=BOTAP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TOPP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=TSAMP}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {opens on s1, the cbsc sampling instant} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=TOPP}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=PH1}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=BOTBP}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=DNP}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=VREFN}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {dac cap is only 0.125 pf} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=VREFP}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=DPPB}
C {lab_pin.sym} 1720 30 0 1 {name=l23 lab=BOTBP}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=VGP}
C {lab_pin.sym} 1980 0 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 2020 30 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
T {reset only} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 2280 0 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 2320 30 0 1 {name=l31 lab=VCMI}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l33 lab=TOPP}
C {lab_pin.sym} 2600 30 0 1 {name=l34 lab=BOTAP}
T {cs2a, 2 units, a2 = 1/2} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l35 lab=TOPP}
C {lab_pin.sym} 2900 30 0 1 {name=l36 lab=BOTBP}
T {cs2b, 0.125 pf, b2 = 1/8} 2860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l37 lab=VGP}
C {lab_pin.sym} 3200 30 0 1 {name=l38 lab=OUTP}
T {cf2, 4 units} 3160 50 0 0 0.2 0.2 {}
T {negative side} 180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l39 lab=Y1P}
C {lab_pin.sym} 180 300 0 0 {name=l40 lab=PH2D}
C {lab_pin.sym} 220 330 0 1 {name=l41 lab=BOTAN}
C {lab_pin.sym} 220 300 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l43 lab=Y1P}
C {lab_pin.sym} 480 300 0 0 {name=l44 lab=PH2DB}
C {lab_pin.sym} 520 330 0 1 {name=l45 lab=BOTAN}
C {lab_pin.sym} 520 300 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l47 lab=TOPN}
C {lab_pin.sym} 780 300 0 0 {name=l48 lab=TSAMP}
C {lab_pin.sym} 820 330 0 1 {name=l49 lab=VCMI}
C {lab_pin.sym} 820 300 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M12 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l51 lab=TOPN}
C {lab_pin.sym} 1080 300 0 0 {name=l52 lab=PH1}
C {lab_pin.sym} 1120 330 0 1 {name=l53 lab=VGN}
C {lab_pin.sym} 1120 300 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l55 lab=BOTBN}
C {lab_pin.sym} 1380 300 0 0 {name=l56 lab=DNN}
C {lab_pin.sym} 1420 330 0 1 {name=l57 lab=VREFN}
C {lab_pin.sym} 1420 300 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l59 lab=VREFP}
C {lab_pin.sym} 1680 300 0 0 {name=l60 lab=DPNB}
C {lab_pin.sym} 1720 330 0 1 {name=l61 lab=BOTBN}
C {lab_pin.sym} 1720 300 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l63 lab=VGN}
C {lab_pin.sym} 1980 300 0 0 {name=l64 lab=RST}
C {lab_pin.sym} 2020 330 0 1 {name=l65 lab=VCMI}
C {lab_pin.sym} 2020 300 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 2280 300 0 0 {name=l68 lab=RST}
C {lab_pin.sym} 2320 330 0 1 {name=l69 lab=VCMI}
C {lab_pin.sym} 2320 300 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=C4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=l71 lab=TOPN}
C {lab_pin.sym} 2600 330 0 1 {name=l72 lab=BOTAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=C5 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l73 lab=TOPN}
C {lab_pin.sym} 2900 330 0 1 {name=l74 lab=BOTBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=C6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l75 lab=VGN}
C {lab_pin.sym} 3200 330 0 1 {name=l76 lab=OUTN}
T {bottom plates joined in the other phase} 180 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M17 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 570 0 1 {name=l77 lab=BOTAP}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=PH1D}
C {lab_pin.sym} 220 630 0 1 {name=l79 lab=BOTAN}
C {lab_pin.sym} 220 600 0 1 {name=l80 lab=VSS}
T {cs2a transfer, both sides in series, same gate as the sample} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M18 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l81 lab=BOTAP}
C {lab_pin.sym} 480 600 0 0 {name=l82 lab=PH1DB}
C {lab_pin.sym} 520 630 0 1 {name=l83 lab=BOTAN}
C {lab_pin.sym} 520 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l85 lab=BOTBP}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=PH2D}
C {lab_pin.sym} 820 630 0 1 {name=l87 lab=BOTBN}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=VSS}
T {cs2b reset between dac phases} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=M20 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l89 lab=BOTBP}
C {lab_pin.sym} 1080 600 0 0 {name=l90 lab=PH2DB}
C {lab_pin.sym} 1120 630 0 1 {name=l91 lab=BOTBN}
C {lab_pin.sym} 1120 600 0 1 {name=l92 lab=VDD}
T {phase logic and dac select} 180 780 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 900 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 900 0 0 {name=l93 lab=PH2}
C {lab_pin.sym} 240 900 0 1 {name=l94 lab=PH2N}
C {sky130_stdcells/nor2_1.sym} 500 900 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 880 0 0 {name=l95 lab=PH2N}
C {lab_pin.sym} 440 920 0 0 {name=l96 lab=S1}
C {lab_pin.sym} 560 900 0 1 {name=l97 lab=TSAMP}
C {sky130_stdcells/inv_1.sym} 800 900 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 900 0 0 {name=l98 lab=PH2D}
C {lab_pin.sym} 840 900 0 1 {name=l99 lab=PH2DB}
C {sky130_stdcells/inv_1.sym} 1100 900 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 900 0 0 {name=l100 lab=PH1D}
C {lab_pin.sym} 1140 900 0 1 {name=l101 lab=PH1DB}
T {dac polarity opposite to int1, because y1 arrives inverted through the crossed sample} 1340 820 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1400 900 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 880 0 0 {name=l102 lab=PH1D}
C {lab_pin.sym} 1340 920 0 0 {name=l103 lab=VB}
C {lab_pin.sym} 1460 900 0 1 {name=l104 lab=DNP}
C {sky130_stdcells/nand2_1.sym} 1700 900 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 880 0 0 {name=l105 lab=PH1D}
C {lab_pin.sym} 1640 920 0 0 {name=l106 lab=V}
C {lab_pin.sym} 1760 900 0 1 {name=l107 lab=DPPB}
C {sky130_stdcells/and2_1.sym} 2000 900 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 880 0 0 {name=l108 lab=PH1D}
C {lab_pin.sym} 1940 920 0 0 {name=l109 lab=V}
C {lab_pin.sym} 2060 900 0 1 {name=l110 lab=DNN}
C {sky130_stdcells/nand2_1.sym} 2300 900 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 880 0 0 {name=l111 lab=PH1D}
C {lab_pin.sym} 2240 920 0 0 {name=l112 lab=VB}
C {lab_pin.sym} 2360 900 0 1 {name=l113 lab=DPNB}
C {sky130_stdcells/inv_1.sym} 2600 900 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2560 900 0 0 {name=l114 lab=RST_N}
C {lab_pin.sym} 2640 900 0 1 {name=l115 lab=RST}
C {iopin.sym} 100 1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 1130 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 1160 0 0 {name=p3 lab=Y1P}
C {ipin.sym} 100 1190 0 0 {name=p4 lab=Y1N}
C {ipin.sym} 100 1220 0 0 {name=p5 lab=VREFP}
C {ipin.sym} 100 1250 0 0 {name=p6 lab=VREFN}
C {ipin.sym} 100 1280 0 0 {name=p7 lab=VCMI}
C {ipin.sym} 100 1310 0 0 {name=p8 lab=S1}
C {ipin.sym} 100 1340 0 0 {name=p9 lab=PH1}
C {ipin.sym} 100 1370 0 0 {name=p10 lab=PH1D}
C {ipin.sym} 100 1400 0 0 {name=p11 lab=PH2}
C {ipin.sym} 100 1430 0 0 {name=p12 lab=PH2D}
C {ipin.sym} 100 1460 0 0 {name=p13 lab=V}
C {ipin.sym} 100 1490 0 0 {name=p14 lab=VB}
C {ipin.sym} 100 1520 0 0 {name=p15 lab=RST_N}
C {iopin.sym} 100 1550 0 0 {name=p16 lab=VGP}
C {iopin.sym} 100 1580 0 0 {name=p17 lab=VGN}
C {iopin.sym} 100 1610 0 0 {name=p18 lab=OUTP}
C {iopin.sym} 100 1640 0 0 {name=p19 lab=OUTN}
C {iopin.sym} 100 1670 0 0 {name=p20 lab=BOTAP}
C {iopin.sym} 100 1700 0 0 {name=p21 lab=BOTAN}
C {iopin.sym} 100 1730 0 0 {name=p22 lab=BOTBP}
C {iopin.sym} 100 1760 0 0 {name=p23 lab=BOTBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M21 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l300 lab=TOPP}
C {lab_pin.sym} 1080 -300 0 0 {name=l301 lab=PH1N}
C {lab_pin.sym} 1120 -270 0 1 {name=l302 lab=VGP}
C {lab_pin.sym} 1120 -300 0 1 {name=l303 lab=VDD}
T {low-threshold transmission gate with M4, because the preset lifts the virtual ground out of the nmos range} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M22 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l304 lab=TOPN}
C {lab_pin.sym} 1380 -300 0 0 {name=l305 lab=PH1N}
C {lab_pin.sym} 1420 -270 0 1 {name=l306 lab=VGN}
C {lab_pin.sym} 1420 -300 0 1 {name=l307 lab=VDD}
C {sky130_stdcells/inv_1.sym} 1700 -300 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1660 -300 0 0 {name=l308 lab=PH1}
C {lab_pin.sym} 1740 -300 0 1 {name=l309 lab=PH1N}
