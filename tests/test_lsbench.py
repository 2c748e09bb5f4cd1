"""Level-shifter bench: the SKY130-sized lssa_1 passes the tt bench, damaged copies fail it."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from ostrack import lsbench as lb

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "schematics" / "lssa_1.cdl"

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and $PDK_ROOT")


def _bench(path: Path, tmp_path: Path, tag: str) -> dict:
    dut = lb.load_dut(path, "lssa_1", label=tag)
    return lb._job((dut, "tt", 27.0, 0.4, lb.MAXSTEP, False, str(tmp_path / tag)))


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
    r = lb._job((good, "tt", 27.0, 0.4, lb.MAXSTEP, False, str(tmp_path / "good")))
    assert "error" not in r and r["pass_"], r
    bad_path = tmp_path / "lssa_1_no_mn1.spice"
    bad_path.write_text(_drop_mn1_pex(good.path.read_text()))
    bad = lb.load_dut(bad_path, good.subckt, label="lssa_1", source="t272")
    r = lb._job((bad, "tt", 27.0, 0.4, lb.MAXSTEP, False, str(tmp_path / "bad")))
    assert "error" not in r, r.get("error")
    assert not r["pass_"], f"extracted lssa_1 without MN1 passed the bench: {r}"


def test_bad_source_is_a_clear_error(tmp_path):
    with pytest.raises(SystemExit, match="neither 'schematic' nor a template"):
        lb.main(["ls-bench", "--sources", "t999", "--out", str(tmp_path / "ls")])
    assert not (tmp_path / "ls" / "bench.csv").exists()
