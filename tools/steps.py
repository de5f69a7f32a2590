"""Run folders for the step-control comparison: header, bit sources and step control of benches/steps/*.sp."""

import argparse
import csv
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
PERIOD_NS = 195.3125
EDGE_NS = 0.5
BIT_DELAY_NS = 3.0

# name: (options, step ceiling)
CONTROLS = {
    "reference": ("klu bypass=0 reltol=1e-4 chgtol=1e-16", "50p"),
    "bitstream": ("klu bypass=1", "1n"),
    "tol4_1n": ("klu bypass=0 reltol=1e-4", "1n"),
    "tol4_2n": ("klu bypass=0 reltol=1e-4", "2n"),
    "tol3e4_1n": ("klu bypass=0 reltol=3e-4", "1n"),
    "millivolt": ("klu bypass=0 chgtol=1e-16", "0.2n"),
    "millivolt_tol4_1n": ("klu bypass=0 reltol=1e-4 chgtol=1e-16", "1n"),
}

LEAVES = ["int2_sc", "cbsc_det", "cbsc_ramp", "cbsc_preset", "cbsc_cmr", "cbsc_seq", "clkgen", "bias_gen", "sa_quant"]


def header(corner):
    kit_file = ROOT / "build" / "kit" / f"{corner}.spice"
    lines = kit_file.read_text().splitlines()
    logic = [line for line in lines if "sky130_fd_sc_hd.spice" in line]
    if len(logic) != 1:
        raise SystemExit(f"{kit_file}: expected one include of the kit's logic cells")

    # extracted kit cells ahead of the kit's own netlist, as in the sign-off decks, so that theirs are kept
    text = [line for line in lines if line not in logic]
    text.append(".option seed=1")
    text.append(f'.include "{ROOT}/build/kitcells.spice"')
    text += [f'.include "{ROOT}/build/xschem/{leaf}.spice"' for leaf in LEAVES]
    text += logic
    text.append(f'.include "{ROOT}/build/extracted/cbsc_int1.spice"')
    text.append(f'.include "{ROOT}/spice/cbsc_int2.spice"')
    text.append(f'.include "{ROOT}/spice/rhizodelta.spice"')
    for path in [ROOT / "build/kitcells.spice", ROOT / "build/extracted/cbsc_int1.spice"] + \
            [ROOT / "build/xschem" / f"{leaf}.spice" for leaf in LEAVES]:
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make netlists kitcells kit and signoff extract first")
    return "\n".join(text) + "\n"


def read_bits(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or rows[0].get("cycle") != "-1":
        raise SystemExit(f"{path}: no initial bit")
    bits = []
    for expected, row in enumerate(rows, start=-1):
        try:
            cycle, bit = int(row["cycle"]), int(row["bit"])
        except (TypeError, ValueError, KeyError):
            raise SystemExit(f"{path}: unreadable line {row}")
        if cycle != expected or bit not in (0, 1):
            raise SystemExit(f"{path}: cycle {cycle} has bit {bit}")
        bits.append(bit)
    return bits


def bit_sources(bits):
    """PWL sources for V and VB: bits[0] before the first latch, bits[k + 1] from 3 ns after mid-period of cycle k."""
    def pwl(levels):
        points = [f"0n {{{levels[0]}}}"]
        for cycle, (before, after) in enumerate(zip(levels, levels[1:])):
            moves = cycle * PERIOD_NS + PERIOD_NS / 2 + BIT_DELAY_NS
            points.append(f"{moves:.4f}n {{{before}}}")
            points.append(f"{moves + EDGE_NS:.4f}n {{{after}}}")
        return " ".join(points)

    high = ["vdd" if bit else "0" for bit in bits]
    low = ["0" if bit else "vdd" for bit in bits]
    return f"vbit bit_src 0 pwl({pwl(high)})\nvbitb bitb_src 0 pwl({pwl(low)})\n"


def run(corner, control, deck, out):
    options, ceiling = CONTROLS[control]
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(header(corner))
    (out / "control.spice").write_text(f".options {options}\n.tran {ceiling} {{tstop}}\n")
    shutil.copy(ROOT / "benches" / "steps" / deck, out / deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / "spinit", out / ".spiceinit")
    for stale in ("samples.csv", "bits.csv", "cpu.txt"):
        (out / stale).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out / "run.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", deck], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (out / "cpu.txt").write_text(f"{cpu:.1f}\n")
    if status != 0 or not (out / "samples.csv").is_file():
        raise SystemExit(f"{out}: ngspice failed (status {status}), see run.log")
    print(f"{corner} {control}: {cpu:.1f} CPU-s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["record", "forced"])
    parser.add_argument("corner")
    parser.add_argument("controls", nargs="*", default=[])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "steps")
    args = parser.parse_args(argv)
    base = args.out / args.corner

    if args.action == "record":
        run(args.corner, "bitstream", "record.sp", base / "record")
        bits = read_bits(base / "record" / "bits.csv")
        print(f"{args.corner}: {len(bits) - 1} bits recorded")
        return 0

    bits = read_bits(base / "record" / "bits.csv")
    for control in args.controls or list(CONTROLS):
        if control not in CONTROLS:
            raise SystemExit(f"unknown control {control}; known: {', '.join(CONTROLS)}")
        out = base / control
        out.mkdir(parents=True, exist_ok=True)
        (out / "bits.spice").write_text(bit_sources(bits))
        run(args.corner, control, "forced.sp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
