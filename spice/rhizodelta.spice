* rhizodelta modulator: clock generator, bias, two cbsc integrators, quantizer and output buffer

.subckt rhizodelta VDD VSS INP INN VREFP VREFN CLK RST_N BS
xclk VDD VSS CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD VSS CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen

xint1 VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET1 Y1P Y1N S1 S1B cbsc_int1
xint2 VDD VSS Y1P Y1N VREFP VREFN VCMI S1 PH1 PH1B PH1D PH2 PH2D V VB RST_N
+ VBP VBPC VBN VBNC VBNREF IDET2 Y2P Y2N S2 S2B cbsc_int2

xquant VDD VSS Y2P Y2N QCLK V VB sa_quant
xbuf V VSS VSS VDD VDD BS sky130_fd_sc_hd__buf_2

* estimated wiring: phases run across both stages, biases and references along them
cwph1 PH1 VSS 40f
cwph1d PH1D VSS 40f
cwph2 PH2 VSS 40f
cwph2d PH2D VSS 40f
cwph1b PH1B VSS 20f
cwph2b PH2B VSS 20f
cwqclk QCLK VSS 10f
cwv V VSS 30f
cwvb VB VSS 30f
cws1 S1 VSS 20f
cwy1p Y1P VSS 30f
cwy1n Y1N VSS 30f
cwy2p Y2P VSS 15f
cwy2n Y2N VSS 15f
cwvcmi VCMI VSS 50f
.ends rhizodelta
