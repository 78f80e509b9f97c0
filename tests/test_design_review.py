import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REVIEW = (ROOT / "doc" / "design_review.rst").read_text()


def rows():
    found = {}
    for block in re.split(r"(?m)^   \* - ", REVIEW)[2:]:
        ident, rest = block.split("\n", 1)
        found[ident.strip()] = [" ".join(part.split()) for part in re.split(r"(?m)^     - ", rest)[1:]]
    return found


def test_every_finding_has_one_row_with_a_status():
    table = rows()
    numbers = [int(ident[1:]) for ident in table]
    assert numbers[:65] == list(range(1, 66))
    assert numbers == sorted(set(numbers))
    for ident, cells in table.items():
        assert len(cells) == 5, ident
        assert cells[4].startswith(("Closed", "Open")), ident


def test_named_make_targets_and_tests_exist():
    makefile = (ROOT / "Makefile").read_text()
    targets = set(re.findall(r"(?m)^([a-z][a-z0-9-]*):", makefile))
    for target in re.findall(r"``make ([a-z0-9-]+)", REVIEW):
        assert target in targets, target
    sources = "".join(path.read_text() for path in (ROOT / "tests").glob("test_*.py"))
    for name in re.findall(r"``(test_[a-z0-9_]+)``", REVIEW):
        assert f"def {name}(" in sources, name
