"""Build a library: every cell's GDS (one file per cell and one per library) and its LEF.

Output goes under build/<library>/ (never committed). The committed views under
libs/<library>/ are refreshed only by `make views`; `make test` compares the two.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from . import cells as lib
from . import outfiles
from .tech import LAYERS
from .templates import Template
from .views import lef, netlists


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def cell_width(ly: db.Layout, cell: db.Cell) -> float:
    """Width from areaid.standardc (the kit's hd tap has no prBoundary; we keep both)."""
    b = cell.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
    if b.empty():
        raise ValueError(f"{cell.name}: no areaid.standardc boundary")
    return round(b.width(), 4)


def build_library(t: Template, out: Path, keys: list | None = None, log=print) -> dict:
    """Generate every cell on template t. Returns {key: cell name}."""
    out = Path(out) / t.library
    keys = keys or list(lib.CELLS)
    lef.kit_tlef()              # the kit ($PDK_ROOT/$PDK) first: a missing one stops us here, in one line
    whole = new_layout()
    macros, names, done = [], {}, []
    for k in keys:
        t0 = time.time()
        ly = new_layout()
        c = lib.build(k, t, ly)
        w = cell_width(ly, c)
        done.append((ly, c.name))
        e = lib.CELLS[k]
        macros.append(lef.macro(ly, c, t, w, dict(lef_class=e.lef_class, inputs=e.inputs,
                                                  outputs=e.outputs, extra_power=e.extra_power)))
        tc = whole.create_cell(c.name)
        tc.copy_tree(c)
        names[k] = c.name
        h = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"])).height()
        log(f"[build] {t.name} {c.name}: {w:.2f} x {h:.2f} um ({time.time()-t0:.2f} s)")
    # written only once every cell built: a cell that fails leaves no half-written library
    lef_text = lef.library(macros, t)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    for ly, name in done:
        ly.write(str(out / "gds" / f"{name}.gds"))
    whole.write(str(out / f"{t.library}.gds"))
    (out / "lef" / f"{t.library}.lef").write_text(lef_text)
    netlists.write(t, keys, out)
    return names


def retarget_library(src: Template, t: Template, out: Path, sizing: str = "keep", log=print,
                     keys: list | None = None) -> dict:
    """Build library t by retargeting the built GDS of library src (not by calling the
    generator again); `keys` (function_drive) only those cells. Returns {key: cell name}."""
    from . import retarget
    lef.kit_tlef()              # the kit first (one line when $PDK_ROOT/$PDK is not a kit)
    out = Path(out)
    src_gds = out / src.library / f"{src.library}.gds"
    if not src_gds.exists():
        raise FileNotFoundError(f"{src_gds}: build {src.library} first")
    dst = out / t.library
    # the whole folder is rewritten: it must not be the source's (same name, a symlink to it)
    outfiles.check({f"source library {src.library}": src_gds.parent}, {f"library {t.library}": dst},
                   f"build -t {t.name} --from {src.name}", hint="give another -o or template")
    unknown = [k for k in keys or [] if k not in lib.CELLS]
    if unknown:
        raise KeyError(f"{t.library}: no cell {', '.join(unknown)} in the library (known: {', '.join(lib.CELLS)})")
    want = keys or list(lib.CELLS)
    keys = {src.cell_name(*k.rsplit("_", 1)): k for k, e in lib.CELLS.items() if e.retarget and k in want}
    skipped = [k for k, e in lib.CELLS.items() if not e.retarget and k in want]
    if skipped:
        log(f"[retarget] not retargeted (double height, not supported yet): {', '.join(skipped)}")
    reports = retarget.retarget_gds(src_gds, src, t, dst / f"{t.library}.gds", cells=list(keys),
                                    sizing=sizing, rename=lambda n: n.replace(src.library, t.library, 1),
                                    log=log)
    (dst / "gds").mkdir(exist_ok=True)
    (dst / "lef").mkdir(exist_ok=True)
    ly = new_layout()
    ly.read(str(dst / f"{t.library}.gds"))
    macros, names = [], {}
    for r in reports:
        k = keys[r["cell"]]
        c = ly.cell(r["new"])
        one = new_layout()
        one.create_cell(c.name).copy_tree(c)
        one.write(str(dst / "gds" / f"{c.name}.gds"))
        e = lib.CELLS[k]
        macros.append(lef.macro(ly, c, t, cell_width(ly, c),
                                dict(lef_class=e.lef_class, inputs=e.inputs, outputs=e.outputs,
                                     extra_power=e.extra_power)))
        names[k] = c.name
    (dst / "lef" / f"{t.library}.lef").write_text(lef.library(macros, t))
    netlists.write(t, list(names), dst)
    import json
    (dst / "retarget.json").write_text(json.dumps(reports, indent=1))
    return names
