"""t272 cells beside sky130_fd_sc_hd cells in flipped rows (issue 35, shared case c-hdmix).

The README's statement is tested in its parts: what each cell draws at its corners (every hd
cell hvtp at its VPWR corners and no lvtn, every t272 cell of ours lvtn at its VGND corners and
no hvtp at its VPWR corners), where that predicts a failure (c-hdmix: one corner; a VGND
diagonal: lvtn), and the decks on c-hdmix against the same two rows with one pair of cells
swapped (columns kept), which must be clean. `make hdmix` runs the case, random mixes and
placements that keep the rule through both decks.
"""
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import build, templates
from ostrack.verify import hdmix, kdrc
from ostrack.verify.hdmix import HD, HD_TAP

CASE = Path(__file__).parent / "fixtures" / "c-hdmix"
T = templates.load("t272")
INV = T.cell_name("inv", 1)
HD_INV = HD + "inv_1"


@pytest.fixture(scope="module")
def L(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("hdmix")
    build.build_library(T, tmp, log=lambda *_: None)
    return hdmix.Layout(T, tmp / T.library / f"{T.library}.gds")


def _at(L, name):
    return hdmix.Placed(name, db.DBox(0, 0, *L.size(name)), db.DTrans())


def _corner(L, name, layer, x_side, y):
    """Whether cell `name` draws `layer` just inside its corner (x_side: 0 left, 1 right)."""
    w, _ = L.size(name)
    e = hdmix.EPS
    return hdmix._covers(L, _at(L, name), e if x_side == 0 else w - e, y + (e if y == 0 else -e), layer)


def test_our_cells_lvtn_at_vgnd_corners_no_hvtp_at_vpwr_corners(L):
    singles, doubles = hdmix._library(L)
    assert len(singles) >= 14 and len(doubles) == 2
    H = T.height
    for n in singles:
        for side in (0, 1):
            assert _corner(L, n, "lvtn", side, 0.0), (n, side, "VGND")
            assert not _corner(L, n, "hvtp", side, H), (n, side, "VPWR")
            assert not _corner(L, n, "lvtn", side, H), (n, side, "VPWR")
    for n in doubles:              # VGND at the bottom and the top, VPWR inside
        for side in (0, 1):
            for y in (0.0, 2 * H):
                assert _corner(L, n, "lvtn", side, y) and not _corner(L, n, "hvtp", side, y), (n, side, y)


def test_every_hd_cell_hvtp_at_vpwr_corners_no_lvtn(L):
    src = db.Layout()
    src.read(str(hdmix.kit_gds()))
    area = src.layer(81, 4)
    names = [c.name for c in src.each_cell() if c.name.startswith(HD)
             and abs(c.dbbox_per_layer(area).height() - T.height) < 1e-6]
    assert len(names) > 400
    for n in names:
        for side in (0, 1):
            assert _corner(L, n, "hvtp", side, T.height), n
            assert not _corner(L, n, "lvtn", side, 0.0), n
            assert not _corner(L, n, "hvtp", side, 0.0), n


def test_case_predicts_one_hvtp_corner(L):
    mix = hdmix.place(L, "T_CASE", hdmix.read_case(CASE / "placement.csv"))
    assert hdmix.checkerboards(L, mix) == [(1.84, 2.72, "hvtp")]


def test_vgnd_diagonal_predicts_lvtn(L):
    # rows 1 (flipped) and 2 (as drawn) share VGND at 2H: ours on one diagonal, hd on the other
    items = [(HD_INV, 0.0, 1, False), (INV, 1.38, 1, False), (INV, 0.0, 2, False), (HD_INV, 1.38, 2, False)]
    mix = hdmix.place(L, "T_VGND", items)
    assert hdmix.checkerboards(L, mix) == [(1.38, 2 * T.height, "lvtn")]


def test_just_past_and_just_inside_through_the_deck(L, tmp_path):
    """c-hdmix as it is (past: our cell diagonal to hd) and with row 1's two inner cells
    swapped so that both rows read tap | hd inv_1 | ours | tap (inside: columns kept)."""
    past = hdmix.read_case(CASE / "placement.csv")
    inside = [(n, x, r, f) for n, x, r, f in past if r == 0] + \
        [(n, x, 1, f) for n, x, r, f in past if r == 0]
    mp = hdmix.place(L, "T_PAST", past)
    mi = hdmix.place(L, "T_INSIDE", inside)
    assert hdmix.checkerboards(L, mi) == []
    gds = tmp_path / "pair.gds"
    L.ly.write(str(gds))
    rp = kdrc.drc(gds, "T_PAST", tmp_path / "k")
    ri = kdrc.drc(gds, "T_INSIDE", tmp_path / "k")
    assert rp["rules"] == {"hvtp.1": 2, "hvtp.2": 2}, rp["rules"]
    assert hdmix.compare(hdmix.checkerboards(L, mp), rp["boxes"], mp) == ([], [])
    assert ri["total"] == 0, ri["rules"]


def test_generated_mixes_probe_and_keep(L):
    seen = set()
    for s in hdmix.SEEDS:
        m = hdmix.random_mix(L, s, f"T_R{s}")
        names = {p.name for p in m.placed}
        assert set(hdmix._library(L)[0]) | set(hdmix._library(L)[1]) <= names
        seen |= {p[2] for p in hdmix.checkerboards(L, m)}
    assert seen == {"hvtp", "lvtn"}
    for s in hdmix.KEPT_SEEDS + (7, 11):
        for fn in (hdmix.keeping_mix, hdmix.keeping_rows):
            m = fn(L, s, f"T_K{s}_{fn.__name__}")
            assert hdmix.checkerboards(L, m) == [] and hdmix.mixed_corners(m, T.library) > 0, fn


def test_bad_case_lines_stop_in_one_line(L, tmp_path):
    bad = tmp_path / "p.csv"
    bad.write_text("row,orientation,x_um,cell\n1,R0,0.00,%s\n" % HD_TAP)
    with pytest.raises(SystemExit, match=r"orientation R0 \(rows alternate R0, MX"):
        hdmix.read_case(bad)
    bad.write_text("row,orientation,x_um,cell\n0,R0,0.00,nokit_inv_1\n")
    with pytest.raises(SystemExit, match="nokit_inv_1: not a cell of ostrack_t272"):
        hdmix.place(L, "T_BAD", hdmix.read_case(bad))


def test_overlapping_cells_and_bad_lines_are_refused(L, tmp_path):
    with pytest.raises(SystemExit, match="overlaps"):
        hdmix.place(L, "T_OVL", [(INV, 0.0, 0, False), (HD_INV, 0.46, 0, False)])
    bad = tmp_path / "p.csv"
    bad.write_text("row,orientation,x_um,cell\n0,R0,zero,%s\n" % HD_TAP)
    with pytest.raises(SystemExit, match="line 2: want row, orientation, x_um, cell"):
        hdmix.read_case(bad)
