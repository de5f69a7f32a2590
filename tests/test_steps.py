import re

import pytest

from tools.steps import bit_sources, read_bits


def corners(source):
    return [(float(time), level) for time, level in re.findall(r"([0-9.]+)n \{(\w+)\}", source)]


def test_bit_moves_three_ns_after_mid_period_of_its_cycle():
    high, low = bit_sources([0, 0, 1, 0]).splitlines()
    points = corners(high)
    assert points[0] == (0.0, "0")
    rise = [index for index in range(1, len(points)) if points[index - 1][1] == "0" and points[index][1] == "vdd"]
    assert len(rise) == 1
    start, end = points[rise[0] - 1][0], points[rise[0]][0]
    assert start == pytest.approx(195.3125 + 195.3125 / 2 + 3.0, abs=1e-3)
    assert end - start == pytest.approx(0.5, abs=1e-3)
    assert [level for _, level in corners(low)] == ["0" if level == "vdd" else "vdd" for _, level in points]


def test_bits_file_read_in_order(tmp_path):
    path = tmp_path / "bits.csv"
    path.write_text("cycle,bit\n-1,1\n0,0\n1,1\n")
    assert read_bits(path) == [1, 0, 1]


@pytest.mark.parametrize("text", [
    "cycle,bit\n0,0\n1,1\n",
    "cycle,bit\n-1,1\n1,1\n",
    "cycle,bit\n-1,1\n0,-1\n",
    "cycle,bit\n-1,1\n0,x\n",
    "",
])
def test_bad_bits_file_fails(tmp_path, text):
    path = tmp_path / "bits.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        read_bits(path)
