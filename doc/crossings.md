# Block testbenches at the corner crossings

`make -j2 crossings` runs every block testbench under benches/blocks/ once at each crossing of the corners (build/blocks/CORNER/results.txt) and tools/crossings.py collects the figures into build/blocks/crossings.md, which is not committed. The crossings are ss at 1.62 V and 125 C (ss_hot), ff at 1.62 V and 125 C (ff_low_hot), ff at 1.98 V and -40 C (ff_cold), sf and fs at 1.62 V and -40 C, and ss_cold and ff_hot with their passives at the opposite corner (ss_cold_rc_low, ff_hot_rc_high). The sign-off corners tt, ss_cold and ff_hot are run by `signoff run` and by `make blocks CORNER=...`.

The table below holds the main figures of the run made on the schematics of this release, with the kit cells from the kit's netlist as the block testbenches use them. The bias generator and quantizer testbenches were mended after that run (see below) and rerun at the crossings named there. Since then the sequencer's coarse-ramp limit, the chopped detector's loads and the quantizer testbench's step have changed. The limit and the quantizer rows were rerun at every crossing (the limit twice, with its 14 um and with its 13.1 um capacitor), and the detector's gain at the crossings is given in its disposition below; the other rows are those of the earlier run.

| Figure | ss_hot | ff_low_hot | ff_cold | sf_cold | fs_cold | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| PH1 to PH2 gap (ns) | 4.68 | 2.64 | 2.03 | 4.75 | 3.91 | 4.52 | 2.90 |
| PH2 to PH1 gap (ns) | 4.68 | 2.63 | 2.03 | 4.79 | 3.81 | 4.58 | 2.85 |
| Ramp unit current (uA) | 5.71 | 4.62 | 4.54 | 5.08 | 5.11 | 4.52 | 5.26 |
| Detector bias (uA) | 10.88 | 13.65 | 10.42 | 7.70 | 8.04 | 11.88 | 9.03 |
| Start-up from a supply ramp (us) | 1.86 | 1.28 | 1.66 | 2.26 | 1.66 | 2.71 | 0.68 |
| Preset width (ns) | 6.87 | 4.25 | 3.30 | 4.85 | 5.79 | 4.48 | 6.29 |
| Equaliser release before the preset ends (ns) | 4.27 | 2.70 | 2.13 | 2.95 | 3.58 | 2.64 | 4.05 |
| Coarse-ramp limit after the preset (ns), RC timer of the earlier release | 72.54 | 47.19 | 37.10 | 43.80 | 58.07 | 40.11 | 73.09 |
| Coarse-ramp limit after the preset (ns), unit-current timer, 14 um capacitor | 54.55 | 56.44 | 64.42 | 47.22 | 59.12 | 55.43 | 72.90 |
| Coarse-ramp limit after the preset (ns), unit-current timer, 13.1 um capacitor | 47.27 | 49.11 | 56.22 | 41.19 | 51.50 | 48.53 | 63.40 |
| Chopped detector, first-stage gain | 5.84 | 4.82 | 6.48 | 7.26 | 6.09 | 5.99 | 3.88 |
| Sequencer testbench cases, RC timer | pass | pass | fails never_trips | pass | pass | fails never_trips | pass |
| Sequencer testbench cases, unit-current timer, 14 um capacitor | pass | pass | pass | pass | pass | pass | pass |
| Sequencer testbench cases, unit-current timer, 13.1 um capacitor | pass | pass | pass | pass | pass | pass | pass |
| Chopped detector level test | pass | pass | pass | pass | pass | pass | pass |
| Quantizer decisions at ±1 mV | pass | fail, pass at 10 ps | fail, pass at 10 ps | pass | pass | pass | fail, pass at 10 ps |

## Coarse-ramp limit against the longest coarse ramp

The limit must end a coarse ramp that finds no crossing at least 4 ns after the longest legitimate coarse ramp, and early enough that a crossing just before it leaves the fine ramp the rest of the phase. The table compares the limit of the 13.1 um capacitor in the sequencer testbench (schematic, commit 31d26e0) with the longest coarse ramp of the first stage's transfer bench on the extraction (next section). Each testbench run fed the bias reference (`.param ibias`) the bias generator's unit current of its corner: 5.14, 5.55 and 4.68 uA at tt, ss_cold and ff_hot and the ramp unit current of the table above at the crossings. The deck was the one that `make blocks` writes, run alone with ngspice in the PDK's compatible mode.

| Corner | Unit current (uA) | Preset (ns) | Limit after the preset (ns) | Longest coarse ramp, extracted (ns) | Margin (ns) |
|---|---|---|---|---|---|
| tt | 5.14 | 4.67 | 51.60 | 36.7 | 14.9 |
| ss_cold | 5.55 | 6.88 | 48.31 | 37.6 | 10.7 |
| ff_hot | 4.68 | 3.76 | 57.30 | | |
| ss_hot | 5.71 | 6.80 | 47.27 | 36.5 | 10.8 |
| ff_low_hot | 4.62 | 4.21 | 49.11 | 36.8 | 12.3 |
| ff_cold | 4.54 | 3.26 | 56.22 | 38.6 | 17.6 |
| sf_cold | 5.08 | 4.82 | 41.19 | 36.3 | 4.9 |
| fs_cold | 5.11 | 5.70 | 51.50 | 38.1 | 13.4 |
| ss_cold_rc_low | 4.52 | 4.43 | 48.53 | 39.3 | 9.2 |
| ff_hot_rc_high | 5.26 | 6.24 | 63.40 | 41.2 | 22.2 |

The transfer bench was not run on the extraction at ff_hot, so that margin is not given. sf_cold sets the capacitor's lower bound: a 13 um square gave 40.53 ns there and failed the testbench's never-trips case, whose window holds E1 high until 46.4 ns into the phase. Every case passes at every corner with 13.1 um.

## Cases that fail or stopped

| Crossing | Block | What was seen | Disposition |
|---|---|---|---|
| ff_cold, ss_cold_rc_low | cbsc_seq | The coarse-ramp limit ended E1 37.1 and 40.1 ns after the preset, against the 40.8 ns for which the never-trips case holds E1 high. Its RC timer (res_high_po with a MIM capacitor) spread from 37 to 73 ns over the crossings, while the phase leaves about 40 to 85 ns after the preset. | Mended: one ramp unit (5 uA from the bias lines) charges a 14 um MIM capacitor from the start of the phase, so the limit tracks the ramps' own full-scale time. Rerun at every crossing with the testbench's bias reference fed the bias generator's unit current of that crossing (the table's ramp unit current): 47.2 to 72.9 ns after the preset, and every case passes (schematic). |
| ff_low_hot, ff_cold, ff_hot_rc_high | sa_quant | With ±1 mV at its input all three decisions came out inverted. The same happened at ff_hot. | Mended: a numerical error of the testbench's 0.1 ns step, not hysteresis (doc/failures.md). At a 10 ps step the three decisions are right at ff_low_hot, ff_cold, ff_hot_rc_high and ff_hot (rerun with the mended testbench, schematic). |
| ff_hot_rc_high | cbsc_det_chop | The first-stage gain is 3.88, under the 4 that the detector's noise budget assumes. A longer load (10 um) gave 3.01, so the gain is lost to headroom: the high poly's drop pushes the input pair out of saturation. | Mended: the loads are 8.5 um instead of 9.5 um. The first-stage gain is then 4.63 to 6.84 over the seven crossings and the sign-off corners (4.96 at ff_hot_rc_high, 4.63 at ff_low_hot; chopped detector testbench, schematic), and the noise row gives 39.5, 38.6 and 41.4 uVrms at tt, ss_cold and ff_hot at 125 C (`signoff sim signoff/rhizodelta.toml noise --corner CORNER --at temp=125`, schematic). |
| ss_hot | bias_gen | The start-up time from the operating point gave no figure, because the current never left its 2% band. | Mended: the testbench now gives 0 us for a current that stays inside its band from the start (rerun at ss_hot: 0 and 0.22 us, 5.71 uA). |
| ff_low_hot, ff_cold, ff_hot_rc_high | sa_quant | The decision delay read -194 or +196 ns, because it took the first rising edge of VB after the run started. | Mended: the delay is taken from the second clock edge to the next edge of VB (rerun at ff_cold: 196 ns, since VB rose only one cycle later, the numerical error above; 0.87 ns with the 10 ps step). |
| sf_cold | cbsc_det | The enable time with +50 mV held gave no figure for the detector at 0.45 V input common mode: its output sat at 1.40 V while disabled, so no rising edge followed the enable. The disable PMOS on Y (W=0.42) lost to M10, which carries up to 3/4 of the tail, and Y sat at 0.51 V. | Mended: the disable PMOS on Y is W=1, which holds Y at 1.43 V and the output at 0 V while disabled at sf_cold. Rerun of the detector's block testbench alone at every crossing (schematic, commit fcc3878): the enable time with +50 mV held is 0.32 to 0.48 ns at all three input common modes, and the crossing delays moved by under 30 ps (sf_cold: coarse rise 1.08 to 1.26 ns, fine fall 2.05 to 2.13 ns). |

## The first stage's transfer bench on the extraction at the crossings

The transfer bench of signoff/cbsc_int1.toml (the extracted cbsc_int1 with the second stage, clock and bias generator as schematics) was run once outside CI at each crossing: the deck that `signoff sim signoff/cbsc_int1.toml transfer --corner ss_cold --samples 0` wrote, with its model includes, temperature and supply replaced by those of the crossing (run folders outside the repository). Six transfers from an 8-cycle reset, to +0.4, +0.6, +0.2, -0.2, -0.6 and -0.6 V (the last two 0.1 V from the preset level, one in each chop state).

On the extraction of the layout of commit fcc3878, with the chopper's switch gates driven by nor3_1, three transfers were held at the preset: at ss_cold_rc_low the targets of +0.2 V (held at -0.61 V) and -0.6 V, and at sf_cold the target 0.1 V from the preset level (held at -0.76 V). The cause and the fix (nor3_2) are in doc/failures.md. On the extraction of the redrawn layout (commit 439163d, the layout that CI ran at 2b0e2db) every transfer finishes at every crossing:

| Crossing | Preset (ns) | Longest E1 (ns) | Longest E2 (ns) | Longest transfer (ns) | Transfers held |
|---|---|---|---|---|---|
| tt (for reference) | 8.3 | 36.7 | 19.7 | 65.6 | 0 |
| ss_hot | 12.1 | 36.5 | 23.8 | 73.0 | 0 |
| ff_low_hot | 7.8 | 36.8 | 21.0 | 66.4 | 0 |
| ff_cold | 5.9 | 38.6 | 17.0 | 62.1 | 0 |
| sf_cold | 10.0 | 36.3 | 22.3 | 70.4 | 0 |
| fs_cold | 10.4 | 38.1 | 41.3 | 86.9 | 0 |
| ss_cold_rc_low | 9.9 | 39.3 | 37.1 | 84.6 | 0 |
| ff_hot_rc_high | 9.7 | 41.2 | 21.3 | 72.8 | 0 |

Two crossings exceed the 80 ns of the transfer row, which is judged at tt, ss_cold and ff_hot: at fs_cold the first transfer after reset takes 86.9 ns and the second (to +0.63 V) 80.2 ns; at ss_cold_rc_low the first takes 84.6 ns and the rest 78.1 ns at most. In both, the first transfer's fine ramp is the long part (41.3 and 37.1 ns against 20 to 30 ns in the later ones). Its cause is not traced; it stands in signoff/pending as crossing_transfer_fs_cold. At ss_cold, the sign-off corner, the same bench gives 78.6 ns on the redrawn layout (`signoff sim signoff/cbsc_int1.toml transfer --corner ss_cold --samples 0`, and the CI run of 2b0e2db) and 77.2 ns on the layout of commit fcc3878.

The cause of the long first transfer is traced (design failures, first transfer after reset slowed by the virtual-ground common mode). Reset leaves Cf1 without its steady common-mode charge, so the virtual grounds start about 0.25 V high and the chopper's NMOS input switches conduct poorly until they settle over about ten transfers. A reset of the outputs to the preset centre, tried on copies of the extracted netlist of commit 439163d's layout with the same decks (a switched divider of two res_high_po_0p35 between VREFP and VREFN, lvt transmission gates to the outputs and virtual-ground reset switches of W=2, not drawn and not committed), gives:

| Crossing | Longest transfer, as drawn (ns) | Longest transfer, with the reset to the preset centre (ns) | First transfer with it (ns) |
|---|---|---|---|
| ss_cold | 78.6 | 76.1 | 69.4 |
| fs_cold | 86.9 | 68.8 | 61.9 |
| ss_cold_rc_low | 84.6 | 71.1 | 66.0 |
| sf_cold | 70.4 | 70.5 | 64.9 |
| ss_hot | 73.0 | 69.7 | 64.6 |
| ff_hot_rc_high | 72.8 | 71.6 | 62.5 |
| ff_low_hot | 66.4 | 65.4 | 58.0 |
| ff_cold | 62.1 | 61.7 | 55.4 |
| tt | 65.7 | 65.4 | 59.3 |
| ff_hot | | 64.3 | 56.9 |

ff_hot was not run as drawn with this deck. Every transfer finishes at every corner with the reset change, and only ss_cold stays above 75 ns. The tt row as drawn comes from `signoff sim signoff/cbsc_int1.toml transfer --corner tt --samples 0`. The layout is unchanged, so the table above it still holds for the block as drawn and crossing_transfer_fs_cold stays pending.
