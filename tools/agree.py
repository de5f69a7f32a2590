"""The agree bench: the long sine run at the corners that judge tracking, and the short accurate run at every
corner, each a deck of benches/ simulated on the netlist that signoff configured for the corner.

Run as `python3 -m tools.agree` from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER set. Prints figures as name = number and exits non-zero when a run or a figure fails.
"""

import os
import re
import subprocess
import sys

from tools import measure

SINE_DECK = "benches/agree.sp"
SHORT_DECK = "benches/agree_short.sp"

# sine_typical is judged at typical alone, and the sine run is the bench's longest
SINE_CORNERS = ("tt",)

# the first integrator comes extracted in the configured netlist
OWN_COPIES = re.compile(r"^\.include\s+\$ROOT/spice/cbsc_int1\.spice\s*$", re.IGNORECASE)

FAILED_RUN = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                        r"|measure .* failed|cannot (open|find)", re.IGNORECASE)


class BenchError(Exception):
    pass


def compose(deck_text, header, netlist, root):
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    body = [line.replace("$ROOT", root) for line in lines[1:] if not OWN_COPIES.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def log_failures(log_text):
    return [line.strip() for line in log_text.splitlines() if FAILED_RUN.search(line)]


def simulate(deck_path, folder, header, netlist, root):
    os.makedirs(folder, exist_ok=True)
    with open(deck_path) as handle:
        deck = compose(handle.read(), header, netlist, root)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "run.log")) as handle:
        failures = log_failures(handle.read())
    if result.returncode != 0:
        raise BenchError(f"{deck_path}: ngspice exited {result.returncode}")
    if failures:
        raise BenchError(f"{deck_path}: {failures[0]}")


def short_figures(folder):
    """Kept cycles of the short run and the largest input that they reach, in FS."""
    samples = measure.read_table(os.path.join(folder, "samples.csv"), ["cycle", "bs", "u", "y1p", "y1n"])
    values = measure.read_values(os.path.join(folder, "values.txt"), ["vdd", "settle", "fs"])
    if values["fs"] <= 0:
        raise measure.MeasureError(f"full scale {values['fs']} V")
    settle = int(values["settle"])
    kept = len(samples["cycle"]) - settle
    if kept < 1:
        raise measure.MeasureError(f"{len(samples['cycle'])} samples leave none after {settle} settling cycles")
    for name in ("u", "y1p", "y1n"):
        if min(samples[name]) < -10:
            raise measure.MeasureError(f"a sample of {name} was not measured")
    measure.bits_from_levels(samples["bs"], values["vdd"])
    return {
        "short_cycles": kept,
        "short_peak_fs": max(abs(u) for u in samples["u"][settle:]) / values["fs"],
    }


def run(environment, root):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    header, netlist, folder, corner = (environment[name] for name in names)
    figures = {}
    if corner in SINE_CORNERS:
        sine = os.path.join(folder, "sine")
        simulate(os.path.join(root, SINE_DECK), sine, header, netlist, root)
        figures.update(measure.run_agree(sine))
    short = os.path.join(folder, "short")
    simulate(os.path.join(root, SHORT_DECK), short, header, netlist, root)
    figures.update(short_figures(short))
    return figures


def main():
    try:
        figures = run(os.environ, os.getcwd())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
