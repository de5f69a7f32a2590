# Step control of the benches

Every transistor bench of the modulator runs ngspice's transient with a step ceiling and tolerances chosen per bench. This note compares those controls on one circuit and one window, judged by the error that each leaves in the first integrator's per-transfer step, y1[n] - y1[n-1], against a fine-step reference with the same bits. The model-agreement row (2 mVrms) leaves 0.5 mVrms of that error to the transistor run, and a control is accepted for the agree bench's short accurate run only if it holds the step within 0.5 mVrms of the reference at tt, ss_cold and ff_hot.

## Decks

| Deck | Circuit | Use |
|---|---|---|
| benches/steps/record.sp | the agree bench's modulator, 8 reset and 40 converting cycles | records the loop's own bits at the bitstream control, once per corner |
| benches/steps/forced.sp | clkgen, bias_gen, the extracted cbsc_int1 and cbsc_int2, 10 fF on Y2P and Y2N in place of the quantizer | the comparison, with V and VB driven from the recorded bits |

Both decks take the agree bench's sources: the supply through 1 ohm, the references through 10 ohm with 1 nF, the -6 dBFS 20 kHz sine through 100 ohm per side with 10 pF, CLK and RST_N through 50 ohm with 0.5 ns edges. The sine starts at a phase of 30 degrees, so the 40 converting cycles run from 0.66 of its peak through the peak (at the 35th converting cycle). In the forced deck V and VB are driven through 50 ohm with 0.5 ns edges and move 3 ns after mid-period, as in the transfer and restore-step benches. y1 = Y1P - Y1N is read 2 ns before the end of each converting cycle.

The first integrator is the extraction of build/layout/cbsc_int1.gds (`signoff extract signoff/rhizodelta.toml cbsc_int1`, identical to the subcircuit that `signoff sim` puts in the agree bench's cells.spice), and the leaves, the kit cells' extractions and the model files are included in the order of the sign-off decks.

    make steps CORNER=ss_cold                                   # record if needed, then every control
    make steps CORNER=tt STEP_CONTROLS="reference tol4_1n"      # some controls only
    python3 -m tools.step_error REFERENCE/samples.csv CANDIDATE/samples.csv

tools/steps.py writes each run folder under build/steps/CORNER/ (header, bit sources, step control) and records the run's CPU seconds, taken from the ngspice process's rusage, in cpu.txt. tools/step_error.py prints the rms and the worst of the step error, candidate minus reference, over transfers 4 to 39 (36 steps), and the first transfer's level difference. A missing file, an unreadable line or a failed measurement (-1000) is an error.

## Controls

| Name | Options | Ceiling | Used by |
|---|---|---|---|
| reference | klu, reltol 1e-4, chgtol 1e-16 | 50 ps | |
| bitstream | klu, bypass | 1 ns | dc, agree, overload, powerup |
| tol4_1n | klu, reltol 1e-4 | 1 ns | agree's short run, undershoot, cmstep |
| tol4_2n | klu, reltol 1e-4 | 2 ns | |
| tol3e4_1n | klu, reltol 3e-4 | 1 ns | |
| millivolt | klu, chgtol 1e-16 | 0.2 ns | undershoot and cmstep before this comparison (transfer and offset use klu alone at 0.2 ns) |

Controls without bypass set bypass=0 explicitly. reltol is 1e-3 where none is given.

## Results

Two sets of runs, both made with the steps of `make steps` run one by one (`python3 -m tools.steps record CORNER`, then `python3 -m tools.steps forced CORNER CONTROL`):

- Commit f60fdfc, tt and ss_cold, on the extraction of cbsc_int1 drawn at that commit. Three of these runs shared the machine with four to five other simulations. The recording runs took 355 CPU-s at tt and 363 at ss_cold.
- Commit 53358a1, ff_hot and ss_cold, on the extraction drawn at that commit. Its only circuit change since f60fdfc is the limit capacitor C4 of the first sequencer (13.1 um instead of 14 um), which acts only past the longest coarse ramp, not in this window. ss_cold was recorded again, so its bits and reference differ from the first set. Eight forced runs started together on the 8 cores, and for the first 40 minutes two to four sign-off bench runs shared the machine with them. The recording runs took 252 CPU-s at ff_hot and 284 at ss_cold.

CPU-s compare as ratios within one set and one corner, and only roughly across them. The ratio is to the bitstream control of the same set and corner; ss_cold of the second set has no bitstream run, and its ratio is to tol4_1n.

| Commit | Corner | Control | CPU-s | Ratio | Step error rms (mV) | Worst (mV, transfer) | First y1 against the reference (mV) |
|---|---|---|---|---|---|---|---|
| f60fdfc | tt | reference | 4021 | 13.0 | | | (y1 = -290.9 mV) |
| f60fdfc | tt | bitstream | 309 | 1 | 9.16 | +43.9 (16) | +3.5 |
| f60fdfc | tt | tol4_1n | 965 | 3.1 | 0.046 | +0.094 (37) | +0.016 |
| f60fdfc | tt | tol4_2n | 862 | 2.8 | 0.071 | +0.151 (13) | -0.001 |
| f60fdfc | tt | tol3e4_1n | 642 | 2.1 | 0.199 | -0.380 (14) | -0.112 |
| f60fdfc | ss_cold | reference | 4103 | 13.7 | | | (y1 = +99.6 mV) |
| f60fdfc | ss_cold | bitstream | 300 | 1 | 4.04 | +9.6 (13) | +3.8 |
| f60fdfc | ss_cold | tol4_1n | 1032 | 3.4 | 0.074 | +0.145 (25) | -0.012 |
| 53358a1 | ff_hot | reference | 4003 | 13.6 | | | (y1 = -287.1 mV) |
| 53358a1 | ff_hot | bitstream | 294 | 1 | 1.66 | +4.28 (4) | +1.5 |
| 53358a1 | ff_hot | tol4_1n | 1043 | 3.5 | 0.033 | -0.073 (10) | -0.018 |
| 53358a1 | ff_hot | tol3e4_1n | 668 | 2.3 | 10.50 | +49.8 (22) | +3.4 |
| 53358a1 | ss_cold | reference | 4249 | 3.6 (to tol4_1n) | | | (y1 = -307.3 mV) |
| 53358a1 | ss_cold | tol4_1n | 1180 | 1 (to tol4_1n) | 0.061 | +0.116 (13) | -0.005 |
| 53358a1 | ss_cold | tol3e4_1n | 838 | 0.71 (to tol4_1n) | 0.301 | -0.730 (15) | -0.320 |
| 53358a1 | ss_cold | millivolt | 1524 | 1.29 (to tol4_1n) | 0.043 | +0.086 (16) | -0.045 |

At tt the bitstream control's steps are 1 to 4 mV off in most transfers, and transfers 16 and 17 are off by +43.9 and -31.3 mV, so one transfer's error is taken back at the next. At ss_cold its error is spread over every transfer (up to 9.6 mV), and at ff_hot it is smaller (1.66 mVrms, up to 4.3 mV) but still over three times the 0.5 mVrms share. reltol 1e-4 without bypass at a 1 ns ceiling holds every step within 0.15 mV at all three corners, and at 2 ns at tt.

reltol 3e-4 at 1 ns holds 0.199 mVrms at tt and 0.301 mVrms at ss_cold, but at ff_hot transfers 22 and 23 are off by +49.8 and -37.4 mV, the same kind of taken-back pair that the bitstream control shows at tt. Transfer 22 is a step of -313 mV, from y1 = +61 mV to -252 mV. Away from that pair its steps are within 4.1 mV. A looser tolerance therefore does not only scale the error down: it lets single transfers land on a different outcome, at a corner that the runs at tt and ss_cold did not predict.

The millivolt benches' control (0.2 ns ceiling, chgtol 1e-16, reltol 1e-3) holds 0.043 mVrms at ss_cold, as accurate as tol4_1n, at 1.29 times its CPU.

The first transfer after reset lands within 0.02 mV of the reference at reltol 1e-4 (1 ns and 2 ns, every corner run) and 1.5 to 3.8 mV off at the bitstream control, with the bits forced. In the closed-loop recording runs of the first set, whose circuit differs from the forced deck only in the quantizer and in the edges of V and VB, the first y1 is 33.3 mV above the forced reference at tt and 8.7 mV above at ss_cold. The first transfer is therefore sensitive to small differences in the circuit and the numerics, as R6-10 found, and the later steps are not.

## Choice

reltol 1e-4 at a 1 ns ceiling without bypass (tol4_1n) is the cheapest control measured that holds the per-transfer step within 0.5 mVrms of the reference at tt, ss_cold and ff_hot (0.046, 0.061 to 0.074, and 0.033 mVrms; worst step 0.145 mV). It costs 3.1 to 3.5 times the bitstream control. The agree bench's short run (benches/agree_short.sp) runs at it. reltol 3e-4 at 1 ns, two thirds of its cost, fails the share at ff_hot (10.5 mVrms), so it is not chosen. The 2 ns ceiling at reltol 1e-4 is also accurate at tt (0.071 mVrms) and was 11% cheaper in that run, but it was not run at ss_cold or ff_hot, and a 2 ns ceiling ran coarse ramps to the phase edge in earlier runs at looser tolerances (design failures, "Missed crossings at a 2 ns time step"), so it is not chosen.

The same control runs the undershoot and restore-step benches, which read single transfers in millivolts; their before-and-after pairs are in the run-time note (0.78 and 0.62 of the CPU at ss_cold, with their figures within 0.006 mV and 0.0004). The offset and transfer benches were slower at it and keep a 0.2 ns ceiling with reltol 1e-3.

## Not run

- tol4_2n at ss_cold and ff_hot; the bitstream control at ss_cold in the second set (its figure at ss_cold is the first set's, against that set's reference).
- The millivolt control at tt and ff_hot.
- No whole-run counts (e1_missed, ramps at the edge) were taken at tol4_1n or tol4_2n, which a bitstream bench's control also needs; no bitstream bench's control changed.
