"""No cell of ours equals a kit cell: KLayout XOR of diff, poly, li1 and met1 of each of our
cells against every sky130_fd_sc_hd cell of the same size (width and height).

    python -m ostrack.verify.lookalike -t t272    # build/<lib>/signoff/col_kit_xor.json

A cell is a look-alike when all four XORs are empty (any mirror or none). The check is shown
to catch a kit cell renamed into our library (tests/test_lookalike.py).
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from .. import templates
from ..tech import LAYERS
from . import signoff

XOR_LAYERS = ("diff", "poly", "li1", "met1")


def kit_gds() -> Path:
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref" / \
        "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def _size(ly, c) -> tuple:
    b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    if b.empty():
        b = c.dbbox_per_layer(ly.layer(236, 0))
    return (round(b.width(), 3), round(b.height(), 3))


def _regions(ly, c, trans=db.Trans()) -> dict:
    return {n: db.Region(db.RecursiveShapeIterator(ly, c, ly.layer(*LAYERS[n]))).transformed(trans).merged()
            for n in XOR_LAYERS}


def compare(ours: Path, names: list, kit: Path | None = None) -> dict:
    """{our cell: 'pass (n kit cells of its size differ)' or 'fail: equals <kit cell>'}."""
    kly = db.Layout()
    kly.read(str(kit or kit_gds()))
    by_size = {}
    for c in kly.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            by_size.setdefault(_size(kly, c), []).append(c)
    oly = db.Layout()
    oly.read(str(ours))
    res = {}
    for n in names:
        c = oly.cell(n)
        sz = _size(oly, c)
        w = round(sz[0] / oly.dbu)
        mine = [_regions(oly, c, t) for t in (db.Trans(), db.Trans(db.Trans.M90, w, 0))]
        same = []
        for k in by_size.get(sz, []):
            kr = _regions(kly, k)
            for m in mine:
                if all((m[L] ^ kr[L]).is_empty() for L in XOR_LAYERS):
                    same.append(k.name)
                    break
        res[n] = f"fail: equals {same[0]}" if same else f"pass ({len(by_size.get(sz, []))} kit cells of its size differ)"
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    names = signoff.cell_keys(t, Path(a.build))
    r = compare(signoff.libdir(t, Path(a.build)) / f"{t.library}.gds", list(names))
    for k, v in r.items():
        print(f"[kit-xor] {k}: {v}")
    signoff.save(t, Path(a.build), "col_kit_xor", {k: ("pass" if v.startswith("pass") else v) for k, v in r.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
