"""Datasheet and README tables of every row, by corner, with its margin, from a sign-off run's values.csv."""

import argparse
import csv
import math
import pathlib
import re
import tomllib

CORNERS = ("tt", "ss", "ff", "sc")
# Rows of benches that state no source in their own words
BENCH_SOURCES = {"logic": "RTL", "flow": "routed logic", "flow_placed": "placed logic"}
NOT_HELD = "–"
PENDING = "pending"
BLOCK_START = "<!-- atarin.datasheet {name} -->"
BLOCK_END = "<!-- end atarin.datasheet {name} -->"


class TableError(ValueError):
    pass


def load_config(config):
    """Rows and corner names of the configuration and of every file it includes, in order."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    rows, corners = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        path = pathlib.Path(name) if pathlib.Path(name).exists() else config.parent / name
        included_rows, included_corners = load_config(path)
        rows += included_rows
        corners += included_corners
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows + data.get("spec", []), corners


def load_rows(config):
    return load_config(config)[0]


def load_values(path):
    """{(row, where): value} from values.csv; a garbled or empty file fails."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            if None in line or any(line[key] is None for key in ("row", "where", "value")):
                raise TableError(f"{path}:{number}: the line does not have the header's fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            if not line["row"] or not line["where"]:
                raise TableError(f"{path}:{number}: no row or no corner")
            values[(line["row"], line["where"])] = value
    if not values:
        raise TableError(f"{path}: no values")
    return values


def load_pending(path):
    """Names of the spec rows that signoff/pending lists, under a spec key or, for a stretch row,
    which gates nothing, under a key of the project's own with the row's name."""
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
        elif len(parts) == 1 and key:
            names.add(key)
    return names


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


SOURCE_PATTERN = r"\((model and schematic|schematic and model|model against estimate|schematic|model|estimate)[^)]*\)"


def source(row):
    found = re.findall(SOURCE_PATTERN, row.get("about", ""))
    if found:
        return found[-1]
    bench = row["figure"].split(".")[0]
    return BENCH_SOURCES.get(bench, bench)


def condition(row):
    """The row's own description without its source."""
    about = row.get("about")
    if not about:
        raise TableError(f"row {row['name']} has no about text")
    text = re.sub(r"\s*" + SOURCE_PATTERN, "", about).strip()
    return text.replace("|", "/")


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"≥ {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"≤ {row['max']:g} {unit}".strip()
    raise TableError(f"row {row['name']} has no limit")


def run_text(row):
    bench = row["figure"].split(".")[0]
    settings = ", ".join(f"{key} = {value}" for key, value in row.get("at", {}).items())
    return f"{bench}, {settings}" if settings else bench


def corner_of(where):
    return where.split()[0].split(",")[0]


def figures(row, values, corners, pending=()):
    """{corner: cell text} and the worst margin's text. A corner where the row is held needs a
    figure, unless the row is pending."""
    held = row.get("corners", corners)
    found = {}
    for (name, where), value in values.items():
        if name == row["name"]:
            found.setdefault(corner_of(where), []).append(value)
    cells, margins = {}, []
    for corner in CORNERS:
        readings = found.get(corner, [])
        if any(math.isnan(value) for value in readings):
            raise TableError(f"row {row['name']} reads nan at {corner}")
        if len(readings) > 1:
            raise TableError(f"row {row['name']} has {len(readings)} figures at {corner}")
        if readings:
            cells[corner] = f"{readings[0]:.4g}"
            margins.append(margin(readings[0], row))
        elif corner in held and row["name"] in pending:
            cells[corner] = PENDING
        elif corner in held:
            raise TableError(f"row {row['name']} has no figure at {corner}")
        else:
            cells[corner] = NOT_HELD
    if margins:
        worst = f"{min(margins):.3g}"
    elif row["name"] in pending:
        worst = PENDING
    else:
        raise TableError(f"row {row['name']} has no figure at any corner")
    return cells, worst


def row_name(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def table(rows, values, corners=CORNERS, pending=()):
    """Datasheet table: condition, limit, figure at each corner, worst margin, source and run."""
    lines = ["| Row | Condition | Limit | " + " | ".join(CORNERS) + " | Worst margin | Source | Run |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in rows:
        cells, worst = figures(row, values, corners, pending)
        lines.append(f"| {row_name(row)} | {condition(row)} | {limit_text(row)} | "
                     + " | ".join(cells[corner] for corner in CORNERS)
                     + f" | {worst} | {source(row)} | {run_text(row)} |")
    return "\n".join(lines) + "\n"


def summary_table(rows, values, corners=CORNERS, pending=()):
    """README table: the same cells for the rows of the specification."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source | Run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        cells, _ = figures(row, values, corners, pending)
        lines.append(f"| {row_name(row)} | {limit_text(row)} | "
                     + " | ".join(cells[corner] for corner in CORNERS)
                     + f" | {source(row)} | {run_text(row)} |")
    return "\n".join(lines) + "\n"


def wire_table(rows, values):
    """Margins at each corner with the wire loads as estimated and doubled, and how each moves."""
    lines = ["| Row | Limit | " + " | ".join(f"{corner} ×1 / ×2 (move)" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for doubled in rows:
        if doubled.get("at", {}).get("wire") != 2:
            continue
        base = next((row for row in rows if row["figure"] == doubled["figure"] and not row.get("at")
                     and not row.get("stretch") and not row.get("corners")), None)
        if base is None:
            raise TableError(f"row {doubled['name']} has no row at the estimated wire load")
        cells = []
        for corner in CORNERS:
            single = [value for (name, where), value in values.items()
                      if name == base["name"] and corner_of(where) == corner]
            double = [value for (name, where), value in values.items()
                      if name == doubled["name"] and corner_of(where) == corner]
            if len(single) != 1 or len(double) != 1:
                raise TableError(f"row {base['name']} at {corner}: {len(single)} figures at the estimated "
                                 f"wire load and {len(double)} doubled, not one each")
            first, second = margin(single[0], base), margin(double[0], doubled)
            cells.append(f"{first:.3g} / {second:.3g} ({second - first:+.2g})")
        lines.append(f"| {base['name']} | {limit_text(base)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def caption(run):
    return (f"Generated by `python3 -m atarin.datasheet` from the values.csv of {run}.\n")


def replace_block(text, name, content):
    """Text with the generated block `name` replaced; a missing or doubled marker fails."""
    start, end = BLOCK_START.format(name=name), BLOCK_END.format(name=name)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise TableError(f"block {name}: markers missing, doubled or out of order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{content}{end}{tail}"


def read_block(text, name):
    start, end = BLOCK_START.format(name=name), BLOCK_END.format(name=name)
    if text.count(start) != 1 or text.count(end) != 1:
        raise TableError(f"block {name}: markers missing or doubled")
    return text.split(start)[1].split(end)[0]


def blocks(config, values_path, pending_path, run):
    rows, corners = load_config(config)
    values = load_values(values_path)
    pending = load_pending(pending_path)
    spec_rows = load_rows(pathlib.Path(config).parent / "atarin.limits.toml")
    spec_names = {row["name"] for row in spec_rows}
    unknown = sorted({name for name, _ in values} - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"values.csv holds rows that the configuration does not: {', '.join(unknown)}")
    return {
        "results": table(rows, values, corners, pending) + "\n" + caption(run),
        "wire": wire_table(rows, values) + "\n" + caption(run),
        "readme": summary_table([row for row in rows if row["name"] in spec_names], values, corners, pending)
        + "\n" + caption(run),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/atarin.toml")
    parser.add_argument("--values", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True,
                        help='the run that made values.csv, e.g. "the .ci/run on a clean clone of commit 62c1e06"')
    parser.add_argument("--write", action="store_true", help="replace the blocks in doc/datasheet.md and README.md")
    arguments = parser.parse_args()
    generated = blocks(arguments.config, arguments.values, arguments.pending, arguments.run)
    if not arguments.write:
        for content in generated.values():
            print(content)
        return
    for path, names in (("doc/datasheet.md", ("results", "wire")), ("README.md", ("readme",))):
        text = pathlib.Path(path).read_text()
        for name in names:
            text = replace_block(text, name, generated[name])
        pathlib.Path(path).write_text(text)


if __name__ == "__main__":
    main()
