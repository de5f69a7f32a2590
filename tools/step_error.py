"""Per-transfer step error of a candidate run against a reference run of the same forced-bits deck."""

import argparse
import csv
import math
import sys

FAILED_MEASUREMENT = 100.0


def read_samples(path):
    """y1 at the end of each transfer, from a samples.csv with y1 or with y1p and y1n, cycles counted from 0."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        fields = reader.fieldnames or []
        if "cycle" not in fields or not ("y1" in fields or {"y1p", "y1n"} <= set(fields)):
            raise ValueError(f"{path}: no cycle and y1 columns")
        values = []
        inputs = []
        for line, row in enumerate(reader, start=2):
            try:
                cycle = int(row["cycle"])
                if "y1" in fields:
                    parts = [float(row["y1"])]
                else:
                    parts = [float(row["y1p"]), float(row["y1n"])]
                u = float(row["u"]) if "u" in fields else math.nan
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unreadable line")
            if cycle != len(values):
                raise ValueError(f"{path}:{line}: cycle {cycle} out of order")
            if any(not math.isfinite(part) or abs(part) >= FAILED_MEASUREMENT for part in parts):
                raise ValueError(f"{path}:{line}: failed measurement")
            values.append(parts[0] if len(parts) == 1 else parts[0] - parts[1])
            inputs.append(u)
    if not values:
        raise ValueError(f"{path}: no samples")
    return values, inputs


def step_error(reference, candidate, first=4):
    """Step errors (candidate minus reference) of transfers first.. and the first transfer's level difference, in V."""
    if len(reference) != len(candidate):
        raise ValueError(f"{len(candidate)} candidate transfers against {len(reference)} in the reference")
    if first < 1 or len(reference) - first < 2:
        raise ValueError(f"too few transfers after transfer {first}")
    errors = [(candidate[n] - candidate[n - 1]) - (reference[n] - reference[n - 1])
              for n in range(first, len(reference))]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "steps": len(errors),
        "rms": math.sqrt(sum(error * error for error in errors) / len(errors)),
        "worst": errors[worst],
        "worst_transfer": first + worst,
        "first": candidate[0] - reference[0],
    }


def compare(reference_path, candidate_path, first=4):
    reference, reference_inputs = read_samples(reference_path)
    candidate, candidate_inputs = read_samples(candidate_path)

    # the same deck and window, so the sampled input must agree
    for n, (a, b) in enumerate(zip(reference_inputs, candidate_inputs)):
        if not (math.isnan(a) and math.isnan(b)) and not abs(a - b) < 1e-3:
            raise ValueError(f"input differs at transfer {n}: {a} against {b}")
    return step_error(reference, candidate, first)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference")
    parser.add_argument("candidate")
    parser.add_argument("--first", type=int, default=4, help="first transfer whose step counts")
    args = parser.parse_args(argv)
    try:
        result = compare(args.reference, args.candidate, args.first)
    except (OSError, ValueError) as error:
        print(f"step_error: {error}", file=sys.stderr)
        return 1
    print(f"steps = {result['steps']}")
    print(f"step_rms_mv = {result['rms'] * 1e3:.4f}")
    print(f"step_worst_mv = {result['worst'] * 1e3:.4f}")
    print(f"worst_transfer = {result['worst_transfer']}")
    print(f"first_mv = {result['first'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
