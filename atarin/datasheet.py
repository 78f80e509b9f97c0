"""Datasheet table of every row, by corner, with its margin, from a sign-off run's values.csv."""

import argparse
import csv
import math
import pathlib
import re
import tomllib

CORNERS = ("tt", "ss", "ff", "sc")


class TableError(ValueError):
    pass


def load_rows(config):
    """Rows of the configuration and of every file it includes, in order."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(pathlib.Path(name) if pathlib.Path(name).exists() else config.parent / name)
    return rows + data.get("spec", [])


def load_values(path):
    """{(row, where): value} from values.csv; a garbled or empty file fails."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            values[(line["row"], line["where"])] = value
    if not values:
        raise TableError(f"{path}: no values")
    return values


def margin(value, row):
    """Distance to the nearer limit, positive when met, in the row's unit."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"row {row['name']} has no limit")
    return min(margins)


def source(row):
    about = row.get("about", "")
    found = re.findall(r"\((model and schematic|schematic|model|estimate)[^)]*\)", about)
    if found:
        return found[-1]
    return row["figure"].split(".")[0]


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"≥ {row['min']:g} {unit}".strip()
    return f"≤ {row['max']:g} {unit}".strip()


def corner_of(where):
    return where.split()[0].split(",")[0]


def table(rows, values):
    """Markdown table: figure at each corner, the worst margin and the source."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst margin | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        found = {corner_of(where): value for (name, where), value in values.items() if name == row["name"]}
        cells = []
        for corner in CORNERS:
            value = found.get(corner)
            cells.append("" if value is None or math.isnan(value) else f"{value:.4g}")
        margins = [margin(value, row) for value in found.values() if not math.isnan(value)]
        worst = f"{min(margins):.3g}" if margins else "not measured"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {worst} | {source(row)} |")
    return "\n".join(lines) + "\n"


def wire_table(rows, values):
    """Margins at each corner with the wire loads as estimated and doubled, and how each moves."""
    lines = ["| Row | Limit | " + " | ".join(f"{corner} ×1 / ×2 (move)" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for doubled in rows:
        if doubled.get("at", {}).get("wire") != 2:
            continue
        base = next((row for row in rows if row["figure"] == doubled["figure"] and not row.get("at")
                     and not row.get("stretch")), None)
        if base is None:
            raise TableError(f"row {doubled['name']} has no row at the estimated wire load")
        cells = []
        for corner in CORNERS:
            single = [value for (name, where), value in values.items()
                      if name == base["name"] and corner_of(where) == corner]
            double = [value for (name, where), value in values.items()
                      if name == doubled["name"] and corner_of(where) == corner]
            if single and double:
                first, second = margin(single[0], base), margin(double[0], doubled)
                cells.append(f"{first:.3g} / {second:.3g} ({second - first:+.2g})")
            else:
                cells.append("not measured")
        lines.append(f"| {base['name']} | {limit_text(base)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/atarin.toml")
    parser.add_argument("--values", required=True)
    arguments = parser.parse_args()
    rows, values = load_rows(arguments.config), load_values(arguments.values)
    print(table(rows, values))
    print(wire_table(rows, values), end="")


if __name__ == "__main__":
    main()
