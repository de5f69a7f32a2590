# Design failures

Each entry gives what failed, its cause and the fix.

## Second-stage DAC polarity

The first netlist of int2_sc drove Cs2b with V in the same sense as the first stage's DAC. Working the charge equations through showed that y2 then took +b2 v, a positive inner feedback. The first stage integrates -(u - v) because Cs1 samples the input crossed, and the crossed y1 sample of the second stage inverts once more, so the second DAC must be driven the other way. V and VB were swapped on the second stage's DAC gates.

## Quantizer memory

The first sa_quant drove a NAND set-reset latch straight from the StrongARM nodes. The latch's state changed the Miller load on one of the two nodes, so a 1 mV input repeated the previous decision (sa_quant block testbench, tt). Equal inverters now buffer both nodes into a NOR latch, and ±1 mV resolves correctly at tt and ss_cold.

## Switches at ss, 1.62 V, -40 C

The switch bench at ss_cold found the top-plate NMOS switches at 6.5 to 65 kohm over 0.45 to 0.65 V, the input gates at 7.6 kohm and the second stage's y1 sample at 16.6 kohm, against the 5 kohm rule. The devices were first sized at typical. Top-plate switches went from W=1 to 2, the input gates to 4/8 um, the y1 sample and bottom join to 4/8 um, and the DAC PMOS to 3 um. All are now under 3.5 kohm at ss_cold.

## Clock generator testbench run time

The first clkgen testbench used `.tran 10p`, which also caps the internal step at 10 ps, and took 165 s for four cycles. A 0.5 ns step gives the same edges in 10 s. Its parameters inside `.control` also failed to evaluate, so the measurements moved to `.meas` lines.

## Delay cells that stop ngspice at ss_cold

The first clock generator timed its non-overlap gap with sky130_fd_sc_hd__dlygate4sd3_1 cells. At ss, -40 C the high-threshold PMOS model bin that these cells use fails ngspice's BSIM parameter checks (negative Dsub, Pclm not positive) and the run stops. The gap chain now uses sky130_fd_sc_hd__clkdlybuf4s50_1, which gives a PH1-to-PH2 gap of 2.9 ns at tt, 4.7 ns at ss_cold and 2.2 ns at ff_hot in the clkgen block testbench.

## Preset width from a chain of cells

A chain of kit delay cells cannot hold the preset pulse within 3 to 4 ns, because their delay changes by 2.2 times between ff_hot and ss_cold. The sequencer times P with a res_high_po resistor and a MIM capacitor, read on the rising edge, which gives 3.3, 3.9 and 3.5 ns at tt, ss_cold and ff_hot.

## Sequencer chatter at ss_cold

With 0.2 ns glitches on DET at ss_cold, the crossing latch built of nand2_1 cells was set late because its output drives five gates. The latch outputs are now nand2_2.

## Ramp current with folded devices

Coarse sources drawn as one device with nf=12 gave 55.5 uA (PMOS) and 64 uA (NMOS) against a single-unit reference, because a folded device does not match the unit's edge and diffusion geometry. The coarse sources were made twelve copies of the exact unit, giving 59.7 uA; since the DAC fix below they are eight copies.

## Slow steering

Steering the current between the unit and its cascode forced the twelve cascodes (about 200 fF) to discharge and recharge at every edge. Turn-off took 0.55 ns, turn-on 0.85 ns, the fine ramp 2.6 ns to start, and the handover stepped the output by 18 mV. The steering switches now sit at the cascode drain with an EN-gated dump, so the cascodes carry their current throughout the phase. Edges take 0.03 to 0.19 ns and the handover step is under 1.5 mV.

## Detector headroom and offset

In this kit the pfet threshold rises steeply with length, so an L=0.5 input pair at 0.55 V common mode left no headroom for the tail. The input pair is L=0.15, W=200 um with its body tied to the common source. The first output stage was an inverter whose trip point did not follow the balance level of the second stage, which moves from 0.32 V at ss_cold to 0.92 V at ff_hot, and this gave 5 to 13 mV of systematic offset and lopsided fine-ramp delays. The third stage now copies the second stage's devices, which leaves under 0.5 mV at every corner. A cross-coupled load that was tried for gain held the off side at 0 V and gave about 3 ns of memory after overdrive, so it was removed.

## Detector current mirror

The tail first carried 18 uA instead of 40 uA because the reference and the mirror were drawn with different finger widths. Both are now built of identical 1 um fingers.

## Bias generator start-up

The first switched-capacitor current loop overshot its summing node by 1.7 V and latched with its integrator at ground, because the loop transistor was unit-sized in weak inversion with no limit on the start-up current. A wide lvt loop transistor with a 50 kohm source resistor fixed the gain and the current limit. With a 1 pC packet per cycle the 5 uA amplifier tail could not follow and the loop limit-cycled, so a quarter-current copy is now regulated with 0.3 pF. A W=1 quarter copy gave 2.3:1 instead of 4:1 from the narrow-width threshold shift, so the copy is four unit devices in series. The cascode gates took 2.5 us to come up because their decoupling started them with the cascodes off, so VBPC is decoupled to VSS and VBNC to VDD.

## Bias generator start from the operating point

Every whole-modulator testbench starts from a DC operating point with the clock static, and from there the first bias generator ran VBP up to 0.9 V before returning to 0.62 V after 4 to 5 us, which cost 26 clock cycles in each run. A clock-loss detector (a pumped node that a static clock lets fall) now holds the loop's integrator and hold nodes at a replica's level until the first clock edges, and the loop capacitors were reduced (integrator 2.5 to 2 pF, summing node 1 to 0.25 pF, VBP decoupling 4 to 1 pF). The unit current settles within 2% in 0.9 us at tt and 1.5 us at ss_cold and ff_hot from the operating point. Start-up from a supply ramp still takes 2.0 us at tt and 3.5 us at ss_cold (1 us ramp, bias_gen block testbench), over the 2 us budget though inside the 10 us row.

## Model bins that stop ngspice

A start-up pfet drawn W=0.42 L=20 fails the BSIM parameter checks at ss (negative Pclm) and stops the run, so it is W=0.5 L=8. The pfet_01v8_lvt has no model at L=0.15 and its switches use L=0.35.

## Preset too weak for the stage load

In the first whole-modulator runs the preset left OUTN at 0.96 V instead of 1.3 V after 3.3 ns, because the PMOS (W=6) sees body effect with its source at VREFP and the output carries about 1.9 pF (the stage load, Cf1 in series with Cs1 and the second stage's y1 sample). Targets near the preset level then started from the wrong side and the fine ramp had to cover the difference. The preset switches are now NMOS W=4 and PMOS W=32, which settle to 15 mV of VREFP at ss_cold inside P.

## Virtual grounds dragged by the disabled detector

With the detector's tail switched off between transfers, the common source of its 200 um input pair floated and decayed, and the pair's gate capacitance pulled both virtual grounds and, through Cf, both outputs down by about 0.5 mV/ns. The second stage's virtual grounds reached 0.95 V common mode at the next crossing, above the input range of the PMOS pair, so its detector never tripped and E1 drove y2 to the rail. The tail now runs in every phase and EN only forces the output low. The extra current is about 80 uA per detector, inside the detector budget.

## Missed crossings at a 2 ns time step

At `.tran 2n` (which caps the internal step at 2 ns) with reltol 3e-3, and also at 1 ns with the default tolerances, some detector crossings fell inside one time step and the sequencer states were computed inconsistently, so E1 ran to the phase edge in 2 to 5 of 40 cycles. At 0.5 ns no such cycle occurred in 32 cycles, and the whole-modulator benches use 0.5 ns. A looser charge tolerance (chgtol 1e-16) at 2 ns was slower than 0.5 ns.

## DAC bottom plates settling into the coarse ramp

The first-stage DAC switches (NMOS W=1, PMOS W=3) gave the 1 pF bottom plates a 3.5 ns time constant, so the bottom plates were still moving when the coarse ramp ran and pushed the virtual grounds faster than the output (1.14 times the output slope instead of 0.77). With the 2 ns loop delay of a detector that is still recovering from the preset, the coarse ramp overshot by 200 mV and the fine ramp then took 30 to 58 ns. The DAC switches are now W=4 and W=12, and the coarse ramp has 8 units (40 uA) instead of 12, so the fine ramp lasts 4 to 10 ns at tt.

## Whole-modulator run time

The first whole-modulator slice ran at about 5 s of CPU per cycle with a 2 ns step and about 7 to 8 s per cycle with the 0.5 ns step that the crossings need, against the 2.3 s per cycle that a 6 CPU-minute dc run allows. About 70% of the 930 MOSFETs are in the sky130_fd_sc_hd cells of the two sequencers (202 each) and the clock generator (194). Loosening reltol to 3e-3 halved the time but corrupted sequencer states. The benches run with their real lengths and generous time-outs, and the budget is recorded as missed.

Three later attempts on the step control used a 36-cycle slice of the dc deck at tt, with the first integrator extracted from the layout of commit 5549d2a (RC limit, 9.5 um detector loads), four runs side by side on the machine. The 0.5 ns step ceiling took 492 s, bypass alone 397 s, bypass with a 1 ns ceiling 289 s and bypass with a 2 ns ceiling 260 s. Whole dc runs at tt without bypass, three side by side, took 29.2 minutes at 0.5 ns, 24.0 at 1 ns and 22.6 at 2 ns, with the same err_fs. A run of the first four cycles after reset at a 50 ps ceiling and reltol 1e-4 served as the reference. Its first four y1 samples differ from those at 0.5 ns by 8.9 to 10.4 mV, from bypass alone by 14 to 16 mV, and from bypass with the 1 ns ceiling by 0.9 to 2.7 mV. The whole-modulator benches that judge the bitstream (dc, agree, overload and powerup) now run with bypass and a 1 ns ceiling. Those that read millivolts of single transfers (transfer, undershoot, cmstep and offset) keep their 0.2 ns step. The loop's sampled outputs therefore carry a numerical error of a few millivolts, which matters for the 2 mVrms model-agreement row. With about 70% of the devices in kit logic cells, no solver option left halves the time again, and a CI under 60 minutes needs fewer devices in the sequencers and the clock generator. A profile of a 20-cycle slice of the dc deck at tt (the netlist of the step-control slices above, with cbsc_int1 extracted from the layout of commit 5549d2a), alone on the machine with `rusage all` (bypass, 1 ns ceiling), took 3.9 CPU-s a cycle: 300 time points a cycle, 14% of them rejected, 4.6 Newton iterations each, and 67% of the time in device evaluation against 17% in factoring; the circuit has 5,269 equations, most of them internal nodes of the kit's MOSFET models, which use a body-resistor network (rbodymod = 1). Leaving out nrd and nrs, which the kit's 1 ohm per square turns into under an ohm, changed neither the equations nor the time. In the CI run, with eight simulations sharing the cores, the same work cost 6 to 7.5 CPU-s a cycle.

The CI run of 24155f5, with the agree bench split into a sine run at tt and a short accurate run at every corner, the restore-step bench on the first stage with its real load, and undershoot and cmstep at a 1 ns ceiling with reltol 1e-4, took 79.4 minutes and 585 CPU-minutes against the 70 minutes and 450 CPU-minutes of the plan (README). The levers each measured as a ratio side by side (0.43, 0.78 and 0.62, doc/run_time.md), but the benches that did not change ran slower than in the run of dce9307 (dc 15 to 25 CPU-minutes against 14 to 16, overload 25 to 33 against 21 to 23), and the dc runs that started later in the run took up to 1.6 times as long as the first, so the machine's speed, not the decks, set most of the total. The run ends with overload and powerup, which start 41 and 52 minutes in. Fewer devices in the sequencers, the lever that the dc, agree, overload and powerup lines need, is not designed yet, and ci_run_time stays in signoff/pending.

## Transfer time near the preset level

At ss_cold, a first-stage target within about 0.2 V of the preset level (y1 near -0.6 to -0.8 V) is crossed while the detector is still recovering from the preset's overdrive, so the coarse ramp overshoots and the fine ramp does not finish inside the phase (transfer bench, ss_cold). This is the first recorded attempt at the transfer row. A detector with faster overdrive recovery, or a longer preset before the coarse ramp starts, are the next steps. The second attempt equalises the chopped detector through the early part of a longer preset, so that it never sees the preset's overdrive. Every target of the transfer bench now finishes at ss_cold, 0.1 V from the preset level included, in 70.75 ns at worst (schematic, `signoff sim signoff/rhizodelta.toml transfer --corner ss_cold`).

## Undershoot variation

The undershoot bench at tt gives 7.5 mV of variation over ±0.6 V, against the 1 mV row. The fine ramp's slope over its first nanoseconds changes with the output level (3.1 to 4.6 mV/ns on OUTP), because the fine sources' cascode drains park at their dump potentials near the rails and charge-share into the output when E2 starts, and short fine ramps never reach their steady slope. This is the first recorded attempt at the undershoot row. Parking the dump nodes near the output common mode is the next step.

## Corner results of the first whole run

The first whole sign-off run on the schematics found three more misses. At ff_hot the output common mode spreads by 154 mV over the last 64 cycles of the dc run (22 mV at tt, 45 mV at ss_cold), and in two first-stage phases the coarse ramp ran on to the phase edge and drove y1 to the rails (1.96 V and 0.01 V on its two sides), because the detector never reported the crossing. At ss_cold the transfers of the undershoot run that end near the preset level do not finish inside the phase, so that run prints no undershoot or virtual-ground figure. Their causes are not found yet, and the rows stand in signoff/pending. The same run's sine runs track the input to 0.0073 FS at ss_cold and 0.022 FS at ff_hot, against 0.0018 FS at tt; the sine row is judged at tt only, and whether the missed crossings cause the ff_hot figure is not checked yet.

## E1 widths from trigger measures

The dc deck timed each E1 pulse with a trigger-and-target measure. Such a measure finds nothing in a phase where no coarse ramp runs, and the second stage's last transfer lay past the end of the run, so the sign-off run counted every dc run as failed and gave no dc figure at all. The deck now takes E1's high time from its integral over the phase, which is zero where no coarse ramp ran, runs one cycle longer, and a ramp counts as run when E1 was high for at least 0.2 ns and at most 80 ns (the transfer-time limit), and had ended before y1 is read.

## High-resistance poly lost from the layout

The first drawn sequencer failed LVS with a res_generic_po where the schematic has a res_high_po_0p35. Magic's hierarchical GDS output leaves out the resistor's RPM layer wherever paint of a parent cell overlaps a subcell that holds the high-resistance poly, and a generated resistor turned by 90 degrees loses it as well. Without RPM the poly reads back as a generic poly resistor. The resistor now stands upright and is drawn into the sequencer cell itself (`flatten -doinplace`), and the sequencer is drawn into cbsc_int1 in the same way, with its kit cells kept as cells: flattening the kit cells too made Magic write them from its own views instead of copying the PDK's GDS, which broke licon.11 in every cell.

## Device generators under micron units

The first drawn switches had no contacts between their local interconnect and metal1: the generator reported every one as narrower than 0.17 um and drew none. The PDK's generators and via procedures measure the box in the current units and take them for internal units, while the layout script works in microns. The script now switches to internal units while a generator runs, and draws its own vias.

## Transfer time on the extracted first integrator

On the extracted cbsc_int1 at ss_cold (`signoff run signoff/cbsc_int1.toml`, with the second stage, clock and bias generator as schematics) the transfer row gives 90.1 ns against 80 ns, as on the schematic: the target near the preset level (y1 of -0.65 V) does not finish inside the phase. The steps that finish take 54 to 84 ns instead of 29 to 68 ns on the schematic with estimated wire loads. The preset pulse grows from 5.5 to 8.0 ns and the loop delay at the coarse crossing from about 2 to about 6 ns. The detector's layout doubles its crossing delays, mostly through 52 fF between each first-stage output and the common source, and the kit cells switch three to five times slower once extracted (see the next note). Keeping metal1 to the lower end of the input pair's strips cut that coupling from 82 to 52 fF, and moving the delay resistor next to its inverters took its node from 27 to 14 fF, but neither changes the row. This is the second recorded attempt at the transfer row.

## Kit cells simulated without junction areas

The kit's SPICE netlists of the sky130_fd_sc_hd cells give their transistors no ad, as, pd or ps, so every schematic run of the sequencers, the clock generator and the decoders leaves out the cells' drain junctions. In the sequencer block testbench at ss_cold the extracted sequencer switches its preset-delay gates three to five times slower than the schematic (0.33 against 0.06 ns from PHT to act_n, 0.79 against 0.20 ns through the delay's first inverter), and its preset pulse lasts 5.3 instead of 3.9 ns, which also moves the edges past the testbench's fixed sampling windows. Timing taken from schematic runs of kit logic is therefore optimistic until the kit cells carry junction areas or the blocks are extracted.
The models configuration now simulates every kit logic cell from its own layout, extracted by signoff with its junctions and wiring (`parasitics = "c"` on each cell). With that alone, on the schematic of the first integrator with its estimated wire loads, the transfer bench at ss_cold gives a 5.4 ns preset and a 3.0 ns coarse loop delay, against 3.9 and 2.2 ns before.

## Diode loads in the chopped detector's first stage

A first stage with NMOS diode loads cannot reach a gain of 4 at the 0.55 V virtual-ground level. The gain is about Vov/(2 n Ut) of the loads, so they need 0.35 V or more of overdrive and sit near 0.9 V, while the PMOS pair's source is below 1 V at ff_hot and near 1.4 V at ss_cold, which also starves the tail. The loads are now res_high_po resistors of about 10 kohm, whose drop is the gain times n Ut, and the pair is lvt with L=0.5 and its nwell on VDD, which lifts its source at ff_hot. The tail comes from the constant-gm core, so the gain (gm times R) follows a ratio of poly resistors: 5.1 to 7.2 over the corners in the noise bench and the block testbench.

## Output stage of the chopped detector

The swap back is made in logic after the detector, so every stage is chopped. In the sizing runs (made outside the PDK's compatibility mode, see below) a CMOS inverter as third stage tripped several millivolts away from the second stage's balance, because the second stage's PMOS pair had little drain-source voltage above a standard-threshold NMOS mirror. An lvt mirror (W=4, L=0.5) holds its drain near 0.7 V, and the trip now lies within 0.4 mV of balance at tt and ss_cold and 2.3 mV at ff_hot (a dc sweep of the leaf). The systematic part is chopped like the rest. A copy stage with a PMOS current source tripped exactly but fell slowly, by the copy's excess current alone. sky130_fd_sc_hd__xor2_1 was the slowest swap-back gate on its rising edge at ss_cold, and xnor2_2 is used.

## Crowbar current while equalised

With both gates on VCMI the second stage sits at balance, which is also the third stage's trip point, so the inverter draws crowbar current through the idle half of each cycle (tens of microamperes at ff_hot in the sizing runs). A small NMOS holds the second stage's output low while the vcmi switches are on.

## Simulations outside the PDK's compatibility mode

The PDK's models set `.option scale=1.0u`, which ngspice honours only in its HSPICE-compatible mode, and the PDK's spinit sets `ngbehavior=hsa`. Runs by `signoff` use that mode, but plain ngspice runs in a folder without the spinit do not. There the detector's PMOS mirrors carried about 27% less than nominal (1.47 instead of 2 uA a finger), so a first sizing made that way put the first stage's outputs 0.2 V higher under `signoff`, left the pair short of drain-source voltage and gave a gain of 3.8 at 125 C. The `blocks` target now copies the PDK's spinit into its run folder, and the detector's sizes were set again in the compatible mode. Block testbench figures recorded before this change were made outside it.

## Preset and equaliser windows from RC delays

A longer res_high_po in the preset's RC stretches P more at ss_cold than at tt, because the reading inverter meets a slower edge. At 46 um the preset is 4.6, 6.8 and 3.7 ns at tt, ss_cold and ff_hot, with the resistor and capacitor corners that `signoff` applies. The equaliser's window follows a second RC of the same kind, so the margin between its release and the end of the preset scales with the corner. With 21 um it was 1.9 ns at ff_hot, under the 2 ns that the level test needs, and 20 um gives 2.5, 3.5 and 2.0 ns.

## Block testbench step at ramp corners

The chopped detector's block testbench stopped with "timestep too small" at a corner of its input ramp with `tran 0.02n`. A 0.05 ns step runs through, and the measured delays do not change.

## Chop column written as a redirection

In an ngspice control block, `let bit = state > half` is read as output redirection to a file named half, and the transfer deck's chop column came out as the raw voltage. The comparison is now written `gt`.

## Coarse ramp to the phase edge in overload

The overload bench (-1.5 FS for 40 cycles, then -0.5 FS) drove the first integrator's target beyond the far side of its swing, where the preset level test cannot help: the preset leaves the output at -0.8 V and the coarse ramp moves it towards a target above +0.8 V that the detector never reaches. The coarse ramp then ran to the phase edge in 25 transfers at tt and at ss_cold and clipped y1 near the supply (1.8 V differential), although the loop recovered in 22 and 20 cycles. The sequencer now limits the coarse ramp: an RC timer (res_high_po with a 20 by 20 um MIM, emptied by an NMOS between phases) starts when the preset ends, and if no crossing has come when it expires it closes the ramp window and sets the done latch, so S rises and the stage holds. The limit is 51, 64 and 43 ns after the preset at tt, ss_cold and ff_hot in the sequencer's block testbench, longer than the longest full-scale coarse ramp (about 38 ns) and shorter than the rest of the phase. A crossing that has come leaves the timer without effect, so a long fine ramp is never cut short. The RC timer was later replaced by a ramp unit charging a MIM capacitor (see the note on coarse ramps to the phase edge in overload at ss_cold on the extraction).

## Floating bottom plates and a lagging top plate at the start of the transfer

The preset lifts the virtual ground on the OUTN side to 1.2 to 1.3 V, where the NMOS top-plate switch of int1_sc no longer conducts, so the top plate lagged by 0.25 to 0.5 V when P ended and its charge reached the output only during the coarse ramp, which pulled the output common mode down by 69 to 78 mV in the first 3 ns of the ramp (first stage with its load, y1 held at +0.6 V). At ss_cold the DAC bottom plates also floated at the start of P, because the sequencer started on PH2 while the DAC switches close on PH2D, and BOTN reached 2.0 V on a 1.62 V supply. Each sequencer now starts on the delayed phase of its stage (PH2D for the first, PH1D for the second), so the bottom plates are driven before the preset moves the outputs, and the first stage's top-plate switches are transmission gates (NMOS W=4, PMOS W=16). In the transfer bench at ss_cold on the schematic, every target finishes within 51.1 ns of PH2 rising, the one 0.1 V from the preset level included.

## Hold leakage of the ramp steering switches

At ff_hot the first stage's output moved after its transfer had ended: in a run of the first stage with its load, y1 rose by 25 mV between the end of the fine ramp and the end of PH2 at -0.58 V and by 1 mV at +0.72 V, and this drift made most of the 22.7 mV undershoot variation. While EN is low the ramp cascodes stop by letting their drains float to the rail, so the PMOS steering switches sat at zero gate drive with up to 1.4 V across them, and at L=0.15 a W=8 pfet leaks 0.42 uA there at ff, 125 C. The PMOS steering switches are now L=0.25 (W=24 for the coarse units, W=2 for the fine one), which leak 85 pA in the same place and keep the follower drop at 40 uA to 1.2 V at ss_cold. The NMOS steering switches leak 0.5 nA at L=0.15 and were left as they were.

## Undershoot readings taken while the stage settled

The first undershoot bench moved y1 by 0.15 V in every transfer, starting two transfers after an 8-cycle reset. With each level held instead (input equal to the DAC), the fine ramp's slope over its last 3 ns is 3.11 to 3.17 mV/ns at every level at tt and at ff_hot, so the fine ramp's start does not set the undershoot once the ramp has run for a few ns. What varied at tt was the virtual-ground common mode, which was still settling from the reset (0.78 V falling to 0.55 V over 25 transfers) while the detector's offset follows its input common mode by about 15 mV/V. The bench now resets for 12 cycles and holds each of the nine levels for three transfers, dropping the first and averaging the other two.

## Coarse ramps that ran to the phase edge at ff_hot

A coarse ramp that ran on to the phase edge at ff_hot was reproduced in the first transfer after reset of a 13-cycle slice of the dc deck. The detector crossed, but DET rose slowly and had reached only 0.96 V (half the supply is 0.99 V) when the sequencer's done latch changed state in a single 0.38 ns time step, although its set input never left the supply (arm stayed at 0 V). S then rose, EN fell and forced the detector's output low, and E1, which had not taken the crossing, stayed high to the end of the phase while the sources drove y1 to +1.95 V. With chgtol=1e-16 the same transfer ends normally (E1 7.3 ns, y1 -0.239 V), as it does with a 0.25 ns maximum step. The whole dc run at ff_hot with chgtol=1e-16 (48 CPU-minutes against 15) still had four first-stage and four second-stage phases whose coarse ramp ran to the edge, and a slice of the same deck that stopped after 11 transfers did not repeat the first of them, so whether a phase runs away depends on numerical detail. The hazard lies in the sequencer and the detector output: the sequencer takes DET into several gates and latches, which can disagree while DET is between levels, and nothing ends E1 once EN has fallen. The dc bench keeps the default tolerance, and the stage benches use chgtol=1e-16 to time the fine ramp's end.

## Common-mode kick after the preset

After the preset, the first stage's output common mode falls in the first 3 ns of the coarse ramp, by 78 mV at tt and 69 mV at ff_hot with y1 held at +0.6 V (first stage with its load), and by less where the previous output was lower. The preset drives the virtual ground on the OUTN side to 1.2 to 1.3 V, where the NMOS top-plate switch of int1_sc (W=2) no longer conducts, so its top plate lags by 0.25 to 0.5 V when P ends and its charge reaches the output only during the coarse ramp. A transmission gate with a PMOS of W=16 beside an NMOS of W=4 cut the fall at tt from 78 to 22 mV in the same run, but not at ss_cold (123 mV), where the DAC bottom plates also float at the start of P: P rises before PH2D closes the DAC switches, and BOTN reached 2.0 V on a 1.62 V supply. Neither int1_sc nor the phase order is changed in this release.

## Common-mode restore switches at ss_cold

In the restore-step bench at ss_cold, a 25 mV charge step on the sink bias at the short coarse ramp had moved by less than 1 mV after ten transfers, so the restore was not working there. The restore's switches were plain NMOS devices of W=0.5 on SUM and VCMFB, which sit near VBNREF (0.8 V at ss_cold), and NMOS W=0.5 with PMOS W=1 on the sense capacitors, whose outputs sit near 0.9 V. At ss, 1.62 V, -40 C an nfet of W=0.5 is 1.3 Mohm at 0.8 V and 51 Mohm at 0.9 V, and a pfet of W=1 is 12 Mohm at 0.8 V, so SUM could not reach VBNREF within P. Every switch is now a transmission gate of an nfet_01v8_lvt of W=1 and a pfet_01v8_lvt of W=2, L=0.35, which is 32 and 33 kohm at 0.8 V for the two halves and at most 17 kohm over 0.5 to 1.3 V for the pair (0.8 V is the worst point). With them the step at ss_cold decays by 0.849 per transfer at the short ramp and 0.815 at the long one (`signoff sim signoff/rhizodelta.toml cmstep --corner ss_cold`, schematic), and the dc run at ss_cold spreads the end-of-transfer common mode by 30.0 mV against 43.4 mV before.

## Kit cells listed but simulated from the kit's netlist

The models configuration listed every kit logic cell with `parasitics = "c"`, but the benches still took their subcircuits from the kit's SPICE library, which was included ahead of the extracted cells, so the extracted cells were never simulated. `make kitcells` now extracts each kit cell that a block uses into build/kitcells.spice and fails if a used cell is missing from its list, and the configurations include that file first. ngspice keeps the first definition of a subcircuit, so the extracted cells win.

## Dead band of the top-plate switches

The switch bench swept the top-plate switches only over 0.45 to 0.65 V, around VCMI. The preset lifts one virtual ground to 1.2 to 1.3 V, and the top plate must follow it through the same switch, where at ss, 1.62 V, -40 C the standard-threshold NMOS is off and the PMOS of the first transmission gates conducted poorly. Both stages now use nfet_01v8_lvt with pfet_01v8_lvt in their top-plate transmission gates (W=4 and 16 in the first, W=3 and 12 in the second), and the bench sweeps them over 0.3 to 1.35 V. The worst gate resistance over that range at ss_cold is 2.08 kohm in the first stage and 3.06 kohm in the second (`signoff sim signoff/rhizodelta.toml switches --corner ss_cold --schematic --samples 0`).

## Bench bits moved under the transfer

The transfer, undershoot and restore-step benches changed V and VB at whole clock periods, where PH2D of the first stage is still high for about 3 ns, so the DAC bottom plates moved under the end of the transfer. The quantizer changes V a few ns after PH1D falls, and the benches now drive the bit 3 ns after mid-period.

## Transfer time of the drawn first integrator

The redrawn cbsc_int1 (sequencer at the foot of the core, control nets of 12 to 19 fF) matches its schematics, but the transfer bench at ss_cold on its extraction gives 88.6 ns against the 80 ns of the specification, and the two full-scale steps do not finish within the phase. The same bench on the schematic gives 43.6 ns. The coarse ramp of y1 is a third slower (35 against 56 mV/ns), the crossing-to-E1 delay is 3.6 to 6.6 ns against 2.2 to 3.1 ns, and the fine ramp, which returns the coarse ramp's overshoot at an eighth of its slope, takes 26 to 32 ns against 4.5 to 12.9 ns.

- First attempt: the array's bottom-plate lanes moved from metal2 (0.5 um) to metal1 (0.3 um), and OUTP and OUTN were put at the two ends of the joining channel, away from S and SB. The coupling between OUTP and OUTN fell from 121 to 81 fF and the coarse ramps ended 0.2 to 1.7 ns sooner, but the figure stayed at 88.6 ns.
- The detector's delay was traced in its block testbench at ss_cold: the extracted cbsc_det_chop takes 3.7 to 4.9 ns on a fine crossing against 1.8 to 2.5 ns on its schematic. Removing all wiring capacitance of A1 and B1 from the extracted netlist gains 0.45 ns, and removing that of the chopper and gate nets changes the fine delay little but removes a 1.3 ns difference in the coarse delay between the two chop states. The larger cause is the pair's drain junction: its 20 single-finger units give A1 and B1 twice the drain area and perimeter of the schematic's nf = 10 devices.

- Second attempt: the pair was redrawn as two-finger units (A BB AA BB ... BB A) that share each drain strip between fingers of one side, which gives A1 and B1 the schematic's 21.75 um² and about 153 um of drain junction. The row stayed at 88.6 ns. The chopper and equaliser switches then moved into the pair's row, and the third stage next to the second stage's mirror, because the extracted detector lost more on its second-stage output X (18 fF of wiring, down to the third stage at the foot) than on A1 and B1. Every step then finished, and the row gave 85.7 ns.
- Third attempt: the virtual grounds' metal5 lanes moved from over the rows into the gaps between them, which cut the coupling between VGP and VGN from 114 to 29 fF (82.4 ns). The output and Cs1 bottom-plate lanes followed into the gaps on metal1, and each leaf's OUTP and OUTN risers were put at the two ends of its ports, which cut the coupling between OUTP and OUTN from 81 to 28 fF and brought the row to 78.3 ns, inside the 80 ns of the specification.

The preset pulse is still 2.9 ns longer than on the schematic, and the detector's crossing delay about one nanosecond longer, so the margin at ss_cold is 1.7 ns.

## Measure parameter printed twice

The unchopped detector's block testbench computed the spread of its three fine-crossing delays with `.meas tran ... param=`. In batch mode ngspice printed the figure and then the same name once more as "failed", and the crossings table stopped on that line. The parameter is gone; the three delays are printed on their own.

## Overload error over a 64-cycle window

The overload bench at ss_cold returned to -0.5 FS within 17 cycles but read an error of 0.0625 FS against the 0.05 FS row, over a plain average of the 64 bits that follow the 32-cycle allowance. A plain average of N bits misses the input by 4 Δy1 / N, where Δy1 is the change of y1 across the window in units of the reference, and the ideal loop of tests/test_measure.py already reaches 0.041 FS over 64 cycles at -0.49 FS. The window is now 128 cycles, as in the dc row, which bounds the ideal loop's error at 0.021 FS, and the bench runs 160 cycles after the step.

## Undershoot variation at ss_cold

With the top-plate transmission gates and the bench's bit moved off the transfer, the undershoot bench on the schematic gives 0.25 mV at tt and 0.30 mV at ff_hot, but 5.2 mV at ss_cold against the 1 mV row. At ss_cold the virtual-ground error is flat near -9 mV at every level except those near y1 = +0.08 V, where it reaches -12 to -14.6 mV in both chop states. In a diagnostic copy of the ss_cold run with the second stage replaced by 0.5 pF on each output (not committed), the error is -10.9 to -11.5 mV at every level, about 0.8 mV of variation at the output. The bump therefore comes from the second stage. Holding the second stage's y1 sample on for four buffer delays past PH2D, so that its switches open only after the first stage has cut its detector gates, left it in place (5.0 mV, a second diagnostic copy, not committed). In this bench the second stage integrates the held y1 and leaves its range except where y1 is near zero, so the bump may come from the second stage's own transfers, through a node the two stages share (VCMI, the ramp biases or the supply), rather than from its sampling. That is not traced yet. On the extraction of the drawn first integrator the bump is absent (see the note on the undershoot levels below), so it belongs to the schematic run of cbsc_int1, which carries no wiring.

## Quantizer hysteresis at ff_hot

The quantizer's block testbench alternates ±1 mV at its input. At ff_hot, and at the ff crossings, all three decisions came out inverted. It is not hysteresis in the circuit. With a constant input at ff_hot, the decision flipped at about -1.5, +0.25 and +1.25 mV, which no offset or memory can produce, and before each clock edge DP, DN, XP and XN were all precharged to the supply. With a 10 ps step, or with reltol 1e-5 at the 0.1 ns step, the decisions at -1, +0.5 and +1 mV came out right. The latch regenerates in tens of picoseconds at the fast corner, and the 0.1 ns step with the default tolerances left a numerical error of about 1.5 mV in the balance it starts from. The testbench now runs at 10 ps (10 s a run), and all three decisions are right at tt, ss_cold, ff_hot, ff_low_hot, ff_cold and ff_hot_rc_high (the block testbench under plain ngspice, schematic). The modulator's benches keep their 0.5 ns step, so their quantizer resolves only a few millivolts at ff; the loop shapes that error by both integrators.

## Coarse ramps to the phase edge in overload at ss_cold on the extraction

In the CI run the overload bench at ss_cold counted 34 coarse ramps that reached the phase edge, against none at tt and ff_hot and none at ss_cold on the schematic. On the extraction the preset lasts 13.3 ns at ss_cold instead of 10.5 ns, and the coarse-ramp limit, an RC timer that starts when the preset ends and expires 64 ns later in the sequencer's block testbench, then ends within a few ns of the phase edge, so the bench reads those ramps as reaching it. The timer's spread over the corners (37 to 73 ns at the crossings) leaves no resistor length that suits both ends, so the limit was redesigned.

The limit is now one ramp unit charging a 14 um MIM capacitor from the start of the phase, so it tracks the ramps' own full-scale time (47 to 73 ns after the preset over the crossings, sequencer testbench). The overload run at ss_cold on the extraction (`signoff sim signoff/rhizodelta.toml overload --corner ss_cold --samples 0`) counts one ramp at the phase edge instead of 34. Through the overload the limit ends E1 57 ns after it starts, and no coarse ramp reaches the edge. Three cycles after the step back to -0.5 FS the coarse crossing came 54 ns into E1, with y1 at 1.1 V, and the fine ramp, which takes up to 30 ns at ss_cold on the extraction, was still running at the edge. A shorter limit would leave too little margin over legitimate coarse ramps, which reach 37 ns for y1 = +0.6 V at tt and ss_cold (the sequencer testbench holds E1 for 40.8 ns), because the limit is already down to 47 ns at sf_cold. A limit that also cut the fine ramp would cut the fine ramps of full-scale transfers at ss_cold on the extraction, which end 77 ns into the phase. With the earlier benches' 0.5 ns step ceiling and the 9.5 um detector loads the same run counted 3, in cycles 11 and 12 on the way into overload and in cycle 43, each after a coarse crossing 51.8 to 55.8 ns into E1. The row stays listed in signoff/pending with its figure of 1. The window that a shorter limit must hit was read from the transfer bench on the extraction at the crossings (doc/crossings.md) and the limit of the sequencer testbench (schematic): legitimate coarse ramps last up to 36.3 ns at sf_cold, 37.6 ns at ss_cold, 39.3 ns at ss_cold_rc_low and 41.2 ns at ff_hot_rc_high, against limits of 47.2, 55.4, 55.4 and 72.9 ns there. In the overload run at ss_cold the crossing 48.8 ns into E1 (cycle 44) left the fine ramp room to finish and the one at 54.2 ns did not, so the limit at ss_cold must end near 49 ns. A limit capacitor 13% smaller than the 14 by 14 um one would give about 49.8 ns at ss_cold and 41.1 ns at sf_cold, 4.8 ns above the longest legitimate coarse ramp there. That third attempt is described in the next note.

## Smaller limit capacitor for the overload edge

The third attempt at row overload_ramps_at_edge draws the limit capacitor C4 13.1 um square instead of 14 um, 12.4% less area, in the schematic and in the layout (commit 31d26e0). A 13 um square was tried first in the sequencer testbench. It gave 40.53 ns after the preset at sf_cold and failed the never-trips case there, because E1 fell before the 46.4 ns into the phase that the case holds. The limit counts from the start of the phase, so the time after the preset shrinks by more than the capacitor's share.

With 13.1 um every case of the sequencer testbench passes at tt, ss_cold, ff_hot and the seven crossings, with the bias reference fed each corner's unit current. The limit after the preset is 51.6, 48.3 and 57.3 ns at tt, ss_cold and ff_hot and 41.2 to 63.4 ns at the crossings, at least 4.9 ns past the longest legitimate coarse ramp of the transfer bench on the extraction (doc/crossings.md, schematic). The redrawn cbsc_int1 passes DRC, LVS and its planted layout fault, and the transfer row gives 78.7 ns at ss_cold on its extraction (`signoff run -j 2 signoff/cbsc_int1.toml`, SIGNOFF PASS). The block's area stays 58,322 um².

The overload bench was run on the extraction at each sign-off corner (`signoff sim signoff/rhizodelta.toml overload --corner CORNER --samples 0`, commit 31d26e0):

| Corner | Limit in the overload, E1 start to end (ns) | recovery_cycles | err_fs (FS) | ramps_at_edge |
|---|---|---|---|---|
| tt | 50.2 to 51.3 | 15 | 0.016 | 0 |
| ss_cold | 48.4 to 50.3 | 14 | 0.031 | 1 |
| ff_hot | 56.4 to 58.7 | 16 | 0.016 | 0 |

The first stage no longer reaches the phase edge at ss_cold. Its coarse ramps through the overload end at the limit 48.4 to 50.3 ns after they start, against 57 ns with the 14 um capacitor, and the latest crossing of the recovery comes 47.4 ns into E1 (cycle 43), after which the fine ramp finishes inside the phase.

The ramp left at ss_cold is a fine ramp of the second stage in cycle 37 of the overload, in a transfer that should have been held at the preset. Its detector had crossed before the preset ended, as in every held transfer of the run, and DET stayed high throughout. A rerun of the same deck up to that cycle with the sequencer's nodes saved (run folder outside the repository) shows the cause. A single time step of 0.71 ns spans the end of the preset, the window opening and the setting of the crossing latch, and in that step the latch that records a coarse ramp (ran) was set although E1B stayed at the supply and E1 never rose. With cross and ran both set and done still clear, E2 rose and ran to the phase edge, driving y2 to -1.60 V. Nothing ends it, because the limit stands aside once a crossing has come, and the detector never crosses back. In the same held transfer one cycle earlier the steps were 0.2 to 0.25 ns long, and ran stayed clear. The same deck with breakpoints every 0.1 ns across that preset end (a PWL source on a dummy resistor, so the run is unchanged up to there, with y2 of the four cycles before it equal to the bench's) held the transfer normally, with ran clear and E2 low. The event is therefore a numerical one of the bench's step control (1 ns ceiling with bypass), of the same kind as the done latch that changed state in one step at ff_hot (see the note on coarse ramps that ran to the phase edge at ff_hot). The row is met at tt and ff_hot and missed at ss_cold, so it stays listed in signoff/pending.

A fourth attempt would have to make the held case independent of the ramp latches' states when P ends, for example by setting the done latch directly when DET is high as act_d rises, so that a held transfer can never start E2. The other option would be a bench step control that resolves the end of the preset, weighed against the run-time budget. Neither is built or run. Shortening the limit further would not help, because it does not act once a crossing has come.

## Undershoot levels that miss the end of the swing

The undershoot bench reached each level from the one before it, so the mean undershoot of every held transfer (4 to 7 mV) accumulated along the sweep. On the extraction at ss_cold the highest level ended at 0.54 V and the run gave no figure, although the variation over the seven levels that it did read was 0.51 mV. The bench now runs two sweeps, each from a reset: one down to -0.5, -0.55 and -0.6 V and back to 0 V, and one up to +0.6, +0.7 and +0.75 V and back to +0.2 V, so that one of the close levels at each end lands between 0.55 and 0.65 V at every corner. It runs 52 transfers instead of 37, and its time-out went from 45 to 120 minutes, because on the loaded machine two of its first runs did not finish in 45. On the extraction it reads ten levels at tt and ss_cold and nine at ff_hot, and gives 0.16, 0.82 and 0.41 mV, which meets the row at every corner; the lowest virtual ground is 0.023, 0.053 and 0.038 V (`signoff sim signoff/rhizodelta.toml undershoot --corner CORNER --samples 0`).

## Equaliser released late at ff_hot

The detector's equaliser let go 2.05 ns before the preset ended at ff_hot in the sequencer's block testbench, against the 2 ns that the level test at the end of the preset needs, because its RC window (R3, 20 um) tracks the preset's. R3 is now 15 um, which releases it 2.97, 4.24 and 2.42 ns before the preset ends at tt, ss_cold and ff_hot (eq_margin, cbsc_seq block testbench, schematic).

## Detector gain at ff_hot with high poly

The chopped detector's first stage gave a gain of 3.88 at ff, 1.98 V, 125 C with the high-resistance poly at its high corner, under the 4 that the noise budget assumes. A 10 um load gave 3.01 there, so the gain was not short of resistance but of headroom: the loads' drop left the input pair's drains too close to its sources, and the pair left saturation. The loads are now 8.5 um (9.5 um before). The gain is 4.63 to 6.84 over the crossings and the sign-off corners (chopped detector testbench, schematic), and the noise row moves by under 1 uVrms.

## Limit reset held through the preset

The first cut of the unit-current limit released its reset NMOS with dly_n, so that the timer started when the preset ended. The sequencer testbench then failed its overload case at tt: after a held transfer the capacitor was still charged when the phase ended, and until the slow dly_n rose again the limit set the done latch, so S was still high 2 to 3 ns after the phase ended, where the testbench expects it low. The reset is driven by act_n again, which empties the capacitor as soon as the phase ends, and the limit counts from the start of the phase. Every testbench case passes at the sign-off corners and the crossings.


## Detector output left high while disabled at sf_cold

The unchopped detector (second stage) forces its output low while EN is low by pulling its third-stage node Y to the supply with a PMOS. At sf, 1.62 V, -40 C and 0.45 V input common mode with +50 mV held, that PMOS (W=0.42, L=0.15) lost to M10, which is fed forward from the first stage and carries up to 3/4 of the always-on tail: Y sat at 0.51 V and the output at 1.40 V, so the block testbench saw no rising edge after the enable. The sequencer reads the output only after the preset, so no transfer went wrong, but the output sat between the levels at the sequencer's gates. The PMOS is now W=1: Y stays at 1.43 V and the output at 0 V while disabled, and the enable time is 0.32 to 0.48 ns at every crossing and sign-off corner (detector block testbench at commit fcc3878, schematic).

## Level test reading a stale detector output at two crossings

The transfer bench on the extraction of cbsc_int1 (layout of commit fcc3878, nor3_1 drivers), run once at each crossing of the corners outside CI (the ss_cold deck with the crossing's models), held two transfers at the preset at ss, 1.62 V, -40 C with low-resistance poly, one of them to a target of +0.2 V, and one at sf, 1.62 V, -40 C to a target 0.1 V from the preset level. All three were in the chop state whose equalised detector output is high. While equalised, the detector's second stage is clamped so that its output equals CHOPB, and after the release the input switches' gates (GS and GX, each driven by a nor3_1 whose three series PMOS are high-threshold devices) rose over about 4 ns into 28 to 40 fF of wiring and the switches' gates. The release comes 3.5 ns before P ends at ss_cold with low poly, because both RC windows shorten with the poly, so the sequencer's crossing latch sampled the stale high output when P ended and held the transfer. GS and GX are now driven by nor3_2. In a copy of that extracted netlist with those two cells' devices doubled (not committed), every transfer of both crossings finished, the target of +0.2 V at 0.200 V; the redrawn layout passes DRC and LVS, and the crossing runs on its extraction are in doc/crossings.md. The chopped detector's block testbench (schematic, commit 439163d) passes its level cases at every sign-off corner and crossing with nor3_2 (first-stage gain 4.63 to 6.84, crossing delays 1.59 to 2.63 ns). Its level cases hold the inputs inside the switches' range, where the old drivers also passed, so they did not show the fault.

## First transfer after reset beyond 80 ns at two crossings

The transfer bench on the extraction of the layout of commit 439163d, run outside CI at the crossings (doc/crossings.md), finishes every transfer, but the first one after the 8-cycle reset takes 86.9 ns at fs_cold and 84.6 ns at ss_cold_rc_low, and the second 80.2 ns at fs_cold, against the 80 ns that the transfer row holds at tt, ss_cold and ff_hot (78.6 ns at ss_cold in the CI run of 2b0e2db). The long part is the first transfer's fine ramp, 41.3 and 37.1 ns against 20 to 30 ns later. The cause is not traced and nothing is changed; the case stands in signoff/pending as crossing_transfer_fs_cold.

## First transfer after reset slowed by the virtual-ground common mode

The first transfer after reset is the longest of the transfer bench on the extraction because the virtual grounds start it about 0.25 V above their steady common mode. Reset ties both plates of Cf1 to VCMI, so Cf1 leaves reset with no common-mode charge. The preset and the restore then hold the outputs near the preset centre (0.9 V), and the virtual grounds follow by Cf1/(Cs1 + Cf1 + Cp), about 0.8 of that step. Only the Cs1 top plates, sampled on VCMI each cycle, pull them back, by a factor of about 0.77 a cycle. At the virtual-ground level reached in the first transfers the chopper's NMOS input switches (gates at the 1.62 V supply) barely conduct, so the detector's gates lag the virtual grounds during the coarse ramp and the crossing is seen late. Each nanosecond of coarse delay costs several nanoseconds of fine ramp.

The figures come from a copy of the deck that `signoff sim signoff/cbsc_int1.toml transfer --corner ss_cold --samples 0` wrote at commit 8a88f08 (extraction of the layout of commit 439163d), with more nodes saved. Its samples are those of the bench (78.65 ns). The lag is GA - GB against VGP - VGN at the moment the virtual grounds cross.

| Transfer | Virtual-ground common mode at the end of P (V) | Common mode at the crossing (V) | Gate lag at the crossing (mV) | Coarse delay (ns) | Fine ramp (ns) | Transfer (ns) |
|---|---|---|---|---|---|---|
| 0 (first after reset) | 0.813 | 0.837 | 86 | 5.34 | 30.5 | 78.6 |
| 1 | 0.763 | 0.783 | 33 | 4.29 | 23.5 | 76.0 |
| 2 | 0.730 | 0.749 | 16 | 3.73 | 18.4 | 58.1 |
| 3 | 0.697 | | | 3.48 | 18.2 | 48.0 |
| 4 | 0.677 | | | 3.35 | 21.0 | 41.6 |
| 5 | 0.656 | | | 3.42 | 21.5 | 43.0 |

The bias lines are settled when reset ends (VBP, VBPC, VBN, VBNC, IDET1 and the restore's VCMFB move by under 5 mV between the first and the sixth transfer). VCMI is not. Its buffer in bias_gen slews into its 10 pF decoupling capacitor from the 0.12 V of the operating point, reaches 0.48 V when the 8-cycle reset ends and about 0.60 V two cycles later. It moves the reset level of the virtual grounds and the outputs together, so it changes the virtual-ground common mode of the first transfer by little, but it is a second node that is still settling from reset. The reset switches (nfet_01v8, W=0.5) also leave 39 mV between VGP and VGN at the end of reset, against the charge that Cs1 brings to the virtual grounds in each PH2 of the reset, and y1 starts from -26 mV.

Five experiments were run on copies of that extracted netlist and deck (not committed):
- An ideal 0.9 V source on both outputs through 2 kohm during reset (diagnostic only). The reset switches of the virtual grounds could then no longer hold them: VGN rose to 1.03 V, where their NMOS does not conduct, and y1 started at +0.39 V. A reset of the outputs to the preset centre needs stronger virtual-ground reset switches with it.
- Output reset switches to VREFN (nfet_01v8, W=0.5, L=1) with a pfet_01v8 (W=1.5, L=1) from each output to VREFP, and virtual-ground reset switches of W=2. The outputs reached only 0.55 V in reset. DC operating points of such a pair of lvt devices between the references (tt, ss_cold, ff_hot and five crossings) put the middle within 0.1 V of one rail or the other, 0.51 to 0.62 V or 0.86 to 1.28 V depending on the sizes, because one device always saturates. A reset level from two MOS devices is therefore not usable.
- The outputs reset to the middle of two res_high_po_0p35 of 20 um between VREFP and VREFN, switched at both ends by RST and RST_N, through lvt transmission gates (nfet W=1, pfet W=2, L=0.35), and virtual-ground reset switches of W=2. The virtual-ground common mode of the first transfer falls from 0.81 to 0.44 V (below its steady level, because VCMI is still low at the end of reset), the coarse delays are 3.14 to 3.31 ns in every transfer, and the first transfer takes 69.4 ns instead of 78.6 ns. The longest transfer is then the second (to +0.58 V), 76.1 ns against 76.0 ns before, because the fine ramps of the later transfers grow by 0.3 to 3.8 ns at the lower common mode, although their coarse delays are shorter; that was not traced further. The row would give 76.1 ns, not the 75 ns aimed at.
- The preset resistor shortened from 46 to 32 um and the equaliser's from 15 to 10 um. The preset then lasted 11.4 ns and the row gave 76.0 ns, but on the sequencer testbench at ff_hot (schematic) the equaliser was released only 1.78 ns before the preset ended, under the 2 ns of the level test. With 36 and 11 um the margin was 2.00 ns at ff_hot. Both windows are RC delays from act, so their margin shrinks with the preset.
- The step-control comparison at tt, on the transfer bench deck at tt cut to 8 reset cycles and 3 transfers. Against the reference (50 ps ceiling, reltol 1e-4, chgtol 1e-16):

| Netlist | First y1, reference (V) | 0.2 ns, chgtol 1e-16 (mV) | 1 ns, reltol 1e-4 (mV) | 1 ns, bypass, reltol 1e-4 (mV) | 1 ns, bypass (mV) |
|---|---|---|---|---|---|
| as drawn | 0.394122 | -0.043 | | | +7.17 |
| outputs reset through the MOS pair (second experiment) | 0.393512 | -0.016 | +0.056 | +0.079 | +2.57 |
| outputs reset to the divider (third experiment) | 0.390655 | -0.101 | | | +4.58 |

The bench's own control (0.2 ns ceiling, default tolerances, over its 14 cycles) gives +0.089 mV on the divider netlist. The bitstream control (1 ns, bypass, reltol 1e-3) is off by 1 to 3 mV in the later steps too, as the agree deck showed. The three values 30 mV apart that the agree deck gave on its first transfer do not appear in the first stage alone, with or without the reset change, so they need the whole modulator, which was not run. Blank cells were not run.

Nothing is changed in the circuit. The fix that the trace points to is a reset that leaves Cf1 with its steady common-mode charge, as in the third experiment. It changes int1_sc and its layout, where the resistors need the flattening that the sequencer and the detector already have, so it was not drawn, checked or rerun in this change. With it the transfer row still needs a shorter preset, which needs the equaliser's release timed apart from the preset's own RC. The case stays in the pending list.

## Step error of the bitstream control on forced bits

With the quantizer's bits forced from a recorded bitstream (Step control of the benches), the bitstream benches' control (1 ns ceiling, bypass, reltol 1e-3) leaves 9.2 mVrms of per-transfer step error at tt and 4.0 mVrms at ss_cold against a 50 ps reference, with one pair of transfers at tt off by +43.9 and -31.3 mV. reltol 1e-4 at a 1 ns ceiling without bypass leaves 0.046 and 0.074 mVrms at 3.1 to 3.4 times the CPU. At ff_hot (commit 53358a1) the bitstream control leaves 1.66 mVrms and tol4_1n 0.033 mVrms, and at ss_cold in the same set tol4_1n leaves 0.061 mVrms. The bitstream benches keep their control, since their rows count bits. A run that feeds the model comparison needs the accurate control, and the agree bench's short run has it.

## Looser tolerance parting one transfer at ff_hot

reltol 3e-4 at a 1 ns ceiling, two thirds of the accurate control's cost, held the per-transfer step within 0.2 and 0.3 mVrms at tt and ss_cold on forced bits, and was a candidate for the agree bench's short run. At ff_hot (commit 53358a1) transfers 22 and 23 landed +49.8 and -37.4 mV off the reference, 10.5 mVrms over the window, on a -313 mV step. The cause is the tolerance: the same deck at reltol 1e-4 holds every step within 0.073 mV at ff_hot. The candidate is not used, and the control is judged at all three corners before it is chosen (Step control of the benches).
