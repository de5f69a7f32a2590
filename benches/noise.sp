rhizodelta first-stage in-band noise from .noise of the sampling network and of the detector at its trip point
.include $ROOT/build/xschem/int1_sc.spice
.include $ROOT/build/xschem/cbsc_det.spice

* sampling network of one side in its sampling phase, input through 100 ohm
vsup VDD 0 {vdd}
vrefp VREFP 0 {vcm+vref/2}
vrefn VREFN 0 {vcm-vref/2}
vcmi VCMI 0 0.55
vin in_src 0 {vcm} ac 1
rin in_src INN 100
vinp INP 0 {vcm}
xs VDD 0 INP INN VREFP VREFN VCMI VDD VDD 0 0 0 VDD VDD vgp vgn outp outn botp botn int1_sc

* detector held at its trip point: a slow loop sets vgn so that out sits at mid supply, and opens above a few mhz
vgp vgp_node 0 0.55 ac 1
ibias 0 det_bias 10u
xdet VDD 0 vgp_node vgn_node VDD det_out det_bias cbsc_det
cout det_out 0 15f
bfb fb 0 v=0.55+1m*(v(det_out)-0.5*v(VDD))
rfb fb vgn_node 1g
cfb vgn_node 0 1

.control
set num_threads=1
op

* kT/C left on the sampling capacitor, integrated over every frequency
noise v(xs.topp,botp) vin dec 20 1 1e13
setplot
let ktc_v2 = onoise_total^2
set ktc_v2 = "$&ktc_v2"

* detector: its band total, its white floor and its noise per decision
noise v(det_out) vgp dec 50 78 40k
let det_band_v2 = inoise_total^2
set det_band_v2 = "$&det_band_v2"
noise v(det_out) vgp dec 10 1e6 1e8
setplot previous
let floor = vecmin(inoise_spectrum)
set det_white_density = "$&floor"
ac dec 20 10 10g
let stage1 = mag(v(xdet.b1)-v(xdet.a1))
let gain1 = stage1[0]
set gain1 = "$&gain1"
noise v(xdet.b1,xdet.a1) vgp dec 20 78 10g
let det_decision_v2 = (onoise_total / $gain1)^2
set det_decision_v2 = "$&det_decision_v2"

* detector input capacitance from the gate current at 10 mhz
ac lin 1 1e7 1e7
let cin_det = abs(imag(i(vgp))) / (2 * 3.14159265 * 1e7)
set cin_det = "$&cin_det"

echo "ktc_v2 = $ktc_v2" > values.txt
echo "det_band_v2 = $det_band_v2" >> values.txt
echo "det_white_density = $det_white_density" >> values.txt
echo "det_decision_v2 = $det_decision_v2" >> values.txt
echo "cin_det = $cin_det" >> values.txt
.endc
.end
