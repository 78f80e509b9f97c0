import pytest

from atarin import datasheet

ROWS = [
    {"name": "bandwidth", "figure": "model.bw_mhz", "min": 3, "max": 8, "unit": "MHz",
     "about": "Loop bandwidth after gain normalization (model)"},
    {"name": "pushing", "figure": "dco.pushing_max", "max": 0.5, "unit": "%/%",
     "about": "Supply pushing, worst code, per 1% of supply (schematic)"},
    {"name": "logic_bench", "figure": "logic.failures", "max": 0},
]


def test_margin_takes_nearer_limit():
    assert datasheet.margin(7.5, ROWS[0]) == pytest.approx(0.5)
    assert datasheet.margin(3.2, ROWS[0]) == pytest.approx(0.2)
    assert datasheet.margin(0.6, ROWS[1]) == pytest.approx(-0.1)


def test_table_worst_margin_and_corners():
    values = datasheet.load_values("tests/cases/datasheet_values.csv")
    text = datasheet.table(ROWS, values)
    bandwidth = next(line for line in text.splitlines() if line.startswith("| bandwidth"))
    assert bandwidth.split("|")[3:7] == [" 5 ", " 7.5 ", " 3.2 ", "  "]
    assert "| 0.2 | model |" in bandwidth
    pushing = next(line for line in text.splitlines() if line.startswith("| pushing"))
    assert "| 0.05 | schematic |" in pushing
    assert "| not measured | logic |" in text


def test_worst_margin_either_order():
    first = {("pushing", "tt"): 0.1, ("pushing", "sc"): 0.45}
    second = {("pushing", "sc"): 0.45, ("pushing", "tt"): 0.1}
    assert datasheet.table(ROWS[1:2], first) == datasheet.table(ROWS[1:2], second)


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(datasheet.TableError):
        datasheet.load_values("tests/cases/datasheet_garbled.csv")
    with pytest.raises(OSError):
        datasheet.load_values(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.TableError):
        datasheet.load_values(empty)


def test_wire_table_moves():
    rows = [ROWS[1], {"name": "pushing_wire2", "figure": "dco.pushing_max", "max": 0.5, "stretch": True,
                      "at": {"wire": 2}}]
    values = {("pushing", "tt"): 0.10, ("pushing_wire2", "tt wire=2"): 0.30}
    text = datasheet.wire_table(rows, values)
    assert "0.4 / 0.2 (-0.2)" in text
    with pytest.raises(datasheet.TableError):
        datasheet.wire_table(rows[1:], values)
