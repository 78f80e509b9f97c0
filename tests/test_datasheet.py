import pathlib

import pytest

from atarin import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]

ROWS = [
    {"name": "bandwidth", "figure": "model.bw_mhz", "min": 3, "max": 8, "unit": "MHz",
     "about": "Loop bandwidth after gain normalization (model)"},
    {"name": "pushing", "figure": "dco.pushing_max", "max": 0.5, "unit": "%/%",
     "about": "Supply pushing, worst code, per 1% of supply (schematic)"},
    {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"],
     "about": "Failed checks of the self-checking bench"},
]
CORNERS = ["tt", "ss", "ff", "sc"]


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


def test_margin_takes_nearer_limit():
    assert datasheet.margin(7.5, ROWS[0]) == pytest.approx(0.5)
    assert datasheet.margin(3.2, ROWS[0]) == pytest.approx(0.2)
    assert datasheet.margin(0.6, ROWS[1]) == pytest.approx(-0.1)


def test_table_cells_margin_source_and_run():
    values = datasheet.load_values("tests/cases/datasheet_values.csv")
    values[("bandwidth", "sc")] = 4.0
    values[("pushing", "ss")] = 0.2
    values[("pushing", "ff")] = 0.3
    values[("logic_bench", "tt")] = 0
    text = datasheet.table(ROWS, values, CORNERS)
    bandwidth = line_of(text, "bandwidth").split(" | ")
    assert bandwidth[1:8] == ["Loop bandwidth after gain normalization", "3 to 8 MHz", "5", "7.5", "3.2", "4", "0.2"]
    assert bandwidth[8:] == ["model", "model |"]
    pushing = line_of(text, "pushing")
    assert "| ≤ 0.5 %/% | 0.1 | 0.2 | 0.3 | 0.45 | 0.05 | schematic | dco |" in pushing
    logic = line_of(text, "logic_bench")
    assert f"| 0 | {datasheet.NOT_HELD} | {datasheet.NOT_HELD} | {datasheet.NOT_HELD} | 0 | RTL | logic |" in logic


def test_worst_margin_either_order():
    first = {("pushing", "tt"): 0.1, ("pushing", "sc"): 0.45}
    second = {("pushing", "sc"): 0.45, ("pushing", "tt"): 0.1}
    rows = [dict(ROWS[1], corners=["tt", "sc"])]
    assert datasheet.table(rows, first, CORNERS) == datasheet.table(rows, second, CORNERS)
    assert "| 0.05 |" in datasheet.table(rows, first, CORNERS)


def test_missing_figure_fails_unless_pending():
    values = {("pushing", "tt"): 0.1, ("pushing", "ss"): 0.2, ("pushing", "ff"): 0.3}
    with pytest.raises(datasheet.TableError, match="no figure at sc"):
        datasheet.table(ROWS[1:2], values, CORNERS)
    text = datasheet.table(ROWS[1:2], values, CORNERS, pending={"pushing"})
    assert "| 0.3 | pending | 0.2 |" in text
    with pytest.raises(datasheet.TableError, match="no figure at tt"):
        datasheet.table(ROWS[2:], {("pushing", "tt"): 0.1}, CORNERS)
    assert "| pending | RTL |" in datasheet.table(ROWS[2:], {}, CORNERS, pending={"logic_bench"})


def test_nan_and_double_figures_fail():
    with pytest.raises(datasheet.TableError, match="nan"):
        datasheet.table(ROWS[2:], {("logic_bench", "tt"): float("nan")}, CORNERS)
    with pytest.raises(datasheet.TableError, match="2 figures"):
        datasheet.table(ROWS[2:], {("logic_bench", "tt"): 0, ("logic_bench", "tt wire=2"): 0}, CORNERS)


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(datasheet.TableError, match="not a number"):
        datasheet.load_values("tests/cases/datasheet_garbled.csv")
    with pytest.raises(datasheet.TableError, match=":3:"):
        datasheet.load_values("tests/cases/datasheet_short_line.csv")
    with pytest.raises(OSError):
        datasheet.load_values(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.TableError):
        datasheet.load_values(empty)


def test_row_without_limit_or_about_fails():
    with pytest.raises(datasheet.TableError, match="no limit"):
        datasheet.limit_text({"name": "odd", "figure": "model.x"})
    with pytest.raises(datasheet.TableError, match="about"):
        datasheet.condition({"name": "odd", "figure": "model.x", "max": 1})


def test_wire_table_moves():
    rows = [ROWS[1], {"name": "pushing_wire2", "figure": "dco.pushing_max", "max": 0.5, "stretch": True,
                      "at": {"wire": 2}, "about": "Supply pushing with every wire load doubled (schematic)"}]
    values = {(name, f"{corner}{suffix}"): value for corner in CORNERS
              for name, suffix, value in (("pushing", "", 0.10), ("pushing_wire2", " wire=2", 0.30))}
    text = datasheet.wire_table(rows, values)
    assert text.count("0.4 / 0.2 (-0.2)") == 4
    assert datasheet.run_text(rows[1]) == "dco, wire = 2"
    assert datasheet.condition(rows[1]) == "Supply pushing with every wire load doubled"
    del values[("pushing_wire2", "ff wire=2")]
    with pytest.raises(datasheet.TableError, match="at ff"):
        datasheet.wire_table(rows, values)
    with pytest.raises(datasheet.TableError):
        datasheet.wire_table(rows[1:], values)


def test_pending_rows_are_read():
    names = datasheet.load_pending(ROOT / "tests" / "cases" / "pending_rows.txt")
    assert names == {"range_low_crossing", "frac_lock", "crossing_ff_rc_high"}


def test_block_markers():
    text = "head\n<!-- atarin.datasheet results -->\nold\n<!-- end atarin.datasheet results -->\ntail\n"
    new = datasheet.replace_block(text, "results", "new\n")
    assert datasheet.read_block(new, "results") == "\nnew\n"
    assert new.startswith("head\n") and new.endswith("tail\n")
    with pytest.raises(datasheet.TableError):
        datasheet.replace_block("no markers", "results", "new\n")


def test_readme_matches_datasheet():
    """Every cell of the README's table is the datasheet's for the same row, from the same run."""
    readme = datasheet.read_block((ROOT / "README.md").read_text(), "readme")
    sheet = datasheet.read_block((ROOT / "doc" / "datasheet.md").read_text(), "results")
    rows = {line.split(" | ")[0]: line.split(" | ") for line in sheet.splitlines() if line.startswith("| ")}
    checked = 0
    for line in readme.splitlines():
        if not line.startswith("| ") or line.startswith("| Row "):
            continue
        cells = line.split(" | ")
        full = rows[cells[0]]
        assert cells[1] == full[2]
        assert cells[2:6] == full[3:7], cells[0]
        assert cells[6:] == full[8:]
        checked += 1
    spec_rows = datasheet.load_rows(ROOT / "signoff" / "atarin.limits.toml")
    assert checked == len(spec_rows)
    captions = [line for line in readme.splitlines() if line.startswith("Generated by")]
    assert captions and captions == [line for line in sheet.splitlines() if line.startswith("Generated by")]
