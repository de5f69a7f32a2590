import math
from pathlib import Path

import pytest

from tools.step_error import compare, main, read_samples, step_error

CASES = Path(__file__).parent / "cases" / "steps"


def test_known_answer_from_files():
    result = compare(CASES / "reference.csv", CASES / "candidate.csv")
    assert result["steps"] == 6
    assert result["rms"] == pytest.approx(math.sqrt(3) * 1e-3, rel=1e-6)
    assert result["worst"] == pytest.approx(-3e-3, rel=1e-6)
    assert result["worst_transfer"] == 5
    assert result["first"] == pytest.approx(30e-3, rel=1e-6)


def test_early_transfers_count_when_asked():
    result = compare(CASES / "reference.csv", CASES / "candidate.csv", first=1)
    assert result["steps"] == 9
    assert result["worst"] == pytest.approx(10e-3, rel=1e-6)
    assert result["worst_transfer"] == 1


def test_sign_is_candidate_minus_reference():
    forward = compare(CASES / "reference.csv", CASES / "candidate.csv")
    backward = compare(CASES / "candidate.csv", CASES / "reference.csv")
    assert backward["worst"] == pytest.approx(-forward["worst"])
    assert backward["first"] == pytest.approx(-forward["first"])
    assert backward["rms"] == pytest.approx(forward["rms"])


def levels(steps):
    y = [0.0]
    for step in steps:
        y.append(y[-1] + step)
    return y


@pytest.mark.parametrize("errors, worst, transfer", [
    ([0.0, 3e-3, -4e-3, 0.0], -4e-3, 3),
    ([0.0, -4e-3, 3e-3, 0.0], -4e-3, 2),
    ([0.0, 4e-3, -3e-3, 0.0], 4e-3, 2),
    ([0.0, -3e-3, 4e-3, 0.0], 4e-3, 3),
])
def test_worst_in_both_orders(errors, worst, transfer):
    reference = levels([0.1, -0.2, 0.15, 0.05])
    candidate = levels([step + error for step, error in zip([0.1, -0.2, 0.15, 0.05], errors)])
    result = step_error(reference, candidate, first=1)
    assert result["worst"] == pytest.approx(worst)
    assert result["worst_transfer"] == transfer
    assert result["rms"] == pytest.approx(math.sqrt((9e-6 + 16e-6) / 4))


def test_level_offset_alone_gives_no_step_error():
    reference = levels([0.1, -0.2, 0.15, 0.05, -0.1])
    candidate = [value + 0.03 for value in reference]
    result = step_error(reference, candidate, first=1)
    assert result["rms"] == pytest.approx(0.0, abs=1e-15)
    assert result["first"] == pytest.approx(0.03)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        compare(CASES / "reference.csv", tmp_path / "absent.csv")
    assert main([str(CASES / "reference.csv"), str(tmp_path / "absent.csv")]) == 1


def test_short_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_samples(CASES / "truncated_line.csv")
    assert main([str(CASES / "reference.csv"), str(CASES / "truncated_line.csv")]) == 1


def test_failed_measurement_fails():
    with pytest.raises(ValueError, match="failed measurement"):
        read_samples(CASES / "failed_meas.csv")


def test_empty_and_headerless_files_fail(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("cycle,u,y1p,y1n\n")
    with pytest.raises(ValueError, match="no samples"):
        read_samples(empty)
    other = tmp_path / "other.csv"
    other.write_text("time,value\n0,1\n")
    with pytest.raises(ValueError, match="no cycle"):
        read_samples(other)


def test_unequal_lengths_and_short_windows_fail():
    with pytest.raises(ValueError):
        step_error([0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.2])
    with pytest.raises(ValueError, match="too few"):
        step_error([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3, 0.4], first=4)


def test_different_input_fails(tmp_path):
    shifted = tmp_path / "shifted.csv"
    lines = (CASES / "candidate.csv").read_text().splitlines()
    fields = lines[3].split(",")
    fields[1] = "5.0e-01"
    lines[3] = ",".join(fields)
    shifted.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="input differs"):
        compare(CASES / "reference.csv", shifted)
