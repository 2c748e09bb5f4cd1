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
