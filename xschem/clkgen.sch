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
C {lab_pin.sym} 240 200 0 0 {name=l2 sig_type=std_logic lab=clkb}
T {input buffer} 240 220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 460 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 200 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 200 0 0 {name=l4 sig_type=std_logic lab=clkt}
C {sky130_stdcells/nor2_1.sym} 720 200 0 0 {name=xph1n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 180 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 220 0 0 {name=l6 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 780 200 0 0 {name=l7 sig_type=std_logic lab=ph1_set}
T {phase 1 gate, released by ph2d} 760 220 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 980 200 0 0 {name=xph1g1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 200 0 0 {name=l8 sig_type=std_logic lab=ph1_set}
C {lab_pin.sym} 1020 200 0 0 {name=l9 sig_type=std_logic lab=ph1_d1}
T {non-overlap delay} 1020 220 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1240 200 0 0 {name=xph1g2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 200 0 0 {name=l10 sig_type=std_logic lab=ph1_d1}
C {lab_pin.sym} 1280 200 0 0 {name=l11 sig_type=std_logic lab=ph1_d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 200 0 0 {name=xph1g3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 200 0 0 {name=l12 sig_type=std_logic lab=ph1_d2}
C {lab_pin.sym} 1540 200 0 0 {name=l13 sig_type=std_logic lab=ph1_d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 420 0 0 {name=xph1g4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 420 0 0 {name=l14 sig_type=std_logic lab=ph1_d3}
C {lab_pin.sym} 240 420 0 0 {name=l15 sig_type=std_logic lab=ph1_d4}
C {sky130_stdcells/inv_2.sym} 460 420 0 0 {name=xph1p VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 420 0 0 {name=l16 sig_type=std_logic lab=ph1_d4}
C {lab_pin.sym} 500 420 0 0 {name=l17 sig_type=std_logic lab=ph1_n}
T {predriver} 500 440 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 720 420 0 0 {name=xph1o VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 420 0 0 {name=l18 sig_type=std_logic lab=ph1_n}
C {lab_pin.sym} 760 420 0 0 {name=l19 sig_type=std_logic lab=PH1}
T {150 fF switch load} 760 440 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 980 420 0 0 {name=xph1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 420 0 0 {name=l20 sig_type=std_logic lab=ph1_d4}
C {lab_pin.sym} 1020 420 0 0 {name=l21 sig_type=std_logic lab=PH1B}
T {complement, one stage early} 1020 440 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1240 420 0 0 {name=xph1dg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 420 0 0 {name=l22 sig_type=std_logic lab=ph1_d4}
C {lab_pin.sym} 1280 420 0 0 {name=l23 sig_type=std_logic lab=ph1d_d1}
T {bottom-plate delay} 1280 440 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 420 0 0 {name=xph1dg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 420 0 0 {name=l24 sig_type=std_logic lab=ph1d_d1}
C {lab_pin.sym} 1540 420 0 0 {name=l25 sig_type=std_logic lab=ph1d_d2}
C {sky130_stdcells/inv_2.sym} 200 640 0 0 {name=xph1dp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 640 0 0 {name=l26 sig_type=std_logic lab=ph1d_d2}
C {lab_pin.sym} 240 640 0 0 {name=l27 sig_type=std_logic lab=ph1d_n}
C {sky130_stdcells/clkinv_4.sym} 460 640 0 0 {name=xph1do VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 640 0 0 {name=l28 sig_type=std_logic lab=ph1d_n}
C {lab_pin.sym} 500 640 0 0 {name=l29 sig_type=std_logic lab=PH1D}
T {150 fF switch load} 500 660 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 720 640 0 0 {name=xph2n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 620 0 0 {name=l30 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 660 660 0 0 {name=l31 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 780 640 0 0 {name=l32 sig_type=std_logic lab=ph2_set}
T {phase 2 gate, released by ph1d} 760 660 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 980 640 0 0 {name=xph2g1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 640 0 0 {name=l33 sig_type=std_logic lab=ph2_set}
C {lab_pin.sym} 1020 640 0 0 {name=l34 sig_type=std_logic lab=ph2_d1}
T {non-overlap delay} 1020 660 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1240 640 0 0 {name=xph2g2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 640 0 0 {name=l35 sig_type=std_logic lab=ph2_d1}
C {lab_pin.sym} 1280 640 0 0 {name=l36 sig_type=std_logic lab=ph2_d2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 640 0 0 {name=xph2g3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 640 0 0 {name=l37 sig_type=std_logic lab=ph2_d2}
C {lab_pin.sym} 1540 640 0 0 {name=l38 sig_type=std_logic lab=ph2_d3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 860 0 0 {name=xph2g4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 860 0 0 {name=l39 sig_type=std_logic lab=ph2_d3}
C {lab_pin.sym} 240 860 0 0 {name=l40 sig_type=std_logic lab=ph2_d4}
C {sky130_stdcells/inv_2.sym} 460 860 0 0 {name=xph2p VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 860 0 0 {name=l41 sig_type=std_logic lab=ph2_d4}
C {lab_pin.sym} 500 860 0 0 {name=l42 sig_type=std_logic lab=ph2_n}
T {predriver} 500 880 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 720 860 0 0 {name=xph2o VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 860 0 0 {name=l43 sig_type=std_logic lab=ph2_n}
C {lab_pin.sym} 760 860 0 0 {name=l44 sig_type=std_logic lab=PH2}
T {150 fF switch load} 760 880 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 980 860 0 0 {name=xph2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 860 0 0 {name=l45 sig_type=std_logic lab=ph2_d4}
C {lab_pin.sym} 1020 860 0 0 {name=l46 sig_type=std_logic lab=PH2B}
T {complement, one stage early} 1020 880 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1240 860 0 0 {name=xph2dg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 860 0 0 {name=l47 sig_type=std_logic lab=ph2_d4}
C {lab_pin.sym} 1280 860 0 0 {name=l48 sig_type=std_logic lab=ph2d_d1}
T {bottom-plate delay} 1280 880 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 860 0 0 {name=xph2dg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 860 0 0 {name=l49 sig_type=std_logic lab=ph2d_d1}
C {lab_pin.sym} 1540 860 0 0 {name=l50 sig_type=std_logic lab=ph2d_d2}
C {sky130_stdcells/inv_2.sym} 200 1080 0 0 {name=xph2dp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1080 0 0 {name=l51 sig_type=std_logic lab=ph2d_d2}
C {lab_pin.sym} 240 1080 0 0 {name=l52 sig_type=std_logic lab=ph2d_n}
C {sky130_stdcells/clkinv_4.sym} 460 1080 0 0 {name=xph2do VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 1080 0 0 {name=l53 sig_type=std_logic lab=ph2d_n}
C {lab_pin.sym} 500 1080 0 0 {name=l54 sig_type=std_logic lab=PH2D}
T {150 fF switch load} 500 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 720 1080 0 0 {name=xqn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 1060 0 0 {name=l55 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 1100 0 0 {name=l56 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 780 1080 0 0 {name=l57 sig_type=std_logic lab=qclk_n}
T {quantizer clock, after ph1 and ph1d} 760 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 980 1080 0 0 {name=xqo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 1080 0 0 {name=l58 sig_type=std_logic lab=qclk_n}
C {lab_pin.sym} 1020 1080 0 0 {name=l59 sig_type=std_logic lab=QCLK}
