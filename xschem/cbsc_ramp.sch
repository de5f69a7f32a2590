v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 230 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 40 290 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 40 320 0 0 {name=p5 lab=EN}
C {ipin.sym} 40 350 0 0 {name=p6 lab=E1}
C {ipin.sym} 40 380 0 0 {name=p7 lab=E1B}
C {ipin.sym} 40 410 0 0 {name=p8 lab=E2}
C {ipin.sym} 40 440 0 0 {name=p9 lab=E2B}
C {ipin.sym} 40 470 0 0 {name=p10 lab=VBP}
C {ipin.sym} 40 500 0 0 {name=p11 lab=VBPC}
C {ipin.sym} 40 530 0 0 {name=p12 lab=VBN}
C {ipin.sym} 40 560 0 0 {name=p13 lab=VBNC}
C {ipin.sym} 40 590 0 0 {name=p14 lab=VCMFB}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M1 W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 230 0 1 {name=l1 sig_type=std_logic lab=cp_a}
C {lab_pin.sym} 380 200 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {eight 5 uA units, bias_gen mirror; 40 uA keeps the coarse overshoot inside 8 fine-ramp delays} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=M2 W=4 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 230 0 1 {name=l5 sig_type=std_logic lab=cp_x}
C {lab_pin.sym} 800 200 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 840 170 0 1 {name=l7 sig_type=std_logic lab=cp_a}
C {lab_pin.sym} 840 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {eight cascode units} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M3 W=24 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 230 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 200 0 0 {name=l10 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 1260 170 0 1 {name=l11 sig_type=std_logic lab=cp_x}
C {lab_pin.sym} 1260 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {L=0.25: its source parks at vdd in the hold, and at L=0.15 it leaks 0.4 uA into outp at ff_hot} 1180 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=M4 W=24 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 230 0 1 {name=l13 sig_type=std_logic lab=cp_d}
C {lab_pin.sym} 1640 200 0 0 {name=l14 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1680 170 0 1 {name=l15 sig_type=std_logic lab=cp_x}
C {lab_pin.sym} 1680 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {dump, matches M3} 1600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 170 0 1 {name=l17 sig_type=std_logic lab=cp_d}
C {lab_pin.sym} 2060 200 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {opens the dump outside the phase} 2020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=M6 W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 430 0 1 {name=l21 sig_type=std_logic lab=cn_a}
C {lab_pin.sym} 380 460 0 0 {name=l22 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 420 490 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 460 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {eight 5 uA units on the common-mode line} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 0 {name=M7 W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 430 0 1 {name=l25 sig_type=std_logic lab=cn_x}
C {lab_pin.sym} 800 460 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 840 490 0 1 {name=l27 sig_type=std_logic lab=cn_a}
C {lab_pin.sym} 840 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {eight cascode units} 760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 430 0 1 {name=l29 sig_type=std_logic lab=cn_x}
C {lab_pin.sym} 1220 460 0 0 {name=l30 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1260 490 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {low drop at outn 0.55 V} 1180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 460 0 0 {name=M9 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 430 0 1 {name=l33 sig_type=std_logic lab=cn_x}
C {lab_pin.sym} 1640 460 0 0 {name=l34 sig_type=std_logic lab=E1B}
C {lab_pin.sym} 1680 490 0 1 {name=l35 sig_type=std_logic lab=cn_d}
C {lab_pin.sym} 1680 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {dump, matches M8} 1600 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 460 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 460 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 490 0 1 {name=l39 sig_type=std_logic lab=cn_d}
C {lab_pin.sym} 2100 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {opens the dump outside the phase} 2020 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 750 0 1 {name=l41 sig_type=std_logic lab=fp_a}
C {lab_pin.sym} 380 720 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 690 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {one 5 uA unit} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 750 0 1 {name=l45 sig_type=std_logic lab=fp_x}
C {lab_pin.sym} 800 720 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 840 690 0 1 {name=l47 sig_type=std_logic lab=fp_a}
C {lab_pin.sym} 840 720 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {cascode unit} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 720 0 0 {name=M13 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 750 0 1 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 720 0 0 {name=l50 sig_type=std_logic lab=E2B}
C {lab_pin.sym} 1260 690 0 1 {name=l51 sig_type=std_logic lab=fp_x}
C {lab_pin.sym} 1260 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {L=0.25 for the same hold leakage as M3} 1180 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 720 0 0 {name=M14 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 750 0 1 {name=l53 sig_type=std_logic lab=fp_d}
C {lab_pin.sym} 1640 720 0 0 {name=l54 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1680 690 0 1 {name=l55 sig_type=std_logic lab=fp_x}
C {lab_pin.sym} 1680 720 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {dump, matches M13} 1600 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 690 0 1 {name=l57 sig_type=std_logic lab=fp_d}
C {lab_pin.sym} 2060 720 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 750 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 720 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum, 5 uA} 2020 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M16 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 950 0 1 {name=l61 sig_type=std_logic lab=fn_a}
C {lab_pin.sym} 380 980 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1010 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 980 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one 5 uA unit} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 950 0 1 {name=l65 sig_type=std_logic lab=fn_x}
C {lab_pin.sym} 800 980 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 840 1010 0 1 {name=l67 sig_type=std_logic lab=fn_a}
C {lab_pin.sym} 840 980 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cascode unit} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 950 0 1 {name=l69 sig_type=std_logic lab=fn_x}
C {lab_pin.sym} 1220 980 0 0 {name=l70 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1260 1010 0 1 {name=l71 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 980 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {5 uA, small charge} 1180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 980 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 950 0 1 {name=l73 sig_type=std_logic lab=fn_x}
C {lab_pin.sym} 1640 980 0 0 {name=l74 sig_type=std_logic lab=E2B}
C {lab_pin.sym} 1680 1010 0 1 {name=l75 sig_type=std_logic lab=fn_d}
C {lab_pin.sym} 1680 980 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {dump, matches M18} 1600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 980 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 950 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 980 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 1010 0 1 {name=l79 sig_type=std_logic lab=fn_d}
C {lab_pin.sym} 2100 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum, 5 uA} 2020 1040 0 0 0.2 0.2 {}
T {each cascode always carries its current, to the output or to the dump, so the bias lines and the cascode sources stay still} 400 1500 0 0 0.3 0.3 {}
