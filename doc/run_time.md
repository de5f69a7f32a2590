# Run time

CI runs both configurations of the project with `signoff run`, side by side, on 8 cores, and a run that is not finished after 120 minutes does not land. The unit of cost is the whole-modulator cycle: about 1,000 MOSFETs, more than half of them in the kit's logic cells of the two sequencers and the clock generator, each kit MOSFET with its body-resistor network. The figures below are CPU-minutes of one ngspice process, and each saving is a ratio of the bench before and after the change, run side by side at one corner.

## Levers

| Lever | Bench | Before | After | Ratio | Run |
|---|---|---|---|---|---|
| Both configurations side by side | all | one after the other | side by side | wall time only | CI run (README) |
| The restore's gain per cycle on the first stage and its real load | cmstep | 18.6 min | 8.1 min | 0.43 | `signoff sim signoff/rhizodelta.toml cmstep --corner tt --samples 0` on commits 8a88f08 and 83a42f3, side by side, extraction of cbsc_int1 |
| The long sine run at tt alone, a short accurate run at every corner | agree | about 30 min a corner | not yet measured in a CI run | | CI run (README) |

The restore-step bench (cmstep) now loads the first stage with the second stage's sampling network alone (int2_sc with its MIM bottom plates), held in reset so that the second stage's detector, ramps, preset, restore and sequencer are left out. The sampling network is what the first stage drives and what sets its output common mode against the restore's sink bias, so both ratios stay where they were: 0.7690 and 0.8814 for the long and the short coarse ramp against 0.7725 and 0.8818 with the whole second stage (tt, extraction). The undershoot bench keeps the whole second stage, because at ss_cold on the schematic the second stage's transfers moved the first stage's undershoot sixfold through a shared node.

The agree bench is a command bench (tools/agree.py) that runs two decks on the netlist that signoff configures for the corner. The sine run (benches/agree.sp, 8 reset, 16 settling and 256 cycles at the bitstream control) runs at tt, the only corner of the sine_typical row. The short run (benches/agree_short.sp, 8 reset, 4 settling and 40 cycles at a 1 ns ceiling with reltol 1e-4 and no bypass) runs at every corner, with the sine shifted so that its 40 cycles reach the peak. The model-agreement row will take its figure from the short run, whose own error per transfer is in doc/step_control.md.

Fewer devices in each whole-modulator cycle, the lever that the dc, agree, overload and powerup budgets need, was not tried in this release: no sequencer with fewer kit cells is designed, so no dc slice ratio exists for it.
