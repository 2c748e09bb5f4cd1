"""Our cells against the kit's closest sky130_fd_sc_hd cells at 0.40 V (reports/compare-kit.md
and reports/compare-kit.csv).

    python -m ostrack.libchar kit [-t t272 -t t408] [--cells inv_1,nand2_1] [-j N]   (make compare-kit)

Both libraries by default (t408 holds the same transistors as t272, retargeted; its parasitics
differ). --cells runs a subset and writes build/kitcmp/compare-kit.md (and .csv), not the
committed report.

Same bench for both: ostrack.char (linear input ramps, 50 % delays, 20-80 % transitions,
supply energy) on the same slew x load points at the first core corner of spec.yaml
(liberty.core_corners[0], tt_027C_0v40): slews bounds.char.kit_slews_ns, loads
bounds.char.kit_light_load_pf and bounds.bench_load_pf. Kit cells are simulated from the kit's
own netlist, read where it lies: $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/
sky130_fd_sc_hd.spice (tech.pdk_dir; devices only, no parasitics). Ours are simulated twice:
from the canonical Magic PEX netlist (R and C, what the
Liberty is made from) and from the device-only Magic extraction (like the kit netlist), so
the layout parasitics and the sizing can be told apart.
Then every kit cell (and ours) is run at one mid-grid point at the other core corners
(ss_n40C_0v40, ff_125C_0v40; the larger slew scaled by the ratio of the corners'
max_transition, bench_load_pf): a cell whose output does not settle to its rail is reported
as not working there.

The CSV has one row per template and cell pair at the reference point (the larger slew,
bench_load_pf): areas, energy per output cycle, delays, transitions and their ratios ours / kit,
plus the worst energy ratio over all compared points.
"""
from __future__ import annotations

import csv
import itertools
import multiprocessing as mp
import time
from pathlib import Path

from . import cells as lib
from . import char, libchar, spice, templates
from . import spec as pspec
from .tech import one_line
from .verify import magic, signoff
from .verify.pex import swing_frac as swing
from .views.lef import KIT_LIB, kit_macro_sizes, kit_spice


PAIRS = [("inv_1", "inv_1"), ("inv_2", "inv_2"), ("nand2_1", "nand2_1"), ("nor2_1", "nor2_1"),
         ("a21oi_1", "a21oi_1"), ("buf_1", "buf_1"), ("buf_2", "buf_2"), ("buf_4", "buf_4"),
         ("tiehi_1", "conb_1"), ("tielo_1", "conb_1")]
# from spec.yaml: the bench corner and the others, and the fixed points (ns 20-80 %, pF)
CORNER = pspec.get("liberty.core_corners")[0]
OTHER_CORNERS = tuple(pspec.get("liberty.core_corners")[1:])
SLEWS = [float(x) for x in pspec.get("bounds.char.kit_slews_ns")]
LOADS = [float(pspec.get("bounds.char.kit_light_load_pf")), float(pspec.get("bounds.bench_load_pf"))]
REF_POINT = (SLEWS[-1], LOADS[-1])      # the CSV's point: the larger slew, bench_load_pf


def other_corner_slew(corner: str) -> float:
    """The larger bench slew moved to `corner` by the ratio of the corners' max_transition
    (liberty.limits), 3 significant digits."""
    r = float(char.limits(corner)["max_transition_ns"]) / float(char.limits(CORNER)["max_transition_ns"])
    return float(f"{SLEWS[-1] * r:.3g}")


def kit_spec(kit: str) -> char.CellSpec:
    name = f"{KIT_LIB}__{kit}"
    nl = str(kit_spice())
    if kit == "conb_1":
        return char.CellSpec(name, nl, name, (), ("HI", "LO"), (("HI", "1"), ("LO", "0")),
                             no_inputs=True)
    e = lib.CELLS[kit]
    return char.CellSpec(name, nl, name, tuple(e.inputs), tuple(e.outputs),
                         tuple(sorted(e.function.items())))


def kit_areas(names) -> dict[str, float]:
    """{kit cell: area um2} of the named kit cells (kit library LEF)."""
    return {m: w * h for m, (w, h) in kit_macro_sizes().items() if m in names}


def _unit(args):
    label, spec, corner, slews, loads, wd = args
    t0 = time.monotonic()
    try:
        text = char.characterise([spec], char.Corner.of(corner), jobs=1, slews=slews, loads=loads,
                                 quiet=True, workdir=wd)
        return label, corner, text, None, time.monotonic() - t0
    except Exception as e:
        msg = one_line(e)
        # the report names the cause, not this machine's run folder
        for tail in ("(window", "(see "):
            msg = msg[:msg.index(tail)].strip() if tail in msg else msg
        return label, corner, None, f"{type(e).__name__}: {msg[:300]}", time.monotonic() - t0


def dc_levels(args):
    """Output DC level for every input state (op), like the PEX bench's static test: a state
    passes when the output is >= swing() x VDD for a 1 and <= (1 - swing()) x VDD for a 0."""
    label, spec, corner, wd = args
    co = char.Corner.of(corner)
    states = [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]
    body = []
    for k, st in enumerate(states):
        body += [f"alter vi_{p} {co.vdd if b else 0.0}" for p, b in st.items()]
        body.append("op")
        body += [f"let v{k}_{o.lower()} = v(out_{o})\nprint v{k}_{o.lower()}" for o in spec.outputs]
    deck = char._bench(spec, co, {}) + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"
    try:
        r = spice.run(deck, wd, name="dc")
    except Exception as e:
        return label, corner, None, f"{type(e).__name__}: {str(e).splitlines()[0][:200]}"
    rows = []
    for k, st in enumerate(states):
        for o in spec.outputs:
            want = char.parse_function(spec.function(o))(st)
            rows.append((st, o, bool(want), r.get(f"v{k}_{o.lower()}")))
    return label, corner, rows, None


def metrics(text: str, cell: str) -> dict:
    """Per point (i, j): worst delay/transition over arcs, energy per output cycle (mean over
    arcs: rise_power + fall_power + C V^2), leakage, max input cap."""
    lb = char.read_lib(text)
    from liberty.types import select_cell
    cg = select_cell(lb, cell)
    vdd = float(str([a for a in lb.attributes if a.name == "nom_voltage"][0].value))
    out = {"leak": float(str(cg["cell_leakage_power"])), "cap": 0.0, "pts": {}}
    arcs = []
    for p in cg.get_groups("pin"):
        if str(p["direction"]) == "input":
            out["cap"] = max(out["cap"], float(str(p["capacitance"])))
        for tg in p.get_groups("timing"):
            arcs.append((str(tg["related_pin"]).strip('"'), str(p.args[0]).strip('"')))
    if not arcs:
        return out
    energy = []
    for p in cg.get_groups("pin"):
        for ip in p.get_groups("internal_power"):
            r = char._arr(ip.get_groups("rise_power")[0], "values")
            f = char._arr(ip.get_groups("fall_power")[0], "values")
            loads = char._arr(ip.get_groups("rise_power")[0], "index_2")[0]
            energy.append([[r[i][j] + f[i][j] + loads[j] * vdd ** 2 for j in range(len(loads))]
                           for i in range(len(r))])
    tabs = [char.lib_tables(lb, cell, a, o) for a, o in arcs]
    s1, s2, _ = tabs[0]["cell_rise"]
    for i in range(len(s1)):
        for j in range(len(s2)):
            d = {k: max(t[k][2][i][j] for t in tabs) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            d["energy"] = sum(e[i][j] for e in energy) / len(energy)
            out["pts"][(s1[i], s2[j])] = d
    return out


def main(build: Path, root: Path, jobs: int, tnames=None, only=None, log=libchar._log) -> int:
    """Kit cells once, ours per template (default: all). `only` (keys such as inv_1) restricts
    the pairs and writes the report to build/kitcmp/ instead of reports/ (a partial run)."""
    build, root = Path(build), Path(root)
    ts = [templates.load(x) for x in (tnames or templates.names())]
    pairs = [(o, k) for o, k in PAIRS if not only or o in only]
    if not pairs:
        raise SystemExit(f"compare-kit: no cell pair among {sorted(only)} (pairs: {', '.join(o for o, _ in PAIRS)})")
    units, specs, bykey, our_area = [], {}, {}, {}
    for t in ts:
        names = signoff.cell_keys(t, build)
        bk = {k: n for n, k in names.items()}
        bykey[t.name] = bk
        wd = signoff.libdir(t, build) / "kitcmp"
        keys = [o for o, _k in pairs if o in bk]
        pex = libchar.extract(t, build, jobs, {bk[k]: k for k in keys}, sub="kitcmp")
        lvs = magic.extract_lvs_many(signoff.libdir(t, build) / f"{t.library}.gds", [bk[k] for k in keys], wd / "lvs")
        for ours, kit in pairs:
            if ours not in bk:
                continue
            n = bk[ours]
            sp = libchar.make_spec(n, ours, pex[n], 0.0)
            specs[(f"pex:{t.name}", ours)] = sp
            specs[(f"dev:{t.name}", ours)] = char.CellSpec(**{**sp.__dict__, "netlist": str(lvs[n].resolve())})
            specs[("kit", kit)] = kit_spec(kit)
        our_area[t.name] = libchar.areas(signoff.libdir(t, build) / f"{t.library}.gds", [bk[k] for k in keys])

    def simdir(variant: str) -> Path:
        t = variant.split(":")[1] if ":" in variant else None
        base = signoff.libdir(templates.load(t), build) if t else build
        return base / "kitcmp" / "sim" / variant.split(":")[0]
    for (variant, k), sp in sorted(specs.items()):
        units.append(((variant, k), sp, CORNER, SLEWS, LOADS, str(simdir(variant) / CORNER)))
    # can each kit cell (and each of ours) work at the other 0.4 V corners? one mid-grid point
    for corner in OTHER_CORNERS:
        sl = [other_corner_slew(corner)]
        for (variant, k), sp in sorted(specs.items()):
            if variant.startswith("dev") or sp.no_inputs:
                continue
            units.append(((variant, k), sp, corner, sl, [LOADS[-1]], str(simdir(variant) / corner)))
    log(f"[kit] {', '.join(t.library for t in ts)}: {len(units)} runs on {min(jobs, len(units))} processes")
    t0 = time.monotonic()
    res = {}
    ctx = mp.get_context("fork")
    with ctx.Pool(min(jobs, len(units))) as pool:
        for k, (label, corner, text, err, dt) in enumerate(pool.imap_unordered(_unit, units), 1):
            res[(label, corner)] = (text, err, dt)
            log(f"[kit] {k}/{len(units)} {label[0]} {label[1]} @ {corner}: {'ok' if text else err} ({dt:.0f} s)")
    dcu = [((v, k), sp, c, str(simdir(v).parent.parent / "dc" / v.replace(":", "_") / k / c))
           for (v, k), sp in sorted(specs.items()) if not v.startswith("dev") for c in (CORNER,) + OTHER_CORNERS]
    dc = {}
    with ctx.Pool(min(jobs, len(dcu))) as pool:
        for label, corner, rows, err in pool.imap_unordered(dc_levels, dcu):
            dc[(label, corner)] = (rows, err)
    log(f"[kit] {len(dcu)} DC runs done")
    kit_area = kit_areas({f"{KIT_LIB}__{k}" for _o, k in pairs})
    out = (build / "kitcmp" / "compare-kit.md") if only else (root / "reports" / "compare-kit.md")
    report(res, dc, specs, kit_area, our_area, bykey, out, ts, pairs, time.monotonic() - t0)
    write_csv(res, specs, kit_area, our_area, bykey, out.with_suffix(".csv"), ts, pairs)
    log(f"[kit] wrote {out} and {out.with_suffix('.csv').name} ({time.monotonic() - t0:.0f} s)")
    return 0


def _r(a: float, b: float) -> str:
    if b == 0 or a is None or b is None:
        return "n/a"
    return f"{a / b:.2f}"


def _si(x: float, unit: str) -> str:
    """ns -> readable."""
    if unit == "ns":
        if abs(x) >= 1e6:
            return f"{x / 1e6:.3g} ms"
        return f"{x / 1000:.3g} us" if abs(x) >= 1000 else f"{x:.3g} ns"
    return f"{x:.3g} {unit}"


def report(res, dc, specs, kit_area, our_area, bykey, out: Path, ts, pairs=PAIRS, wall=None) -> None:
    co = char.Corner.of(CORNER)
    L = [f"# Our cells against the kit's closest cells at {co.vdd:.2f} V", "",
         "Generated by `make compare-kit` (`python -m ostrack.libchar kit`, module `ostrack/kitcompare.py`).", "",
         "Bench: `ostrack.char`, the same for both (linear input ramps with the given 20-80 % time, delay 50 % -> 50 %, "
         f"transition 20-80 %, `combined` models, gmin 1e-15). Corner {CORNER} (spec.yaml: section {co.section}, "
         f"{co.temp:g} C, VPWR = VPB = {co.vdd:.2f} V). "
         f"Kit cells: `{KIT_LIB}` netlists from `$PDK_ROOT/$PDK/libs.ref/{KIT_LIB}/spice/{KIT_LIB}.spice` "
         "(devices only). Ours: libraries " + ", ".join(f"`{t.library}`" for t in ts) + " (the same transistors; t408 is "
         "retargeted from t272, docs/retarget.md), each simulated from its Magic PEX netlist (R and C; what the Liberty "
         "uses) and from the device-only Magic extraction (comparable with the kit netlist). The kit cells are simulated "
         "once and compared with both libraries.", "",
         "Figures per cell: **delay** = worst of cell_rise/cell_fall over all arcs; **transition** = worst of "
         "rise/fall transition; **energy** = supply energy per output cycle (rise_power + fall_power + C_load x V^2, "
         "mean over arcs); **leakage** = mean over input states; **cap** = largest input pin capacitance. "
         "Ratios are ours / kit: below 1 means ours is faster, smaller or cheaper.", ""]
    for slew, load, t in itertools.product(SLEWS, LOADS, ts):
        bk = bykey[t.name]
        L += [f"## {t.library}: input slew {_si(slew, 'ns')}, load {load * 1e3:g} fF", "",
              "| ours | kit | kit delay | kit transition | kit energy (fJ) | delay ratio PEX (dev) | "
              "transition ratio PEX (dev) | energy ratio PEX (dev) |", "|---|---|---:|---:|---:|---:|---:|---:|"]
        for ours, kit in pairs:
            if ours not in bk or lib.CELLS[ours].inputs == []:
                continue
            mk = _m(res, ("kit", kit), specs)
            mp_ = _m(res, (f"pex:{t.name}", ours), specs)
            md = _m(res, (f"dev:{t.name}", ours), specs)
            if not mk or not mp_ or not mk["pts"]:
                L.append(f"| {ours} | {kit} | failed | | | | | |")
                continue
            k, p, d = mk["pts"][(slew, load)], mp_["pts"][(slew, load)], md["pts"][(slew, load)] if md else None
            kd = max(k["cell_rise"], k["cell_fall"])
            kt = max(k["rise_transition"], k["fall_transition"])
            pd = max(p["cell_rise"], p["cell_fall"])
            pt = max(p["rise_transition"], p["fall_transition"])
            dd = max(d["cell_rise"], d["cell_fall"]) if d else None
            dt = max(d["rise_transition"], d["fall_transition"]) if d else None
            L.append(f"| {ours} | {kit} | {_si(kd, 'ns')} | {_si(kt, 'ns')} | {k['energy'] * 1e3:.3g} | "
                     f"{_r(pd, kd)} ({_r(dd, kd)}) | {_r(pt, kt)} ({_r(dt, kt)}) | "
                     f"{_r(p['energy'], k['energy'])} ({_r(d['energy'], k['energy']) if d else 'n/a'}) |")
        L.append("")
    L += [f"## Static figures ({CORNER})", "",
          "| library | ours | kit | area ours / kit (um2) | leakage ours PEX / kit (pW) | leakage ratio | input cap ours / kit (fF) | cap ratio |",
          "|---|---|---|---:|---:|---:|---:|---:|"]
    for t, (ours, kit) in itertools.product(ts, pairs):
        bk = bykey[t.name]
        if ours not in bk:
            continue
        mk, mp_ = _m(res, ("kit", kit), specs), _m(res, (f"pex:{t.name}", ours), specs)
        if not mk or not mp_:
            L.append(f"| {t.library} | {ours} | {kit} | | failed | | | |")
            continue
        a_o, a_k = our_area[t.name][bk[ours]], kit_area.get(f"{KIT_LIB}__{kit}", 0.0)
        cap = (f"{mp_['cap'] * 1e3:.3g} / {mk['cap'] * 1e3:.3g}", _r(mp_["cap"], mk["cap"])) if mk["cap"] else ("n/a", "n/a")
        L.append(f"| {t.library} | {ours} | {kit} | {a_o:.3g} / {a_k:.3g} | {mp_['leak'] * 1e3:.3g} / {mk['leak'] * 1e3:.3g} | "
                 f"{_r(mp_['leak'], mk['leak'])} | {cap[0]} | {cap[1]} |")
    L += ["", "Kit conb_1 holds no transistor (two poly resistors, HI to VPWR and LO to VGND), so its leakage is 0 and "
          "a ratio is meaningless; tiehi_1/tielo_1 each use a transistor pair.", "",
          f"## Do the cells work at {co.vdd:.2f} V at every corner?", "",
          "**DC**: every input state, `op`, output loaded by nothing but the 1 fF bench cap; a state passes when the output "
          f"is >= {100 * swing():g} % of VDD for a 1 and <= {100 * (1 - swing()):g} % of VDD for a 0 (the PEX bench's "
          "criterion, spec bounds.swing_frac). Shown: the lowest high level "
          "and the highest low level over all states, in % of VDD. **Transient**: one point in the middle of each corner's "
          f"grid (slew {_si(SLEWS[-1], 'ns')} x the ratio of the corner's max_transition to {CORNER}'s: "
          + ", ".join(f"{c} {_si(other_corner_slew(c), 'ns')}" for c in OTHER_CORNERS)
          + f"; load {LOADS[-1] * 1e3:g} fF); \"settles\" = the characteriser's settle test passed for every "
          f"arc (output within {100 * char.settle_tol():g} % of VDD of its rail, or on a plateau past the 20/80 % level); the worst delay is given.", "",
          "| cell | " + " | ".join(f"{c} DC" for c in (CORNER,) + OTHER_CORNERS) + " | "
          + " | ".join(f"{c} transient" for c in OTHER_CORNERS) + " |",
          "|---|" + "---|" * (1 + 2 * len(OTHER_CORNERS))]
    dc_fail = []
    for (variant, k), sp in sorted(specs.items(), key=lambda x: (x[0][0] != "kit", x[0][1])):
        if variant.startswith("dev"):
            continue
        row = []
        for c in (CORNER,) + OTHER_CORNERS:
            rows, err = dc.get(((variant, k), c), (None, "not run"))
            if rows is None:
                row.append("error: " + err)
                continue
            hi = [v for _s, _o, w, v in rows if w and v is not None]
            lo = [v for _s, _o, w, v in rows if not w and v is not None]
            vdd = char.Corner.of(c).vdd
            bad = [(st, o, v) for st, o, w, v in rows
                   if v is None or (w and v < swing() * vdd) or (not w and v > (1 - swing()) * vdd)]
            txt = (f"hi >= {100 * min(hi) / vdd:.1f} %" if hi else "") + (", " if hi and lo else "") + \
                  (f"lo <= {100 * max(lo) / vdd:.1f} %" if lo else "")
            if bad:
                st, o, v = max(bad, key=lambda b: 9.0 if b[2] is None else
                               abs(b[2] - (vdd if char.parse_function(sp.function(b[1]))(b[0]) else 0.0)))
                worst = ", ".join(f"{p}={b}" for p, b in st.items())
                txt = f"**fails**: {o} = {v:.3f} V at {worst or 'no input'} ({txt})"
                dc_fail.append((sp.name, c, f"{o} = {v:.3f} V ({100 * v / vdd:.0f} % of VDD) at {worst}"))
            row.append(txt)
        for c in OTHER_CORNERS:
            if sp.no_inputs:
                row.append("n/a")
                continue
            text, err, _ = res.get(((variant, k), c), (None, "not run", 0))
            if text:
                m = metrics(text, sp.name)
                pt = next(iter(m["pts"].values()))
                row.append(f"settles (delay {_si(max(pt['cell_rise'], pt['cell_fall']), 'ns')})")
            else:
                e = err.split(": ", 1)[-1]
                if "did not settle" in e:
                    row.append("**does not settle**: " + e.split(" @ ")[0].replace("|", "/"))
                else:    # e.g. the DC state before an edge is not the function's value
                    row.append("**fails**: " + e.replace("|", "/"))
        L.append(f"| {sp.name} | " + " | ".join(row) + " |")
    fails = [(k, c) for ((v, k), c), (text, err, _) in res.items() if v == "kit" and not text]
    L += ["", "## Findings", ""]
    if dc_fail:
        L.append(f"* DC failures at {co.vdd:.2f} V (output not within {100 * (1 - swing()):g} % of its rail in some input state):")
        L += [f"  * {n} at {c}: {w}" for n, c, w in sorted(dc_fail)]
    if fails:
        L.append("* Kit cells that could not be characterised at the mid-grid point (the transient did not settle, "
                 "or the DC state before an edge is not the function's value): "
                 + ", ".join(f"{k} at {c}" for k, c in sorted(fails)) + ".")
    if not dc_fail and not fails:
        L.append(f"* Every cell compared here works at all {1 + len(OTHER_CORNERS)} {co.vdd:.2f} V corners.")
    tot = sum(dt for _t, _e, dt in res.values())
    L += ["", f"Simulation time: {tot:.0f} s of ngspice runs in total (sum over runs)"
          + (f"; {wall:.0f} s wall time." if wall is not None else "."), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")


CSV_FIELDS = ["template", "library", "ours", "kit", "our_cell", "kit_cell", "corner", "slew_ns", "load_pf",
              "our_area_um2", "kit_area_um2", "area_ratio",
              "our_energy_fJ", "kit_energy_fJ", "energy_ratio", "our_dev_energy_fJ", "energy_ratio_worst",
              "our_delay_ns", "kit_delay_ns", "delay_ratio", "our_transition_ns", "kit_transition_ns",
              "transition_ratio", "our_leakage_pW", "kit_leakage_pW", "status"]


def csv_rows(res, specs, kit_area, our_area, bykey, ts, pairs=PAIRS) -> list[dict]:
    """One row per template and cell pair at REF_POINT (see the module doc). Ours = the PEX
    netlist; energy = supply energy per output cycle (mean over arcs); delay/transition =
    worst over arcs and edges; energy_ratio_worst = the largest ours/kit energy ratio over all
    compared points. Empty fields where a figure does not exist (ties: no arc) or a run failed."""
    def g(x, fmt="{:.6g}"):
        return "" if x is None else fmt.format(x)
    rows = []
    for t, (ours, kit) in itertools.product(ts, pairs):
        bk = bykey[t.name]
        if ours not in bk:
            continue
        mk, mp_ = _m(res, ("kit", kit), specs), _m(res, (f"pex:{t.name}", ours), specs)
        md = _m(res, (f"dev:{t.name}", ours), specs)
        a_o, a_k = our_area[t.name][bk[ours]], kit_area.get(f"{KIT_LIB}__{kit}")
        row = dict(template=t.name, library=t.library, ours=ours, kit=kit, our_cell=bk[ours],
                   kit_cell=f"{KIT_LIB}__{kit}", corner=CORNER, slew_ns=g(REF_POINT[0]), load_pf=g(REF_POINT[1]),
                   our_area_um2=g(a_o), kit_area_um2=g(a_k), area_ratio=g(a_o / a_k if a_k else None, "{:.4g}"))
        if not mk or not mp_:
            rows.append(dict(row, status="failed"))
            continue
        row.update(our_leakage_pW=g(mp_["leak"] * 1e3), kit_leakage_pW=g(mk["leak"] * 1e3), status="ok")
        if mk["pts"] and mp_["pts"]:
            k, p = mk["pts"][REF_POINT], mp_["pts"][REF_POINT]
            d = md["pts"][REF_POINT] if md and md["pts"] else None
            kd, pd = max(k["cell_rise"], k["cell_fall"]), max(p["cell_rise"], p["cell_fall"])
            kt = max(k["rise_transition"], k["fall_transition"])
            pt = max(p["rise_transition"], p["fall_transition"])
            worst = max(mp_["pts"][x]["energy"] / mk["pts"][x]["energy"] for x in mk["pts"])
            row.update(our_energy_fJ=g(p["energy"] * 1e3), kit_energy_fJ=g(k["energy"] * 1e3),
                       energy_ratio=g(p["energy"] / k["energy"], "{:.4g}"),
                       our_dev_energy_fJ=g(d["energy"] * 1e3 if d else None),
                       energy_ratio_worst=g(worst, "{:.4g}"),
                       our_delay_ns=g(pd), kit_delay_ns=g(kd), delay_ratio=g(pd / kd, "{:.4g}"),
                       our_transition_ns=g(pt), kit_transition_ns=g(kt), transition_ratio=g(pt / kt, "{:.4g}"))
        rows.append(row)
    return rows


def write_csv(res, specs, kit_area, our_area, bykey, out: Path, ts, pairs=PAIRS) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=CSV_FIELDS, lineterminator="\n")
        w.writeheader()
        for r in csv_rows(res, specs, kit_area, our_area, bykey, ts, pairs):
            w.writerow({k: r.get(k, "") for k in CSV_FIELDS})


def _m(res, label, specs, corner=CORNER):
    text, _err, _dt = res.get((label, corner), (None, None, 0))
    return metrics(text, specs[label].name) if text else None
