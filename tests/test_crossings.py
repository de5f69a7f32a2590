import pytest

from tools import crossings
from tools.crossings import TableError


def write(folder, corner, text):
    path = folder / corner / "results.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_table_lines_up_corners_and_marks_failures(tmp_path):
    first = write(tmp_path, "ss_hot", "clkgen_tb: gap12 = 2.5e-09\nsa_quant_tb: failed\n")
    second = write(tmp_path, "ff_cold", "clkgen_tb: gap12 = 1.9e-09\nsa_quant_tb: delay = 3e-10\n")
    lines = crossings.table([first, second]).splitlines()
    assert lines[0] == "| bench | figure | ss_hot | ff_cold |"
    assert "| clkgen_tb | gap12 | 2.5e-09 | 1.9e-09 |" in lines
    assert "| sa_quant_tb | run | failed | ran |" in lines
    assert "| sa_quant_tb | delay | missing | 3e-10 |" in lines


def test_garbled_or_missing_results_fail(tmp_path):
    with pytest.raises(TableError):
        crossings.table([str(tmp_path / "nowhere" / "results.txt")])
    with pytest.raises(TableError):
        crossings.table([write(tmp_path, "sf_cold", "clkgen_tb: gap12 = fast\n")])
    with pytest.raises(TableError):
        crossings.table([write(tmp_path, "fs_cold", "stray text\n")])
    with pytest.raises(TableError):
        crossings.table([write(tmp_path, "ff_low_hot", "\n")])
