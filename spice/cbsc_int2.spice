* second cbsc integrator: int2_sc with its detector, ramps, preset, common-mode restore and sequencer
* samples y1 during PH2 until S1, transfers on PH1

.subckt cbsc_int2 VDD VSS Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1B PH1D PH2 PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IBIAS OUTP OUTN S SB
xsc VDD VSS Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1D PH2 PH2D V VB RST_N VGP VGN OUTP OUTN
+ BOTAP BOTAN BOTBP BOTBN int2_sc
xdet VDD VSS VGP VGN EN DET IBIAS cbsc_det
* EQ drives only the first integrator's chopped detector
* the transfer starts with the delayed phase, so the dac bottom plates are driven before the preset moves the outputs
xseq VDD VSS PH1D RST_N DET P PB E1 E1B E2 E2B S SB EN EQ VBP VBPC cbsc_seq
xramp VDD VSS OUTP OUTN EN E1 E1B E2 E2B VBP VBPC VBN VBNC VCMFB cbsc_ramp
xpreset VDD VSS OUTP OUTN VREFP VREFN P PB cbsc_preset
xcmr VDD VSS OUTP OUTN VBNREF VCMFB PH1B P RST_N cbsc_cmr

* mim bottom plates, 3% of each capacitor
cbotap BOTAP VSS 15f
cbotan BOTAN VSS 15f
cbotbp BOTBP VSS 4f
cbotbn BOTBN VSS 4f
cfbotp OUTP VSS 30f
cfbotn OUTN VSS 30f

* estimated wiring
cwvgp VGP VSS 20f
cwvgn VGN VSS 20f
cwoutp OUTP VSS 40f
cwoutn OUTN VSS 40f
cwdet DET VSS 5f
cwe1 E1 VSS 8f
cwe1b E1B VSS 8f
cwe2 E2 VSS 8f
cwe2b E2B VSS 8f
cwp P VSS 5f
cwpb PB VSS 5f
cwen EN VSS 5f
cwcmfb VCMFB VSS 10f
.ends cbsc_int2
