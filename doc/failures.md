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

Coarse sources drawn as one device with nf=12 gave 55.5 uA (PMOS) and 64 uA (NMOS) against a single-unit reference, because a folded device does not match the unit's edge and diffusion geometry. The coarse sources are now twelve copies of the exact unit, giving 59.7 uA.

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
