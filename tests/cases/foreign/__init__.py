"""Foreign test cells: hd-abutting 2.72 um cells drawn by scripts of their own (gdstk), one
module per cell in this folder (see common.py). `write(path)` puts them all in one GDS."""
from __future__ import annotations

import importlib
from pathlib import Path

import gdstk

HERE = Path(__file__).parent
# every module here but the helpers is a cell
_SKIP = {"__init__", "common", "check"}


def modules() -> dict:
    """{cell name: module}, sorted by name."""
    out = {}
    for p in sorted(HERE.glob("*.py")):
        if p.stem in _SKIP:
            continue
        m = importlib.import_module(f"{__name__}.{p.stem}")
        out[m.NAME] = m
    return dict(sorted(out.items()))


def cells(accepted_only: bool = True) -> list:
    """Names of the cells; accepted_only leaves out the cells that must be refused
    (REFUSED = the message the retargeter must give)."""
    return [n for n, m in modules().items() if not (accepted_only and getattr(m, "REFUSED", None))]


def write(path, names=None) -> list:
    """Write the cells (default: every accepted one) to one GDS; returns their names."""
    mods = modules()
    names = list(names or cells())
    lib = gdstk.Library("foreign", unit=1e-6, precision=1e-9)
    for n in names:
        mods[n].draw(lib)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return names


def merge(parts: list, out, keep=None) -> Path:
    """One GDS holding the top cells of several GDS files (those `keep(name)` accepts)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    for p in parts:
        src = db.Layout()
        src.read(str(p))
        for c in src.top_cells():
            if (keep is None or keep(c.name)) and not ly.has_cell(c.name):
                ly.create_cell(c.name).copy_tree(c)
    ly.write(str(out))
    return Path(out)


def library_cells(gds, t) -> dict:
    """{cell name: key} of the library's single-height cells (areaid.standardc one row of
    template t high) in a built library GDS: the neighbours of the foreign cells on t."""
    import klayout.db as db
    from ostrack import cells as lib
    from ostrack.tech import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    out = {}
    for k in lib.CELLS:
        n = t.cell_name(*k.rsplit("_", 1))
        if ly.has_cell(n):
            h = ly.cell(n).dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"])).height()
            if abs(h - t.height) < 1e-6:
                out[n] = k
    return out


def schematic(name: str) -> Path:
    return HERE / f"{name}.cdl"
