#!/usr/bin/env python3
# Copy of the unit netlist with wiring capacitance on its inner nets, for the wiring study

import argparse
import re
import sys

SIDES = ("p", "m")
NETS = ("pa", "na", "pg", "ng", "bot", "px", "nx", "cp", "cn")


def capacitance(text):
    """'net=fF' pairs into a table; every inner net must be given once."""
    table = {}
    for item in text:
        match = re.fullmatch(r"([a-z]+)=([0-9]+(?:\.[0-9]*)?)", item)
        if not match or match.group(1) not in NETS:
            raise ValueError(f"expected NET=fF with NET one of {', '.join(NETS)}: {item}")
        if match.group(1) in table:
            raise ValueError(f"{match.group(1)} is given twice")
        table[match.group(1)] = float(match.group(2))
    missing = [net for net in NETS if net not in table]
    if missing:
        raise ValueError(f"no capacitance for {', '.join(missing)}")
    return table


def add_wiring(netlist, table):
    """Put a capacitor to vss on each inner net of both sides, ahead of the unit's .ends."""
    lines = [f"cwire_{side}_{net} {side}_{net} vss {table[net]:g}f" for side in SIDES for net in NETS]
    text, count = re.subn(r"^\.ends\b.*$", lambda match: "\n".join(lines) + "\n" + match.group(0),
                          netlist, count=1, flags=re.MULTILINE)
    if count != 1 or not re.search(r"^\.subckt foudra_unit\b", netlist, re.MULTILINE):
        raise ValueError("the netlist holds no .subckt foudra_unit with its .ends")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="add_wiring.py", description="Copy the unit netlist with wiring capacitance on its inner nets.")
    parser.add_argument("source", help="unit netlist written by xschem")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("wiring", nargs="+", help="NET=fF for each inner net")
    args = parser.parse_args(argv)
    try:
        table = capacitance(args.wiring)
        with open(args.source, encoding="ascii") as handle:
            text = add_wiring(handle.read(), table)
    except (ValueError, OSError) as error:
        print(f"add_wiring.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w", encoding="ascii") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
