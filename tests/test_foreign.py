"""Cells drawn by others (tests/cases/foreign/: hd-abutting 2.72 um cells drawn by scripts of
their own, plain svt nfets or mixed flavours): each is DRC clean (Magic drc(full) and the
KLayout deck) and LVS clean at 2.72 um between taps, in an abutment array and in a row with
hd cells; its retarget to t408 is DRC clean between taps and in an abutment array with the
library's own single-height cells (mixed Vt on both sides, every other row flipped) and LVS
clean against the same hand-written schematic. Also: the refusals, independence from how
shapes are cut up, the Vt scheme's bounds (ostrack/vt.py) just inside and just past, and
reports/retarget-foreign.md against what was measured here."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ostrack import build, retarget, templates, vt
from ostrack.tech import LAYERS, rule
from ostrack.verify import signoff

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import foreign  # noqa: E402

T272, T408 = templates.load("t272"), templates.load("t408")
CELLS = foreign.cells()
MODS = foreign.modules()
REFUSED = [n for n in MODS if n not in CELLS]
TAP272, TAP408 = T272.cell_name("tap", 1), T408.cell_name("tap", 1)
quiet = lambda *_: None  # noqa: E731

# what the foreign set must exercise (issue "cells drawn by others"): keyword -> in FEATURES
REQUIRED = ["svt nfet", "Magic-style rails", "cut into pieces", "odd-nm W", "hd-style li1 pins",
            "met1 wiring", "met2 wiring", "several diffusion strips", "odd finger count",
            "shared diffusion", "broken diffusion", "self-tapped", "poly jog",
            "internal well or implant edges", "mixed nfet flavours", "mixed pfet flavours"]


def _lib408(d: Path) -> Path:
    """The library's t408 GDS as `make` builds it (retargeted from t272), built here if the
    checkout has not been built."""
    g = ROOT / "build" / T408.library / f"{T408.library}.gds"
    if g.exists():
        return g
    build.build_library(T272, d, log=quiet)
    build.retarget_library(T272, T408, d, log=quiet)
    return d / T408.library / f"{T408.library}.gds"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    d = tmp_path_factory.mktemp("foreign")
    foreign.write(d / "foreign.gds", CELLS)
    build.build_library(T272, d / "lib", ["tap_1"], log=quiet)
    g272 = foreign.merge([d / "foreign.gds", d / "lib" / T272.library / "gds" / f"{TAP272}.gds"],
                  d / "foreign_t272.gds")
    own = {c: c for c in CELLS}
    # at 2.72 um: between two taps and in a row with hd cells. No t272 abutment array of the
    # set: hd's convention (an hvtp band to the p half's edges in every cell) and cells
    # without hvtp meet corner to corner in flipped rows (hvtp.1/hvtp.2), which is t272's, not
    # the cells', limit (docs/templates.md); their t408 retarget is checked in an array below
    r272 = dict(drc=signoff.run_drc(T272, d / "b272", gds=g272, names={**own, TAP272: "tap_1"}, log=quiet,
                                    which=("taps", "hd")),
                lvs=signoff.run_lvs(T272, d / "b272", gds=g272, names=own, log=quiet,
                                    schematics=foreign.HERE))
    g408 = d / "foreign_t408.gds"
    reps = retarget.retarget_gds(g272, T272, T408, g408, cells=CELLS, log=quiet)
    lib408 = _lib408(d / "lib408")
    libcells = foreign.library_cells(lib408, T408)
    mixed = foreign.merge([g408, lib408], d / "foreign_t408_lib.gds",
                   keep=lambda n: n in own or n in libcells)
    r408 = dict(drc=signoff.run_drc(T408, d / "b408", gds=mixed, names={**own, **libcells}, log=quiet),
                lvs=signoff.run_lvs(T408, d / "b408", gds=mixed, names=own, log=quiet,
                                    schematics=foreign.HERE))
    return dict(dir=d, g272=g272, g408=g408, reports={r["cell"]: r for r in reps},
                res={"t272": r272, "t408": r408}, libcells=libcells)


# ---------------------------------------------------------------------- the set itself
def test_set_covers_the_brief():
    assert len(CELLS) >= 10, CELLS
    feats = " | ".join(f for m in MODS.values() for f in m.FEATURES)
    missing = [k for k in REQUIRED if k.lower() not in feats.lower()]
    assert not missing, f"no foreign cell exercises: {missing}"
    devs = {d for n in CELLS for d in MODS[n].DEVICES}
    assert devs == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
                    "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"}, devs
    for n in CELLS:
        assert not n.startswith("ostrack_") and "sky130_fd_sc" not in n
        assert foreign.schematic(n).exists(), f"{n}: no hand-written schematic"
    assert any("nfet_01v8" in d and "lvt" not in d for n in CELLS for d in MODS[n].DEVICES)


def test_devices_are_the_declared_ones(work):
    """Every cell extracts to the devices its module declares (nothing unrecognised)."""
    ly = db.Layout()
    ly.read(str(work["g272"]))
    for n in CELLS:
        ex = retarget.extract(ly, ly.cell(n), T272)
        assert {d.device for d in ex.devices} == set(MODS[n].DEVICES), n


# ---------------------------------------------------------------------- sign-off at 2.72 um
@pytest.mark.parametrize("tn", ["t272", "t408"])
def test_drc_clean(work, tn):
    drc = work["res"][tn]["drc"]
    ctxs = {k.split(":")[0] for k in drc}
    want = {"CTX_TAPS_t272", "CTX_HD_t272"} if tn == "t272" else {"CTX_TAPS_t408", "CTX_ARRAY_t408"}
    assert ctxs >= want, ctxs
    for tool in ("magic", "klayout"):
        assert any(k.endswith(":" + tool) for k in drc), f"{tool} did not run"
    dirty = {k: (v["total"], v["per_cell"]) for k, v in drc.items() if v["total"]}
    assert not dirty, f"{tn} DRC markers: {dirty}"


def test_t408_array_mixes_with_the_library(work):
    """The t408 abutment array holds the library's own single-height cells (lvt nfets under
    the band, svt pfets) next to the foreign ones (svt nfets in notches, hvt/lvt islands)."""
    keys = set(work["libcells"].values())
    assert {"inv_1", "nand2_1", "tap_1", "fill_1", "a21oi_1"} <= keys, keys


@pytest.mark.parametrize("tn", ["t272", "t408"])
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(work, tn, cell):
    r = work["res"][tn]["lvs"][cell]
    assert r["match"], f"{tn} {cell}: {r['result']} ({r.get('log')})"


@pytest.mark.parametrize("cell", CELLS)
def test_retarget_keeps_devices(work, cell):
    r = work["reports"][cell]
    assert r["netlist"] == "equal" and r["changed"] == []
    # every signal pin reaches a li1 track crossing of t408 (straight or with one bend)
    assert r["pins_off_track"] == [], r["pins_off_track"]
    assert r["area_new"] == pytest.approx(r["width"] * T408.height)
    src, dst = db.Layout(), db.Layout()
    src.read(str(work["g272"]))
    dst.read(str(work["g408"]))
    a = retarget.extract(src, src.cell(cell), T272)
    b = retarget.extract(dst, dst.cell(cell), T408)
    key = lambda d: (d.device, d.w, d.l, d.x, d.row)  # noqa: E731
    assert sorted(map(key, a.devices)) == sorted(map(key, b.devices))


# ---------------------------------------------------------------------- refusals, decomposition
@pytest.mark.parametrize("cell", REFUSED)
def test_refused_in_one_line(tmp_path, cell):
    g = tmp_path / "in.gds"
    foreign.write(g, [cell])
    out = tmp_path / "o" / "out.gds"
    p = subprocess.run([sys.executable, "-m", "ostrack", "retarget", str(g), "--from", "t272", "--to", "t408",
                        "-o", str(out)], capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    assert f"cell {cell}: " in lines[0] and MODS[cell].REFUSED in lines[0], lines[0]
    assert not (tmp_path / "o").exists()


def _merged_copy(src: Path, dst: Path) -> Path:
    """The same geometry with every layer merged into as few polygons as possible."""
    ly = db.Layout()
    ly.read(str(src))
    for c in ly.each_cell():
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            texts = [s.text for s in sh.each() if s.is_text()]
            r = db.Region(sh).merged()
            sh.clear()
            sh.insert(r)
            for t in texts:
                sh.insert(t)
    ly.write(str(dst))
    return dst


def test_verdict_does_not_depend_on_decomposition(work, tmp_path):
    """fx_inv_1 is written as Magic writes cells (rails and straps in pieces); the same geometry
    merged into whole polygons retargets to the same geometry."""
    cell = "fx_inv_1"
    assert cell in CELLS
    merged = _merged_copy(work["g272"], tmp_path / "merged.gds")
    out = tmp_path / "m408.gds"
    retarget.retarget_gds(merged, T272, T408, out, cells=[cell], log=quiet)
    a, b = db.Layout(), db.Layout()
    a.read(str(work["g408"]))
    b.read(str(out))
    for li in a.layer_indexes():
        info = a.get_info(li)
        lb = b.find_layer(info)
        ra = db.Region(a.cell(cell).begin_shapes_rec(li))
        rb = db.Region(b.cell(cell).begin_shapes_rec(lb)) if lb is not None else db.Region()
        assert (ra ^ rb).is_empty(), f"{info}: pieces and merged differ"


def test_odd_nm_widths_are_recognised(work):
    ly = db.Layout()
    ly.read(str(work["g272"]))
    ws = {d.w for n in CELLS for d in retarget.extract(ly, ly.cell(n), T272).devices}
    assert {0.645, 0.985} <= ws, sorted(ws)


# ---------------------------------------------------------------------- the Vt scheme's bounds
def _strip(row, dev, x0, y0, x1, y1, gates):
    return (row, dev, db.DBox(x0, y0, x1, y1), gates)


NLVT, NSVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
PSVT, PHVT, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"


def _layers(strips, width=4.6):
    return vt.layers(T408, width, strips, 0.001, "probe")


@pytest.mark.parametrize("dx,ok", [(0.0, True), (-0.005, False)])
def test_lvt_svt_gate_distance(dx, ok):
    """An lvt and an svt nfet side by side: lvtn.4b + lvtn.3a_layer (0.36) between the gates
    passes, 5 nm less fails (the notch would eat the lvt gate's enclosure)."""
    floor = vt.svt_floor(T408)
    d = rule("lvtn.4b") + rule("lvtn.3a_layer") + dx
    g1 = 1.5                                  # lvt gate centre, L 0.15
    g2 = round(g1 + 0.075 + d + 0.075, 3)     # svt gate centre: d between the gate edges
    strips = [_strip("n", NLVT, g1 - 0.4, floor, g1 + 0.2, floor + 0.5, [(g1, 0.15)]),
              _strip("n", NSVT, g2 - 0.2, floor, g2 + 0.4, floor + 0.5, [(g2, 0.15)])]
    if ok:
        r = _layers(strips)
        assert not r["lvtn"].is_empty()
    else:
        with pytest.raises(vt.VtError, match="lvtn.4b"):
            _layers(strips)


@pytest.mark.parametrize("dy,ok", [(0.0, True), (-0.005, False)])
def test_svt_floor(dy, ok):
    """A non-lvt nfet under the band: its diffusion at svt_floor (lvtn.1a + lvtn.3a_layer)
    passes, 5 nm lower fails."""
    y0 = round(vt.svt_floor(T408) + dy, 3)
    strips = [_strip("n", NSVT, 1.0, y0, 1.8, y0 + 0.5, [(1.4, 0.15)])]
    if ok:
        r = _layers(strips)
        notch = db.Region(db.DBox(1.4 - 0.075 - rule("lvtn.3a_layer"), rule("lvtn.1a"), 1.4 + 0.075
                                  + rule("lvtn.3a_layer"), vt.band_top(T408)).to_itype(0.001))
        assert (r["lvtn"] & notch).is_empty()
        assert r["lvtn"].width_check(round(rule("lvtn.1a") / 0.001)).count() == 0
    else:
        with pytest.raises(vt.VtError, match="below"):
            _layers(strips)


@pytest.mark.parametrize("edge,dy,ok", [("hi", 0.0, True), ("hi", 0.005, False),
                                         ("lo", 0.0, True), ("lo", -0.005, False)])
def test_p_window(edge, dy, ok):
    """An hvt pfet's diffusion at the window's top (half of hvtp.2 + hvtp.3 under VPWR) or
    bottom (lvtn.9 + hvtp.3 above the n band) passes; 5 nm past either fails."""
    lo, hi = vt.p_window(T408)
    y0, y1 = (round(hi - 0.5 + dy, 3), round(hi + dy, 3)) if edge == "hi" else (round(lo + dy, 3), round(lo + 0.5 + dy, 3))
    strips = [_strip("p", PHVT, 1.0, y0, 1.8, y1, [(1.4, 0.15)])]
    if ok:
        assert not _layers(strips)["hvtp"].is_empty()
    else:
        with pytest.raises(vt.VtError, match="outside"):
            _layers(strips)


@pytest.mark.parametrize("dx,ok", [(0.0, True), (-0.005, False)])
def test_lvt_hvt_pfet_distance(dx, ok):
    """An hvt and an lvt pfet side by side: 0.74 um between their gates (hvtp.3 + lvtn.9 +
    lvtn.4b, Magic's lvtn.9) passes, 5 nm less fails."""
    lo, _ = vt.p_window(T408)
    d = rule("lvtn.4b") * 2 + rule("lvtn.9") + dx
    g1, l2 = 1.2, 0.35
    g2 = round(g1 + 0.075 + d + l2 / 2, 3)
    strips = [_strip("p", PHVT, 0.9, lo, g1 + 0.3, lo + 0.6, [(g1, 0.15)]),
              _strip("p", PLVT, g2 - 0.45, lo, g2 + 0.5, lo + 0.6, [(g2, l2)])]
    if ok:
        r = _layers(strips)
        assert not r["hvtp"].is_empty() and not r["lvtn"].is_empty()
    else:
        with pytest.raises(vt.VtError, match="lvtn.9"):
            _layers(strips)


@pytest.mark.parametrize("gap,reaches", [(rule("lvtn.1a") - 0.005, True), (rule("lvtn.1a"), False)])
def test_notch_reaches_the_edge_when_close(gap, reaches):
    """A notch whose side comes closer than lvtn.1a to the cell edge runs to the edge (no
    sliver of lvtn narrower than lvtn.1a there); at lvtn.1a it stops."""
    m, l = rule("lvtn.3a_layer"), 0.15
    gx = round(gap + m + l / 2, 3)
    strips = [_strip("n", NSVT, gx - 0.25, vt.svt_floor(T408), gx + 0.4, vt.svt_floor(T408) + 0.5,
                     [(gx, l)])]
    r = _layers(strips)
    corner = db.Region(db.DBox(0, rule("lvtn.1a") + 0.01, 0.01, rule("lvtn.1a") + 0.02).to_itype(0.001))
    assert (r["lvtn"] & corner).is_empty() == reaches


def test_cell_map_bounds():
    """cell_map: hvt pfets spanning exactly the p window retarget; 5 nm more is refused in one
    line naming the cell and the rules."""
    lo, hi = vt.p_window(T408)
    span = round(hi - lo, 3)

    def ex(extra):
        s = retarget.Strip("p", PHVT, db.DBox(0.3, 1.485, 1.0, round(1.485 + span + extra, 3)), [(0.65, 0.15)])
        return SimpleNamespace(strips=[s], name="probe")
    f, shifts = retarget.cell_map(ex(0.0), T272, T408)
    assert shifts[3] <= shifts[4]
    with pytest.raises(retarget.RetargetError, match=r"cell probe: .*hvtp"):
        retarget.cell_map(ex(0.005), T272, T408)


# ---------------------------------------------------------------------- the report
def _measured(gds: Path, cell: str) -> tuple:
    """(area um2 from areaid.standardc, lowest n-diffusion bottom, highest p-diffusion top),
    read from the layout itself (not from the retargeter's report)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    diff = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["diff"]))).merged()
    nw = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["nwell"]))).merged()
    n = [p.bbox() for p in (diff - nw).each()]
    pp = [p.bbox() for p in (diff & nw).each()]
    return (round(b.width() * b.height(), 4), round(min(q.bottom for q in n) * ly.dbu, 4),
            round(max(q.top for q in pp) * ly.dbu, 4))


def test_report_matches(work):
    """reports/retarget-foreign.md (make retarget-foreign): every cell, its areas and how far
    its n and p bands moved, each compared with what the layouts written here measure."""
    text = (ROOT / "reports" / "retarget-foreign.md").read_text()
    s_top = round(T408.height - T272.height, 4)
    for n in CELLS:
        row = next((ln for ln in text.splitlines() if ln.startswith(f"| {n} |")), None)
        assert row, f"{n} not in reports/retarget-foreign.md"
        cols = [c.strip() for c in row.strip("|").split("|")]
        a272, n272, p272 = _measured(work["g272"], n)
        a408, n408, p408 = _measured(work["g408"], n)
        assert (float(cols[3]), float(cols[4])) == pytest.approx((a272, a408), abs=1e-4), row
        dn, dp = (float(v) for v in cols[5].split(","))
        assert dn == pytest.approx(n408 - n272, abs=1e-4), (n, dn, n408 - n272)
        assert dp == pytest.approx(p408 - p272 - s_top, abs=1e-4), (n, dp, p408 - p272 - s_top)


def test_damaged_copy_fails_lvs_after_retarget(work, tmp_path):
    """A damaged copy (fx_inv_1's VGND contact removed: the nfet's source floats) is still a
    legal input and retargets, but its t408 version fails LVS against the same schematic."""
    cell = "fx_inv_1"
    ly = db.Layout()
    ly.read(str(work["g272"]))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS["licon1"])
    hit = [s for s in c.shapes(li).each() if s.dbbox() == db.DBox(0.39, 0.295, 0.56, 0.465)]
    assert len(hit) == 1
    c.shapes(li).erase(hit[0])
    bad272 = tmp_path / "bad_t272.gds"
    ly.write(str(bad272))
    bad408 = tmp_path / "bad_t408.gds"
    retarget.retarget_gds(bad272, T272, T408, bad408, cells=[cell], log=quiet)
    r = signoff.run_lvs(T408, tmp_path / "b", gds=bad408, names={cell: cell}, log=quiet,
                        schematics=foreign.HERE)
    assert not r[cell]["match"], r[cell]


def test_library_cells_need_no_relayout(tmp_path):
    """Our own single-height cells (lvt nfets under the band, svt pfets) need neither a lift
    nor a notch nor an island: cell_map gives the plain three-band map and vt.layers the bare
    band, so their t408 layout is what it was (the committed LEF and the Liberty's PEX hashes,
    checked by make viewcheck and make libcheck, say the same)."""
    g = ROOT / "build" / T272.library / f"{T272.library}.gds"
    if not g.exists():
        build.build_library(T272, tmp_path, log=quiet)
        g = tmp_path / T272.library / f"{T272.library}.gds"
    ly = db.Layout()
    ly.read(str(g))
    _, (s_n, s_g, s_p) = retarget.band_map(T272, T408)
    seen = 0
    for n, k in foreign.library_cells(g, T272).items():
        ex = retarget.extract(ly, ly.cell(n), T272)
        _, shifts = retarget.cell_map(ex, T272, T408)
        assert shifts == (0.0, s_n, s_g, s_p, s_p), (k, shifts)
        w = ex.width
        strips = [(s.row, s.device, db.DBox(s.box.left, s.box.bottom + (s_n if s.row == "n" else s_p),
                                            s.box.right, s.box.top + (s_n if s.row == "n" else s_p)),
                   list(s.gates)) for s in ex.strips]
        r = vt.layers(T408, w, strips, 0.001, n)
        band = db.Region(db.DBox(0, 0, w, vt.band_top(T408)).to_itype(0.001))
        assert (r["lvtn"] ^ band).is_empty() and r["hvtp"].is_empty(), k
        seen += 1
    assert seen >= 15
