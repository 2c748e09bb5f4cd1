"""Liberty for every library cell and corner, from the layout (Magic PEX) through ostrack.char.

    python -m ostrack.libchar char  -t t272 -t t408 [-j N] [--force]   # libs/<lib>/lib/<lib>__<corner>.lib
    python -m ostrack.libchar check -t t272 [-j N]                       # sign-off columns liberty, resim
    python -m ostrack.libchar bench [-j N]                               # reports/bench-char.md
    python -m ostrack.libchar kit [-j N]                                 # reports/compare-kit.md

Flow (docs/libchar.md):
  * PEX of every cell with `verify.magic.extract_pex_many` (R and C), written again in a
    canonical form (elements sorted and renumbered, R/C values to 4 significant digits):
    Magic writes its coupling capacitors in a run-dependent order and sums a few of them in a
    run-dependent order (last printed digit), so the raw text is not reproducible; the canonical
    text is, and it is what is simulated and hashed.
  * one `char.CellSpec` per cell from `cells.CELLS` (pins, function) and the layout (area =
    areaid.standardc box); logic cells and buffers get NLDM tables; ties (function "1"/"0") get
    leakage only; tap and fill cells are physical-only cells (area, pg pins, leakage 0 since
    their extraction holds no device, `dont_touch`/`dont_use`), in every file.
  * corners: tt_027C_0v40, ss_n40C_0v40, ff_125C_0v40 for every cell; tt_027C_1v80 for the
    cells with power_domain "both" (buffers, ties) in a separate file.
  * each (cell, corner) is one unit of work (char.characterise of that cell, jobs=1) in a
    process pool; results are cached in build/<lib>/char/cells by the hash of their inputs,
    merged per corner, and the Liberty header records the sha256 of every input (each
    cell's canonical PEX text and CellSpec, the corner, char.py, spice.py, this flow's
    format number, the PDK's nodeinfo.json). `check` re-extracts the PEX and recomputes
    those hashes: a mismatch means the committed Liberty is stale (run `make char`).
"""
from __future__ import annotations

import argparse
import copy
import dataclasses
import hashlib
import json
import math
import multiprocessing as mp
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as lib
from . import char, spice, templates
from .verify import magic, signoff

ROOT = Path(__file__).resolve().parents[1]
CORE_CORNERS = ("tt_027C_0v40", "ss_n40C_0v40", "ff_125C_0v40")
HV_CORNERS = ("tt_027C_1v80",)
RESIM_CORNERS = ("tt_027C_0v40", "ss_n40C_0v40")
N_INDEX = 11         # 5 ns..50 us x corner scale, 2.5x apart (7 points 3.16x apart missed the inv_1 ss knee by 11 %)
FORMAT = 1          # bump when this module changes what it writes into a Liberty file
ROUND_SIG = magic.ROUND_SIG
canonical_netlist = magic.canonical_pex   # shared with the PEX bench (verify/pex.py)
HASH_TAG = "ostrack.libchar inputs"


def nproc() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _log(msg: str) -> None:
    print(msg, flush=True)


def sha(text: str | bytes) -> str:
    return hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


# ---------------------------------------------------------------------------------------
# cells

def kind(key: str) -> str:
    e = lib.CELLS[key]
    if not e.outputs:
        return "physical"
    if not e.inputs:
        return "tie"
    if "VDDL" in getattr(e, "extra_power", {}):
        return "shifter"
    return "logic"


def shifter_corner(key: str) -> str:
    """Level shifters: VPWR 1.8 V, VDDL = the cell's own check voltage (Entry.vddl_v), tt 27 C."""
    v = getattr(lib.CELLS[key], "vddl_v", 0.40)
    return f"tt_027C_1v80_l{int(v)}v{round(100 * (v - int(v))):02d}"


def corners_for(key: str) -> tuple[str, ...]:
    """Physical cells go into every core/1.8 V file; "both" cells also into the 1.8 V file;
    level shifters into a file of their own corner (VDDL in the name)."""
    e = lib.CELLS[key]
    k = kind(key)
    if k == "shifter":
        return (shifter_corner(key),)
    if k == "physical" or e.power_domain == "both":
        return CORE_CORNERS + HV_CORNERS
    return CORE_CORNERS


def lib_path(t, corner: str, root: Path = ROOT) -> Path:
    return Path(root) / "libs" / t.library / "lib" / f"{t.library}__{corner}.lib"


def all_corners(keys) -> tuple[str, ...]:
    extra = sorted({c for k in keys for c in corners_for(k)} - set(CORE_CORNERS + HV_CORNERS))
    return CORE_CORNERS + HV_CORNERS + tuple(extra)


def devices(text: str) -> int:
    return sum(1 for ln in text.splitlines() if ln[:1] in "XMxm")


def extract(t, build: Path, jobs: int, names: dict | None = None, sub: str = "char") -> dict[str, Path]:
    """PEX of every built cell, canonical form in build/<lib>/<sub>/net/<cell>.spice."""
    names = names or signoff.cell_keys(t, build)
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    wd = signoff.libdir(t, build) / sub
    plain = {n for n, k in names.items() if kind(k) == "physical"}
    return magic.extract_pex_canonical(gds, sorted(names), wd / "pex", wd / "net", plain=plain, jobs=jobs)


def areas(gds: Path, names) -> dict[str, float]:
    """Cell area (um2) = bounding box of the areaid.standardc (81/4) shapes."""
    import klayout.db as db
    from .tech import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*LAYERS["areaid.standardc"])
    out = {}
    for n in names:
        c = ly.cell(n)
        if c is None or li is None:
            raise ValueError(f"{gds}: no cell {n} or no areaid.standardc layer")
        bb = c.dbbox_per_layer(li)
        if bb.empty():
            raise ValueError(f"{n}: no areaid.standardc box")
        out[n] = round(bb.width() * bb.height(), 6)
    return out


def make_spec(name: str, key: str, netlist: Path, area: float) -> char.CellSpec | None:
    e = lib.CELLS[key]
    k = kind(key)
    if k == "physical":
        return None
    extra = {}
    if k == "shifter":
        extra = dict(extra_pg=(("VDDL", "primary_power"),), input_levels=tuple((p, "VDDL") for p in e.inputs),
                     level_shifter_type="LH")
    return char.CellSpec(name=name, netlist=str(netlist), subckt=name, inputs=tuple(e.inputs),
                         outputs=tuple(e.outputs), functions=tuple(sorted(e.function.items())),
                         area=area, no_inputs=(k == "tie"), **extra)


def spec_text(spec: char.CellSpec | None, name: str, area: float) -> str:
    """The CellSpec as JSON without its (machine-dependent) netlist path."""
    if spec is None:
        d = {"name": name, "area": area, "physical": True}
    else:
        d = dataclasses.asdict(spec)
        d.pop("netlist")
    return json.dumps(d, sort_keys=True, separators=(",", ":"))


@dataclasses.dataclass
class CellIn:
    name: str
    key: str
    spec: char.CellSpec | None
    area: float
    net: str                 # canonical PEX text

    def hashes(self) -> tuple[str, str]:
        return sha(spec_text(self.spec, self.name, self.area)), sha(self.net)


def cell_inputs(t, build: Path, jobs: int, sub: str = "char") -> list[CellIn]:
    names = signoff.cell_keys(t, build)
    nets = extract(t, build, jobs, names, sub)
    ar = areas(signoff.libdir(t, build) / f"{t.library}.gds", names)
    out = []
    for n in sorted(names):
        k = names[n]
        text = nets[n].read_text()
        if kind(k) == "physical" and devices(text):
            raise ValueError(f"{n}: physical-only cell but its extraction has {devices(text)} devices")
        out.append(CellIn(n, k, make_spec(n, k, nets[n], ar[n]), ar[n], text))
    return out


# ---------------------------------------------------------------------------------------
# input hashes (recorded in the Liberty header)

def _file_hash(p: Path) -> str:
    return sha(Path(p).read_bytes()) if Path(p).exists() else "missing"


def tool_hashes() -> dict[str, str]:
    pkg = Path(__file__).resolve().parent
    nodeinfo = spice.pdk_dir() / ".config" / "nodeinfo.json"
    return {"char.py": _file_hash(pkg / "char.py"), "spice.py": _file_hash(pkg / "spice.py"),
            "pdk": _file_hash(nodeinfo)}


def record(library: str, corner: str, cells: list[CellIn], tools: dict | None = None) -> dict:
    tools = tools or tool_hashes()
    return {"library": library, "corner": corner, "format": str(FORMAT), "n_index": str(N_INDEX),
            "tools": dict(sorted(tools.items())),
            "cells": {c.name: dict(zip(("spec", "pex"), c.hashes())) for c in sorted(cells, key=lambda c: c.name)}}


def header_block(rec: dict) -> str:
    lines = [f"/* {HASH_TAG} (sha256; `python -m ostrack.libchar check` recomputes them):",
             f" * library {rec['library']} corner {rec['corner']} format {rec['format']} n_index {rec['n_index']}"]
    for k, v in rec["tools"].items():
        lines.append(f" * tool {k} {v}")
    for n, h in rec["cells"].items():
        lines.append(f" * cell {n} spec {h['spec']} pex {h['pex']}")
    body = "\n".join(lines[1:])
    lines.append(f" * all {sha(body)}")
    return "\n".join(lines) + "\n */\n"


def parse_header(text: str) -> dict | None:
    """The record from a Liberty's header, or None; a header whose `all` hash does not match
    its own lines (hand-edited) is returned with 'corrupt': True."""
    if HASH_TAG not in text[:200]:
        return None
    blk = text[:text.index("*/")]
    rec = {"cells": {}, "tools": {}}
    body = []
    for ln in blk.splitlines()[1:]:
        w = ln.lstrip(" *").split()
        if not w:
            continue
        if w[0] == "all":
            rec["all"] = w[1]
            continue
        body.append(ln)
        if w[0] == "library":
            rec.update(library=w[1], corner=w[3], format=w[5], n_index=w[7])
        elif w[0] == "tool":
            rec["tools"][w[1]] = w[2]
        elif w[0] == "cell":
            rec["cells"][w[1]] = {"spec": w[3], "pex": w[5]}
    rec["corrupt"] = rec.get("all") != sha("\n".join(body))
    return rec


def compare_records(want: dict, have: dict | None) -> dict[str, str]:
    """{cell: "pass" | reason} for every cell of `want` against the header `have`."""
    if have is None:
        return {n: "fail: no libchar input record in the Liberty header (run make char)" for n in want["cells"]}
    common = []
    if have.get("corrupt"):
        common.append("header edited (its own hash does not match)")
    for k in ("library", "corner", "format", "n_index"):
        if have.get(k) != want[k]:
            common.append(f"{k} {have.get(k)} != {want[k]}")
    for k, v in want["tools"].items():
        if have["tools"].get(k) != v:
            common.append(f"{k} changed")
    out = {}
    for n, h in want["cells"].items():
        bad = list(common)
        g = have["cells"].get(n)
        if g is None:
            bad.append("cell not in the Liberty")
        else:
            if g["pex"] != h["pex"]:
                bad.append("PEX netlist changed")
            if g["spec"] != h["spec"]:
                bad.append("CellSpec changed")
        out[n] = "pass" if not bad else "fail: stale Liberty (" + "; ".join(bad) + "), run make char"
    for n in have["cells"]:
        if n not in want["cells"]:
            out.setdefault(n, "fail: Liberty has a cell that was not built")
    return out


# ---------------------------------------------------------------------------------------
# characterisation

def _unit_key(c: CellIn, corner: str, tools: dict) -> str:
    return sha(json.dumps([FORMAT, N_INDEX, corner, list(c.hashes()), sorted(tools.items())]))[:20]


def _char_unit(args):
    """Worker: one cell at one corner (char.characterise with jobs=1). Returns text, seconds."""
    name, spec, corner, cache, wd, library = args
    t0 = time.monotonic()
    text = char.characterise([spec], char.Corner.parse(corner), jobs=1, n_index=N_INDEX, quiet=True,
                             workdir=wd, lib_name=f"{library}__{corner}")
    dt = time.monotonic() - t0
    Path(cache).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(str(cache) + ".tmp")
    tmp.write_text(text)
    tmp.replace(cache)
    return name, corner, dt, text


def physical_group(name: str, area: float):
    from liberty.types import Attribute as A, EscapedString as S, Group
    pg = []
    for p, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        at = [A("pg_type", typ), A("voltage_name", S(p))]
        if typ in ("nwell", "pwell"):
            at.append(A("physical_connection", "device_layer"))
        else:
            at.append(A("related_bias_pin", S("VPB" if p == "VPWR" else "VNB")))
        pg.append(Group("pg_pin", [S(p)], at, []))
    return Group("cell", [S(name)], [A("area", char._f(area)), A("cell_leakage_power", "0"),
                                     A("dont_touch", "true"), A("dont_use", "true")], pg)


def assemble(library: str, corner: str, texts: dict[str, str], physical: dict[str, float],
             rec: dict) -> str:
    """One Liberty from per-cell Liberty texts plus physical-only cells."""
    from liberty.types import EscapedString as S
    if not texts:
        raise ValueError(f"{library} {corner}: no characterised cell")
    libs, heads = {}, set()
    for n in sorted(texts):
        t = texts[n]
        heads.add(t[:t.index("library (")])
        libs[n] = char.read_lib(t)
    if len(heads) != 1:
        raise ValueError(f"{library} {corner}: cells were characterised on different grids")
    first = libs[min(libs)]
    out = copy.deepcopy(first)
    out.args = [S(f"{library}__{corner}")]
    # voltage_map: union over cells
    vmap = {}
    for lb in libs.values():
        for a in lb.attributes:
            if a.name == "voltage_map":
                vmap[str(a.value[0])] = a
    keep = [a for a in out.attributes if a.name != "voltage_map"]
    out.attributes = keep + [vmap[k] for k in sorted(vmap)]
    groups = {}
    for lb in libs.values():
        for g in lb.groups:
            if g.group_name == "cell":
                groups[str(g.args[0]).strip('"')] = g
    for n, a in physical.items():
        groups[n] = physical_group(n, a)
    out.groups = [g for g in out.groups if g.group_name != "cell"] + [groups[k] for k in sorted(groups)]
    return header_block(rec) + heads.pop() + str(out) + "\n"


def plan(t, build: Path, jobs: int, corners=None, sub: str = "char"):
    """Cells and the per-corner record (hashes) of a template."""
    cells = cell_inputs(t, build, jobs, sub)
    tools = tool_hashes()
    per = {}
    for corner in (corners or all_corners([c.key for c in cells])):
        cs = [c for c in cells if corner in corners_for(c.key)]
        if not cs:
            continue
        per[corner] = (cs, record(t.library, corner, cs, tools))
    return cells, per, tools


def run_char(tnames, build: Path, root: Path, jobs: int, corners=None, force: bool = False,
             log=_log) -> dict:
    """Characterise the templates; returns {(t, corner): {"cells": {name: seconds|None}, "wall": s,
    "status": "written"|"unchanged"|"up to date"}}."""
    build, root = Path(build), Path(root)
    todo, state = [], {}
    for tn in tnames:
        t = templates.load(tn)
        _cells, per, tools = plan(t, build, jobs, corners)
        for corner, (cs, rec) in per.items():
            out = lib_path(t, corner, root)
            have = parse_header(out.read_text()) if out.exists() else None
            fresh = have is not None and header_block(have_clean(have)) == header_block(rec)
            st = {"t": t, "cells": cs, "rec": rec, "texts": {}, "times": {}, "out": out, "fresh": fresh}
            state[(tn, corner)] = st
            if fresh and not force:
                log(f"[libchar] {out.relative_to(root) if out.is_relative_to(root) else out}: inputs unchanged, up to date")
                continue
            for c in cs:
                if c.spec is None:
                    continue
                cache = signoff.libdir(t, build) / "char" / "cells" / corner / f"{c.name}.{_unit_key(c, corner, tools)}.lib"
                if cache.exists() and not force:
                    st["texts"][c.name] = cache.read_text()
                    st["times"][c.name] = None
                    continue
                wd = signoff.libdir(t, build) / "char" / "sim"
                todo.append((c.name, c.spec, corner, str(cache), str(wd), t.library, tn))
    t0 = time.monotonic()
    if todo:
        # longest first (more arcs, slower corner) so the pool's tail is short
        def weight(u):
            return -(len(char.derive_arcs(u[1])) + 1) * (100 if "ss_" in u[2] else 1)
        todo.sort(key=lambda u: (weight(u), u[6], u[2], u[0]))
        log(f"[libchar] {len(todo)} cell x corner units on {min(jobs, len(todo))} processes")
        ctx = mp.get_context("fork")
        with ctx.Pool(min(jobs, len(todo))) as pool:
            k = 0
            for name, corner, dt, text in pool.imap_unordered(_char_unit, [u[:6] for u in todo]):
                k += 1
                tn = next(u[6] for u in todo if u[0] == name and u[2] == corner)
                st = state[(tn, corner)]
                st["texts"][name] = text
                st["times"][name] = dt
                log(f"[libchar] {k}/{len(todo)} {name} @ {corner}: {dt:.1f} s")
    wall = time.monotonic() - t0
    summary = {}
    for (tn, corner), st in state.items():
        if st["fresh"] and not force:
            summary[(tn, corner)] = {"status": "up to date", "cells": {}, "out": st["out"]}
            continue
        phys = {c.name: c.area for c in st["cells"] if c.spec is None}
        text = assemble(st["t"].library, corner, st["texts"], phys, st["rec"])
        st["out"].parent.mkdir(parents=True, exist_ok=True)
        old = st["out"].read_text() if st["out"].exists() else None
        if old != text:
            st["out"].write_text(text)
        summary[(tn, corner)] = {"status": "unchanged" if old == text else "written",
                                 "cells": st["times"], "out": st["out"]}
        log(f"[libchar] {st['out']}: {summary[(tn, corner)]['status']} ({len(st['cells'])} cells)")
    summary["_wall"] = wall
    return summary


def have_clean(h: dict) -> dict:
    return {k: h.get(k) for k in ("library", "corner", "format", "n_index", "tools", "cells")}


# ---------------------------------------------------------------------------------------
# checks: OpenSTA paths, yosys, function equivalence, hashes, re-simulation

def sta_netlist(cellgroups: dict[str, dict]) -> str:
    """Verilog top with every cell once; every pin on its own top-level port.
    cellgroups: {cell: {"inputs": [...], "outputs": [...]}}."""
    ports, body = [], []
    for k, (n, io) in enumerate(sorted(cellgroups.items())):
        conns = []
        for p in io["inputs"] + io["outputs"]:
            q = f"u{k}_{p}"
            ports.append(("input" if p in io["inputs"] else "output", q))
            conns.append(f".{p}({q})")
        body.append(f"  {n} u{k} ({', '.join(conns)});")
    head = ["module ostrack_libcheck (" + ", ".join(q for _, q in ports) + ");"]
    head += [f"  {d} {q};" for d, q in ports]
    return "\n".join(head + body + ["endmodule", ""])


_PARSED: dict = {}


def parsed(path: Path):
    """char.read_lib, memoised on (path, size, mtime): a 7x7 library takes ~0.7 s to parse."""
    p = Path(path).resolve()
    st = p.stat()
    k = (str(p), st.st_size, st.st_mtime_ns)
    if k not in _PARSED:
        _PARSED[k] = char.read_lib(p)
    return _PARSED[k]


def lib_cells(path: Path) -> dict[str, dict]:
    """{cell: {"inputs", "outputs", "functions", "arcs": [(pin, out)], "dont_use": bool}} from a Liberty."""
    lb = parsed(path)
    out = {}
    for g in lb.get_groups("cell"):
        n = str(g.args[0]).strip('"')
        d = {"inputs": [], "outputs": [], "functions": {}, "arcs": [], "dont_use": False}
        for a in g.attributes:
            if a.name == "dont_use" and str(a.value) == "true":
                d["dont_use"] = True
        for p in g.get_groups("pin"):
            pn = str(p.args[0]).strip('"')
            dirn = str(p["direction"])
            if dirn == "input":
                d["inputs"].append(pn)
            elif dirn == "output":
                d["outputs"].append(pn)
                if p["function"] is not None:
                    d["functions"][pn] = str(p["function"]).strip('"')
                for tg in p.get_groups("timing"):
                    d["arcs"].append((str(tg["related_pin"]).strip('"'), pn))
        out[n] = d
    return out


def sta_paths(path: Path, workdir: Path) -> tuple[bool, str, dict[str, str]]:
    """OpenSTA: read the Liberty and a netlist with every cell; report_checks for every arc.
    Returns (no warning anywhere, log, {cell: "pass"|reason})."""
    cells = lib_cells(path)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "top.v").write_text(sta_netlist(cells))
    lb = parsed(path)
    slews = loads = None
    for g in lb.get_groups("cell"):
        for p in g.get_groups("pin"):
            for tg in p.get_groups("timing"):
                slews, loads, _ = char.lib_tables(lb, str(g.args[0]).strip('"'), str(tg["related_pin"]).strip('"'),
                                                  str(p.args[0]).strip('"'))["cell_rise"]
                break
    tcl = [f'read_liberty "{path.resolve()}"', f'read_verilog "{(workdir / "top.v").resolve()}"',
           "link_design ostrack_libcheck"]
    slew_set = load_set = 0.0
    if slews:
        # off-grid point: geometric mid-point of the middle intervals, 4 significant digits
        slew_set = float(f"{math.sqrt(slews[len(slews) // 2] * slews[len(slews) // 2 + 1]):.4g}")
        load_set = float(f"{math.sqrt(loads[len(loads) // 2] * loads[len(loads) // 2 + 1]):.4g}")
        tcl += [f"set_input_transition {slew_set:g} [all_inputs]", f"set_load {load_set:g} [all_outputs]"]
    idx = {n: k for k, n in enumerate(sorted(cells))}
    for n, d in sorted(cells.items()):
        for pin, o in d["arcs"]:
            k = idx[n]
            tcl.append(f'puts "OSTRACK_ARC {n} {pin} {o}"')
            tcl.append(f"report_checks -unconstrained -from [get_ports u{k}_{pin}] -to [get_ports u{k}_{o}] "
                       f"-digits 6")
    tcl += ['report_instance u0', 'puts "OSTRACK_STA_END"']
    (workdir / "paths.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(workdir / "paths.tcl")], capture_output=True,
                       text=True, timeout=600, cwd=workdir)
    outp = p.stdout + p.stderr
    (workdir / "paths.log").write_text(outp)
    clean = p.returncode == 0 and "OSTRACK_STA_END" in outp and not re.search(r"\bwarning\b|\berror\b", outp, re.I)
    res = {}
    chunks = re.split(r"^OSTRACK_ARC ", outp, flags=re.M)
    got: dict[str, list[str]] = {}
    for ch in chunks[1:]:
        first, _, rest = ch.partition("\n")
        n, pin, o = first.split()
        k = idx[n]
        m = re.search(rf"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+[\^v] u{k}/{re.escape(o)} \({re.escape(n)}\)", rest, re.M)
        if not m or "data arrival time" not in rest:
            got.setdefault(n, []).append(f"no OpenSTA path {pin}->{o}")
            continue
        # the reported cell delay must be the table value at the set slew and load
        tabs = char.lib_tables(lb, n, pin, o)
        want = max(char.interp_table(*tabs[q], slew_set, load_set) for q in ("cell_rise", "cell_fall"))
        got_d = float(m.group(1))
        if abs(got_d - want) > max(1e-4, 2e-3 * abs(want)):
            got.setdefault(n, []).append(f"OpenSTA delay {pin}->{o} {got_d:g} ns, table {want:.5g} ns")
    for n, d in cells.items():
        bad = got.get(n, [])
        if d["outputs"] and d["inputs"] and not d["arcs"]:
            bad.append("no timing arc")
        res[n] = "pass" if not bad else "fail: " + "; ".join(bad)
    return clean, outp, res


def _yosys(script: str, workdir: Path, name: str) -> tuple[int, str]:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.ys").write_text(script)
    p = subprocess.run(["yosys", "-q", "-s", f"{name}.ys"], capture_output=True, text=True, timeout=300,
                       cwd=workdir)
    out = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(out)
    return p.returncode, out


def function_check(lib_file: Path, model_v: Path, cell: str, workdir: Path) -> str:
    """Yosys: the cell's Liberty function(s) against its Verilog model (equiv_make/simple/
    induct, equiv_status -assert). "pass" or the reason."""
    info = lib_cells(lib_file).get(cell)
    if info is None:
        return "fail: not in the Liberty"
    script = (f'read_verilog "{Path(model_v).resolve()}"\nhierarchy -check -top {cell}\nrename {cell} gold\n'
              f'read_liberty -ignore_miss_func "{Path(lib_file).resolve()}"\nrename {cell} gate\n'
              f"proc\nopt_clean\n")
    if not info["outputs"]:
        # physical-only: the model must have no signal port either
        rc, out = _yosys(script + "select -assert-none gold/o:* gold/i:*\n", workdir, cell)
        return "pass" if rc == 0 else "fail: model has ports but the Liberty cell has none: " + out.strip()[-200:]
    script += "equiv_make gold gate equiv\nhierarchy -top equiv\nequiv_simple\nequiv_induct\nequiv_status -assert\n"
    rc, out = _yosys(script, workdir, cell)
    if rc == 0:
        return "pass"
    m = re.search(r"ERROR:.*", out)
    return "fail: Liberty function differs from the Verilog model (" + (m.group(0) if m else out.strip()[-200:]) + ")"


def verilog_models(t, keys: list[str]) -> str:
    from .views import netlists
    return netlists.verilog(t, keys)


def invert_model(vtext: str, cell: str) -> str:
    """Damaged copy: every `assign` of `cell`'s module inverted."""
    a = vtext.index(f"module {cell} ")
    b = vtext.index("endmodule", a)
    body = re.sub(r"assign (\w+) = (.*);", r"assign \1 = ~(\2);", vtext[a:b])
    return vtext[:a] + body + vtext[b:]


def resim_arc(spec: char.CellSpec) -> str:
    """The arc re-simulated for a cell: the pin with the most sensitising vectors (ties: first)."""
    arcs = char.derive_arcs(spec)
    cnt: dict[tuple[str, str], int] = {}
    for a in arcs:
        cnt[(a.pin, a.out)] = cnt.get((a.pin, a.out), 0) + 1
    pin, out = sorted(cnt, key=lambda k: (-cnt[k], k))[0]
    return f"{pin}->{out}"


def damaged_halved(lib_file: Path, cell: str, arc: str, out_file: Path) -> Path:
    """Copy of a Liberty with the cell_rise and cell_fall tables of one arc halved."""
    from liberty.types import EscapedString as S
    pin, out = [s.strip() for s in arc.split("->")]
    lb = copy.deepcopy(parsed(lib_file))
    from liberty.types import select_cell, select_pin
    og = select_pin(select_cell(lb, cell), out)
    for tg in og.get_groups("timing"):
        if str(tg["related_pin"]).strip('"') == pin:
            for k in ("cell_rise", "cell_fall"):
                g = tg.get_groups(k)[0]
                rows = char._arr(g, "values")
                for a in g.attributes:
                    if a.name == "values":
                        a.value = [S(char._row([x / 2 for x in r])) for r in rows]
    Path(out_file).write_text(str(lb) + "\n")
    return Path(out_file)


def _resim_unit(args):
    lib_file, spec, arc, corner, wd = args
    t0 = time.monotonic()
    try:
        r = char.resim_check(lib_file, spec, arc, char.Corner.parse(corner), workdir=wd)
    except Exception as e:   # a failing simulation is a failed check, not a crash
        return spec.name, corner, None, f"{type(e).__name__}: {str(e).splitlines()[0][:200]}", time.monotonic() - t0
    return spec.name, corner, r, None, time.monotonic() - t0


def lookup_again(r: "char.ResimResult", lib_file: Path) -> dict[str, float]:
    """Relative errors of the simulated values of `r` against another Liberty's tables."""
    pin, out = [s.strip() for s in r.arc.split("->")]
    tabs = char.lib_tables(parsed(lib_file), r.cell, pin, out)
    return {k: (char.interp_table(x1, x2, v, r.slew, r.load) - r.sim[k]) / r.sim[k] for k, (x1, x2, v) in tabs.items()}


def run_check(tn: str, build: Path, root: Path, jobs: int, resim_corners=RESIM_CORNERS, log=_log) -> dict:
    """All Liberty checks of one template; writes col_liberty.json and col_resim.json."""
    t = templates.load(tn)
    build, root = Path(build), Path(root)
    wd = signoff.libdir(t, build) / "libcheck"
    if wd.exists():
        shutil.rmtree(wd / "sta", ignore_errors=True)
    t0 = time.monotonic()
    cells, per, _tools = plan(t, build, jobs, sub="libcheck")
    names = {c.name: c for c in cells}
    problems: dict[str, list[str]] = {n: [] for n in names}
    vfile = wd / f"{t.library}.v"
    vfile.write_text(verilog_models(t, [c.key for c in cells]))
    controls = []
    files = {c: lib_path(t, c, root) for c in per}
    for corner, (cs, rec) in per.items():
        f = files[corner]
        tag = f.name
        if not f.exists():
            for c in cs:
                problems[c.name].append(f"{tag}: missing (run make char)")
            continue
        # 1. input hashes
        for n, v in compare_records(rec, parse_header(f.read_text())).items():
            if v != "pass" and n in problems:
                problems[n].append(f"{tag}: {v[6:]}")
        # 2. OpenSTA reads it (no warning) and reports a path through every arc
        clean, outp, paths = sta_paths(f, wd / "sta" / corner)
        if not clean:
            w = [ln for ln in outp.splitlines() if re.search(r"warning|error", ln, re.I)][:2]
            for c in cs:
                problems[c.name].append(f"{tag}: OpenSTA: {' | '.join(w) or 'did not finish'}")
        for n, v in paths.items():
            if n in problems and v != "pass":
                problems[n].append(f"{tag}: {v[6:]}")
        lc = lib_cells(f)
        for c in cs:
            if c.name not in lc:
                problems[c.name].append(f"{tag}: cell missing")
        # 3. yosys reads it
        ok, yout = char.yosys_check(f)
        if not ok:
            for c in cs:
                problems[c.name].append(f"{tag}: yosys read_liberty: {yout.strip()[:200]}")
        log(f"[libcheck] {t.library} {tag}: hashes/OpenSTA/yosys done ({'clean' if clean and ok else 'NOT clean'})")

    # 4. function == Verilog model (every file, every cell), yosys in threads
    jobs_f = []
    for corner, (cs, _rec) in per.items():
        if files[corner].exists():
            jobs_f += [(corner, c.name) for c in cs if c.name in lib_cells(files[corner])]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(function_check, files[co], vfile, n, wd / "equiv" / co): (co, n) for co, n in jobs_f}
        for fu, (co, n) in futs.items():
            v = fu.result()
            if v != "pass":
                problems[n].append(f"{files[co].name}: {v[6:]}")
    # control: an inverted model of one logic cell must fail
    logic = [c for c in cells if kind(c.key) == "logic"]
    if logic and files[CORE_CORNERS[0]].exists():
        c = logic[0]
        bad_v = wd / "damaged_inverted.v"
        bad_v.write_text(invert_model(vfile.read_text(), c.name))
        v = function_check(files[CORE_CORNERS[0]], bad_v, c.name, wd / "equiv" / "damaged")
        controls.append(("inverted Verilog model of " + c.name, v != "pass"))
    # control: an edited PEX netlist and an edited hash must be seen as stale
    if cells and files[CORE_CORNERS[0]].exists():
        cs, rec = per[CORE_CORNERS[0]]
        c = next((x for x in cs if x.spec is not None), cs[0])
        have = parse_header(files[CORE_CORNERS[0]].read_text())
        edited = dataclasses.replace(c, net=c.net.replace(".ends", "C999 VPWR VGND 1f\n.ends"))
        r1 = compare_records(record(t.library, CORE_CORNERS[0], [edited if x is c else x for x in cs]), have)
        controls.append((f"edited PEX netlist of {c.name}", r1[c.name] != "pass"))
        tampered = files[CORE_CORNERS[0]].read_text()
        h = rec["cells"][c.name]["pex"]
        tampered = tampered.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1"), 1)
        r2 = compare_records(rec, parse_header(tampered))
        controls.append((f"changed pex hash of {c.name} in the header", r2[c.name] != "pass"))

    # 5. one arc per cell re-simulated off-grid (tt 0.40 V, ss -40 C 0.40 V), in parallel
    resim = {n: [] for n in names}
    units = []
    for corner in resim_corners:
        f = files[corner]
        if not f.exists():
            continue
        for c in per[corner][0]:
            if c.spec is not None and kind(c.key) == "logic":
                units.append((str(f), c.spec, resim_arc(c.spec), corner, str(wd / "resim" / corner / c.name)))
    # level shifters: at their own corner
    for c in cells:
        if kind(c.key) == "shifter" and files[shifter_corner(c.key)].exists():
            co = shifter_corner(c.key)
            units.append((str(files[co]), c.spec, resim_arc(c.spec), co, str(wd / "resim" / co / c.name)))
    log(f"[libcheck] {t.library}: {len(units)} re-simulations on {min(jobs, max(1, len(units)))} processes")
    halved_caught = []
    if units:
        ctx = mp.get_context("fork")
        with ctx.Pool(min(jobs, len(units))) as pool:
            for n, corner, r, err, dt in pool.imap_unordered(_resim_unit, units):
                if r is None:
                    resim[n].append(f"{corner}: {err}")
                    log(f"[libcheck] resim {n} @ {corner}: FAIL {err} ({dt:.1f} s)")
                    continue
                worst = max(r.rel_err, key=lambda k: abs(r.rel_err[k]))
                line = (f"{corner} {r.arc} at {r.slew:.4g} ns {r.load * 1e3:.4g} fF: max error "
                        f"{100 * r.rel_err[worst]:+.2f} % ({worst})")
                if not r.passed:
                    resim[n].append(line)
                # control without a new simulation: a copy with this arc's delays halved
                dmg = damaged_halved(Path(files[corner]), n, r.arc, wd / "resim" / corner / n / "halved.lib")
                e2 = lookup_again(r, dmg)
                halved_caught.append(max(abs(v) for v in e2.values()) > r.tol)
                log(f"[libcheck] resim {n} @ {corner}: {'pass' if r.passed else 'FAIL'} {line} ({dt:.1f} s)")
        controls.append(("halved delays of each re-simulated arc", bool(halved_caught) and all(halved_caught)))
    col_lib = {n: ("pass" if not p else "fail: " + "; ".join(p[:3]) + (f" (+{len(p) - 3} more)" if len(p) > 3 else ""))
               for n, p in problems.items()}
    col_res = {}
    for n, c in names.items():
        if c.spec is None or kind(c.key) not in ("logic", "shifter"):
            col_res[n] = "n/a"
        elif not any(u[1].name == n for u in units):
            col_res[n] = "fail: not re-simulated (no Liberty)"
        else:
            col_res[n] = "pass" if not resim[n] else "fail: " + "; ".join(resim[n])
    # a damage control that is not caught fails every cell: the check itself is broken
    for what, caught in controls:
        log(f"[libcheck] control {what}: {'caught' if caught else 'NOT CAUGHT'}")
        if not caught:
            for n in col_lib:
                col_lib[n] = f"fail: check is blind (control '{what}' not caught)"
    signoff.save(t, build, "col_liberty", col_lib)
    signoff.save(t, build, "col_resim", col_res)
    (wd / "controls.json").write_text(json.dumps(controls, indent=1))
    bad = sum(v != "pass" for v in col_lib.values()) + sum(v not in ("pass", "n/a") for v in col_res.values())
    log(f"[libcheck] {t.library}: {len(col_lib) - sum(v != 'pass' for v in col_lib.values())}/{len(col_lib)} "
        f"cells pass liberty, resim {sum(v == 'pass' for v in col_res.values())} pass "
        f"({time.monotonic() - t0:.1f} s)")
    return {"liberty": col_lib, "resim": col_res, "controls": controls, "ok": bad == 0}


# ---------------------------------------------------------------------------------------
# bench: seconds per cell and corner

def bench(tnames, build: Path, root: Path, jobs: int, report: Path, log=_log) -> int:
    """Characterise everything from scratch into build/bench-char (per-cell caches ignored),
    time each cell x corner, compare with the committed Liberty, write the report."""
    out_root = Path(build) / "bench-char"
    shutil.rmtree(out_root / "libs", ignore_errors=True)
    la0 = os.getloadavg()
    t0 = time.monotonic()
    s = run_char(tnames, build, out_root, jobs, force=True, log=log)
    wall = time.monotonic() - t0
    la1 = os.getloadavg()
    cornerlist = sorted({c for k in s if k != "_wall" for c in [k[1]]},
                        key=lambda c: (all_corners(list(lib.CELLS)) + (c,)).index(c))
    lines = ["# Characterisation runtime (`make bench-char`)", "",
             f"Measured by `python -m ostrack.libchar bench -j {jobs}` on {nproc()} cores "
             f"(load average {la0[0]:.1f} before, {la1[0]:.1f} after). Each number is the wall time of one "
             f"cell at one corner, characterised alone with jobs=1 ({N_INDEX}x{N_INDEX} tables, one ngspice run per "
             "sensitising vector + one leakage run + the corner time-scale probe), while up to "
             f"{jobs} such units ran side by side. Physical-only cells (tap, fill) are not simulated.", "",
             f"Total wall time, PEX extraction + all units of {', '.join(tnames)}: **{wall:.0f} s** "
             f"(units only: {s['_wall']:.0f} s).", ""]
    same = []
    for tn in tnames:
        t = templates.load(tn)
        lines += [f"## {t.library}", "", "| cell | " + " | ".join(cornerlist) + " |",
                  "|---|" + "---:|" * len(cornerlist)]
        cellnames = sorted({n for c in cornerlist for n in s.get((tn, c), {}).get("cells", {})})
        tot = {c: 0.0 for c in cornerlist}
        for n in cellnames:
            row = []
            for c in cornerlist:
                v = s.get((tn, c), {}).get("cells", {}).get(n)
                row.append("" if v is None else f"{v:.1f}")
                tot[c] += v or 0.0
            lines.append(f"| {n} | " + " | ".join(row) + " |")
        lines.append("| **sum (CPU-bound seconds)** | " + " | ".join(f"**{tot[c]:.0f}**" for c in cornerlist) + " |")
        lines.append("")
        for c in cornerlist:
            a, b = lib_path(t, c, out_root), lib_path(t, c, root)
            if a.exists():
                same.append((a.name, b.exists() and a.read_text() == b.read_text()))
    lines += ["## Re-run against the committed Liberty", "",
              "The bench output is written to `build/bench-char/libs/` and compared byte for byte with `libs/`:", ""]
    lines += [f"* `{n}`: {'identical' if ok else 'DIFFERENT (or not committed)'}" for n, ok in same]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    log(f"[bench-char] wrote {report}")
    return 0


# ---------------------------------------------------------------------------------------
# CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.libchar", description=__doc__.split("\n")[0])
    ap.add_argument("cmd", choices=["char", "check", "bench", "kit"])
    ap.add_argument("-t", "--template", action="append", help="t272, t408 (repeat; default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=nproc())
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--root", default=str(ROOT), help="where libs/ and reports/ are")
    ap.add_argument("--corners", help="comma list (char) / re-simulation corners (check)")
    ap.add_argument("--force", action="store_true", help="char: ignore caches and up-to-date headers")
    a = ap.parse_args(argv)
    tn = a.template or templates.names()
    build, root = Path(a.build), Path(a.root)
    if a.cmd == "char":
        corners = tuple(a.corners.split(",")) if a.corners else None
        s = run_char(tn, build, root, a.jobs, corners, a.force)
        print(f"[libchar] done ({s['_wall']:.0f} s of characterisation)")
        return 0
    if a.cmd == "check":
        rc = 0
        rc_corners = tuple(a.corners.split(",")) if a.corners else RESIM_CORNERS
        for x in tn:
            r = run_check(x, build, root, a.jobs, rc_corners)
            rc |= 0 if r["ok"] else 1
        return rc
    if a.cmd == "bench":
        return bench(tn, build, root, a.jobs, root / "reports" / "bench-char.md")
    if a.cmd == "kit":
        from . import kitcompare
        return kitcompare.main(build, root, a.jobs)
    return 2


if __name__ == "__main__":
    sys.exit(main())
