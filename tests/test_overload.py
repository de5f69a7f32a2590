import pytest

from tools import measure
from tools.measure import MeasureError

VDD = 1.8


def write_run(folder, rows, overload=40, after=160, level=-0.5):
    lines = ["cycle,bs,y1,y2,e1a,e1a_end,e2a_end,e1b,e1b_end,e2b_end"]
    for k, row in enumerate(rows):
        lines.append(",".join(str(value) for value in (k,) + tuple(row)))
    (folder / "samples.csv").write_text("\n".join(lines) + "\n")
    (folder / "values.txt").write_text(f"vdd = {VDD}\noverload = {overload}\nafter = {after}\nlevel = {level}\n")


def normal_cycle(bit):
    return (VDD if bit > 0 else 0.0, 0.2, -0.1, 20e-9, 0.0, 0.0, 20e-9, 0.0, 0.0)


def held_cycle():
    return (0.0, -0.8, -0.8, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def ideal_rows(held_after_step):
    bits = measure.ideal_loop([-1.0] * 40 + [-0.5] * 160)
    rows = [held_cycle() for _ in range(40)]
    rows += [held_cycle() if k < held_after_step else normal_cycle(bits[40 + k]) for k in range(160)]
    # the error window must see the -0.5 FS loop's bits
    settled = measure.ideal_loop([-0.5] * 300)[-160:]
    for k in range(32, 160):
        rows[40 + k] = normal_cycle(settled[k])
    return rows


def test_error_window_is_128_cycles_after_the_allowance(tmp_path):
    # 16 ones in the first 64 cycles of the window and 32 in the next 64: -0.25 FS over 128, -0.5 over the first 64
    rows = ideal_rows(held_after_step=0)
    pattern = [1, -1, -1, -1] * 16 + [1, -1] * 32
    for k, bit in enumerate(pattern):
        rows[40 + 32 + k] = normal_cycle(bit)
    write_run(tmp_path, rows)
    assert measure.run_overload(str(tmp_path))["err_fs"] == pytest.approx(0.25)


def test_an_offset_loop_stays_inside_the_error(tmp_path):
    bits = measure.ideal_loop([-1.0] * 40 + [-0.49] * 160)
    rows = [held_cycle() for _ in range(40)] + [normal_cycle(bit) for bit in bits[40:]]
    write_run(tmp_path, rows)
    assert measure.run_overload(str(tmp_path))["err_fs"] < 0.025


def test_recovery_known_answer(tmp_path):
    write_run(tmp_path, ideal_rows(held_after_step=7))
    figures = measure.run_overload(str(tmp_path))
    assert figures["recovery_cycles"] == 7
    assert figures["held_transfers"] == 2 * 47
    assert figures["held_in_overload"] == 80
    assert figures["ramps_at_edge"] == 0
    assert figures["err_fs"] < 0.05


def test_recovery_is_the_last_return_to_normal():
    normal = [False] * 4 + [True, True, False, True, True, True]
    assert measure.recovery_cycles(normal, 4) == 3
    assert measure.recovery_cycles([True] * 10, 4) == 0
    assert measure.recovery_cycles([True] * 9 + [False], 4) == 6
    with pytest.raises(MeasureError):
        measure.recovery_cycles([True] * 4, 4)


def test_ramp_at_edge_counts_either_ramp_and_either_stage(tmp_path):
    rows = ideal_rows(held_after_step=0)
    rows[60] = rows[60][:5] + (VDD,) + rows[60][6:]
    rows[70] = rows[70][:8] + (VDD,)
    write_run(tmp_path, rows)
    figures = measure.run_overload(str(tmp_path))
    assert figures["ramps_at_edge"] == 2
    assert figures["recovery_cycles"] == 31


def test_a_swapped_bit_polarity_fails_the_error(tmp_path):
    rows = ideal_rows(held_after_step=0)
    rows = [(VDD - row[0],) + row[1:] for row in rows]
    write_run(tmp_path, rows)
    assert measure.run_overload(str(tmp_path))["err_fs"] == pytest.approx(1.0, abs=0.05)


def test_an_output_beyond_the_swing_is_not_recovered(tmp_path):
    rows = ideal_rows(held_after_step=0)
    rows[50] = (rows[50][0], 0.7) + rows[50][2:]
    write_run(tmp_path, rows)
    assert measure.run_overload(str(tmp_path))["recovery_cycles"] == 11


def test_short_or_garbled_runs_fail(tmp_path):
    write_run(tmp_path, ideal_rows(0)[:100])
    with pytest.raises(MeasureError):
        measure.run_overload(str(tmp_path))
    rows = ideal_rows(0)
    write_run(tmp_path, rows)
    text = (tmp_path / "samples.csv").read_text().replace("2e-08", "nan", 1)
    (tmp_path / "samples.csv").write_text(text)
    with pytest.raises(MeasureError):
        measure.run_overload(str(tmp_path))
    write_run(tmp_path, rows, after=60)
    with pytest.raises(MeasureError):
        measure.run_overload(str(tmp_path))


def write_powerup(folder, bits, widths, start=0.0):
    lines = ["cycle,bs,e1a"] + [f"{k},{VDD if b > 0 else 0.0},{w}" for k, (b, w) in enumerate(zip(bits, widths))]
    (folder / "samples.csv").write_text("\n".join(lines) + "\n")
    (folder / "values.txt").write_text(f"vdd = {VDD}\nsettle = 56\ncount = 128\ntarget = 0.25\n"
                                       f"vcmfb_start = {start}\nvcmfb2_start = 0.0\n")


def test_powerup_known_answer(tmp_path):
    bits = [-1] * 56 + [1, 1, -1, 1] * 32
    widths = [0.0] * 9 + [20e-9] * 175
    write_powerup(tmp_path, bits, widths)
    figures = measure.run_powerup(str(tmp_path))
    assert figures["err_fs"] == pytest.approx(0.25)
    assert figures["e1_missed"] == 0
    widths[100] = 0.0
    widths[120] = 90e-9
    write_powerup(tmp_path, bits, widths)
    assert measure.run_powerup(str(tmp_path))["e1_missed"] == 2


def test_powerup_that_did_not_start_at_zero_fails(tmp_path):
    bits = measure.ideal_loop([0.25] * 184)
    write_powerup(tmp_path, bits, [20e-9] * 184, start=0.6)
    with pytest.raises(MeasureError):
        measure.run_powerup(str(tmp_path))
    write_powerup(tmp_path, bits[:150], [20e-9] * 150)
    with pytest.raises(MeasureError):
        measure.run_powerup(str(tmp_path))
