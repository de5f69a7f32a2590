"""Table of the block testbench figures at the corner crossings, from the results files that `make blocks-CORNER` writes."""

import os
import re
import sys

LINE = re.compile(r"^(?P<bench>[a-z0-9_]+): (?P<name>[a-z0-9_]+) += +(?P<value>\S+)")
FAILED = re.compile(r"^(?P<bench>[a-z0-9_]+): failed$")


class TableError(Exception):
    pass


def read_results(path):
    """{bench: {figure: text}} and the set of benches whose run failed."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    figures, failed = {}, set()
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.rstrip("\n")
            if not line.strip():
                continue
            match = LINE.match(line)
            if match:
                value = match["value"]
                try:
                    float(value)
                except ValueError:
                    raise TableError(f"{path} line {number}: {value!r} is not a number") from None
                figures.setdefault(match["bench"], {})[match["name"]] = value
                continue
            match = FAILED.match(line)
            if match:
                failed.add(match["bench"])
                continue
            raise TableError(f"{path} line {number}: {line!r} is not a result")
    if not figures and not failed:
        raise TableError(f"{path}: no results")
    return figures, failed


def table(paths):
    corners = [os.path.basename(os.path.dirname(path)) for path in paths]
    results = [read_results(path) for path in paths]
    rows = sorted({(bench, name) for figures, _ in results for bench, names in figures.items() for name in names})
    benches = sorted({bench for figures, failed in results for bench in list(figures) + list(failed)})
    lines = ["| bench | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        cells = ["failed" if bench in failed else "ran" for _, failed in results]
        lines.append(f"| {bench} | run | " + " | ".join(cells) + " |")
        for row_bench, name in rows:
            if row_bench != bench:
                continue
            cells = [figures.get(bench, {}).get(name, "missing") for figures, _ in results]
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m tools.crossings RESULTS...", file=sys.stderr)
        return 2
    try:
        print(table(argv[1:]))
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
