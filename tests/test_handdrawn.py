"""Hand-drawn cells (tests/cases/handdrawn.py, gdstk, not ostrack's generator): sign-off on
t272, retarget to t408 under sizing="keep", sign-off again; and a damaged copy must fail.

Sign-off is ostrack.verify.signoff: Magic drc(full) + the KLayout deck on the contexts
(between two ostrack taps, abutment array, and on t272 a row mixed with hd cells), and
netgen LVS of the Magic extraction against tests/cases/hand_*.cdl.
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import build, retarget, templates
from ostrack.verify import signoff

HERE = Path(__file__).parent
CASES = HERE / "cases"
T272, T408 = templates.load("t272"), templates.load("t408")

def _handdrawn():
    spec = importlib.util.spec_from_file_location("handdrawn", CASES / "handdrawn.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


HD = _handdrawn()
sys.path.insert(0, str(CASES))
import foreign  # noqa: E402  (tests/cases/foreign: its GDS helpers)
CELLS = list(HD.CELLS)
TAP272, TAP408 = T272.cell_name("tap", 1), T408.cell_name("tap", 1)
quiet = lambda *_: None  # noqa: E731


def _rename408(n: str) -> str:
    return n.replace(T272.library, T408.library, 1)


def _apply_shorts(text: str) -> str:
    """The schematic as Magic extracts a self-tapped cell. A tap ties a body pin to a rail
    ("* shorts: VGND=VNB VPWR=VPB", the convention of ostrack.verify.lvs.devicefree), so the
    layout has ONE port per tied class, and Magic names it by its shortest label (VNB, VPB).
    A 7-port CDL cannot state a short between two ports, so each class is merged here into
    that one name; ports stay in order, duplicates dropped. Netgen still checks every device,
    every net and every remaining port; a layout without the tie would fail (two ports)."""
    classes = []
    for ln in text.splitlines():
        if ln.strip().lower().startswith("* shorts:"):
            classes += [g.split("=") for g in ln.split(":", 1)[1].split()]
    ren = {}
    for c in classes:
        rep = min(c, key=lambda n: (len(n), n))
        ren.update({n: rep for n in c})
    out = []
    for ln in text.splitlines():
        if ln.startswith("*") or not ln.strip():
            out.append(ln)
            continue
        tok = [ren.get(t, t) for t in ln.split()]
        if tok[0].lower() == ".subckt":
            ports = list(dict.fromkeys(tok[2:]))
            tok = tok[:2] + ports
        out.append(" ".join(tok))
    return "\n".join(out) + "\n"


def _signoff(t, bdir: Path, gds: Path, tap: str, schem: Path) -> dict:
    drc = signoff.run_drc(t, bdir, gds=gds, names={**{c: c for c in CELLS}, tap: "tap_1"},
                          log=quiet)
    lvs = signoff.run_lvs(t, bdir, gds=gds, names={c: c for c in CELLS}, log=quiet,
                          schematics=schem)
    return dict(drc=drc, lvs=lvs)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    d = tmp_path_factory.mktemp("hand")
    schem = d / "schematics"
    schem.mkdir()
    for c in CELLS:
        (schem / f"{c}.cdl").write_text(_apply_shorts((CASES / f"{c}.cdl").read_text()))
    HD.write(d / "hand_only.gds")
    build.build_library(T272, d / "lib", ["tap_1"], log=quiet)
    g272 = foreign.merge([d / "hand_only.gds", d / "lib" / T272.library / "gds" / f"{TAP272}.gds"],
                  d / "hand_t272.gds")
    g408 = d / "hand_t408.gds"
    reports = retarget.retarget_gds(g272, T272, T408, g408, sizing="keep", rename=_rename408,
                                    log=quiet)
    res = {"t272": _signoff(T272, d / "b272", g272, TAP272, schem),
           "t408": _signoff(T408, d / "b408", g408, TAP408, schem)}
    return dict(dir=d, schem=schem, g272=g272, g408=g408, reports={r["cell"]: r for r in reports},
                res=res)


def test_cells_are_not_generator_output(work):
    ly = db.Layout()
    ly.read(str(work["g272"]))
    assert sorted(c.name for c in ly.top_cells()) == sorted(CELLS + [TAP272])
    for c in CELLS:
        assert not c.startswith("ostrack_") and "sky130_fd_sc" not in c


@pytest.mark.parametrize("tn", ["t272", "t408"])
def test_drc_clean(work, tn):
    drc = work["res"][tn]["drc"]
    ctxs = {k.split(":")[0] for k in drc}
    assert f"CTX_TAPS_{tn}" in ctxs and f"CTX_ARRAY_{tn}" in ctxs
    dirty = {k: (v["total"], v["rules"]) for k, v in drc.items() if v["total"]}
    assert not dirty, f"{tn} DRC markers: {dirty}"


@pytest.mark.parametrize("tn", ["t272", "t408"])
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(work, tn, cell):
    r = work["res"][tn]["lvs"][cell]
    assert r["match"], f"{tn} {cell}: {r['result']} ({r.get('log')})"


@pytest.mark.parametrize("cell", CELLS)
def test_retarget_keeps_devices(work, cell):
    r = work["reports"][cell]
    assert r["changed"] == [], f"{cell}: resized under sizing=keep: {r['changed']}"
    assert r["area_new"] == pytest.approx(r["width"] * T408.height)
    ly = db.Layout()
    ly.read(str(work["g272"]))
    src = retarget.extract(ly, ly.cell(cell), T272)
    ly2 = db.Layout()
    ly2.read(str(work["g408"]))
    dst = retarget.extract(ly2, ly2.cell(cell), T408)
    key = lambda d: (d.device, d.w, d.l, d.x, d.row)  # noqa: E731
    assert sorted(map(key, src.devices)) == sorted(map(key, dst.devices))
    if cell == "hand_nor2t_1":
        assert len(r["body_ties"]) == 2


# damage: (cell, layer, box of the shape to remove, why)
DAMAGE = [
    ("hand_nand2b_1", (66, 44), (0.995, 1.075, 1.165, 1.245),
     "one B gate contact removed: that gate floats"),
    ("hand_nor2t_1", (66, 44), (0.145, 0.495, 0.315, 0.665),
     "the p-tap contact removed: VNB no longer tied to VGND"),
]


@pytest.mark.parametrize("cell,layer,box,why", DAMAGE, ids=[d[0] for d in DAMAGE])
def test_damaged_copy_fails_lvs_after_retarget(work, tmp_path, cell, layer, box, why):
    """A damaged copy is still a legal input to the retargeter, but its t408 version must
    fail LVS against the same schematic."""
    ly = db.Layout()
    ly.read(str(work["g272"]))
    c = ly.cell(cell)
    li = ly.layer(*layer)
    hit = [s for s in c.shapes(li).each() if s.dbbox() == db.DBox(*box)]
    assert len(hit) == 1, f"{cell}: shape {box} on {layer} not found"
    c.shapes(li).erase(hit[0])
    bad272 = tmp_path / "bad_t272.gds"
    ly.write(str(bad272))
    bad408 = tmp_path / "bad_t408.gds"
    retarget.retarget_gds(bad272, T272, T408, bad408, cells=[cell], log=quiet)
    r = signoff.run_lvs(T408, tmp_path / "b", gds=bad408, names={cell: cell}, log=quiet,
                        schematics=work["schem"])
    assert not r[cell]["match"], f"{cell} ({why}) passed LVS: {r[cell]}"


def test_sizing_fill_is_drc_clean(work, tmp_path):
    """`--sizing fill` grows every strip into the taller t408 band; the result must still be
    DRC clean between taps and in abutment, and every device must have grown (none kept)."""
    out = tmp_path / "fill_t408.gds"
    reps = retarget.retarget_gds(work["g272"], T272, T408, out, sizing="fill", rename=_rename408,
                                 log=quiet)
    by = {r["cell"]: r for r in reps}
    for c in CELLS:
        assert by[c]["changed"], f"{c}: no device resized under sizing=fill"
    drc = signoff.run_drc(T408, tmp_path / "b", gds=out, names={**{c: c for c in CELLS}, TAP408: "tap_1"},
                          log=quiet)
    assert {k.split(":")[0] for k in drc} >= {"CTX_TAPS_t408", "CTX_ARRAY_t408"}
    dirty = {k: (v["total"], v["rules"]) for k, v in drc.items() if v["total"]}
    assert not dirty, f"sizing=fill DRC markers: {dirty}"
