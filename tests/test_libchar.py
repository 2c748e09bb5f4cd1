"""ostrack.libchar: canonical PEX text, input hashes, output digests, stamping, Liberty assembly,
OpenSTA paths, function equivalence and re-simulation, each with a damaged copy that must be
caught. Kept fast: one 3x3 characterisation of the hand-written test inverter (tests/cases/char);
the digest and spec tests read the committed Liberty (no simulation). No skip markers: the
sign-off machine has ngspice, OpenSTA, yosys and the kit; a missing one fails."""
from __future__ import annotations

import copy
import csv
import dataclasses
import random
import re
from pathlib import Path

import pytest
import yaml

from ostrack import char, libchar
from ostrack import spec as pspec

CASES = Path(__file__).parent / "cases" / "char"
CORNER = "tt_027C_0v40"
SLEWS = [20.0, 60.0, 180.0]
LOADS = [0.001, 0.003, 0.009]
INV = "ostrack_test__inv_1"


PEX = """* NGSPICE file created from x.ext - technology: sky130A

.subckt x VGND VPWR VPB VNB A Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
R0 Y Y.t0 65.6672
R1 Y Y.t1 65.6672
R2 A A.t0 206.19
C0 VPB VNB 0.41252f
C1 Y VPWR 0.11107f
C2 A VNB 0.20271f
C3 VGND VNB 0.39842f
.ends
"""


def inv_spec(netlist: Path) -> char.CellSpec:
    return char.CellSpec(INV, str(netlist), INV, ("A",), ("Y",), (("Y", "!A"),), area=1.2512)


def test_canonical_netlist_is_order_and_jitter_free():
    lines = PEX.splitlines()
    head, body, tail = lines[:3], lines[3:-1], lines[-1:]
    rnd = random.Random(1)
    shuffled = body[:]
    rnd.shuffle(shuffled)
    # Magic's run-to-run differences: element order, numbering, last printed digit of a sum
    renum = []
    for k, ln in enumerate(shuffled):
        w = ln.split()
        w[0] = w[0][0] + str(90 - k)
        renum.append(" ".join(w))
    other = "\n".join(head + renum + tail).replace("0.41252f", "0.41251f")
    a, b = libchar.canonical_netlist(PEX), libchar.canonical_netlist(other)
    assert a == b
    assert a.splitlines()[0] == ".subckt x VGND VPWR VPB VNB A Y"       # port order kept
    # a real change is not hidden
    assert libchar.canonical_netlist(PEX.replace("0.11107f", "0.12107f")) != a
    assert libchar.canonical_netlist(PEX.replace("w=0.42 l=0.15\nX1", "w=0.52 l=0.15\nX1")) != a


def _cellin(tmp: Path, text: str) -> libchar.CellIn:
    p = tmp / "inv.spice"
    p.write_text(text)
    return libchar.CellIn(INV, "inv_1", inv_spec(p), 1.2512, libchar.canonical_netlist(text))


def test_hash_check_catches_edited_netlist_and_header(tmp_path):
    net = (CASES / "cells.spice").read_text()
    sub = net[net.index(".subckt ostrack_test__inv_1"):]
    sub = sub[:sub.index(".ends") + 5] + "\n"
    c = _cellin(tmp_path, sub)
    rec = libchar.record("ostrack_test", CORNER, [c])
    head = libchar.header_block(rec)
    have = libchar.parse_header(head + "library (x) {\n}\n")
    assert have is not None and not have["corrupt"]
    assert libchar.compare_records(rec, have) == {INV: "pass"}
    # the netlist moved to another directory: same hashes (no path in them)
    (tmp_path / "elsewhere").mkdir()
    c2 = _cellin(tmp_path / "elsewhere", sub)
    assert libchar.compare_records(libchar.record("ostrack_test", CORNER, [c2]), have) == {INV: "pass"}
    # an edited netlist (a wider nfet) -> stale
    edited = _cellin(tmp_path, sub.replace("w=2.6", "w=2.4"))
    r = libchar.compare_records(libchar.record("ostrack_test", CORNER, [edited]), have)[INV]
    assert r.startswith("fail") and "PEX netlist changed" in r
    # a changed CellSpec (function) -> stale
    spec2 = dataclasses.replace(c.spec, functions=(("Y", "A"),))
    r = libchar.compare_records(libchar.record("ostrack_test", CORNER, [dataclasses.replace(c, spec=spec2)]), have)[INV]
    assert "CellSpec changed" in r
    # the record holds the digest of the spec parts this corner's characterisation reads
    assert rec["tools"]["spec"] == pspec.digest(*char.spec_keys(CORNER))
    # another corner, or another char.py -> stale
    assert libchar.compare_records(libchar.record("ostrack_test", "ss_n40C_0v40", [c]), have)[INV].startswith("fail")
    tools = dict(libchar.tool_hashes(), **{"char.py": "0" * 64})
    assert "char.py changed" in libchar.compare_records(libchar.record("ostrack_test", CORNER, [c], tools), have)[INV]
    # a hand-changed hash in the header -> caught (the header's own hash no longer matches)
    h = rec["cells"][INV]["pex"]
    tampered = libchar.parse_header(head.replace(h, "f" * 64))
    assert tampered["corrupt"]
    r = libchar.compare_records(rec, tampered)[INV]
    assert "header edited" in r and "PEX netlist changed" in r
    assert libchar.compare_records(rec, None)[INV].startswith("fail: no libchar input record")


class _Lib(tuple):
    """(spec, path, model, workdir, text, record) plus .cells (the CellIn list)."""
    cells: list


@pytest.fixture(scope="module")
def inv_lib(tmp_path_factory):
    """The test inverter characterised on a 3x3 grid, assembled with a physical-only cell."""
    wd = tmp_path_factory.mktemp("libchar")
    spec = inv_spec(CASES / "cells.spice")
    text = char.characterise([spec], char.Corner.of(CORNER), jobs=1, slews=SLEWS, loads=LOADS,
                             workdir=wd / "sim", quiet=True)
    sub = (CASES / "cells.spice").read_text()
    sub = sub[sub.index(".subckt ostrack_test__inv_1"):]
    c = libchar.CellIn(INV, "inv_1", spec, spec.area, libchar.canonical_netlist(sub[:sub.index(".ends") + 5]))
    phys = libchar.CellIn("ostrack_test__tap_1", "tap_1", None, 1.2512,
                          libchar.canonical_netlist(".subckt ostrack_test__tap_1 VPB VNB\n.ends\n"))
    rec = libchar.record("ostrack_test", CORNER, [c, phys])
    full = libchar.assemble("ostrack_test", CORNER, {INV: text}, {phys.name: phys.area}, rec)
    path = wd / "ostrack_test__tt_027C_0v40.lib"
    path.write_text(full)
    model = wd / "models.v"
    model.write_text("module ostrack_test__inv_1 (Y, A);\n  output Y;\n  input A;\n  assign Y = ~A;\nendmodule\n"
                     "module ostrack_test__tap_1 ();\nendmodule\n")
    out = _Lib((spec, path, model, wd, full, rec))
    out.cells = [c, phys]
    return out


def test_assembled_liberty(inv_lib):
    spec, path, _m, _wd, full, rec = inv_lib
    have = libchar.parse_header(full)
    assert have["cells"] == rec["cells"] and not have["corrupt"]
    # assemble wrote the output digests, and they verify
    assert set(have["outputs"]) == {libchar.LIB_KEY, INV, "ostrack_test__tap_1"}
    assert libchar.verify_outputs(full, have) == {INV: "pass", "ostrack_test__tap_1": "pass"}
    cells = libchar.lib_cells(path)
    assert set(cells) == {INV, "ostrack_test__tap_1"}
    assert cells["ostrack_test__tap_1"]["dont_use"] and not cells["ostrack_test__tap_1"]["outputs"]
    assert cells[INV]["functions"] == {"Y": "!A"} and cells[INV]["arcs"] == [("A", "Y")]
    assert re.search(r'library \("ostrack_test__tt_027C_0v40"\)', full)


def test_opensta_reads_and_reports_each_arc(inv_lib):
    _s, path, _m, wd, _f, _r = inv_lib
    clean, log, res = libchar.sta_paths(path, wd / "sta")
    assert clean, log
    assert res == {INV: "pass", "ostrack_test__tap_1": "pass"}
    assert "ostrack_test__inv_1)" in log and "data arrival time" in log
    # a damaged copy without the inverter's timing group: no path, caught
    lb = char.read_lib(path)
    for cg in lb.get_groups("cell"):
        for pg in cg.get_groups("pin"):
            pg.groups = [g for g in pg.groups if g.group_name != "timing"]
    bad = wd / "noarc.lib"
    bad.write_text(str(lb) + "\n")
    _clean2, _log2, res2 = libchar.sta_paths(bad, wd / "sta_bad")
    assert res2[INV].startswith("fail") and "no timing arc" in res2[INV]


def test_function_equivalence_catches_inverted_model(inv_lib):
    _s, path, model, wd, _f, _r = inv_lib
    assert libchar.function_check(path, model, INV, wd / "eq") == "pass"
    assert libchar.function_check(path, model, "ostrack_test__tap_1", wd / "eq") == "pass"
    bad = wd / "inverted.v"
    bad.write_text(libchar.invert_model(model.read_text(), INV))
    assert "assign Y = ~(~A);" in bad.read_text()
    r = libchar.function_check(path, bad, INV, wd / "eq_bad")
    assert r.startswith("fail: Liberty function differs")
    ok, out = char.yosys_check(path)
    assert ok, out


def test_resim_catches_halved_delay(inv_lib):
    spec, path, _m, wd, _f, _r = inv_lib
    arc = libchar.resim_arc(spec)
    assert arc == "A->Y"
    r = char.resim_check(path, spec, arc, char.Corner.of(CORNER), workdir=wd / "rs")
    assert r.slew not in SLEWS and r.load not in LOADS        # off the grid
    assert r.passed, r.rel_err
    assert libchar.resim_compare(path, r)[0]
    bad = libchar.damaged_halved(path, INV, arc, wd / "halved.lib")
    # header and digests kept: the digest catches it ...
    v = libchar.verify_outputs(bad.read_text(), libchar.parse_header(bad.read_text()))
    assert "output digest mismatch" in v[INV] and v["ostrack_test__tap_1"] == "pass"
    # ... and so does the same compare on the damaged copy (no new simulation) ...
    ok, line = libchar.resim_compare(bad, r)
    assert not ok and "-50" in line
    # ... and a full re-simulation against it both fail
    r2 = char.resim_check(bad, spec, arc, char.Corner.of(CORNER), workdir=wd / "rs2")
    assert not r2.passed
    assert r2.rel_err["cell_rise"] == pytest.approx((r2.table["cell_rise"] - r2.sim["cell_rise"]) / r2.sim["cell_rise"])
    # the halved copy is written with 6 significant digits (char._f): within 5e-6 of half
    assert r2.table["cell_rise"] == pytest.approx(r.table["cell_rise"] / 2, rel=5e-6)


# ---------------------------------------------------------------------------------------
# output digests on a committed Liberty (no simulation): any edit of a cell's group fails that
# cell; an edit outside the cell groups fails every cell; stamping needs fresh inputs

LIB = Path(__file__).resolve().parents[1] / "libs" / "ostrack_t272" / "lib" / "ostrack_t272__tt_027C_0v40.lib"
NAND = "ostrack_t272__nand2_1"


def test_output_digests_catch_an_edited_number():
    text = LIB.read_text()
    have = libchar.parse_header(text)
    assert not have["corrupt"] and NAND in have["outputs"]
    assert set(libchar.verify_outputs(text, have).values()) == {"pass"}
    # the audit's damage: nand2_1 B->Y cell_rise/cell_fall halved, header kept (A->Y is re-simulated)
    bad = libchar.damage_halve(text, NAND, "B->Y")
    assert bad[:bad.index(" */\n")] == text[:text.index(" */\n")]
    v = libchar.verify_outputs(bad, libchar.parse_header(bad))
    assert "output digest mismatch" in v[NAND]
    assert all(x == "pass" for n, x in v.items() if n != NAND)
    # one digit of one leakage value
    a = text.index(f'cell ("{NAND}")')
    k = text.index("value : ", a) + len("value : ")
    one = text[:k] + ("9" if text[k] != "9" else "8") + text[k + 1:]
    assert "output digest mismatch" in libchar.verify_outputs(one, have)[NAND]
    # outside the cell groups (a unit): every cell fails
    units = text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1)
    assert units != text
    assert all("library-level text" in x for x in libchar.verify_outputs(units, have).values())
    # a cell group deleted
    rest, groups = libchar.split_liberty(text)
    gone = text.replace(groups[NAND], "", 1)
    assert "cell group missing" in libchar.verify_outputs(gone, have)[NAND]
    # a digest moved to another cell (swapping two lines) is caught too
    other = "ostrack_t272__nor2_1"
    sw = text.replace(have["outputs"][NAND], "X" * 64).replace(have["outputs"][other], have["outputs"][NAND])
    sw = sw.replace("X" * 64, have["outputs"][other])
    v = libchar.verify_outputs(sw, libchar.parse_header(sw))
    assert "mismatch" in v[NAND] and "mismatch" in v[other]


def test_digest_is_bound_to_the_input_hash():
    """The same group text under another recorded PEX hash does not verify: a digest cannot be
    carried over to a file made from other inputs."""
    text = LIB.read_text()
    have = libchar.parse_header(text)
    h = have["cells"][NAND]["pex"]
    moved = text.replace(h, "0" * 64, 1)
    v = libchar.verify_outputs(moved, libchar.parse_header(moved))
    assert "output digest mismatch" in v[NAND]
    assert "library-level" not in v[NAND]


def test_stamp_only_fresh_cells_and_never_over_a_clash():
    text = LIB.read_text()
    have = libchar.parse_header(text)
    rec = {k: have[k] for k in ("library", "corner", "format", "n_index", "tools", "cells")}
    bare = libchar.with_digests(text, {})
    assert libchar.parse_header(bare)["outputs"] == {}
    assert "no output digest" in libchar.verify_outputs(bare, libchar.parse_header(bare))[NAND]
    # current inputs == recorded: everything stamped, back to the committed text
    out, skipped, clash = libchar.stamp_text(bare, rec)
    assert out == text and not skipped and not clash
    # nand2_1's PEX changed since: nand2_1 (and nothing else) is left unstamped
    stale = copy.deepcopy(rec)
    stale["cells"][NAND] = dict(stale["cells"][NAND], pex="1" * 64)
    out, skipped, clash = libchar.stamp_text(bare, stale)
    got = libchar.parse_header(out)["outputs"]
    assert skipped == [NAND] and NAND not in got and len(got) == len(have["outputs"]) - 1
    assert out[out.index(" */\n"):] == text[text.index(" */\n"):]          # body untouched
    # char.py changed since: nothing is stamped
    tools = copy.deepcopy(rec)
    tools["tools"]["char.py"] = "2" * 64
    out, skipped, _ = libchar.stamp_text(bare, tools)
    assert libchar.parse_header(out)["outputs"] == {} and len(skipped) == len(have["outputs"])
    # an edited body under existing digests is never re-stamped (that would launder the edit)
    bad = libchar.damage_halve(text, NAND, "B->Y")
    _out, _s, clash = libchar.stamp_text(bad, rec)
    assert clash == [NAND]


def test_check_file_catches_damaged_copies(inv_lib):
    """The damaged copies of `check` (libchar.run_check's controls) on the test library, through
    the same check_file: halved delays -> digest; undefined related_pin -> OpenSTA warning;
    inverted function -> function check. The intact file passes."""
    _s, path, model, wd, full, rec = inv_lib
    cells = inv_lib.cells
    assert libchar.check_file(path, rec, cells, wd / "cf", model, 1) == {INV: [], "ostrack_test__tap_1": []}

    def run(label, text):
        p = wd / label / path.name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        return libchar.check_file(p, rec, cells, wd / label, model, 1)[INV]
    assert any("output digest mismatch" in x for x in run("halved", libchar.damage_halve(full, INV, "A->Y")))
    w = run("relpin", libchar.damage_related_pin(full, INV, "A->Y", "a"))
    assert any("OpenSTA: Warning" in x for x in w), w
    assert any("Liberty function differs" in x for x in run("func", libchar.damage_function(full, INV, "Y")))


# ---------------------------------------------------------------------------------------
# the committed Liberty against spec.yaml (libchar.spec_problems), and damaged copies of each

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted(ROOT.glob("libs/*/lib/*.lib"))


def _damaged_spec(tmp_path: Path, monkeypatch, edit) -> None:
    data = yaml.safe_load((ROOT / "spec.yaml").read_text())
    edit(data)
    p = tmp_path / f"spec{len(list(tmp_path.glob('spec*.yaml')))}.yaml"   # spec.py caches by path
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    monkeypatch.setenv("OSTRACK_SPEC", str(p))


def test_every_committed_liberty_is_as_the_spec():
    assert len(LIBS) >= 12
    for f in LIBS:
        assert libchar.spec_problems(f) == [], f.name
    # every core, 1.8 V and shifter corner of the spec has its file for each library
    want = set(pspec.get("liberty.core_corners") + pspec.get("liberty.hv_corners")
               + pspec.get("liberty.shifter_corners"))
    for d in ROOT.glob("libs/*/lib"):
        assert {f.name.split("__", 1)[1][:-4] for f in d.glob("*.lib")} == want, d


def test_committed_liberty_records_the_current_spec():
    """The input record of each committed file holds the digest of the spec parts its corner
    reads: a spec change there makes the file stale (make libcheck fails until make char)."""
    for f in LIBS:
        rec = libchar.parse_header(f.read_text())
        assert rec["tools"]["spec"] == libchar.spec_digest(rec["corner"]), f.name


def _replace_in(text: str, group_start: str, old: str, new: str) -> str:
    """`text` with the first `old` after `group_start` replaced (one edit, as a hand edit would)."""
    a = text.index(group_start)
    b = text.index(old, a)
    return text[:b] + new + text[b + len(old):]


@pytest.mark.parametrize("f", [LIB, LIB.parent / "ostrack_t272__tt_027C_1v80_l0v40.lib",
                               LIB.parents[2] / "ostrack_t408" / "lib" / "ostrack_t408__tt_027C_1v80.lib"],
                         ids=lambda p: p.name)
def test_spec_problems_catch_damaged_copies(f, tmp_path):
    text = f.read_text()
    corner = libchar.parse_header(text)["corner"]
    c = pspec.corner(corner)
    lim = char.limits(corner)
    cell = next(n for n, g in sorted(libchar.split_liberty(text)[1].items()) if "max_capacitance" in g)

    def problems(label: str, dtext: str) -> list[str]:
        assert dtext != text, label
        p = tmp_path / label / f.name
        p.parent.mkdir()
        p.write_text(dtext)
        return libchar.spec_problems(p)

    mt = lim["max_transition_ns"]
    t = f"{c.temp_c:g}"
    cases = {
        # one pin's max_transition doubled
        "max_transition": (libchar.damage_limit(text, cell, "max_transition", 2.0),
                           f"cell {cell} pin", "max_transition"),
        "max_capacitance": (libchar.damage_limit(text, cell, "max_capacitance", 2.0), f"cell {cell} pin",
                            "max_capacitance"),
        "max_fanout": (libchar.damage_limit(text, cell, "max_fanout", 0.5), f"cell {cell} pin", "max_fanout"),
        "default_max_transition": (_replace_in(text, "library (", f"default_max_transition : {char._f(mt)};",
                                               f"default_max_transition : {char._f(2 * mt)};"),
                                   "default_max_transition", str(char._f(2 * mt))),
        # the temperature changed (operating conditions; then nom_temperature; then the comment)
        "temperature": (_replace_in(text, "operating_conditions (", f"temperature : {t};", "temperature : 85;"),
                        "operating_conditions", "temperature 85"),
        "nom_temperature": (_replace_in(text, "library (", f"nom_temperature : {t};", "nom_temperature : 85;"),
                            "nom_temperature 85", "temp_c"),
        "comment_temperature": (text.replace(f"section {c.section}, {t} C,", f"section {c.section}, 85 C,", 1),
                                "header comment temperature 85", "temp_c"),
        # the section changed
        "section": (text.replace(f"section {c.section},", "section ss," if c.section != "ss" else "section ff,", 1),
                    "header comment section", "section"),
        "nom_voltage": (_replace_in(text, "library (", f"nom_voltage : {c.vpwr_v:g};", "nom_voltage : 0.5;"),
                        "nom_voltage 0.5", "vpwr_v"),
        "voltage_map": (_replace_in(text, "library (", f"voltage_map (VPWR, {c.vpwr_v:g});", "voltage_map (VPWR, 0.5);"),
                        "voltage_map VPWR 0.5", "vpwr_v"),
        "corner_name": (_replace_in(text, "library (", f'default_operating_conditions : "{corner}";',
                                    'default_operating_conditions : "tt_027C_0v30";'),
                        "default_operating_conditions names corner tt_027C_0v30", corner),
    }
    if c.vddl_v is not None:
        cases["vddl"] = (_replace_in(text, "library (", f"voltage_map (VDDL, {c.vddl_v:g});", "voltage_map (VDDL, 0.3);"),
                         "voltage_map VDDL 0.3", "vddl_v")
    for label, (dtext, what, detail) in cases.items():
        got = problems(label, dtext)
        assert any(what in x and detail in x for x in got), (label, got)


def test_spec_problems_follow_the_spec(tmp_path, monkeypatch):
    """The committed file against a changed spec: the changed number is named."""
    _damaged_spec(tmp_path, monkeypatch,
                  lambda d: d["liberty"]["limits"][CORNER].update(max_capacitance_pf=0.1))
    got = libchar.spec_problems(LIB)
    assert any("default_max_capacitance 0.05 != spec liberty.limits.tt_027C_0v40.max_capacitance_pf 0.1" in x
               for x in got), got
    # an output's max_capacitance is its tables' (c-lib-limits), at most the spec's: 0.05 <= 0.1 is no problem
    assert not any("pin Y max_capacitance" in x for x in got) and any("index_2 top" in x for x in got)
    _damaged_spec(tmp_path, monkeypatch,
                  lambda d: d["liberty"]["limits"][CORNER].update(max_capacitance_pf=0.01))
    got = libchar.spec_problems(LIB)
    assert any("pin Y max_capacitance 0.05 is not in (0, spec liberty.limits.tt_027C_0v40.max_capacitance_pf 0.01]"
               in x for x in got), got
    _damaged_spec(tmp_path, monkeypatch, lambda d: d["corners"][CORNER].update(section="fs"))
    assert any("section tt != spec corners.tt_027C_0v40.section fs" in x for x in libchar.spec_problems(LIB))
    # a spec change the corner's characterisation reads makes its record stale; another corner's does not
    _damaged_spec(tmp_path, monkeypatch, lambda d: d["bounds"]["char"].update(max_grow=13))
    rec = libchar.parse_header(LIB.read_text())
    assert libchar.spec_digest(CORNER) != rec["tools"]["spec"]
    _damaged_spec(tmp_path, monkeypatch,
                  lambda d: d["liberty"]["limits"]["ss_n40C_0v40"].update(max_fanout=5))
    assert libchar.spec_digest(CORNER) == rec["tools"]["spec"]


def test_compare_kit_csv():
    """reports/compare-kit.csv: one row per template and cell pair, at the spec's corner and load."""
    from ostrack import kitcompare
    rows = list(csv.DictReader((ROOT / "reports" / "compare-kit.csv").open()))
    assert rows and list(rows[0]) == kitcompare.CSV_FIELDS
    pairs = {(r["template"], r["ours"], r["kit"]) for r in rows}
    assert len(pairs) == len(rows)
    for t in ("t272", "t408"):
        assert {(o, k) for tt, o, k in pairs if tt == t} == set(kitcompare.PAIRS)
    for r in rows:
        assert r["status"] == "ok" and r["corner"] == pspec.get("liberty.core_corners")[0]
        assert float(r["load_pf"]) == pspec.get("bounds.bench_load_pf")
        assert float(r["our_area_um2"]) > 0 and float(r["kit_area_um2"]) > 0
        if r["kit"] != "conb_1":
            e, k = float(r["our_energy_fJ"]), float(r["kit_energy_fJ"])
            assert float(r["energy_ratio"]) == pytest.approx(e / k, rel=1e-3)
            assert float(r["our_delay_ns"]) > 0 and float(r["kit_delay_ns"]) > 0
