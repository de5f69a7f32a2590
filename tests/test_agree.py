import os

import pytest

from tools import agree, measure


DECK = """title line
.include $ROOT/spice/cbsc_int1.spice
.include $ROOT/spice/cbsc_int2.spice
vsup supply 0 {vdd}
"""


def test_compose_includes_the_corner_and_drops_the_drawn_stage():
    text = agree.compose(DECK, "/run/header.spice", "/run/cells.spice", "/project")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/spice/cbsc_int2.spice" in lines
    assert not any("cbsc_int1.spice" in line for line in lines)
    assert lines[-1] == "vsup supply 0 {vdd}"


def test_compose_refuses_an_empty_deck():
    with pytest.raises(agree.BenchError):
        agree.compose("", "h", "n", "/project")


def test_log_failures_finds_errors_and_passes_warnings():
    log = "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n" \
          "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n" \
          "Error: unknown subckt: x1 a b foo\n"
    found = agree.log_failures(log)
    assert len(found) == 2
    assert agree.log_failures("Warning: redefinition of .subckt x, ignored\n") == []


def write_short(folder, rows, settle=2, fs=0.8, vdd=1.8):
    with open(os.path.join(folder, "samples.csv"), "w") as handle:
        handle.write("cycle,bs,u,y1p,y1n\n")
        for row in rows:
            handle.write(",".join(str(value) for value in row) + "\n")
    with open(os.path.join(folder, "values.txt"), "w") as handle:
        handle.write(f"vdd = {vdd}\nsettle = {settle}\nfs = {fs}\n")


def test_short_figures_known_answer(tmp_path):
    # the largest kept input is -0.36 V of a 0.8 V full scale; the larger first sample is a settling cycle
    rows = [(0, 1.8, 0.7, 1.0, 0.8), (1, 0.0, 0.1, 0.9, 0.9), (2, 1.8, 0.2, 0.95, 0.85),
            (3, 0.0, -0.36, 0.8, 1.0), (4, 1.8, 0.3, 0.9, 0.9)]
    write_short(tmp_path, rows)
    figures = agree.short_figures(str(tmp_path))
    assert figures["short_cycles"] == 3
    assert figures["short_peak_fs"] == pytest.approx(0.45)


def test_short_figures_refuse_an_unmeasured_sample(tmp_path):
    rows = [(0, 1.8, 0.1, 1.0, 0.8), (1, 0.0, 0.1, -1000, 0.9), (2, 1.8, 0.2, 0.95, 0.85)]
    write_short(tmp_path, rows, settle=1)
    with pytest.raises(measure.MeasureError):
        agree.short_figures(str(tmp_path))


def test_short_figures_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        agree.short_figures(str(tmp_path))
    write_short(tmp_path, [(0, 1.8, 0.1, 1.0, 0.8)], settle=1)
    with pytest.raises(measure.MeasureError):
        agree.short_figures(str(tmp_path))
    with open(os.path.join(tmp_path, "samples.csv"), "w") as handle:
        handle.write("cycle,bs,u,y1p,y1n\n0,1.8,oops,1.0,0.8\n1,0,0.1,1,1\n")
    with pytest.raises(measure.MeasureError):
        agree.short_figures(str(tmp_path))


def test_run_refuses_a_missing_environment():
    with pytest.raises(agree.BenchError):
        agree.run({"SIGNOFF_DIR": "/tmp"}, "/project")
