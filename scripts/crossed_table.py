#!/usr/bin/env python3
# Crossed corner table

import argparse
import csv
import datetime
import os
import sys
import tomllib

BEGIN = ".. crossed-table-begin"
END = ".. crossed-table-end"
PASSIVES = {"high": "high", "low": "low", "typ": "typical", None: "typical"}


class TableError(Exception):
    pass


def progress(message):
    print(f"crossed_table.py: {message}", file=sys.stderr, flush=True)


# Signoff results

def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file, so the run at this crossing left no results")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"]] = (float(record["value"]), record["netlist"])
            except (KeyError, TypeError, ValueError) as error:
                raise TableError(f"{path}: unreadable line {record}") from error
    return values, os.path.getmtime(path)


def read_statuses(folder):
    """Status of each row as signoff's own table gives it, keyed by the
    row's about text, which that table shows in place of its name."""
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    statuses = {}
    with open(path, encoding="utf-8") as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: header lacks Row or Status")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a line has {len(cells)} cells, expected {len(header)}")
        statuses[cells[header.index("Row")]] = cells[header.index("Status")]
    return statuses


# Formatting

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "printed"


def cell_text(spec, value, status):
    if value is None:
        return f"no value ({status or 'not run'})"
    verdict = status.split(" on the ")[0].split(" (")[0] or "no status"
    if spec.get("stretch"):
        return f"{value:.4g}, {verdict} (printed only)"
    if verdict == "missed":
        verdict = "**missed**"
    return f"{value:.4g}, {verdict}"


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def corner_table(corners):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             PASSIVES.get(corner.get("res"), corner.get("res"))] for corner in corners]
    return list_table("Crossings", ["Crossing", "Process", "vdd", "Temperature", "Passives"],
                      rows, [24, 12, 12, 16, 12])


def build_table(config, out, command):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    corners = settings.get("corner", [])
    specs = settings.get("spec", [])
    if not corners or not specs:
        raise TableError(f"{config}: no corners or no rows")

    # Gather each crossing's run
    results, times, views, failed = {}, [], set(), []
    for corner in corners:
        folder = os.path.join(out, corner["name"])
        progress(f"reading {folder}")
        try:
            values, stamp = read_values(folder)
            statuses = read_statuses(folder)
        except TableError as error:
            failed.append(str(error))
            values, statuses = {}, {}
        else:
            times.append(stamp)
        views.update(view for _, view in values.values())
        results[corner["name"]] = (values, statuses)
    if not times:
        raise TableError("no crossing left any results: " + "; ".join(failed))

    # Lay out one line per row and one column per crossing
    rows, misses = [], []
    for spec in specs:
        line = [f"{spec['name']} ({spec['figure']})", limit_text(spec)]
        for corner in corners:
            values, statuses = results[corner["name"]]
            value = values.get(spec["name"], (None, None))[0]
            status = statuses.get(spec.get("about", spec["name"]), "")
            text = cell_text(spec, value, status)
            line.append(text)
            if "**missed**" in text or value is None:
                misses.append((spec["name"], corner["name"], text))
        rows.append(line)
    header = ["Row (figure)", "Limit"] + [corner["name"] for corner in corners]
    widths = [30, 14] + [14] * len(corners)

    started = datetime.datetime.fromtimestamp(min(times), datetime.timezone.utc)
    # A bench that holds no library cell reads "configured" in place of a view
    view = " and ".join(sorted(views - {"configured"})) or "configured"
    # A cell with a layout is simulated from its extraction wherever a bench holds it
    drawn = [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]
    if drawn:
        layouts = (f", and on the extracted layout of {', '.join(drawn)} (capacitance only) "
                   "in every bench that holds it.")
    else:
        layouts = ", with no extracted layout."
    text = [
        ".. This table is written by scripts/crossed_table.py. Edit the text around it.",
        "",
        f"The table below comes from ``{command}``, run on {started:%Y-%m-%d} (UTC) on the "
        f"{view} netlists of the blocks{layouts}",
        "",
    ]
    text += corner_table(corners) + [""]
    text += list_table("Rows at the crossings", header, rows, widths) + [""]
    for message in failed:
        text.append(f"No results: {message}")
        text.append("")
    return text, misses


def write_into(document, lines):
    with open(document, encoding="utf-8") as handle:
        content = handle.read()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise TableError(f"{document}: expected one '{BEGIN}' line followed by one '{END}' line")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join([BEGIN, ""] + lines + [END])
    temporary = document + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(head + body + tail)
    os.replace(temporary, document)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossed_table.py",
                                     description="Write the crossed corner table into a document.")
    parser.add_argument("config", help="crossed corner configuration")
    parser.add_argument("out", help="folder with one signoff sim output folder per crossing")
    parser.add_argument("document", help="reStructuredText document with the table markers")
    parser.add_argument("--command", default="make crossed", help="command to name in the document")
    args = parser.parse_args(argv)

    try:
        lines, misses = build_table(args.config, args.out, args.command)
        write_into(args.document, lines)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossed_table.py: error: {error}", file=sys.stderr)
        return 1

    progress(f"wrote the table into {args.document}")
    for row, corner, text in misses:
        print(f"{row} at {corner}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
