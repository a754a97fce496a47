#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet.in.md and the spec table of a signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff" / "digbiquad.limits.toml", ROOT / "signoff" / "digbiquad.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PLACEHOLDER = re.compile(r"@(worst|where):(\w+)@")


class DatasheetError(Exception):
    pass


def spec_rows():
    rows = []
    for path in CONFIGS:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_table(path):
    """Rows of signoff's spec/table.md, by their description."""
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path} is not a signoff spec table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unread line: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        table[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return table


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} is not a signoff values file")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {record['row']} has no number: {record['value']}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def number(value):
    if value is None:
        return ""
    return f"{value:.5g}" if abs(value) < 1e4 else f"{value:,.0f}"


def source(figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if figure.endswith("area_um2"):
        return "layout"
    return "transistors, drawn cells extracted"


def spread(entries):
    """Minimum, typical and maximum of a row's values."""
    if any("sigma" in where for where, _ in entries):
        low, high = min(value for _, value in entries), max(value for _, value in entries)
        return low, (low + high) / 2, high
    by_corner = dict(entries)
    values = [value for _, value in entries]
    return min(values), by_corner.get("tt"), max(values)


def characteristics(rows, table, values):
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Status | Source |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        about = row["about"]
        if about not in table:
            raise DatasheetError(f"the run's table has no row '{about}'")
        entry = table[about]
        if row["name"] in values:
            low, typical, high = spread(values[row["name"]])
        else:
            low = typical = high = None
        status = entry["status"].replace(" on the schematic", "")
        lines.append(f"| {about} | {number(low)} | {number(typical)} | {number(high)} | {entry['unit']} "
                     f"| {entry['limit']} | {status} | {source(row['figure'])} |")
    return "\n".join(lines)


def model_figures(folder):
    figures = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "command.log"
        try:
            text = path.read_text()
        except OSError:
            raise DatasheetError(f"{path} cannot be read") from None
        found = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        figures[corner] = found
    return figures


def model_table(figures):
    columns = [("gbw_mhz", "GBW, MHz"), ("slew_v_per_us", "Slew, V/us"), ("settle_window_ns", "Settling time left, ns"),
               ("gain_db_at_030", "Gain at 0.3 V, dB"),
               ("gain_db_at_070", "Gain at 0.7 V, dB"), ("gain_db_at_110", "Gain at 1.1 V, dB"),
               ("thd_db", "THD, dB"), ("f3db_mhz", "Model -3 dB, MHz"),
               ("transistor_f3db_mhz", "Transistor -3 dB, MHz"), ("f3db_error_pct", "Error, %")]
    lines = ["| Corner | " + " | ".join(title for _, title in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner, found in figures.items():
        missing = [name for name, _ in columns if name not in found]
        if missing:
            raise DatasheetError(f"the model bench at {corner} printed no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(number(found[name]) for name, _ in columns) + " |")
    return "\n".join(lines)


def fill(template, rows, table, values, figures, run):
    by_name = {row["name"]: row for row in rows}

    def replace(match):
        kind, name = match.groups()
        if name not in by_name or by_name[name]["about"] not in table:
            raise DatasheetError(f"the template names an unknown row {name}")
        return table[by_name[name]["about"]][kind]

    text = template.replace("@characteristics@", characteristics(rows, table, values))
    text = text.replace("@model@", model_table(figures))
    for corner in CORNERS:
        text = text.replace(f"@thd_model_{corner}@", number(figures[corner]["thd_db"]))
    text = text.replace("@run@", run)
    text = PLACEHOLDER.sub(replace, text)
    left = re.findall(r"@\w[\w:]*@", text)
    if left:
        raise DatasheetError(f"placeholders left unfilled: {' '.join(sorted(set(left)))}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run's folder, e.g. build/signoff/digbiquad")
    parser.add_argument("--run", required=True, help="the run named in the datasheet")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet.in.md")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        rows = spec_rows()
        table = read_table(args.folder / "spec" / "table.md")
        values = read_values(args.folder / "spec" / "values.csv")
        text = fill(args.template.read_text(), rows, table, values, model_figures(args.folder), args.run)
    except (DatasheetError, OSError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    note = f"<!-- generated by doc/datasheet.py from {args.template.name} and the spec table of {args.run} -->\n"
    args.output.write_text(note + text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
