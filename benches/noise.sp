rhizodelta first-stage in-band noise from .noise of the sampling network and of the chopped detector at its trip point
.include $ROOT/build/xschem/int1_sc.spice
.include $ROOT/build/xschem/cbsc_det_chop.spice

.param fs=5.12meg

* sampling network of one side in its sampling phase, input through 100 ohm
vsup VDD 0 {vdd}
vrefp VREFP 0 {vcm+vref/2}
vrefn VREFN 0 {vcm-vref/2}
vcmi VCMI 0 0.55
vin in_src 0 {vcm} ac 1
rin in_src INN 100
vinp INP 0 {vcm}
xs VDD 0 INP INN VREFP VREFN VCMI VDD VDD 0 0 0 VDD VDD vgp vgn outp outn botp botn int1_sc

* detector with its straight chopper switches closed, held at its trip point: a slow loop on the
* stage 3 node sets vgn so that the output sits at mid supply, and opens above a few mhz
vgp vgp_node 0 0.55 ac 1
ibias 0 det_bias 10u
veq eq 0 0
vchop chop 0 0
vchopb chopb 0 {vdd}
xdet VDD 0 vgp_node vgn_node VCMI eq chop chopb det_out det_bias cbsc_det_chop
cout det_out 0 15f
bfb fb 0 v=0.55+2m*(v(xdet.y)-0.5*v(VDD))
rfb fb vgn_node 1k
cfb vgn_node 0 1e6

* absolute temperature, for the charge that each cut of a detector gate leaves
btemp tkelvin 0 v=temper+273.15
rtemp tkelvin 0 1meg

.control
set num_threads=1
op
let kt = 1.380649e-23 * v(tkelvin)
set kt = "$&kt"

* kT/C left on the sampling capacitor, integrated over every frequency
noise v(xs.topp,botp) vin dec 20 1 1e13
setplot
let ktc_v2 = onoise_total^2
set ktc_v2 = "$&ktc_v2"

* stage 1 gain at the trip point
ac dec 20 10 10g
let stage1 = mag(v(xdet.b1)-v(xdet.a1))
let gain1 = stage1[0]
set gain1 = "$&gain1"

* white noise per decision: the stage 1 output over its bandwidth, referred back by its gain;
* the device contributions go to a rawfile for the record
noise v(xdet.b1,xdet.a1) vgp dec 20 1e6 10g 1
let det_decision_v2 = (onoise_total / $gain1)^2
set det_decision_v2 = "$&det_decision_v2"
set filetype=ascii
write detector_noise.raw all

* input-referred density at the odd multiples of fs/2 up to 100 mhz, which the chopper folds into the band
noise v(xdet.b1,xdet.a1) vgp lin 20 2.56meg 99.84meg
setplot previous
let density = inoise_spectrum
let floor = vecmin(density)
set det_white_density = "$&floor"
echo "det_density_count = 20" > values.txt
let k = 0
while k < 20
  let dk = density[k]
  let order = 2 * k + 1
  echo "det_density_$&order = $&dk" >> values.txt
  let k = k + 1
end

* detector input capacitance, Miller part included, from the gate current at 10 mhz
ac lin 1 1e7 1e7
let cin_det = abs(imag(i(vgp))) / (2 * 3.14159265 * 1e7)
set cin_det = "$&cin_det"

echo "ktc_v2 = $ktc_v2" >> values.txt
echo "gain1 = $gain1" >> values.txt
echo "det_white_density = $det_white_density" >> values.txt
echo "det_decision_v2 = $det_decision_v2" >> values.txt
echo "cin_det = $cin_det" >> values.txt
echo "kt = $kt" >> values.txt
.endc
.end
