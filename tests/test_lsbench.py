"""Level-shifter bench: the SKY130-sized lssa_1 passes the tt bench, damaged copies fail it;
the bench's conditions, corners and seeds are the spec's; the corner sweep runs at exactly the
targets' corners. Needs ngspice and $PDK_ROOT (the sign-off machine has both: a missing tool
fails these tests, it does not skip them)."""
from __future__ import annotations

import csv
import inspect
import math
import re
from pathlib import Path

import pytest
import yaml

from ostrack import lsbench as lb
from ostrack import spec

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "schematics" / "lssa_1.cdl"


def _bench(path: Path, tmp_path: Path, tag: str) -> dict:
    dut = lb.load_dut(path, "lssa_1", label=tag)
    return lb._job((dut, *lb.TT, lb.VDDL, lb.MAXSTEP, False, str(tmp_path / tag)))


def _damaged(tmp_path: Path, name: str, edit) -> Path:
    lines = CDL.read_text().splitlines()
    new = edit(lines)
    assert new != lines, "the damage did not change the netlist"
    p = tmp_path / f"{name}.cdl"
    p.write_text("\n".join(new) + "\n")
    return p


def test_ports_parsed_by_name():
    dut = lb.load_dut(CDL, "lssa_1")
    assert dut.ports == ["A", "VDDL", "VGND", "VNB", "VPB", "VPWR", "X"]
    kit = lb.load_dut(lb.kit_netlist(), lb.KIT_CELL)
    assert "VDDL" in kit.ports and "VNB" not in kit.ports    # LOWLVPWR mapped, no VNB pin


def test_lssa_1_tt_rail_to_rail(tmp_path):
    r = _bench(CDL, tmp_path, "good")
    assert "error" not in r, r.get("error")
    assert r["vx_hi_min"] >= lb.PASS_HI * lb.VDDH
    assert r["vx_lo_max"] <= lb.PASS_LO * lb.VDDH
    assert 0 < r["tdr_ns"] < lb.PERIOD / 2 * 1e9
    assert 0 < r["tdf_ns"] < lb.PERIOD / 2 * 1e9
    assert r["e_fJ"] > 0
    assert r["pass_"]


def _drop_mn1(lines):
    return [l for l in lines if not re.match(r"XMN1[a-z]?\s", l)]


def _mn1_gate_to_ground(lines):
    out = []
    for l in lines:
        if re.match(r"XMN1[a-z]?\s", l):
            t = l.split()
            t[2] = "VGND"                     # d g s b: gate -> ground
            l = " ".join(t)
        out.append(l)
    return out


def _mp9_removed(lines):
    return [l for l in lines if not l.startswith("XMP9 ")]


@pytest.mark.parametrize("name,edit", [("no_mn1", _drop_mn1), ("mn1_gate_gnd", _mn1_gate_to_ground),
                                       ("no_mp9", _mp9_removed)])
def test_damaged_copy_fails(tmp_path, name, edit):
    r = _bench(_damaged(tmp_path, name, edit), tmp_path, name)
    assert "error" not in r, r.get("error")
    assert not r["pass_"], f"damaged copy {name} passed the bench: {r}"


# ---- the exit status of ls-bench: extracted lssa_1 at the paper's corners, nothing else
def _row(src, dut, corner, temp, ok):
    return dict(source=src, dut=dut, corner=corner, temp=temp, pass_=ok)


def _srcs(*names):
    return {s: [lb.Dut("lssa_1", Path("x"), "lssa_1", source=s), lb.Dut("lsdcvs_1", Path("y"), "lsdcvs_1", source=s)]
            for s in names}


def _rows(fail=()):
    rows = []
    for s in (lb.SCHEMATIC, "t272", "t408"):
        for c, t in lb.CORNERS:
            rows.append(_row(s, "lssa_1", c, t, (s, c) not in fail))
            rows.append(_row(s, "lsdcvs_1", c, t, c == "sf"))    # the expected DCVS failures
    return rows


def test_verdict_ignores_comparisons():
    srcs = _srcs(lb.SCHEMATIC, "t272", "t408")
    assert lb._verdict(_rows(), srcs, lb.CORNERS) == 0
    # the schematic is a reference when extracted netlists are benched
    assert lb._verdict(_rows(fail={(lb.SCHEMATIC, "fs")}), srcs, lb.CORNERS) == 0


@pytest.mark.parametrize("src,corner", [("t272", "fs"), ("t408", "tt"), ("t408", "sf")])
def test_verdict_fails_on_extracted_lssa_1(src, corner):
    srcs = _srcs(lb.SCHEMATIC, "t272", "t408")
    assert lb._verdict(_rows(fail={(src, corner)}), srcs, lb.CORNERS) == 1


def test_verdict_missing_row_fails():
    srcs = _srcs("t272")
    rows = [r for r in _rows() if not (r["source"] == "t272" and r["dut"] == "lssa_1" and r["corner"] == "sf")]
    assert lb._verdict(rows, srcs, lb.CORNERS) == 1


def test_verdict_schematic_only_gates_schematic():
    assert lb._verdict(_rows(fail={(lb.SCHEMATIC, "tt")}), _srcs(lb.SCHEMATIC), lb.CORNERS) == 1


# ---- the bench on the extracted netlist (the one the Liberty is made from)


def _drop_mn1_pex(text: str) -> str:
    """Remove MN1 from a Magic PEX of lssa_1: the lvt nfets gated by A that do not drive AN
    (AN = the drain of the VDDL input pfet, the rvt pfet_01v8 gated by A)."""
    lines = text.splitlines()
    dev = [l.split() for l in lines if l.startswith("X")]
    base = lambda n: n.split(".")[0]
    mpi = [d for d in dev if "sky130_fd_pr__pfet_01v8" in d and base(d[2]) == "A"]
    assert len(mpi) == 1, mpi
    an = ({base(mpi[0][1]), base(mpi[0][3])} - {"VDDL"}).pop()
    def is_mn1(d):
        return ("sky130_fd_pr__nfet_01v8_lvt" in d and base(d[2]) == "A"
                and an not in (base(d[1]), base(d[3])))
    out = [l for l in lines if not (l.startswith("X") and is_mn1(l.split()))]
    assert len(lines) - len(out) >= 1
    return "\n".join(out) + "\n"


def test_pex_lssa_1_passes_and_damaged_pex_fails(tmp_path):
    # needs the built library: `make unit` depends on the build, so this fails rather than skips
    assert (ROOT / "build" / "ostrack_t272" / "ostrack_t272.gds").exists(), "run `make build` first"
    good = [d for d in lb.pex_duts("t272", ROOT / "build") if d.label == "lssa_1"][0]
    r = lb._job((good, *lb.TT, lb.VDDL, lb.MAXSTEP, False, str(tmp_path / "good")))
    assert "error" not in r and r["pass_"], r
    bad_path = tmp_path / "lssa_1_no_mn1.spice"
    bad_path.write_text(_drop_mn1_pex(good.path.read_text()))
    bad = lb.load_dut(bad_path, good.subckt, label="lssa_1", source="t272")
    r = lb._job((bad, *lb.TT, lb.VDDL, lb.MAXSTEP, False, str(tmp_path / "bad")))
    assert "error" not in r, r.get("error")
    assert not r["pass_"], f"extracted lssa_1 without MN1 passed the bench: {r}"


def test_bad_source_is_a_clear_error(tmp_path):
    with pytest.raises(SystemExit, match="neither 'schematic' nor a template"):
        lb.main(["ls-bench", "--sources", "nokit", "--out", str(tmp_path / "ls")])
    assert not (tmp_path / "ls" / "bench.csv").exists()


# ---- the spec is the only source of the bench's conditions, corners and seeds
def test_bench_conditions_from_spec():
    b = spec.get("bounds.ls_bench")
    sw = spec.get("bounds.swing_frac")
    assert (lb.VDDH, lb.PERIOD, lb.PASS_HI, lb.PASS_LO) == (spec.corner(b["corners"][0]).vpwr_v, b["period_s"],
                                                            sw, round(1 - sw, 12))
    corner = lambda n: (spec.corner(n).section, spec.corner(n).temp_c)
    assert lb.CORNERS == tuple(corner(n) for n in b["corners"])
    assert lb.LITERAL == tuple(corner(n) for n in b["literal_corners"])
    assert lb.VDDL == spec.corner(b["corners"][0]).vddl_v
    assert lb.DCVS_CORNERS == tuple(corner(n) for n in spec.get("studies.dcvs_limit.corners"))
    assert inspect.signature(lb.run_mc_many).parameters["seed0"].default == spec.seed("mc")
    assert inspect.signature(lb.mc_check_many).parameters["seed"].default == spec.seed("mc_check")
    assert f"setseed {spec.seed('mc')}\n" in lb.mc_deck(lb.load_dut(CDL, "lssa_1"), lb.VDDL, 2, spec.seed("mc"))


def _spec_copy(tmp_path: Path, monkeypatch, edit) -> None:
    data = yaml.safe_load((ROOT / "spec.yaml").read_text())
    edit(data)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("OSTRACK_SPEC", str(p))


def test_shifter_corner_must_match_vddh(tmp_path, monkeypatch):
    _spec_copy(tmp_path, monkeypatch, lambda d: d["corners"]["ls_fs_n25C"].update(vpwr_v=1.2))
    with pytest.raises(spec.SpecError, match="ls_fs_n25C"):
        lb.spec_corner("ls_fs_n25C")


# ---- ls-corners: the corner list is the spec targets' list, nothing more or less
def _target(name: str) -> list[tuple[str, float]]:
    t = spec.get(f"targets.{name}")
    out = [(s, float(x)) for s in t.get("sections", []) for x in t.get("temps_c", [])]
    out += [(s, float(x)) for s, x in t.get("also", [])]
    return out + [(spec.corner(n).section, spec.corner(n).temp_c) for n in t.get("corners", [])]


def test_corner_sweep_list_is_the_targets():
    plan = lb.corner_plan()
    ssa = [(c, t) for d, c, t, v, _ in plan if d == "lssa_1"]
    assert sorted(ssa) == sorted(_target("lssa_1_converts")) and len(ssa) == len(set(ssa))
    assert len(ssa) == 16           # 5 sections x 3 temperatures + the literal sf -25 C
    assert {v for d, *_, v, _ in plan if d == "lssa_1"} == {spec.get("targets.lssa_1_converts.vddl_v")}
    dcvs = {(c, t): v for d, c, t, v, _ in plan if d == "lsdcvs_1"}
    assert set(dcvs) == set(_target("lsdcvs_1_converts")) | set(_target("lssa_1_converts"))
    for c in _target("lsdcvs_1_converts"):
        assert dcvs[c] == lb.spec_vddl(spec.get("targets.lsdcvs_1_converts.corners"))


def test_corner_sweep_follows_the_spec(tmp_path, monkeypatch):
    def edit(d):
        d["targets"]["lssa_1_converts"].update(sections=["tt", "ff"], temps_c=[0], also=[["fs", 85]])
    _spec_copy(tmp_path, monkeypatch, edit)
    assert [(c, t) for d, c, t, *_ in lb.corner_plan() if d == "lssa_1"] == [("tt", 0.0), ("ff", 0.0), ("fs", 85.0)]


def _rowfor(**k):
    r = dict(dut="lssa_1", source="t272", corner="sf", temp=-25.0, vddl=0.4, runtime_s=1.0, netlist="n",
             pass_=False, vx_hi_min=1.8, vx_lo_max=1.8, probe="an", vp0=0.0, vp1=-0.05, vp2=0.0, vp3=-0.05,
             td_ns=math.nan, e_fJ=4.5, targets=["lssa_1_converts"])
    r.update(k)
    return r


def test_failure_notes_and_csv_columns(tmp_path):
    # X stuck high, AN never rises: the VDDL inverter's PMOS
    note = lb.failure_note(_rowfor(), 0.4)
    assert "X does not fall" in note and "PMOS" in note and "does not rise" not in note
    # X stuck low although AN swings: the VDDH stage
    note = lb.failure_note(_rowfor(vx_hi_min=0.0, vx_lo_max=0.0, vp1=0.4, vp3=0.4), 0.4)
    assert "X does not rise" in note and "VDDH stage" in note
    assert lb.failure_note(_rowfor(pass_=True), 0.4) == ""
    rows = lb.corner_rows([_rowfor(), _rowfor(pass_=True, corner="tt", temp=27.0, td_ns=450.0, ps_pW=20.0)])
    lb.write_csv(rows, tmp_path / lb.CORNERS_CSV, lb.CORNER_FIELDS)
    got = list(csv.DictReader(open(tmp_path / lb.CORNERS_CSV)))
    # the columns the unmet list (ostrack/unmet.py) filters on
    for k in ("dut", "source", "section", "temp_c", "vddl_v", "pass", "delay_ns", "energy_fJ", "static_pW",
              "note", "runtime_s"):
        assert k in got[0], k
    assert got[0]["pass"] == "False" and got[0]["delay_ns"] == "nan" and got[0]["energy_fJ"] == "nan"
    assert got[1]["pass"] == "True" and float(got[1]["delay_ns"]) == 450.0 and float(got[1]["temp_c"]) == 27.0


def test_input_inverter_node():
    assert lb.input_inverter_node(lb.load_dut(CDL, "lssa_1")) == "AN"
    assert lb.input_inverter_node(lb.load_dut(ROOT / "schematics" / "lsdcvs_1.cdl", "lsdcvs_1")) == "AN"


def test_committed_corner_sweep_matches_the_spec():
    """reports/ls/corners.csv (make ls-corners) holds a row for every planned case of every template."""
    rows = list(csv.DictReader(open(ROOT / "reports" / "ls" / lb.CORNERS_CSV)))
    got = {(r["dut"], r["source"], r["section"], float(r["temp_c"]), float(r["vddl_v"])) for r in rows}
    from ostrack import templates
    for tn in templates.names():
        for d, c, t, v, _ in lb.corner_plan():
            assert (d, tn, c, t, v) in got, (d, tn, c, t, v)
