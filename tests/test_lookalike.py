"""The kit look-alike check: a kit cell renamed into our library, the same moved 5 nm with a
shape added, and a kit inv_1 stretched to the t408 height are each found; our cells are not."""
import klayout.db as db
import pytest

from ostrack import build, templates
from ostrack.verify import damage, lookalike


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lookalike")
    t = templates.load("t272")
    build.build_library(t, tmp, ["inv_1", "nand2_1", "tap_1"], log=lambda *_: None)
    return t, tmp / "ostrack_t272" / "ostrack_t272.gds"


def _with_copies(gds, out, copies):
    ly = db.Layout()
    ly.read(str(gds))
    for name, (kit_cell, fn) in copies.items():
        c = damage.kit_copy(ly, name, kit_cell)
        if fn:
            fn(ly, c)
    ly.write(str(out))
    return out


def test_copies_are_caught_and_ours_pass(ours, tmp_path):
    t, gds = ours
    copies = {"ostrack_t272__inv_9": ("sky130_fd_sc_hd__inv_1", None),
              "ostrack_t272__nand2_9": ("sky130_fd_sc_hd__nand2_1",
                                        lambda ly, c: damage.shift_and_add(ly, c, 0.005)),
              "ostrack_t272__inv_8": ("sky130_fd_sc_hd__inv_1",
                                      lambda ly, c: damage.stretch_rows(ly, c, 4.08))}
    bad = _with_copies(gds, tmp_path / "bad.gds", copies)
    ours_ = ["ostrack_t272__inv_1", "ostrack_t272__nand2_1", "ostrack_t272__tap_1"]
    r = lookalike.compare_detail(bad, ours_ + list(copies), row_um=t.height)
    assert r["ostrack_t272__inv_9"]["lookalike"] and r["ostrack_t272__inv_9"]["closest"] == "sky130_fd_sc_hd__inv_1"
    assert max(r["ostrack_t272__inv_9"]["score"][L] or 0 for L in lookalike.XOR_LAYERS) == 0
    shifted = r["ostrack_t272__nand2_9"]
    assert shifted["lookalike"] and shifted["closest"] == "sky130_fd_sc_hd__nand2_1"
    assert 0 < max(v for v in shifted["score"].values() if v is not None) < lookalike.lookalike_max()
    assert r["ostrack_t272__inv_8"]["lookalike"] and r["ostrack_t272__inv_8"]["closest"] == "sky130_fd_sc_hd__inv_1"
    for n in ours_:
        assert not r[n]["lookalike"], r[n]
        assert r[n]["candidates"] > 0            # compared with kit cells of its width, not vacuous
    assert lookalike.compare(bad, ["ostrack_t272__inv_9"])["ostrack_t272__inv_9"].startswith("fail: looks like")


def test_stretched_copy_is_taller_and_banding_restores_it(tmp_path):
    ly = db.Layout()
    c = damage.kit_copy(ly, "x", "sky130_fd_sc_hd__inv_1")
    damage.stretch_rows(ly, c, 4.08)
    assert abs(damage.cell_box(ly, c).height() - 4.08) < 1e-6
    kit = db.Layout()
    kit.read(str(lookalike.kit_gds()))
    W, mine = lookalike.rows(ly, c, 4.08)
    _, ref = lookalike.rows(kit, kit.cell("sky130_fd_sc_hd__inv_1"), 2.72)
    assert all((v or 0) == 0 for v in lookalike.score(mine, ref).values())
    # the same copy without the row banding differs: the check is not blind to height
    full = db.Region(db.RecursiveShapeIterator(ly, c, ly.layer(66, 20)))
    kfull = db.Region(db.RecursiveShapeIterator(kit, kit.cell("sky130_fd_sc_hd__inv_1"), kit.layer(66, 20)))
    assert not (full ^ kfull).is_empty()
