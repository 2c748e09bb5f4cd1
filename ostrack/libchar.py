"""Liberty for every library cell and corner, from the layout (Magic PEX) through ostrack.char.

    python -m ostrack.libchar char  -t t272 -t t408 [-j N] [--force]   # libs/<lib>/lib/<lib>__<corner>.lib
    python -m ostrack.libchar check -t t272 [-j N]                       # sign-off columns liberty, resim
    python -m ostrack.libchar stamp -t t272                              # add output digests (fresh cells only)
    python -m ostrack.libchar bench [-j N]                               # reports/bench-char.md
    python -m ostrack.libchar kit [-t ..] [--cells inv_1] [-j N]         # reports/compare-kit.md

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
  * corners (spec.yaml liberty): core_corners (tt_027C_0v40, ss_n40C_0v40, ff_125C_0v40) for
    every cell; hv_corners (tt_027C_1v80) for the cells with power_domain "both" (buffers,
    ties) in a separate file; each level shifter in the shifter_corners file whose VDDL is its
    own. A corner's section, temperature and voltages are its `corners.<name>` entry; the
    table grids and limits its `liberty.limits.<name>` (char.spec_indices).
  * each (cell, corner) is one unit of work (char.characterise of that cell, jobs=1) in a
    process pool; results are cached in build/<lib>/char/cells by the hash of their inputs,
    merged per corner, and the Liberty header records the sha256 of every input (each
    cell's canonical PEX text and CellSpec, the corner, char.py, spice.py, this flow's
    format number, the PDK's nodeinfo.json, and spec.digest of the spec parts the corner's
    characterisation reads, char.spec_keys). `check` re-extracts the PEX and recomputes
    those hashes: a mismatch means the committed Liberty is stale (run `make char`).
  * `spec_problems(lib)` compares one Liberty with the spec: the corner's section, temperature
    and voltages in the header comment, nom_*, operating_conditions and voltage_map; the
    library defaults and every pin's max_transition/max_capacitance/max_fanout.
  * the header also records an output digest per cell group (and one of the rest of the file),
    each bound to the recorded input hash; `check` recomputes them from the committed text, so
    a Liberty edited after `char` wrote it is caught (docs/libchar.md: what the check proves).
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
from . import spec as pspec
from .tech import one_line
from .verify import libarea, libindep, liblimits, magic, signoff
from .verify.pairs import judge_pair

ROOT = Path(__file__).resolve().parents[1]
# from spec.yaml (liberty:). N_INDEX 11: 2.5x apart over the 10000x slew span (7 points 3.16x
# apart over 1000x missed the inv_1 ss knee by 11 %)
CORE_CORNERS = tuple(pspec.get("liberty.core_corners"))
HV_CORNERS = tuple(pspec.get("liberty.hv_corners"))
SHIFTER_CORNERS = tuple(pspec.get("liberty.shifter_corners"))
N_INDEX = int(pspec.get("liberty.n_index"))
FORMAT = 2          # bump when this module changes what it writes into a Liberty file (2: spec digest, max_fanout)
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
    """Level shifters: the spec's liberty.shifter_corners entry whose VDDL is the cell's own
    check voltage (Entry.vddl_v). None or two such corners is one SpecError line."""
    v = float(getattr(lib.CELLS[key], "vddl_v", 0.40))
    hit = [n for n in SHIFTER_CORNERS if pspec.corner(n).vddl_v is not None
           and math.isclose(pspec.corner(n).vddl_v, v, abs_tol=1e-9)]
    if len(hit) != 1:
        raise pspec.SpecError(f"{pspec.path()}: liberty.shifter_corners: {len(hit)} corners with vddl_v {v:g} V "
                              f"for {key} (want exactly one)")
    return hit[0]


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
    return sum(1 for ln in text.splitlines() if ln[:1] and ln[0] in "XMxm")     # ("" is in any string)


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


def spec_digest(corner: str) -> str:
    """spec.digest of the spec parts a characterisation at `corner` reads (char.spec_keys)."""
    return pspec.digest(*char.spec_keys(corner))


def record(library: str, corner: str, cells: list[CellIn], tools: dict | None = None) -> dict:
    """The input record of one Liberty file; its tools include `spec` (spec_digest(corner))
    unless `tools` already names one."""
    tools = dict(tools or tool_hashes())
    tools.setdefault("spec", spec_digest(corner))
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
    its own lines (hand-edited) is returned with 'corrupt': True. Output digests (lines
    `output ...`, added after the input record) are in rec["outputs"] and outside `all`."""
    if HASH_TAG not in text[:200]:
        return None
    blk = text[:text.index("*/")]
    rec = {"cells": {}, "tools": {}, "outputs": {}}
    body = []
    for ln in blk.splitlines()[1:]:
        w = ln.lstrip(" *").split()
        if not w:
            continue
        if w[0] == "all":
            rec["all"] = w[1]
            continue
        if w[0] == "output":
            rec["outputs"][LIB_KEY if w[1] == "library" else w[2]] = w[-1]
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
# output digests: what `char` wrote, bound to the inputs the header records
#
# The input record says which inputs a file was made from; it says nothing about the
# tables below it. Each cell's group text (tables, caps, leakage, power, function) is
# digested together with that cell's input hash, and the rest of the file (units, templates,
# voltage_map, the characteriser's comment) together with the file-level inputs. `char`
# writes the digests; `check` recomputes them from the committed text, so an edit of any
# byte of a cell's group fails that cell. The digest is a checksum, not a signature: it
# catches a hand edit or a changed assembler, not someone who re-computes it on purpose.

LIB_KEY = "(library)"      # rec["outputs"] key of the text outside the cell groups


def child_groups(text: str, lo: int = 0, hi: int | None = None) -> list[tuple[str, str, int, int]]:
    """Groups directly inside text[lo:hi]: (name, first argument unquoted, start, end) with
    text[start:end] = `name (args) { ... }`. Strings and /* */ comments are skipped."""
    hi = len(text) if hi is None else hi
    out, depth, stmt, head = [], 0, lo, None
    i = lo
    while i < hi:
        c = text[i]
        if c == '"':
            j = text.find('"', i + 1)
            if j < 0 or j >= hi:
                raise ValueError(f"unterminated string at offset {i}")
            i = j + 1
            continue
        if text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise ValueError(f"unterminated comment at offset {i}")
            i = j + 2
            if depth == 0:
                stmt = i
            continue
        if c == "{":
            if depth == 0:
                m = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*\((.*)\)\s*", text[stmt:i], re.S)
                if not m:
                    raise ValueError(f"group without a header at offset {i}")
                start = stmt + len(text[stmt:i]) - len(text[stmt:i].lstrip())
                arg = m.group(2).split(",")[0].strip().strip('"')
                head = (m.group(1), arg, start)
            depth += 1
        elif c == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced '}}' at offset {i}")
            if depth == 0:
                out.append(head + (i + 1,))
                stmt = i + 1
        elif c == ";" and depth == 0:
            stmt = i + 1
        i += 1
    if depth:
        raise ValueError("unbalanced '{'")
    return out


def split_liberty(text: str) -> tuple[str, dict[str, str]]:
    """(text outside the cell groups, {cell: group text}) of a Liberty file, our input-record
    comment left out. Each cell group is replaced by `cell ("name") {}` in the first part."""
    if HASH_TAG in text[:200]:
        text = text[text.index("*/") + 2:]
    libs = [g for g in child_groups(text) if g[0] == "library"]
    if len(libs) != 1:
        raise ValueError(f"{len(libs)} library groups (want 1)")
    _n, _a, ls, le = libs[0]
    lo = text.index("{", ls) + 1
    cells, rest, pos = {}, [], 0
    for name, arg, a, b in child_groups(text, lo, le - 1):
        if name != "cell":
            continue
        if arg in cells:
            raise ValueError(f"cell {arg} twice")
        cells[arg] = text[a:b]
        rest += [text[pos:a], f'cell ("{arg}") {{}}']
        pos = b
    rest.append(text[pos:])
    return "".join(rest), cells


def cell_input_hash(rec: dict, name: str) -> str:
    h = rec["cells"][name]
    return sha(json.dumps([rec["library"], rec["corner"], rec["format"], rec["n_index"],
                           sorted(rec["tools"].items()), h["spec"], h["pex"]]))


def lib_input_hash(rec: dict) -> str:
    return sha(json.dumps([rec["library"], rec["corner"], rec["format"], rec["n_index"],
                           sorted(rec["tools"].items()), sorted(rec["cells"])]))


def output_digests(text: str, rec: dict, cells=None) -> dict[str, str]:
    """{LIB_KEY: digest of the text outside the cell groups, cell: digest of its group} for
    the cells of `rec` (or `cells`) found in `text`; each bound to its input hash in `rec`."""
    rest, groups = split_liberty(text)
    out = {LIB_KEY: sha(lib_input_hash(rec) + "\n" + rest)}
    for n in (rec["cells"] if cells is None else cells):
        if n in groups:
            out[n] = sha(cell_input_hash(rec, n) + "\n" + groups[n])
    return out


def with_digests(text: str, outputs: dict[str, str]) -> str:
    """`text` with its header's output lines replaced by `outputs` (the body is untouched)."""
    if HASH_TAG not in text[:200]:
        raise ValueError("no libchar input record to add output digests to")
    end = text.index(" */\n")
    head = [ln for ln in text[:end].splitlines() if not ln.startswith(" * output ")]
    lines = []
    if LIB_KEY in outputs:
        lines.append(f" * output library {outputs[LIB_KEY]}")
    lines += [f" * output cell {n} {d}" for n, d in sorted(outputs.items()) if n != LIB_KEY]
    return "\n".join(head + lines) + "\n" + text[end:]


def verify_outputs(text: str, have: dict | None) -> dict[str, str]:
    """{cell: "pass" | reason} for every cell the header records: its group's digest, and the
    file-level digest, recomputed from `text` against the header's output lines."""
    if have is None:
        return {}
    try:
        got = output_digests(text, have)
    except ValueError as e:
        return {n: f"fail: Liberty does not split into cell groups ({e})" for n in have["cells"]}
    want = have.get("outputs", {})
    common = []
    if LIB_KEY not in want:
        common.append("no output digest of the library-level text (run make char, or "
                      "`python -m ostrack.libchar stamp` on a file made at this commit)")
    elif want[LIB_KEY] != got[LIB_KEY]:
        common.append("library-level text (units, templates, voltage_map, comments, cell list) is not what "
                      "make char wrote (output digest mismatch)")
    out = {}
    for n in have["cells"]:
        bad = list(common)
        if n not in got:
            bad.append("cell group missing from the file")
        elif n not in want:
            bad.append("no output digest for this cell (run make char, or `python -m ostrack.libchar stamp`)")
        elif want[n] != got[n]:
            bad.append("cell group edited after characterisation (output digest mismatch)")
        out[n] = "pass" if not bad else "fail: " + "; ".join(bad)
    return out


# ---------------------------------------------------------------------------------------
# characterisation

def _unit_key(c: CellIn, corner: str, tools: dict) -> str:
    return sha(json.dumps([FORMAT, N_INDEX, corner, list(c.hashes()), sorted(tools.items())]))[:20]


def _char_unit(args):
    """Worker: one cell at one corner (char.characterise with jobs=1). Returns text, seconds."""
    name, spec, corner, cache, wd, library = args
    t0 = time.monotonic()
    text = char.characterise([spec], char.Corner.of(corner), jobs=1, n_index=N_INDEX, quiet=True,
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
    text = header_block(rec) + heads.pop() + str(out) + "\n"
    return with_digests(text, output_digests(text, rec))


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
            old_text = out.read_text() if out.exists() else ""
            have = parse_header(old_text) if old_text else None
            # up to date = same inputs AND the body is what char wrote for them (output digests)
            fresh = (have is not None and header_block(have_clean(have)) == header_block(rec)
                     and all(v == "pass" for v in verify_outputs(old_text, have).values()))
            st = {"t": t, "cells": cs, "rec": rec, "texts": {}, "times": {}, "out": out, "fresh": fresh}
            state[(tn, corner)] = st
            if fresh and not force:
                log(f"[libchar] {out.relative_to(root) if out.is_relative_to(root) else out}: inputs unchanged, up to date")
                continue
            for c in cs:
                if c.spec is None:
                    continue
                cache = signoff.libdir(t, build) / "char" / "cells" / corner / f"{c.name}.{_unit_key(c, corner, rec['tools'])}.lib"
                if cache.exists() and not force:
                    st["texts"][c.name] = cache.read_text()
                    st["times"][c.name] = None
                    continue
                wd = signoff.libdir(t, build) / "char" / "sim"
                todo.append((c.name, c.spec, corner, str(cache), str(wd), t.library, tn))
    # sanity check of the spec (decides no number): the measured speed of each sub-threshold
    # corner against the ratio of its max_transition to the reference corner's
    for corner in sorted({u[2] for u in todo}):
        co = char.Corner.of(corner)
        if co.grid_voltage() >= 1.0:
            log(f"[libchar] {corner}: the kit hd grid (its tops are the spec's limits)")
            continue
        msg = char.check_time_scale(co)
        log(f"[libchar] {corner}: spec max_transition " + ("matches the measured corner speed" if msg is None
                                                            else f"WARNING: {msg}"))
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


def stamp_text(text: str, rec: dict) -> tuple[str, list[str], list[str]]:
    """(text with output digests added, keys not stamped because their inputs differ from
    `rec` (the current ones), keys whose existing digest disagrees with the text). Only the
    header changes; the library-level digest needs the same file-level inputs and cell list."""
    have = parse_header(text)
    if have is None or have.get("corrupt"):
        raise ValueError("no intact libchar input record")
    fresh = compare_records(rec, have)
    lib_same = (all(have.get(k) == rec[k] for k in ("library", "corner", "format", "n_index"))
                and have["tools"] == rec["tools"] and set(have["cells"]) == set(rec["cells"]))
    new, skipped, clash = dict(have["outputs"]), [], []
    for k, d in output_digests(text, have).items():
        if not (lib_same if k == LIB_KEY else fresh.get(k) == "pass"):
            skipped.append(k)
        elif k in new and new[k] != d:
            clash.append(k)
        else:
            new[k] = d
    out = with_digests(text, new)
    if out[out.index(" */\n"):] != text[text.index(" */\n"):]:
        raise RuntimeError("stamping would change the body")
    return out, skipped, clash


def stamp(tnames, build: Path, root: Path, jobs: int, log=_log) -> int:
    """Add output digests to committed Liberty files made before digests existed, ONLY for the
    cells whose recorded inputs equal the current ones (fresh PEX): a stale cell, a file whose
    library-level inputs changed, or an edited header is not stamped. An existing digest that
    disagrees with the text is never overwritten (that file was edited: run make char).
    Returns 0 when every cell of every file carries a valid digest afterwards."""
    rc = 0
    for tn in tnames:
        t = templates.load(tn)
        _cells, per, _tools = plan(t, Path(build), jobs, sub="libcheck")
        for corner, (_cs, rec) in per.items():
            f = lib_path(t, corner, root)
            if not f.exists():
                log(f"[stamp] {f.name}: missing (run make char)")
                rc = 1
                continue
            text = f.read_text()
            have = parse_header(text)
            if have is None or have.get("corrupt"):
                log(f"[stamp] {f.name}: {'no input record' if have is None else 'header edited'}; not stamped (run make char)")
                rc = 1
                continue
            try:
                out, skipped, clash = stamp_text(text, rec)
            except ValueError as e:
                log(f"[stamp] {f.name}: not stamped: Liberty does not split into cell groups ({e}); run make char")
                rc = 1
                continue
            if clash:
                log(f"[stamp] {f.name}: NOT stamped: an existing digest disagrees with the text of "
                    f"{', '.join(clash)} (the file was edited after characterisation: run make char)")
                rc = 1
                continue
            if out != text:
                f.write_text(out)
            n_new = len(parse_header(out)["outputs"])
            log(f"[stamp] {f.name}: {n_new} digests ({n_new - len(have['outputs'])} added)"
                + (f"; NOT stamped (inputs changed, run make char): {', '.join(skipped)}" if skipped else ""))
            rc |= 1 if skipped else 0
    return rc


def have_clean(h: dict) -> dict:
    return {k: h.get(k) for k in ("library", "corner", "format", "n_index", "tools", "cells")}


# ---------------------------------------------------------------------------------------
# the Liberty against spec.yaml: corner (section, temperature, voltages) and limits

_HEAD_CORNER = re.compile(r"^ \* corner (\S+): models \S+ section (\S+), (\S+) C, VPWR (\S+) V"
                          r"(?:, VDDL (\S+) V)?\s*$", re.M)
_SIMPLE = re.compile(r"([A-Za-z_]\w*)\s*:\s*([^;{}]*?)\s*;")
_COMPLEX = re.compile(r"([A-Za-z_]\w*)\s*\(([^(){};]*)\)\s*;")


def _own_text(text: str, lo: int, hi: int) -> str:
    """text[lo:hi] with the groups directly inside it blanked (their attributes are not its own)."""
    parts, pos = [], lo
    for _n, _a, a, b in child_groups(text, lo, hi):
        parts.append(text[pos:a])
        pos = b
    parts.append(text[pos:hi])
    return re.sub(r"/\*.*?\*/", " ", "".join(parts), flags=re.S)


def _own_attrs(text: str, lo: int, hi: int) -> tuple[dict[str, str], list[tuple[str, str]]]:
    """({simple attribute: value unquoted}, [(complex attribute, argument text)]) of a group's interior."""
    own = _own_text(text, lo, hi)
    simple = {k: v.strip().strip('"') for k, v in _SIMPLE.findall(own)}
    return simple, [(k, v) for k, v in _COMPLEX.findall(own)]


def _num_or_none(v) -> float | None:
    try:
        return float(str(v).strip().strip('"'))
    except (TypeError, ValueError):
        return None


def spec_problems(lib_path) -> list[str]:
    """One Liberty file against spec.yaml; [] when it matches. The corner is named by the header
    comment (and must be the same in the input record, the library name, operating_conditions
    and default_operating_conditions); its `corners.<name>` section, temperature, VPWR and VDDL
    must be what the header comment, nom_temperature/nom_voltage, operating_conditions and
    voltage_map say; default_max_transition/_capacitance/_fanout and every pin's max_transition/
    max_fanout must be its `liberty.limits.<name>`, every output's max_capacitance at most that
    (its value is the tables': verify/liblimits.py), and the top of every table index the
    max_transition (index_1) and max_capacitance (index_2)."""
    f = Path(lib_path)
    tag = f.name
    try:
        text = f.read_text()
    except OSError as e:
        return [f"{tag}: cannot read ({e.strerror})"]
    out: list[str] = []
    m = _HEAD_CORNER.search(text)
    if not m:
        return [f"{tag}: no ` * corner <name>: models ... section ..., T C, VPWR V V` line in the header comment"]
    name, sec, temp, vpwr, vddl = m.groups()
    try:
        lib_span = next(g for g in child_groups(text) if g[0] == "library")
    except (StopIteration, ValueError) as e:
        return [f"{tag}: no library group ({e})" if str(e) else f"{tag}: no library group"]
    lo, hi = _interior(text, lib_span)
    attrs, cplx = _own_attrs(text, lo, hi)
    # every place that names the corner names the same one
    names = {"header comment": name}
    rec = parse_header(text)
    if rec is not None and rec.get("corner"):
        names["input record"] = rec["corner"]
    if "__" in lib_span[1]:
        names["library name"] = lib_span[1].rsplit("__", 1)[1]
    if "default_operating_conditions" in attrs:
        names["default_operating_conditions"] = attrs["default_operating_conditions"]
    ocs = [g for g in child_groups(text, lo, hi) if g[0] == "operating_conditions"]
    for g in ocs:
        names[f"operating_conditions ({g[1]})"] = g[1]
    for where, n in names.items():
        if n != name:
            out.append(f"{tag}: {where} names corner {n}, the header comment {name}")
    try:
        c = pspec.corner(name)
    except pspec.SpecError:
        return out + [f"{tag}: corner {name} is not in spec corners ({pspec.path()})"]
    lim = pspec.data()["liberty"]["limits"].get(name)
    if lim is None:
        out.append(f"{tag}: corner {name} has no liberty.limits in the spec")

    def num(where: str, got, want: float | None, key: str) -> None:
        g = _num_or_none(got)
        if want is None:
            if got is not None:
                out.append(f"{tag}: {where} {got} but the spec has no {key}")
            return
        if g is None:
            out.append(f"{tag}: {where} missing (spec {key} {want:g})")
        elif not math.isclose(g, want, rel_tol=1e-6, abs_tol=1e-12):
            out.append(f"{tag}: {where} {got} != spec {key} {want:g}")

    ck = f"corners.{name}"
    # header comment
    if sec != c.section:
        out.append(f"{tag}: header comment section {sec} != spec {ck}.section {c.section}")
    num("header comment temperature", temp, c.temp_c, f"{ck}.temp_c")
    num("header comment VPWR", vpwr, c.vpwr_v, f"{ck}.vpwr_v")
    num("header comment VDDL", vddl, c.vddl_v, f"{ck}.vddl_v")
    # library attributes and operating conditions
    num("nom_temperature", attrs.get("nom_temperature"), c.temp_c, f"{ck}.temp_c")
    num("nom_voltage", attrs.get("nom_voltage"), c.vpwr_v, f"{ck}.vpwr_v")
    if not ocs:
        out.append(f"{tag}: no operating_conditions group")
    for g in ocs:
        oa, _ = _own_attrs(text, *_interior(text, g))
        num(f"operating_conditions ({g[1]}) temperature", oa.get("temperature"), c.temp_c, f"{ck}.temp_c")
        num(f"operating_conditions ({g[1]}) voltage", oa.get("voltage"), c.vpwr_v, f"{ck}.vpwr_v")
    vmap = {}
    for k, v in cplx:
        if k == "voltage_map":
            a = [x.strip().strip('"') for x in v.split(",")]
            if len(a) == 2:
                vmap[a[0]] = a[1]
    want_v = {"VPWR": c.vpwr_v, "VPB": c.vpwr_v, "VGND": 0.0, "VNB": 0.0}
    for pg, v in sorted(vmap.items()):
        if pg == "VDDL":
            num("voltage_map VDDL", v, c.vddl_v, f"{ck}.vddl_v")
        elif pg in want_v:
            num(f"voltage_map {pg}", v, want_v[pg], f"{ck}.vpwr_v" if want_v[pg] else "ground (0 V)")
        else:
            out.append(f"{tag}: voltage_map {pg} {v}: a supply the spec does not define")
    if "VPWR" not in vmap:
        out.append(f"{tag}: no voltage_map VPWR")
    if c.vddl_v is not None and "VDDL" not in vmap:
        out.append(f"{tag}: no voltage_map VDDL (spec {ck}.vddl_v {c.vddl_v:g})")
    if lim is None:
        return out
    lk = f"liberty.limits.{name}"
    mt, mc, mf = (float(lim[k]) for k in ("max_transition_ns", "max_capacitance_pf", "max_fanout"))
    num("default_max_transition", attrs.get("default_max_transition"), mt, f"{lk}.max_transition_ns")
    num("default_max_capacitance", attrs.get("default_max_capacitance"), mc, f"{lk}.max_capacitance_pf")
    num("default_max_fanout", attrs.get("default_max_fanout"), mf, f"{lk}.max_fanout")
    for cname, carg, ca, cb in child_groups(text, lo, hi):
        if cname != "cell":
            continue
        for pname, parg, pa, pb in child_groups(text, *_interior(text, (cname, carg, ca, cb))):
            if pname != "pin":
                continue
            pat, _ = _own_attrs(text, *_interior(text, (pname, parg, pa, pb)))
            where = f"cell {carg} pin {parg}"
            timed = any(g[0] == "timing" for g in child_groups(text, *_interior(text, (pname, parg, pa, pb))))
            if pat.get("direction") == "input" or "max_transition" in pat:
                num(f"{where} max_transition", pat.get("max_transition"), mt, f"{lk}.max_transition_ns")
            if timed or "max_capacitance" in pat:
                # an output's own limit comes from its tables (c-lib-limits, verify/liblimits.py):
                # here only that it is there and not above the spec's (the top of the load index)
                g = _num_or_none(pat.get("max_capacitance"))
                if g is None:
                    out.append(f"{tag}: {where} max_capacitance missing (spec {lk}.max_capacitance_pf {mc:g})")
                elif not 0 < g <= mc * (1 + 1e-6):
                    out.append(f"{tag}: {where} max_capacitance {pat['max_capacitance']} is not in (0, spec "
                               f"{lk}.max_capacitance_pf {mc:g}]")
            if timed or "max_fanout" in pat:
                num(f"{where} max_fanout", pat.get("max_fanout"), mf, f"{lk}.max_fanout")
        # the tops of every table's indices (templates outside the cells hold placeholders)
        seg = text[ca:cb]
        for k, want, key in (("index_1", mt, "max_transition_ns"), ("index_2", mc, "max_capacitance_pf")):
            tops = {v.split(",")[-1].strip() for v in re.findall(rf'\b{k}\s*\(\s*\\?\s*"([^"]*)"', seg)}
            for top in sorted(tops):
                num(f"cell {carg} table {k} top", top, want, f"{lk}.{key}")
    return out


# ---------------------------------------------------------------------------------------
# checks: OpenSTA paths, yosys, function equivalence, hashes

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
    """The arc with the most sensitising vectors (ties: first): libcheck's halved-arc control."""
    arcs = char.derive_arcs(spec)
    cnt: dict[tuple[str, str], int] = {}
    for a in arcs:
        cnt[(a.pin, a.out)] = cnt.get((a.pin, a.out), 0) + 1
    pin, out = sorted(cnt, key=lambda k: (-cnt[k], k))[0]
    return f"{pin}->{out}"


# damaged copies: text edits of the committed file, header and digests kept, so that they go
# through exactly the path a hand-edited or wrongly assembled file would take

def _interior(text: str, span: tuple) -> tuple[int, int]:
    return text.index("{", span[2]) + 1, span[3] - 1


def _find_group(text: str, lo: int, hi: int, name: str, arg: str | None = None, where=None):
    for g in child_groups(text, lo, hi):
        if g[0] == name and (arg is None or g[1] == arg) and (where is None or where(text[g[2]:g[3]])):
            return g
    raise ValueError(f"no group {name} ({arg or ''}) in offsets {lo}..{hi}")


def timing_span(text: str, cell: str, pin: str, out: str) -> tuple:
    """The `timing ()` group of arc pin->out of `cell` in a Liberty text."""
    return arc_span(text, cell, pin, out, "timing")


def damage_halve(text: str, cell: str, arc: str, tables=("cell_rise", "cell_fall")) -> str:
    """`text` with every value of the named tables of one arc halved; the rest byte-identical."""
    return damage_scale(text, cell, arc, tables, 0.5)


def cell_span(text: str, cell: str) -> tuple:
    """The `cell ()` group of `cell` in a Liberty text (after libchar's header comment)."""
    lg = _find_group(text, text.index("*/") + 2 if HASH_TAG in text[:200] else 0, len(text), "library")
    return _find_group(text, *_interior(text, lg), "cell", cell)


def arc_span(text: str, cell: str, pin: str, out: str, group: str = "timing") -> tuple:
    """The `timing ()` or `internal_power ()` group of arc pin->out of `cell`."""
    cg = cell_span(text, cell)
    og = _find_group(text, *_interior(text, cg), "pin", out)
    return _find_group(text, *_interior(text, og), group,
                       where=lambda t: re.search(rf'related_pin : "{re.escape(pin)}";', t) is not None)


def _values(seg: str) -> tuple[int, int]:
    v = seg.index("values (")
    return v, seg.index(");", v) + 2


def damage_scale(text: str, cell: str, arc: str, tables: tuple[str, ...], factor: float) -> str:
    """`text` with every value of the named tables of one arc (timing or internal_power, by
    table name) multiplied by `factor`."""
    pin, out = [x.strip() for x in arc.split("->")]
    for tab in tables:
        grp = "internal_power" if tab.endswith("_power") else "timing"
        sp = arc_span(text, cell, pin, out, grp)
        g = _find_group(text, *_interior(text, sp), tab)
        seg = text[g[2]:g[3]]
        v, e = _values(seg)
        vals = re.sub(r'"[^"]*"', lambda m: '"' + ", ".join(char._f(float(x) * factor) for x in m.group(0)[1:-1].split(","))
                      + '"', seg[v:e])
        text = text[:g[2]] + seg[:v] + vals + seg[e:] + text[g[3]:]
    return text


def damage_swap(text: str, cell: str, arc: str, a: str, b: str) -> str:
    """`text` with the values of tables `a` and `b` of one arc exchanged (a swapped edge)."""
    pin, out = [x.strip() for x in arc.split("->")]
    sp = arc_span(text, cell, pin, out, "internal_power" if a.endswith("_power") else "timing")
    lo, hi = _interior(text, sp)
    ga, gb = _find_group(text, lo, hi, a), _find_group(text, lo, hi, b)
    sa, sb = text[ga[2]:ga[3]], text[gb[2]:gb[3]]
    (va, ea), (vb, eb) = _values(sa), _values(sb)
    na, nb = sa[:va] + sb[vb:eb] + sa[ea:], sb[:vb] + sa[va:ea] + sb[eb:]
    first, second = sorted([(ga, na), (gb, nb)], key=lambda x: x[0][2])
    return (text[:first[0][2]] + first[1] + text[first[0][3]:second[0][2]] + second[1] + text[second[0][3]:])


def damage_sense(text: str, cell: str, arc: str) -> str:
    """`text` with the timing_sense of one arc flipped (negative <-> positive unate)."""
    pin, out = [x.strip() for x in arc.split("->")]
    sp = timing_span(text, cell, pin, out)
    seg = text[sp[2]:sp[3]]
    m = re.search(r"timing_sense : (\w+);", seg)
    flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}.get(m.group(1), "positive_unate")
    return text[:sp[2]] + seg[:m.start(1)] + flip + seg[m.end(1):] + text[sp[3]:]


def damage_attr(text: str, cell: str, pattern: str, factor: float, count: int = 0) -> str:
    """`text` with the numeric values of `cell`'s attributes matching `pattern` (a regex whose
    group 1 is `name : ` and group 2 the number) multiplied by `factor` (count 0: all)."""
    cg = cell_span(text, cell)
    seg = text[cg[2]:cg[3]]
    seg = re.sub(pattern, lambda m: m.group(1) + char._f(float(m.group(2)) * factor) + ";", seg, count=count)
    return text[:cg[2]] + seg + text[cg[3]:]


def restamp(text: str, rec: dict, cells) -> str:
    """`text` with the output digests of `cells` computed again from its body, as `stamp` writes
    them for a fresh cell: a copy edited and then re-stamped, which the digests cannot catch."""
    have = parse_header(text)
    keep = {k: v for k, v in have["outputs"].items() if k not in set(cells)}
    out, _skipped, clash = stamp_text(with_digests(text, keep), rec)
    if clash:
        raise RuntimeError(f"re-stamp clashed on {clash}")
    return out


def damage_related_pin(text: str, cell: str, arc: str, new_pin: str) -> str:
    """`text` with the related_pin of one timing arc renamed (a typo: a pin the cell lacks)."""
    pin, out = [x.strip() for x in arc.split("->")]
    tg = timing_span(text, cell, pin, out)
    seg = text[tg[2]:tg[3]].replace(f'related_pin : "{pin}";', f'related_pin : "{new_pin}";', 1)
    return text[:tg[2]] + seg + text[tg[3]:]


def damage_function(text: str, cell: str, out: str) -> str:
    """`text` with the function of output `out` of `cell` inverted."""
    cg = cell_span(text, cell)
    og = _find_group(text, *_interior(text, cg), "pin", out)
    seg = text[og[2]:og[3]]
    m = re.search(r'function : "([^"]*)";', seg)
    if not m:
        raise ValueError(f"{cell}: pin {out} has no function")
    seg = seg[:m.start()] + f'function : "!({m.group(1)})";' + seg[m.end():]
    return text[:og[2]] + seg + text[og[3]:]


def damage_limit(text: str, cell: str, attr: str, factor: float) -> str:
    """`text` with the first `attr` (max_transition, max_capacitance, max_fanout) of one pin of
    `cell` multiplied by `factor`."""
    cg = cell_span(text, cell)
    seg = text[cg[2]:cg[3]]
    m = re.search(rf"(\n\s*{attr} : )([^;]+);", seg)
    if not m:
        raise ValueError(f"{cell}: no pin {attr}")
    seg = seg[:m.start(2)] + char._f(float(m.group(2)) * factor) + seg[m.end(2):]
    return text[:cg[2]] + seg + text[cg[3]:]


def damaged_halved(lib_file: Path, cell: str, arc: str, out_file: Path) -> Path:
    """Copy of a Liberty with the cell_rise and cell_fall tables of one arc halved (header and
    output digests kept, as a hand edit would leave them)."""
    Path(out_file).write_text(damage_halve(Path(lib_file).read_text(), cell, arc))
    return Path(out_file)


def lookup_again(r: "char.ResimResult", lib_file: Path) -> dict[str, float]:
    """Relative errors of the simulated values of `r` against another Liberty's tables."""
    pin, out = [s.strip() for s in r.arc.split("->")]
    tabs = char.lib_tables(parsed(lib_file), r.cell, pin, out)
    return {k: (char.interp_table(x1, x2, v, r.slew, r.load) - r.sim[k]) / r.sim[k] for k, (x1, x2, v) in tabs.items()}


def resim_compare(lib_file: Path, r: "char.ResimResult") -> tuple[bool, str]:
    """The re-simulation verdict: the simulated values of `r` against `lib_file`'s tables at
    the same point (the committed file and the damaged copies go through this)."""
    e = lookup_again(r, lib_file)
    worst = max(e, key=lambda k: abs(e[k]))
    line = (f"{r.arc} at {r.slew:.4g} ns {r.load * 1e3:.4g} fF: max error {100 * e[worst]:+.2f} % ({worst}, "
            f"limit {100 * r.tol:g} %)")
    return abs(e[worst]) <= r.tol, line


# what each detector writes into a cell's problems (the controls look for these words)
DETECT = {"digest": "output digest mismatch", "sta": "OpenSTA: ", "function": "Liberty function differs",
          "stale": "stale Liberty", "spec": "not as spec.yaml: ", "limits": "c-lib-limits: ",
          "area": "area != layout: "}


def check_file(f: Path, rec: dict, cs: list[CellIn], wd: Path, vfile: Path, jobs: int,
               only: set | None = None) -> dict[str, list[str]]:
    """Every check of one Liberty file except the independent bench: input record, output digests,
    OpenSTA (no warning, a path through every arc), Yosys, function == Verilog model.
    {cell: [problem, ...]} for the cells of `cs` (function checks only for `only`, if given)."""
    f = Path(f)
    tag = f.name
    problems: dict[str, list[str]] = {c.name: [] for c in cs}
    if not f.exists():
        for c in cs:
            problems[c.name].append(f"{tag}: missing (run make char)")
        return problems
    text = f.read_text()
    have = parse_header(text)
    # 1. the header records the current inputs; 2. the body is what char wrote for them
    for res in (compare_records(rec, have), verify_outputs(text, have)):
        for n, v in res.items():
            if v != "pass" and n in problems:
                problems[n].append(f"{tag}: {v[6:]}")
    # 3. OpenSTA reads it (no warning) and reports a path through every arc
    clean, outp, paths = sta_paths(f, wd / "sta")
    if not clean:
        w = [ln for ln in outp.splitlines() if re.search(r"warning|error", ln, re.I)][:2]
        for c in cs:
            problems[c.name].append(f"{tag}: {DETECT['sta']}{' | '.join(w) or 'did not finish'}")
    for n, v in paths.items():
        if n in problems and v != "pass":
            problems[n].append(f"{tag}: {v[6:]}")
    lc = lib_cells(f)
    for c in cs:
        if c.name not in lc:
            problems[c.name].append(f"{tag}: cell missing")
    # 4. yosys reads it
    ok, yout = char.yosys_check(f)
    if not ok:
        for c in cs:
            problems[c.name].append(f"{tag}: yosys read_liberty: {yout.strip()[:200]}")
    # 5. function == Verilog model, yosys in threads
    todo = [c.name for c in cs if c.name in lc and (only is None or c.name in only)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for n, v in zip(todo, ex.map(lambda n: function_check(f, vfile, n, wd / "equiv"), todo)):
            if v != "pass":
                problems[n].append(f"{tag}: {v[6:]}")
    return problems


def _indep_caught(lib_file: Path, sims: dict, corner: str, cell: str, words: list[str]) -> bool:
    """The independent bench's comparison of one cell of `lib_file` names one of `words`."""
    sim = sims.get((corner, cell))
    if sim is None:
        return False
    return any(w in x for x in libindep.compare_file(lib_file, {cell: sim})[cell] for w in words)


def area_control(f0: Path, rec: dict, target, gds: Path, lef: Path, layout: dict, dd: Path) -> tuple[str, bool]:
    """A copy of `f0` with `target`'s area doubled and its digest re-stamped (issue 52): the digests
    pass it; libarea must fail it, naming the file, the cell and both numbers."""
    n = target.name
    what = f"{f0.name} copy, {n} area doubled, re-stamped: area == layout and LEF (libarea)"
    text = f0.read_text()
    m = re.search(rf'cell \("{re.escape(n)}"\) {{\s*area : ([^;]+);', text)
    if not m:
        return what + " (no area line to damage)", False
    a = float(m.group(1))
    p = dd / f0.name
    p.parent.mkdir(parents=True, exist_ok=True)
    damaged = restamp(text[:m.start(1)] + char._f(2 * a) + text[m.end(1):], rec, [n])
    p.write_text(damaged)
    if verify_outputs(damaged, parse_header(damaged)).get(n) != "pass":      # not the copy it claims to be
        return what + " (the re-stamped digest does not pass)", False
    try:
        pr = libarea.problems(p, gds, lef, layout=layout)[0]
    except libarea.AreaError:
        return what, False
    mine = [x for c, x in pr if c == n]      # another cell's problem is the committed file's own
    return what, (bool(mine) and all(f"{f0.name} {n}: area {2 * a:.10g} um2" in x and f"{a:.6g} um2" in x for x in mine))


def indep_controls(f0: Path, rec: dict, logic: list, sims: dict, corner: str, dd: Path,
                   failing: set | frozenset = frozenset()) -> list[tuple[str, bool]]:
    """Copies of the committed file, each with one entry type of one cell damaged and that
    cell's output digest re-stamped (`restamp`, what `stamp` does for a fresh cell), so that
    the digests pass: only the independent bench can catch them. Every logic cell with two or
    more arcs gets each damage, on its arcs in turn (issue 36: doubled internal power, swapped
    rise/fall tables, a flipped timing_sense; also swapped transitions and powers, a doubled
    leakage state, a halved input capacitance, and min over the vectors taken for max). A cell in
    `failing` (its committed entries already fail the bench) gets none: a damage applied to a
    damaged table can undo it (a swap or a flip twice), and that cell fails `resim` anyway."""
    out, skipped = [], []
    text = f0.read_text()
    parsed_text = libindep.parse(f0)
    b = libindep.bounds()
    for c in logic:
        sim = sims.get((corner, c.name))
        arcs = sorted(libindep.sim_arcs(sim)) if sim is not None and not sim.nodev else []
        if len(arcs) < 2:
            continue
        n = c.name
        if n in failing:
            skipped.append(n)
            continue
        name = lambda a: f"{a[0]}->{a[1]}"
        a0, a1, a2 = arcs[0], arcs[1 % len(arcs)], arcs[-1]
        big = max(range(len(sim.leak)), key=lambda k: sim.leak[k][0])
        when = next((w for w in libindep.lib_cell(*parsed_text, n).leakage
                     if libindep.parse_when(w) == sim.states[big]), "?")
        damages = [
            (f"{name(a0)} rise_power and fall_power doubled", damage_scale(text, n, name(a0), ("rise_power", "fall_power"), 2.0),
             [f"{name(a0)} rise_power", f"{name(a0)} fall_power"]),
            (f"{name(a1)} cell_rise and cell_fall swapped", damage_swap(text, n, name(a1), "cell_rise", "cell_fall"),
             [f"{name(a1)} cell_rise", f"{name(a1)} cell_fall"]),
            (f"{name(a2)} timing_sense flipped", damage_sense(text, n, name(a2)), [f"{name(a2)} timing_sense"]),
            (f"{name(a0)} rise_transition and fall_transition swapped",
             damage_swap(text, n, name(a0), "rise_transition", "fall_transition"),
             [f"{name(a0)} rise_transition", f"{name(a0)} fall_transition"]),
            (f"{name(a1)} rise_power and fall_power swapped", damage_swap(text, n, name(a1), "rise_power", "fall_power"),
             [f"{name(a1)} rise_power", f"{name(a1)} fall_power"]),
            ("its largest leakage_power state doubled",    # named without the state: a row for both templates
             damage_attr(text, n, rf'(leakage_power \(\) {{\s*value : )([^;]+);(?=\s*when : "{re.escape(when)}")', 2.0),
             [f"leakage_power when {when}"]),
            (f"pin {a0[0]} capacitance halved",
             damage_attr(text, n, rf'(pin \("{re.escape(a0[0])}"\) {{\s*direction : input;\s*capacitance : )([^;]+);', 0.5, 1),
             [f"pin {a0[0]} capacitance"]),
        ]
        # min over the vectors taken for max: the arc whose vectors differ most in delay
        spread = []
        for a in arcs:
            for up, tab in ((1, "cell_rise"), (0, "cell_fall")):
                ds = [m["delay"] for e, m in sim.edges.items() if (e.pin, e.out) == a and e.point == tuple(b["points"][0])
                      and libindep.edge_up(sim, e) == up]
                if len(ds) > 1:
                    spread.append((min(ds) / max(ds), a, tab))
        if spread and min(spread)[0] < 1 / (1 + 2 * b["tol"]):     # beyond the bound, or undetectable
            r, a, tab = min(spread)
            # named without the arc and ratio (measured, so they may differ between templates)
            damages.append(("the delay table of its arc whose vectors differ most scaled to the fastest vector "
                            "(min taken for max)", damage_scale(text, n, name(a), (tab,), r), [f"{name(a)} {tab}"]))
        for k, (what, dtext, words) in enumerate(damages):
            p = dd / f"{n}_{k}" / f0.name
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(restamp(dtext, rec, [n]))
            out.append((f"{f0.name} copy, {n} {what}, digests re-stamped: independent bench",
                        _indep_caught(p, sims, corner, n, words)))
    if not out and not skipped:
        out.append((f"{f0.name}: no logic cell with two arcs for the re-stamped copies", False))
    return out


# issue 37: one entry planted one step past the bound (must fail, naming it) and just inside it
# (must pass), on each side of the bench value, for every entry kind the bench compares.
# The step, relative to the bench value: 20x the worst rounding of a 6-significant-digit entry
# (char._f: 5e-6 of the value); the pair reuses the bench result, so its own run-to-run spread
# does not enter the verdict.
PAIR_STEP = 1e-4
LEAK_GMIN_LOWER = 1000      # the bench's second leakage gmin is leak_gmin / this (libindep docstring)


def plant_entry(text: str, cell: str, arc: str, tab: str, i: int, j: int, value: float) -> str:
    """`text` with entry [i][j] (index_1 row i, index_2 column j) of one table of one arc set to
    `value`; every other byte unchanged."""
    pin, out = [x.strip() for x in arc.split("->")]
    sp = arc_span(text, cell, pin, out, "internal_power" if tab.endswith("_power") else "timing")
    g = _find_group(text, *_interior(text, sp), tab)
    seg = text[g[2]:g[3]]
    v, e = _values(seg)
    rows = list(re.finditer(r'"([^"]*)"', seg[v:e]))
    r = rows[i]
    xs = r.group(1).split(",")
    xs[j] = (" " if j else "") + char._f(value)
    lo, hi = g[2] + v + r.start(1), g[2] + v + r.end(1)
    return text[:lo] + ",".join(xs) + text[hi:]


def plant_attr(text: str, cell: str, pattern: str, value: float) -> str:
    """`text` with the one numeric attribute of `cell` matching `pattern` (group 1 `name : `,
    group 2 the number) set to `value`."""
    cg = cell_span(text, cell)
    seg, k = re.subn(pattern, lambda m: m.group(1) + char._f(value) + ";", text[cg[2]:cg[3]], count=1)
    if k != 1:
        raise ValueError(f"{cell}: no attribute matching {pattern}")
    return text[:cg[2]] + seg + text[cg[3]:]


def indep_pairs(f0: Path, rec: dict, logic: list, sims: dict, corner: str, dd: Path,
                failing: set | frozenset = frozenset(), log=_log) -> tuple[list[tuple[str, bool]], list[dict]]:
    """Issue 37: for the first logic cell with two arcs whose committed entries pass the bench,
    every entry kind the bench compares (the six tables of its first arc, that arc's input pin's
    capacitance, rise_ and fall_capacitance, its largest leakage state, cell_leakage_power) and
    each side of the bench value, two re-stamped copies with that one entry planted: one step
    past the bound (must fail, naming the entry) and one step inside it (must pass). The bound
    is computed here from spec.yaml (bounds.resim_tol; an energy's energy_abs_cv2 x C_load*V^2
    floor, avoided by the point chosen where it can be; a leakage's gmin floor), not by
    libindep.within or the bench's own floor; the copies are judged by libindep.compare, as
    `resim` judges the committed file. Returns (control lines, one dict of values per pair)."""
    tol = float(pspec.get("bounds.resim_tol"))
    cv2_abs = float(pspec.get("bounds.lib_indep.energy_abs_cv2"))
    text = f0.read_text()
    parsed = libindep.parse(f0)
    cand = [c.name for c in logic if c.name not in failing and sims.get((corner, c.name)) is not None
            and not sims[(corner, c.name)].nodev and len(libindep.sim_arcs(sims[(corner, c.name)])) >= 2]
    if not cand:
        return [(f"{f0.name}: no logic cell with two arcs that passes the bench, for the just-past pairs", False)], []
    n = cand[0]
    sim = sims[(corner, n)]
    cell = libindep.lib_cell(*parsed, n)
    probs, rows = libindep.compare(cell, sim, n)
    if probs:        # an inside copy can pass only where the committed entries do
        return [(f"{f0.name} {n}: committed entries fail the bench, no just-past pairs", False)], []
    arc = sorted(libindep.sim_arcs(sim))[0]
    a, pin = f"{arc[0]}->{arc[1]}", arc[0]
    vo = max(cell.supply.values())
    # a leakage's floor: what the lower gmin across the highest supply dissipates, nW
    leak_floor = float(pspec.get("bounds.char.leak_gmin")) / LEAK_GMIN_LOWER * vo ** 2 * 1e9
    # an entry beside an off-grid point is read there by interpolation too: not planted
    near = {(x, y) for r in rows if "index_1" in r and not (float(r["index_1"]).is_integer() and float(r["index_2"]).is_integer())
            for x in (math.floor(r["index_1"]), math.ceil(r["index_1"])) for y in (math.floor(r["index_2"]), math.ceil(r["index_2"]))}

    def bound(entry: str, ref: float, load: float | None = None) -> tuple[float, str]:
        """(|Liberty - bench| the spec allows, what governs it)."""
        rel = tol * abs(ref)
        if entry in ("rise_power", "fall_power"):
            fl = cv2_abs * load * vo ** 2
            return (rel, "resim_tol") if rel >= fl else (fl, "energy_abs_cv2 floor")
        if "leakage" in entry:
            return rel + leak_floor, f"resim_tol + gmin floor {leak_floor:.3g} nW"
        return rel, "resim_tol"

    # (label, entry name in a problem line, ref, bound, governs, planter, reader)
    kinds = []
    for tab in libindep.ENTRIES:
        rs = [r for r in rows if r["arc"] == a and r["entry"] == tab and float(r["index_1"]).is_integer()
              and float(r["index_2"]).is_integer() and (int(r["index_1"]), int(r["index_2"])) not in near]
        # the relative bound governing where it can (an energy's floor the least), then the first point
        r = min(rs, key=lambda r: (bound(tab, r["sim"], r["load_pf"])[1] != "resim_tol", r["index_1"], r["index_2"]))
        i, j = int(r["index_1"]), int(r["index_2"])
        kinds.append((f"{a} {tab}", f"{a} {tab}[{i},{j}]", r["sim"], *bound(tab, r["sim"], r["load_pf"]),
                      lambda t, v, tab=tab, i=i, j=j: plant_entry(t, n, a, tab, i, j, v),
                      lambda c, tab=tab, i=i, j=j: c.tables[arc][tab][2][i][j], f"[{i},{j}]"))
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        r = next(r for r in rows if r["arc"] == pin and r["entry"] == k)
        kinds.append((f"pin {pin} {k}", f"pin {pin} {k}:", r["sim"], *bound(k, r["sim"]),
                      lambda t, v, k=k: plant_attr(t, n, rf'(pin \("{re.escape(pin)}"\) {{[^}}]*?\s{k} : )([^;]+);', v),
                      lambda c, k=k: c.caps[pin][k], ""))
    big = max(range(len(sim.leak)), key=lambda k: sim.leak[k][0])
    w = next(w for w in cell.leakage if libindep.parse_when(w) == sim.states[big])
    r = next(r for r in rows if r["entry"] == "leakage_power" and r["arc"] == f"when {w}")
    kinds.append(("largest leakage_power state", f"leakage_power when {w}:", r["sim"], *bound("leakage_power", r["sim"]),
                  lambda t, v: plant_attr(t, n, rf'(leakage_power \(\) {{\s*value : )([^;]+);(?=\s*when : "{re.escape(w)}")', v),
                  lambda c: c.leakage[w], f"when {w}"))
    mean = sum(x[0] for x in sim.leak) / len(sim.leak)      # the header's cell_leakage_power: mean over the states
    kinds.append(("cell_leakage_power", "cell_leakage_power ", mean, *bound("cell_leakage_power", mean),
                  lambda t, v: plant_attr(t, n, r"(cell_leakage_power : )([^;]+);", v), lambda c: c.cell_leakage, ""))

    out, vals = [], []
    for label, names, ref, bnd, governs, plant, read, at in kinds:
        for side, sgn in (("above", 1), ("below", -1)):
            d = {"cell": n, "entry": label, "at": at, "side": side, "bench": ref, "bound": bnd, "governs": governs,
                 "step": PAIR_STEP}
            # a step of the value (an entry at a floor: of the value that would have that bound)
            step = PAIR_STEP * max(abs(ref), bnd / tol)

            def judge(p: Path, how: str, want: float):      # called at once: the loop's values are current
                c = libindep.lib_cell(*libindep.parse(p), n)
                got = read(c)
                # the text holds the intended value (6 digits), on the intended side of the bound
                held = abs(got - want) <= 0.1 * step and (abs(got - ref) > bnd) == (how == "past")
                return libindep.compare(c, sim, f"{f0.name} {n}")[0], got, held
            res, (w_past, w_in) = judge_pair(dd / f"pair_{len(vals)}", f0.name,
                                             (ref + sgn * (bnd + step), ref + sgn * (bnd - step)),
                                             lambda v: restamp(plant(text, v), rec, [n]), judge, lambda x: names in x)
            d.update(res)
            vals.append(d)
            what = (f"{f0.name} copy, {label} {side} the bench one step past the bound and one inside it, on {n}, "
                    "digests re-stamped: independent bench pair")
            out.append((what, d["caught"]))
            log(f"[libcheck] pair {n} {label}{' ' + at if at else ''} {side}: bench {ref:.6g}, bound {bnd:.4g} ({governs}); "
                f"past {d['past']:.6g}: {w_past}; inside {d['inside']:.6g}: {w_in}")
    return out, vals


def limit_pairs(files: dict, per: dict, sims: dict, dd: Path, iprob: dict, log=_log) -> tuple[list, list]:
    """Issue 38: the independent bench's max_capacitance bound, one step past and one inside,
    each side. The bench simulated each output at its max_capacitance (libindep.limit_points);
    a re-stamped copy with that pin's max_transition planted from the bench's transition there
    and spec.yaml's bounds.resim_tol must fail naming the limit (past) or pass (inside):
      * over: the transition over max_transition x (1 + tol): planted ref / (1 + tol) x (1 -+ step),
        on the first logic cell of the core corners that passes the bench;
      * under (a limit below the top of the load index): the transition under max_transition
        x (1 - tol): planted ref / (1 - tol) x (1 +- step), on the first such cell.
    Returns (control lines, one dict of values per pair)."""
    tol = float(pspec.get("bounds.resim_tol"))
    out, vals = [], []
    cands = []
    for co in CORE_CORNERS:
        f = files.get(co)
        if f is None or not f.exists():
            continue
        parsed = libindep.parse(f)
        for c in per[co][0]:
            sim = sims.get((co, c.name))
            if kind(c.key) != "logic" or sim is None or sim.nodev or any(x.startswith(f"{f.name} {c.name}:") for x in iprob.get(c.name, [])):
                continue
            cell = libindep.lib_cell(*parsed, c.name)
            for r in libindep.compare(cell, sim, c.name)[1]:
                if r["entry"] == "max_capacitance":
                    cands.append((co, f, c.name, r))
    for side, pick, past_f, in_f in (
            ("over", lambda r: True, lambda ref: ref / (1 + tol) * (1 - PAIR_STEP), lambda ref: ref / (1 + tol) * (1 + PAIR_STEP)),
            ("under", lambda r: r["below_top"], lambda ref: ref / (1 - tol) * (1 + PAIR_STEP), lambda ref: ref / (1 - tol) * (1 - PAIR_STEP))):
        what = f"max_capacitance {side} the bench one step past the bound and one inside it, digests re-stamped: independent bench pair"
        got = next((x for x in cands if pick(x[3])), None)
        if got is None:
            out.append((f"no logic cell passing the bench{' with a limit below the index top' if side == 'under' else ''}: {what}", False))
            continue
        co, f, n, r = got
        o, ref = r["arc"], r["sim"]
        text = f.read_text()
        d = {"cell": n, "corner": co, "entry": f"{o} max_capacitance", "side": side, "bench_transition_ns": ref,
             "max_capacitance_pf": r["load_pf"], "slew_ns": r["slew_ns"], "tol": tol, "step": PAIR_STEP}

        def judge(q: Path, _how: str, v: float):
            c = libindep.lib_cell(*libindep.parse(q), n)
            held = c.limits[o][1]
            return libindep.compare(c, sims[(co, n)], f"{f.name} {n}")[0], held, abs(held - v) <= 0.1 * PAIR_STEP * v
        res, (w_past, w_in) = judge_pair(
            dd / f"limit_{side}", f.name, (past_f(ref), in_f(ref)),
            lambda v: restamp(plant_attr(text, n, rf'(pin \("{re.escape(o)}"\) {{[^}}]*?\smax_transition : )([^;]+);', v),
                              per[co][1], [n]), judge, lambda x: f"{o} max_capacitance" in x)
        d.update(res)
        vals.append(d)
        out.append((f"{co} {what}", d["caught"]))
        log(f"[libcheck] pair {n} @ {co} {o} max_capacitance {side}: bench transition {ref:.6g} ns at {r['load_pf']:g} pF; "
            f"max_transition past {d['past']:.6g}: {w_past}; inside {d['inside']:.6g}: {w_in}")
    return out, vals


def run_check(tn: str, build: Path, root: Path, jobs: int, log=_log) -> dict:
    """All Liberty checks of one template; writes col_liberty.json, col_resim.json and
    libcheck/controls.json (damaged copies that must be caught)."""
    t = templates.load(tn)
    build, root = Path(build), Path(root)
    wd = signoff.libdir(t, build) / "libcheck"
    for sub in ("sta", "equiv", "damaged"):
        shutil.rmtree(wd / sub, ignore_errors=True)
    t0 = time.monotonic()
    phase = {}
    cells, per, _tools = plan(t, build, jobs, sub="libcheck")
    phase["PEX + hashes"] = time.monotonic() - t0
    names = {c.name: c for c in cells}
    problems: dict[str, list[str]] = {n: [] for n in names}
    vfile = wd / f"{t.library}.v"
    vfile.write_text(verilog_models(t, [c.key for c in cells]))
    controls, pair_vals = [], []
    files = {c: lib_path(t, c, root) for c in per}
    t1 = time.monotonic()
    for corner, (cs, rec) in per.items():
        for n, v in check_file(files[corner], rec, cs, wd / "files" / corner, vfile, jobs).items():
            problems[n] += v
        # 6. the file against spec.yaml: corner and limits
        if files[corner].exists():
            sp = spec_problems(files[corner])
            for c in cs:
                problems[c.name] += [f"{DETECT['spec']}{x}" for x in sp[:3]] + \
                    ([f"{DETECT['spec']}(+{len(sp) - 3} more)"] if len(sp) > 3 else [])
        bad = sum(bool(v) for v in problems.values())
        log(f"[libcheck] {t.library} {files[corner].name}: inputs/digests/OpenSTA/yosys/functions done "
            f"({bad} cells with a problem so far)")
    # 7. c-lib-limits: in every committed file of the template (also one no corner makes) no load
    # an output allows drives a transition over max_transition; a pin planted just past each
    # bound in a copy of each file must fail, one just inside must pass (verify/liblimits.py)
    limit_vals, area_vals = [], []
    lib_dir = lib_path(t, CORE_CORNERS[0], root).parent
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    lef = root / "libs" / t.library / "lef" / f"{t.library}.lef"
    try:
        layout, layout_err = libarea.layout_areas(gds), None
    except libarea.AreaError as e:
        layout, layout_err = {}, str(e)
    for f in sorted(set(files.values()) | set(lib_dir.glob("*.lib"))):
        if not f.exists():
            continue
        lp, rows = liblimits.problems(f)
        for cell, m in lp:
            for n in ([cell] if cell in problems else list(problems)):
                problems[n].append(f"{DETECT['limits']}{m}")
        worst = max(rows, key=lambda r: r["ratio"], default=None)
        log(f"[libcheck] {f.name}: c-lib-limits {len(rows)} output pins, {len(lp)} problems"
            + (f"; closest {worst['cell'].split('__')[-1]} {worst['pin']} {worst['ratio']:.4f} x max_transition "
               f"at max_capacitance {worst['max_capacitance_pf']:g} pF" if worst else ""))
        ctl, vals = liblimits.pairs(f, wd / "limits", log=log)
        controls += [(f"{w}: c-lib-limits", c) for w, c in ctl]
        limit_vals += vals
        # area (issue 52, docs/libchar.md step 9): every cell's is the layout's areaid.standardc and the LEF's
        # SIZE (verify/libarea.py, none of the writers' code); a copy with the largest cell's
        # area one step past the bound on each side, or without it, must fail, inside must pass
        try:
            if layout_err:
                raise libarea.AreaError(layout_err)
            ap, arows = libarea.problems(f, gds, lef, layout=layout)
            actl, avals = libarea.pairs(f, gds, lef, wd / "area", log=log, layout=layout, base=(ap, arows))
        except libarea.AreaError as e:
            ap, arows, actl, avals = [(None, f"{f.name}: {e}")], [], [(f"area {f.name}: {e}", False)], []
        for cell, m in ap:
            for n in ([cell] if cell in problems else list(problems)):
                problems[n].append(f"{DETECT['area']}{m}")
        log(f"[libcheck] {f.name}: area of {len(arows)} cells against the layout and the LEF, {len(ap)} problems")
        controls += actl
        area_vals += avals
    phase["files"] = time.monotonic() - t1

    # every cell of every committed file against the independent bench (ostrack/verify/libindep.py:
    # its own extraction, truth table, decks and measurements; no code of char.py)
    t1 = time.monotonic()
    present = {co: f for co, f in files.items() if f.exists()}
    iprob, sims = libindep.run_library(present, {co: [c.name for c in per[co][0]] for co in present},
                                       gds, wd / "indep", jobs, log=log)
    phase["independent bench"] = time.monotonic() - t1

    # controls: damaged copies of the committed tt file (header and digests kept) through check_file
    # and the independent bench; an inverted Verilog model; an edited PEX netlist; an edited header
    # hash; and copies damaged, then re-stamped, through the independent bench (indep_controls)
    t1 = time.monotonic()
    co = CORE_CORNERS[0]
    f0 = files.get(co)
    logic = [c for c in per.get(co, ([], None))[0] if kind(c.key) == "logic"]
    # the first logic cell with two arcs: its arc with the most vectors, and another
    target = next((c for c in logic if len({(a.pin, a.out) for a in char.derive_arcs(c.spec)}) > 1), None)
    if target is None or f0 is None or not f0.exists():
        controls.append((f"damaged copies of {co}: no committed file or no logic cell with two arcs", False))
    else:
        cs, rec = per[co]
        n = target.name
        arc = resim_arc(target.spec)
        other = sorted({f"{a.pin}->{a.out}" for a in char.derive_arcs(target.spec)} - {arc})[0]
        text = f0.read_text()
        dd = wd / "damaged"
        dd.mkdir(parents=True, exist_ok=True)

        def run_damaged(label: str, dtext: str) -> list[str]:
            p = dd / label / f0.name
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(dtext)
            return check_file(p, rec, cs, dd / label, vfile, jobs, only={n})[n]

        def has(pr: list[str], what: str) -> bool:
            return any(DETECT[what] in x for x in pr)

        p_a = run_damaged("halved_resim_arc", damage_halve(text, n, arc))
        what_a = f"{f0.name} copy, {n} {arc} (the arc with the most vectors) cell_rise/cell_fall halved, header kept"
        controls.append((what_a + ": output digest", has(p_a, "digest")))
        controls.append((what_a + ": independent bench", _indep_caught(dd / "halved_resim_arc" / f0.name, sims, co, n,
                                                                       [f"{arc} cell_rise", f"{arc} cell_fall"])))
        p_b = run_damaged("halved_other_arc", damage_halve(text, n, other))
        controls.append((f"{f0.name} copy, {n} {other} (another arc) cell_rise/cell_fall halved, header kept: "
                         "output digest", has(p_b, "digest")))
        bad_pin = other.split("->")[0].lower()
        p_c = run_damaged("undefined_related_pin", damage_related_pin(text, n, other, bad_pin))
        controls.append((f"{f0.name} copy, {n} timing arc with related_pin \"{bad_pin}\" (no such pin): "
                         "OpenSTA no-warning rule", any(f"{DETECT['sta']}Warning" in x for x in p_c)))
        out = target.spec.outputs[0]
        p_d = run_damaged("inverted_function", damage_function(text, n, out))
        controls.append((f"{f0.name} copy, {n} function of {out} inverted: function == Verilog model",
                         has(p_d, "function")))
        bad_v = dd / "inverted_model.v"
        bad_v.write_text(invert_model(vfile.read_text(), n))
        v = function_check(f0, bad_v, n, dd / "inverted_model")
        controls.append((f"inverted Verilog model of {n}", v != "pass"))
        edited = dataclasses.replace(target, net=target.net.replace(".ends", "C999 VPWR VGND 1f\n.ends"))
        r1 = compare_records(record(t.library, co, [edited if x is target else x for x in cs]), parse_header(text))
        controls.append((f"edited PEX netlist of {n}", DETECT["stale"] in r1[n]))
        h = rec["cells"][n]["pex"]
        tampered = text.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1"), 1)
        r2 = compare_records(rec, parse_header(tampered))
        controls.append((f"changed pex hash of {n} in the header", DETECT["stale"] in r2[n]))
        # the file against the spec: one pin's max_transition doubled
        dmt = damage_limit(text, n, "max_transition", 2.0)
        p_e = dd / "doubled_max_transition" / f0.name
        p_e.parent.mkdir(parents=True, exist_ok=True)
        p_e.write_text(dmt)
        controls.append((f"{f0.name} copy, {n} one pin's max_transition doubled: spec limits",
                         any("max_transition" in x for x in spec_problems(p_e))))
        failing = {c.name for c in logic if any(x.startswith(f"{f0.name} {c.name}:") for x in iprob[c.name])}
        controls += indep_controls(f0, rec, logic, sims, co, dd / "restamped", failing)
        # issue 52: the area doubled and the digests re-made pass steps 1-5; the area check must name it
        controls.append(area_control(f0, rec, target, gds, lef, layout, dd / "restamped_area"))
        # issue 37: each entry kind one step past the bound (caught) and just inside (passes), both sides
        pairs, pair_vals = indep_pairs(f0, rec, logic, sims, co, dd / "pairs", failing, log)
        controls += pairs
        # issue 38: the bench's max_capacitance bound, the same way
        lpairs, lvals = limit_pairs(files, per, sims, dd / "limit_pairs", iprob, log)
        controls += lpairs
        pair_vals += lvals
    phase["controls"] = time.monotonic() - t1

    col_lib = {n: ("pass" if not p else "fail: " + "; ".join(p[:3]) + (f" (+{len(p) - 3} more)" if len(p) > 3 else ""))
               for n, p in problems.items()}
    col_res = {}
    done = {n for (_co, n) in sims}
    for n in names:
        p = iprob.get(n, [])
        if p:      # the first lines whole, then every other entry by name (the log has each line)
            rest = sorted({libindep.entry_name(x) for x in p[3:]} - {libindep.entry_name(x) for x in p[:3]})
            col_res[n] = "fail: " + "; ".join(p[:3]) + (f" (+{len(p) - 3} more: {', '.join(rest)})" if len(p) > 3 else "")
        else:
            col_res[n] = "pass" if n in done else "fail: not simulated (no Liberty)"
    # a damage control that is not caught fails every cell: the check itself is broken
    for what, caught in controls:
        log(f"[libcheck] control {what}: {'caught' if caught else 'NOT CAUGHT'}")
        if not caught:
            for n in col_lib:
                col_lib[n] = f"fail: check is blind (control '{what}' not caught)"
    signoff.save(t, build, "col_liberty", col_lib)
    signoff.save(t, build, "col_resim", col_res)
    (wd / "controls.json").write_text(json.dumps(controls, indent=1))
    (wd / "pairs.json").write_text(json.dumps(pair_vals, indent=1))     # the pairs' values (not in their names)
    (wd / "limit_pairs.json").write_text(json.dumps(limit_vals, indent=1))
    (wd / "area_pairs.json").write_text(json.dumps(area_vals, indent=1))
    bad = sum(v != "pass" for v in col_lib.values()) + sum(v not in ("pass", "n/a") for v in col_res.values())
    for n, v in col_lib.items():
        if v != "pass":
            log(f"[libcheck] {n}: {v}")
    log(f"[libcheck] {t.library}: {len(col_lib) - sum(v != 'pass' for v in col_lib.values())}/{len(col_lib)} "
        f"cells pass liberty, resim {sum(v == 'pass' for v in col_res.values())} pass "
        f"({time.monotonic() - t0:.1f} s: " + ", ".join(f"{k} {v:.1f} s" for k, v in phase.items()) + ")")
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
    ap.add_argument("cmd", choices=["char", "check", "stamp", "bench", "kit"])
    ap.add_argument("-t", "--template", action="append", help="t272, t408 (repeat; default: all)")
    ap.add_argument("-j", "--jobs", type=int, default=nproc())
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--root", default=str(ROOT), help="where libs/ and reports/ are")
    ap.add_argument("--corners", help="char: comma list of corners")
    ap.add_argument("--force", action="store_true", help="char: ignore caches and up-to-date headers")
    ap.add_argument("--cells", help="kit: comma list of our cell keys (e.g. inv_1); partial report in build/kitcmp/")
    a = ap.parse_args(argv)
    tn = a.template or templates.names()
    build, root = Path(a.build), Path(a.root)
    if a.cmd == "char":
        corners = tuple(a.corners.split(",")) if a.corners else None
        try:
            s = run_char(tn, build, root, a.jobs, corners, a.force)
        except (ValueError, spice.SpiceError, pspec.SpecError) as e:
            # a cell that cannot be characterised (or has no legal load): one line, no file written
            print(f"[libchar] char stopped: {one_line(e)}")
            return 1
        print(f"[libchar] done ({s['_wall']:.0f} s of characterisation)")
        return 0
    if a.cmd == "check":
        rc = 0
        for x in tn:
            r = run_check(x, build, root, a.jobs)
            rc |= 0 if r["ok"] else 1
        return rc
    if a.cmd == "stamp":
        return stamp(tn, build, root, a.jobs)
    if a.cmd == "bench":
        return bench(tn, build, root, a.jobs, root / "reports" / "bench-char.md")
    if a.cmd == "kit":
        from . import kitcompare
        return kitcompare.main(build, root, a.jobs, tn, set(a.cells.split(",")) if a.cells else None)
    return 2


if __name__ == "__main__":
    sys.exit(main())
