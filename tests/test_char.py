"""ostrack.char: characterise the hand-written test inverter at 0.4 V and check the result;
corners, grids and bounds come from spec.yaml. No skip markers: the sign-off machine has
ngspice, OpenSTA, yosys and the kit, and a missing one fails."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from ostrack import char
from ostrack import spec as pspec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
CORNER = char.Corner.of("tt_027C_0v40")
# small 3x3 grid inside the sub-threshold range (ns, pF)
SLEWS = [20.0, 60.0, 180.0]
LOADS = [0.001, 0.003, 0.009]


def damaged_spec(tmp_path: Path, monkeypatch, edit) -> dict:
    """A copy of spec.yaml changed by edit(data), made the project spec (OSTRACK_SPEC)."""
    data = yaml.safe_load((ROOT / "spec.yaml").read_text())
    edit(data)
    # a new name each time: spec.py caches a file's contents by its path
    p = tmp_path / f"spec{len(list(tmp_path.glob('spec*.yaml')))}.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    monkeypatch.setenv("OSTRACK_SPEC", str(p))
    return data


def test_corner_comes_from_the_spec(tmp_path, monkeypatch):
    for c in pspec.corners():
        k = char.Corner.of(c.name)
        assert (k.name, k.section, k.temp, k.vdd, k.vddl) == (c.name, c.section, c.temp_c, c.vpwr_v, c.vddl_v)
    # an unknown name is one clear line, whatever it looks like
    with pytest.raises(pspec.SpecError) as e:
        char.Corner.of("ss_n40C_0v30")
    assert "corners.ss_n40C_0v30: missing" in str(e.value) and "\n" not in str(e.value)
    assert char.main(["char", str(CASES / "cells.json"), "--corner", "xx_000C_0v10", "-o",
                      str(tmp_path / "x.lib")]) == 2
    # the name decides nothing: the spec's values are used
    def edit(d):
        d["corners"]["tt_027C_0v40"].update(section="ff", temp_c=85, vpwr_v=0.45)
    damaged_spec(tmp_path, monkeypatch, edit)
    k = char.Corner.of("tt_027C_0v40")
    assert (k.section, k.temp, k.vdd) == ("ff", 85.0, 0.45)
    deck = char.leakage_deck(specs()["ostrack_test__inv_1"], k, [{"A": 0}])
    assert " ff\n" in deck.splitlines()[1] + "\n" and ".temp 85" in deck and "VS_VPWR pg_VPWR 0 0.45" in deck


def test_char_refuses_liberty_over_an_input(tmp_path, capsys):
    """-o that is the cell list or a netlist it names (by any spelling or link) is one line,
    exit 2, before any simulation; both files keep their bytes (issue 40's fault in char)."""
    import os
    import shutil
    for f in ("cells.json", "cells.spice"):
        shutil.copy(CASES / f, tmp_path / f)
    os.symlink("cells.spice", tmp_path / "n.lib")
    before = {f: (tmp_path / f).read_bytes() for f in ("cells.json", "cells.spice")}
    for out, what in (("cells.json", "cell list"), ("sub/../cells.spice", "netlist of ostrack_test__inv_1"),
                      ("n.lib", "netlist of ostrack_test__inv_1")):
        assert char.main(["char", str(tmp_path / "cells.json"), "--corner", "tt_027C_0v40",
                          "-o", str(tmp_path / out)]) == 2
        o, e = capsys.readouterr()
        assert o == "" and len(e.strip().splitlines()) == 1 and f"would overwrite the {what}" in e, e
    assert {f: (tmp_path / f).read_bytes() for f in before} == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cells.json", "cells.spice", "n.lib"]


def _file_indices(text: str) -> tuple[set, set]:
    body = text[text.index("cell ("):]
    row = lambda v: tuple(float(x) for x in v.split(","))
    return ({row(v) for v in re.findall(r'\bindex_1\s*\(\s*\\?\s*"([^"]*)"', body)},
            {row(v) for v in re.findall(r'\bindex_2\s*\(\s*\\?\s*"([^"]*)"', body)})


def test_spec_indices_reproduce_every_committed_liberty():
    """The grids from spec.yaml (liberty.limits, liberty.index, n_index) are the committed
    Liberty's indices, every table of every file (the 1.8 V file: the kit hd grid)."""
    files = sorted(ROOT.glob("libs/*/lib/*.lib"))
    assert len(files) >= 12
    for f in files:
        text = f.read_text()
        corner = re.search(r"^ \* corner (\S+):", text, re.M).group(1)
        s, l = char.spec_indices(char.Corner.of(corner))
        got_s, got_l = _file_indices(text)
        assert got_s == {tuple(s)} and got_l == {tuple(l)}, f.name
        lim = char.limits(corner)
        assert s[-1] == lim["max_transition_ns"] and l[-1] == lim["max_capacitance_pf"], f.name


def test_hd_grid_top_must_be_the_spec_limit(tmp_path, monkeypatch):
    damaged_spec(tmp_path, monkeypatch,
                 lambda d: d["liberty"]["limits"]["tt_027C_1v80"].update(max_transition_ns=3.0))
    with pytest.raises(pspec.SpecError, match="max_transition_ns: 3 is not the top of the kit hd grid"):
        char.spec_indices(char.Corner.of("tt_027C_1v80"))
    # a sub-threshold corner follows its limit: doubled max_transition, doubled index
    def edit(d):
        d["liberty"]["limits"]["tt_027C_0v40"].update(max_transition_ns=100000, max_capacitance_pf=0.1)
    damaged_spec(tmp_path, monkeypatch, edit)
    s, l = char.spec_indices(char.Corner.of("tt_027C_0v40"))
    assert s[0] == 10.0 and s[-1] == 100000.0 and l[-1] == 0.1


def test_char_bounds_come_from_the_spec(tmp_path, monkeypatch):
    inv = specs()["ostrack_test__inv_1"]
    case = char.derive_arcs(inv)[0]
    deck = char.arc_deck(inv, CORNER, case, SLEWS, LOADS)
    b = pspec.get("bounds.char")
    assert f"tries lt {b['max_grow']}" in deck and f"let tmax = (tr+w)/{b['steps_per_window']}" in deck
    def edit(d):
        d["bounds"]["char"].update(max_grow=7, steps_per_window=250, settle_tol=0.01)
    damaged_spec(tmp_path, monkeypatch, edit)
    deck2 = char.arc_deck(inv, CORNER, case, SLEWS, LOADS)
    assert "tries lt 7" in deck2 and "let tmax = (tr+w)/250" in deck2
    # settle tolerance 1 % of 0.4 V
    assert "lt 0.004" in deck2 and "lt 0.004" not in deck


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


def test_opensta_reads_without_warning(inv_lib):
    ok, out = char.sta_check(inv_lib[1])
    assert ok, out


def test_yosys_reads(inv_lib):
    ok, out = char.yosys_check(inv_lib[1])
    assert ok, out


def test_resim_passes_and_damaged_fails(inv_lib, tmp_path):
    inv, path, _t1, _t2 = inv_lib
    good = char.resim_check(path, inv, "A->Y", CORNER, workdir=tmp_path / "g")
    assert good.tol == pspec.get("bounds.resim_tol")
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


def test_leakage_is_gmin_free_and_a_fallback_op_is_refused(tmp_path, monkeypatch):
    """Leakage: each supply's current with that supply at 0 V, at bounds.char.leak_gmin and 1000x
    lower; a value that moves more than leak_gmin_tol is refused (the damaged spec puts leak_gmin
    back at the transients' 1e-15 S, where gmin's own junction current made most of the ss
    leakage). A run whose log shows ngspice's transient fallback for an `op` is refused."""
    # the devices of the library's inv_1 as Magic extracts them (junction areas and perimeters:
    # gmin sits across each junction)
    net = tmp_path / "inv.spice"
    net.write_text(".subckt pexinv VGND VPWR VPB VNB A Y\n"
                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17225 pd=1.83 as=0.17225 ps=1.83 w=0.65 l=0.5\n"
                   "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.415 pd=2.83 as=0.415 ps=2.83 w=1 l=0.2\n.ends\n")
    inv = char.CellSpec("pexinv", str(net), "pexinv", ("A",), ("Y",), (("Y", "!A"),))
    ss = char.Corner.of("ss_n40C_0v40")
    job = char._Job("leak", inv, ss, None, (), (), str(tmp_path / "ok"))
    _j, r = char._run_job(job)
    # A low: the nfet's drain current, A high: the off pfet's (1.11e-18 A), times 0.4 V
    assert r["w"][0] == pytest.approx(1.27e-16, rel=0.02) and r["w"][1] == pytest.approx(4.55e-19, rel=0.02), r
    damaged_spec(tmp_path, monkeypatch, lambda d: d["bounds"]["char"].update(leak_gmin=1.0e-15))
    bad = char._Job("leak", inv, ss, None, (), (), str(tmp_path / "bad"))
    with pytest.raises(char.spice.SpiceError, match="moves from .* when gmin is lowered from 1e-15"):
        char._run_job(bad)
    wd = tmp_path / "fallback"
    wd.mkdir()
    (wd / "leak.log").write_text("Note: Starting source stepping\nWarning: source stepping failed\n"
                                 "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(char.spice.SpiceError, match="transient fallback"):
        char._no_fallback(job, wd, "leak")
