# Run time

CI runs both configurations of the project with `signoff run`, side by side, on 8 cores, and a run that is not finished after 120 minutes does not land. The unit of cost is the whole-modulator cycle: about 1,000 MOSFETs, more than half of them in the kit's logic cells of the two sequencers and the clock generator, each kit MOSFET with its body-resistor network. The figures below are CPU-minutes of one ngspice process, and each saving is a ratio of the bench before and after the change, run side by side at one corner.

## Levers

| Lever | Bench | Before | After | Ratio | Run |
|---|---|---|---|---|---|
| Both configurations side by side | all | one after the other | side by side | wall time only | CI run (README) |
| The restore's gain per cycle on the first stage and its real load | cmstep | 18.6 min | 8.1 min | 0.43 | `signoff sim signoff/rhizodelta.toml cmstep --corner tt --samples 0` on commits 8a88f08 and 83a42f3, side by side, extraction of cbsc_int1 |
| A 1 ns ceiling with reltol 1e-4 and no bypass instead of 0.2 ns with chgtol 1e-16 | undershoot | 30.7 min | 24.0 min | 0.78 | `signoff sim signoff/rhizodelta.toml undershoot --corner ss_cold --samples 0` on commit 53358a1 and with the change, side by side, extraction of cbsc_int1 |
| The same control | cmstep | 11.8 min | 7.3 min | 0.62 | the same for cmstep at ss_cold, after the restore's gain lever |
| The same control, tried and not taken | offset | 2.9 min | 3.3 min | 1.16 | the same for offset at ss_cold |
| The same control, tried and not taken | transfer | 4.3 min | 4.6 min | 1.06 | `signoff sim signoff/cbsc_int1.toml transfer --corner ss_cold --samples 0`, side by side |
| The project's own rows longest first: overload and powerup before cmstep | all | powerup started 52 minutes in (CI run of 24155f5) | not yet measured in a CI run | wall time only | |
| The long sine run at tt alone, a short accurate run at every corner | agree | 27 to 33 min a corner, 81 to 99 in all (CI run of dce9307) | 28.7 for the sine run at tt; 25.9, 19.2 and 15.3 for the short runs at tt, ss_cold and ff_hot; 89.1 in all | about 1.0 in all, not side by side | CI runs of dce9307 and 24155f5 (README); the two runs are on different days, so the ratio is rough |

The restore-step bench (cmstep) now loads the first stage with the second stage's sampling network alone (int2_sc with its MIM bottom plates), held in reset so that the second stage's detector, ramps, preset, restore and sequencer are left out. The sampling network is what the first stage drives and what sets its output common mode against the restore's sink bias, so both ratios stay where they were: 0.7690 and 0.8814 for the long and the short coarse ramp against 0.7725 and 0.8818 with the whole second stage (tt, extraction). The undershoot bench keeps the whole second stage, because at ss_cold on the schematic the second stage's transfers moved the first stage's undershoot sixfold through a shared node.

The split buys the short run's accuracy (doc/step_control.md) at about the cost of the three sine runs it replaces, not a saving. The agree bench is a command bench (tools/agree.py) that runs two decks on the netlist that signoff configures for the corner. The sine run (benches/agree.sp, 8 reset, 16 settling and 256 cycles at the bitstream control) runs at tt, the only corner of the sine_typical row. The short run (benches/agree_short.sp, 8 reset, 4 settling and 40 cycles at a 1 ns ceiling with reltol 1e-4 and no bypass) runs at every corner, with the sine shifted so that its 40 cycles reach the peak. The model-agreement row will take its figure from the short run, whose own error per transfer is in doc/step_control.md.

The millivolt benches' control was chosen by the per-transfer step error on forced bits (doc/step_control.md): reltol 1e-4 at a 1 ns ceiling without bypass holds the step error within 0.033 to 0.074 mVrms of the 50 ps reference at tt, ss_cold and ff_hot, inside a tenth of the undershoot row's 1 mV, with its worst single step 0.145 mV, which is not. The bench's own figure is what the tenth is judged on, and it moved by 0.006 mV in the pair above. The pairs above were run at ss_cold with four to eight simulations sharing the 8 cores, so the CPU-minutes carry that load, and the ratio is the figure to read. The figures of each pair agree: var_mv 0.786 and 0.792 mV, undershoot_mean_mv 19.81 and 19.78 mV, vg_min_v 0.0537 and 0.0537 V; ratio_min 0.7590 and 0.7588, ratio_max 0.8844 and 0.8848. The offset and transfer benches were slower at the 1 ns ceiling, whose reltol 1e-4 costs more time points than the 0.2 ns ceiling saves on their short runs, and they keep their control (klu, 0.2 ns ceiling): residue_ratio read 0.00036 before and 0.0060 after against 0.1, and t_ns 78.69 before and 78.22 after against 80.

Fewer devices in each whole-modulator cycle, the lever that the dc, agree, overload and powerup budgets need, was not tried in this release: no sequencer with fewer kit cells is designed, so no dc slice ratio exists for it.
