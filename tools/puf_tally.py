#!/usr/bin/env python3
"""Uniqueness and flip counts from a responses.csv, computed apart from the efmir package."""

import argparse
import sys
from fractions import Fraction

ENROLMENT = "tt_025C_1v80"


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(
        description=f"Prints the uniqueness at enrolment ({ENROLMENT}) as the differing bit pairs over the bit "
                    "pairs compared, and for every other condition the bits that differ from the same instance's "
                    "enrolment.")
    parser.add_argument("responses", metavar="RESPONSES.csv", help="the responses.csv of an efmir mc run")
    path = parser.parse_args(arguments).responses
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        print(f"cannot read {path}: {error}", file=sys.stderr)
        return 1

    header = lines[0].split(",") if lines else []
    if header[:2] != ["instance", "condition"] or len(header) < 3:
        print("the header must be instance, condition, bit0, ...", file=sys.stderr)
        return 1
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header) or any(bit not in "01" or not bit for bit in fields[2:]):
            print(f"line {number} cannot be read: {line}", file=sys.stderr)
            return 1
        table.setdefault(fields[1], {})[fields[0]] = fields[2:]

    enrolled = table.get(ENROLMENT)
    if not enrolled or len(enrolled) < 2:
        print(f"no enrolment of two instances or more at {ENROLMENT}", file=sys.stderr)
        return 1
    names = sorted(enrolled, key=int)
    width = len(header) - 2

    differing = compared = 0
    for at, first in enumerate(names):
        for second in names[at + 1:]:
            differing += sum(1 for a, b in zip(enrolled[first], enrolled[second]) if a != b)
            compared += width
    print(f"uniqueness {differing}/{compared} = {float(Fraction(differing, compared)):.6f}")

    for condition in sorted(table):
        if condition == ENROLMENT:
            continue
        if sorted(table[condition], key=int) != names:
            print(f"{condition} has other instances than the enrolment", file=sys.stderr)
            return 1
        count = sum(1 for name in names for a, b in zip(table[condition][name], enrolled[name]) if a != b)
        print(f"flips {condition} {count}/{len(names) * width}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
