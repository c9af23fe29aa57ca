#!/usr/bin/env python3
# Datasheet results table from a sign-off run

import argparse
import csv
import json
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# Where each bench's figures come from
SOURCES = {
    "whole": "transistors, whole circuit, both arrays extracted",
    "trim": "transistors, whole circuit, both arrays extracted",
    "array": "transistors, both arrays extracted",
    "unit": "transistors, extracted array",
    "drive": "transistors, extracted array",
    "phase_comp": "schematic",
    "network": "schematic (AC)",
    "delay_line": "schematic",
    "lo_buffer": "schematic",
    "lo_gate": "schematic",
    "model_blocks": "model, from the extracted array",
    "model": "model against transistors, both arrays extracted",
    "evm": "model, table from transistors",
    "decoder_bench": "RTL in Icarus",
    "decoder_reset": "RTL in Icarus",
    "decoder_reset_gates": "synthesised netlist in Icarus",
    "decoder_flow": "routed layout, OpenROAD",
}

HEADER = """.. Written by scripts/results_table.py from the output folder of a sign-off run; do not edit.

Figures from {label}.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 18 12
"""


def rows_of(config):
    """Rows of a configuration and the files it includes, in order."""
    if not os.path.isfile(config):
        raise MeasureError(f"{config}: no such file")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    return "printed"


def read_values(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, newline="", encoding="ascii") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError) as error:
                raise MeasureError(f"{path}: row {record} has no number") from error
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_status(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii") as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError as error:
        raise MeasureError(f"{path}: no spec items") from error
    return {item["name"]: ("met" if item["status"] == "pass" else "missed") for item in items}


def cells(found):
    """tt, ss_cold, ss_hot and ff_cold cells of one row's values."""
    result = []
    for corner in CORNERS:
        at = [value for where, value in found if where == corner]
        samples = [value for where, value in found if where.startswith(f"{corner} sample")]
        other = [(where, value) for where, value in found
                 if where.startswith(f"{corner} ") and not where.startswith(f"{corner} sample")]
        text = []
        if at:
            text.append(number(at[0]))
        if samples:
            text.append(f"{number(min(samples))} to {number(max(samples))} over {len(samples)} samples")
        for where, value in other:
            text.append(f"{number(value)} ({where[len(corner) + 1:]})")
        result.append(", ".join(text))
    return result


def table(config, run, label):
    values = read_values(os.path.join(run, "spec", "values.csv"))
    status = read_status(os.path.join(run, "report.json"))
    lines = [HEADER.format(label=label), "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS],
             "     - From", "     - Status"]
    for row in rows_of(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if name not in values:
            raise MeasureError(f"row {name} has no value in the run")
        if row.get("stretch"):
            verdict = "stretch, gates nothing"
        elif name in status:
            verdict = status[name]
        else:
            raise MeasureError(f"row {name} has no status in the run")
        lines += [f"   * - {name}", f"     - {limit_text(row)}",
                  *[f"     - {cell}".rstrip() for cell in cells(values[name])],
                  f"     - {SOURCES.get(bench, bench)}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results_table.py", description="Datasheet results table.")
    parser.add_argument("run", help="output folder of signoff run signoff/foudra.toml")
    parser.add_argument("out", help="RST file to write")
    parser.add_argument("--config", default="signoff/foudra.toml")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    args = parser.parse_args(argv)
    try:
        text = table(args.config, args.run, args.label)
    except MeasureError as error:
        print(f"results_table.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"results_table.py: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
