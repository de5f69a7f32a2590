v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 230 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 260 0 0 {name=p3 lab=PHT}
C {ipin.sym} 40 290 0 0 {name=p4 lab=RST_N}
C {ipin.sym} 40 320 0 0 {name=p5 lab=DET}
C {opin.sym} 40 350 0 0 {name=p6 lab=P}
C {opin.sym} 40 380 0 0 {name=p7 lab=PB}
C {opin.sym} 40 410 0 0 {name=p8 lab=E1}
C {opin.sym} 40 440 0 0 {name=p9 lab=E1B}
C {opin.sym} 40 470 0 0 {name=p10 lab=E2}
C {opin.sym} 40 500 0 0 {name=p11 lab=E2B}
C {opin.sym} 40 530 0 0 {name=p12 lab=S}
C {opin.sym} 40 560 0 0 {name=p13 lab=SB}
C {opin.sym} 40 590 0 0 {name=p14 lab=EN}
C {sky130_stdcells/nand2_1.sym} 400 200 0 0 {name=xact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 180 0 0 {name=l1 sig_type=std_logic lab=PHT}
C {lab_pin.sym} 340 220 0 0 {name=l2 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 460 200 0 1 {name=l3 sig_type=std_logic lab=act_n}
T {phase qualified by reset} 340 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 820 200 0 0 {name=xactb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 780 200 0 0 {name=l4 sig_type=std_logic lab=act_n}
C {lab_pin.sym} 860 200 0 1 {name=l5 sig_type=std_logic lab=act}
T {drives two rc lines and six gates} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 200 0 0 {name=R1 L=46 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 0 1 {name=l6 sig_type=std_logic lab=act}
C {lab_pin.sym} 1240 230 0 1 {name=l7 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1220 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sets the preset width with C1, 5 ns at tt and 6 ns at ss_cold} 1180 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l9 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1660 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {about 130 fF} 1600 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2080 200 0 0 {name=xdly1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 200 0 0 {name=l11 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2120 200 0 1 {name=l12 sig_type=std_logic lab=dly_n}
T {rising rc edge, smallest corner spread} 2020 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 200 0 0 {name=xdly2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 200 0 0 {name=l13 sig_type=std_logic lab=dly_n}
C {lab_pin.sym} 2540 200 0 1 {name=l14 sig_type=std_logic lab=act_d}
C {sky130_stdcells/nor2_1.sym} 400 460 0 0 {name=xpre VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 440 0 0 {name=l15 sig_type=std_logic lab=act_n}
C {lab_pin.sym} 340 480 0 0 {name=l16 sig_type=std_logic lab=act_d}
C {lab_pin.sym} 460 460 0 1 {name=l17 sig_type=std_logic lab=p_int}
T {preset window} 340 520 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 820 460 0 0 {name=xpre1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 780 460 0 0 {name=l18 sig_type=std_logic lab=p_int}
C {lab_pin.sym} 860 460 0 1 {name=l19 sig_type=std_logic lab=P}
T {20 fF load} 760 520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1240 460 0 0 {name=xpre2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 460 0 0 {name=l20 sig_type=std_logic lab=p_int}
C {lab_pin.sym} 1280 460 0 1 {name=l21 sig_type=std_logic lab=PB}
T {20 fF load} 1180 520 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1660 460 0 0 {name=xwin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1600 420 0 0 {name=l22 sig_type=std_logic lab=act}
C {lab_pin.sym} 1600 460 0 0 {name=l23 sig_type=std_logic lab=act_d}
C {lab_pin.sym} 1600 500 0 0 {name=l200 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1720 460 0 1 {name=l24 sig_type=std_logic lab=win_n}
T {ramp window after the preset, closed once s rises, so e1 never outlasts the transfer} 1600 520 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 2080 460 0 0 {name=xcoarse VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2020 420 0 0 {name=l25 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 2020 460 0 0 {name=l26 sig_type=std_logic lab=cross}
C {lab_pin.sym} 2020 500 0 0 {name=l27 sig_type=std_logic lab=DET}
C {lab_pin.sym} 2140 460 0 1 {name=l28 sig_type=std_logic lab=e1_int}
T {det enters here directly for the fast e1 fall} 2020 520 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 2500 460 0 0 {name=xcoarse1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2460 460 0 0 {name=l29 sig_type=std_logic lab=e1_int}
C {lab_pin.sym} 2540 460 0 1 {name=l30 sig_type=std_logic lab=E1}
T {30 fF load, 0.1 ns edges} 2440 520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 720 0 0 {name=xcoarse2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 720 0 0 {name=l31 sig_type=std_logic lab=e1_int}
C {lab_pin.sym} 440 720 0 1 {name=l32 sig_type=std_logic lab=E1B}
T {30 fF load, 0.1 ns edges} 340 780 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 820 720 0 0 {name=xcrosss VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 680 0 0 {name=l33 sig_type=std_logic lab=act}
C {lab_pin.sym} 760 720 0 0 {name=l34 sig_type=std_logic lab=act_d}
C {lab_pin.sym} 760 760 0 0 {name=l35 sig_type=std_logic lab=DET}
C {lab_pin.sym} 880 720 0 1 {name=l36 sig_type=std_logic lab=cross_set_n}
T {crossing, only after the preset} 760 780 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1240 720 0 0 {name=xcross1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1180 700 0 0 {name=l37 sig_type=std_logic lab=cross_set_n}
C {lab_pin.sym} 1180 740 0 0 {name=l38 sig_type=std_logic lab=cross_n}
C {lab_pin.sym} 1300 720 0 1 {name=l39 sig_type=std_logic lab=cross}
T {crossing latch, fans out to five gates} 1180 780 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1660 720 0 0 {name=xcross2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1600 700 0 0 {name=l40 sig_type=std_logic lab=act}
C {lab_pin.sym} 1600 740 0 0 {name=l41 sig_type=std_logic lab=cross}
C {lab_pin.sym} 1720 720 0 1 {name=l42 sig_type=std_logic lab=cross_n}
C {sky130_stdcells/nand2_1.sym} 2080 720 0 0 {name=xran1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2020 700 0 0 {name=l43 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 2020 740 0 0 {name=l44 sig_type=std_logic lab=ran_n}
C {lab_pin.sym} 2140 720 0 1 {name=l45 sig_type=std_logic lab=ran}
T {coarse ramp ran} 2020 780 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2500 720 0 0 {name=xran2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2440 700 0 0 {name=l46 sig_type=std_logic lab=act}
C {lab_pin.sym} 2440 740 0 0 {name=l47 sig_type=std_logic lab=ran}
C {lab_pin.sym} 2560 720 0 1 {name=l48 sig_type=std_logic lab=ran_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 980 0 0 {name=R2 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 950 0 1 {name=l49 sig_type=std_logic lab=cross}
C {lab_pin.sym} 400 1010 0 1 {name=l50 sig_type=std_logic lab=arm_rc}
C {lab_pin.sym} 380 980 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {blanking of det chatter after the crossing, about 2.3 ns at tt with C2} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 980 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l52 sig_type=std_logic lab=arm_rc}
C {lab_pin.sym} 820 1010 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {same as C1} 760 1040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 980 0 0 {name=xarm1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 980 0 0 {name=l54 sig_type=std_logic lab=arm_rc}
C {lab_pin.sym} 1280 980 0 1 {name=l55 sig_type=std_logic lab=arm_n}
T {reads the rising rc edge} 1180 1040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1660 980 0 0 {name=xarm2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 980 0 0 {name=l56 sig_type=std_logic lab=arm_n}
C {lab_pin.sym} 1700 980 0 1 {name=l57 sig_type=std_logic lab=arm}
C {sky130_stdcells/inv_1.sym} 400 1240 0 0 {name=xdetb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1240 0 0 {name=l61 sig_type=std_logic lab=DET}
C {lab_pin.sym} 440 1240 0 1 {name=l62 sig_type=std_logic lab=det_n}
C {sky130_stdcells/a31oi_1.sym} 820 1240 0 0 {name=xdones VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 1180 0 0 {name=l63 sig_type=std_logic lab=arm}
C {lab_pin.sym} 740 1220 0 0 {name=l64 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 740 1260 0 0 {name=l65 sig_type=std_logic lab=act}
C {lab_pin.sym} 740 1300 0 0 {name=l201 sig_type=std_logic lab=stop}
C {lab_pin.sym} 900 1240 0 1 {name=l66 sig_type=std_logic lab=done_set_n}
T {second crossing, after blanking} 760 1300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1240 1240 0 0 {name=xdone1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1180 1220 0 0 {name=l67 sig_type=std_logic lab=done_set_n}
C {lab_pin.sym} 1180 1260 0 0 {name=l68 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 1300 1240 0 1 {name=l69 sig_type=std_logic lab=done}
T {done latch, fans out to three gates} 1180 1300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1660 1240 0 0 {name=xdone2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1600 1220 0 0 {name=l70 sig_type=std_logic lab=act}
C {lab_pin.sym} 1600 1260 0 0 {name=l71 sig_type=std_logic lab=done}
C {lab_pin.sym} 1720 1240 0 1 {name=l72 sig_type=std_logic lab=done_n}
C {sky130_stdcells/nand4_1.sym} 2080 1240 0 0 {name=xfine VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2020 1180 0 0 {name=l73 sig_type=std_logic lab=cross}
C {lab_pin.sym} 2020 1220 0 0 {name=l74 sig_type=std_logic lab=ran}
C {lab_pin.sym} 2020 1260 0 0 {name=l75 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2020 1300 0 0 {name=l76 sig_type=std_logic lab=done_set_n}
C {lab_pin.sym} 2140 1240 0 1 {name=l77 sig_type=std_logic lab=e2_n}
T {set input also stops e2 ahead of the latch} 2020 1300 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2500 1240 0 0 {name=xfine0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2440 1220 0 0 {name=l78 sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 2440 1260 0 0 {name=l79 sig_type=std_logic lab=e1_int}
C {lab_pin.sym} 2560 1240 0 1 {name=l80 sig_type=std_logic lab=e2_int}
T {e2 waits for e1 to fall} 2440 1300 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 400 1500 0 0 {name=xfine1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1500 0 0 {name=l81 sig_type=std_logic lab=e2_int}
C {lab_pin.sym} 440 1500 0 1 {name=l82 sig_type=std_logic lab=E2}
T {fine switches are small, 10 fF with wiring} 340 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 820 1500 0 0 {name=xfine2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 780 1500 0 0 {name=l83 sig_type=std_logic lab=e2_int}
C {lab_pin.sym} 860 1500 0 1 {name=l84 sig_type=std_logic lab=E2B}
T {fine switches are small, 10 fF with wiring} 760 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 1240 1500 0 0 {name=xstop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1460 0 0 {name=l85 sig_type=std_logic lab=cross}
C {lab_pin.sym} 1160 1500 0 0 {name=l86 sig_type=std_logic lab=ran_n}
C {lab_pin.sym} 1160 1540 0 0 {name=l87 sig_type=std_logic lab=done}
C {lab_pin.sym} 1320 1500 0 1 {name=l88 sig_type=std_logic lab=s_n}
T {done, or crossing with no coarse ramp} 1180 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1660 1500 0 0 {name=xstop1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 1500 0 0 {name=l89 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1700 1500 0 1 {name=l90 sig_type=std_logic lab=S}
T {25 fF load} 1600 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2080 1500 0 0 {name=xstop2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 1500 0 0 {name=l91 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 2120 1500 0 1 {name=l92 sig_type=std_logic lab=SB}
T {25 fF load} 2020 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2500 1500 0 0 {name=xen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2440 1480 0 0 {name=l93 sig_type=std_logic lab=act}
C {lab_pin.sym} 2440 1520 0 0 {name=l94 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 2560 1500 0 1 {name=l95 sig_type=std_logic lab=en_n}
C {sky130_stdcells/inv_2.sym} 400 1760 0 0 {name=xen1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1760 0 0 {name=l96 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 440 1760 0 1 {name=l97 sig_type=std_logic lab=EN}
T {20 fF load} 340 1820 0 0 0.2 0.2 {}
C {opin.sym} 40 620 0 0 {name=p15 lab=EQ}
C {ipin.sym} 40 650 0 0 {name=p16 lab=VBP}
C {ipin.sym} 40 680 0 0 {name=p17 lab=VBPC}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2020 0 0 {name=R3 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1990 0 1 {name=l98 sig_type=std_logic lab=act}
C {lab_pin.sym} 400 2050 0 1 {name=l99 sig_type=std_logic lab=eq_rc}
C {lab_pin.sym} 380 2020 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {ends the equaliser under half way through the preset, at least 2 ns before its end} 340 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2020 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 1990 0 1 {name=l101 sig_type=std_logic lab=eq_rc}
C {lab_pin.sym} 820 2050 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {same as C1, so the two windows track} 760 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 2020 0 0 {name=xeq1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 2020 0 0 {name=l103 sig_type=std_logic lab=eq_rc}
C {lab_pin.sym} 1280 2020 0 1 {name=l104 sig_type=std_logic lab=eq_rc_n}
C {sky130_stdcells/inv_1.sym} 1660 2020 0 0 {name=xeq2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 2020 0 0 {name=l105 sig_type=std_logic lab=eq_rc_n}
C {lab_pin.sym} 1700 2020 0 1 {name=l106 sig_type=std_logic lab=act_e}
C {sky130_stdcells/nand2_1.sym} 2080 2020 0 0 {name=xeq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2020 2000 0 0 {name=l107 sig_type=std_logic lab=act}
C {lab_pin.sym} 2020 2040 0 0 {name=l108 sig_type=std_logic lab=act_e}
C {lab_pin.sym} 2140 2020 0 1 {name=l109 sig_type=std_logic lab=EQ}
T {high while idle and early in the preset} 2020 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2370 0 1 {name=l202 sig_type=std_logic lab=lim_a}
C {lab_pin.sym} 380 2340 0 0 {name=l203 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 2310 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2340 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {one ramp unit, 5 uA from the bias_gen mirror, so the limit scales with the ramps' own full-scale time} 340 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2570 0 1 {name=l217 sig_type=std_logic lab=lim_a}
C {lab_pin.sym} 380 2600 0 0 {name=l218 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 2630 0 1 {name=l219 sig_type=std_logic lab=lim_rc}
C {lab_pin.sym} 420 2600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {its cascode unit; it always carries the current, into M1 while the limit is held} 340 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2340 0 0 {name=C4 model=cap_mim_m3_1 W=13.1 L=13.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l205 sig_type=std_logic lab=lim_rc}
C {lab_pin.sym} 820 2370 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {13.1 um square: the limit falls 52 ns after the preset at tt, 41 to 63 ns at the crossings, 4.9 ns or more past the longest coarse ramp} 760 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2340 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 2310 0 1 {name=l207 sig_type=std_logic lab=lim_rc}
C {lab_pin.sym} 1220 2340 0 0 {name=l208 sig_type=std_logic lab=act_n}
C {lab_pin.sym} 1260 2370 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2340 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {empties c4 between phases and sinks the unit meanwhile; the limit counts from the phase start} 1180 2400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1660 2340 0 0 {name=xlim1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 2340 0 0 {name=l211 sig_type=std_logic lab=lim_rc}
C {lab_pin.sym} 1700 2340 0 1 {name=l212 sig_type=std_logic lab=lim_n}
C {sky130_stdcells/nor2_1.sym} 2080 2340 0 0 {name=xlim2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2020 2320 0 0 {name=l213 sig_type=std_logic lab=lim_n}
C {lab_pin.sym} 2020 2360 0 0 {name=l215 sig_type=std_logic lab=cross}
C {lab_pin.sym} 2140 2340 0 1 {name=l214 sig_type=std_logic lab=stop}
T {limit reached with no crossing: ends the transfer, so a fine ramp is never cut short} 2020 2400 0 0 0.2 0.2 {}
