"""Layouts of the level shifters lssa_1 / lsdcvs_1 (ostrack/cells/shifters.py, double height
on t272): sizes against the schematics, Magic drc(full) + the KLayout deck in double-height
contexts (between taps, an abutment array with the library's logic cells above, below and
beside, shifters abutted and stacked both ways up, and sky130_fd_sc_hd cells beside), the
VDDL strap and rail rules, netgen LVS against schematics/, and the t408 retarget.

verify/contexts.py places single-height rows only; the double-height contexts are built here
(see docs/shifter-layout.md for what the library's context code needs).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import cells as lib
from ostrack import retarget, templates
from ostrack.cells import shifters as S
from ostrack.tech import LAYERS
from ostrack.verify import contexts as C
from ostrack.verify import contexts_dbl as D
from ostrack.verify import kdrc, magic, signoff

ROOT = Path(__file__).resolve().parents[1]
T272, T408 = templates.load("t272"), templates.load("t408")
KEYS = ["lssa_1", "lsdcvs_1"]
LOGIC = D.LOGIC
quiet = lambda *_: None  # noqa: E731



# ----------------------------------------------------------------------------- build
def build_gds(t, path: Path) -> dict:
    """The shifters, the tap, fills and some logic cells in one GDS; {key: cell name}."""
    ly = db.Layout()
    ly.dbu = 0.001
    names = {}
    for k in KEYS:
        names[k] = S.BUILDERS[k](t, ly).name
    for k in ["tap_1", "fill_1", "fill_2", "fill_4"] + LOGIC:
        one = db.Layout()
        one.dbu = 0.001
        c = lib.build(k, t, one)
        ly.create_cell(c.name).copy_tree(c)
        names[k] = c.name
    ly.write(str(path))
    return names


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("shifters")
    gds = d / "cells.gds"
    names = build_gds(T272, gds)
    return d, gds, names


# ----------------------------------------------------------------------------- contexts
from ostrack.verify.contexts_dbl import Placer, _cells  # noqa: E402


def ctx_taps(ly, t, cells):
    return D.ctx_taps(ly, t, cells, KEYS)


def ctx_array(ly, t, cells):
    return D.ctx_array(ly, t, cells, KEYS)


def ctx_hd(ly, t, cells):
    return D.ctx_hd(ly, t, cells, KEYS)


def build_contexts(gds: Path, names: dict, out: Path, hd: bool = True) -> list:
    ly = db.Layout()
    ly.dbu = 0.001
    cells = _cells(ly, gds, names)
    ctxs = [ctx_taps(ly, T272, cells), ctx_array(ly, T272, cells)]
    if hd:
        ctxs.append(ctx_hd(ly, T272, cells))
    ly.write(str(out))
    return [(c, ly.cell(c.top).dbbox()) for c in ctxs]


def run_drc(gds: Path, names: dict, wd: Path, hd: bool = True) -> dict:
    path = wd / "contexts.gds"
    res = {}
    for ctx, bb in build_contexts(gds, names, path, hd):
        m = magic.drc(path, ctx.top, wd / "magic", (bb.left, bb.bottom, bb.right, bb.top))
        k = kdrc.drc(path, ctx.top, wd / "klayout")
        for tool, r in (("magic", m), ("klayout", k)):
            per = {}
            for b in r["boxes"]:
                cell = b[2] if len(b) > 2 else ctx.top
                who = ctx.blame(b[0]) if cell == ctx.top else {cell}
                for w in who or {"(unplaced)"}:
                    per.setdefault(w, {}).setdefault(b[1], 0)
                    per[w][b[1]] += 1
            res[f"{ctx.top}:{tool}"] = dict(total=r["total"], rules=r["rules"], per_cell=per)
    return res


# ----------------------------------------------------------------------------- schematics
def cdl_devices(path: Path) -> dict:
    """{device: (model, total W, L)} from a schematic whose fingers are lines named
    <device><letter> (XMN1a ... XMN1f)."""
    out = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"\s*X(M\w+?)([a-z]?)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)", ln)
        if not m:
            continue
        dev, _, model, w, l = m.groups()
        if dev in out:
            assert out[dev][0] == model and abs(out[dev][2] - float(l)) < 1e-9, ln
            out[dev] = (model, round(out[dev][1] + float(w), 4), float(l))
        else:
            out[dev] = (model, float(w), float(l))
    return out


@pytest.mark.parametrize("key", KEYS)
def test_sizes_match_schematic(key):
    """SIZES (the layout's one place for sizes) against schematics/: model, total W, L."""
    ref = cdl_devices(signoff.SCHEMATICS / f"{key}.cdl")
    assert ref == {k: v for k, v in S.SIZES[key].items()}


@pytest.mark.parametrize("key", KEYS)
def test_geometry(key):
    """Double height on the t272 site grid; VDDL only on one met2 strap over the full width
    at a fixed y, clear of the VGND rail; no via on a VPWR/VGND met1 rail; ports."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = S.BUILDERS[key](T272, ly)
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    assert abs(b.height() - 2 * T272.height) < 1e-9 and b.left == 0 and b.bottom == 0
    n = b.width() / T272.site_width
    assert abs(n - round(n)) < 1e-6
    W, H = b.width(), b.height()
    lay = lambda n: ly.layer(*LAYERS[n])   # noqa: E731
    m2 = db.Region(c.begin_shapes_rec(lay("met2"))).merged()
    s = db.DBox(0, S.strap_y(T272) - S.STRAP_W / 2, W, S.strap_y(T272) + S.STRAP_W / 2)
    assert (db.Region(s.to_itype(ly.dbu)) - m2).is_empty(), "met2 strap over the full width"
    rail_bottom = H - T272.rail_met1_width / 2
    assert rail_bottom - s.top >= 0.14 - 1e-9, "strap keeps m2.2 from a via stack on the VGND rail"
    # nothing else on met2 comes between the strap and the top edge
    above = db.Region(db.DBox(0, s.top, W, H + 1).to_itype(ly.dbu))
    assert (m2 & above).is_empty()
    # every VDDL label on met2, on the strap
    texts = [(sh.text.string, sh.text.position().to_dtype(ly.dbu))
             for sh in c.shapes(lay("met2.label")).each() if sh.is_text()]
    assert [tx for tx, _ in texts] == ["VDDL"] and s.contains(texts[0][1])
    # no via (met1-met2) and no via landing touching a rail's met1
    vias = db.Region(c.begin_shapes_rec(lay("via")))
    for y in (0.0, T272.height, H):
        hw = T272.rail_met1_width / 2
        rail = db.Region(db.DBox(0, y - hw, W, y + hw).to_itype(ly.dbu))
        assert (vias & rail.sized(round(0.14 / ly.dbu))).is_empty(), f"via near the rail at {y}"
    labels = {sh.text.string for L in ("li1.label", "met1.label", "met2.label", "nwell.label", "pwell.label")
              for sh in c.shapes(lay(L)).each() if sh.is_text()}
    assert labels == {"A", "X", "VDDL", "VGND", "VNB", "VPB", "VPWR"}


# ----------------------------------------------------------------------------- sign-off
def test_drc_contexts(built, tmp_path):
    """Zero Magic drc(full) and KLayout-deck markers in every context."""
    _, gds, names = built
    res = run_drc(gds, names, tmp_path)
    bad = {k: v for k, v in res.items() if v["total"]}
    assert not bad, bad


def test_lvs(built, tmp_path):
    _, gds, names = built
    res = signoff.run_lvs(T272, tmp_path, gds=gds, names={names[k]: k for k in KEYS}, log=quiet)
    for k in KEYS:
        assert res[k]["match"], (k, res[k])


def test_lvs_sees_a_finger_width(built, tmp_path):
    """netgen merges the parallel fingers and compares the summed W: a schematic whose MN1
    is 0.5 um narrower in total must fail (so the merge is not a blind pass)."""
    _, gds, names = built
    sch = tmp_path / "sch"
    sch.mkdir()
    text = (signoff.SCHEMATICS / "lssa_1.cdl").read_text()
    bad = re.sub(r"(XMN1a .*?w=)1\.0", r"\g<1>0.5", text, count=1)
    assert bad != text
    (sch / "lssa_1.cdl").write_text(bad)
    res = signoff.run_lvs(T272, tmp_path, gds=gds, names={names["lssa_1"]: "lssa_1"}, log=quiet,
                          schematics=sch)
    assert not res["lssa_1"]["match"]


def test_retarget_t408(built, tmp_path):
    """Double-height shifters retarget (each row mapped, the top one mirrored) and keep every
    device; LVS against the same schematics at t408."""
    _, gds, names = built
    out = tmp_path / "t408.gds"
    reps = retarget.retarget_gds(gds, T272, T408, out, cells=[names[k] for k in KEYS], log=quiet,
                                 rename=lambda n: n.replace("t272", "t408"))
    assert all(r["rows"] == 2 and not r["changed"] for r in reps)
    res = signoff.run_lvs(T408, tmp_path, gds=out,
                          names={names[k].replace("t272", "t408"): k for k in KEYS}, log=quiet)
    for k in KEYS:
        assert res[k]["match"], (k, res[k])


def test_drc_catches_island_too_close(built, tmp_path):
    """A damaged lssa_1 whose VDDL island reaches 0.3 um towards the VPWR nwell must fail
    the tap context (nwell.2a), so a clean context result is not a blind pass."""
    _, gds, names = built
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(names["lssa_1"])
    xL = S.INFO[names["lssa_1"]]["xL"]
    c.shapes(ly.layer(*LAYERS["nwell"])).insert(
        db.DBox(xL + 0.97, T272.nwell.lo, xL + 1.3, 2 * T272.height - T272.nwell.lo))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    path = tmp_path / "ctx.gds"
    out = db.Layout()
    out.dbu = 0.001
    ctx = ctx_taps(out, T272, _cells(out, bad, names))
    out.write(str(path))
    m = magic.drc(path, ctx.top, tmp_path / "m")
    k = kdrc.drc(path, ctx.top, tmp_path / "k")
    assert any("nwell.2a" in r for r in m["rules"]) and k["rules"].get("nwell.2a")


@pytest.mark.parametrize("key", KEYS)
def test_drc_alone(built, tmp_path, key):
    """The cell by itself: the KLayout deck (no tap rules) finds nothing, so no rule depends
    on a neighbour (e.g. an nwell piece narrower than nwell.1 until a neighbour's merges);
    Magic finds only the latch-up tap distance (no substrate tap in the cell, as in every
    library cell but the tap)."""
    _, gds, names = built
    k = kdrc.drc(gds, names[key], tmp_path / "k")
    assert k["total"] == 0, k["rules"]
    m = magic.drc(gds, names[key], tmp_path / "m")
    assert all("LU." in r for r in m["rules"]), m["rules"]
