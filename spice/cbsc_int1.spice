* first cbsc integrator: int1_sc with its chopped detector, ramps, preset, common-mode restore and sequencer
* samples on PH1, transfers on PH2; S rises when the fine ramp ends

.subckt cbsc_int1 VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IBIAS OUTP OUTN S SB
xsc VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2D V VB RST_N VGP VGN OUTP OUTN BOTP BOTN int1_sc
xdet VDD VSS VGP VGN VCMI EQ CHOP CHOPB DET IBIAS cbsc_det_chop

* chop state: toggles on each rising edge of PH1, while the detector's gates sit on VCMI; reset leaves CHOP low
xchop PH1 CHOPB RST_N VSS VSS VDD VDD CHOP CHOPB sky130_fd_sc_hd__dfrbp_1

* the transfer starts with the delayed phase, so the dac bottom plates are driven before the preset moves the outputs
xseq VDD VSS PH2D RST_N DET P PB E1 E1B E2 E2B S SB EN EQ VBP VBPC cbsc_seq
xramp VDD VSS OUTP OUTN EN E1 E1B E2 E2B VBP VBPC VBN VBNC VCMFB cbsc_ramp
xpreset VDD VSS OUTP OUTN VREFP VREFN P PB cbsc_preset
xcmr VDD VSS OUTP OUTN VBNREF VCMFB PH2B P RST_N cbsc_cmr

.ends cbsc_int1
