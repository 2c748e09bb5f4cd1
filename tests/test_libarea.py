"""Liberty cell area against the layout and the LEF (issue 52, ostrack/verify/libarea.py).

Every committed file agrees with the GDS built from source and the committed LEF; the issue's
input (t408 buf_1 at 18.768 um2 in each file that holds it, digests re-made by the project's own
`stamp`) passes the digests and fails here, naming file, cell and both numbers; other damages
(a physical cell one grid step wider, the area removed or rounded, a second group, a LEF SIZE
or an areaid that disagrees, a t272 file) fail too; the pairs on each side of the bound are
caught in every file, and a judge that drifted (the bound 10x, one side only) leaves one not
caught; the check loads none of the writers' code; bad input is one line.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ostrack import libchar
from ostrack import spec as pspec
from ostrack.tech import LAYERS
from ostrack.verify import libarea

ROOT = Path(__file__).resolve().parents[1]
FILES = sorted(ROOT.glob("libs/*/lib/*.lib"))
REL = float(pspec.get("bounds.lib_area.rel"))


def _lib(f: Path) -> str:
    return f.name.split("__")[0]


def gds(lib: str) -> Path:
    return ROOT / "build" / lib / f"{lib}.gds"


def lef(lib: str) -> Path:
    return ROOT / "libs" / lib / "lef" / f"{lib}.lef"


def _probs(f: Path, g: Path | None = None, l: Path | None = None) -> list[str]:
    return [m for _c, m in libarea.problems(f, g or gds(_lib(f)), l or lef(_lib(f)))[0]]


def test_files_are_there():
    assert len(FILES) == 12 and all(gds(_lib(f)).exists() for f in FILES)


@pytest.mark.parametrize("f", FILES, ids=lambda p: p.name)
def test_every_committed_file_agrees(f):
    probs, rows = libarea.problems(f, gds(_lib(f)), lef(_lib(f)))
    assert probs == [] and rows, probs
    # every cell group of the file was judged, against both numbers
    assert len(rows) == f.read_text().count("\n  cell (")
    assert all(r["layout"] and r["lef"] for r in rows)


def test_the_issue_case_passes_the_digests_and_fails_here(tmp_path):
    """Issue 52's input: buf_1's area doubled in every t408 file that holds it, its digest
    re-made by `python -m ostrack.libchar stamp -t t408` (digest lines removed first)."""
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "libs", root / "libs")
    cell = "ostrack_t408__buf_1"
    edited = []
    for f in sorted((root / "libs" / "ostrack_t408" / "lib").glob("*.lib")):
        text = f.read_text()
        if f'cell ("{cell}")' not in text:
            continue
        text = libarea.plant(text, cell, 18.768)
        have = libchar.parse_header(text)
        f.write_text(libchar.with_digests(text, {k: v for k, v in have["outputs"].items() if k != cell}))
        edited.append(f)
    assert len(edited) == 4
    p = subprocess.run([sys.executable, "-m", "ostrack.libchar", "stamp", "-t", "t408", "--root", str(root)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout + p.stderr
    for f in edited:
        text = f.read_text()
        assert libchar.verify_outputs(text, libchar.parse_header(text))[cell] == "pass"   # the digests pass
        probs = _probs(f, l=lef("ostrack_t408"))
        assert len(probs) == 1, probs
        assert probs[0].startswith(f"{f.name} {cell}: area 18.768 um2") and "9.384 um2" in probs[0], probs
        assert "areaid.standardc" in probs[0] and "LEF SIZE (2.300 BY 4.080" in probs[0]


def _t272(corner: str = "tt_027C_0v40") -> Path:
    return ROOT / "libs" / "ostrack_t272" / "lib" / f"ostrack_t272__{corner}.lib"


@pytest.mark.parametrize("what,cell,value", [
    ("a physical cell one 5 nm grid step wider", "ostrack_t272__fill_1", (0.46 + 0.005) * 2.72),
    ("rounded to 3 digits", "ostrack_t272__a21oi_1", 5.00),
    ("removed", "ostrack_t272__nand2_1", None),
])
def test_other_area_damages_fail(tmp_path, what, cell, value):
    f = tmp_path / _t272().name
    f.write_text(libarea.plant(_t272().read_text(), cell, value))
    probs = _probs(f, gds("ostrack_t272"), lef("ostrack_t272"))
    assert len(probs) == 1 and probs[0].startswith(f"{f.name} {cell}: "), (what, probs)


def test_a_second_group_of_a_cell_fails(tmp_path):
    text = _t272().read_text()
    lo, hi = libarea._cell_span(text, "ostrack_t272__inv_1")
    f = tmp_path / _t272().name
    f.write_text(text[:hi] + "\n" + text[lo:hi] + text[hi:])
    assert any("2 cell groups" in m for m in _probs(f, gds("ostrack_t272"), lef("ostrack_t272")))


def test_a_lef_size_that_disagrees_fails(tmp_path):
    """The LEF is the other number a user's flow reads: a SIZE one grid step wider is named."""
    l = tmp_path / "x.lef"
    text = lef("ostrack_t272").read_text()
    i = text.index("MACRO ostrack_t272__inv_1")
    l.write_text(text[:i] + text[i:].replace("SIZE 1.380 BY 2.720", "SIZE 1.385 BY 2.720", 1))
    for f in (_t272(), _t272("ss_n40C_0v40")):
        probs = _probs(f, gds("ostrack_t272"), l)
        assert len(probs) == 1 and "ostrack_t272__inv_1: area 3.7536 um2 differs from the LEF SIZE (1.385" in probs[0], probs
        assert "it equals the layout's areaid.standardc (1.380 x 2.720" in probs[0]


@pytest.mark.parametrize("how", ["wider", "not a rectangle", "none"])
def test_an_areaid_that_disagrees_fails(tmp_path, how):
    """The layout is read as it is: an areaid one grid step wider, an L-shaped one, none."""
    ly = db.Layout()
    ly.read(str(gds("ostrack_t272")))
    c = ly.cell("ostrack_t272__inv_1")
    li = ly.layer(*LAYERS["areaid.standardc"])
    b = c.bbox_per_layer(li)
    c.shapes(li).clear()
    step = round(0.005 / ly.dbu)
    if how == "wider":
        c.shapes(li).insert(db.Box(b.left, b.bottom, b.right + step, b.top))
    elif how == "not a rectangle":
        c.shapes(li).insert(db.Box(b.left, b.bottom, b.right, b.top))
        c.shapes(li).insert(db.Box(b.right, b.bottom, b.right + step, b.center().y))
    g = tmp_path / "x.gds"
    ly.write(str(g))
    probs = _probs(_t272(), g, lef("ostrack_t272"))
    assert len(probs) == 1 and probs[0].startswith(f"{_t272().name} ostrack_t272__inv_1: area 3.7536 um2 differs "
                                                   "from the layout"), probs
    assert {"wider": "1.385 x 2.720", "not a rectangle": "not one rectangle",
            "none": "no areaid.standardc"}[how] in probs[0]


@pytest.mark.parametrize("f", FILES, ids=lambda p: p.name)
def test_pairs_are_caught(f, tmp_path):
    ctl, vals = libarea.pairs(f, gds(_lib(f)), lef(_lib(f)), tmp_path, log=lambda *_: None)
    assert [w.rsplit(" ", 2)[-2] for w, _c in ctl] == ["above", "below", "removed"]
    assert all(c for _w, c in ctl), vals
    above = vals[0]
    assert above["past"] / above["layout"] - 1 > REL > above["inside"] / above["layout"] - 1


def test_pairs_in_a_file_that_already_fails(tmp_path):
    """A file that fails (issue 52's buf_1) keeps its own problem and still has its pairs, on its
    largest cell that passes: a failing file does not turn the control into 'check is blind'."""
    f = tmp_path / "x" / _t272().name
    f.parent.mkdir()
    f.write_text(libarea.plant(_t272().read_text(), "ostrack_t272__schmitt_1", 2 * 11.2608))
    base = _probs(f, gds("ostrack_t272"), lef("ostrack_t272"))
    assert len(base) == 1 and "ostrack_t272__schmitt_1: area 22.5216 um2" in base[0], base
    ctl, vals = libarea.pairs(f, gds("ostrack_t272"), lef("ostrack_t272"), tmp_path / "pairs", log=lambda *_: None)
    assert all(c for _w, c in ctl) and len(ctl) == 3, vals
    assert {v["cell"] for v in vals} == {"ostrack_t272__buf_4"}


@pytest.mark.parametrize("drift,caught", [
    ("bound read 10x", [False, False, True]),
    ("bound read as 0", [False, False, True]),
    ("one side only", [True, False, True]),
])
def test_a_drifted_judge_leaves_a_pair_not_caught(tmp_path, monkeypatch, drift, caught):
    judge = libarea.judge

    def drifted(name, areas, layout, lef_, rel):
        if drift == "bound read 10x":
            return judge(name, areas, layout, lef_, 10 * rel)
        if drift == "bound read as 0":
            return judge(name, areas, layout, lef_, 0.0)
        return judge(name, areas, layout, lef_, rel if all(
            v is None or not isinstance(layout.get(c), tuple) or v[0] is None or v[0] >= layout[c][2]
            for c, v in areas.items()) else 1.0)
    monkeypatch.setattr(libarea, "judge", drifted)
    ctl, _vals = libarea.pairs(_t272(), gds("ostrack_t272"), lef("ostrack_t272"), tmp_path, log=lambda *_: None)
    assert [c for _w, c in ctl] == caught


def test_the_check_loads_none_of_the_writers_code():
    """The docstring's claim: a fresh interpreter that imports the check has not loaded the
    writers of the Liberty area (ostrack.libchar, ostrack.char) or of the LEF (ostrack.views)."""
    code = "import sys, ostrack.verify.libarea; print(' '.join(m for m in sys.modules if m.startswith('ostrack')))"
    mods = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                          cwd=ROOT).stdout.split()
    assert "ostrack.verify.libarea" in mods
    assert not [m for m in mods if m in ("ostrack.libchar", "ostrack.char", "ostrack.spice")
                or m.startswith("ostrack.views")], mods


@pytest.mark.parametrize("bad", ["liberty", "gds", "lef"])
def test_bad_input_is_one_line(tmp_path, bad):
    junk = tmp_path / "junk"
    junk.write_text("library (x) { cell (y) { area : ; \n")
    args = {"liberty": [str(junk), "--gds", str(gds("ostrack_t272")), "--lef", str(lef("ostrack_t272"))],
            "gds": [str(_t272()), "--gds", str(junk), "--lef", str(lef("ostrack_t272"))],
            "lef": [str(_t272()), "--gds", str(gds("ostrack_t272")), "--lef", str(tmp_path / "nokit.lef")]}[bad]
    p = subprocess.run([sys.executable, "-m", "ostrack.verify.libarea", *args], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "Traceback" not in p.stderr, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and "libarea: " in p.stderr, p.stderr
