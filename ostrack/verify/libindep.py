"""Every Liberty entry type against an independent simulation (issue 36).

`make libcheck` holds each committed Liberty file to what this bench measures, cell by cell:
the function and each timing_sense, the set of timing and internal_power arcs, cell_rise,
cell_fall, rise_transition, fall_transition, rise_power and fall_power of every arc at the
index points of spec.yaml `bounds.lib_indep.points`, every input pin's capacitance,
rise_capacitance and fall_capacitance, every `when` leakage state and cell_leakage_power, and
every output's max_capacitance against its max_transition (limit_points: at max_capacitance the
cell's transition is within max_transition, and at it when the limit is below the index top).

It shares no code with the characteriser (ostrack.char, ostrack.spice, ostrack.libchar): a
damage the characteriser makes, or a damaged file re-stamped with the characteriser's own
digests, is not reproduced here. What it takes from elsewhere and how:
  * the device under test is a fresh Magic extraction with R and C of the cell from the built
    GDS (its own Tcl, `extresist`, `cthresh 0`), not libchar's canonical PEX;
  * the conditions are what the Liberty file states (its header line `corner ...: models
    combined/sky130.lib.spice section S, T C, ...`, voltage_map, each pin's related_power_pin),
    read with liberty-parser; spec_problems holds them to spec.yaml. The models are that
    section as ostrack.kitmodels writes it: only the model files that define a device of the
    extraction (the whole section took ~4 s of every run; tests/test_kitmodels.py holds the two
    equal at every section and temperature of the spec and the committed files);
  * the arcs, their sensitising vectors and senses come from this bench's own DC truth table
    of the extracted cell (an `op` per input state), never from the file's `function`;
  * each edge is a transient from the DC state before it; the window grows x4 until the output
    has settled and the edge's energy has stopped moving; delay (50 % -> 50 %, last output
    crossing), transition (20 -> 80 %), supply energy and input charge are computed here, in
    numpy, from the waveform ngspice writes (`wrdata`), not by `.meas`;
  * energy of an edge = supply energy from the start of the input ramp to the window end - the
    old state's DC power up to the output's 50 % crossing - the new state's after it
    - C_load*V^2/2 (the convention the header states); delays and transitions of an arc are the
    maximum over its vectors, energies the mean, capacitances the maximum;
  * leakage: `op` of each state on the extraction with its resistors merged (dc_text), every
    supply read at 0 V (the sources shifted: the same circuit from another reference), at
    bounds.char.leak_gmin and 1000x lower, which must agree; a run of its own per cell;
  * taps and fills: no device in the extraction, so no pin and no leakage in the file.

Bounds (spec.yaml): bounds.resim_tol relative; an energy within the larger of that and
bounds.lib_indep.energy_abs_cv2 x C_load*VDD^2; a leakage within resim_tol plus what the lower
gmin across the highest supply dissipates. Settings: bounds.lib_indep (points, settle_tol,
steps_per_window, max_grow, tran_options, tran_options_hv for outputs swinging >= 1 V,
leak_options). Use: `make libcheck` (libchar.run_check -> run_library), or one cell:
    python -m ostrack.verify.libindep LIB CELL --gds GDS --workdir DIR
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import math
import multiprocessing as mp
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import kitmodels, spec as pspec

DELAY, LO, HI = 0.5, 0.2, 0.8           # the thresholds every Liberty header here states


class IndepError(RuntimeError):
    pass


def kit() -> Path:
    """$PDK_ROOT/$PDK (the kit's models and Magic set-up live there), as one IndepError line."""
    try:
        return kitmodels.kit()
    except kitmodels.KitModelError as e:
        raise IndepError(str(e)) from None


def bounds() -> dict:
    b = dict(pspec.get("bounds.lib_indep"))
    b["tol"] = float(pspec.get("bounds.resim_tol"))
    b["leak_gmin"] = float(pspec.get("bounds.char.leak_gmin"))
    b["leak_gmin_tol"] = float(pspec.get("bounds.char.leak_gmin_tol"))
    return b


# ---------------------------------------------------------------------------------------
# the device under test

def extract(gds: Path, cell: str, wd: Path) -> Path:
    """Magic extraction with R and C of `cell` from `gds` into wd/<cell>.spice (shared case
    c-lib-indep's recipe, written here: libchar's canonical PEX feeds the characteriser, which
    this bench must not share)."""
    wd.mkdir(parents=True, exist_ok=True)
    rcs = sorted((kit() / "libs.tech" / "magic").glob("*.magicrc"))
    if not rcs:
        raise IndepError(f"{kit()}/libs.tech/magic: no .magicrc")
    out = wd / f"{cell}.spice"
    out.unlink(missing_ok=True)
    (wd / "x.tcl").write_text(f"""gds read {Path(gds).resolve()}
load {cell}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
""")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcs[0]), "x.tcl"], cwd=wd,
                       capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (wd / "magic.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        ext = wd / f"{cell}.ext"
        # ext2spice writes nothing for a cell without a device (tap): its .ext says so
        if ext.exists() and not re.search(r"^(device|fet) ", ext.read_text(), re.M):
            out.write_text(f"* {cell}: no device in the extraction\n")
            return out
        raise IndepError(f"{cell}: Magic wrote no extraction (see {wd}/magic.log)")
    return out


def dc_text(text: str) -> str:
    """The extraction as DC sees it: each resistor's two ends one node (a resistor between two
    ports stays), capacitors dropped. At DC an extracted resistor carries at most pA (a drop
    below 1 nV); in the matrix its conductance (up to ~1 S) beside the leakage gmin (1e-21 S)
    left Newton with NaN on lssa_1 at 1.8 V, after gmin and source stepping."""
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, sub, pset = [], [], set()
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            sub, pset = [ln], {x for x in w[2:] if "=" not in x}
            continue
        if not sub:
            out.append(ln)
            continue
        if w and w[0].lower() != ".ends":
            sub.append(ln)
            continue
        alias: dict[str, str] = {}

        def find(x: str) -> str:
            while x in alias:
                x = alias[x]
            return x
        body = []
        for e in sub[1:]:
            t = e.split()
            if not t or t[0].startswith("*") or t[0][0] in "Cc":
                continue
            if t[0][0] in "Rr":
                a, b = find(t[1]), find(t[2])
                if a == b:
                    continue
                if a in pset and b in pset:
                    body.append(t)
                else:
                    keep, gone = (a, b) if a in pset else (b, a)
                    alias[gone] = keep
                continue
            body.append(t)
        out.append(sub[0])
        out += [" ".join([t[0]] + [x if "=" in x else find(x) for x in t[1:]]) for t in body]
        out.append(ln)
        sub = []
    return "\n".join(out) + "\n"


def ports(net: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", net.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise IndepError(f"{net}: no .subckt {cell}")
    return [w for w in m.group(1).split() if "=" not in w]


# ---------------------------------------------------------------------------------------
# what the Liberty file says

def _unq(v) -> str:
    return str(v.value if hasattr(v, "value") else v).strip().strip('"')


def _floats(v) -> list[list[float]]:
    rows = [_unq(x) for x in (v if isinstance(v, list) else [v])]
    return [[float(t) for t in r.replace("\\", "").split(",") if t.strip()] for r in rows]


def _attr(g, name):
    a = [x for x in g.attributes if str(x.name) == name]
    return a[0].value if a else None


@dataclasses.dataclass
class LibCell:
    name: str
    corner: str
    section: str
    temp: float
    supply: dict[str, float]                  # pg pin -> V (voltage_map)
    inputs: dict[str, str]                    # input pin -> its related_power_pin
    outputs: dict[str, str]                   # output pin -> its function ("" when none)
    tables: dict[tuple[str, str], dict]       # (pin, out) -> {"sense", entry -> (i1, i2, values)}
    power_arcs: set
    caps: dict[str, dict[str, float]]         # pin -> {capacitance, rise_capacitance, fall_capacitance}
    leakage: dict[str, float]                 # when -> nW
    cell_leakage: float | None
    # output pin -> (max_capacitance pF, max_transition ns) as the file gives them (the library
    # defaults where the pin has none; None where neither is given)
    limits: dict[str, tuple] = dataclasses.field(default_factory=dict)


def header(text: str) -> tuple[str, str, float]:
    m = re.search(r"^ \* corner (\S+): models combined/sky130\.lib\.spice section (\w+), (-?[\d.]+) C", text[:40000], re.M)
    if not m:
        raise IndepError("no `corner ...: models combined/sky130.lib.spice section S, T C` line in the header")
    return m.group(1), m.group(2), float(m.group(3))


def parse(path: Path):
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    return text, parse_liberty(text)


def lib_cell(text: str, lib, name: str) -> LibCell:
    from liberty.types import select_cell
    corner, section, temp = header(text)
    supply = {}
    for a in lib.attributes:
        if str(a.name) == "voltage_map":
            pin, v = [_unq(x) for x in a.value]
            supply[pin] = float(v)
    try:
        cg = select_cell(lib, name)
    except Exception:
        raise IndepError(f"{name}: no such cell in the Liberty file") from None
    ins, outs, tables, parcs, caps, lims = {}, {}, {}, set(), {}, {}
    dcap, dtr = (_attr(lib, k) for k in ("default_max_capacitance", "default_max_transition"))
    for pg in cg.get_groups("pin"):
        pin = _unq(pg.args[0])
        d = _unq(_attr(pg, "direction"))
        if d == "input":
            ins[pin] = _unq(_attr(pg, "related_power_pin") or "VPWR")
            caps[pin] = {k: float(_unq(_attr(pg, k))) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                         if _attr(pg, k) is not None}
        elif d == "output":
            f = _attr(pg, "function")
            outs[pin] = _unq(f) if f is not None else ""
            mc, mt = (_attr(pg, k) for k in ("max_capacitance", "max_transition"))
            mc, mt = (mc if mc is not None else dcap), (mt if mt is not None else dtr)
            lims[pin] = (float(_unq(mc)) if mc is not None else None, float(_unq(mt)) if mt is not None else None)
            for tg in pg.get_groups("timing"):
                rp = _unq(_attr(tg, "related_pin"))
                e = tables.setdefault((rp, pin), {})
                if "sense" in e:
                    raise IndepError(f"{name}: two timing groups {rp}->{pin}")
                e["sense"] = _unq(_attr(tg, "timing_sense"))
                for t in tg.groups:
                    e[t.group_name] = (_floats(t["index_1"])[0], _floats(t["index_2"])[0], _floats(t["values"]))
            for ig in pg.get_groups("internal_power"):
                rp = _unq(_attr(ig, "related_pin"))
                parcs.add((rp, pin))
                e = tables.setdefault((rp, pin), {})
                for t in ig.groups:
                    e[t.group_name] = (_floats(t["index_1"])[0], _floats(t["index_2"])[0], _floats(t["values"]))
    leak = {}
    for g in cg.get_groups("leakage_power"):
        leak[_unq(_attr(g, "when") or "")] = float(_unq(_attr(g, "value")))
    cl = _attr(cg, "cell_leakage_power")
    return LibCell(name, corner, section, temp, supply, ins, outs, tables, parcs, caps, leak,
                   float(_unq(cl)) if cl is not None else None, lims)


# ---------------------------------------------------------------------------------------
# Boolean functions (Liberty syntax: ! ' not, & * space and, ^ xor, | + or), our own parser

def evaluate(expr: str, state: dict[str, int]) -> int:
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[()!'&*^|+]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise IndepError(f"cannot read function {expr!r} (it ends too early)")
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise IndepError(f"unbalanced parenthesis in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t is not None and re.match(r"[A-Za-z_]", t):
            if t not in state:
                raise IndepError(f"function {expr!r} names {t}, not an input of the cell")
            v = state[t]
        else:
            raise IndepError(f"cannot read function {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() is not None and (peek() in "&*" or peek() in ("!", "(") or re.match(r"[A-Za-z_01]", peek())):
            if peek() in "&*":
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() is not None and peek() in "|+":
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise IndepError(f"cannot read function {expr!r}")
    return v


def parse_when(when: str) -> dict[str, int]:
    out = {}
    for t in when.split("&"):
        t = t.strip()
        if not t:
            continue
        out[t.lstrip("!")] = 0 if t.startswith("!") else 1
    return out


# ---------------------------------------------------------------------------------------
# the ngspice run (its own deck and .spiceinit)

def _n(x: float) -> str:
    return f"{x:.9g}"


@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    out: str
    side: tuple                 # ((pin, level), ...) of the other inputs
    point: tuple                # (i, j) index point
    slew: float                 # ns
    load: float                 # pF
    rising: bool                # the input rises


def old_new(e: Edge) -> tuple[tuple, tuple]:
    """The input states before and after edge `e`, as state keys (_key)."""
    return (_key(dict(e.side, **{e.pin: 0 if e.rising else 1})), _key(dict(e.side, **{e.pin: 1 if e.rising else 0})))


def states(cell: LibCell) -> list[dict[str, int]]:
    pins = sorted(cell.inputs)
    return [dict(zip(pins, b)) for b in itertools.product((0, 1), repeat=len(pins))]


def _key(st: dict[str, int]) -> tuple:
    return tuple(sorted(st.items()))


def _level(cell: LibCell, pin: str, b: int) -> float:
    return cell.supply[cell.inputs[pin]] if b else 0.0


def _sup(cell: LibCell, pnames) -> list[tuple[str, float]]:
    """The supplies above 0 V that the extracted cell has, in a fixed order."""
    return sorted((p, v) for p, v in cell.supply.items() if v != 0.0 and p in pnames)


def _out_v(cell: LibCell) -> float:
    """The output swing: the highest supply (a level shifter's output is in VPWR's domain)."""
    return max(cell.supply.values())


def _ground(cell: LibCell, pnames) -> str:
    """The 0 V pin the load returns to (VGND where there is one)."""
    gs = sorted((p != "VGND", p) for p in pnames if cell.supply.get(p) == 0.0)
    if not gs:
        raise IndepError(f"{cell.name}: no 0 V pin of the voltage_map among the extraction's ports")
    return gs[0][1]


def _options(cell: LibCell, b: dict) -> str:
    """The transients' options: tran_options, or tran_options_hv where the output swings >= 1 V."""
    return b["tran_options_hv"] if _out_v(cell) >= 1.0 else b["tran_options"]


def _models(cell: LibCell, b: dict, net: Path) -> list[str]:
    """The Liberty header's model section, only the model files that define a device of `net`
    (ostrack.kitmodels: the whole section took ~4 s of every run; tests/test_kitmodels.py holds
    the two equal), then its temperature and the transients' options."""
    try:
        models = kitmodels.lines(cell.section, kitmodels.devices(net.read_text()))
    except kitmodels.KitModelError as e:
        raise IndepError(f"{cell.name}: {e}") from None
    return [*models, f".temp {_n(cell.temp)}", f".options {_options(cell, b)}"]


def _set_inputs(cell: LibCell, st: dict[str, int], shift: float, src: str = "vi") -> list[str]:
    return [f"alter @{src}_{p}[pulse] = [ {_n(_level(cell, p, x) - shift)} {_n(_level(cell, p, x) - shift)} "
            f"1e-9 1e-9 1e-9 1 2 ]" for p, x in st.items()]


def candidate_edges(cell: LibCell, pts: list[tuple], only: dict | None = None) -> list[Edge]:
    """Both edges of every input pin under every assignment of the other inputs, at every point:
    the deck itself skips those that do not move the output (its own DC truth table decides)."""
    out = []
    for o in sorted(cell.outputs):
        for pin in sorted(cell.inputs):
            others = [p for p in sorted(cell.inputs) if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, bits))
                for i, j, s, l in pts:
                    if only is not None and (i, j) not in only.get(f"{pin}->{o}", []):
                        continue
                    for rising in (True, False):
                        out.append(Edge(pin, o, side, (i, j), s, l, rising))
    return out


def deck(cell: LibCell, net: Path, edges: list[Edge], b: dict) -> str:
    """One ngspice run on the RC extraction: (1) each input state's DC output and steady supply
    power; (2) every edge that moves an output in (1), each written to e<k>.dat.

    Every source is shifted by -VDD (the highest supply; the same circuit seen from its power
    rail): a supply current is solved as the sum of the branch currents at its node, and at a
    node at 0.4 V those carry ~1e-3 A terms whose rounding (~1e-17 A) integrated over an ss
    window of seconds never lets the edge energy settle (a21oi_1 at ss: window grown to 900 s).
    At 0 V they vanish. Levels written into the deck are physical - VDD."""
    pnames = ports(net, cell.name)
    for p in pnames:
        if p not in cell.supply and p not in cell.inputs and p not in cell.outputs:
            raise IndepError(f"{cell.name}: port {p} of the extraction is neither a pin of the Liberty nor in its voltage_map")
    sup = _sup(cell, pnames)
    if not sup:
        raise IndepError(f"{cell.name}: no supply above 0 V in the voltage_map among the extraction's ports")
    vo = _out_v(cell)
    lv = lambda x: _n(x - vo)
    gnd = _ground(cell, pnames)
    lines = [f"* ostrack libindep {cell.name} @ {cell.corner}", *_models(cell, b, net), f'.include "{net.resolve()}"']
    lines += [f"VS_{p} n_{p} 0 {lv(cell.supply[p])}" for p in pnames if p in cell.supply]
    lines += [f"VI_{p} n_{p} 0 pulse({lv(0)} {lv(0)} 1e-9 1e-9 1e-9 1 2)" for p in pnames if p in cell.inputs]
    lines.append(f"XDUT {' '.join('n_' + p for p in pnames)} {cell.name}")
    lines += [f"CL_{o} n_{o} n_{gnd} 1e-18" for o in cell.outputs if o in pnames]
    sts = states(cell)
    idx = {_key(st): k for k, st in enumerate(sts)}
    power = " + ".join(f"{_n(v)}*(-i(vs_{p}))" for p, v in sup)
    outs = [o for o in sorted(cell.outputs) if o in pnames]
    steps, grow, tol = int(b["steps_per_window"]), int(b["max_grow"]), float(b["settle_tol"])
    # vectors made before the first analysis live in the `const` plot and survive every later
    # analysis; one first made after an analysis is lost with its plot at the next
    names = ["w", "w0", "ok", "n", "tstop", "tmax", "tr", "td", "te", "th", "vx", "vh", "t50", "ew", "eh",
             "emag", "oko", "oke"]
    names += [f"j{x}_{p.lower()}" for p, _v in sup for x in ("w", "h")]
    names += [f"ps{k}" for k in range(len(sts))] + [f"dc{k}_{o.lower()}" for k in range(len(sts)) for o in outs]
    names += [f"w_{k}" for k in range(len(edges))]
    body = [f"let {x} = 0" for x in names]
    for k, st in enumerate(sts):       # dc<k>_<out> physical volts
        body += _set_inputs(cell, st, vo) + ["op", f"let ps{k} = {power}", f"print ps{k}"]
        for o in outs:
            body += [f"let dc{k}_{o.lower()} = v(n_{o})+{_n(vo)}", f"print dc{k}_{o.lower()}"]
    last: dict[tuple, str] = {}
    for k, e in enumerate(edges):
        vin = _level(cell, e.pin, 1)
        ko, kn = (idx[x] for x in old_new(e))
        o = e.out.lower()
        tr = e.slew / (HI - LO) * 1e-9
        cv2 = e.load * 1e-12 * vo * vo
        key = (e.pin, e.out, e.side, e.rising)
        v0, v1 = (0.0, vin) if e.rising else (vin, 0.0)
        body += [f"if abs(dc{kn}_{o}-dc{ko}_{o}) gt {_n(DELAY * vo)}"]    # the edge moves the output
        body += ["  " + x for x in _set_inputs(cell, dict(e.side), vo)]
        # the window starts at a sixteenth of the same edge's last settled one, at least 4 ramps
        body += [f"  alter cl_{e.out} {_n(e.load * 1e-12)}", f"  let tr = {_n(tr)}", "  let td = tr/10 + 1e-10",
                 f"  let w = {_n(4 * tr + (1e-7 if vo < 1 else 1e-10))}",
                 *([f"  let w0 = {last[key]}/16", "  if w0 gt w", "    let w = w0", "  end"] if key in last else []),
                 "  let ok = 0", "  let n = 0",
                 f"  while ok = 0 and n lt {grow}",
                 "    let tstop = td+tr+w", f"    let tmax = (tr+w)/{steps}",
                 f"    alter @vi_{e.pin}[pulse] = [ {lv(v0)} {lv(v1)} $&td $&tr $&tr 1e6 2e6 ]",
                 "    tran $&tmax $&tstop 0 $&tmax",
                 "    let te = tstop-w/50", "    let th = tstop-w/2",
                 "    let vx = 1e99", "    let vh = 1e99", "    let t50 = 1e99",
                 f"    meas tran vx find v(n_{e.out}) at=$&te", f"    meas tran vh find v(n_{e.out}) at=$&th",
                 f"    if dc{kn}_{o} gt dc{ko}_{o}",
                 f"      meas tran t50 when v(n_{e.out})={lv(DELAY * vo)} rise=LAST", "    else",
                 f"      meas tran t50 when v(n_{e.out})={lv(DELAY * vo)} fall=LAST", "    end"]
        for p, _v in sup:
            body += [f"    let jw_{p.lower()} = 1e99", f"    let jh_{p.lower()} = 1e99",
                     f"    meas tran jw_{p.lower()} integ i(vs_{p}) from=$&td to=$&tstop",
                     f"    meas tran jh_{p.lower()} integ i(vs_{p}) from=$&td to=$&th"]
        ew = " + ".join(f"{_n(v)}*(-jw_{p.lower()})" for p, v in sup)
        eh = " + ".join(f"{_n(v)}*(-jh_{p.lower()})" for p, v in sup)
        # settled: the output at its new DC level or flat over the last half window, and the
        # last half window adding less than settle_tol of the larger of |E| and C*V^2
        body += [f"    let ew = {ew} - ps{ko}*(t50-td) - ps{kn}*(tstop-t50)",
                 f"    let eh = {eh} - ps{ko}*(t50-td) - ps{kn}*(th-t50)",
                 f"    let oko = abs(vx+{_n(vo)}-dc{kn}_{o}) lt {_n(tol * vo)} or abs(vx-vh) lt {_n(tol * vo / 5)}",
                 "    let emag = abs(ew)", f"    if emag lt {_n(cv2)}", f"      let emag = {_n(cv2)}", "    end",
                 f"    let oke = t50 lt th and abs(ew-eh) lt {_n(tol)}*emag",
                 *(["    print w ew eh vx vh t50"] if os.environ.get("OSTRACK_INDEP_DEBUG") else []),
                 "    if oko and oke", "      let ok = 1", "    else", "      let w = w*4", "    end", "    let n = n+1",
                 "  end", f"  let w_{k} = w", f"  let x{k}_ok = ok", f"  print x{k}_ok", f"  let x{k}_td = td",
                 f"  print x{k}_td", f"  let x{k}_tr = tr", f"  print x{k}_tr", f"  let x{k}_w = w", f"  print x{k}_w",
                 f"  wrdata e{k}.dat v(n_{e.out}) " + " ".join(f"i(vs_{p})" for p, _v in sup) + f" i(vi_{e.pin})",
                 "end"]
        last[key] = f"w_{k}"
    return "\n".join(lines) + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(body) + "\n.endc\n.end\n"


def leak_deck(cell: LibCell, net: Path, b: dict) -> str:
    """`op`s of every input state on the resistor-merged extraction `net`. Each supply group is
    read in a frame where it sits at 0 V (at a 0.4 V node the branch currents' rounding is more
    than an ss state leaks), at leak_gmin and 1000x lower, with leak_options (an ss state's
    current is far below the transients' abstol). Printed as lk<state>_<group>_<gmin>."""
    pn = ports(net, cell.name)
    lines = [f"* ostrack libindep leakage {cell.name} @ {cell.corner}", *_models(cell, b, net)[:-1],
             f".options {_options(cell, b)} {b['leak_options']}", f'.include "{net.resolve()}"']
    lines += [f"VS_{p} n_{p} 0 0" for p in pn if p in cell.supply]
    lines += [f"VI_{p} n_{p} 0 pulse(0 0 1e-9 1e-9 1e-9 1 2)" for p in pn if p in cell.inputs]
    lines.append(f"XDUT {' '.join('n_' + p for p in pn)} {cell.name}")
    body = []
    for k, st in enumerate(states(cell)):
        for gi, (vref, pins) in enumerate(_groups(cell, pn)):
            for gk, g in enumerate((b["leak_gmin"], b["leak_gmin"] / 1000)):
                body.append(f"option gmin={g:g}")
                body += [f"alter vs_{p} {_n(cell.supply[p] - vref)}" for p in pn if p in cell.supply]
                body += _set_inputs(cell, st, vref)
                body += ["op", f"let lk{k}_{gi}_{gk} = " + " + ".join(f"-i(vs_{p})" for p in pins), f"print lk{k}_{gi}_{gk}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"


def _groups(cell: LibCell, pnames) -> list[tuple[float, list[str]]]:
    """[(volts, the supply pins at it)] of the supplies above 0 V, lowest first."""
    out: dict[float, list[str]] = {}
    for p, v in _sup(cell, pnames):
        out.setdefault(v, []).append(p)
    return sorted(out.items())


_VAL = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


# Newton settings tried in turn while an `op` of the run fell back to ngspice's transient op
# (a state where a 10 us transient stopped, not DC): ss states of stacks and cross-coupled
# nodes at gmin 1e-21 need more iterations, then gmin and source stepping
RETRY = ("", "option itl1=100000", "option itl1=100000 gminsteps=1000 srcsteps=100")


def run(text: str, wd: Path, name: str = "indep") -> dict[str, float]:
    """The deck's printed `name = value`s; again with each RETRY line while an op fell back."""
    for k, extra in enumerate(RETRY):
        try:
            return _run(text.replace("\n.control\n", f"\n.control\n{extra}\n", 1) if extra else text, wd, name)
        except IndepError as e:
            if k == len(RETRY) - 1 or "transient fallback" not in str(e):
                raise
    raise AssertionError("unreachable")


def _run(text: str, wd: Path, name: str) -> dict[str, float]:
    wd.mkdir(parents=True, exist_ok=True)
    for old in wd.glob("e*.dat"):
        old.unlink()
    # the kit's spinit (hsa semantics for nf/m) and one thread: this ngspice starts 2 and
    # ignores OMP_NUM_THREADS
    spinit = (kit() / "libs.tech" / "ngspice" / "spinit").read_text()
    (wd / ".spiceinit").write_text(spinit + "\nset num_threads=1\n")
    (wd / f"{name}.cir").write_text(text)
    with open(wd / f"{name}.log", "w") as log:      # written as it runs: a long run can be watched
        p = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=wd, stdout=log, stderr=subprocess.STDOUT,
                           text=True, timeout=7200, stdin=subprocess.DEVNULL)
    out = (wd / f"{name}.log").read_text(errors="replace")
    if p.returncode != 0:
        raise IndepError(f"ngspice failed (rc {p.returncode}, see {wd}/{name}.log)")
    if "Transient op started" in out:
        raise IndepError(f"a DC operating point did not converge; ngspice took its transient fallback (see {wd}/{name}.log)")
    return {k.lower(): float(v) for k, v in _VAL.findall(out)}


# ---------------------------------------------------------------------------------------
# measuring a waveform (numpy)

def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> list[float]:
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return [float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])) for i in idx]


def _integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    if not len(tt) or tt[0] > t0:
        tt, yy = np.r_[t0, tt], np.r_[np.interp(t0, t, y), yy]
    if tt[-1] < t1:
        tt, yy = np.r_[tt, t1], np.r_[yy, np.interp(t1, t, y)]
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def measure(dat: Path, sup: list[tuple[str, float]], vo: float, e: Edge, td: float, tr: float,
            p_old: float, p_new: float, up: bool) -> dict[str, float]:
    """Delay and transition (ns), internal energy (pJ), input charge (pC) of one edge from its
    waveform: time, v(out), each supply's current, the input source's current."""
    arr = np.loadtxt(dat, skiprows=1, ndmin=2)
    t, v = arr[:, 0], arr[:, 1] + vo              # the deck's frame is shifted by -VDD
    i_sup, i_in = arr[:, 2:2 + len(sup)], arr[:, 2 + len(sup)]
    c50 = _crossings(t, v, DELAY * vo, up)
    c_lo, c_hi = _crossings(t, v, LO * vo, up), _crossings(t, v, HI * vo, up)
    if not c50 or not c_lo or not c_hi:
        raise IndepError(f"{e.pin}->{e.out}: the output does not cross 20/50/80 % (see {dat})")
    t50 = c50[-1]
    p = -(i_sup @ np.array([x for _p, x in sup]))
    tend = float(t[-1])
    energy = _integral(t, p, td, tend) - p_old * (t50 - td) - p_new * (tend - t50) - 0.5 * e.load * 1e-12 * vo * vo
    q = _integral(t, i_in, td, td + tr)
    return {"delay": (t50 - (td + DELAY * tr)) * 1e9,
            "transition": ((c_hi[-1] - c_lo[-1]) if up else (c_lo[-1] - c_hi[-1])) * 1e9,
            "energy": energy * 1e12, "charge": (-q if e.rising else q) * 1e12}


# ---------------------------------------------------------------------------------------
# one cell of one Liberty file: simulate once, compare with any copy of the file

@dataclasses.dataclass
class Sim:
    cell: str
    states: list[dict[str, int]]
    truth: list[dict[str, int]]                 # output levels per state (DC)
    leak: list[tuple[float, float]]             # nW per state at leak_gmin and 1000x lower
    floor: float                                # nW: the lower gmin across the highest supply
    edges: dict[Edge, dict]                     # measured edges (those that move the output)
    unsettled: list[str]
    nodev: bool = False
    limits: bool = True                         # the limit points were simulated (not `only`)


def edge_up(sim: Sim, e: Edge) -> int:
    """1 when edge `e` makes its output rise (the DC truth table's new state is high)."""
    return int(sim.truth[[_key(st) for st in sim.states].index(old_new(e)[1])][e.out] > 0)


def sim_arcs(sim: Sim) -> dict[tuple[str, str], dict]:
    """(pin, out) -> {"sense", "sides"} from the DC truth table."""
    idx = {_key(st): k for k, st in enumerate(sim.states)}
    arcs = {}
    outs = sorted(sim.truth[0]) if sim.truth else []
    pins = sorted(sim.states[0]) if sim.states else []
    for o in outs:
        for pin in pins:
            sides, pos, neg = [], 0, 0
            for st in sim.states:
                if st[pin]:
                    continue
                a = sim.truth[idx[_key(st)]][o]
                b = sim.truth[idx[_key(dict(st, **{pin: 1}))]][o]
                if a != b:
                    sides.append(tuple(sorted((p, v) for p, v in st.items() if p != pin)))
                    pos, neg = pos + (b > a), neg + (b < a)
            if sides:
                arcs[(pin, o)] = {"sense": "positive_unate" if not neg else "negative_unate" if not pos else "non_unate",
                                  "sides": sides}
    return arcs


def grid(cell: LibCell) -> tuple[list[float], list[float]] | None:
    """The cell's table index (every table of a file here shares it)."""
    for e in cell.tables.values():
        for k, v in e.items():
            if k != "sense":
                return v[0], v[1]
    return None


def _at(index: list[float], i: float) -> float:
    """The index value at position i; a half position is the geometric mean of its two
    neighbours (an off-grid point: the table's interpolation is checked there too)."""
    lo, hi = math.floor(i), math.ceil(i)
    if lo < 0 or hi >= len(index):
        raise IndepError(f"index point {i} is outside a {len(index)}-point table (spec.yaml bounds.lib_indep.points)")
    return index[lo] if lo == hi else math.sqrt(index[lo] * index[hi])


def limit_points(cell: LibCell) -> dict[str, tuple]:
    """{output: (i, j, slew, load)}: where each output's max_capacitance is checked. The load is
    its max_capacitance (j its position in the load index, linear); the slew the index row whose
    transition tables, looked up there, are the largest: the slew at which the file says the
    pin reaches its limit."""
    g = grid(cell)
    out = {}
    if g is None:
        return out
    i1, i2 = g
    for o, (mc, mt) in sorted(cell.limits.items()):
        tabs = [e[k] for (_p, oo), e in cell.tables.items() if oo == o for k in ("rise_transition", "fall_transition")
                if k in e]
        if mc is None or mt is None or not tabs:
            continue
        # every row of the index (its top is max_transition: spec_problems), not only those
        # under this pin's max_transition, so that the point does not move with that number
        i = max(range(len(i1)), key=lambda i: max(lookup_xy(t, i1[i], mc) for t in tabs))
        k, _k1, w = _segment(i2, mc)
        j = k + w
        out[o] = (i, float(j) if not float(j).is_integer() else int(j), i1[i], mc)
    return out


def spec_points(cell: LibCell, b: dict) -> list[tuple]:
    """(i, j, slew, load): spec's points and the capacitance point (middle slew, smallest load),
    where the tables are held to the bench."""
    g = grid(cell)
    if g is None:
        return []
    i1, i2 = g
    out = []
    for i, j in [tuple(p) for p in b["points"]] + [(len(i1) // 2, 0)]:
        if (i, j) not in [(x[0], x[1]) for x in out]:
            out.append((i, j, _at(i1, i), _at(i2, j)))
    return out


def points(cell: LibCell, b: dict) -> list[tuple]:
    """(i, j, slew, load): spec_points and each output's limit point (limit_points)."""
    out = spec_points(cell, b)
    for pt in limit_points(cell).values():
        if pt[:2] not in [(x[0], x[1]) for x in out]:
            out.append(pt)
    return out


def lookup(table: tuple, i: float, j: float) -> float:
    """The table's value at index position (i, j): the entry itself on the grid, else bilinear
    in the index values between the neighbouring entries (as OpenSTA looks a table up)."""
    i1, i2, v = table
    if float(i).is_integer() and float(j).is_integer():
        return v[int(i)][int(j)]
    return lookup_xy(table, _at(i1, i), _at(i2, j))


def _segment(ix: list[float], t: float) -> tuple[int, int, float]:
    """(k, k + 1, fraction of t from ix[k] to ix[k + 1]): the index segment holding t, the end
    one outside the index (a one-point index: (0, 0, 0))."""
    k = min(max(sum(1 for q in ix if q <= t) - 1, 0), max(len(ix) - 2, 0))
    k1 = min(k + 1, len(ix) - 1)
    return k, k1, ((t - ix[k]) / (ix[k1] - ix[k]) if k1 != k else 0.0)


def lookup_xy(table: tuple, x: float, y: float) -> float:
    """The table's value at slew x and load y, bilinear between the index points around them
    (linear along the end segment outside the index), as OpenSTA looks a table up."""
    i1, i2, v = table
    a0, a1, u = _segment(i1, x)
    b0, b1, w = _segment(i2, y)
    return ((1 - u) * (1 - w) * v[a0][b0] + u * (1 - w) * v[a1][b0] + (1 - u) * w * v[a0][b1] + u * w * v[a1][b1])


def leakage(cell: LibCell, net: Path, wd: Path, b: dict) -> tuple[list, float]:
    """([(nW at leak_gmin, nW at 1000x lower) per state], floor nW) of a cell with devices and
    pins, from its RC extraction merged for DC, in a run of its own (every cell of a file in one
    run, to load the models once, fell back to ngspice's transient op at ss whatever the
    tolerances)."""
    if not cell.inputs and not cell.outputs:
        return [], 0.0
    wd.mkdir(parents=True, exist_ok=True)
    dc = wd / f"{cell.name}.dc.spice"
    dc.write_text(dc_text(net.read_text()))
    vals = run(leak_deck(cell, dc, b), wd, "leak")
    groups = _groups(cell, ports(dc, cell.name))
    res = [tuple(sum(v * vals[f"lk{k}_{gi}_{gk}"] for gi, (v, _p) in enumerate(groups)) * 1e9 for gk in (0, 1))
           for k in range(len(states(cell)))]
    return res, b["leak_gmin"] / 1000 * groups[-1][0] ** 2 * 1e9


def has_devices(net: Path) -> bool:
    """A device line (X or M element) in the netlist; blank lines are none."""
    return any(ln[:1] and ln[0] in "XMxm" for ln in net.read_text().splitlines())


def simulate(cell: LibCell, net: Path, wd: Path, b: dict | None = None, only: dict | None = None) -> Sim:
    """Run the bench on `net` (extract's RC netlist). `only` ({"A->Y": [(i, j), ...]}): these
    points instead of spec's (and no capacitance point)."""
    b = b or bounds()
    if not has_devices(net):
        return Sim(cell.name, [], [], [], 0.0, {}, [], nodev=True)
    leak = leakage(cell, net, wd / "leak", b)
    pnames = ports(net, cell.name)
    if only is None:
        pts = points(cell, b)
    else:
        g = grid(cell)
        pts = sorted({(i, j, _at(g[0], i), _at(g[1], j)) for v in only.values() for i, j in v}) if g else []
    edges = candidate_edges(cell, pts, only)
    vals = run(deck(cell, net, edges, b), wd, "bench")
    sts = states(cell)
    vo = _out_v(cell)
    outs = [o for o in sorted(cell.outputs) if o in pnames]
    truth = [{o: int(vals[f"dc{k}_{o.lower()}"] > DELAY * vo) for o in outs} for k in range(len(sts))]
    sup = _sup(cell, pnames)
    idx = {_key(st): k for k, st in enumerate(sts)}
    meas, unsettled = {}, []
    for k, e in enumerate(edges):
        ko, kn = (idx[x] for x in old_new(e))
        if e.out not in outs or truth[ko][e.out] == truth[kn][e.out]:
            continue
        if vals.get(f"x{k}_ok") != 1:
            unsettled.append(f"{e.pin}->{e.out} [{_fmt(dict(e.side))}] input {'rising' if e.rising else 'falling'} at "
                             f"slew {e.slew:g} ns load {e.load:g} pF did not settle (window {vals.get(f'x{k}_w', 0):.3g} s)")
            continue
        meas[e] = measure(wd / f"e{k}.dat", sup, vo, e, vals[f"x{k}_td"], vals[f"x{k}_tr"], vals[f"ps{ko}"],
                          vals[f"ps{kn}"], truth[kn][e.out] > truth[ko][e.out])
    return Sim(cell.name, sts, truth, leak[0], leak[1], meas, unsettled, limits=only is None)


def within(lib_v: float, ref: float, b: dict, floor: float = 0.0, energy_cv2: float | None = None) -> bool:
    """|Liberty - independent| within resim_tol of the independent value, plus `floor`; an energy
    (energy_cv2 = C_load*VDD^2 of its point, pJ) within the larger of that and
    energy_abs_cv2 x C_load*VDD^2 (spec.yaml bounds.lib_indep)."""
    if energy_cv2 is not None:
        return abs(lib_v - ref) <= max(b["tol"] * abs(ref), float(b["energy_abs_cv2"]) * energy_cv2)
    return abs(lib_v - ref) <= b["tol"] * abs(ref) + floor


ENTRIES = {"cell_rise": ("delay", 1), "cell_fall": ("delay", 0),
           "rise_transition": ("transition", 1), "fall_transition": ("transition", 0),
           "rise_power": ("energy", 1), "fall_power": ("energy", 0)}
UNIT = {"delay": "ns", "transition": "ns", "energy": "pJ"}


def compare(cell: LibCell, sim: Sim, tag: str, b: dict | None = None) -> tuple[list[str], list[dict]]:
    """(problems, rows): every entry of `cell` (as one Liberty file states it) that `sim` measured."""
    b = b or bounds()
    problems: list[str] = []
    rows: list[dict] = []
    if sim.nodev:
        if cell.inputs or cell.outputs:
            problems.append(f"{tag}: the extracted cell has no device, but the Liberty gives it pins")
        problems += [f"{tag}: leakage_power when {w or '(none)'} {v:g} nW, but the cell has no device"
                     for w, v in cell.leakage.items() if v != 0.0]
        if cell.cell_leakage:
            problems.append(f"{tag}: cell_leakage_power {cell.cell_leakage:g} nW, but the cell has no device")
        return problems, rows
    problems += [f"{tag}: {u}" for u in sim.unsettled]
    # the function and the arcs against the extracted cell's DC truth table
    for o, f in sorted(cell.outputs.items()):
        if not f:
            problems.append(f"{tag}: output {o} has no function")
            continue
        for k, st in enumerate(sim.states):
            got = evaluate(f, st)
            if o in sim.truth[k] and got != sim.truth[k][o]:
                problems.append(f"{tag}: function of {o} \"{f}\" is {got} at {_fmt(st)}, the extracted cell gives {sim.truth[k][o]}")
                break
    arcs = sim_arcs(sim)
    timed = {a for a, e in cell.tables.items() if "sense" in e}
    for a in sorted(set(arcs) - timed):
        problems.append(f"{tag}: no timing arc {a[0]}->{a[1]}, but the extracted cell's {a[1]} depends on {a[0]}")
    for a in sorted(timed - set(arcs)):
        problems.append(f"{tag}: timing arc {a[0]}->{a[1]}, but the extracted cell's {a[1]} does not depend on {a[0]}")
    for a in sorted(set(arcs) - cell.power_arcs):
        problems.append(f"{tag}: no internal_power for {a[0]}->{a[1]}")
    for a in sorted(set(arcs) & timed):
        if cell.tables[a]["sense"] != arcs[a]["sense"]:
            problems.append(f"{tag}: {a[0]}->{a[1]} timing_sense {cell.tables[a]['sense']}, the extracted cell is "
                            f"{arcs[a]['sense']}")
    # leakage of every state, resolved (the same at 1000x lower gmin)
    idx = {_key(st): k for k, st in enumerate(sim.states)}
    for k, (g0, g1) in enumerate(sim.leak):
        if abs(g0 - g1) > b["leak_gmin_tol"] * abs(g0) + sim.floor:
            problems.append(f"{tag}: leakage at {_fmt(sim.states[k])} not resolved by the bench ({g0:.4g} nW at gmin "
                            f"{b['leak_gmin']:g} S, {g1:.4g} nW at 1000x lower)")
    seen = set()
    for w, v in sorted(cell.leakage.items()):
        st = parse_when(w)
        if set(st) != set(cell.inputs) or _key(st) not in idx:
            problems.append(f"{tag}: leakage_power when \"{w}\" is not one state of the inputs")
            continue
        k = idx[_key(st)]
        seen.add(k)
        ref = sim.leak[k][0]
        rows.append({"cell": cell.name, "arc": f"when {w}", "entry": "leakage_power", "liberty": v, "sim": ref,
                     "sim_gmin_low": sim.leak[k][1]})
        if not within(v, ref, b, sim.floor):
            problems.append(f"{tag}: leakage_power when {w}: Liberty {v:.4g} nW, independent {ref:.4g} nW ({_pct(v, ref)})")
    if cell.inputs:
        problems += [f"{tag}: no leakage_power for {_fmt(sim.states[k])}" for k in range(len(sim.states)) if k not in seen]
    mean = sum(x[0] for x in sim.leak) / max(1, len(sim.leak))
    rows.append({"cell": cell.name, "arc": "-", "entry": "cell_leakage_power", "liberty": cell.cell_leakage,
                 "sim": mean, "sim_gmin_low": sum(x[1] for x in sim.leak) / max(1, len(sim.leak))})
    if cell.cell_leakage is None or not within(cell.cell_leakage, mean, b, sim.floor):
        problems.append(f"{tag}: cell_leakage_power {cell.cell_leakage}, independent mean over the states {mean:.4g} nW")
    # tables: delay and transition the maximum over the arc's vectors, energy the mean
    by: dict[tuple, list] = {}
    for e, m in sim.edges.items():
        by.setdefault((e.pin, e.out, e.point, edge_up(sim, e), e.slew, e.load), []).append(m)
    g = grid(cell)
    regular = {(x[0], x[1]) for x in spec_points(cell, b)}
    for (pin, out, (i, j), up, s, l), ms in sorted(by.items()):
        a = (pin, out)
        if a not in cell.tables:
            continue
        for entry, (q, want_up) in ENTRIES.items():
            if want_up != up:
                continue
            # a limit point off the spec's points is there for the limit only (below): the tables
            # are held to the bench at the spec's points (at ss_n40C_0v40 a21oi_1's fall_transition
            # at 5 ms and its limit, 7.7 fF, interpolates 12-13 % above the bench; docs/libchar.md)
            if (i, j) not in regular:
                continue
            if entry not in cell.tables[a]:
                problems.append(f"{tag}: {pin}->{out} has no {entry}")
                continue
            xs = [m[q] for m in ms]
            ref = max(xs) if q != "energy" else sum(xs) / len(xs)
            lib_v = lookup(cell.tables[a][entry], i, j)
            rows.append({"cell": cell.name, "arc": f"{pin}->{out}", "entry": entry, "index_1": i, "index_2": j,
                         "slew_ns": s, "load_pf": l, "liberty": lib_v, "sim": ref})
            if not within(lib_v, ref, b, energy_cv2=l * _out_v(cell) ** 2 if q == "energy" else None):
                problems.append(f"{tag}: {pin}->{out} {entry}[{i},{j}] (slew {s:g} ns, load {l:g} pF): Liberty "
                                f"{lib_v:.4g} {UNIT[q]}, independent {ref:.4g} {UNIT[q]} ({_pct(lib_v, ref)})")
    # each output's max_capacitance: at it, and at the input slew where the file says the pin is
    # closest to its limit, the independent transition (the largest over arcs, vectors and both
    # edges) is within max_transition (+ resim_tol); below the top of the load index it is also
    # at max_transition (- resim_tol), else the limit is not what the cell drives (issue 38)
    for o, (i, j, s, l) in (limit_points(cell) if sim.limits else {}).items():
        mc, mt = cell.limits[o]
        xs = [m["transition"] for e, m in sim.edges.items() if e.out == o and e.point == (i, j)]
        if not xs:
            problems.append(f"{tag}: {o} max_capacitance {mc:g} pF: no edge measured there")
            continue
        ref = max(xs)
        top = g[1][-1] if g else mc
        rows.append({"cell": cell.name, "arc": o, "entry": "max_capacitance", "index_1": i, "index_2": j,
                     "slew_ns": s, "load_pf": l, "liberty": mt, "sim": ref, "below_top": mc < top})
        if ref > mt * (1 + b["tol"]):
            problems.append(f"{tag}: {o} max_capacitance {mc:g} pF: independent transition {ref:.4g} ns at input slew "
                            f"{s:.4g} ns, over max_transition {mt:g} ns ({_pct(ref, mt)})")
        elif mc < top and ref < mt * (1 - b["tol"]):
            problems.append(f"{tag}: {o} max_capacitance {mc:g} pF: independent transition {ref:.4g} ns at input slew "
                            f"{s:.4g} ns, under max_transition {mt:g} ns ({_pct(ref, mt)}): the limit is below what "
                            "the cell drives")
    # input capacitance: input charge during the ramp / swing at the middle slew and the smallest
    # load (the header's definition), the maximum over vectors and outputs
    for pin in sorted(cell.inputs):
        if g is None:
            break
        mid = len(g[0]) // 2
        qs = {r: [m["charge"] for e, m in sim.edges.items() if e.pin == pin and e.point == (mid, 0) and e.rising == r]
              for r in (True, False)}
        if not qs[True] or not qs[False]:
            continue
        vin = _level(cell, pin, 1)
        ref = {"rise_capacitance": max(qs[True]) / vin, "fall_capacitance": max(qs[False]) / vin}
        ref["capacitance"] = (ref["rise_capacitance"] + ref["fall_capacitance"]) / 2
        for k2, r in ref.items():
            lib_v = cell.caps.get(pin, {}).get(k2)
            rows.append({"cell": cell.name, "arc": pin, "entry": k2, "liberty": lib_v, "sim": r})
            if lib_v is None or not within(lib_v, r, b):
                problems.append(f"{tag}: pin {pin} {k2}: Liberty {lib_v} pF, independent {r:.4g} pF"
                                + (f" ({_pct(lib_v, r)})" if lib_v is not None else ""))
    return problems, rows


def check_cell(lib_file: Path, name: str, gds: Path, wd: Path, b: dict | None = None,
               only: dict | None = None) -> dict:
    """Simulate cell `name` as `lib_file` states its conditions and compare: {"problems",
    "rows", "sim"} (compare `sim` with a damaged copy of the file through compare_file)."""
    b = b or bounds()
    text, lib = parse(lib_file)
    cell = lib_cell(text, lib, name)
    sim = simulate(cell, extract(gds, name, wd / "pex"), wd, b, only)
    problems, rows = compare(cell, sim, f"{Path(lib_file).name} {name}", b)
    return {"problems": problems, "rows": rows, "sim": sim}


def compare_file(lib_file: Path, sims: dict[str, Sim], b: dict | None = None) -> dict[str, list[str]]:
    """Each simulated cell of another copy of a Liberty file against its simulation."""
    text, lib = parse(lib_file)
    out = {}
    for name, sim in sims.items():
        try:
            cell = lib_cell(text, lib, name)
        except Exception as e:           # a cell the copy lacks or cannot state
            out[name] = [f"{Path(lib_file).name} {name}: {type(e).__name__}: {str(e).splitlines()[0][:200]}"]
            continue
        out[name] = compare(cell, sim, f"{Path(lib_file).name} {name}", b)[0]
    return out


def entry_name(problem: str) -> str:
    """The entry a problem line names, without file, cell and numbers ("A2->Y cell_rise",
    "B->Y timing_sense", "leakage_power when A&!B", "pin A capacitance")."""
    what = problem.split(": ", 1)[1] if ": " in problem else problem
    return re.split(r"\[|:| \(|, the |, but | positive| negative| non_unate", what, maxsplit=1)[0].strip()


def _pct(a: float, b: float) -> str:
    return f"{100 * (a - b) / b:+.1f} %" if b else "n/a"


def _fmt(st: dict[str, int]) -> str:
    return "&".join(("" if v else "!") + p for p, v in sorted(st.items())) or "(no inputs)"


def _unit(args):
    """One pool unit: ("pex", cell) or ("cell", file, cell)."""
    kind, b, gds, wd = args[0], args[1], args[2], Path(args[3])
    t0 = time.monotonic()
    try:
        if kind == "pex":
            return args, extract(gds, args[4], wd), None, time.monotonic() - t0
        f, name, net = args[4], args[5], Path(args[6])
        text, lib = parse(f)
        return args, simulate(lib_cell(text, lib, name), net, wd, b), None, time.monotonic() - t0
    except Exception as e:      # a bench that cannot run is a failed check, not a crash
        return args, None, f"{type(e).__name__}: {str(e).splitlines()[0][:300]}", time.monotonic() - t0


def run_library(files: dict[str, Path], cells: dict[str, list[str]], gds: Path, wd: Path, jobs: int,
                log=print, b: dict | None = None) -> tuple[dict[str, list[str]], dict[tuple[str, str], Sim]]:
    """Every cell of every Liberty file of one library against the bench: ({cell: [problem, ...]},
    {(corner, cell): Sim}). `files`: corner -> committed file; `cells`: corner -> cell names."""
    b = b or bounds()
    wd = Path(wd)
    shutil.rmtree(wd, ignore_errors=True)
    problems: dict[str, list[str]] = {n: [] for ns in cells.values() for n in ns}
    names = sorted(problems)
    ctx = mp.get_context("fork")
    nets: dict[str, str] = {}
    with ctx.Pool(max(1, min(jobs, len(names)))) as pool:
        for args, net, err, _dt in pool.imap_unordered(_unit, [("pex", b, gds, str(wd / "pex" / n), n) for n in names]):
            if err:
                problems[args[4]].append(f"extraction: {err}")
            else:
                nets[args[4]] = str(net)
        # the slowest first (ss corners: seconds-long windows), so that the pool ends together
        todo = sorted((("cell", b, gds, str(wd / co / n), str(files[co]), n, nets[n]) for co in files for n in cells[co]
                       if n in nets), key=lambda u: ("ss_" not in u[4], u[4], u[5]))
        parsed: dict[str, tuple] = {}
        sims = {}
        for args, sim, err, dt in pool.imap_unordered(_unit, todo):
            co = next(c for c, f in files.items() if str(f) == args[4])
            n = args[5]
            tag = f"{Path(args[4]).name} {n}"
            if err:
                problems[n].append(f"{tag}: bench: {err}")
                log(f"[libindep] {tag}: FAIL {err} ({dt:.1f} s)")
                continue
            sims[(co, n)] = sim
            if co not in parsed:
                parsed[co] = parse(files[co])
            pr, rows = compare(lib_cell(*parsed[co], n), sim, tag, b)
            problems[n] += pr
            lim = "".join(f"; {r['arc']} at max_capacitance {r['load_pf']:g} pF, slew {r['slew_ns']:.4g} ns: transition "
                          f"{r['sim'] / r['liberty']:.3f} x max_transition" for r in rows if r["entry"] == "max_capacitance")
            log(f"[libindep] {tag}: {'pass' if not pr else f'FAIL ({len(pr)})'}, {len(sim.edges)} edges ({dt:.1f} s){lim}")
            for x in pr:
                log(f"[libindep]   {x}")
    return problems, sims


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.verify.libindep",
                                 description="one cell of a Liberty file against the independent bench")
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--workdir", required=True)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        r = check_cell(Path(a.lib), a.cell, Path(a.gds), Path(a.workdir))
    except (IndepError, pspec.SpecError, OSError) as e:
        print(f"libindep: {a.cell}: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    for row in r["rows"]:
        print(row)
    for p in r["problems"]:
        print("FAIL", p)
    print(f"libindep: {a.cell}: {len(r['problems'])} problems ({time.monotonic() - t0:.1f} s)")
    return 1 if r["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
