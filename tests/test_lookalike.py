"""The kit look-alike XOR finds a kit cell renamed into our library, and passes our own."""
import klayout.db as db

from ostrack import build, templates
from ostrack.verify import lookalike


def test_renamed_kit_cell_is_caught(tmp_path):
    t = templates.load("t272")
    build.build_library(t, tmp_path, ["inv_1", "nand2_1"], log=lambda *_: None)
    gds = tmp_path / "ostrack_t272" / "ostrack_t272.gds"
    ly = db.Layout(); ly.read(str(gds))
    kit = db.Layout(); kit.read(str(lookalike.kit_gds()))
    fake = ly.create_cell("ostrack_t272__inv_9")          # a kit cell under our name
    fake.copy_tree(kit.cell("sky130_fd_sc_hd__inv_1"))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    r = lookalike.compare(bad, ["ostrack_t272__inv_1", "ostrack_t272__nand2_1", "ostrack_t272__inv_9"])
    assert r["ostrack_t272__inv_9"] == "fail: equals sky130_fd_sc_hd__inv_1"
    assert r["ostrack_t272__inv_1"].startswith("pass") and r["ostrack_t272__nand2_1"].startswith("pass")
