Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table keeps each finding with its failing case, severity, fix and the test or run that covers it. Findings DR-1 to DR-11 come from the first review. R2-1 to R2-4 come from a second review of the plan, and each was checked against the circuit as built. R3-1 to R3-7 come from reading the first whole sign-off run on the schematics bench by bench, and R3-8 to R3-12 from a review of revision 2 of the plan, in which cases were worked through by hand at the worst corner. R4-1 to R4-10 come from a reading of the revision 2 schematics, benches and layout against the requirements, with cases run at ss_cold and ff_hot, and R5-1 to R5-4 from the block testbenches at the corner crossings (doc/crossings.md) and the overload run on the extraction. R6-1 to R6-10 come from reading the CI run of dce9307 and a review of the run-time plan (revision 3), with R6-2's magnitude and R6-10 from runs of the agree deck at tt at different step controls. The figures quoted here come from the whole sign-off run that the README's results table names (`.ci/run` on a clean clone, the first integrator from its extraction and the rest from the schematics), except those given with a block testbench, which come from `make blocks` on the schematics at the corner named, and those marked as schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR-1
     - The fine ramp lasts (I1/I2) times the coarse loop delay, so at a 1/16 ratio and 2.5 ns at ss_cold the transfer takes 83 ns against the 80 ns row.
     - serious
     - Fine current 1/8 of coarse (8 coarse units, 1 fine unit in cbsc_ramp), so the fine ramp lasts about 8 loop delays; loop delay budget 2.0 ns at ss_cold.
     - transfer bench at ss_cold prints the preset, E1 and E2 widths and both loop delays, with a target 0.1 V from the preset level in both chop states: 43.6 ns on the schematic and 78.6 ns on the extraction of cbsc_int1 (CI run of 2b0e2db), met.
   * - DR-2
     - A constant-gm bias makes the ramp slopes 3 to 6 times steeper at ff_hot than at ss_cold, so undershoot and offset fail there.
     - serious
     - Clock-referenced ramp currents: bias_gen regulates a switched-capacitor resistor against the reference. The unit current is 5.14, 5.13 and 5.13 uA at tt, ss_cold and ff_hot (bias_gen block testbench).
     - undershoot bench at every corner (undershoot.var_mv and undershoot_mean_mv), dc at ff_hot.
   * - DR-3
     - At 2.5 to 4 s of CPU per cycle the sine run cannot finish inside a 30 minute CI.
     - serious
     - The CPU time per cycle of the whole modulator was measured on short slices at tt before the bench lengths were set, and each bench sets minutes.
     - A 9-cycle slice of the dc deck alone on the machine takes 6.7 s of CPU per cycle at a 0.5 ns step ceiling, about three quarters of it in device evaluation. With bypass and a 1 ns ceiling in the bitstream benches (R5-4) the sine runs took 28 to 32 CPU-minutes each in the CI run and the whole run 94 minutes on 8 cores (README). Still open: the run time.
   * - DR-4
     - The ideal loop gives 68.8 to 70.2 dB across tone bins and phases, leaving 46 to 71 uVrms for noise and distortion.
     - moderate
     - Noise budget 35 uVrms, one fixed tone. The model that prints SNDR with noise on and off is not built yet.
     - model bench, pending.
   * - DR-5
     - Ramp sources left on through the whole cycle draw 170 to 340 uA.
     - moderate
     - cbsc_ramp steers its current to a dump only while EN is high and draws nothing while EN is low (0.1 nA at tt in its block testbench).
     - dc bench at tt prints the total supply power (dc.p_mw). A split of the supply current by block is not printed, because the blocks share one supply.
   * - DR-6
     - The bottom-plate step throws the virtual ground past the crossing before the preset lands, so E1 is skipped and the stage samples a rail.
     - serious
     - The sequencer arms its crossing latch only when P ends, and the bottom plates switch inside P. Because the preset now starts from the references (R2-1), E1 is short where the output ends near the preset level, so the check is that E1 runs in every phase of a 0.25 FS input rather than a 5 ns width.
     - row coarse_ramp_runs of the project's configuration: dc.e1_missed (first-stage phases whose coarse ramp did not run, or ran on to the phase edge) must be zero at every corner, and dc prints e1_min_ns; cbsc_seq block testbench case "edge inside P" at three corners. Zero at tt, ss_cold and ff_hot and in the eight mismatch samples.
   * - DR-7
     - With the quantizer clocked at the end of the second stage's ramp, V changes while Cs2b is still on the virtual ground.
     - serious
     - The quantizer clock is NOR(PH1, PH1D), so it latches after PH1D falls.
     - row bit_steady_in_ph1: dc.v_changes_in_ph1, the cycles in which V changes inside PH1, must be zero at every corner. Zero at tt, ss_cold and ff_hot.
   * - DR-8
     - Pairing bit n with the input of cycle n gives 0.006 FS on a perfect modulator.
     - moderate
     - Bit n is paired with the input sampled one cycle earlier through a sinc3 filter of length 94.
     - tests/test_measure.py: the ideal loop's bitstream passes at lag 1 and fails at lag 0.
   * - DR-9
     - At ss, 1.62 V, -40 C the top-plate, virtual-ground and input switches open to hundreds of kohm.
     - serious
     - Top plates at VCMI 0.55 V with NMOS switches, low-threshold transmission gates for the input and the y1 sample, sized at ss_cold.
     - row switch_resistance: the switches bench gives the worst on-resistance over each switch's range at every corner, 3.57 kohm at ss_cold against 5 kohm. The planted fault in tests/faults/ drives the input gate's PMOS with the wrong phase, which this row must catch.
   * - DR-10
     - Rail presets centre the output common mode on VDD/2, so a restore aiming at 0.9 V must skew the sink.
     - moderate
     - The preset now goes to VREFN and VREFP, whose centre is the 0.9 V reference common mode, and cbsc_cmr compares the held outputs with the preset levels through equal capacitors, so the restore and the preset aim at the same level at every supply.
     - dc bench at every corner prints cm_err_mv (spread over the last 64 cycles): 13.4 mV at tt, 20.7 mV at ss_cold and 24.7 mV at ff_hot, met (R3-4 holds the fixes).
   * - DR-11
     - The restore updates only at a preset, so after a reset its output could start near 0 V with the sink off.
     - moderate
     - cbsc_cmr holds VCMFB at VBNREF while RST_N is low.
     - dc bench releases reset after the bias has settled, so VCMFB starts at VBNREF. The powerup bench starts from a supply ramp with VCMFB at 0 V and fails if it did not (row powerup_dc).
   * - R2-1
     - Presetting the outputs to the rails drives a virtual ground up to 0.38 V below VSS at 1.98 V and +0.44 V of y1, where the off switches leak.
     - serious
     - cbsc_preset pulls OUTP to VREFN and OUTN to VREFP (0.5 and 1.3 V), so the preset step seen by the virtual ground is at most the output swing.
     - row virtual_ground_floor: undershoot.vg_min_v, the lowest first-stage virtual-ground voltage over the undershoot run, must stay above -0.1 V at every corner. 0.023, 0.053 and 0.038 V at tt, ss_cold and ff_hot on the extraction of cbsc_int1, with the two-sweep undershoot bench; the CI run's earlier bench gave no figure at ss_cold, because its held levels did not reach +0.6 V there.
   * - R2-2
     - After a negative overload the detector has already crossed when P ends, its edge is ignored, E1 runs to the phase edge and the loop locks up.
     - serious
     - cbsc_seq tests the detector's level when P ends: if it is already high, S rises at once, E1 and E2 never start and the preset output is held.
     - cbsc_seq block testbench, case "overload", passes at tt, ss_cold and ff_hot. The overload bench (-1.5 FS for 40 cycles, then -0.5 FS) holds rows overload_recovery (17, 15 and 18 cycles), overload_error (0.031 FS) and overload_ramps_at_edge (0, 1 and 0 at tt, ss_cold and ff_hot, the ss_cold figure still listed, R5-1).
   * - R2-3
     - A 19-bit sinc3 output wraps to negative full scale after 190 ones at the input.
     - serious
     - The decimator is not built yet. Its rule is written into the pending entry: the output saturates at +262143 and -262144, and its bench drives all-ones and all-zeros streams against an unbounded integer reference.
     - pending (decimator).
   * - R2-4
     - Dividing the detector's flicker noise by the OSR lets the noise row pass falsely.
     - serious
     - The noise measurement integrates the detector's noise from 78 Hz to 40 kHz in full and divides only the white part per decision by the OSR.
     - tests/test_measure.py (flicker counts in full, white divides by the OSR); noise bench at 125 C.
   * - R3-1
     - The noise bench referred the detector's threshold error to the input by (Cs1 + Cf1 + Cp)/Cs1, about 5.3. The error that a threshold leaves on Cf1 is taken back at the next transfer, so it refers as (a - b z^-1) with a - b = 1 in band, and the 699 uVrms figure at tt, 125 C was 5.3 times too high.
     - serious
     - tools/measure.py refers a threshold error one to one in band, and by 1 + 2Cg/Cs1 once chopped (R3-12).
     - tests/test_measure.py (a constant error refers one to one, white noise per decision lands in band divided by the OSR, the chopped gate term). Row chopped_offset of the project's configuration: the offset bench puts 20 mV in series with one detector input and compares the mean y1 step over both chop states with (Cs1/Cf1) times it.
   * - R3-2
     - The first detector's first stage had a gain of 1.3 with NMOS diode loads, so its loads and second stage dominated: 433 uVrms per decision and 125 uVrms of flicker in band at 125 C, 137 uVrms at the input against the 60 uVrms row.
     - serious
     - cbsc_det_chop: lvt PMOS pair W=150 L=0.5 with poly loads of about 9 kohm (first-stage gain 4.8 to 5.6 at the sign-off corners, R5-3), chopped at its inputs and swapped back in logic after the third stage. Integrator 2 keeps cbsc_det.
     - noise row at 125 C: 39.5, 38.6 and 41.4 uVrms at tt, ss_cold and ff_hot on the schematic, with the share of each device in doc/detector_noise.md (input pair 58 to 66%).
   * - R3-3
     - A target near the preset level was crossed while the detector still recovered from the preset's overdrive, so the fine ramp overran: 90.2 ns at ss_cold against 80.
     - serious
     - The detector is equalised through PH1 and early in P, and released at least 2 ns before P ends (R3-8). The transfer bench holds a target 0.1 V from the preset level in both chop states.
     - transfer_time at ss_cold: 43.6 ns on the schematic. The figure on the extraction is in doc/layout.md.
   * - R3-4
     - At ff_hot the end-of-transfer output CM fell by 4.8 mV per ns of coarse ramp and extrapolated to 41 mV above the preset centre at zero ramp length, and the CM spread was 154 mV against 50.
     - serious
     - The kick was the top-plate switch on the OUTN side, which the preset lifts out of its NMOS range, and DAC bottom plates that floated at the start of P (doc/failures.md). The sequencers start on the delayed phases, and the top-plate switches are low-threshold transmission gates. The restore's switches are transmission gates.
     - cm_restore at every corner in the dc run. The restore-step bench (cmstep) prints the gain per cycle at the short and the long ramp at each corner (rows cm_restore_ratio_low and cm_restore_ratio_high).
   * - R3-5
     - The undershoot varied by 8.3 mV at tt and 22.7 mV at ff_hot against 1 mV.
     - serious
     - Two causes were found (doc/failures.md): the virtual-ground common mode was still settling from the reset, and at ff_hot the ramp's PMOS steering switches leaked after the transfer. The bench now resets for 12 cycles and holds each level, and the PMOS steering switches are L=0.25.
     - undershoot_var at every corner, on the extraction through the drawn first integrator: 0.16, 0.82 and 0.41 mV at tt, ss_cold and ff_hot with the two-sweep bench, met.
   * - R3-6
     - `.ci/run` installed pytest with pip, which a distribution's own Python refuses as an externally managed environment.
     - moderate
     - The test dependencies are installed into a virtual environment under build/, with python3-venv from the distribution where the module is missing.
     - `.ci/run` on a clean clone with an empty HOME and the distribution's python3 first on PATH (README).
   * - R3-7
     - The whole modulator cost 5.1 s of CPU per cycle, and CI took 45 to 51 minutes.
     - moderate
     - The clock generator's delays are RC sections instead of chains of kit cells (46 transistors against 194), which cut the CPU time of a whole-modulator slice by 39%.
     - CPU minutes of each bench from the CI run, in the README.
   * - R3-8
     - If the equaliser lets go when P ends, the level test at the end of P reads a balanced detector.
     - serious
     - The equaliser is released by an RC window of the same kind as the preset's (cbsc_seq R3, C3), 2.97, 4.24 and 2.42 ns before P ends at tt, ss_cold and ff_hot (cbsc_seq block testbench, eq_margin).
     - dc_accuracy_mismatch over its 8 seeds, and the overload bench, which counts transfers held at the preset and ramps that reach the phase edge.
   * - R3-9
     - Swap-back switches at first-stage outputs near 0.85 to 1.0 V would sit in the dead band at ss, 1.62 V, -40 C.
     - serious
     - The swap back is made in logic, by an xnor2 after the third stage, so no switch is in the signal path after the input.
     - switch bench: the chopper and equaliser switches at every corner (row chopper_switch_resistance).
   * - R3-10
     - Two 5 kohm input switches would add 180 to 260 uVrms per decision and up to 0.75 ns of loop delay.
     - moderate
     - Chopper switches nfet_01v8_lvt W=3, at most 0.85 kohm over 0.45 to 0.65 V at ss_cold.
     - row chopper_switch_resistance (at most 1 kohm): 0.85, 0.43 and 0.37 kohm at ss_cold, tt and ff_hot. The noise bench keeps the switches in the detector's .noise (21 to 33% of its first-stage noise).
   * - R3-11
     - With the offset chopped, y1 steps alternate by about ±2.4 Vos, so one transfer per level puts 2 Vos into the undershoot figure.
     - moderate
     - The undershoot and offset benches take each reading over both chop states and drop the first transfer after a change. The model's chop state is the next release's.
     - undershoot and offset benches.
   * - R3-12
     - Swapping the inputs moves the gates' charge between the virtual grounds at each toggle, so an unchopped error refers by 1 + 2Cg/Cs1.
     - minor
     - The referral includes Cg from the noise bench (175 fF at tt, so 1.35). Because the gates return to VCMI between transfers, the term is an upper bound here.
     - tests/test_measure.py (the referral with Cg); noise bench.
   * - R4-1
     - The switch bench swept the top-plate switches only around VCMI, while the preset lifts one virtual ground to 1.2 to 1.3 V. At ss_cold the first transmission gates had a dead band there, and the undershoot levels at ss_cold did not span ±0.6 V.
     - serious
     - Low-threshold transmission gates on the top plates of both stages (nfet_01v8_lvt with pfet_01v8_lvt), swept over 0.3 to 1.35 V.
     - row switch_resistance: r_top_gate1 2.08 kohm and r_top_gate2 3.06 kohm at ss_cold, the worst over the range; undershoot bench at ss_cold.
   * - R4-2
     - The drawn first integrator no longer matched its schematics (chopped detector, sequencer timers, transmission gates), so LVS failed and no row ran on its extraction.
     - serious
     - cbsc_int1 redrawn from the current schematics (doc/layout.md).
     - `signoff run signoff/cbsc_int1.toml`: lvs, drc, pex and transfer_time on the extraction.
   * - R4-3
     - The kit logic cells were listed with `parasitics = "c"`, but the benches took their subcircuits from the kit's library, so no extracted kit cell was simulated.
     - moderate
     - `make kitcells` extracts every kit cell that a block uses into build/kitcells.spice, which both configurations include first, and fails if a used cell is not listed.
     - every bench of both configurations; the Makefile check on a cell used but not listed.
   * - R4-4
     - The transfer, undershoot and restore-step benches moved the bit at whole periods, about 3 ns before PH2D of the first stage falls, so the DAC bottom plates moved under the end of the transfer.
     - moderate
     - The benches drive the bit 3 ns after mid-period, after PH1D falls, as the quantizer does.
     - transfer, undershoot and cmstep benches at every corner.
   * - R4-5
     - The transfer to a target near the preset level took 38 ns at ss_cold, most of it in the fine ramp, and the row held 50.8 ns with little margin for the extraction.
     - moderate
     - No change to the ramps. The row is judged on the extraction.
     - transfer_time at ss_cold: 43.6 ns on the schematic; the extracted figure is in doc/layout.md.
   * - R4-6
     - The chopper switches exceed 1 kohm above about 0.7 V, which the virtual grounds reach after the preset and after a reset, while the bench swept 0.45 to 0.65 V.
     - minor
     - None. The detector decides only near VCMI, where the switches are at most 0.85 kohm at ss_cold. Above 0.7 V a higher resistance only slows the gates' approach while the detector output is saturated, and the loop delay at the crossing is set by the resistance at VCMI.
     - row chopper_switch_resistance over 0.45 to 0.65 V; transfer_time at ss_cold, whose loop delays include the switches.
   * - R4-7
     - The noise estimate left out the charge that each cut of a detector gate leaves (rms sqrt(kT Cg) per cut), about 8 uVrms in band.
     - minor
     - tools/measure.py adds 4kT Cg/Cs1^2 divided by the OSR, with T read from the simulation.
     - tests/test_measure.py (known answer 7.76 uVrms for 175 fF and 1 pF); noise row at 125 C, gate_reset_uv 7.6 to 7.9 uVrms.
   * - R4-8
     - The equaliser was released 2.05 ns before P ended at ff_hot, against the 2 ns that the level test needs.
     - minor
     - The equaliser's RC resistor went from 20 to 15 um.
     - cbsc_seq block testbench, eq_margin: 2.97, 4.24 and 2.42 ns at tt, ss_cold and ff_hot.
   * - R4-9
     - The clock generator testbench took the phase-2 fall of the cycle before, so gap21 and ph2width read about 198 and -101 ns.
     - minor
     - The phase-2 edges are counted within one cycle.
     - clkgen block testbench at tt: gap21 2.97 ns, ph2width 94.5 ns.
   * - R4-10
     - The sequencer testbench sampled its states in fixed windows, which a slower preset (extracted cells, ss_cold) moves past.
     - minor
     - The windows that open after the preset start 1 ns after its measured end.
     - cbsc_seq block testbench: every case passes at tt, ss_cold and ff_hot.
   * - R5-1
     - The coarse-ramp limit, an RC timer of high-resistance poly and a MIM capacitor, spread from 37 to 73 ns after the preset over the crossings. It ended E1 before the 40.8 ns that the sequencer testbench holds at ff_cold and ss_cold_rc_low, and at ss_cold on the extraction 34 coarse ramps of the overload run reached the phase edge.
     - serious
     - One ramp unit (the ramp's source and cascode PMOS on VBP and VBPC) charges a 14 um MIM capacitor from the start of the phase, so the limit follows the ramps' full-scale time. The NMOS that empties the capacitor between phases also sinks the unit's current there.
     - cbsc_seq block testbench at every crossing, with the bias reference fed the bias generator's unit current of that crossing: 47.2 to 72.9 ns, every case passes. Row overload_ramps_at_edge: 0 at tt, 1 at ss_cold on the extraction (a fine ramp after a crossing 54 ns into E1 during the recovery), still listed.
   * - R5-2
     - The quantizer testbench read inverted decisions at ±1 mV at ff_hot and the ff crossings.
     - moderate
     - None in the circuit. A constant-input sweep gave decisions that flip three times between -1.5 and +1.25 mV, with every latch node precharged before the clock; at a 10 ps step or reltol 1e-5 the decisions are right. The testbench runs at 10 ps.
     - sa_quant block testbench: right at ±1 mV at tt, ss_cold, ff_hot, ff_low_hot, ff_cold and ff_hot_rc_high.
   * - R5-3
     - The chopped detector's first-stage gain fell to 3.88 at ff_hot with the high poly corner, under the 4 of the noise budget. A longer load lowered it to 3.01, so the pair was leaving saturation.
     - moderate
     - First-stage loads 8.5 um instead of 9.5 um, in the schematic and the layout.
     - chopped detector testbench: gain 4.63 to 6.84 over the crossings and the sign-off corners; noise row at 125 C (doc/detector_noise.md); transfer_time 78.6 ns at ss_cold on the extraction (CI run of 2b0e2db).
   * - R5-4
     - Against a run at a 50 ps step ceiling with reltol 1e-4, the first four y1 samples of the dc deck at a 0.5 ns ceiling were 9 to 10 mV off.
     - moderate
     - The whole-modulator benches that judge the bitstream run with bypass and a 1 ns ceiling (0.9 to 2.7 mV off the same reference, 40% less CPU); the benches that read single transfers keep 0.2 ns.
     - doc/failures.md (whole-modulator run time). The 2 mVrms model-agreement row will need the transistor run's own error to be known.
   * - R6-1
     - CI stops a run at 120 minutes. The same benches took 105 minutes and 745 CPU-minutes in the run of 2b0e2db and 73.8 minutes and 522 CPU-minutes on a quiet machine (run of dce9307), before the model bench, the agree bench's block runs and model half, a planted fault that reruns its row, and the decimator's benches and flow are added.
     - serious
     - A run-time budget of 500 CPU-minutes with the model and the decimator, bench by bench (architecture, Run time), reached by levers measured as ratios; no limit, corner, seed, window or row changes.
     - `make check` runs both configurations side by side (wall time only). The restore-step bench on the first stage and the second stage's sampling network: 0.43 of its CPU at tt (doc/run_time.md). agree split into a long sine run at tt and a short accurate run at every corner. CPU-minutes of each bench from the CI run of 24155f5 in the README: 79.4 minutes and 585 CPU-minutes, against 70 and 450. Still open: the run time against the budget (signoff/pending, ci_run_time).
   * - R6-2
     - The bitstream benches' control (1 ns ceiling, bypass, reltol 1e-3) puts each transfer's step of the agree deck 1.8 to 4.0 mV off a 50 ps reference at tt, against a model-agreement row of 2 mVrms for every error source.
     - serious
     - err_mvrms will come from a short transistor run at an accurate control (benches/agree_short.sp: 8 reset, 4 settling and 40 cycles at a 1 ns ceiling, reltol 1e-4, no bypass, at every corner); the long sine run stays at tt, where sine_typical judges it.
     - The comparison on forced bits (doc/step_control.md): the bitstream control leaves 9.16, 4.04 and 1.66 mVrms at tt, ss_cold and ff_hot; reltol 1e-4 at 1 ns leaves 0.046, 0.061 to 0.074 and 0.033 mVrms; reltol 3e-4 at 1 ns 0.199 and 0.301 at tt and ss_cold but 10.5 at ff_hot, so it is not used. err_mvrms itself waits on the model (signoff/pending, model_agreement).
   * - R6-3
     - On the extraction at ss_cold the transfer takes 78.6 ns against 80 ns: the preset lasts 13.1 ns against a budget of 6 and the crossing delays 3.3 to 6.9 ns against 2; the first transfer after reset is the longest, and at fs_cold and ss_cold_rc_low it takes 86.9 and 84.6 ns.
     - moderate
     - Two changes tried on copies of the extracted netlist, neither drawn: a shorter preset and equaliser RC (76.0 ns, but the equaliser released only 1.78 ns before the preset ends at ff_hot, under the level test's 2 ns), and a reset of the outputs to a resistive divider between the references (first transfer 69.4 ns, the longest then the second at 76.1 ns).
     - Not met: transfer_time 78.7 ns at ss_cold on the extraction of the layout with the 13.1 um limit capacitor (`signoff run -j 2 signoff/cbsc_int1.toml`), against the 75 ns aimed at; the crossings stay listed (signoff/pending, crossing_transfer_fs_cold). doc/failures.md, "First transfer after reset slowed by the virtual-ground common mode".
   * - R6-4
     - In the overload run at ss_cold on the extraction one ramp reached the phase edge after a coarse crossing 54 ns into a 57 ns limit.
     - moderate
     - Third attempt built: the limit capacitor C4 13.1 um square instead of 14 um (commit 31d26e0), in the schematic and the layout.
     - Sequencer testbench: every case passes at the three sign-off corners and the seven crossings. Overload run on the extraction: 0 ramps at the edge at tt and ff_hot, 1 at ss_cold, now a second-stage fine ramp in a held transfer started by one 0.71 ns time step across the end of the preset. A fourth attempt is analysed and not built. The row stays in signoff/pending with three recorded attempts and its figure of 1 (doc/failures.md, "Smaller limit capacitor for the overload edge").
   * - R6-5
     - dc, agree, overload and powerup run 3,761 whole-modulator cycles a CI run, and only fewer devices per cycle is left as a lever for them.
     - serious
     - Those benches stand at their measured cost until a dc slice before and after a device change gives its ratio.
     - Not tried: no sequencer with fewer kit cells is designed, so no dc slice ratio exists (doc/run_time.md). The CI run's CPU per bench is in the README (dc 15.1 to 24.8, agree 89.1 in all, overload 24.8 to 32.8, powerup 21.7 to 25.6 CPU-minutes a run, CI run of 24155f5).
   * - R6-6
     - The model's characterisation (undershoot against level, offset, delay, ramp currents, noise, supply sensitivity) would cost 180 to 360 CPU-minutes if the model bench, the agree bench and a planted fault each paid for the whole set.
     - serious
     - One characterisation script for both command benches, agree's set without noise and supply runs, undershoot against level from the smallest circuit that shows it, the model fault at its most sensitive corner.
     - Not built: the model waits on its own release (signoff/pending, model, sndr, model_agreement, fault_model).
   * - R6-7
     - agree's runs started 22nd to 24th in the lock's order and were the longest single runs, so CI ended near its limit.
     - serious
     - The lock lists the agree rows first (copied again from the locked rows); agree's long sine run runs at tt only, and its short run at every corner takes the accurate control chosen in R6-8.
     - CI run of 24155f5 (README): agree's three short runs and its sine run start first; the sine run ends 29 minutes in and the short run at tt, which follows it in the same command, 55 minutes in, before overload and powerup, which end the run at 78 minutes.
   * - R6-8
     - Comparing y1 levels over the first transfers mixes one early error into every later sample and covers only the reset transient; err_fs cannot judge a step control.
     - serious
     - Per-transfer steps y1[n] - y1[n-1] against a 50 ps, reltol 1e-4 reference, both with the quantizer bits forced from a recorded bitstream (V and VB through 50 ohm), over 36 transfers that reach the sine's peak (benches/steps/, tools/step_error.py).
     - doc/step_control.md at tt, ss_cold and ff_hot; the choice for the short agree run is reltol 1e-4 at a 1 ns ceiling without bypass, which also runs the undershoot and restore-step benches (0.78 and 0.62 of their CPU at ss_cold, doc/run_time.md). Whole-run counts (e1_missed, ramps at the edge) at that control were not taken, and no bitstream bench's control changed.
   * - R6-9
     - A sinc3-weighted DC mean would hide a slow recovery, and an undershoot run on the first stage alone gave 0.8 mV where the whole circuit gave 5.2 mV at ss_cold on the schematic.
     - serious
     - Both levers withdrawn: the DC rows keep their plain 128-cycle means and the undershoot bench keeps the second stage. The restore-step bench keeps its ratios on the first stage with the second stage's sampling network (0.7690 and 0.8814 against 0.7725 and 0.8818 with the whole second stage, tt, extraction).
     - overload_error, powerup_dc and undershoot_var as they stand in the CI run.
   * - R6-10
     - The agree deck's first transfer after reset landed on one of three values about 30 mV apart depending on the step control.
     - moderate
     - Traced: reset leaves Cf1 without its common-mode charge, so the virtual grounds start the first transfer at 0.81 V against 0.66 V in steady state, where the chopper's NMOS input switches conduct poorly and the crossing is seen late. The fix the trace points to, an output reset to a divider between the references, was tried on a copy of the extracted netlist and not drawn.
     - With forced bits the first transfer lands within 0.02 mV of the reference at reltol 1e-4 and 3.5 to 3.8 mV off at the bitstream control (doc/step_control.md); on the first stage alone (transfer deck at tt) a 0.2 ns ceiling with chgtol 1e-16 lands within 0.05 mV and the bitstream control 7.2 mV off. The 30 mV spread was not reproduced in the first stage alone, and the cause is not removed (doc/failures.md, "First transfer after reset slowed by the virtual-ground common mode").
