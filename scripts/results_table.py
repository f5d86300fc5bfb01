#!/usr/bin/env python3
# =============================================================================
# results_table.py  --  results tables from a sign-off run
# =============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tomllib


class ResultsError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_rows(config):
    """Rows of a configuration and of every file it includes, in file order."""
    with open(config, "rb") as file:
        data = tomllib.load(file)
    rows = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(path)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise ResultsError(f"{config}: a [[spec]] row without name or figure")
        rows.append(spec)
    return rows


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    with open(config, "rb") as file:
        data = tomllib.load(file)
    if data.get("library", {}).get("layout"):
        return ["every cell"]
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def read_values(path):
    """Values by row name, as (value, where, netlist) tuples."""
    values = {}
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise ResultsError(f"{path}:{number}: {len(fields)} fields, expected 5")
            name, where, text, _, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number}: value is not finite")
            values.setdefault(name, []).append((value, where, netlist))
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def read_pending(path, config_name):
    """Reasons of the pending rows of one configuration, by row name."""
    reasons = {}
    prefix = f"{config_name}:spec:"
    with open(path) as file:
        for line in file:
            if line.startswith(prefix):
                key, _, reason = line.partition(" ")
                reasons[key[len(prefix):]] = reason.strip()
    return reasons


# -----------------------------------------------------------------------------
# Worst value of a row
# -----------------------------------------------------------------------------

def margin(value, spec):
    """Distance of a value inside its nearest bound, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise ResultsError(f"row {spec['name']} has no bound")
    return min(distances)


def worst(values, spec):
    """The value with the least margin; the first of equal ones."""
    return min(values, key=lambda entry: margin(entry[0], spec))


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


# What a row's figure comes from, by its bench, where it is not the circuit
SOURCES = {
    "model": "Verilog-A model against {netlist}",
    "logic": "RTL",
    "flow": "routed logic of the stock flow",
}


def table_rows(rows, values, pending, drawn=()):
    """(description, limit, worst, where, status) for each row.

    signoff calls a run "schematic" as long as one cell is, so a run with
    some drawn cells names them.
    """
    lines = []
    for spec in rows:
        name = spec["name"]
        description = re.sub(r"\s*\((T|M)\)$", "", spec.get("about", name))
        found = values.get(name)
        if found is None:
            status = "pending" if name in pending else "not run"
            lines.append((description, limit_text(spec), "", "", status))
            continue
        value, where, netlist = worst(found, spec)
        if netlist == "schematic" and drawn and drawn != ["every cell"]:
            netlist = "schematic, " + " and ".join(drawn) + " extracted where used"
        bench = spec["figure"].partition(".")[0]
        if bench in SOURCES:
            netlist = SOURCES[bench].format(netlist=netlist)
        met = margin(value, spec) >= 0
        if spec.get("stretch"):
            status = "stretch met" if met else "stretch missed"
        elif met:
            status = "met"
        else:
            status = "pending" if name in pending else "missed"
        shown = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
        lines.append((description, limit_text(spec), f"{shown} {spec.get('unit', '')}".strip(),
                      f"{where}, {netlist}", status))
    return lines


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

HEADINGS = ("Row", "Limit", "Worst", "Where", "Status")


def markdown(lines, source):
    text = [f"Generated by `scripts/results_table.py` from `{source}`.", ""]
    text.append("| " + " | ".join(HEADINGS) + " |")
    text.append("|" + "---|" * len(HEADINGS))
    for line in lines:
        text.append("| " + " | ".join(field.replace("|", "\\|") for field in line) + " |")
    return "\n".join(text) + "\n"


def restructured(lines, source):
    text = [f"Generated by ``scripts/results_table.py`` from ``{source}``.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADINGS] + lines:
        fields = [re.sub(r"([|*])", r"\\\1", field) for field in line]
        text.append(f"   * - {fields[0]}")
        text += [f"     - {field}" for field in fields[1:]]
    return "\n".join(text) + "\n"


def replace_between(path, begin, end, body):
    with open(path) as file:
        text = file.read()
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise ResultsError(f"{path}: markers {begin!r} and {end!r} not found in order")
    start += len(begin)
    with open(path, "w") as file:
        file.write(text[:start] + "\n" + body + text[stop:])


def main():
    parser = argparse.ArgumentParser(prog="results_table.py")
    parser.add_argument("config", help="sign-off configuration, e.g. signoff/channel.toml")
    parser.add_argument("values", help="values.csv of a whole signoff run of that configuration")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--markdown", help="file whose results block is replaced")
    parser.add_argument("--rst", help="reStructuredText file whose results block is replaced")
    parser.add_argument("--source", help="run named in the generated text (default: the values path)")
    args = parser.parse_args()

    name = os.path.splitext(os.path.basename(args.config))[0]
    try:
        lines = table_rows(read_rows(args.config), read_values(args.values),
                           read_pending(args.pending, name), drawn_cells(args.config))
        source = args.source or args.values
        marker = f"results {name}"
        if args.markdown:
            replace_between(args.markdown, f"<!-- {marker}: begin -->", f"<!-- {marker}: end -->",
                            markdown(lines, source))
        if args.rst:
            replace_between(args.rst, f".. {marker}: begin", f".. {marker}: end",
                            "\n" + restructured(lines, source) + "\n")
        if not (args.markdown or args.rst):
            sys.stdout.write(markdown(lines, source))
    except (OSError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
