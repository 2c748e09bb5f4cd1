"""Liberty cell area against the layout and the LEF (issue 52).

Synthesis, placement and area reports read a cell's `area` from the Liberty, so in every
Liberty file given, every cell must have one, and it must equal
  * the layout's: the cell's areaid.standardc (81/4) in the built GDS, which must be one
    rectangle; its area is that merged region's own area (not a bounding-box product), and
  * the LEF's: SIZE w BY h of the cell's MACRO in the committed LEF,
each within spec.yaml `bounds.lib_area.rel` (the writer prints 6 significant digits: a
round-off of at most 5e-6 relative; one 5 nm grid step of a cell's width or height moves its
area by 4.7e-4 or more relative, on the widest cell of 10.58 um).

It shares no code with the writers of those numbers (ostrack.libchar.areas -> char, and
ostrack.views.lef): the Liberty is read with liberty-parser, the LEF with lefcheck's reader,
the GDS with klayout.db as a merged region; only the layer number of areaid.standardc comes
from ostrack.tech, as for every other step. A file edited and then re-stamped with the
characteriser's own digests (`python -m ostrack.libchar stamp`; the area is in the cell's
input record, which the stamp leaves as it is) passes the digests; it does not pass this.

`pairs` plants, in a copy of a file, its largest (passing) cell's area one step (`bounds.lib_area.
pair_step`, relative) past the bound above and below the layout's (must fail naming that
file and cell) and one step inside it (must pass), and removes it (must fail).

    python -m ostrack.verify.libarea --gds GDS --lef LEF FILE.lib [...]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import spec as pspec
from ..tech import LAYERS
from . import lefcheck
from .pairs import judge_pair


class AreaError(ValueError):
    pass


def _unq(v) -> str:
    return str(v.value if hasattr(v, "value") else v).strip().strip('"')


def liberty_areas(path: Path) -> dict[str, list[float | None]]:
    """{cell: [area or None, ...]} (one entry per cell group of that name) of a Liberty file."""
    from liberty.parser import parse_liberty
    p = Path(path)
    try:
        lib = parse_liberty(p.read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise AreaError(f"{p.name}: cannot read ({e})") from None
    except Exception as e:      # liberty-parser raises its own types on bad text
        msg = str(e).splitlines()[0][:120] if str(e) else ""
        raise AreaError(f"{p.name}: cannot read as Liberty ({type(e).__name__}: {msg})") from None
    out: dict[str, list[float | None]] = {}
    for cg in lib.get_groups("cell"):
        a = [x for x in cg.attributes if str(x.name) == "area"]
        try:
            v = float(_unq(a[0].value)) if len(a) == 1 else None
        except ValueError:
            v = None
        out.setdefault(_unq(cg.args[0]), []).append(v)
    return out


def layout_areas(gds: Path) -> dict[str, tuple[float, float, float] | str]:
    """{cell: (w, h, area) um} from each cell's areaid.standardc in a GDS, or a problem string
    when the cell's areaid.standardc is missing or not one rectangle."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        raise AreaError(f"{Path(gds).name}: cannot read as GDS ({str(e).splitlines()[0][:120]})") from None
    li = ly.find_layer(*LAYERS["areaid.standardc"])
    out: dict[str, tuple[float, float, float] | str] = {}
    for c in ly.each_cell():
        r = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        if r.is_empty():
            out[c.name] = "no areaid.standardc"
        elif r.count() != 1 or not r.is_box():
            out[c.name] = f"areaid.standardc is not one rectangle ({r.count()} polygons)"
        else:
            b = r.bbox()
            out[c.name] = (b.width() * ly.dbu, b.height() * ly.dbu, r.area() * ly.dbu ** 2)
    return out


def lef_sizes(text: str) -> dict[str, tuple[float, float] | None]:
    """{macro: (w, h) um, or None when it has no SIZE} of a LEF text (lefcheck.parse)."""
    return {m: d["size"] for m, d in lefcheck.parse(text).items()}


def bound() -> float:
    return float(pspec.get("bounds.lib_area.rel"))


def _off(v: float, ref: float) -> float:
    return abs(v - ref) / ref


def judge(name: str, areas: dict, layout: dict, lef: dict, rel: float) -> tuple[list[tuple[str, str]], list[dict]]:
    """([(cell, problem)], rows) for the cells of one Liberty file (`name`, its file name)."""
    probs, rows = [], []
    for cell in sorted(areas):
        vs = areas[cell]
        if len(vs) != 1:
            probs.append((cell, f"{name} {cell}: {len(vs)} cell groups of that name"))
            continue
        v = vs[0]
        lay, sz = layout.get(cell), lef.get(cell)
        where = (f"the layout's areaid.standardc ({lay[0]:.3f} x {lay[1]:.3f} = {lay[2]:.6g} um2)"
                 if isinstance(lay, tuple) else f"the layout (it has {lay or 'no such cell'})")
        lef_s = (f"the LEF SIZE ({sz[0]:.3f} BY {sz[1]:.3f} = {sz[0] * sz[1]:.6g} um2)" if sz else
                 f"the LEF (it has {'no SIZE for it' if cell in lef else 'no such MACRO'})")
        if v is None:
            probs.append((cell, f"{name} {cell}: no area (or not one number); {where}, {lef_s}"))
            continue
        row = {"file": name, "cell": cell, "liberty": v,
               "layout": lay[2] if isinstance(lay, tuple) else None, "lef": sz[0] * sz[1] if sz else None}
        rows.append(row)
        bad_lay = not isinstance(lay, tuple) or _off(v, lay[2]) > rel
        bad_lef = not sz or _off(v, sz[0] * sz[1]) > rel
        if bad_lay or bad_lef:
            agrees = "" if bad_lay and bad_lef else f"; it equals {lef_s if bad_lay else where}"
            probs.append((cell, f"{name} {cell}: area {v:.10g} um2 differs from "
                                + " and ".join(s for s, b in ((where, bad_lay), (lef_s, bad_lef)) if b) + agrees))
    return probs, rows


def problems(lib_file: Path, gds: Path, lef_file: Path, rel: float | None = None,
             layout: dict | None = None) -> tuple[list[tuple[str, str]], list[dict]]:
    """judge() for one Liberty file; `layout` (layout_areas(gds)) saves reading the GDS again."""
    rel = bound() if rel is None else rel
    layout = layout_areas(gds) if layout is None else layout
    try:
        lef = lef_sizes(Path(lef_file).read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise AreaError(f"{Path(lef_file).name}: cannot read ({e})") from None
    return judge(Path(lib_file).name, liberty_areas(lib_file), layout, lef, rel)


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise AreaError(f"no cell group {cell}")
    depth, i = 1, m.end()
    while depth:
        j = min((k for k in (text.find("{", i), text.find("}", i)) if k >= 0), default=-1)
        if j < 0:
            raise AreaError(f"cell group {cell} is not closed")
        depth += 1 if text[j] == "{" else -1
        i = j + 1
    return m.start(), i


def plant(text: str, cell: str, value: float | None) -> str:
    """`text` with `cell`'s area line set to `value` (10 significant digits), or removed (None)."""
    lo, hi = _cell_span(text, cell)
    body, n = re.subn(r"^(\s*)area\s*:\s*[^;]*;[ \t]*\n",
                      (lambda m: f"{m.group(1)}area : {value:.10g};\n") if value is not None else "",
                      text[lo:hi], count=1, flags=re.M)
    if n != 1:
        raise AreaError(f"cell group {cell} has no area line")
    return text[:lo] + body + text[hi:]


def pairs(lib_file: Path, gds: Path, lef_file: Path, work: Path, log=print,
          layout: dict | None = None, base: tuple | None = None) -> tuple[list[tuple[str, bool]], list[dict]]:
    """Controls (what, caught) on copies of one file: its largest cell's area planted at the
    layout's x (1 + rel + step) and x (1 - rel - step) must fail naming file and cell, at
    x (1 + rel - step) and x (1 - rel + step) must pass; its area line removed must fail. The
    values come from spec.yaml and the layout read here, not from `judge`. In a file that
    already fails, the pairs are planted on its largest cell that passes and judged on what
    the copy adds to the file's own problems (those stay the file's, named by `problems`).
    `base`: problems() of the file, when the caller has it."""
    f = Path(lib_file)
    rel, step = bound(), float(pspec.get("bounds.lib_area.pair_step"))
    layout = layout_areas(gds) if layout is None else layout
    corner = f.stem.rsplit("__", 1)[-1]
    probs, rows = problems(f, gds, lef_file, rel, layout) if base is None else base
    known, failing = {m for _c, m in probs}, {c for c, _m in probs}
    judged = [r["cell"] for r in rows if isinstance(layout.get(r["cell"]), tuple) and r["cell"] not in failing]
    if not judged:
        return [(f"area {corner}: no cell with a layout that passes, no just-past pairs", False)], []
    cell = max(judged, key=lambda c: (layout[c][2], c))
    a = layout[cell][2]
    kinds = [("above", a * (1 + rel + step), a * (1 + rel - step)),
             ("below", a * (1 - rel - step), a * (1 - rel + step)),
             ("removed", None, a)]
    text = f.read_text()
    out, vals = [], []
    for label, past, inside in kinds:
        r, (w_past, w_in) = judge_pair(
            Path(work) / f"{corner}_{label}", f.name, (past, inside), lambda x: plant(text, cell, x),
            lambda q, _how, v: ([m for _c, m in problems(q, gds, lef_file, rel, layout)[0] if m not in known], v, True),
            lambda m: m.startswith(f"{f.name} {cell}:"))
        vals.append({**r, "file": f.name, "cell": cell, "kind": label, "layout": a, "past": past, "inside": inside})
        out.append((f"area {corner} {label} pair", r["caught"]))
        log(f"[libarea] pair {f.name} {cell.rsplit('__', 1)[-1]} {label}: past "
            f"{'removed' if past is None else f'{past:.10g}'}: {w_past}; inside {inside:.10g}: {w_in}")
    return out, vals


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.verify.libarea", description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="+", help="Liberty files")
    ap.add_argument("--gds", required=True, help="the library GDS built from source")
    ap.add_argument("--lef", required=True, help="the library LEF")
    a = ap.parse_args(argv)
    rc = 0
    try:
        layout = layout_areas(Path(a.gds))
        for f in map(Path, a.files):
            probs, rows = problems(f, Path(a.gds), Path(a.lef), layout=layout)
            for m in [m for _c, m in probs]:
                print("FAIL", m)
            print(f"libarea: {f.name}: {len(rows)} cells, {len(probs)} problems")
            rc |= 1 if probs else 0
    except (AreaError, pspec.SpecError) as e:
        print(f"libarea: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
