"""Which rows a column read met or missed, and whether the read ran at all."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

VERDICT = re.compile(r"^row (\w+), (met|missed) ")


def read_values(path):
    """Row name to its worst value, from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist: the read did not finish")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: no number for row {record['row']!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: row {record['row']!r} is {value}")
            values[record["row"]] = value
    return values


def read_verdicts(text):
    """Row name to 'met' or 'missed', from signoff's printed verdict lines."""
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if not match:
            continue
        name, verdict = match.groups()
        if name in verdicts and verdicts[name] != verdict:
            raise ValueError(f"row {name} is printed both met and missed")
        verdicts[name] = verdict
    return verdicts


# The read ran when signoff left a value for every one of its rows and
# printed a verdict for each; a missed row is a result, not a failure.
def summary(rows, values, verdicts):
    """Lines to print and the rows that missed. Every row must have both a value and a verdict."""
    lost = [row for row in rows if row not in values or row not in verdicts]
    if lost:
        raise ValueError(f"the read gave no figure for {', '.join(lost)}")
    lines = [f"{row} = {values[row]:g} ({verdicts[row]})" for row in rows]
    missed = [row for row in rows if verdicts[row] == "missed"]
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the read's --out folder")
    parser.add_argument("log", type=Path, help="what signoff sim printed")
    parser.add_argument("rows", nargs="+", help="the rows that the read's figures feed")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.run / "spec" / "values.csv")
        if not arguments.log.is_file():
            raise ValueError(f"{arguments.log} does not exist")
        verdicts = read_verdicts(arguments.log.read_text())
        lines, missed = summary(arguments.rows, values, verdicts)
    except ValueError as error:
        print(f"read failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missed:
        print(f"The read ran. Rows missed: {', '.join(missed)}; see signoff/pending for the reasons.")
    else:
        print("The read ran. Every row met.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
