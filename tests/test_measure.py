import math
import os

import pytest

from tools import measure
from tools.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(cycles, amplitude=0.5, frequency=20e3, clock=5.12e6):
    return [amplitude * math.sin(2 * math.pi * frequency * n / clock) for n in range(cycles)]


# bitstream mean and dc error

def test_dc_error_known_answer():
    bits = [1] * 16 + [1, 1, -1, 1] * 32
    assert measure.bitstream_mean(bits, 16, 128) == pytest.approx(0.5)
    assert measure.dc_error(bits, 0.25) == pytest.approx(0.25)


def test_dc_error_ignores_settling_cycles():
    bits = [-1] * 16 + [1, -1] * 64
    assert measure.dc_error(bits, 0.0) == pytest.approx(0.0)
    assert measure.dc_error(bits, 0.0, settle=0) == pytest.approx(16 / 128)


def test_dc_error_catches_a_swapped_sign():
    bits = measure.ideal_loop([0.25] * 144)
    assert measure.dc_error(bits, 0.25) < 0.01
    assert measure.dc_error([-b for b in bits], 0.25) == pytest.approx(0.5, abs=0.01)


def test_too_few_bits_fail():
    with pytest.raises(MeasureError):
        measure.bitstream_mean([1] * 100, 16, 128)


def test_levels_to_bits():
    assert measure.bits_from_levels([0.0, 1.8, 0.05, 1.75], 1.8) == [-1, 1, -1, 1]
    with pytest.raises(MeasureError):
        measure.bits_from_levels([0.9], 1.8)
    with pytest.raises(MeasureError):
        measure.bits_from_levels([-1000.0], 1.8)


# common mode spread picks max minus min in either order

def test_common_mode_spread_both_orders():
    rising = [0.90, 0.91, 0.93]
    falling = list(reversed(rising))
    negative = [0.90] * 3
    assert measure.common_mode_spread(rising, negative, 3) == pytest.approx(0.015)
    assert measure.common_mode_spread(falling, negative, 3) == pytest.approx(0.015)


def test_common_mode_spread_differential_swing_is_not_common_mode():
    positive = [0.9 + 0.2 * s for s in (-1, 1, -1, 1)]
    negative = [0.9 - 0.2 * s for s in (-1, 1, -1, 1)]
    assert measure.common_mode_spread(positive, negative, 4) == pytest.approx(0.0)


def test_common_mode_spread_uses_last_samples():
    positive = [2.0] + [0.9] * 64
    assert measure.common_mode_spread(positive, [0.9] * 65, 64) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.common_mode_spread([0.9] * 10, [0.9] * 10, 64)


# power

def test_delivered_power_sign_and_scale():
    supply = (1.8, -300e-6)
    reference = (1.3, -10e-6)
    returned = (0.5, 10e-6)
    assert measure.delivered_power([supply]) == pytest.approx(0.54e-3)
    assert measure.delivered_power([supply, reference, returned]) == pytest.approx(0.54e-3 + 13e-6 - 5e-6)
    with pytest.raises(MeasureError):
        measure.delivered_power([])


# sinc3 tracking error

def test_sinc3_length_and_gain():
    out = measure.sinc3([1.0] * 200)
    assert len(out) == 200 - 93
    assert out[0] == pytest.approx(1.0)


def test_track_error_ideal_loop_needs_lag_one():
    inputs = sine(16 + 256)
    bits = measure.ideal_loop(inputs)
    assert measure.track_error(bits, inputs, lag=1) < 0.002
    assert measure.track_error(bits, inputs, lag=0) > 0.002


def test_track_error_catches_inverted_bits():
    inputs = sine(16 + 256)
    bits = [-b for b in measure.ideal_loop(inputs)]
    assert measure.track_error(bits, inputs, lag=1) > 0.1


def test_track_error_catches_half_gain():
    inputs = sine(16 + 256)
    bits = measure.ideal_loop([u / 2 for u in inputs])
    assert measure.track_error(bits, inputs, lag=1) > 0.05


def test_track_error_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        measure.track_error([1] * 200, [0.0] * 199)


# bench files

def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def dc_files(folder, levels, missing=None, widths=None, ends=None):
    rows = ["cycle,bs,y1p,y1n,e1a,e1a_end,e1b"]
    for index, level in enumerate(levels):
        width = widths[index] if widths else 2e-08
        end = ends[index] if ends else 0.0
        rows.append(f"{index},{level},1.0,0.8,{width},{end},1.5e-08")
    write(folder, "samples.csv", "\n".join(rows) + "\n")
    values = {"vdd": 1.8, "settle": 16, "count": 128, "target": 0.25, "isup": -3e-4, "vsup": 1.8,
              "irefp": -1e-5, "vrefp": 1.3, "irefn": 1e-5, "vrefn": 0.5, "v_changes_in_ph1": 0}
    if missing:
        del values[missing]
    write(folder, "values.txt", "".join(f"{k} = {v}\n" for k, v in values.items()))


def test_run_dc_known_answer(tmp_path):
    levels = [1.8] * 16 + [1.8, 1.8, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0] * 16
    dc_files(tmp_path, levels)
    figures = measure.run_dc(str(tmp_path))
    assert figures["err_fs"] == pytest.approx(0.0)
    assert figures["p_mw"] == pytest.approx(0.54 + 0.013 - 0.005)
    assert figures["cm_err_mv"] == pytest.approx(0.0)
    assert figures["e1_min_ns"] == pytest.approx(20.0)
    assert figures["e1_missed"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_run_dc_counts_missed_coarse_ramps(tmp_path, order):
    # the deck writes E1's high time: zero where no coarse ramp ran, a sliver for a glitch;
    # settling cycles do not count
    widths = [0.0] * 16 + ([3e-9, 0.0, 8e-9, 0.05e-9] + [5e-9] * 124)[::order]
    dc_files(tmp_path, [1.8, 0.0] * 72, widths=widths)
    figures = measure.run_dc(str(tmp_path))
    assert figures["e1_missed"] == 2
    assert figures["e1_min_ns"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_run_dc_counts_coarse_ramps_that_never_end(tmp_path, order):
    # E1 still high where y1 is read: the ramp ran to the phase edge; a settling cycle does not count
    ends = [1.8] + [0.0] * 15 + ([1.8, 0.0, 0.0, 1.79] + [0.0] * 124)[::order]
    widths = [2e-8] * 144
    dc_files(tmp_path, [1.8, 0.0] * 72, widths=widths, ends=ends)
    figures = measure.run_dc(str(tmp_path))
    assert figures["e1_missed"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_run_dc_counts_coarse_ramps_reset_at_the_phase_edge(tmp_path, order):
    # E1 low where y1 is read but high for 90 ns: the ramp ran on until the phase's end reset it
    widths = [2e-8] * 16 + ([9e-8, 2e-8, 7.9e-8, 9.1e-8] + [2e-8] * 124)[::order]
    dc_files(tmp_path, [1.8, 0.0] * 72, widths=widths)
    figures = measure.run_dc(str(tmp_path))
    assert figures["e1_missed"] == 2
    assert figures["e1_min_ns"] == pytest.approx(20.0)


def test_run_dc_missing_value_fails(tmp_path):
    dc_files(tmp_path, [1.8] * 144, missing="isup")
    with pytest.raises(MeasureError):
        measure.run_dc(str(tmp_path))


def test_run_dc_garbled_row_fails(tmp_path):
    dc_files(tmp_path, [1.8] * 144)
    with open(os.path.join(tmp_path, "samples.csv"), "a") as handle:
        handle.write("144,x,1.0,0.8,2e-8,2e-8\n")
    with pytest.raises(MeasureError):
        measure.run_dc(str(tmp_path))


def test_run_dc_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.run_dc(str(tmp_path))


def test_main_exits_nonzero_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "dc"]) == 1
    assert measure.main(["measure", "nothing"]) == 2


# start-up settling

def exponential(times, final, tau, start):
    return [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in times]


def test_settling_time_known_answer():
    times = [n * 10e-9 for n in range(3000)]
    values = exponential(times, 60e-6, 1e-6, 1e-6)
    # 5% band is reached after tau * ln(20) = 3.0 us
    assert measure.settling_time(times, values, 1e-6) == pytest.approx(3.0e-6, abs=0.02e-6)


def test_settling_time_negative_current():
    times = [n * 10e-9 for n in range(3000)]
    values = [-v for v in exponential(times, 60e-6, 1e-6, 1e-6)]
    assert measure.settling_time(times, values, 1e-6) == pytest.approx(3.0e-6, abs=0.02e-6)


def test_settling_time_catches_a_late_glitch():
    times = [n * 10e-9 for n in range(3000)]
    values = exponential(times, 60e-6, 0.1e-6, 1e-6)
    values[1500] = 30e-6
    assert measure.settling_time(times, values, 1e-6) == pytest.approx(14e-6, abs=0.02e-6)


def test_settling_time_never_settled_fails():
    times = [n * 10e-9 for n in range(3000)]
    values = [60e-6 * (1 + 0.2 * math.sin(n / 10)) for n in range(3000)]
    with pytest.raises(MeasureError):
        measure.settling_time(times, values, 1e-6)


def test_worst_either_order():
    assert measure.worst([2e-6, 5e-6]) == 5e-6
    assert measure.worst([5e-6, 2e-6]) == 5e-6


def test_crossing_time_interpolates():
    assert measure.crossing_time([0, 1, 2], [0.0, 1.0, 2.0], 1.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.crossing_time([0, 1], [0.0, 1.0], 2.0)


def test_run_startup_reads_wrdata(tmp_path):
    times = [n * 10e-9 for n in range(3000)]
    supply = [min(1.8, 1.8 * t / 1e-6) for t in times]
    source = exponential(times, 60e-6, 1e-6, 1e-6)
    sink = [-v for v in exponential(times, 60e-6, 2e-6, 1e-6)]
    lines = [" time v(supply) i(vprobep) i(vproben)"]
    lines += [f" {t:.6e} {v:.6e} {a:.6e} {b:.6e}" for t, v, a, b in zip(times, supply, source, sink)]
    write(tmp_path, "startup.txt", "\n".join(lines) + "\n")
    figures = measure.run_startup(str(tmp_path))
    # the slower sink sets the figure; the supply reaches 90% at 0.9 us
    assert figures["t_us"] == pytest.approx(2 * math.log(20) + 0.1, abs=0.03)


def test_run_startup_never_settled_reports_the_rest_of_the_run(tmp_path):
    # a current that decays through the whole run has taken at least until its end
    times = [n * 10e-9 for n in range(3000)]
    supply = [min(1.8, 1.8 * t / 1e-6) for t in times]
    decay = [60e-6 * (1 - t / 31e-6) for t in times]
    lines = [" time v(supply) i(vprobep) i(vproben)"]
    lines += [f" {t:.6e} {v:.6e} {a:.6e} {-a:.6e}" for t, v, a in zip(times, supply, decay)]
    write(tmp_path, "startup.txt", "\n".join(lines) + "\n")
    figures = measure.run_startup(str(tmp_path))
    assert figures["settled"] == 0
    assert figures["t_us"] == pytest.approx(times[-1] * 1e6 - 0.9, abs=0.02)


def test_run_startup_missing_column_fails(tmp_path):
    write(tmp_path, "startup.txt", " time v(supply)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.run_startup(str(tmp_path))


# undershoot

def test_undershoot_variation_known_answer():
    levels, spread = measure.undershoot_variation([-0.002, -0.0025, -0.002], 0.5)
    assert levels == pytest.approx([0.004, 0.005, 0.004])
    assert spread == pytest.approx(0.001)


def test_undershoot_variation_either_order():
    _, up = measure.undershoot_variation([-0.001, -0.003], 0.8)
    _, down = measure.undershoot_variation([-0.003, -0.001], 0.8)
    assert up == pytest.approx(down) == pytest.approx(0.0025)


def test_undershoot_variation_bad_ratio_fails():
    with pytest.raises(MeasureError):
        measure.undershoot_variation([0.0, 0.001], 0.0)


# threshold-error referral and in-band noise

def test_threshold_referral_is_one_in_band_and_a_plus_b_at_half_the_clock():
    # cs 1, cf 4, cp 0.3: a = 5.3, b = 4.3
    assert measure.threshold_referral(1, 4, 0.3, 0.0, 5.12e6) == pytest.approx(1.0)
    assert measure.threshold_referral(1, 4, 0.3, 40e3, 5.12e6) == pytest.approx(1.0, abs=0.25)
    assert measure.threshold_referral(1, 4, 0.3, 2.56e6, 5.12e6) == pytest.approx(9.6)


def test_constant_error_refers_one_to_one():
    # a constant threshold error leaves (a - b) e per transfer at every capacitor ratio
    for cs, cf, cp in ((1, 4, 0), (1, 4, 0.5), (0.5, 1, 0.1)):
        assert measure.threshold_referral(cs, cf, cp, 0.0, 5.12e6) == pytest.approx(1.0)


def test_chopped_referral_adds_twice_the_gate_capacitance():
    assert measure.chopped_referral(1e-12, 0.0) == pytest.approx(1.0)
    assert measure.chopped_referral(1e-12, 150e-15) == pytest.approx(1.3)
    assert measure.chopped_referral(1e-12, 35e-15) == pytest.approx(1.07)
    with pytest.raises(MeasureError):
        measure.chopped_referral(0.0, 35e-15)


def test_white_noise_per_decision_lands_in_band_divided_by_the_osr():
    total, parts = measure.inband_noise(ktc_v2=1e-30, det_decision_v2=(200e-6) ** 2, osr=64, cs=1e-12,
                                        det_band_v2=1e-40, det_white_density=1e-15)
    assert parts["flicker"] == 0
    assert total == pytest.approx(200e-6 / 8, rel=1e-3)


def test_chopped_white_noise_refers_by_the_gate_term():
    total, parts = measure.inband_noise(ktc_v2=1e-30, det_decision_v2=(200e-6) ** 2, osr=64, cs=1e-12,
                                        cg=150e-15, chopped=True, det_white_density=8e-9,
                                        fold_densities=[8e-9] * 20, kt=1e-30)
    assert parts["flicker"] == 0
    assert total == pytest.approx(1.3 * 200e-6 / 8, rel=1e-3)


def test_gate_cuts_leave_kt_cg_twice_per_side():
    # kT = 5.5e-21 J, cg = 175 fF, cs = 1 pF: 4 x kT cg / cs^2 / 64 is (7.76 uVrms)^2
    kt = 5.5e-21
    cg = 175e-15
    _, parts = measure.inband_noise(ktc_v2=1e-30, det_decision_v2=1e-30, osr=64, cs=1e-12, cg=cg, chopped=True,
                                    det_white_density=8e-9, fold_densities=[8e-9] * 20, kt=kt)
    assert math.sqrt(parts["gate"]) == pytest.approx(7.76e-6, rel=2e-3)
    _, halved = measure.inband_noise(ktc_v2=1e-30, det_decision_v2=1e-30, osr=64, cs=2e-12, cg=cg, chopped=True,
                                     det_white_density=8e-9, fold_densities=[8e-9] * 20, kt=kt)
    assert halved["gate"] == pytest.approx(parts["gate"] / 4, rel=1e-9)
    unchopped = dict(ktc_v2=1e-30, det_decision_v2=1e-30, osr=64, cs=1e-12, det_band_v2=1e-40,
                     det_white_density=1e-30)
    assert measure.inband_noise(**unchopped)[1]["gate"] == 0


@pytest.mark.parametrize("value", [None, float("nan"), -1e-9])
def test_chopped_noise_rejects_a_missing_gate_figure(value):
    with pytest.raises(MeasureError):
        measure.inband_noise(ktc_v2=1e-20, det_decision_v2=1e-10, osr=64, cs=1e-12, cg=1e-13, chopped=True,
                             det_white_density=8e-9, fold_densities=[8e-9] * 20, kt=value)


def test_unchopped_flicker_counts_in_full():
    # 60 uVrms of flicker in band, 100 uVrms white per decision, 20 uVrms of kT/C in band
    density = 1e-9
    band = density ** 2 * (40e3 - 78)
    ktc = (20e-6) ** 2 * 64 / 4
    total, parts = measure.inband_noise(ktc_v2=ktc, det_decision_v2=(100e-6) ** 2, osr=64, cs=1e-12,
                                        det_band_v2=(60e-6) ** 2 + band, det_white_density=density)
    assert parts["flicker"] == pytest.approx((60e-6) ** 2, rel=1e-6)
    assert total == pytest.approx(math.sqrt(400 + 3600 + 10000 / 64) * 1e-6, rel=1e-6)


def test_chopper_folds_the_flicker_at_odd_multiples_of_half_the_clock():
    # 10 nV/rtHz over an 8 nV/rtHz floor at fs/2 only: 2 x 39922 Hz x (100 - 64) e-18 V^2
    densities = [10e-9] + [8e-9] * 19
    residue = measure.chopper_residue(densities, 8e-9)
    assert residue == pytest.approx(2 * (40e3 - 78) * 36e-18, rel=1e-9)
    _, parts = measure.inband_noise(ktc_v2=1e-30, det_decision_v2=1e-12, osr=64, cs=1e-12, chopped=True,
                                    det_white_density=8e-9, fold_densities=densities, kt=1e-30)
    assert parts["flicker"] == pytest.approx(residue)
    # densities below the floor fold nothing
    assert measure.chopper_residue([7e-9] * 20, 8e-9) == 0


def test_noise_ktc_counts_both_sides_and_both_phases():
    ktc = 5.5e-21 / 1e-12
    total, _ = measure.inband_noise(ktc_v2=ktc, det_decision_v2=1e-30, osr=64, cs=1e-12, det_band_v2=1e-40,
                                    det_white_density=1e-30)
    assert total == pytest.approx(math.sqrt(4 * ktc / 64), rel=1e-3)
    assert total == pytest.approx(18.5e-6, rel=0.01)


@pytest.mark.parametrize("name", ["ktc_v2", "det_decision_v2", "osr", "cs"])
def test_noise_rejects_a_missing_figure(name):
    args = dict(ktc_v2=1e-20, det_decision_v2=1e-10, osr=64, cs=1e-12, cg=1e-13, chopped=True,
                det_white_density=8e-9, fold_densities=[8e-9] * 20, kt=1e-30)
    args[name] = float("nan")
    with pytest.raises(MeasureError):
        measure.inband_noise(**args)
    args[name] = 0.0
    with pytest.raises(MeasureError):
        measure.inband_noise(**args)


def test_chopped_noise_needs_its_fold_densities():
    with pytest.raises(MeasureError):
        measure.inband_noise(ktc_v2=1e-20, det_decision_v2=1e-10, osr=64, cs=1e-12, cg=1e-13, chopped=True,
                             det_white_density=8e-9, fold_densities=[])
    with pytest.raises(MeasureError):
        measure.chopper_residue([8e-9, float("nan")], 8e-9)
    with pytest.raises(MeasureError):
        measure.inband_noise(ktc_v2=1e-20, det_decision_v2=1e-10, osr=64, cs=1e-12, cg=1e-13, chopped=True,
                             fold_densities=[8e-9] * 20)


def noise_files(folder, densities=None, drop=None, raw=True):
    densities = densities or [8.5e-9] + [8.4e-9] * 19
    values = {"ktc_v2": 5e-9, "gain1": 5.5, "det_white_density": 8.4e-9, "det_decision_v2": (200e-6) ** 2,
              "cin_det": 150e-15, "kt": 5.5e-21, "det_density_count": 20}
    values.update({f"det_density_{2 * k + 1}": d for k, d in enumerate(densities)})
    if drop:
        del values[drop]
    write(folder, "values.txt", "".join(f"{k} = {v}\n" for k, v in values.items()))
    if raw:
        write(folder, "detector_noise.raw", RAW)


# a one-point ascii rawfile as ngspice writes the integrated noise with its device contributions
RAW = """Title: noise
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tv(onoise_total)\tvoltage
\t1\tv(onoise_total.m.xdet.xm1.msky130_fd_pr__pfet_01v8_lvt)\tvoltage
\t2\tv(onoise_total.m.xdet.xm1.msky130_fd_pr__pfet_01v8_lvt.id)\tvoltage
\t3\tv(onoise_total.m.xdet.xm2.msky130_fd_pr__pfet_01v8_lvt)\tvoltage
\t4\tv(onoise_total_r.xdet.xra.rbody)\tvoltage
\t5\tv(onoise_total_r.xdet.xra.rbody_thermal)\tvoltage
\t6\tv(onoise_total_rfb)\tvoltage
\t7\tv(onoise_total_rfb_thermal)\tvoltage
Values:
 0\t5.0e-04
\t3.0e-04
\t3.0e-04
\t3.0e-04
\t2.645751311e-04
\t2.645751311e-04
\t0.0
\t0.0
"""


def test_noise_shares_of_known_devices(tmp_path):
    write(tmp_path, "detector_noise.raw", RAW)
    shares = measure.noise_shares(measure.read_raw_point(os.path.join(tmp_path, "detector_noise.raw")))
    assert shares == pytest.approx({"xdet.xm1": 0.36, "xdet.xm2": 0.36, "xdet.xra": 0.28, "rfb": 0.0})


def test_noise_shares_reject_a_garbled_rawfile(tmp_path):
    write(tmp_path, "detector_noise.raw", RAW.replace("\t3.0e-04\n\t3.0e-04\n\t3.0e-04", "\tx\n\t3.0e-04"))
    with pytest.raises(MeasureError):
        measure.read_raw_point(os.path.join(tmp_path, "detector_noise.raw"))
    with pytest.raises(MeasureError):
        measure.read_raw_point(os.path.join(tmp_path, "missing.raw"))


def test_run_noise_known_answer(tmp_path):
    noise_files(tmp_path)
    figures = measure.run_noise(str(tmp_path))
    # kT/C 4 x 5e-9 / 64, white (1.3 x 200 uV)^2 / 64, residue 2 x 39922 x (8.5^2 - 8.4^2) e-18,
    # gate cuts 4 x 5.5e-21 x 150e-15 / 1e-24 / 64
    expected = (4 * 5e-9 / 64 + (1.3 * 200e-6) ** 2 / 64 + 2 * (40e3 - 78) * (8.5e-9 ** 2 - 8.4e-9 ** 2)
                + 4 * 5.5e-21 * 150e-15 / 1e-24 / 64)
    assert figures["vn_inband_uv"] == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-6)
    assert figures["det_decision_uv"] == pytest.approx(200.0)
    assert figures["chop_referral"] == pytest.approx(1.3)
    assert figures["gate_reset_uv"] == pytest.approx(math.sqrt(4 * 5.5e-21 * 150e-15 / 64) * 1e18, rel=1e-6)
    assert figures["pair_share_pct"] == pytest.approx(72.0)
    assert os.path.isfile(os.path.join(tmp_path, "shares.csv"))


@pytest.mark.parametrize("drop", ["cin_det", "det_density_39", "ktc_v2", "kt"])
def test_run_noise_missing_value_fails(tmp_path, drop):
    noise_files(tmp_path, drop=drop)
    with pytest.raises(MeasureError):
        measure.run_noise(str(tmp_path))


def test_run_noise_missing_rawfile_fails(tmp_path):
    noise_files(tmp_path, raw=False)
    with pytest.raises(MeasureError):
        measure.run_noise(str(tmp_path))


# offset referral, chop state held and chopped

def test_offset_steps_known_answer_in_either_order():
    # 5 mV source: a held offset moves each step by 0.25 x 5 mV; chopped, the steps alternate by 2.4 x 5 mV
    steps = [0.012, -0.012, 0.012, -0.012]
    chop = [1, 0, 1, 0]
    for order in (1, -1):
        figures = measure.offset_steps(steps[::order], chop[::order], 5e-3, 0.25)
        assert figures["mean_ratio"] == pytest.approx(0.0)
        assert figures["half_diff_ratio"] == pytest.approx(2.4)
    held = measure.offset_steps([1.25e-3, 1.25e-3], [0, 1], 5e-3, 0.25)
    assert held["mean_ratio"] == pytest.approx(1.0)


def test_offset_steps_catch_a_swapped_sign_and_unequal_states():
    assert measure.offset_steps([-0.012, 0.012], [1, 0], 5e-3, 0.25)["half_diff_ratio"] == pytest.approx(-2.4)
    with pytest.raises(MeasureError):
        measure.offset_steps([0.012, -0.012, 0.012], [1, 0, 1], 5e-3, 0.25)
    with pytest.raises(MeasureError):
        measure.offset_steps([0.012], [1, 0], 5e-3, 0.25)


def offset_rows(run, effect_held, effect_chopped, base=0.003):
    """y1 per transfer: the detector's own error adds base per step, the source adds +/- its effect."""
    sign = 1 if run == 0 else -1
    rows, y1 = [], 0.0
    for cycle in range(5):
        y1 += base + sign * effect_held
        rows.append((run, cycle, 0, 0, y1))
    for cycle in range(5, 11):
        chop = 1 if cycle % 2 == 0 else 0
        step = effect_chopped if chop else -effect_chopped
        y1 += base + sign * step
        rows.append((run, cycle, 1, 0 if cycle == 5 else chop, y1))
    return rows


def write_offset(folder, rows, source="5e-3"):
    write(folder, "samples.csv", "run,cycle,phase,chop,y1\n" + "".join(",".join(str(x) for x in r) + "\n" for r in rows))
    write(folder, "values.txt", f"source = {source}\n")


def test_run_offset_known_answer(tmp_path):
    # held: 0.25 x 5 mV per step; chopped: +/-2.4 x 5 mV alternating with the chop state
    write_offset(tmp_path, offset_rows(0, 1.25e-3, 12e-3) + offset_rows(1, 1.25e-3, 12e-3))
    figures = measure.run_offset(str(tmp_path))
    assert figures["held_ratio"] == pytest.approx(1.0)
    assert figures["residue_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert figures["half_diff_ratio"] == pytest.approx(2.4)


def test_run_offset_sees_the_wrong_referral(tmp_path):
    # an error referred by (cs + cf + cp) / cs would move the held steps 5.3 times as far
    write_offset(tmp_path, offset_rows(0, 5.3 * 1.25e-3, 12e-3) + offset_rows(1, 5.3 * 1.25e-3, 12e-3))
    assert measure.run_offset(str(tmp_path))["held_ratio"] == pytest.approx(5.3)


def test_run_offset_scales_with_the_source(tmp_path):
    # the same steps against a source twice as large are half the ratio
    write_offset(tmp_path, offset_rows(0, 1.25e-3, 12e-3) + offset_rows(1, 1.25e-3, 12e-3), source="10e-3")
    figures = measure.run_offset(str(tmp_path))
    assert figures["held_ratio"] == pytest.approx(0.5)
    assert figures["half_diff_ratio"] == pytest.approx(1.2)


def test_run_offset_missing_source_fails(tmp_path):
    write_offset(tmp_path, offset_rows(0, 1.25e-3, 12e-3) + offset_rows(1, 1.25e-3, 12e-3), source="x")
    with pytest.raises(MeasureError):
        measure.run_offset(str(tmp_path))


def test_run_offset_missing_run_or_garbled_row_fails(tmp_path):
    write_offset(tmp_path, offset_rows(0, 1.25e-3, 12e-3))
    with pytest.raises(MeasureError):
        measure.run_offset(str(tmp_path))
    rows = offset_rows(0, 1.25e-3, 12e-3) + offset_rows(1, 1.25e-3, 12e-3)
    rows[3] = (0, 3, 0, 0, "x")
    write_offset(tmp_path, rows)
    with pytest.raises(MeasureError):
        measure.run_offset(str(tmp_path))


# transfer and undershoot entry points

def write_transfer(folder, rows):
    with open(os.path.join(folder, "samples.csv"), "w") as handle:
        handle.write("cycle,t_ns,p_ns,e1_ns,e2_ns,delay1_ns,delay2_ns,y1,done\n")
        for row in rows:
            handle.write(",".join(str(x) for x in row) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_takes_the_slowest_cycle(tmp_path, order):
    rows = [(0, 40.0, 3.5, 20.0, 10.0, 1.0, 1.1, 0.3, 1), (1, 62.0, 3.6, 35.0, 14.0, 1.5, 1.8, 0.6, 1)][::order]
    write_transfer(tmp_path, rows)
    figures = measure.run_transfer(str(tmp_path))
    assert figures["t_ns"] == 62.0
    assert figures["e1_ns"] == 35.0
    assert figures["delay2_ns"] == 1.8


def test_transfer_counts_a_missed_return_crossing(tmp_path):
    # the fine ramp may stop at the detector's offset before the virtual ground returns through zero
    write_transfer(tmp_path, [(0, 40.0, 3.5, 20.0, 10.0, 1.0, -1, 0.3, 1), (1, 62.0, 3.6, 35.0, 14.0, 1.5, 1.8, 0.6, 1)])
    figures = measure.run_transfer(str(tmp_path))
    assert figures["delay2_ns"] == 1.8
    assert figures["delay2_missed"] == 1


def test_transfer_counts_an_incomplete_phase(tmp_path):
    write_transfer(tmp_path, [(0, 93.5, 5.4, 1.1, -1, 2.0, -1, -0.73, 0), (1, 28.9, 5.5, 18.1, 4.5, 2.2, 4.1, 0.1, 1)])
    figures = measure.run_transfer(str(tmp_path))
    assert figures["t_ns"] == 93.5
    assert figures["incomplete"] == 1


def test_transfer_rejects_a_failed_measure(tmp_path):
    write_transfer(tmp_path, [(0, 40.0, 3.5, 20.0, 10.0, 1.0, 1.1, 0.3, 1), (1, -1.0, 3.6, 35.0, 14.0, 1.5, 1.8, 0.6, 1)])
    with pytest.raises(MeasureError):
        measure.run_transfer(str(tmp_path))


def write_undershoot(folder, rows, ratio="0.784"):
    with open(os.path.join(folder, "samples.csv"), "w") as handle:
        handle.write("cycle,level,hold,vg,y1\n")
        for k, (level, hold, vg, y1) in enumerate(rows):
            handle.write(f"{k},{level},{hold},{vg},{y1}\n")
    with open(os.path.join(folder, "values.txt"), "w") as handle:
        handle.write(f"feedback_ratio = {ratio}\n")
        handle.write("vg_min = 0.31\n")


def held(level, y1, vg, offset=0.0, first=-20e-3):
    # a step, then three transfers: the first is dropped, the next two carry an offset of alternating sign
    return [(-1, -1, -50e-3, y1 - 0.15), (level, 0, first, y1), (level, 1, vg + offset, y1), (level, 2, vg - offset, y1)]


@pytest.mark.parametrize("order", [1, -1])
def test_undershoot_spread_of_known_levels(tmp_path, order):
    # virtual-ground errors of -4.0 and -4.8 mV at a feedback ratio of 0.8 are 5 and 6 mV at the output;
    # the 1 mV offset that alternates between the two kept transfers cancels, the dropped transfer counts nowhere
    rows = held(0, -0.6, -4.0e-3, 1e-3) + held(1, 0.0, -4.4e-3, 1e-3) + held(2, 0.6, -4.8e-3, 1e-3)
    write_undershoot(tmp_path, rows[::order], "0.8")
    figures = measure.run_undershoot(str(tmp_path))
    assert figures["var_mv"] == pytest.approx(1.0)
    assert figures["undershoot_mean_mv"] == pytest.approx(5.5)
    assert figures["levels"] == 3


def test_undershoot_drops_only_the_first_transfer(tmp_path):
    # a -2 mV reading in the second transfer of the top level must move its mean by 1 mV
    rows = held(0, -0.6, -4.0e-3) + held(1, 0.6, -4.0e-3)
    rows[-2] = (1, 1, -6.0e-3, 0.6)
    write_undershoot(tmp_path, rows, "1.0")
    assert measure.run_undershoot(str(tmp_path))["var_mv"] == pytest.approx(1.0)


def test_undershoot_needs_the_whole_swing(tmp_path):
    write_undershoot(tmp_path, held(0, 0.0, -4.0e-3) + held(1, 0.3, -4.1e-3) + held(2, 0.6, -4.2e-3))
    with pytest.raises(MeasureError):
        measure.run_undershoot(str(tmp_path))


def test_undershoot_needs_every_hold(tmp_path):
    rows = held(0, -0.6, -4.0e-3) + held(1, 0.6, -4.2e-3)
    del rows[-1]
    write_undershoot(tmp_path, rows)
    with pytest.raises(MeasureError):
        measure.run_undershoot(str(tmp_path))


def test_undershoot_rejects_a_level_that_was_not_held(tmp_path):
    rows = held(0, -0.6, -4.0e-3) + held(1, 0.6, -4.2e-3)
    rows[-1] = (1, 2, -4.2e-3, 1.2)
    write_undershoot(tmp_path, rows)
    with pytest.raises(MeasureError):
        measure.run_undershoot(str(tmp_path))


def test_undershoot_rejects_a_garbled_ratio(tmp_path):
    write_undershoot(tmp_path, held(0, -0.6, -4.0e-3) + held(1, 0.6, -4.2e-3), "x")
    with pytest.raises(MeasureError):
        measure.run_undershoot(str(tmp_path))


def test_undershoot_rejects_a_failed_measure(tmp_path):
    # ngspice leaves a failed meas at the deck's -1000 marker, which is then no level at all
    rows = held(0, -0.6, -4.0e-3) + held(1, 0.6, -4.2e-3)
    rows[2] = (0, 1, -4.0e-3, -1000)
    write_undershoot(tmp_path, rows)
    with pytest.raises(MeasureError):
        measure.run_undershoot(str(tmp_path))


# common-mode restore step

def write_cmstep(folder, sections, gain=2.0):
    # each section lists its sink-bias samples after the step; the common mode follows them at -gain
    with open(os.path.join(folder, "samples.csv"), "w") as handle:
        handle.write("cycle,section,after,cm,vcmfb,y1,e1\n")
        k = 0
        for section, values in sections:
            for after, bias in enumerate(values):
                cm = 0.9 - gain * (bias - 0.73)
                handle.write(f"{k},{section},{after},{cm},{bias},0.6,5e-9\n")
                k += 1


def decay(ratio, amplitude=0.035, final=0.73, count=10):
    return [final + amplitude * ratio ** n for n in range(count)]


def test_geometric_fit_known_ratio_with_an_unsettled_start():
    # the same ratio before the step only changes the amplitude, never the ratio
    values = [0.88 + 0.01 * 0.9 ** (n + 5) - 0.03 * 0.9 ** n for n in range(10)]
    r, a, c, rms = measure.geometric_fit(values)
    assert r == pytest.approx(0.9, abs=2e-4)
    assert c == pytest.approx(0.88, abs=1e-4)
    assert rms < 1e-6


def test_restore_ratio_of_a_ringing_loop_is_negative():
    r, _ = measure.restore_ratio(decay(-0.5))
    assert r == pytest.approx(-0.5, abs=2e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_cmstep_short_and_long_ramps(tmp_path, order):
    sections = [(0, decay(0.95, 0.035)), (1, decay(0.8, -0.035))]
    write_cmstep(tmp_path, sections[::order], gain=3.0)
    figures = measure.run_cmstep(str(tmp_path))
    assert figures["ratio_short"] == pytest.approx(0.95, abs=2e-4)
    assert figures["ratio_long"] == pytest.approx(0.8, abs=2e-4)
    assert figures["ratio_min"] == pytest.approx(0.8, abs=2e-4)
    assert figures["ratio_max"] == pytest.approx(0.95, abs=2e-4)
    assert figures["step_long_mv"] == pytest.approx(-35, rel=1e-3)
    assert figures["cm_per_v_short"] == pytest.approx(3.0, rel=1e-6)


def test_cmstep_without_a_response_fails(tmp_path):
    write_cmstep(tmp_path, [(0, [0.73] * 10), (1, decay(0.8))])
    with pytest.raises(MeasureError):
        measure.run_cmstep(str(tmp_path))


def test_cmstep_rejects_a_response_that_is_not_one_decay(tmp_path):
    # alternating noise as large as the step is no ratio
    noisy = [0.73 + 0.02 * 0.8 ** n + 0.01 * (-1) ** n * (n % 3) for n in range(10)]
    write_cmstep(tmp_path, [(0, noisy), (1, decay(0.8))])
    with pytest.raises(MeasureError):
        measure.run_cmstep(str(tmp_path))


def test_cmstep_needs_both_sections(tmp_path):
    write_cmstep(tmp_path, [(1, decay(0.8))])
    with pytest.raises(MeasureError):
        measure.run_cmstep(str(tmp_path))


def test_cmstep_rejects_a_garbled_sample(tmp_path):
    write_cmstep(tmp_path, [(0, decay(0.95)), (1, decay(0.8))])
    path = os.path.join(tmp_path, "samples.csv")
    text = open(path).read().replace("0.6,5e-9", "0.6,nan", 1)
    open(path, "w").write(text)
    with pytest.raises(MeasureError):
        measure.run_cmstep(str(tmp_path))
