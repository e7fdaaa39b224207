"""Tables and plots of a code sweep, from the values.csv of a `signoff sim` run with --at code=..."""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

PLACE = re.compile(r"^(?P<corner>\w+)\s+code=(?P<code>[-+0-9.eE]+)$")


class SweepError(ValueError):
    pass


def read(path, rows):
    """{row: {corner: {code: value}}} for the named rows."""
    found = {row: defaultdict(dict) for row in rows}
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no file {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] not in found:
                continue
            place = PLACE.match(record["where"].strip())
            if not place:
                raise SweepError(f"{path}: can't read the place {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise SweepError(f"{path}: {record['row']} at {record['where']} has no number") from None
            found[record["row"]][place["corner"]][int(float(place["code"]))] = value
    for row in rows:
        if not found[row]:
            raise SweepError(f"{path} holds no value of {row}")
    return found


def extremes(values):
    """(code, value) of the smallest and the largest value of one corner."""
    ordered = sorted(values.items())
    return min(ordered, key=lambda pair: pair[1]), max(ordered, key=lambda pair: pair[1])


def table(found, rows, units):
    corners = sorted({corner for row in rows for corner in found[row]})
    codes = sorted({code for row in rows for corner in found[row] for code in found[row][corner]})
    head = ["Code"] + [f"{row} {corner} ({units[row]})" for corner in corners for row in rows]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for code in codes:
        cells = [str(code)]
        for corner in corners:
            for row in rows:
                value = found[row][corner].get(code)
                cells.append("" if value is None else f"{value:.4g}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(found, rows, units, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(rows), 1, figsize=(6, 2.2 * len(rows)), sharex=True)
    for axis, row in zip(axes if len(rows) > 1 else [axes], rows):
        for corner, values in sorted(found[row].items()):
            codes = sorted(values)
            axis.plot(codes, [values[code] for code in codes], marker=".", label=corner)
        axis.set_title(row, fontsize=9)
        axis.set_ylabel(units[row])
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    (axes[-1] if len(rows) > 1 else axes).set_xlabel("code")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of the sweep")
    parser.add_argument("--row", action="append", required=True, help="ROW=UNIT, once for each row")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    try:
        units = dict(item.split("=", 1) for item in args.row)
    except ValueError:
        parser.error("--row takes ROW=UNIT")
    rows = list(units)
    try:
        found = read(args.values, rows)
    except (SweepError, OSError) as error:
        print(f"lo6g.sweep_report: {error}", file=sys.stderr)
        return 1
    args.table.parent.mkdir(parents=True, exist_ok=True)
    note = f"Written by python -m lo6g.sweep_report from {args.values.name} (make sweeps).\n\n"
    args.table.write_text(note + table(found, rows, units) + "\n")
    for row in rows:
        for corner, values in sorted(found[row].items()):
            (low_code, low), (high_code, high) = extremes(values)
            print(f"{row} {corner}: least {low:.4g} at code {low_code}, greatest {high:.4g} at code {high_code}")
    if args.plot:
        plot(found, rows, units, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
