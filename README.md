# rhizodelta

rhizodelta is a second-order, single-bit, fully differential Boser-Wooley delta-sigma modulator for SKY130, for the motor-current and vibration-sense channels of automotive and industrial chips. Both integrators are comparator-based switched-capacitor (CBSC) stages: a threshold detector and a coarse and a fine current ramp take the place of the OTA. It is clocked at 5.12 MHz by the host, converts a 40 kHz band at an OSR of 64, and runs from 1.62 to 1.98 V over -40 to 125 C with a ±0.8 V differential reference (VREFP 1.3 V, VREFN 0.5 V).

This release closes the corners on the schematics and draws the first integrator. Every block is a schematic in the PDK's devices, the first integrator (cbsc_int1) is drawn in Magic and simulated from its extraction wherever it appears, and the kit's logic cells are simulated from their own extracted layouts. The real-number model, the sinc3 decimator and the datasheet are not written yet, and the rows that wait on them, with every row still missed, are listed in signoff/pending.

## Block diagram

```
CLK --> clkgen --PH1, PH2, PH1D, PH2D, QCLK--+----------------------+------------------+
                                             |                      |                  |
INP/INN --> int1_sc --VG1--> cbsc core 1 --Y1--> int2_sc --VG2--> cbsc core 2 --Y2--> sa_quant --V--> buf --> BS
VREFP/VREFN ----^                 S1 opens int2's top plate  ^                           |
                 \_______________ V (DAC) ___________________\___________________________/
bias_gen --> VCMI, clock-referenced ramp biases, detector currents

cbsc core 1 = cbsc_det_chop (chopped, dfrbp_1 chop flip-flop) + cbsc_seq + cbsc_ramp + cbsc_preset + cbsc_cmr
cbsc core 2 = cbsc_det + cbsc_seq + cbsc_ramp + cbsc_preset + cbsc_cmr
```

The first integrator samples the input on PH1 and transfers on PH2. The second samples y1 until the first stage's fine ramp ends (S1) and transfers on PH1. The quantizer latches after PH1D falls, so its bit stays constant through both DAC phases that use it. The loop is

y1[n] = y1[n-1] + (u[n] - v[n]) / 4, y2[n] = y2[n-1] + y1[n-1] / 2 - v[n-1] / 8, v[n] = sgn y2[n]

so a bit follows the input sampled one cycle earlier.

Each transfer starts with a preset pulse P (4.7 ns at tt in the sequencer's block testbench) that pulls OUTP to VREFN and OUTN to VREFP. The sequencer then runs the coarse ramp (8 units of 5 uA) until the detector sees the virtual grounds cross, reverses with the fine ramp (one unit) until they cross back, and raises S. If the detector has already crossed when P ends, the stage holds its preset output, and a timer in which one ramp unit charges a MIM capacitor from the start of the phase ends a coarse ramp that finds no crossing. The first stage's detector is chopped: its inputs are swapped on alternate transfers and swapped back in logic, and it is equalised through PH1 and early in P. bias_gen regulates a switched-capacitor resistor against the reference, so the ramp unit current is 5.14, 5.55 and 4.68 uA at tt, ss_cold and ff_hot (bias generator block testbench, schematic).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, 0.9 V common mode |
| VREFP, VREFN | input | 1.3 V and 0.5 V reference |
| CLK | input | 5.12 MHz clock |
| RST_N | input | low shorts both integrating capacitors and holds the sequencers idle |
| BS | output | bitstream, high for +1 |

## Results

The figures below come from `.ci/run` on a clean clone of commit 24155f5 with an empty HOME and the distribution's python3 first on PATH (the CI run). The first integrator is simulated from the extraction of its layout in every bench that instantiates it. The switch, noise and offset benches use its leaf schematics, and everything else is simulated from the schematics. No figure comes from the model, which is not written. Mismatch figures are the eight fixed-seed samples of the dc run at tt. Figures in parentheses are printed by a bench at a corner that its row does not judge.

That run ended SIGNOFF PASS for signoff/cbsc_int1.toml and SIGNOFF OPEN for signoff/rhizodelta.toml, where only the rows in signoff/pending failed, and `.ci/run` exited 0. It took 79.4 minutes of wall time on 8 cores (02:00 to 03:20 UTC on 2026-12-25), with no other simulation on the machine.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dc_accuracy (err_fs) | at most 0.05 FS | 0.031 | 0.031 | 0.016 | met |
| dc_accuracy_mismatch | at most 0.05 FS | 0.031 in two samples, 0.016 in six | | | met |
| power (p_mw) | at most 1.1 mW | 0.75 | (0.51) | (1.22) | met at tt, the only corner of the row |
| sine_typical (track_fs) | at most 0.002 FS | 0.00071 | | | met at tt, the only corner of the row and of the sine run |
| cm_restore (cm_err_mv) | at most 50 mV | 14.2 | 24.9 | 18.9 | met |
| bias_startup (t_us), 1 us and 100 us ramps | at most 10 us | 1.90, 4.92 | 2.39, 8.04 | 1.28, 2.94 | met |
| noise (vn_inband_uv) at 125 C, .noise estimate | at most 60 uVrms | 39.5 | 38.6 | 41.4 | met |
| transfer_time (t_ns), extracted | at most 80 ns | | 78.7 | | met, in both configurations |
| undershoot_var (var_mv), extracted | at most 1 mV | 0.16 | 0.79 | 0.45 | met |
| model_agreement, sndr, supply_spur | | | | | pending, the model is not written; agree prints the short run's cycles (40) and peak input (0.50 FS) at each corner |
| dec_bench, dec_reset, dec_route, dec_setup_slack, dec_hold_slack | | | | | pending, the decimator is not written |

The project's own rows hold the design-review checks that no locked row covers.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| switch_resistance (r_max_kohm) | at most 5 kohm | 1.40 | 3.57 | 1.10 | met |
| chopper_switch_resistance (r_chop_kohm) | at most 1 kohm | 0.43 | 0.85 | 0.37 | met |
| chopped_offset (residue_ratio) | at most 0.1 | 0.0059 | 0.00036 | 0.0096 | met |
| coarse_ramp_runs (e1_missed) | at most 0 | 0 | 0 | 0 | met |
| bit_steady_in_ph1 (v_changes_in_ph1) | at most 0 | 0 | 0 | 0 | met |
| virtual_ground_floor (vg_min_v) | at least -0.1 V | 0.032 | 0.054 | 0.044 | met |
| overload_recovery (cycles) | at most 32 | 15 | 14 | 16 | met |
| overload_error (err_fs) | at most 0.05 FS | 0.016 | 0.031 | 0.016 | met |
| overload_ramps_at_edge | at most 0 | 0 | 1 | 0 | pending, three attempts (doc/failures.md) |
| powerup_dc (err_fs) | at most 0.05 FS | 0.016 | 0.031 | 0.031 | met |
| cm_restore_ratio_low, cm_restore_ratio_high | at least 0, at most 0.98 | 0.77, 0.88 | 0.76, 0.88 | 0.79, 0.89 | met |

The one ramp at the phase edge at ss_cold is a fine ramp of the second stage in a transfer that should have been held at the preset, started when one 0.71 ns time step spanned the end of the preset (doc/failures.md, smaller limit capacitor for the overload edge). The noise figure is the .noise estimate in doc/detector_noise.md: the kT/C of the sampling network, the detector's white noise per decision referred by 1 + 2Cg/Cs1 and divided by the OSR, what the chopper leaves of its flicker noise, and the charge of the detector's gate cuts. The ramp sources and the second stage are not included.

The CPU-minutes of each bench in the CI run, read from the ngspice processes every 15 s, with the minutes into the run at which each bench's first run started and its last ended:

| Bench | Runs | CPU-minutes per run | Cycles | Step control | Start to end (min) | Budget a run (architecture, Run time) |
|---|---|---|---|---|---|---|
| agree, sine run | 1 (tt) | 28.7 | 280 | 1 ns, bypass | 0 to 29 | 52 at tt, 25 elsewhere, with the short run, block runs and the model |
| agree, short run | 3 | 25.9 at tt, 19.2 at ss_cold, 15.3 at ff_hot | 52 | 1 ns, reltol 1e-4 | 0 to 55 | (in the line above) |
| dc | 11 | 15.1 to 24.8 | 157 | 1 ns, bypass | 0 to 61 | 13 |
| overload | 3 | 24.8 to 32.8 | 213 | 1 ns, bypass | 41 to 76 | 20 |
| powerup | 3 | 21.7 to 25.6 | 185 | 1 ns, bypass | 52 to 78 | 18 |
| undershoot | 3 | 16.5 to 19.2 | 64 | 1 ns, reltol 1e-4 | 0 to 20 | 16 |
| cmstep | 3 | 10.6 to 11.3 | 47 | 1 ns, reltol 1e-4 | 40 to 52 | 6 |
| offset | 3 | 2.4 to 3.0 | 17 | 0.2 ns | 60 to 65 | (20 in all for these five) |
| transfer (each configuration) | 1 | 4.5 and 3.3 | 14 | 0.2 ns | | |
| startup | 6 | 0.2 to 1.8 | | | 37 to 41 | |
| switches | 3 | 0.4 to 0.6 | | | 64 to 65 | |
| noise | 3 | under 0.25 (not caught by the sampling) | | | | |
| the modulator's planted fault (the switches bench rerun with the patch) | 3 | 0.4 to 0.6 | | | 78 to 79 | 10 in all |

The ngspice processes took 578 CPU-minutes, and `/usr/bin/time` on `.ci/run` gives 585 CPU-minutes for everything, against 450 for this release's benches and 500 with the model and the decimator. The run is 9.4 minutes over the 70 minutes of the plan: overload and powerup, the longest runs after agree, start 41 and 52 minutes in and set its end. After this run the project's own rows in signoff/rhizodelta.toml were reordered so that overload and powerup come before cmstep, whose runs are now less than half as long; it is a reorder only (the same lines), checked with `signoff validate`, and its effect on the wall time is not measured in a CI run. The same decks took less in the run of dce9307 (73.8 minutes, 522 CPU-minutes: dc 14 to 16, overload 21 to 23, powerup 19 to 20), and in this run the dc deck took 15.1 CPU-minutes in the first runs and 19.5 to 24.8 in the later ones, with eight simulations sharing the cores through most of the run, so the machine's speed moved during the run by more than the levers of this release, which these readings do not separate. The levers are therefore given as ratios of side-by-side runs in doc/run_time.md: the restore's gain measured on the first stage and its real load (0.43), and the 1 ns ceiling with reltol 1e-4 for undershoot (0.78) and cmstep (0.62). signoff/pending keeps ci_run_time open.

## Repository

| Path | Contents |
|---|---|
| xschem/ | the eleven leaf cells: cbsc_det, cbsc_det_chop, cbsc_ramp, cbsc_preset, cbsc_cmr, cbsc_seq, int1_sc, int2_sc, sa_quant, clkgen, bias_gen |
| spice/ | the two CBSC stages and the top level; the second stage and the top level carry estimated wire loads and MIM bottom-plate parasitics |
| layout/ | the Magic script that draws cbsc_int1, and the script that plots it |
| benches/ | the sign-off benches, the block testbenches under benches/blocks/ and the step-control comparison under benches/steps/ (`make steps CORNER=...`, outside CI) |
| tools/ | the figures the benches print (measure.py), the crossings table (crossings.py), and the step-control runs and their step error (steps.py, step_error.py) |
| tests/ | unit tests of the measurements, and the planted faults under tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the design failures, the detector's noise, the layout, the crossings and the step control |

## Quick start

The project needs ngspice, xschem, Magic, KLayout, the sky130A PDK under $PDK_ROOT, Python 3 with its venv module, and `signoff`, the project's sign-off tool. On a fresh machine:

    make sim      # virtual environment, netlists, draws cbsc_int1, and runs the dc and agree benches at tt side by side
    make check    # unit tests, then signoff run on signoff/cbsc_int1.toml and signoff/rhizodelta.toml side by side

Both make the virtual environment build/venv (pytest and NumPy from PyPI) on first use, and every target that runs Python or a bench's post-processing puts it first on PATH. `.ci/run` installs make and the venv module where the machine lacks them and calls `make check`. `make sim` prints a line a minute while its two benches run and then their figures. `make blocks CORNER=ss_cold` runs the block testbenches at one corner, `make crossings` at the corner crossings, and `make layout` and `make plot` draw the first integrator and its picture. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN for signoff/rhizodelta.toml, because the rows in signoff/pending are not met yet.
