"""Retargeter: a clear error naming the cell and the cause, and no partial output."""
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import build, retarget, templates
from ostrack.cli import main as cli
from ostrack.tech import LAYERS

T272, T408 = templates.load("t272"), templates.load("t408")


@pytest.fixture(scope="module")
def lib272(tmp_path_factory):
    d = tmp_path_factory.mktemp("b")
    build.build_library(T272, d, ["tap_1", "inv_1", "nand2_1", "a21oi_1"], log=lambda *_: None)
    return d / "ostrack_t272" / "ostrack_t272.gds"


def _edit(src: Path, dst: Path, fn):
    ly = db.Layout(); ly.read(str(src))
    fn(ly)
    ly.write(str(dst))
    return dst


def _fails(tmp_path, gds, match, cells=None):
    out = tmp_path / "out.gds"
    with pytest.raises(retarget.RetargetError, match=match):
        retarget.retarget_gds(gds, T272, T408, out, cells=cells, log=lambda *_: None)
    assert not out.exists(), "partial output written"


def test_keeps_devices_and_moves_rails(tmp_path, lib272):
    out = tmp_path / "o.gds"
    reps = retarget.retarget_gds(lib272, T272, T408, out, cells=["ostrack_t272__a21oi_1"],
                                 log=lambda *_: None)
    assert reps[0]["devices"] == 6 and reps[0]["changed"] == []
    ly = db.Layout(); ly.read(str(out))
    c = ly.top_cell()
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    assert abs(b.height() - 4.08) < 1e-9
    src = retarget.extract(*(lambda l: (l, l.cell("ostrack_t272__a21oi_1")))(_load(lib272)), T272)
    dst = retarget.extract(ly, c, T408)
    key = lambda d: (d.device, d.w, d.l, d.x, d.row)
    assert sorted(map(key, src.devices)) == sorted(map(key, dst.devices))


def _load(p):
    ly = db.Layout(); ly.read(str(p)); return ly


def test_fill_grows_devices(tmp_path, lib272):
    reps = retarget.retarget_gds(lib272, T272, T408, tmp_path / "o.gds", cells=["ostrack_t272__inv_1"],
                                 sizing="fill", log=lambda *_: None)
    ws = {c["w_new"] for c in reps[0]["changed"]}
    assert round(T408.ndiff.height, 3) in {round(w, 3) for w in ws}


def test_missing_cell(tmp_path, lib272):
    _fails(tmp_path, lib272, "no cell 'nope'", cells=["nope"])


def test_not_a_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS file at all")
    _fails(tmp_path, bad, "not a readable GDS")


def test_no_boundary(tmp_path, lib272):
    def fn(ly):
        for n in ("areaid.standardc", "prBoundary"):
            ly.cell("ostrack_t272__inv_1").shapes(ly.layer(*LAYERS[n])).clear()
    g = _edit(lib272, tmp_path / "nb.gds", fn)
    _fails(tmp_path, g, "ostrack_t272__inv_1: no areaid.standardc", cells=["ostrack_t272__inv_1"])


def test_unknown_layer(tmp_path, lib272):
    g = _edit(lib272, tmp_path / "ul.gds",
              lambda ly: ly.cell("ostrack_t272__inv_1").shapes(ly.layer(99, 7)).insert(db.Box(0, 0, 100, 100)))
    _fails(tmp_path, g, "unknown layers 99/7", cells=["ostrack_t272__inv_1"])


def test_unrecognised_device(tmp_path, lib272):
    # remove the n implant: the nfet's diffusion has no implant, so no device type
    def fn(ly):
        c = ly.cell("ostrack_t272__inv_1")
        c.shapes(ly.layer(*LAYERS["nsdm"])).clear()
    g = _edit(lib272, tmp_path / "ud.gds", fn)
    _fails(tmp_path, g, "device not recognised", cells=["ostrack_t272__inv_1"])


def test_cannot_fit(tmp_path, lib272):
    # t408 -> t272 with a device taller than the t272 band
    out = tmp_path / "o.gds"
    retarget.retarget_gds(lib272, T272, T408, out, cells=["ostrack_t272__inv_1"], sizing="fill",
                          log=lambda *_: None)
    with pytest.raises(retarget.RetargetError, match="does not fit the n-diffusion band of t272"):
        retarget.retarget_gds(out, T408, T272, tmp_path / "back.gds", log=lambda *_: None)
    assert not (tmp_path / "back.gds").exists()


def test_cli_reports_error(tmp_path, lib272, capsys):
    rc = cli(["retarget", str(lib272), "--from", "t272", "--to", "t999", "--all", "-o", str(tmp_path / "x.gds")])
    assert rc == 2 and "unknown template 't999'" in capsys.readouterr().err


def test_rail_contacts_redrawn_once(tmp_path, lib272):
    """Rail mcons off the target pitch are dropped and redrawn, not doubled (ct.1_b)."""
    def fn(ly):
        c = ly.cell("ostrack_t272__inv_1")
        m = c.shapes(ly.layer(*LAYERS["mcon"]))
        for s in list(m.each()):
            b = s.dbox
            if b.top <= 0.1 or b.bottom >= 2.62:
                m.erase(s); m.insert(b.moved(0.1, 0))
    g = _edit(lib272, tmp_path / "rc.gds", fn)
    out = tmp_path / "o.gds"
    retarget.retarget_gds(g, T272, T408, out, cells=["ostrack_t272__inv_1"], log=lambda *_: None)
    ly = _load(out)
    rail = [s.dbox for s in ly.top_cell().shapes(ly.layer(*LAYERS["mcon"])).each()
            if s.dbox.top <= 0.1 or s.dbox.bottom >= 3.98]
    xs = sorted(round(b.left, 3) for b in rail)
    assert len(xs) == 6 and all(round((x - 0.145) / 0.46, 6) % 1 == 0 for x in xs)
