"""The LVS gate beyond netgen (issue 53): the subckt port order, and the W/L tolerance pairs.

netgen pairs top-level pins by name, so two ports exchanged in a schematic's subckt line match
there; the gate holds each schematic's order to the library's (views.netlists.spice_ports, the
kit's CDL convention on the cell's declared pins), and that order is checked here against the
committed Verilog and CDL read with a regex of this file. The W and L pairs of `make damage` are
planted from spec.yaml bounds.lvs; here the planted values are checked to straddle the tolerance
whichever value netgen divides by, and the kit setup is read back. Shared case c-lvs-damage
runs through the gate on the t272 library built by `make`.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from ostrack import cells as lib
from ostrack import spec, templates
from ostrack.views import netlists
from ostrack.verify import damage, lvs, lvsdamage, signoff, speccheck

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SCH = ROOT / "schematics"
CASE = Path(__file__).parent / "fixtures" / "c-lvs-damage"


def _ports(text: str) -> list:
    m = re.search(r"(?im)^\.subckt\s+\S+\s+(.*)$", text)
    return m.group(1).split()


def _verilog_modules(text: str) -> dict:
    """{module: (ports in header order, inputs, outputs, inouts)} of a Verilog text, with the
    USE_POWER_PINS branches taken."""
    text = re.sub(r"`ifdef USE_POWER_PINS|`endif", "", text)
    out = {}
    for m in re.finditer(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S):
        ports = [p.strip() for p in m.group(2).replace("\n", " ").split(",") if p.strip()]
        decl = {d: [p.strip() for g in re.findall(rf"\b{d}\s+([^;]+);", m.group(3)) for p in g.split(",")]
                for d in ("input", "output", "inout")}
        out[m.group(1)] = (ports, decl["input"], decl["output"], decl["inout"])
    return out


# ---------------------------------------------------------------- port order
@pytest.mark.parametrize("key", list(lib.CELLS))
def test_committed_schematic_keeps_the_library_order(key):
    p = SCH / f"{key}.cdl"
    assert p.exists(), f"no schematic {p}"
    assert lvs.port_problem(p.read_text(), key) is None


@pytest.mark.parametrize("tn", ["t272", "t408"])
def test_library_order_is_the_shipped_views(tn):
    """The order the gate holds to is the committed Verilog's pins in the kit's CDL convention
    (its inputs in header order, its inouts sorted, its outputs in header order), and the
    committed CDL ships it."""
    t = templates.load(tn)
    lib_dir = ROOT / "libs" / t.library
    mods = _verilog_modules((lib_dir / "verilog" / f"{t.library}.v").read_text())
    cdl = (lib_dir / "cdl" / f"{t.library}.cdl").read_text()
    subckts = {m.group(1): m.group(2).split() for m in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", cdl)}
    for key in lib.CELLS:
        name = t.cell_name(*key.rsplit("_", 1))
        ports, ins, outs, inouts = mods[name]
        assert sorted(ports) == sorted(ins + outs + inouts), name
        assert netlists.spice_ports(key) == [p for p in ports if p in ins] + sorted(inouts) + \
            [p for p in ports if p in outs], name
        assert subckts[name] == netlists.spice_ports(key), name


@pytest.mark.parametrize("key", list(lib.CELLS))
def test_every_swap_of_two_ports_is_caught(key):
    """Each pair of a cell's ports exchanged in its subckt line: a different order, named."""
    text = (SCH / f"{key}.cdl").read_text()
    ports = _ports(text)
    for a, b in itertools.combinations(ports, 2):
        why = lvs.port_problem(lvsdamage.swap_ports(text, a, b), key)
        assert why and "port order" in why and f"{a} at " in why and f"{b} at " in why, (key, a, b, why)


def test_other_port_lists_are_caught():
    text = (SCH / "a21oi_1.cdl").read_text()
    line = ".subckt a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y"
    assert line in text
    for bad, word in ((".subckt a21oi_1 A2 B1 A1 VGND VNB VPB VPWR Y", "port order"),   # rotated
                      (".subckt a21oi_1 A1 A2 B1 VGND VNB VPB VPWR", "missing Y"),
                      (".subckt a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y Z", "extra Z"),
                      (".subckt a21oi_1 A1 A2 B2 VGND VNB VPB VPWR Y", "extra B2"),
                      (".subckt a21oi_1 A1 A2 B1 VGND VNB VPB VPWR\n+ Y", None)):      # continued
        why = lvs.port_problem(text.replace(line, bad), "a21oi_1")
        assert (why is None) if word is None else (word in (why or "")), (bad, why)


def test_damage_classes_swap_ports_only_in_the_subckt_line():
    text = (SCH / "nand2_1.cdl").read_text()
    got = lvsdamage.swap_ports(text, "A", "B")
    assert _ports(got) == ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    body = lambda s: [ln for ln in s.splitlines() if ln.startswith("X")]  # noqa: E731
    assert body(got) == body(text)
    with pytest.raises(lvsdamage.EditError):
        lvsdamage.swap_ports(text, "A", "Q")
    with pytest.raises(lvsdamage.EditError):
        lvsdamage.copy_with("nand2_1", text, Path("/nonexistent"))        # nothing changed


# ---------------------------------------------------------------- W / L tolerance
def test_kit_setup_tolerance_is_the_spec():
    """speccheck's comparison: every model our schematics use has the spec's W and L tolerance
    in the kit's netgen setup, and a loosened copy is caught."""
    assert speccheck.lvs_problems() == []
    tol = lvs.tolerances()
    want = spec.get("bounds.lvs.tolerance")
    models = speccheck.schematic_models()
    assert {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"} <= models
    for m in models:
        assert tol[m] == {k: float(v) for k, v in want.items()}, m


def test_tolerance_reader(tmp_path):
    """The setup reader: nested braces, comments, a model whose two circuits differ left out."""
    p = tmp_path / "setup.tcl"
    p.write_text('set devices {}\nlappend devices fa fb\n# lappend devices fz\nforeach dev $devices {\n'
                 '    if {[lsearch $cells1 $dev] >= 0} {\n\tproperty "-circuit1 $dev" tolerance {w 0.02} {l 0.03}\n'
                 '    }\n    if {[lsearch $cells2 $dev] >= 0} {\n\tproperty "-circuit2 $dev" tolerance {w 0.02} {l 0.03}\n'
                 '    }\n}\nset devices {}\nlappend devices fc\nforeach dev $devices {\n'
                 '\tproperty "-circuit1 $dev" tolerance {w 0.01}\n\tproperty "-circuit2 $dev" tolerance {w 0.05}\n}\n')
    assert lvs.tolerances(p) == {"fa": {"w": 0.02, "l": 0.03}, "fb": {"w": 0.02, "l": 0.03}}


def _values(prop: str) -> list:
    """Every value of `prop` on a device line of the committed schematics."""
    out = []
    for f in SCH.glob("*.cdl"):
        for ln in f.read_text().splitlines():
            if ln.startswith("X"):
                out += [float(w.split("=")[1]) for w in ln.split() if w.lower().startswith(prop + "=")]
    return sorted(set(out))


@pytest.mark.parametrize("prop", ["w", "l"])
def test_pair_values_straddle_the_tolerance(prop):
    """For every W and L our schematics draw, each side: the past value is off by more than the
    tolerance relative to either value, the inside one by less relative to either, so the pair
    holds whichever of the two netgen divides by (measured: relative to the smaller)."""
    tol = float(spec.get("bounds.lvs.tolerance")[prop])
    for v in _values(prop):
        for sign in (1, -1):
            past = lvsdamage.planted(v, prop, sign, 1)
            inside = lvsdamage.planted(v, prop, sign, -1)
            assert abs(past - v) / max(past, v) > tol, (v, sign, past)
            assert abs(inside - v) / min(inside, v) < tol, (v, sign, inside)
            assert inside != v


def test_scale_property_plants_each_named_device():
    text = (SCH / "buf_4.cdl").read_text()
    got = lvsdamage.scale_property(text, "XMN2 XMN3 XMN4 XMN5", "w", 1, 1)
    past = lvsdamage.planted(0.65, "w", 1, 1)
    for ln in got.splitlines():
        if ln.split()[:1] and ln.split()[0] in ("XMN2", "XMN3", "XMN4", "XMN5"):
            assert f"w={past:g}" in ln.split()
        elif ln.startswith("X"):
            assert ln in text.splitlines()
    with pytest.raises(lvsdamage.EditError):
        lvsdamage.scale_property(text, "XMN9", "w", 1, 1)


def test_every_lvs_pair_and_port_case_is_expected_on_both_templates():
    want = {p[0] for p in damage.PAIRS if p[1] == "lvs_sch"} | {c[0] for c in damage.CASES if c[1] == "lvs_sch"}
    assert {"lvs_w_over_just_past", "lvs_w_under_just_past", "lvs_l_over_just_past", "lvs_l_under_just_past",
            "inv_1_ports_A_Y_swapped", "nand2_ports_A_B_swapped"} <= want
    for tn in ("t272", "t408"):
        got = set(damage.expected_classes(templates.load(tn)))
        assert want | {"c_lvs_damage"} <= got, tn


# ---------------------------------------------------------------- c-lvs-damage
def test_case_rows_are_the_committed_lines(tmp_path):
    rows = lvsdamage.case_rows(CASE / "README.md")
    assert [r["name"] for r in rows] == ["w_past", "w_inside", "l_past", "ports_inv", "ports_nand"]
    assert rows[0]["new"] == "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.5"
    assert [r["must"] for r in rows] == ["fail", "pass", "fail", "fail", "fail"]
    for r in rows:
        key, copy = lvsdamage.case_copy(r, tmp_path / r["name"])
        diff = set((copy / r["file"]).read_text().splitlines()) ^ set((SCH / r["file"]).read_text().splitlines())
        assert diff == {r["old"], r["new"]}, r["name"]


def _built(tn):
    t = templates.load(tn)
    if not (signoff.libdir(t, BUILD) / f"{t.library}.gds").exists():
        pytest.fail(f"{t.library} is not built (run `make`)")
    return t


def test_case_through_the_gate(tmp_path):
    """The case's five rows on the t272 library as built: each verdict as the case says, the
    port rows failing on the order (netgen itself matches them)."""
    t = _built("t272")
    r = lvsdamage.run_case(t, BUILD, tmp_path)
    assert r["caught"], r["detail"]
    for name in ("ports_inv", "ports_nand"):
        part = next(p for p in r["detail"].split("; ") if p.startswith(name + " "))
        assert "port order" in part, part


def test_gate_fails_every_cell_with_its_ports_reversed(tmp_path):
    """Every cell of the t272 library against a schematics copy whose subckt lines list the
    ports in reverse: the gate fails each on the order, while netgen alone matches each."""
    t = _built("t272")
    sch = tmp_path / "sch"
    sch.mkdir()
    for f in SCH.glob("*.cdl"):
        text = f.read_text()
        ports = _ports(text)
        sch.joinpath(f.name).write_text(re.sub(r"(?im)^(\.subckt\s+\S+\s+).*$",
                                               lambda m: m.group(1) + " ".join(reversed(ports)), text, count=1))
    res = signoff.run_lvs(t, tmp_path / "run", gds=signoff.libdir(t, BUILD) / f"{t.library}.gds",
                          names=signoff.cell_keys(t, BUILD), log=lambda *_: None, schematics=sch)
    assert set(res) == set(lib.CELLS)
    for key, r in res.items():
        assert not r["match"] and "port order" in r["result"], (key, r["result"])
        assert "netgen: Circuits match uniquely." in r["result"], (key, r["result"])


@pytest.mark.parametrize("tol", [0.02, 0.005])
def test_a_drifted_bound_leaves_the_pair_not_caught(monkeypatch, tol):
    """Planted from a tolerance other than the kit setup's (twice it, or half), the W pair is
    NOT CAUGHT by the real gate: inside fails (0.02) or past passes (0.005). With the spec's
    bound it is caught."""
    t = _built("t272")
    tag = "lvs_w_over_just_past"
    assert damage.run(t, BUILD, log=lambda *_: None, only=[tag])[tag]["caught"]
    step = lvsdamage.bound("w")[1]
    monkeypatch.setattr(lvsdamage, "bound", lambda prop: (tol, step))
    r = damage.run(t, BUILD, log=lambda *_: None, only=[tag])[tag]
    assert not r["caught"], r
