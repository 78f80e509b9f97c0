import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from atarin import macro  # noqa: E402

DECK = "model_point.sp"


def run_folder(base, name, cells="R1 a 0 1k\n", bench="model"):
    """A run folder as spice_setup leaves it, with a cell file that names its bench."""
    folder = base / "spec" / bench / "tt" / "points" / name
    folder.mkdir(parents=True)
    osdi = base / "lib.osdi"
    osdi.write_bytes(b"\x7fELF model")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    netlist = base / f"{bench}_cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n{cells}")
    (folder / "signoff.inc").write_text(f".include {netlist}\n.include kit_cells.inc\n")
    (folder / "kit_cells.inc").write_text("* driver\n.subckt drv a y\n.ends drv\n")
    (folder / "levels.inc").write_text("")
    (folder / "point.inc").write_text(".tran 0.5p 1n 0 4p uic\n")
    return folder


def fake_run(folder, calls):
    def run():
        calls.append(folder)
        (folder / "point.txt").write_text(f"waves of {folder.parent.parent.parent.name}\n")
        (folder / "model_point.log").write_text("last_time = 1e-9\n")
        return folder / "model_point.log"
    return run


def test_digest_ignores_comment_lines_but_not_devices(tmp_path):
    first = macro.run_digest(run_folder(tmp_path / "a", "spread0", bench="loop"), DECK)
    same = macro.run_digest(run_folder(tmp_path / "b", "spread0", bench="model"), DECK)
    other = macro.run_digest(run_folder(tmp_path / "c", "spread0", cells="R1 a 0 2k\n"), DECK)
    assert first == same
    assert other != first


def test_digest_follows_the_run_include_and_the_osdi_library(tmp_path):
    folder = run_folder(tmp_path, "spread0")
    before = macro.run_digest(folder, DECK)
    (folder / "point.inc").write_text(".tran 0.5p 1n 0 3p uic\n")
    stepped = macro.run_digest(folder, DECK)
    (tmp_path / "lib.osdi").write_bytes(b"\x7fELF other model")
    assert len({before, stepped, macro.run_digest(folder, DECK)}) == 3


def test_digest_of_a_missing_include_fails(tmp_path):
    folder = run_folder(tmp_path, "spread0")
    (folder / "kit_cells.inc").unlink()
    with pytest.raises(macro.SimulationError, match="kit_cells.inc"):
        macro.run_digest(folder, DECK)


def test_second_identical_run_takes_the_first_ones_files(tmp_path, monkeypatch, capsys):
    calls = []
    first = run_folder(tmp_path, "spread0", bench="loop")
    second = run_folder(tmp_path, "spread0", bench="model")
    monkeypatch.setenv("SIGNOFF_DIR", str(first.parent.parent))
    macro.shared_run(first, DECK, ("point.txt",), fake_run(first, calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(second.parent.parent))
    macro.shared_run(second, DECK, ("point.txt",), fake_run(second, calls))
    assert calls == [first]
    assert (second / "point.txt").read_text() == "waves of loop\n"
    assert f"identical run in {first}" in capsys.readouterr().err


def test_different_runs_are_both_made(tmp_path, monkeypatch):
    calls = []
    first = run_folder(tmp_path, "spread0", bench="loop")
    second = run_folder(tmp_path, "spread0", bench="model", cells="R1 a 0 2k\n")
    for folder in (first, second):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder.parent.parent))
        macro.shared_run(folder, DECK, ("point.txt",), fake_run(folder, calls))
    assert calls == [first, second]
    assert (second / "point.txt").read_text() == "waves of model\n"


def test_a_failed_run_leaves_nothing_to_share(tmp_path, monkeypatch):
    first = run_folder(tmp_path, "spread0", bench="loop")
    second = run_folder(tmp_path, "spread0", bench="model")
    monkeypatch.setenv("SIGNOFF_DIR", str(first.parent.parent))

    def collapse():
        raise macro.SimulationError("time step collapsed")

    with pytest.raises(macro.SimulationError):
        macro.shared_run(first, DECK, ("point.txt",), collapse)
    calls = []
    monkeypatch.setenv("SIGNOFF_DIR", str(second.parent.parent))
    macro.shared_run(second, DECK, ("point.txt",), fake_run(second, calls))
    assert calls == [second]


def test_outside_signoff_every_run_is_made(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    folder = run_folder(tmp_path, "spread0")
    macro.shared_run(folder, DECK, ("point.txt",), fake_run(folder, calls))
    macro.shared_run(folder, DECK, ("point.txt",), fake_run(folder, calls))
    assert calls == [folder, folder]
