"""Known-answer tests for atarin.merge."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import merge, mismatch  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged(name):
    return merge.merge_parallel((CASES / name).read_text())


def body(text, name):
    return [" ".join(words) for _, words in mismatch.read_subckts(text)[name].lines]


def test_group_becomes_one_weighted_copy():
    lines = body(merged("merge_bank.sp"), "bank")
    assert "Cxb1_0_1 node xb1_0_plate {(8.9f*cscale)*2}" in lines
    assert "Nxb1_0_n1 xb1_0_plate c1 vss vss nmos_lvt l=20n nfin=6 m=2" in lines
    assert "Rxb1_0_w xb1_0_plate vss {(10k)/2}" in lines
    assert "Nxb2_0_n1 xb2_0_plate c2 vss vss nmos_lvt l=20n nfin=6 m=3" in lines
    assert not any(line.startswith(("Xb1_", "Xb2_")) for line in lines)


def test_single_instance_and_cell_with_instances_stay():
    lines = body(merged("merge_bank.sp"), "bank")
    assert "Xb0 vss node c0 unit" in lines
    assert "Xn0 vss node c2 nested" in lines and "Xn1 vss node c2 nested" in lines
    assert len(lines) == 1 + 3 + 3 + 2


def test_other_cells_are_kept_as_written():
    text = merged("merge_bank.sp")
    assert text.startswith(merge.MERGED_HEADER)
    assert "C1 node plate {8.9f*cscale}     ; unit capacitor" in text
    assert body(text, "nested") == ["Xinner vss node on unit"]


def test_multiplier_of_the_unit_multiplies():
    lines = body(merged("merge_multiplier.sp"), "bank")
    assert lines == ["Nxa_n1 node on node vss nmos_lvt l=40n nfin=9 m=4",
                     "Xc vss node other unit", "Xd vss node on unit w=2"]


def test_netlist_without_groups_is_returned_unchanged():
    text = (CASES / "mismatch_cell.sp").read_text()
    assert merge.merge_parallel(text) == text


def test_repeated_cell_with_a_short_device_fails():
    with pytest.raises(ValueError, match="4 nodes"):
        merged("merge_short_device.sp")


def test_unbalanced_brace_fails():
    with pytest.raises(ValueError, match="unbalanced"):
        merge.merge_parallel(".subckt unit a b\nC1 a b {1f*cscale\n.ends unit\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        merge.merge_parallel(".subckt unit a b\nC1 a b 1f\n")


def run_bank(folder, netlist, stimulus):
    """ngspice on the bank of merge_bank.sp, in one folder, with the kit's models; its output."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    (folder / "bank.sp").write_text(
        f"bank of unit cells\n.include {pdk / 'asap7/models/ngspice/7nm_TT.pm'}\n.param cscale=1\n"
        f"{netlist}\nXdut 0 node c0 c1 c2 bank\n{stimulus}.end\n")
    result = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# node ramped with two bits on, supply current written out
RAMP = ("Vnode node 0 PWL(0 0 50p 0.7 100p 0.2)\nVc0 c0 0 0\nVc1 c1 0 0.7\nVc2 c2 0 0.7\n"
        ".tran 1p 100p 0 1p\n.control\nrun\nwrdata current.txt i(vnode)\n.endc\n")

# every bit on, node loaded by a resistor, total output noise printed
NOISE = ("Vg g 0 dc 0.45 ac 1\nEc0 c0 0 g 0 1\nEc1 c1 0 g 0 1\nEc2 c2 0 g 0 1\nVdd vdd 0 0.7\n"
         "Rload vdd node 2k\n.noise v(node) vg dec 5 1e3 1e9\n.control\nrun\nsetplot noise2\n"
         "print onoise_total\n.endc\n")


def test_merged_bank_draws_the_same_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = (CASES / "merge_bank.sp").read_text()
    run_bank(tmp_path / "plain", text, RAMP)
    run_bank(tmp_path / "merged", merge.merge_parallel(text), RAMP)
    plain, both = (np.loadtxt(tmp_path / name / "current.txt") for name in ("plain", "merged"))
    np.testing.assert_array_equal(plain[:, 0], both[:, 0])
    scale = np.max(np.abs(plain[:, 1]))
    assert scale > 1e-6
    np.testing.assert_allclose(both[:, 1], plain[:, 1], rtol=0, atol=1e-6 * scale)



def output_noise(stdout):
    values = [line.split("=")[1] for line in stdout.splitlines() if line.startswith("onoise_total")]
    assert len(values) == 1, stdout
    return float(values[0])


def test_merged_bank_has_the_same_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = (CASES / "merge_bank.sp").read_text()
    plain = output_noise(run_bank(tmp_path / "plain", text, NOISE))
    assert plain > 0
    assert output_noise(run_bank(tmp_path / "merged", merge.merge_parallel(text), NOISE)) == pytest.approx(plain, rel=1e-6)


def test_mismatch_bench_simulates_the_netlist_as_written(tmp_path, monkeypatch):
    from atarin import macro
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "25"),
                       ("SIGNOFF_HEADER", str(tmp_path / "h")), ("SIGNOFF_NETLIST", str(CASES / "merge_bank.sp")),
                       ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(key, value)
    assert macro.Corner("therm", merge_units=False).simulated_netlist() == CASES / "merge_bank.sp"
    merged = macro.Corner("dco").simulated_netlist()
    assert merged == tmp_path / "cells_merged.spice"
    assert merged.read_text() == merge.merge_parallel((CASES / "merge_bank.sp").read_text())
