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
| tol4_1n | klu, reltol 1e-4 | 1 ns | |
| tol4_2n | klu, reltol 1e-4 | 2 ns | |
| tol3e4_1n | klu, reltol 3e-4 | 1 ns | |
| millivolt | klu, chgtol 1e-16 | 0.2 ns | undershoot, cmstep (transfer and offset use klu alone) |

Controls without bypass set bypass=0 explicitly. reltol is 1e-3 where none is given.

## Results

The runs were made at commit f60fdfc on the extraction of cbsc_int1 drawn by layout/cbsc_int1.tcl at that commit (the steps of `make steps`, run one by one: `python3 -m tools.steps record CORNER`, then `python3 -m tools.steps forced CORNER CONTROL`). CPU seconds were read while three of these runs shared the machine with four to five other simulations, so the CPU-s compare as ratios within one corner and only roughly across corners. The recording runs took 355 CPU-s at tt, 363 at ss_cold and 321 at ff_hot.

| Corner | Control | CPU-s | Ratio to bitstream | Step error rms (mV) | Worst (mV, transfer) | First y1 against the reference (mV) |
|---|---|---|---|---|---|---|
| tt | reference | 4021 | 13.0 | | | (y1 = -290.9 mV) |
| tt | bitstream | 309 | 1 | 9.16 | +43.9 (16) | +3.5 |
| tt | tol4_1n | 965 | 3.1 | 0.046 | +0.094 (37) | +0.016 |
| tt | tol4_2n | 862 | 2.8 | 0.071 | +0.151 (13) | -0.001 |
| tt | tol3e4_1n | 642 | 2.1 | 0.199 | -0.380 (14) | -0.112 |
| ss_cold | reference | 4103 | 13.7 | | | (y1 = +99.6 mV) |
| ss_cold | bitstream | 300 | 1 | 4.04 | +9.6 (13) | +3.8 |
| ss_cold | tol4_1n | 1032 | 3.4 | 0.074 | +0.145 (25) | -0.012 |

At tt the bitstream control's steps are 1 to 4 mV off in most transfers, and transfers 16 and 17 are off by +43.9 and -31.3 mV, so one transfer's error is taken back at the next. At ss_cold its error is spread over every transfer (up to 9.6 mV). reltol 1e-4 without bypass holds every step within 0.15 mV at 1 ns and at 2 ns, more than three times inside the 0.5 mVrms share.

The first transfer after reset lands within 0.02 mV of the reference at reltol 1e-4 (1 ns and 2 ns) and 3.5 to 3.8 mV off at the bitstream control, with the bits forced. In the closed-loop recording runs at the bitstream control, whose circuit differs from the forced deck only in the quantizer and in the edges of V and VB, the first y1 is 33.3 mV above the forced reference at tt and 8.7 mV above at ss_cold. The first transfer is therefore sensitive to small differences in the circuit and the numerics, as R6-10 found, and the later steps are not.

## Choice

reltol 1e-4 at a 1 ns ceiling without bypass (tol4_1n) is the cheapest control measured that holds the per-transfer step within 0.5 mVrms of the reference at tt and ss_cold (0.046 and 0.074 mVrms). It costs 3.1 to 3.4 times the bitstream control. reltol 3e-4 at 1 ns stays inside the share at tt (0.199 mVrms, worst 0.38 mV) at two thirds of tol4_1n's cost, but it ran after the references had ended, on a less loaded machine, so its ratio is the least certain, and its margin is only 2.5 times, so it needs ss_cold and ff_hot before it can replace tol4_1n. The 2 ns ceiling at reltol 1e-4 is also accurate at tt (0.071 mVrms) and was 11% cheaper in that run, but it was not run at ss_cold or ff_hot, and a 2 ns ceiling ran coarse ramps to the phase edge in earlier runs at looser tolerances (design failures, "Missed crossings at a 2 ns time step"), so it is not chosen. The choice is not confirmed at ff_hot, where no reference or candidate was run.

## Not run

- ff_hot: the bitstream was recorded (321 CPU-s) and the deck is ready, but neither the reference nor a candidate ran in the time available.
- The millivolt control (0.2 ns, chgtol 1e-16) was not compared at any corner, and tol4_2n and tol3e4_1n only at tt.
- The millivolt benches (undershoot, cmstep, transfer, offset) were not judged against a 50 ps reference, and none of their decks is changed. The previous comparison on the agree deck (architecture, Run time, "The transistor run's own error") is the only evidence for moving them to tol4_1n.
- No whole-run counts (e1_missed, ramps at the edge) were taken at tol4_1n or tol4_2n, which a bitstream bench's control also needs.
