import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from atarin import area  # noqa: E402

CASES = Path(__file__).parent / "cases"
SMALL_BLOCKS = {"leaf_a": "alpha", "leaf_b": "beta"}
SITE_AREA = 0.027 * 0.054 * area.LAYOUT_OVERHEAD


def small(blocks=SMALL_BLOCKS):
    return area.estimate(area.read_netlists([CASES / "area_small.sp"]), "small_top", blocks)


def write(tmp_path, text):
    path = tmp_path / "case.sp"
    path.write_text(text)
    return area.read_netlists([path])


# Numbers and values

@pytest.mark.parametrize("text, expected", [("9.6k", 9.6e3), ("100p", 100e-12), ("1meg", 1e6),
                                            ("40n", 40e-9), ("2", 2.0), ("8.9fF", 8.9e-15)])
def test_number(text, expected):
    assert area.number(text) == pytest.approx(expected)


def test_value_takes_corner_parameters_at_nominal():
    assert area.value("{100p*cscale}") == pytest.approx(100e-12)


@pytest.mark.parametrize("text", ["{10f*temp}", "abc", "1.2.3p"])
def test_value_refuses_unknown_text(text):
    with pytest.raises(area.AreaError):
        area.value(text)


# Flattening and sums

def test_small_netlist_fins_and_transistors():
    blocks = small()
    assert list(blocks) == ["alpha", "beta"]
    assert (blocks["alpha"].transistors, blocks["alpha"].fins, blocks["alpha"].gate_sites) == (4, 10, 14)
    assert (blocks["beta"].transistors, blocks["beta"].fins, blocks["beta"].gate_sites) == (4, 24, 38)


def test_small_netlist_capacitance_leaves_out_wire_estimates():
    blocks = small()
    assert blocks["alpha"].mom_farad == pytest.approx(20e-15)
    assert blocks["beta"].mom_farad == pytest.approx(4e-12)
    assert blocks["alpha"].mos_farad == blocks["beta"].mos_farad == 0


def test_small_netlist_areas():
    blocks = small()
    assert blocks["alpha"].device_area == pytest.approx(14 * SITE_AREA)
    assert blocks["alpha"].capacitor_area == pytest.approx(20e-15 / area.MOM_DENSITY)
    assert blocks["beta"].total_area == pytest.approx(38 * SITE_AREA + 4e-12 / area.MOM_DENSITY)
    whole = area.total(blocks)
    assert (whole.fins, whole.resistors, whole.ohms) == (34, 2, pytest.approx(2e3))


def test_mos_capacitor_takes_its_own_density(monkeypatch):
    monkeypatch.setattr(area, "MOS_CAPACITORS", {("leaf_b", "cfilter")})
    beta = small()["beta"]
    assert beta.mos_farad == pytest.approx(4e-12)
    assert beta.mom_farad == 0
    assert beta.capacitor_area == pytest.approx(4e-12 / area.MOS_DENSITY)


def test_table_has_every_block_and_the_total():
    text = area.table(small())
    assert "| alpha | 4 | 10 |" in text
    assert "| beta | 4 | 24 |" in text
    assert "| **Macro** | 8 | 34 |" in text


# Faults in the netlist

def test_missing_subcircuit_fails():
    subcircuits = area.read_netlists([CASES / "area_missing.sp"])
    with pytest.raises(area.AreaError, match="leaf_gone"):
        area.estimate(subcircuits, "missing_top", {"leaf_present": "present"})


def test_missing_top_fails():
    with pytest.raises(area.AreaError, match="nokit_top"):
        small_nets = area.read_netlists([CASES / "area_small.sp"])
        area.estimate(small_nets, "nokit_top", SMALL_BLOCKS)


def test_missing_subcircuit_inside_a_block_fails(tmp_path):
    subcircuits = write(tmp_path, ".subckt top a\nxblock a block\n.ends\n.subckt block a\nxleaf a leaf\n.ends\n")
    with pytest.raises(area.AreaError, match="leaf"):
        area.estimate(subcircuits, "top", {"block": "block"})


def test_port_count_mismatch_fails(tmp_path):
    subcircuits = write(tmp_path, ".subckt top a b\nxblock a b block\n.ends\n"
                                  ".subckt block a\nxleaf a b leaf\n.ends\n.subckt leaf a\n.ends\n")
    with pytest.raises(area.AreaError, match="nodes"):
        area.estimate(subcircuits, "top", {"block": "block"})


@pytest.mark.parametrize("line", ["Nn1 a a 0 0 nmos_lvt l=20n", "Nn1 a a 0 0 nmos_lvt l=30n nfin=2",
                                  "Lcoil a 0 1n", "C1 a 0", "R1 a 0 1k 2k"])
def test_element_not_understood_fails(tmp_path, line):
    subcircuits = write(tmp_path, f".subckt top a\nxleaf a leaf\n.ends\n.subckt leaf a\n{line}\n.ends\n")
    with pytest.raises(area.AreaError):
        area.estimate(subcircuits, "top", {"leaf": "leaf"})


@pytest.mark.parametrize("text", [".subckt top a\nNn1 a a 0 0 nmos_lvt l=20n nfin=1\n",
                                  "Nn1 a a 0 0 nmos_lvt l=20n nfin=1\n",
                                  ".subckt top a\n.ends\n.subckt top b\n.ends\n",
                                  ".subckt top a\n.include other.sp\n.ends\n"])
def test_malformed_netlist_fails(tmp_path, text):
    with pytest.raises(area.AreaError):
        write(tmp_path, text)


def test_command_fails_without_netlists(tmp_path, capsys):
    assert area.main(["--circuits", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


# The macro's own netlist

def test_macro_netlist_blocks():
    blocks = area.estimate(area.read_netlists(area.netlist_paths(area.ROOT / "circuits")))
    assert list(blocks) == ["bias", "header", "ring", "banks", "thermometer", "refbuf", "ref_dither",
                            "TDC (strongarm)", "counter", "retime", "outbuf"]
    assert blocks["header"].fins == 3840 + 20000
    assert blocks["bias"].mos_farad == pytest.approx(100e-12)
    assert blocks["banks"].mom_farad == pytest.approx(8 * 15 * 8.9e-15)
    assert blocks["ref_dither"].mom_farad == pytest.approx(63 * 6e-15 + 75e-15 + 24e-15)
    assert blocks["TDC (strongarm)"].fins % 8 == 0
