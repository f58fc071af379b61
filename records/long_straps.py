#!/usr/bin/env python3
"""Copy of the differential floorplan's runs with every ground strap's L and R doubled."""

import argparse
import re
import sys

VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)$", re.IGNORECASE)


class StrapError(Exception):
    pass


def scaled(value, factor, where):
    match = VALUE.match(value)
    if not match:
        raise StrapError(f"{where}: cannot read the value '{value}'")
    return f"{float(match.group(1)) * factor:.6g}{match.group(2)}"


def lengthen(text, factor=2.0):
    """The runs with each strap_* subcircuit's one L and one R scaled by factor."""
    lines = text.splitlines()
    out = []
    strap = None
    seen = {}
    straps = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"line {number}"
        if strap and fields and fields[0].lower() == ".subckt":
            raise StrapError(f"{where}: {strap} has no .ends")
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].startswith("strap_"):
            strap = fields[1]
            seen = {"l": 0, "r": 0}
            straps += 1
        elif strap and fields and fields[0].lower() == ".ends":
            if seen != {"l": 1, "r": 1}:
                raise StrapError(f"{where}: {strap} holds {seen['l']} inductors and {seen['r']} resistors, expected one each")
            strap = None
        elif strap and fields and not line.startswith("*"):
            kind = fields[0][0].lower()
            if kind not in seen or len(fields) != 4:
                raise StrapError(f"{where}: {strap} holds '{line.strip()}', expected only an L and an R")
            seen[kind] += 1
            fields[3] = scaled(fields[3], factor, where)
            line = " ".join(fields)
        out.append(line)
    if strap:
        raise StrapError(f"{strap} has no .ends")
    if not straps:
        raise StrapError("no strap_* subcircuit")
    header = f"* Written by records/long_straps.py: every strap's L and R times {factor:g}"
    return "\n".join([header] + out) + "\n", straps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spice/floorplan_diff_runs.spice")
    parser.add_argument("output")
    parser.add_argument("--factor", type=float, default=2.0)
    args = parser.parse_args(argv)
    try:
        with open(args.runs, encoding="ascii") as handle:
            text, straps = lengthen(handle.read(), args.factor)
    except (OSError, UnicodeDecodeError, StrapError) as error:
        print(f"long_straps: error: {args.runs}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"long_straps: {straps} straps times {args.factor:g} in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
