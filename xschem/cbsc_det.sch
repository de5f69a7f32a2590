v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ibias diode, ten fingers of MB1} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {one finger of MB0, 1 uA reference} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MB2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VDD}
T {reference diode for the tail} 260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MT W=50 L=1 nf=50 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=S}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=VDD}
T {50 fingers of MB2, about 35 uA tail, on in every phase because a floating tail drags the virtual grounds through the pair} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M1 W=200 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -180 0 1 {name=l21 lab=S}
C {lab_pin.sym} 1080 -150 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1120 -120 0 1 {name=l23 lab=A1}
C {lab_pin.sym} 1120 -150 0 1 {name=l24 lab=S}
T {30 um2 for 1.5 mV offset sigma; L=0.15 has the lowest pfet threshold} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M2 W=200 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -180 0 1 {name=l25 lab=S}
C {lab_pin.sym} 1480 -150 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 1520 -120 0 1 {name=l27 lab=B1}
C {lab_pin.sym} 1520 -150 0 1 {name=l28 lab=S}
T {30 um2 for 1.5 mV offset sigma; body on S for headroom} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 220 0 1 {name=l29 lab=A1}
C {lab_pin.sym} 1080 250 0 0 {name=l30 lab=A1}
C {lab_pin.sym} 1120 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l32 lab=VSS}
T {load diode, stage gain near 1.3 keeps the first pole fast} 1060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 220 0 1 {name=l33 lab=B1}
C {lab_pin.sym} 1480 250 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 1520 280 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l36 lab=VSS}
T {load diode, stage gain near 1.3 keeps the first pole fast} 1460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=M5 W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 220 0 1 {name=l37 lab=M}
C {lab_pin.sym} 1880 250 0 0 {name=l38 lab=A1}
C {lab_pin.sym} 1920 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1920 250 0 1 {name=l40 lab=VSS}
T {3/4 of the load current} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=M6 W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 220 0 1 {name=l41 lab=X}
C {lab_pin.sym} 2280 250 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 2320 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2320 250 0 1 {name=l44 lab=VSS}
T {3/4 of the load current} 2260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M7 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1880 -300 0 0 {name=l46 lab=M}
C {lab_pin.sym} 1920 -270 0 1 {name=l47 lab=M}
C {lab_pin.sym} 1920 -300 0 1 {name=l48 lab=VDD}
T {L=0.25 for a low threshold with enough ro} 1860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M8 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l50 lab=M}
C {lab_pin.sym} 2320 -270 0 1 {name=l51 lab=X}
C {lab_pin.sym} 2320 -300 0 1 {name=l52 lab=VDD}
T {L=0.25 for a low threshold with enough ro} 2260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=MR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2280 -600 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 2320 -570 0 1 {name=l55 lab=X}
C {lab_pin.sym} 2320 -600 0 1 {name=l56 lab=VDD}
T {holds X high while disabled} 2260 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M9 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l58 lab=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 2720 -300 0 1 {name=l60 lab=VDD}
T {copy of M8, so Y trips where X balances} 2660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=M10 W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 220 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 2680 250 0 0 {name=l62 lab=A1}
C {lab_pin.sym} 2720 280 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2720 250 0 1 {name=l64 lab=VSS}
T {copy of M5, pull-down fed forward from A1} 2660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MRY W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 2720 -570 0 1 {name=l67 lab=Y}
C {lab_pin.sym} 2720 -600 0 1 {name=l68 lab=VDD}
T {holds Y high, so OUT low, while disabled, against up to 3/4 of the tail in M10 (W=0.42 let Y sit at 0.5 V at sf, -40 C)} 2660 -550 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3100 -150 0 0 {name=xout VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3060 -150 0 0 {name=l69 lab=Y}
C {lab_pin.sym} 3140 -150 0 1 {name=l70 lab=OUT}
T {drives the 15 fF sequencer load} 3060 -120 0 0 0.2 0.2 {}
T {bias} 0 -420 0 0 0.3 0.3 {}
T {stage 1} 1100 -420 0 0 0.3 0.3 {}
T {stage 2} 1900 -720 0 0 0.3 0.3 {}
T {stage 3 and output} 2700 -720 0 0 0.3 0.3 {}
C {iopin.sym} -300 600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 630 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 660 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 690 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 720 0 0 {name=p5 lab=EN}
C {opin.sym} -300 750 0 0 {name=p6 lab=OUT}
C {ipin.sym} -300 780 0 0 {name=p7 lab=IBIAS}
