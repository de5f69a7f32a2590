v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense caps see the outputs only in the preset and the hold, never during a ramp} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=SIDEP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {lvt gates: near 0.9 V a plain nfet of W=0.5 is 50 Mohm at ss, 1.62 V, -40 C} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SENSEB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=SIDEP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=SIDEN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=SENSEB}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=SIDEN}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=SUM}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=SIDEP}
T {25 ff, with 1 pf hold moves vcmfb 1/21 of the error} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=SUM}
C {lab_pin.sym} 1700 30 0 1 {name=l20 lab=SIDEN}
T {equal to c1} 1660 50 0 0 0.2 0.2 {}
T {reference charge in the preset, share with the hold cap in the hold} 180 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=SUM}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=P}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=VBNREF}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=SUM}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=PHTB}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=VCMFB}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VCMFB}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=VBNREF}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=VSS}
T {holds the sink bias at vbnref in reset; vbnref sits near 0.8 V at ss_cold, so every switch on sum and vcmfb is a gate of both types} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l33 lab=VCMFB}
C {lab_pin.sym} 1100 330 0 1 {name=l34 lab=VSS}
T {1 pf hold, loop pole near 0.7 at the longest coarse ramp} 1060 350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 580 0 0 {name=l35 lab=P}
C {lab_pin.sym} 140 620 0 0 {name=l36 lab=PHTB}
C {lab_pin.sym} 260 600 0 1 {name=l37 lab=SENSEB}
C {sky130_stdcells/inv_1.sym} 500 600 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 600 0 0 {name=l38 lab=SENSEB}
C {lab_pin.sym} 540 600 0 1 {name=l39 lab=SENSE}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 600 0 0 {name=l40 lab=RST_N}
C {lab_pin.sym} 840 600 0 1 {name=l41 lab=RST}
C {iopin.sym} 100 800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 830 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 860 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 100 890 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 100 920 0 0 {name=p5 lab=VBNREF}
C {opin.sym} 100 950 0 0 {name=p6 lab=VCMFB}
C {ipin.sym} 100 1010 0 0 {name=p8 lab=PHTB}
C {ipin.sym} 100 1040 0 0 {name=p9 lab=P}
C {ipin.sym} 100 1070 0 0 {name=p10 lab=RST_N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=M8 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1270 0 1 {name=l60 lab=SUM}
C {lab_pin.sym} 180 1300 0 0 {name=l61 lab=PN}
C {lab_pin.sym} 220 1330 0 1 {name=l62 lab=VBNREF}
C {lab_pin.sym} 220 1300 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1300 0 0 {name=M9 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1270 0 1 {name=l64 lab=SUM}
C {lab_pin.sym} 480 1300 0 0 {name=l65 lab=PHT}
C {lab_pin.sym} 520 1330 0 1 {name=l66 lab=VCMFB}
C {lab_pin.sym} 520 1300 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=M10 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1270 0 1 {name=l68 lab=VCMFB}
C {lab_pin.sym} 780 1300 0 0 {name=l69 lab=RST_N}
C {lab_pin.sym} 820 1330 0 1 {name=l70 lab=VBNREF}
C {lab_pin.sym} 820 1300 0 1 {name=l71 lab=VDD}
T {pmos halves of the sum and vcmfb switches} 180 1200 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 1600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1600 0 0 {name=l80 lab=P}
C {lab_pin.sym} 240 1600 0 1 {name=l81 lab=PN}
C {sky130_stdcells/inv_1.sym} 500 1600 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1600 0 0 {name=l82 lab=PHTB}
C {lab_pin.sym} 540 1600 0 1 {name=l83 lab=PHT}
