"""Per-library sign-off steps, each writing build/<lib>/signoff/<step>.json, and the
report that merges them into reports/signoff.csv (one row per template and cell).

    python -m ostrack.verify.signoff drc  -t t272      # Magic drc(full) + KLayout deck
    python -m ostrack.verify.signoff lvs  -t t272      # netgen against schematics/
    python -m ostrack.verify.signoff report            # reports/signoff.csv

Each exits 1 when its step is not clean (a DRC marker in any context, a cell that does not
match), 0 when it is.
"""
from __future__ import annotations

import argparse
import hashlib
import os
import csv
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import cells as lib
from .. import templates
from . import contexts, contexts_dbl, kdrc, lvs, magic
from ..tech import LAYERS

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = Path(os.environ.get("OSTRACK_SCHEMATICS", ROOT / "schematics"))


def libdir(t, build: Path) -> Path:
    return Path(build) / t.library


def build_stamp(t, build) -> str:
    """What a sign-off step checked: the sha256 of the library GDS ('' if there is none)."""
    g = libdir(t, build) / f"{t.library}.gds"
    return hashlib.sha256(g.read_bytes()).hexdigest() if g.exists() else ""


def save(t, build, step: str, data: dict) -> Path:
    """<step>.json and <step>.stamp (the build it was made from, build_stamp)."""
    d = libdir(t, build) / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{step}.json"
    p.write_text(json.dumps(data, indent=1, sort_keys=True))
    p.with_suffix(".stamp").write_text(build_stamp(t, build) + "\n")
    return p


def stale(t, build, p: Path) -> str | None:
    """Why a step's result file does not belong to the current build, or None. A file with a
    stamp must carry the current GDS's; one without (a step that does not use save) must be
    newer than the GDS. A crashed step so cannot pass on a previous run's file."""
    p = Path(p)
    if not p.exists():
        return f"{p.name} missing"
    st = p.with_suffix(".stamp")
    if st.exists():
        if st.stat().st_mtime + 1 < p.stat().st_mtime:      # save() writes both together
            return f"{p.name} was rewritten without its stamp"
        return None if st.read_text().strip() == build_stamp(t, build) else \
            f"{p.name} is from another build (stamp differs from {t.library}.gds)"
    g = libdir(t, build) / f"{t.library}.gds"
    if g.exists() and p.stat().st_mtime < g.stat().st_mtime:
        return f"{p.name} is older than {g.name}"
    return None


def cell_keys(t, build) -> dict:
    """{cell name: key} for the cells that were built."""
    gdir = libdir(t, build) / "gds"
    out = {}
    for k in lib.CELLS:
        n = t.cell_name(*k.rsplit("_", 1))
        if (gdir / f"{n}.gds").exists():
            out[n] = k
    if not out:
        raise SystemExit(f"no built cells for {t.library} in {gdir}: run `make` first")
    return out


# ------------------------------------------------------------------------- DRC
def build_contexts(t, build, gds: Path | None = None, names: dict | None = None,
                   which: tuple = ("taps", "array", "hd")):
    """Write the context GDS; returns (path, [Context]). `which`: the contexts to build
    (between taps, abutment array, the row with hd cells where the template has one)."""
    gds = gds or libdir(t, build) / f"{t.library}.gds"
    names = names or cell_keys(t, build)
    ly = db.Layout()
    ly.dbu = 0.001
    loaded = contexts.load_cells(gds, ly)
    tapname = t.cell_name("tap", 1)
    if tapname not in loaded:
        raise SystemExit(f"{t.library}: no tap cell {tapname} to build contexts with")
    tap = loaded[tapname]
    heights = {n: round(loaded[n].dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"])).height(), 3)
               for n in names}
    cells = {n: loaded[n] for n in names if abs(heights[n] - t.height) < 1e-6}
    double = [names[n] for n in names if abs(heights[n] - 2 * t.height) < 1e-6]
    odd = [n for n in names if n not in cells and names[n] not in double]
    if odd:
        raise SystemExit(f"{t.library}: cells of a height contexts cannot place: {odd}")
    ctxs = ([contexts.between_taps(ly, t, cells, tap, names)] if "taps" in which else []) + \
        ([contexts.abutment_array(ly, t, {n: c for n, c in cells.items()}, tap, names)]
         if "array" in which else [])
    hd = contexts.hd_mixed_row(ly, t, cells, names) if "hd" in which else None
    if hd:
        ctxs.append(hd)
    if double:
        bykey = {k: loaded[t.cell_name(*k.rsplit("_", 1))] for k in
                 set(double) | {"tap_1", "fill_1", "fill_2", "fill_4"} | set(contexts_dbl.LOGIC)}
        ctxs += [contexts_dbl.ctx_taps(ly, t, bykey, double),
                 contexts_dbl.ctx_array(ly, t, bykey, double)]
        if hd:
            ctxs.append(contexts_dbl.ctx_hd(ly, t, bykey, double))
    out = libdir(t, build) / "ctx" / f"{t.library}_contexts.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    bbs = {c.top: ly.cell(c.top).dbbox() for c in ctxs}
    return out, ctxs, bbs


def run_drc(t, build, gds=None, names=None, jobs: int = 2, log=print,
            which: tuple = ("taps", "array", "hd")) -> dict:
    names = names or cell_keys(t, build)
    path, ctxs, bbs = build_contexts(t, build, gds, names, which)
    wd = path.parent
    tasks = []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c in ctxs:
            b = bbs[c.top]
            tasks.append((c, "magic", ex.submit(magic.drc, path, c.top, wd / "magic",
                                                (b.left, b.bottom, b.right, b.top))))
            tasks.append((c, "klayout", ex.submit(kdrc.drc, path, c.top, wd / "klayout")))
        res = {}
        for c, tool, f in tasks:
            r = f.result()
            log(f"[drc] {t.name} {c.top} {tool}: {r['total']} "
                + (" ".join(f"{k}={v}" for k, v in sorted(r["rules"].items())) or "clean"))
            per = {}
            for b in r["boxes"]:
                box, why = b[0], b[1]
                # KLayout reports a marker inside a sub-cell in that cell's coordinates
                cell = b[2] if len(b) > 2 else c.top
                who = c.blame(box) if cell == c.top else {names.get(cell, cell)}
                for k in who or {"(unplaced)"}:
                    per.setdefault(k, {}).setdefault(why, 0)
                    per[k][why] += 1
            res[f"{c.top}:{tool}"] = dict(total=r["total"], rules=r["rules"], per_cell=per)
    return res


# ------------------------------------------------------------------------- LVS
def schematic(key: str, where: Path | None = None) -> Path | None:
    p = Path(where or SCHEMATICS) / f"{key}.cdl"
    return p if p.exists() else None


def run_lvs(t, build, gds=None, names=None, log=print, schematics: Path | None = None) -> dict:
    """Each cell's extracted netlist against its schematic: netgen with the kit's setup (devices,
    nets, pins by name, W and L to the setup's tolerance), or the device-free check; and the
    schematic's subckt port order against the library's (lvs.port_problem), which netgen does
    not see. A cell matches only when both hold."""
    gds = gds or libdir(t, build) / f"{t.library}.gds"
    names = names or cell_keys(t, build)
    wd = libdir(t, build) / "lvs"
    nets = magic.extract_lvs_many(gds, list(names), wd)
    res = {}
    for n, k in names.items():
        ref = schematic(k, schematics)
        if ref is None:
            res[k] = dict(match=False, result=f"no schematic {k}.cdl in {schematics or SCHEMATICS}")
            log(f"[lvs] {t.name} {n}: {res[k]['result']}")
            continue
        # a cell from outside the library (a retargeted foreign cell) has no interface record:
        # its own schematic is its reference, and the result says the order was not judged
        text = ref.read_text()
        order = lvs.port_problem(text, k) if k in lib.CELLS else None
        if lvs._subckt(text)[1] == 0:
            res[k] = lvs.devicefree(nets[n], ref)
        else:
            res[k] = lvs.netgen(nets[n], n, [lvs.apply_shorts(ref, nets[n], wd / f"{k}.ref.cdl")], k, wd, n)
        if order:
            res[k] = dict(res[k], match=False, result=f"{order}; netgen: {res[k]['result']}")
        elif k not in lib.CELLS:
            res[k] = dict(res[k], result=f"{res[k]['result']} (port order not judged: not a library cell)")
        log(f"[lvs] {t.name} {n}: {res[k]['result']}")
    return res


# ------------------------------------------------------------------------- report
COLUMNS = ["template", "cell", "magic_drc", "klayout_drc", "abut_magic", "abut_klayout", "hd_row", "lvs"]
# written by later steps as col_<name>.json; each must be there, or the sign-off did not run it
LATER = ["hd_rows", "pex_tt", "pex_slow", "pex_0v30", "hyst", "kit_xor", "liberty", "resim", "routed"]


def _fresh_json(t, build, p: Path):
    """The file's data when it belongs to the current build, else None."""
    return json.loads(p.read_text()) if p.exists() and not stale(t, build, p) else None


def rows_for(t, build) -> list[dict]:
    d = libdir(t, build) / "signoff"
    drc = _fresh_json(t, build, d / "drc.json")
    lv = _fresh_json(t, build, d / "lvs.json")
    rows = []
    for n, k in cell_keys(t, build).items():
        row = {"template": t.name, "cell": n}
        if drc:
            def cnt(prefix, tool):
                r = drc.get(f"{prefix}_{t.name}:{tool}")
                if r is None:
                    return ""
                return sum(sum(v.values()) for b, v in r["per_cell"].items()
                           if b == k or b == k + "_mx")
            # double-height cells live in the *2 contexts; blame keys may carry _mx (mirrored)

            def both(prefix, tool):
                a = cnt(prefix, tool)
                b = cnt(prefix + "2", tool) if f"{prefix}2_{t.name}:{tool}" in drc else 0
                return (a or 0) + (b or 0) if a != "" else a
            row["magic_drc"] = both("CTX_TAPS", "magic")
            row["klayout_drc"] = both("CTX_TAPS", "klayout")
            row["abut_magic"] = both("CTX_ARRAY", "magic")
            row["abut_klayout"] = both("CTX_ARRAY", "klayout")
            if f"CTX_HD_{t.name}:magic" in drc:
                row["hd_row"] = both("CTX_HD", "magic") + both("CTX_HD", "klayout")
            else:
                row["hd_row"] = "n/a"
        if lv:
            row["lvs"] = "match" if lv.get(k, {}).get("match") else "fail"
        rows.append(row)
    return rows


def context_totals(t, build) -> dict:
    data = _fresh_json(t, build, libdir(t, build) / "signoff" / "drc.json")
    return {k: v["total"] for k, v in (data or {}).items()}


def clean(v) -> bool:
    return v in (0, "0", "match", "pass", "n/a")


def na_reason(col: str, t, key: str) -> str | None:
    """Why `col` does not apply to cell `key` on template t (spec.yaml not_applicable), or None
    when the spec does not say so: then `n/a` is not clean."""
    from .. import spec
    from ..libchar import kind
    from .contexts import hd_row_applies
    na = (spec.get("not_applicable") or {}).get(col)
    if not na or key not in lib.CELLS:
        return None
    if kind(key) in na.get("classes", ()) or key in na.get("cells", ()):
        return na["reason"]
    if na.get("all_but_hysteresis_cell") and key != spec.get("bounds.hysteresis.cell"):
        return na["reason"]
    if na.get("templates_off_kit_row") and not hd_row_applies(t):
        return na["reason"]
    return None


def report(build, out_csv: Path, names=None, quiet: bool = False, problems: list | None = None) -> int:
    """Write the CSV; exit code 1 if anything is not clean. `problems` collects what is not
    about one cell (stale files, markers in a context)."""
    rows, bad = [], []
    cols = list(COLUMNS) + list(LATER)
    for tn in names or templates.names():
        t = templates.load(tn)
        if not (libdir(t, build) / "gds").exists():
            continue
        rows += rows_for(t, build)
        for step in ("drc", "lvs"):
            why = stale(t, build, libdir(t, build) / "signoff" / f"{step}.json")
            if why:
                bad.append(f"{t.name}: {why}")
        for k, v in context_totals(t, build).items():
            if v:
                bad.append(f"{k}: {v} markers")
    # merge extra columns written by later steps (pex, routed, ...): build/*/signoff/col_*.json;
    # a file from another build is not merged (its cells then read 'not run')
    for tn in names or templates.names():
        t = templates.load(tn)
        for p in sorted((libdir(t, build) / "signoff").glob("col_*.json")):
            col = p.stem[4:]
            if col not in cols:
                cols.append(col)
            why = stale(t, build, p)
            if why:
                bad.append(f"{t.name}: {col}: {why}")
                continue
            vals = json.loads(p.read_text())
            for r in rows:
                if r["template"] == t.name and r["cell"] in vals:
                    r[col] = vals[r["cell"]]
    # n/a only where the spec says a check does not apply (with its reason); any other is a failure
    for r in rows:
        for c in cols[2:]:
            if r.get(c) == "n/a" and not na_reason(c, templates.load(r["template"]), r["cell"].split("__", 1)[-1]):
                r[c] = "n/a not allowed by spec.yaml not_applicable"
    out_csv.parent.mkdir(parents=True, exist_ok=True)
    with out_csv.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols)
        w.writeheader()
        for r in rows:
            w.writerow({c: r.get(c, "") for c in cols})
    if problems is not None:
        problems.extend(bad)
    for r in rows:
        for c in cols[2:]:
            if c in r and not clean(r[c]):
                bad.append(f"{r['template']} {r['cell']}: {c} = {r[c]}")
            if c not in r or r[c] == "":
                bad.append(f"{r['template']} {r['cell']}: {c} not run")
    if not quiet:
        print(f"[signoff] {len(rows)} rows -> {out_csv}")
        for b in bad:
            print(f"[signoff] FAIL {b}")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("step", choices=["drc", "lvs", "report"])
    ap.add_argument("-t", "--template")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--csv", default=str(ROOT / "reports" / "signoff.csv"))
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.step == "report":
        return report(Path(a.build), Path(a.csv))
    t = templates.load(a.template)
    t0 = time.time()
    if a.step == "drc":
        r = run_drc(t, Path(a.build), jobs=a.jobs)
        dirty = sum(v["total"] for v in r.values())
    else:
        r = run_lvs(t, Path(a.build))
        dirty = sum(not v["match"] for v in r.values())
    save(t, Path(a.build), a.step, r)
    print(f"[{a.step}] {t.library}: {'clean' if not dirty else f'{dirty} failing'} "
          f"({time.time() - t0:.1f} s)")
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main())
