"""c-lib-limits (issue 38): a load a Liberty file allows must not drive a slew it forbids.

For every output pin with timing arcs, in every Liberty file given (default: every committed
`libs/*/lib/*.lib`):
  * every transition its tables give (rise_transition and fall_transition of each arc, at
    every input slew up to max_transition, at every load from the smallest of the index up to
    the pin's max_capacitance, or the library's default_max_capacitance when the pin has none)
    is at most max_transition: the smallest max_transition the file gives any pin, and its
    default_max_transition. Between index points the tables are linear in each index, as an
    STA looks them up, so the largest value lies on an index row and on an index column or at
    max_capacitance itself;
  * max_capacitance is inside the load index (beyond its top the flow extrapolates);
  * below the top of the load index it is what the pin's own tables allow: at max_capacitance
    x (1 + bounds.lib_limits.tight_rel) some transition is over max_transition. A limit far
    below its tables' makes the flow buffer nets the cell drives legally.

It reads the file with liberty-parser and shares no code with ostrack.char, which writes the
limits (char.pin_max_capacitance). `pairs` plants, in a copy of one file, one pin just past
each bound and one just inside it: the past copy must fail naming that pin, the inside copy
must pass. `make libcheck` runs both on every committed file of each template.

    python -m ostrack.verify.liblimits [FILE ...]     # one line per pin, problems, pairs
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spec as pspec
from .pairs import judge_pair

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("rise_transition", "fall_transition")


@dataclass
class Table:
    label: str                  # "A->Y rise_transition"
    slews: list[float]          # index_1, ns
    loads: list[float]          # index_2, pF
    rows: list[list[float]]     # values[slew][load], ns


@dataclass
class Pin:
    cell: str
    pin: str
    max_cap: float | None       # the pin's own max_capacitance (None: the library default applies)
    tables: list[Table]


@dataclass
class Lib:
    name: str
    max_tr: float | None        # the smallest max_transition of the file (default and every pin)
    default_cap: float | None
    pins: list[Pin]


class LimitsError(ValueError):
    pass


def _unq(v) -> str:
    return str(v.value if hasattr(v, "value") else v).strip().strip('"')


def _nums(v) -> list[list[float]]:
    rows = v if isinstance(v, list) else [v]
    return [[float(x) for x in _unq(r).replace("\\", "").split(",") if x.strip()] for r in rows]


def _attr(g, name: str):
    a = [x for x in g.attributes if str(x.name) == name]
    return _unq(a[0].value) if a else None


def read(path: Path) -> Lib:
    """The limits and output transition tables of one Liberty file."""
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LimitsError(f"{p.name}: cannot read ({e})") from None
    return read_text(text, p.name)


def read_text(text: str, name: str = "(text)") -> Lib:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(text)
    except Exception as e:      # liberty-parser raises its own types on bad text
        msg = str(e).splitlines()[0][:120] if str(e) else ""
        raise LimitsError(f"{name}: cannot read as Liberty ({type(e).__name__}: {msg})") from None
    mts = [float(v) for v in [_attr(lib, "default_max_transition")] if v is not None]
    dcap = _attr(lib, "default_max_capacitance")
    pins = []
    for cg in lib.get_groups("cell"):
        cell = _unq(cg.args[0])
        for pg in cg.get_groups("pin"):
            mt = _attr(pg, "max_transition")
            if mt is not None:
                mts.append(float(mt))
            if _attr(pg, "direction") != "output":
                continue
            tabs = []
            for tg in pg.get_groups("timing"):
                rp = _attr(tg, "related_pin")
                for t in tg.groups:
                    if t.group_name in KINDS:
                        i1, i2, v = _nums(t["index_1"])[0], _nums(t["index_2"])[0], _nums(t["values"])
                        if len(v) != len(i1) or any(len(r) != len(i2) for r in v):
                            raise LimitsError(f"{name}: {cell} pin {_unq(pg.args[0])}: {rp}->{_unq(pg.args[0])} "
                                              f"{t.group_name} is not {len(i1)} x {len(i2)} values")
                        tabs.append(Table(f"{rp}->{_unq(pg.args[0])} {t.group_name}", i1, i2, v))
            if tabs:
                mc = _attr(pg, "max_capacitance")
                pins.append(Pin(cell, _unq(pg.args[0]), float(mc) if mc is not None else None, tabs))
    return Lib(name, min(mts) if mts else None, float(dcap) if dcap is not None else None, pins)


def _lin(xs: list[float], ys: list[float], x: float) -> float:
    """ys at x, linear between index points and along the end segment outside them (as an STA)."""
    if len(xs) == 1:
        return ys[0]
    k = min(max(sum(1 for v in xs if v <= x) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def worst(tables: list[Table], cap: float, max_tr: float) -> tuple[float, str, float, float]:
    """(largest transition, its table, input slew, load) over input slews up to max_tr and loads
    from the smallest index load up to `cap` (at least that smallest load)."""
    best = (-math.inf, "", 0.0, 0.0)
    for t in tables:
        rows = [(s, r) for s, r in zip(t.slews, t.rows) if s <= max_tr]
        if t.slews[-1] > max_tr:        # the index goes beyond max_transition: the row at it
            cols = list(zip(*t.rows))
            rows.append((max_tr, [_lin(t.slews, list(c), max_tr) for c in cols]))
        for s, r in rows:
            for l in [x for x in t.loads if x < cap] + [max(cap, t.loads[0])]:
                v = _lin(t.loads, r, l)
                if v > best[0]:
                    best = (v, t.label, s, l)
    return best


def judge(lib: Lib, tight_rel: float | None = None) -> tuple[list[tuple[str, str]], list[dict]]:
    """([(cell, problem)], one row per pin) of a read Liberty file."""
    tight = float(pspec.get("bounds.lib_limits.tight_rel")) if tight_rel is None else tight_rel
    out, rows = [], []
    if lib.max_tr is None:
        return [("", f"{lib.name}: no max_transition (no default_max_transition, no pin's)")], rows
    mt = lib.max_tr
    for p in lib.pins:
        where = f"{lib.name}: {p.cell} pin {p.pin}"
        cap = p.max_cap if p.max_cap is not None else lib.default_cap
        if cap is None:
            out.append((p.cell, f"{where}: no max_capacitance and no default_max_capacitance (every load allowed)"))
            continue
        top = min(t.loads[-1] for t in p.tables)
        v, label, s, l = worst(p.tables, cap, mt)
        rows.append({"file": lib.name, "cell": p.cell, "pin": p.pin, "max_capacitance_pf": cap, "load_top_pf": top,
                     "max_transition_ns": mt, "worst_ns": v, "ratio": v / mt, "table": label, "slew_ns": s, "load_pf": l})
        if cap > top:
            out.append((p.cell, f"{where}: max_capacitance {cap:g} pF is beyond its tables' load index (top {top:g} pF): "
                                "the flow would extrapolate"))
        if v > mt:
            out.append((p.cell, f"{where}: {label} reaches {v:.6g} ns at input slew {s:.4g} ns and load {l:.4g} pF, "
                                f"within max_capacitance {cap:g} pF, over max_transition {mt:g} ns ({v / mt:.3g}x)"))
        elif cap < top:
            c2 = min(cap * (1 + tight), top)
            v2 = worst(p.tables, c2, mt)[0]
            if v2 <= mt:
                out.append((p.cell, f"{where}: max_capacitance {cap:g} pF is below what its tables allow: up to "
                                    f"{c2:.6g} pF (+{100 * tight:g} %) every transition is within max_transition "
                                    f"{mt:g} ns (worst {v2:.6g} ns)"))
    return out, rows


def problems(path: Path, tight_rel: float | None = None) -> tuple[list[tuple[str, str]], list[dict]]:
    """judge(read(path)); a file that cannot be read is one problem naming it."""
    try:
        return judge(read(path), tight_rel)
    except LimitsError as e:
        return [("", str(e))], []


# ---------------------------------------------------------------------------------------
# just-past pairs: text edits of one pin of a copy (no other byte changes)

def _body(text: str, lo: int, hi: int, head: str) -> tuple[int, int]:
    """(start, end) of the body of the first group whose head matches regex `head` in text[lo:hi]."""
    m = re.compile(head + r"\s*\{").search(text, lo, hi)
    if not m:
        raise LimitsError(f"no group {head!r}")
    depth, k = 1, m.end()
    while depth:
        c = text[k]
        depth += (c == "{") - (c == "}")
        k += 1
    return m.end(), k - 1


def pin_body(text: str, cell: str, pin: str) -> tuple[int, int]:
    c = _body(text, 0, len(text), rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    return _body(text, *c, rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)')


def plant_cap(text: str, cell: str, pin: str, value: float) -> str:
    """`text` with the pin's max_capacitance set to `value`."""
    lo, hi = pin_body(text, cell, pin)
    seg, k = re.subn(r"(\bmax_capacitance\s*:\s*)[^;]+;", lambda m: f"{m.group(1)}{value:.9g};", text[lo:hi], count=1)
    if k != 1:
        raise LimitsError(f"{cell} pin {pin}: no max_capacitance")
    return text[:lo] + seg + text[hi:]


def plant_entry(text: str, cell: str, pin: str, table: str, i: int, j: int, value: float) -> str:
    """`text` with values[i][j] of the first `table` group of the pin's timing groups set to `value`."""
    lo, hi = pin_body(text, cell, pin)
    a, b = _body(text, lo, hi, rf"\b{table}\s*\([^)]*\)")
    m = re.compile(r"\bvalues\s*\(([^;]*)\)\s*;").search(text, a, b)
    r = list(re.finditer(r'"([^"]*)"', m.group(1)))[i]
    xs = r.group(1).split(",")
    xs[j] = (" " if j else "") + f"{value:.9g}"
    s0, s1 = m.start(1) + r.start(1), m.start(1) + r.end(1)
    return text[:s0] + ",".join(xs) + text[s1:]


def crossing(p: Pin, level: float, max_tr: float) -> float | None:
    """The smallest load at which one of the pin's index rows (input slew <= max_tr) first goes
    over `level`, linear between load points (None: no row does within the index)."""
    best = None
    for t in p.tables:
        for s, r in zip(t.slews, t.rows):
            if s > max_tr:
                continue
            for k in range(1, len(t.loads)):
                if r[k] > level and r[k - 1] <= level:
                    x = t.loads[k - 1] + (level - r[k - 1]) * (t.loads[k] - t.loads[k - 1]) / (r[k] - r[k - 1])
                    best = x if best is None else min(best, x)
                    break
    return best


def pairs(path: Path, work: Path, log=print) -> tuple[list[tuple[str, bool]], list[dict]]:
    """Controls (what, caught) for one committed file: a copy with one pin planted one step past
    a bound must fail naming that pin, a copy one step inside it must pass (judged by `problems`).
      * transition: one transition entry of the pin with the most room (largest max_capacitance
        / top), at the smallest load and the largest slew, max_transition x (1 +- step);
      * limit: the pin whose max_capacitance is lowest against its index top, max_capacitance
        where its tables cross max_transition x (1 +- step); a file whose pins all have the top
        of the index: top x (1 + step) against the top;
      * tightness (a pin below the top): max_capacitance at the crossing / (1 + tight_rel)
        x (1 -+ step).
    The planted values come from the tables and spec.yaml here, not from `judge`. Control names:
    `limits <corner> entry|cap crossing|cap tight|cap top pair`."""
    step = float(pspec.get("bounds.lib_limits.pair_step"))
    tight = float(pspec.get("bounds.lib_limits.tight_rel"))
    f = Path(path)
    corner = f.stem.rsplit("__", 1)[-1]
    text = f.read_text()
    try:
        lib = read(f)
    except LimitsError as e:
        return [(f"limits {corner}: {e}, no pairs", False)], []
    base, _ = judge(lib, tight)
    if base or not lib.pins or lib.max_tr is None:
        why = "the committed file fails the rule" if base else "no output pin with timing"
        return [(f"limits {corner}: {why}, no just-past pairs", False)], []
    mt = lib.max_tr

    def top(p: Pin) -> float:
        return min(t.loads[-1] for t in p.tables)

    def cap(p: Pin) -> float:
        return p.max_cap if p.max_cap is not None else lib.default_cap
    roomy = max(lib.pins, key=lambda p: (cap(p) / top(p), p.cell, p.pin))
    tight_pin = min(lib.pins, key=lambda p: (cap(p) / top(p), p.cell, p.pin))
    t0 = roomy.tables[0]
    kinds = [("entry", roomy,
              lambda v, p=roomy: plant_entry(text, p.cell, p.pin, t0.label.split()[-1], len(t0.slews) - 1, 0, v),
              mt * (1 + step), mt * (1 - step), f"{t0.label}[{len(t0.slews) - 1},0]")]
    if cap(tight_pin) < top(tight_pin):
        hi, lo, at = crossing(tight_pin, mt * (1 + step), mt), crossing(tight_pin, mt * (1 - step), mt), crossing(tight_pin, mt, mt)
        kinds.append(("cap crossing", tight_pin,
                      lambda v, p=tight_pin: plant_cap(text, p.cell, p.pin, v), hi, lo, "max_capacitance"))
        kinds.append(("cap tight", tight_pin,
                      lambda v, p=tight_pin: plant_cap(text, p.cell, p.pin, v),
                      at / (1 + tight) * (1 - step), at / (1 + tight) * (1 + step), "max_capacitance"))
    else:
        kinds.append(("cap top", tight_pin,
                      lambda v, p=tight_pin: plant_cap(text, p.cell, p.pin, v),
                      top(tight_pin) * (1 + step), top(tight_pin), "max_capacitance"))
    out, vals = [], []
    for label, p, plant, past, inside, at in kinds:
        r, (w_past, w_in) = judge_pair(Path(work) / f"{corner}_{len(vals)}", f.name, (past, inside), plant,
                                       lambda q, _how, v: ([m for _c, m in problems(q, tight)[0]], v, True),
                                       lambda x, p=p: f"{p.cell} pin {p.pin}:" in x)
        vals.append({**r, "file": f.name, "cell": p.cell, "pin": p.pin, "kind": label, "at": at,
                     "max_transition_ns": mt, "past": past, "inside": inside})
        lib_name = p.cell.rsplit("__", 1)[0] + "__"
        out.append((f"limits {corner} {label} pair", r["caught"]))
        log(f"[liblimits] pair {f.name} {p.cell.replace(lib_name, '')} {p.pin} {at}: past {past:.6g}: {w_past}; "
            f"inside {inside:.6g}: {w_in}")
    return out, vals


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.verify.liblimits", description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="*", help="Liberty files (default: every committed libs/*/lib/*.lib)")
    ap.add_argument("--work", default=str(ROOT / "build" / "liblimits"), help="folder for the pairs' copies")
    ap.add_argument("--no-pairs", action="store_true")
    a = ap.parse_args(argv)
    files = [Path(x) for x in a.files] or sorted(ROOT.glob("libs/*/lib/*.lib"))
    if not files:
        print("liblimits: no Liberty file")
        return 1
    rc, report = 0, []
    for f in files:
        if not f.is_file():
            print(f"liblimits: {f}: no such file")
            rc = 1
            continue
        probs, rows = problems(f)
        for r in rows:
            print(f"{r['file']} {r['cell']} {r['pin']}: max_capacitance {r['max_capacitance_pf']:g} pF (index top "
                  f"{r['load_top_pf']:g}), worst transition {r['worst_ns']:.4g} ns = {r['ratio']:.3f} x max_transition "
                  f"({r['table']}, slew {r['slew_ns']:.4g} ns, load {r['load_pf']:.4g} pF)")
        for _c, m in probs:
            print(f"FAIL {m}")
        rc |= 1 if probs else 0
        ctl = []
        if not a.no_pairs:
            ctl, _vals = pairs(f, Path(a.work))
            rc |= 0 if all(c for _w, c in ctl) else 1
        report.append({"file": str(f), "problems": [m for _c, m in probs], "pins": rows, "pairs": ctl})
    out = Path(a.work) / "liblimits.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1))
    print(f"liblimits: {len(files)} files, {'PASS' if rc == 0 else 'FAIL'}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
