"""Retargeter: devices from LayoutToNetlist, netlist-verified output, pins on track crossings,
views written together, and a clear error naming the cell and the cause with no partial
output."""
import importlib.util
import hashlib
import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import build, pcells, retarget, templates
from ostrack.cli import main as cli
from ostrack.tech import DEVICES, LAYERS
from ostrack.verify import lefcheck
from ostrack.views import lef

T272, T408 = templates.load("t272"), templates.load("t408")
CASES = Path(__file__).parent / "cases"
INV, NAND, A21, LSSA, TAP = (T272.cell_name(*k.rsplit("_", 1)) for k in
                             ("inv_1", "nand2_1", "a21oi_1", "lssa_1", "tap_1"))
quiet = lambda *_: None  # noqa: E731


@pytest.fixture(scope="module")
def lib272(tmp_path_factory):
    d = tmp_path_factory.mktemp("b")
    build.build_library(T272, d, ["tap_1", "inv_1", "nand2_1", "a21oi_1", "lssa_1"], log=quiet)
    return d / "ostrack_t272" / "ostrack_t272.gds"


@pytest.fixture(scope="module")
def hand272(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("handdrawn", CASES / "handdrawn.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    p = tmp_path_factory.mktemp("h") / "hand.gds"
    mod.write(p)
    return p


def _load(p):
    ly = db.Layout(); ly.read(str(p)); return ly


def _top_names(p):
    ly = _load(p)
    return sorted(c.name for c in ly.top_cells())


def _edit(src: Path, dst: Path, fn):
    ly = _load(src)
    fn(ly)
    ly.write(str(dst))
    return dst


def _fails(tmp_path, gds, match, cells=None, **kw):
    out = tmp_path / "out" / "out.gds"
    with pytest.raises(retarget.RetargetError, match=match):
        retarget.retarget_gds(gds, T272, T408, out, cells=cells, log=quiet, **kw)
    assert not out.parent.exists() or not any(out.parent.iterdir()), "partial output written"


def _dev(ex, row):
    return next(d for d in ex.devices if d.row == row)


# ------------------------------------------------------------- extraction (LayoutToNetlist)
def test_devices_are_the_extracted_netlist(lib272):
    ly = _load(lib272)
    ex = retarget.extract(ly, ly.cell(INV), T272)
    circ = ex.netlist.circuit_by_name(INV)
    l2n = sorted((d.device_class().name, round(d.parameter("W"), 4), round(d.parameter("L"), 4),
                  round(d.trans.disp.x, 4)) for d in circ.each_device())
    assert len(l2n) == 2 and l2n == sorted((d.device, d.w, d.l, d.x) for d in ex.devices)
    n, p = _dev(ex, "n"), _dev(ex, "p")
    assert n.device in DEVICES and DEVICES[n.device]["kind"] == "n" and DEVICES[p.device]["kind"] == "p"
    assert n.nets["G"] == p.nets["G"] == "A"
    assert {n.nets["S"], n.nets["D"]} == {"Y", "VGND"} and {p.nets["S"], p.nets["D"]} == {"Y", "VPWR"}
    assert (n.nets["B"], p.nets["B"]) == ("VNB", "VPB")
    assert ex.pins == {"A": "A", "Y": "Y", "VGND": "VGND", "VPWR": "VPWR"}
    assert retarget.pin_roles(ex) == {"A": "input", "Y": "output", "VGND": "power", "VPWR": "power"}


def test_body_ties_name_their_net(lib272, hand272):
    ly = _load(lib272)
    ties = retarget.extract(ly, ly.cell(TAP), T272).body_ties
    assert len(ties) == 2 and any(t.startswith("n-tap") and t.endswith("-> VPB,VPWR") for t in ties) \
        and any(t.startswith("p-tap") and t.endswith("-> VGND,VNB") for t in ties)
    hl = _load(hand272)
    ties = retarget.extract(hl, hl.cell("hand_nor2t_1"), T272).body_ties
    assert sorted(t.split(" -> ")[1] for t in ties) == ["VGND,VNB", "VPB,VPWR"]


def _gate_box(ly, cell, row):
    d = _dev(retarget.extract(ly, ly.cell(cell), T272), row)
    return db.DBox(d.x - d.l / 2, d.y0, d.x + d.l / 2, d.y0 + d.w)


def test_vt_layer_mix_is_not_a_device(tmp_path, lib272):
    # hvtp over the nfet's gate: no kit device has that flavour
    def fn(ly):
        b = _gate_box(ly, INV, "n")
        ly.cell(INV).shapes(ly.layer(*LAYERS["hvtp"])).insert(b.enlarged(0.18, 0.18))
    g = _edit(lib272, tmp_path / "hv.gds", fn)
    _fails(tmp_path, g, f"cell {INV}: gate at .* no kit device flavour.*device not recognised", cells=[INV])


def test_gate_half_under_lvtn_is_refused(tmp_path, lib272):
    def fn(ly):
        b = _gate_box(ly, INV, "n")
        c = ly.cell(INV)
        lv = c.shapes(ly.layer(*LAYERS["lvtn"]))
        lv.clear()
        lv.insert(db.DBox(b.left - 0.5, b.bottom - 0.2, b.right + 0.5, b.center().y))
    g = _edit(lib272, tmp_path / "lv.gds", fn)
    _fails(tmp_path, g, f"cell {INV}: gate at .* under parts of two Vt flavours", cells=[INV])


def test_strips_must_be_the_extracted_devices(tmp_path, lib272, monkeypatch):
    """The geometry the re-emitter uses and the extracted netlist must agree device by
    device: an extracted W that is not the strip's is refused."""
    orig = retarget.netlist_of

    def skewed(ly, cell):
        l2n, circ, L = orig(ly, cell)
        d = next(circ.each_device())
        d.set_parameter("W", d.parameter("W") + 0.1)
        return l2n, circ, L
    monkeypatch.setattr(retarget, "netlist_of", skewed)
    _fails(tmp_path, lib272, f"cell {INV}: gate at x=.* is not one extracted device", cells=[INV])


# ------------------------------------------------------------- netlist comparison
def test_keeps_devices_and_moves_rails(tmp_path, lib272):
    out = tmp_path / "o.gds"
    reps = retarget.retarget_gds(lib272, T272, T408, out, cells=[A21], log=quiet)
    assert reps[0]["devices"] == 6 and reps[0]["changed"] == [] and reps[0]["netlist"] == "equal"
    ly = _load(out)
    c = ly.top_cell()
    assert c.name == T408.cell_name("a21oi", 1)
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    assert abs(b.height() - 4.08) < 1e-9
    sl = _load(lib272)
    src = retarget.extract(sl, sl.cell(A21), T272)
    dst = retarget.extract(ly, c, T408)
    key = lambda d: (d.device, d.w, d.l, d.x, d.row)  # noqa: E731
    assert sorted(map(key, src.devices)) == sorted(map(key, dst.devices))
    assert retarget.compare_netlists(src, dst) is None


def test_compare_sees_w_and_names(lib272, tmp_path):
    ly = _load(lib272)
    ex = retarget.extract(ly, ly.cell(INV), T272)
    assert retarget.compare_netlists(ex, ex) is None
    d = _dev(ex, "n")
    assert "device" in retarget.compare_netlists(ex, ex, {d.did: d.w + 0.1})
    # the same layout with the input label renamed: same graph, other pin name
    for s in ly.cell(INV).shapes(ly.layer(*LAYERS["li1.label"])).each():
        if s.text_string == "A":
            s.text_string = "Z"
    ren = retarget.extract(ly, ly.cell(INV), T272)
    msg = retarget.compare_netlists(ex, ren)
    assert msg and "A" in msg and "Z" in msg


def test_broken_wire_is_refused(tmp_path, lib272, monkeypatch):
    """A map that translates shapes crossing the upper cut instead of stretching them leaves
    the output strap short of the p row: the netlists differ and nothing is written."""
    orig = retarget._map_polygon
    cut = T272.retarget_cuts[1]

    def broken(p, f, dbu):
        b = p.bbox()
        if b.bottom * dbu < cut < b.top * dbu:
            y = b.bottom * dbu
            return p.moved(0, round((f(y) - y) / dbu))
        return orig(p, f, dbu)
    monkeypatch.setattr(retarget, "_map_polygon", broken)
    _fails(tmp_path, lib272, f"cell {INV}: the retargeted netlist differs from the source .*not written",
           cells=[INV])


def test_wrong_device_emitted_is_refused(tmp_path, lib272, monkeypatch):
    orig = pcells.fet_diffusion

    def narrow(cell, device, w, *a, **k):
        return orig(cell, device, round(w - 0.05, 3), *a, **k)
    monkeypatch.setattr(pcells, "fet_diffusion", narrow)
    _fails(tmp_path, lib272, f"cell {NAND}: the re-emitted devices are not the extracted ones",
           cells=[NAND])


def test_fill_grows_devices(tmp_path, lib272):
    reps = retarget.retarget_gds(lib272, T272, T408, tmp_path / "o.gds", cells=[INV],
                                 sizing="fill", log=quiet)
    ws = {(c["device"], c["w_old"], c["w_new"]) for c in reps[0]["changed"]}
    assert len(reps[0]["changed"]) == 2 and reps[0]["netlist"] == "equal"
    assert round(T408.ndiff.height, 3) in {round(w, 3) for _, _, w in ws}
    assert all(new > old for _, old, new in ws)


# ------------------------------------------------------------- pins on track crossings
def _crossing_in(region: db.Region, t, W, H, dbu) -> bool:
    """Independent check: some li1 x/y track crossing with an mcon-sized box inside."""
    ox, px = t.tracks["li1"]["x"]
    oy, py = t.tracks["li1"]["y"]
    x = ox
    while x < W:
        y = oy
        while y < H:
            b = db.Region(db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085).to_itype(dbu))
            if (b - region).is_empty():
                return True
            y += py
        x += px
    return False


def test_library_pins_on_track_crossings(tmp_path, lib272, hand272):
    extended = {}
    for src, n in ((lib272, "l"), (hand272, "h")):
        out = tmp_path / f"{n}.gds"
        reps = retarget.retarget_gds(src, T272, T408, out, log=quiet)
        extended[n] = {r["new"]: len(r["pins_extended"]) for r in reps}
        ly = _load(out)
        for r in reps:
            assert r["pins_off_track"] == [], (r["new"], r["pins_off_track"])
            c = ly.cell(r["new"])
            pins, _ = lef.pin_shapes(ly, c)
            H = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"])).height()
            for p, role in r["roles"].items():
                if role != "power":
                    assert _crossing_in(pins[p]["li1"], T408, r["width"], H, ly.dbu), (r["new"], p)
    # docs/retarget.md section 4: the library's own t272 pins already cover an li1 crossing and
    # stay on one, so none is extended; the hand-drawn cells' pins (off the x tracks) are
    assert not any(extended["l"].values()), extended["l"]
    assert any(extended["h"].values()), extended["h"]


def _pin_cell(blockers):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("pincase")
    li = ly.layer(*LAYERS["li1"])
    # a t272 pin exactly on the crossing (0.69, 1.19), moved by the middle band (+1.05)
    c.shapes(li).insert(db.DBox(0.605, 2.155, 0.775, 2.325))
    c.shapes(ly.layer(*LAYERS["li1.label"])).insert(db.DText("A", db.DTrans(db.DVector(0.69, 2.24))))
    for b in blockers:
        c.shapes(li).insert(db.DBox(*b))
    return ly, c


def test_pin_extended_onto_crossing():
    ly, c = _pin_cell([])
    assert not _crossing_in(db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li1"]))), T408, 1.38, 4.08, ly.dbu)
    ext, off = retarget.place_pins(ly, c, T408, ["A"], 1.38, 4.08)
    assert off == [] and ext[0]["crossing"] == [0.69, 2.21]
    assert ext[0]["li1_added"] == [0.605, 2.125, 0.775, 2.325]
    pins, _ = lef.pin_shapes(ly, c)
    assert _crossing_in(pins["A"]["li1"], T408, 1.38, 4.08, ly.dbu)


def test_pin_that_cannot_reach_a_crossing_is_reported():
    # other nets' li1 legal (li.3) to the pin but in the way of every extension
    ly, c = _pin_cell([(0.3, 1.70, 1.2, 1.985), (0.3, 2.495, 1.2, 2.8)])
    before = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li1"]))).area()
    ext, off = retarget.place_pins(ly, c, T408, ["A"], 1.38, 4.08)
    assert ext == [] and off == ["A"]
    assert db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li1"]))).area() == before


# ------------------------------------------------------------- CLI and views
def _cli(tmp_path, gds, *args):
    return cli(["retarget", str(gds), "--from", "t272", "--to", "t408", *map(str, args)])


def test_cli_writes_gds_lef_and_report(tmp_path, lib272, capsys):
    out = tmp_path / "o" / "r.gds"
    assert _cli(tmp_path, lib272, "--cell", NAND, "--cell", LSSA, "--cell", TAP, "-o", out) == 0
    names = _top_names(out)
    assert names == sorted(T408.cell_name(*k.rsplit("_", 1)) for k in ("nand2_1", "lssa_1", "tap_1"))
    text = out.with_suffix(".lef").read_text()
    for n in names:
        assert f"MACRO {n}\n" in text
    assert "SITE ostrack408 ;" in text and "SITE ostrack408dbl ;" in text and "PIN VDDL" in text
    assert lefcheck.check(text, out) == []
    rep = json.loads(out.with_suffix(".json").read_text())
    assert [r["cell"] for r in rep["cells"]] == [NAND, LSSA, TAP]
    for r in rep["cells"]:
        assert r["netlist"] == "equal" and r["seconds"] > 0 and r["area_new"] > r["area_old"]
    md = out.with_suffix(".md").read_text()
    assert f"| {NAND} | {T408.cell_name('nand2', 1)} | 5.0048 | 7.5072 |" in md
    assert sorted(p.name for p in out.parent.iterdir()) == ["r.gds", "r.json", "r.lef", "r.md"]


def test_cli_other_names_kept_and_pins_inferred(tmp_path, hand272):
    out = tmp_path / "h.gds"
    assert _cli(tmp_path, hand272, "--all", "-o", out) == 0
    assert _top_names(out) == ["hand_inv3_1", "hand_nand2b_1", "hand_nor2t_1"]
    text = out.with_suffix(".lef").read_text()
    m = lefcheck.parse(text)["hand_nand2b_1"]["pins"]
    assert {"A", "B", "Y", "VPWR", "VGND"} <= set(m)
    blk = text.split("MACRO hand_nand2b_1")[1]
    assert "PIN A\n    DIRECTION INPUT" in blk and "PIN Y\n    DIRECTION OUTPUT" in blk
    assert lefcheck.check(text, out) == []


def test_cli_fill_lists_every_resized_device(tmp_path, lib272):
    out = tmp_path / "f.gds"
    assert _cli(tmp_path, lib272, "--cell", NAND, "--sizing", "fill", "-o", out) == 0
    r = json.loads(out.with_suffix(".json").read_text())["cells"][0]
    assert len(r["changed"]) == r["devices"] == 4
    md = out.with_suffix(".md").read_text()
    for c in r["changed"]:
        assert c["w_new"] != c["w_old"]
        assert f"x={c['x']} {c['w_old']} -> {c['w_new']}" in md


# ------------------------------------------------------------- bad input: one line, exit 2, nothing written
def _no_boundary(ly):
    for n in ("areaid.standardc", "prBoundary"):
        ly.cell(INV).shapes(ly.layer(*LAYERS[n])).clear()


def _no_std_cell(ly):
    for c in list(ly.top_cells()):
        c.delete()
    ly.create_cell("logo").shapes(ly.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))


def _label_off_metal(ly):
    c = ly.cell(INV)
    t = ly.layer(*LAYERS["li1.label"])
    for s in list(c.shapes(t).each()):
        if s.text_string == "A":
            c.shapes(t).erase(s)
    c.shapes(t).insert(db.DText("A", db.DTrans(db.DVector(1.3, 1.2))))   # over no li1


BAD = {
    "missing_cell": (None, ["--cell", "nope"], "no cell 'nope'"),
    "no_boundary": (_no_boundary, ["--cell", INV], f"{INV}: no areaid.standardc or prBoundary"),
    "unknown_layer": (lambda ly: ly.cell(INV).shapes(ly.layer(99, 7)).insert(db.Box(0, 0, 100, 100)),
                      ["--cell", INV], f"{INV}: unknown layers 99/7"),
    "unrecognised_device": (lambda ly: ly.cell(INV).shapes(ly.layer(*LAYERS["nsdm"])).clear(),
                            ["--cell", INV], f"{INV}: diffusion .* no n and p implant: device not recognised"),
    "empty_all": (_no_std_cell, ["--all"], "--all found no standard cell"),
    "label_off_metal": (_label_off_metal, ["--cell", INV], f"{INV}: pin label 'A' at .* is on no li1 shape"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_cli_bad_input(tmp_path, lib272, capsys, case):
    fn, args, msg = BAD[case]
    gds = _edit(lib272, tmp_path / "in.gds", fn) if fn else lib272
    outdir = tmp_path / "out"
    assert _cli(tmp_path, gds, *args, "-o", outdir / "x.gds") == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and err.startswith("ostrack: error:")
    import re
    assert re.search(msg, err), err
    assert not outdir.exists()


def test_cli_cannot_fit(tmp_path, lib272, capsys):
    # t408 -> t272 with a device (grown by fill) taller than the t272 band
    big = tmp_path / "big.gds"
    assert _cli(tmp_path, lib272, "--cell", INV, "--sizing", "fill", "-o", big) == 0
    capsys.readouterr()
    rc = cli(["retarget", str(big), "--from", "t408", "--to", "t272", "--all", "-o", str(tmp_path / "o" / "b.gds")])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1
    assert f"cell {T408.cell_name('inv', 1)}: " in err and "does not fit the n-diffusion band of t272" in err
    assert not (tmp_path / "o").exists()


def test_cli_out_is_a_directory(tmp_path, lib272, capsys):
    d = tmp_path / "d"
    d.mkdir()
    assert _cli(tmp_path, lib272, "--cell", INV, "-o", d) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "is a directory" in err
    assert list(d.iterdir()) == []


def test_cli_out_unwritable(tmp_path, lib272, capsys):
    f = tmp_path / "file"
    f.write_text("x")
    assert _cli(tmp_path, lib272, "--cell", INV, "-o", f / "x.gds") == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "is not a directory" in err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["file"]


def test_cli_not_a_gds(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS file at all")
    assert _cli(tmp_path, bad, "--all", "-o", tmp_path / "o" / "x.gds") == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "not a readable GDS" in err
    assert not (tmp_path / "o").exists()


def test_cli_unknown_template(tmp_path, lib272, capsys):
    rc = cli(["retarget", str(lib272), "--from", "t272", "--to", "nokit", "--all", "-o", str(tmp_path / "x.gds")])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1
    assert "unknown template 'nokit'" in err and str(templates.TEMPLATE_DIR) in err
    assert not (tmp_path / "x.gds").exists()


def test_cli_unknown_kit(tmp_path, lib272, capsys, monkeypatch):
    """$PDK naming no kit: one line naming it (tech.KitError), before any work, nothing written."""
    monkeypatch.setenv("PDK", "nokit")
    rc = cli(["retarget", str(lib272), "--from", "t272", "--to", "t408", "--all", "-o", str(tmp_path / "o" / "x.gds")])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1 and "PDK nokit" in err, err
    assert not (tmp_path / "o").exists()


def test_write_failure_leaves_nothing(tmp_path, lib272, monkeypatch):
    """A failure after the GDS was written (here: the LEF) removes every temporary file."""
    orig = Path.write_text

    def fail_lef(self, *a, **k):
        if self.suffix == ".lef":
            raise OSError(28, "No space left on device")
        return orig(self, *a, **k)
    monkeypatch.setattr(Path, "write_text", fail_lef)
    _fails(tmp_path, lib272, "cannot write .*No space left on device", cells=[INV])
    assert list(tmp_path.iterdir()) == [], "the folder it made is left"


def test_rail_contacts_redrawn_once(tmp_path, lib272):
    """Rail mcons off the target pitch are dropped and redrawn, not doubled (ct.1_b)."""
    def fn(ly):
        c = ly.cell(INV)
        m = c.shapes(ly.layer(*LAYERS["mcon"]))
        for s in list(m.each()):
            b = s.dbox
            if b.top <= 0.1 or b.bottom >= 2.62:
                m.erase(s); m.insert(b.moved(0.1, 0))
    g = _edit(lib272, tmp_path / "rc.gds", fn)
    out = tmp_path / "o.gds"
    retarget.retarget_gds(g, T272, T408, out, cells=[INV], log=quiet)
    ly = _load(out)
    rail = [s.dbox for s in ly.top_cell().shapes(ly.layer(*LAYERS["mcon"])).each()
            if s.dbox.top <= 0.1 or s.dbox.bottom >= 3.98]
    xs = sorted(round(b.left, 3) for b in rail)
    assert len(xs) == 6 and all(round((x - 0.145) / 0.46, 6) % 1 == 0 for x in xs)


def test_cli_build_from_honours_cell(tmp_path, lib272, capsys):
    """`ostrack build -t t408 --from t272 --cell K` retargets those cells only (it used to
    retarget the whole library and ignore --cell); an unknown one is one line, exit 2."""
    out = tmp_path / "b"
    shutil.copytree(lib272.parent, out / "ostrack_t272")
    assert cli(["build", "-t", "t408", "--from", "t272", "-o", str(out), "--cell", "inv_1",
                     "--cell", "tap_1"]) == 0
    assert sorted(p.name for p in (out / "ostrack_t408" / "gds").iterdir()) == \
        ["ostrack_t408__inv_1.gds", "ostrack_t408__tap_1.gds"]
    capsys.readouterr()
    assert cli(["build", "-t", "t408", "--from", "t272", "-o", str(out), "--cell", "nokit_1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no cell nokit_1" in err[0] and not err[0].startswith("ostrack: error: '"), err


# ------------------------------------------------------------- an output that is a file the run reads
def _tree(d: Path) -> dict:
    """{relative path: sha256 or link target} of everything under d (links not followed)."""
    return {str(p.relative_to(d)): (f"-> {os.readlink(p)}" if p.is_symlink() else
                                    hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else "dir")
            for p in sorted(d.rglob("*"))}


def _t408_as(p: Path) -> str:
    p.write_text(T408.source.read_text())
    return f"./{p.name}"


# each: (setup(d, lib) -> argv after the GDS, the input GDS name, what the line names)
SAME = {
    "same_path": (lambda d, g: ["-o", "lib.gds"], "lib.gds", "output GDS lib.gds .* input GDS lib.gds \\(same path\\)"),
    "relative_and_absolute": (lambda d, g: ["-o", d / "lib.gds"], "lib.gds", "\\(same path\\)"),
    "dot_dot": (lambda d, g: ["-o", "nosuch/../lib.gds"], "lib.gds", "\\(same path\\)"),
    "symlink": (lambda d, g: (os.symlink("lib.gds", d / "ln.gds"), ["-o", "ln.gds"])[1], "lib.gds",
                "output GDS ln.gds .* input GDS lib.gds \\(through a symlink\\)"),
    "symlinked_folder": (lambda d, g: (os.symlink(".", d / "here"), ["-o", "here/lib.gds"])[1], "lib.gds",
                         "\\(through a symlink\\)"),
    "hard_link": (lambda d, g: (os.link(g, d / "hl.gds"), ["-o", "hl.gds"])[1], "lib.gds",
                  "output GDS hl.gds .* input GDS lib.gds \\(a hard link\\)"),
    "lef_is_input": (lambda d, g: ["-o", "lib.gds"], "lib.lef", "the LEF lib.lef .* input GDS lib.lef"),
    "json_is_input": (lambda d, g: ["-o", "lib.gds"], "lib.json", "the report lib.json .* input GDS lib.json"),
    "md_is_input": (lambda d, g: ["-o", "lib.gds"], "lib.md", "the report page lib.md .* input GDS lib.md"),
    "template_is_output": (lambda d, g: ["-o", "t.gds", "--to", _t408_as(d / "t.json")], "lib.gds",
                           "the report t.json would overwrite the template t408 t.json"),
}


@pytest.mark.parametrize("case", list(SAME))
def test_cli_refuses_output_over_an_input(tmp_path, lib272, capsys, monkeypatch, case):
    """The issue 40 fault and its kin: an output (OUT.gds or a side file) that is the input
    GDS or a template by any name is refused in one line before any work; nothing changes."""
    setup, name, msg = SAME[case]
    d = tmp_path / "w"
    d.mkdir()
    g = d / name
    shutil.copy(lib272, g)
    monkeypatch.chdir(d)
    extra = setup(d, g)
    before = _tree(d)
    # a case's own --to comes last and wins (argparse)
    assert cli(["retarget", name, "--from", "t272", "--to", "t408", "--all", *map(str, extra)]) == 2
    out, err = capsys.readouterr()
    import re
    assert out == "" and len(err.strip().splitlines()) == 1 and err.startswith("ostrack: error: -o "), err
    assert "would overwrite" in err and re.search(msg, err), err
    assert _tree(d) == before


def test_cli_output_beside_or_named_like_the_input(tmp_path, lib272, capsys, monkeypatch):
    """Just inside the refusal: the input's name in another folder, another name beside it,
    an input whose name is the old temporary name (lib.tmp.gds), a user's lib.tmp.lef, and
    an OUT.gds hard-linked to another file: each written, no input or other file touched."""
    d = tmp_path / "w"
    (d / "o").mkdir(parents=True)
    shutil.copy(lib272, d / "lib.tmp.gds")
    (d / "lib.tmp.lef").write_text("a user's file\n")
    shutil.copy(lib272, d / "other.gds")
    os.link(d / "other.gds", d / "lib.gds")
    monkeypatch.chdir(d)
    before = _tree(d)
    for o in ("o/lib.tmp.gds", "lib2.gds", "lib.gds"):
        assert cli(["retarget", "lib.tmp.gds", "--from", "t272", "--to", "t408", "--cell", INV, "-o", o]) == 0
    after = _tree(d)
    for k in ("lib.tmp.gds", "lib.tmp.lef", "other.gds"):
        assert after[k] == before[k], k
    assert after["lib.gds"] != before["lib.gds"] and _top_names(d / "lib.gds") == [T408.cell_name("inv", 1)]
    made = {f"{p}.{s}" for p in ("o/lib.tmp", "lib2", "lib") for s in ("gds", "lef", "json", "md")}
    assert set(after) == set(before) | made | {"o"}         # no temporary file left
    mask = os.umask(0o22)
    os.umask(mask)
    assert (d / "lib2.lef").stat().st_mode & 0o777 == 0o666 & ~mask


def test_two_outputs_one_file(tmp_path):
    """OUT.lef a symlink to OUT.json: the two outputs are one file, refused before writing."""
    from ostrack import outfiles
    os.symlink("o.json", tmp_path / "o.lef")
    outs = {"LEF": tmp_path / "o.lef", "report": tmp_path / "o.json"}
    with pytest.raises(outfiles.OutputError, match="the LEF .* and the report .* are one file"):
        outfiles.check({}, outs, "-o o.gds")
    outfiles.check({}, {"LEF": tmp_path / "p.lef", "report": tmp_path / "p.json"}, "-o p.gds")


def test_build_from_refuses_its_source_folder(tmp_path, lib272, capsys):
    """`build -t T --from T`, or a target library folder that is a symlink to the source's,
    would rewrite the source library: one line, exit 2, the tree unchanged."""
    out = tmp_path / "b"
    shutil.copytree(lib272.parent, out / "ostrack_t272")
    before = _tree(out)
    assert cli(["build", "-t", "t272", "--from", "t272", "-o", str(out)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "would overwrite the source library ostrack_t272" in err[0] and "(same path)" in err[0]
    os.symlink("ostrack_t272", out / "ostrack_t408")
    before = _tree(out)
    assert cli(["build", "-t", "t408", "--from", "t272", "-o", str(out)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "(through a symlink)" in err[0], err
    assert _tree(out) == before
