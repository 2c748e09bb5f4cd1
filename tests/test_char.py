"""ostrack.char: characterise the hand-written test inverter at 0.4 V and check the result."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from ostrack import char

CASES = Path(__file__).parent / "cases" / "char"
CORNER = char.Corner.parse("tt_027C_0v40")
# small 3x3 grid inside the sub-threshold range (ns, pF)
SLEWS = [20.0, 60.0, 180.0]
LOADS = [0.001, 0.003, 0.009]

needs_tools = pytest.mark.skipif(
    not (os.environ.get("PDK_ROOT") and shutil.which("ngspice")), reason="needs PDK_ROOT and ngspice")


def specs():
    return {s.name: s for s in char.load_specs(CASES / "cells.json")}


def test_arcs_and_ports_from_netlist():
    nand = specs()["ostrack_test__nand2_1"]
    # port order comes from the .subckt line, which differs from the inverter's on purpose
    assert nand.ports() == ["VNB", "VPB", "VGND", "VPWR", "A", "Y", "B"]
    arcs = char.derive_arcs(nand)
    assert {(a.pin, a.side, a.positive) for a in arcs} == {("A", (("B", 1),), False), ("B", (("A", 1),), False)}
    assert char.timing_sense(arcs) == "negative_unate"
    xor = char.CellSpec("x", "n", "x", ("A", "B"), ("Y",), (("Y", "A^B"),))
    xa = char.derive_arcs(xor)
    assert len(xa) == 4 and char.timing_sense([a for a in xa if a.pin == "A"]) == "non_unate"
    f = char.parse_function("!(A&B) | C'")
    assert [f({"A": a, "B": b, "C": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)] == \
        [True, True, True, True, True, True, True, False]
    assert char.interp_table([1, 2], [10, 20], [[1, 2], [3, 4]], 1.5, 15) == pytest.approx(2.5)


@pytest.fixture(scope="module")
def inv_lib(tmp_path_factory):
    inv = specs()["ostrack_test__inv_1"]
    wd = tmp_path_factory.mktemp("char")
    t1 = char.characterise([inv], CORNER, jobs=2, slews=SLEWS, loads=LOADS, workdir=wd / "a", quiet=True)
    t2 = char.characterise([inv], CORNER, jobs=2, slews=SLEWS, loads=LOADS, workdir=wd / "b", quiet=True)
    path = wd / "inv.lib"
    path.write_text(t1)
    return inv, path, t1, t2


@needs_tools
def test_deterministic_and_round_trip(inv_lib):
    inv, path, t1, t2 = inv_lib
    assert t1 == t2
    lib = char.read_lib(path)
    assert str(lib) + "\n" == t1[t1.index("library ("):]   # liberty-parser round trip
    tabs = char.lib_tables(lib, inv.name, "A", "Y")
    for k, (i1, i2, v) in tabs.items():
        assert i1 == SLEWS and i2 == LOADS
        assert all(x > 0 for row in v for x in row), k
        # delay and transition grow with load
        assert all(row[0] < row[1] < row[2] for row in v), k


@needs_tools
@pytest.mark.skipif(not shutil.which("sta"), reason="needs OpenSTA")
def test_opensta_reads_without_warning(inv_lib):
    ok, out = char.sta_check(inv_lib[1])
    assert ok, out


@needs_tools
@pytest.mark.skipif(not shutil.which("yosys"), reason="needs yosys")
def test_yosys_reads(inv_lib):
    ok, out = char.yosys_check(inv_lib[1])
    assert ok, out


@needs_tools
def test_resim_passes_and_damaged_fails(inv_lib, tmp_path):
    inv, path, _t1, _t2 = inv_lib
    good = char.resim_check(path, inv, "A->Y", CORNER, workdir=tmp_path / "g")
    assert good.slew not in SLEWS and good.load not in LOADS
    assert good.passed, good

    # damage: halve the cell_rise entry with the largest weight at the check point
    lib = char.read_lib(path)
    from liberty.types import EscapedString, select_cell, select_pin
    og = select_pin(select_cell(lib, inv.name), "Y")
    tg = og.get_groups("timing")[0].get_groups("cell_rise")[0]
    vals = char._arr(tg, "values")
    i1, i2 = SLEWS, LOADS
    u = (good.slew - i1[0]) / (i1[1] - i1[0])
    t = (good.load - i2[0]) / (i2[1] - i2[0])
    w = {(0, 0): (1 - u) * (1 - t), (1, 0): u * (1 - t), (0, 1): (1 - u) * t, (1, 1): u * t}
    a, b = max(w, key=lambda k: w[k] * vals[k[0]][k[1]])
    vals[a][b] /= 2
    tg["values"] = [EscapedString(char._row(r)) for r in vals]
    bad_path = tmp_path / "inv_damaged.lib"
    bad_path.write_text(str(lib) + "\n")
    bad = char.resim_check(bad_path, inv, "A->Y", CORNER, workdir=tmp_path / "b")
    assert bad.sim == good.sim
    assert not bad.passed and abs(bad.rel_err["cell_rise"]) > bad.tol, bad
