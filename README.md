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

Each transfer starts with a preset pulse P (4.7 ns at tt in the sequencer's block testbench) that pulls OUTP to VREFN and OUTN to VREFP. The sequencer then runs the coarse ramp (8 units of 5 uA) until the detector sees the virtual grounds cross, reverses with the fine ramp (one unit) until they cross back, and raises S. If the detector has already crossed when P ends, the stage holds its preset output, and an RC timer ends a coarse ramp that finds no crossing. The first stage's detector is chopped: its inputs are swapped on alternate transfers and swapped back in logic, and it is equalised through PH1 and early in P. bias_gen regulates a switched-capacitor resistor against the reference, so the ramp unit current is 5.1 uA at tt, ss_cold and ff_hot.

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

The figures below come from the whole `signoff run signoff/rhizodelta.toml` that `.ci/run` makes on a clean clone of the commit that carries this table, on the schematics with estimated wire loads. Nothing is extracted from a layout yet, and no figure comes from the model, which is not written. Mismatch figures are the eight fixed-seed samples of the dc run at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dc_accuracy (err_fs) | at most 0.05 FS | 0.016 | 0.031 | 0.031 | met |
| dc_accuracy_mismatch | at most 0.05 FS | 0, 0.016, 0.016, 0.016, 0.031, 0.016, 0.016, 0 | | | met |
| power (p_mw) | at most 1.1 mW | 0.55 | (0.35) | (0.89) | met at tt, the only corner of the row |
| sine_typical (track_fs) | at most 0.002 FS | 0.0018 | (0.0073) | (0.022) | met at tt, the only corner of the row |
| cm_restore (cm_err_mv) | at most 50 mV | 21.8 | 44.7 | 154 | pending |
| bias_startup (t_us), 1 us and 100 us ramps | at most 10 us | 1.91, 4.14 | 2.39, 8.03 | 1.31, 3.87 | met |
| noise (vn_inband_uv) at 125 C, .noise estimate | at most 60 uVrms | 699 | 629 | 916 | pending |
| undershoot_var (var_mv) | at most 1 mV | 8.3 | no figure | 22.7 | pending |
| transfer_time (t_ns) | at most 80 ns | | 90.2 | | pending |
| model_agreement, sndr, supply_spur | | | | | pending, the model is not written |
| dec_bench, dec_reset, dec_route, dec_setup_slack, dec_hold_slack | | | | | pending, the decimator is not written |

The project's own rows hold the design-review checks that no locked row covers.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| switch_resistance (r_max_kohm) | at most 5 kohm | 1.03 | 3.48 | 0.78 | met |
| coarse_ramp_runs (e1_missed) | at most 0 | 0 | 0 | 2 | pending |
| bit_steady_in_ph1 (v_changes_in_ph1) | at most 0 | 0 | 0 | 0 | met |
| virtual_ground_floor (vg_min_v) | at least -0.1 V | 0.067 | no figure | 0.103 | pending |

The noise figure is an estimate from .noise: the kT/C of the sampling network (17 uVrms in band at tt), the detector's white noise per decision divided by the OSR, and its flicker noise from 78 Hz to 40 kHz counted in full, all referred to the input through (Cs1 + Cf1 + Cp) / Cs1. The ramp sources and the second stage are not included.

A 20-cycle slice of the whole modulator schematic at tt (a shortened copy of the dc deck, 0.5 ns step, KLU, not committed) took 6.9 s of CPU per cycle with three simulations sharing the machine, so the dc run needs about 18 CPU-minutes and the sine run about 32, against budgets of 6 and 15. Alone on the machine, `signoff sim signoff/rhizodelta.toml dc --corner tt --samples 0` (157 cycles, schematic) took 13.3 CPU-minutes and the same command for agree (280 cycles) 23.8, about 5.1 s per cycle. The CI run on a clean clone of commit a182233, whose circuits and benches this release carries unchanged, took 51 minutes of wall time and 287 CPU-minutes on 8 cores, over its 30 minute budget.

## Repository

| Path | Contents |
|---|---|
| xschem/ | the eleven leaf cells: cbsc_det, cbsc_det_chop, cbsc_ramp, cbsc_preset, cbsc_cmr, cbsc_seq, int1_sc, int2_sc, sa_quant, clkgen, bias_gen |
| spice/ | the two CBSC stages and the top level; the second stage and the top level carry estimated wire loads and MIM bottom-plate parasitics |
| layout/ | the Magic script that draws cbsc_int1, and the script that plots it |
| benches/ | the sign-off benches and the block testbenches under benches/blocks/ |
| tools/ | the figures the benches print (measure.py) and the crossings table (crossings.py) |
| tests/ | unit tests of the measurements, and the planted faults under tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the design failures, the detector's noise, the layout and the crossings |

## Quick start

The project needs ngspice, xschem, Magic, KLayout, the sky130A PDK under $PDK_ROOT, Python 3 with pytest and NumPy, and `signoff`, the project's sign-off tool. On a fresh machine:

    make sim      # netlists, draws cbsc_int1, and runs the dc and sine benches at tt side by side
    make check    # unit tests, then signoff run on signoff/cbsc_int1.toml and on signoff/rhizodelta.toml

`make sim` prints a line a minute while its two benches run and then their figures. `make blocks CORNER=ss_cold` runs the block testbenches at one corner, `make crossings` at the corner crossings, and `make layout` and `make plot` draw the first integrator and its picture. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN for signoff/rhizodelta.toml, because the rows in signoff/pending are not met yet.
