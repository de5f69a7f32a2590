cbsc_det noise at the trip point
* corner: swap the kit include for build/kit/ss_cold.spice or build/kit/ff_hot.spice

.include build/kit/tt.spice
.include build/xschem/cbsc_det.spice

.param vcmi=0.55

vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias 0 ibias 10u
vinp inp 0 {vcmi} ac 1
xdet vdd 0 inp inn en out ibias cbsc_det
cout out 0 15f

* the loop around the detector sets INN at the trip point; its pole near 1e-10 Hz leaves it open above a few mHz
bfb fb 0 v={vcmi}+1m*(v(out)-0.5*{vdd})
rfb fb inn 1g
cfb inn 0 1

.control
set num_threads=1
op
print v(inn)-v(inp) v(out) v(xdet.x) v(xdet.y)

* input-referred density at single frequencies
noise v(out) vinp lin 1 1e6 1e6
let vn_1meg_nv = inoise_spectrum*1e9
print vn_1meg_nv
noise v(out) vinp lin 1 1e7 1e7
let vn_10meg_nv = inoise_spectrum*1e9
print vn_10meg_nv
noise v(out) vinp lin 1 1e8 1e8
let vn_100meg_nv = inoise_spectrum*1e9
print vn_100meg_nv

* band of the modulator
noise v(out) vinp dec 50 78 40k
let vn_band_uv = inoise_total*1e6
print vn_band_uv

* per decision: the stage 1 output integrated to 10 GHz and referred back by its gain
ac dec 20 10 10g
let a1 = mag(v(xdet.b1)-v(xdet.a1))
meas ac gain1 find a1 at=1e3
meas ac bw1 when a1=0.7071*gain1 fall=1
set gain_stage1 = "$&gain1"
noise v(xdet.b1,xdet.a1) vinp dec 20 78 10g
let vn_decision_uv = onoise_total/$gain_stage1*1e6
print vn_decision_uv
.endc
.end
