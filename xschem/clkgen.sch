v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 280 0 0 {name=p3 lab=CLK}
C {opin.sym} 40 320 0 0 {name=p4 lab=PH1}
C {opin.sym} 40 360 0 0 {name=p5 lab=PH1B}
C {opin.sym} 40 400 0 0 {name=p6 lab=PH1D}
C {opin.sym} 40 440 0 0 {name=p7 lab=PH2}
C {opin.sym} 40 480 0 0 {name=p8 lab=PH2B}
C {opin.sym} 40 520 0 0 {name=p9 lab=PH2D}
C {opin.sym} 40 560 0 0 {name=p10 lab=QCLK}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 200 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 200 0 1 {name=l2 sig_type=std_logic lab=clkb}
T {input buffer} 240 220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 200 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 200 0 1 {name=l4 sig_type=std_logic lab=clkt}
C {sky130_stdcells/nor2_1.sym} 200 400 0 0 {name=xph1set VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 380 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 140 420 0 0 {name=l6 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 260 400 0 1 {name=l7 sig_type=std_logic lab=ph1_set}
T {ph1 gate, released by ph2d} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 400 0 0 {name=Rph1gap L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 370 0 1 {name=l8 sig_type=std_logic lab=ph1_set}
C {lab_pin.sym} 440 430 0 1 {name=l9 sig_type=std_logic lab=ph1_rc}
C {lab_pin.sym} 420 400 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {non-overlap delay with the mim below} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=Cph1gap model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l11 sig_type=std_logic lab=ph1_rc}
C {lab_pin.sym} 560 430 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 760 400 0 0 {name=xph1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 400 0 0 {name=l13 sig_type=std_logic lab=ph1_rc}
C {lab_pin.sym} 800 400 0 1 {name=l14 sig_type=std_logic lab=ph1_a}
T {restores the rc edge} 720 440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 400 0 0 {name=xph1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 400 0 0 {name=l15 sig_type=std_logic lab=ph1_a}
C {lab_pin.sym} 1000 400 0 1 {name=l16 sig_type=std_logic lab=ph1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1160 400 0 0 {name=Mph1p W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 400 0 0 {name=l18 sig_type=std_logic lab=ph1_a}
C {lab_pin.sym} 1180 430 0 1 {name=l19 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1180 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=Mph1n W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 370 0 1 {name=l21 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1300 400 0 0 {name=l22 sig_type=std_logic lab=ph1_a}
C {lab_pin.sym} 1340 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives 150 fF of switch gates and wiring} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 400 0 0 {name=Mph1bp W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 400 0 0 {name=l26 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1500 430 0 1 {name=l27 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1500 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=Mph1bn W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1660 370 0 1 {name=l29 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1620 400 0 0 {name=l30 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1660 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=Rph1d L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l33 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 200 630 0 1 {name=l34 sig_type=std_logic lab=ph1d_rc}
C {lab_pin.sym} 180 600 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {bottom-plate delay with the mim beside it} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=Cph1d model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l36 sig_type=std_logic lab=ph1d_rc}
C {lab_pin.sym} 320 630 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 520 600 0 0 {name=xph1da VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 480 600 0 0 {name=l38 sig_type=std_logic lab=ph1d_rc}
C {lab_pin.sym} 560 600 0 1 {name=l39 sig_type=std_logic lab=ph1d_a}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=Mph1dp W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 570 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 600 0 0 {name=l41 sig_type=std_logic lab=ph1d_a}
C {lab_pin.sym} 740 630 0 1 {name=l42 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 740 600 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=Mph1dn W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 570 0 1 {name=l44 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 860 600 0 0 {name=l45 sig_type=std_logic lab=ph1d_a}
C {lab_pin.sym} 900 630 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 600 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_stdcells/nor2_1.sym} 200 800 0 0 {name=xph2set VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 780 0 0 {name=l48 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 140 820 0 0 {name=l49 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 260 800 0 1 {name=l50 sig_type=std_logic lab=ph2_set}
T {ph2 gate, released by ph1d} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 800 0 0 {name=Rph2gap L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 770 0 1 {name=l51 sig_type=std_logic lab=ph2_set}
C {lab_pin.sym} 440 830 0 1 {name=l52 sig_type=std_logic lab=ph2_rc}
C {lab_pin.sym} 420 800 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {non-overlap delay with the mim below} 400 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=Cph2gap model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 1 {name=l54 sig_type=std_logic lab=ph2_rc}
C {lab_pin.sym} 560 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 760 800 0 0 {name=xph2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 800 0 0 {name=l56 sig_type=std_logic lab=ph2_rc}
C {lab_pin.sym} 800 800 0 1 {name=l57 sig_type=std_logic lab=ph2_a}
T {restores the rc edge} 720 840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 800 0 0 {name=xph2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 800 0 0 {name=l58 sig_type=std_logic lab=ph2_a}
C {lab_pin.sym} 1000 800 0 1 {name=l59 sig_type=std_logic lab=ph2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1160 800 0 0 {name=Mph2p W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 770 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l61 sig_type=std_logic lab=ph2_a}
C {lab_pin.sym} 1180 830 0 1 {name=l62 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1180 800 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 0 {name=Mph2n W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 770 0 1 {name=l64 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1300 800 0 0 {name=l65 sig_type=std_logic lab=ph2_a}
C {lab_pin.sym} 1340 830 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {drives 150 fF of switch gates and wiring} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 800 0 0 {name=Mph2bp W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 770 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 800 0 0 {name=l69 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1500 830 0 1 {name=l70 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1500 800 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=Mph2bn W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1660 770 0 1 {name=l72 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1620 800 0 0 {name=l73 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1660 830 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=Rph2d L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l76 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 200 1030 0 1 {name=l77 sig_type=std_logic lab=ph2d_rc}
C {lab_pin.sym} 180 1000 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {bottom-plate delay with the mim beside it} 160 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1000 0 0 {name=Cph2d model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l79 sig_type=std_logic lab=ph2d_rc}
C {lab_pin.sym} 320 1030 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 520 1000 0 0 {name=xph2da VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 480 1000 0 0 {name=l81 sig_type=std_logic lab=ph2d_rc}
C {lab_pin.sym} 560 1000 0 1 {name=l82 sig_type=std_logic lab=ph2d_a}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=Mph2dp W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1000 0 0 {name=l84 sig_type=std_logic lab=ph2d_a}
C {lab_pin.sym} 740 1030 0 1 {name=l85 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 740 1000 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=Mph2dn W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 970 0 1 {name=l87 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 860 1000 0 0 {name=l88 sig_type=std_logic lab=ph2d_a}
C {lab_pin.sym} 900 1030 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1000 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_stdcells/nor2_1.sym} 200 1200 0 0 {name=xqn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 1180 0 0 {name=l91 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 140 1220 0 0 {name=l92 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 260 1200 0 1 {name=l93 sig_type=std_logic lab=qclk_n}
T {quantizer clock, after ph1 and ph1d} 240 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 400 1200 0 0 {name=xqo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1200 0 0 {name=l94 sig_type=std_logic lab=qclk_n}
C {lab_pin.sym} 440 1200 0 1 {name=l95 sig_type=std_logic lab=QCLK}
