# First-integrator detector noise

The first integrator's threshold detector (cbsc_det_chop) is chopped. Its input switches hand VGP and VGN to the two gates of the first stage straight or crossed, and an xnor2 after the third stage undoes the swap, so every stage of the detector sits inside the chopper. The chop state comes from a sky130_fd_sc_hd__dfrbp_1 in spice/cbsc_int1.spice that toggles on each rising edge of PH1 and is cleared by RST_N. The flip-flop sits in the stage netlist rather than in the leaf, so that a bench built from the leaf cells can hold the chop state by holding its reset. While EQ is high (through PH1 and the first part of the preset) both gates sit on VCMI and the virtual grounds see no gate at all.

## Chop state

| Signal | Reset (RST_N low) | n-th rising edge of PH1 after RST_N rises |
|---|---|---|
| CHOP | 0, gates straight (M1 on VGP) | n mod 2 |
| CHOPB | 1 | 1 - (n mod 2) |

The transfer that follows the n-th rising edge of PH1 therefore runs with CHOP = n mod 2, and a transfer that follows no edge since RST_N rose runs straight. The transfer and offset benches raise RST_N a quarter period into PH1, so their first transfer after reset runs straight and the state alternates from the second (chop column of the transfer bench's samples.csv).

## How the estimate is made

benches/noise.sp runs .noise on one side of the sampling network and on the detector held at its trip point with its straight chopper switches closed. tools/measure.py (run_noise) combines them as follows:

- The kT/C left on each sampling capacitor, once in sampling and once in transfer on each side, is divided by the OSR of 64.
- The detector's white noise per decision is the first stage's output noise from 1 MHz to 10 GHz referred back by its gain. It lands in band divided by the OSR and refers to the input by 1 + 2Cg/Cs1, with Cg the input capacitance (Miller part included) taken from the gate current at 10 MHz.
- Each gate is cut from VCMI when EQ falls and from its virtual ground when EQ rises again. Each cut leaves a charge of rms sqrt(kT Cg) on one side, which refers to the input by 1/Cs1, so the two cuts on each side add 4kT Cg/Cs1^2 before the division by the OSR. The bench reads T from the simulation temperature.
- The chopped flicker noise moves to fs/2. What the chopper leaves in band is twice the band width times the density above the white floor at the odd multiples of fs/2 from 2.56 to 99.84 MHz.

Because the gates return to VCMI between transfers rather than carrying their charge from one virtual ground to the other, 1 + 2Cg/Cs1 is an upper bound for this detector (1 + Cg/Cs1 follows from charge conservation with the gate reset each cycle). Noise figures are .noise estimates. ngspice has no periodic noise analysis.

## Results

Schematic of int1_sc and cbsc_det_chop, `signoff sim signoff/rhizodelta.toml noise --corner CORNER --at temp=125 --samples 0`, at 125 C, with the 8.5 um first-stage loads.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| In-band input-referred noise (noise row, at most 60 uVrms) | 39.5 uVrms | 38.6 uVrms | 41.4 uVrms |
| kT/C in band | 17.3 uVrms | 16.0 uVrms | 18.5 uVrms |
| Detector white noise in band | 34.7 uVrms | 34.2 uVrms | 36.3 uVrms |
| Gate cuts in band | 7.7 uVrms | 7.8 uVrms | 7.6 uVrms |
| Chopper residue in band | 0.64 uVrms | 0.69 uVrms | 0.67 uVrms |
| White noise per decision (budget 200 uVrms) | 206 uVrms | 202 uVrms | 217 uVrms |
| First-stage gain at the trip point | 5.27 | 5.61 | 4.84 |
| Cg, Miller part included | 174 fF | 179 fF | 169 fF |
| 1 + 2Cg/Cs1 | 1.35 | 1.36 | 1.34 |

The white noise per decision is 1 to 9% over its 200 uVrms budget. The row is met at every corner with more than 18 uVrms to spare. At ff, 1.98 V, 125 C with the resistors and capacitors at their high corner, the chopped detector's testbench gives a first-stage gain of 4.96 with the 8.5 um loads and 3.88 with the 9.5 um loads of the earlier release. With the 9.5 um loads, a copy of the ff_hot noise deck at that corner gave 43.4 uVrms in band (schematic).

## Share of each device

Share of the first stage's integrated output noise (1 MHz to 10 GHz), from shares.csv of the same runs. The remaining devices contribute less than 0.1% each.

| Instance | Role | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| M1, M2 | input pair | 63.5% | 58.2% | 66.3% |
| MSA, MSB | straight input switches | 25.6% | 32.5% | 21.0% |
| RA, RB | first-stage loads | 11.0% | 9.3% | 12.7% |
| M3, M4 | second-stage pair | 0.02% | 0.02% | 0.02% |

The input pair dominates. The input switches come next, because their thermal noise appears at the gates unattenuated; wider switches would lower it at the price of more charge injection and gate load on the virtual grounds.
