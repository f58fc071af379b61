#!/usr/bin/env python3
"""Ties the floating substrate of an extracted cell with no tap to one of its own ports."""

import argparse
import re
import sys

SUBSTRATE = "untied_substrate"

# signoff's own tie of a floating substrate to node 0
GROUND_TIE = re.compile(rf"^R\w*\s+{SUBSTRATE}\s+0\s+\S+\s*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def tie(text, port):
    """The netlist with the floating substrate net renamed to port."""
    lines = text.splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise NetlistError("not one .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line (a cut-off netlist?)")
    if port not in header[0].split()[2:]:
        raise NetlistError(f"{port} is no port of '{header[0]}'")
    if not any(SUBSTRATE in line.split() for line in lines):
        raise NetlistError(f"no {SUBSTRATE} net, so the cell has a tap or was extracted otherwise")

    kept = []
    for number, line in enumerate(lines, start=1):
        if GROUND_TIE.match(line):
            continue
        fields = [port if field == SUBSTRATE else field for field in line.split()]
        if fields and fields[0][:1].lower() == "c":
            if len(fields) < 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: '{line}'")
            if fields[1] == fields[2]:
                continue
        kept.append(" ".join(fields) if SUBSTRATE in line.split() else line)
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist from signoff extract")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--port", default="ground", help="the port that the substrate follows")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as source:
            text = tie(source.read(), args.port)
    except (OSError, NetlistError) as error:
        print(f"tie_substrate: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as target:
        target.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
