Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table keeps each finding with its failing case, severity, fix and the test or run that covers it. Findings DR-1 to DR-11 come from the first review. R2-1 to R2-4 come from a second review of the plan, and each was checked against the circuit as built. The figures quoted here come from the whole sign-off run on the schematic that the README's results table names, except those given with a block testbench, which come from `make blocks` on the schematics at the corner named.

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
     - transfer bench at ss_cold prints the preset, E1 and E2 widths and both loop delays. Still open: a target near the preset level (-0.73 V) does not finish inside the phase (90 ns against 80), listed as pending.
   * - DR-2
     - A constant-gm bias makes the ramp slopes 3 to 6 times steeper at ff_hot than at ss_cold, so undershoot and offset fail there.
     - serious
     - Clock-referenced ramp currents: bias_gen regulates a switched-capacitor resistor against the reference. The unit current is 5.14, 5.13 and 5.13 uA at tt, ss_cold and ff_hot (bias_gen block testbench).
     - undershoot bench at every corner (undershoot.var_mv and undershoot_mean_mv), dc at ff_hot.
   * - DR-3
     - At 2.5 to 4 s of CPU per cycle the sine run cannot finish inside a 30 minute CI.
     - serious
     - The CPU time per cycle of the whole modulator was measured on short slices at tt before the bench lengths were set, and each bench sets minutes.
     - A 20-cycle slice at tt (0.5 ns step, KLU) takes 6.9 s of CPU per cycle, so the dc run needs about 18 CPU-minutes and the sine run about 32, against budgets of 6 and 15, and the whole run takes longer than 30 minutes on 8 cores (README). Still open: about 70% of the 930 MOSFETs are the kit cells of the sequencers and the clock generator.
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
     - row coarse_ramp_runs of the project's configuration: dc.e1_missed (first-stage phases whose coarse ramp did not run, or ran on to the phase edge) must be zero at every corner, and dc prints e1_min_ns; cbsc_seq block testbench case "edge inside P" at three corners. Still open: zero at tt and ss_cold, two phases at ff_hot, listed as pending.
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
     - row switch_resistance: the switches bench gives the worst on-resistance over each switch's range at every corner, 3.5 kohm at ss_cold against 5 kohm. The planted fault in tests/faults/ drives the input gate's PMOS with the wrong phase, which this row must catch.
   * - DR-10
     - Rail presets centre the output common mode on VDD/2, so a restore aiming at 0.9 V must skew the sink.
     - moderate
     - The preset now goes to VREFN and VREFP, whose centre is the 0.9 V reference common mode, and cbsc_cmr compares the held outputs with the preset levels through equal capacitors, so the restore and the preset aim at the same level at every supply.
     - dc bench at every corner prints cm_err_mv (spread over the last 64 cycles): 22 mV at tt, 45 mV at ss_cold, 154 mV at ff_hot, so the cm_restore row is pending.
   * - DR-11
     - The restore updates only at a preset, so after a reset its output could start near 0 V with the sink off.
     - moderate
     - cbsc_cmr holds VCMFB at VBNREF while RST_N is low.
     - dc bench releases reset after the bias has settled, so VCMFB starts at VBNREF. A run from a supply ramp with VCMFB started at 0 V is not built yet and is listed as pending.
   * - R2-1
     - Presetting the outputs to the rails drives a virtual ground up to 0.38 V below VSS at 1.98 V and +0.44 V of y1, where the off switches leak.
     - serious
     - cbsc_preset pulls OUTP to VREFN and OUTN to VREFP (0.5 and 1.3 V), so the preset step seen by the virtual ground is at most the output swing.
     - row virtual_ground_floor: undershoot.vg_min_v, the lowest first-stage virtual-ground voltage over the undershoot run, must stay above -0.1 V at every corner. 0.067 V at tt and 0.103 V at ff_hot. At ss_cold the undershoot run gives no figure, because transfers near the preset level do not finish there, and the row is pending.
   * - R2-2
     - After a negative overload the detector has already crossed when P ends, its edge is ignored, E1 runs to the phase edge and the loop locks up.
     - serious
     - cbsc_seq tests the detector's level when P ends: if it is already high, S rises at once, E1 and E2 never start and the preset output is held.
     - cbsc_seq block testbench, case "overload", passes at tt, ss_cold and ff_hot. A whole-modulator overload and recovery bench is not built yet and is listed as pending.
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
