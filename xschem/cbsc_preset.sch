v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outputs start from the references, so the virtual grounds stay above vss} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=P}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VREFN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {settles 1.9 pf (stage load, cf in series, y1 sample) within p at ss} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=32 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VREFP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {source at vrefp sees body effect, 8x the nmos} 460 50 0 0 0.2 0.2 {}
C {iopin.sym} 100 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 230 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 100 290 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 100 320 0 0 {name=p5 lab=VREFP}
C {ipin.sym} 100 350 0 0 {name=p6 lab=VREFN}
C {ipin.sym} 100 380 0 0 {name=p7 lab=P}
C {ipin.sym} 100 410 0 0 {name=p8 lab=PB}
