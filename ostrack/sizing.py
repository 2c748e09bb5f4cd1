"""Sub-threshold sizing study for the ostrack logic cells (`python -m ostrack.sizing`).

Two parts:

1. a sweep study of inverter candidates (device flavour, L, W per finger, fingers) at
   VDD = 0.4 V and 0.3 V over the corners, which picks the device pair the logic cells use;
2. a check of the hand-written schematics in `schematics/*.cdl` (they are read back, not
   generated here): every input vector at every corner, noise margins per timing arc,
   delays, leakage, a tt_mm mismatch run with N copies of each cell in one netlist, and the
   buffers/ties at 1.8 V.

Writes `docs/sizing.md` and `build/sizing/sizing.csv`. All simulation goes through the shared
runner `ostrack.spice` (the kit's `combined` models). Run output goes to `build/sizing/`.

Conventions (stated in docs/sizing.md as well):
- corners are the kit's library sections. In this model set the section named `sf` makes the
  NMOS *faster* and the PMOS *slower* than tt (and `fs` the reverse), the opposite of the
  README comment in the combined library; we name corners by section and report both.
- `.options gmin=1e-15` so that leakage is not swamped by ngspice's default 1e-12 S gmin
  (which alone gives 0.4 pA per node at 0.4 V).
- delay bench: ideal edge -> driver (the chosen inv_1, or the candidate itself in the sweep)
  -> DUT input; DUT output loaded with C_LOAD. tpd is 50 % in -> 50 % out.
"""
from __future__ import annotations

import argparse
import csv
import json
import itertools
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

from . import spec, spice

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
# output load of the delay benches: spec.yaml bounds.bench_load_pf (docs/sizing.md, Method, gives
# inv_1's measured input capacitance and the fan-out this load is)
C_LOAD_F = float(spec.get("bounds.bench_load_pf")) * 1e-12
# gmin 1e-15 (the default 1e-12 S alone is 0.4 pA per node at 0.4 V). For DC/op, abstol
# 1e-16 with reltol 1e-4 made big decks (hundreds of instances at ss -40 C) accept wrong
# points after failed gmin stepping (non-monotonic VTCs); reltol 1e-3 / abstol 1e-15 gives
# VTC metrics identical (to 1e-6 V) to a single-instance run at the tight setting.
OPTIONS_DC = ".options gmin=1e-15 abstol=1e-15 reltol=1e-3"
OPTIONS_TRAN = ".options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear"
SITE_UM = 0.46            # t272 site = poly contacted pitch per finger at L = 0.15
NDIFF_MAX, PDIFF_MAX = 0.65, 1.00
SD_LEN_UM = 0.26          # kit nand2_1 extraction: ad = 0.169 um^2 for w = 0.65 -> 0.26 um

# Corners, VDDs and the named points of the study: spec.yaml `studies.sizing` (nothing here
# repeats them). Corners are (library section, temperature C), the brief's set first, then
# stress extras; a point is (section, temperature, VDD).
_SZ = spec.get("studies.sizing")
CORNERS_SPEC = [tuple(c) for c in _SZ["corners_brief"]]
CORNERS_EXTRA = [tuple(c) for c in _SZ["corners_extra"]]
VDDS = tuple(_SZ["vdds_v"])              # logic VDD: nominal first, then the minimum
HV_VDD = _SZ["hv_vdd_v"]                 # buffers and ties also here
POINTS = {k: tuple(v) for k, v in _SZ["points"].items()}
NOMINAL = POINTS["nominal"]              # VM, delays, leakage, input capacitance
SLOW = POINTS["slow_0v3"]                # the slowest corner at the minimum VDD (delays)
HOT = POINTS["hot_tt"]                   # leakage when hot


def _mm(point: tuple) -> tuple:
    """The local-mismatch (`_mm`) section of a point."""
    return (point[0] + "_mm",) + tuple(point[1:])


SWEEP_TRAN = {POINTS[k] for k in _SZ["sweep_tran"]}
GRID_TRAN = {POINTS[k] for k in _SZ["grid_tran"]}
GATE_TRAN = tuple(POINTS[k] for k in _SZ["gate_tran"])
CONVERGENCE = tuple(POINTS[k] for k in _SZ["convergence"])
INPUT_CAP = POINTS[_SZ["input_cap"]]
TEMPERATURE = [POINTS[k] for k in _SZ["temperature"]]
MISMATCH = tuple(_mm(POINTS[k]) for k in _SZ["mismatch"])
MISMATCH_L = tuple(_mm(POINTS[k]) for k in _SZ["mismatch_l"])
DIRECTION = _SZ["direction"]
FINDINGS_COLD = [POINTS[k] for k in _SZ["findings_cold"]]
VMIN = min(VDDS)                         # the brief's minimum logic VDD
MM_SEED = spec.seed("sizing_mm")         # every *_mm deck (see _header)
# the static check's pass bound: a 1 >= LEVEL_HI x VDD, a 0 <= LEVEL_LO x VDD (bounds.swing_frac,
# the sign-off's logic levels)
LEVEL_HI = float(spec.get("bounds.swing_frac"))
LEVEL_LO = round(1.0 - LEVEL_HI, 12)


def _pl(point: tuple) -> str:
    """Label of a point: `tt 27 C 0.4 V`."""
    return f"{point[0]} {point[1]:g} C {point[2]:g} V"


def _cl(corners) -> str:
    """Label of a corner list, grouped by temperature: `tt 27 C, ss -40 C, ff/fs/sf 125 C`."""
    by: dict = {}
    for c, t in corners:
        by.setdefault(t, []).append(c)
    return ", ".join(f"{'/'.join(cs)} {t:g} C" for t, cs in by.items())


def _ff(x: float) -> str:
    """Capacitance in fF."""
    return f"{x * 1e15:g} fF"


def _pt(point: tuple) -> dict:
    """A point as row-selector keywords."""
    return dict(corner=point[0], temp=point[1], vdd=point[2])


def _is(r: dict, point: tuple) -> bool:
    return (r["corner"], r["temp"], r["vdd"]) == tuple(point)


# --------------------------------------------------------------------------- netlists
@dataclass(frozen=True)
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str           # without the sky130_fd_pr__ prefix
    w: float
    l: float

    def line(self, prefix: str = "", diff: bool = False) -> str:
        """The schematic line; with diff=True also source/drain area and perimeter for a
        SD_LEN_UM long diffusion each side (a layout estimate, simulation only: with
        ad=as=pd=ps=0 BSIM4 falls back to a fixed 1e-14 A junction saturation current,
        which would set a fake 10 fA leakage floor per device)."""
        t = (f"X{prefix}{self.name} {self.d} {self.g} {self.s} {self.b} "
             f"sky130_fd_pr__{self.model} w={self.w:g} l={self.l:g}")
        if diff:
            a, pp = SD_LEN_UM * self.w, 2 * (SD_LEN_UM + self.w)
            t += f" ad={a:.4g} as={a:.4g} pd={pp:.4g} ps={pp:.4g}"
        return t


@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    devs: list[Dev]
    func: Callable[[dict[str, int]], dict[str, int]] | None = None

    @property
    def ports(self) -> list[str]:
        return sorted(self.inputs) + list(SUPPLY_PORTS) + self.outputs

    def subckt(self, name: str | None = None, diff: bool = True) -> str:
        n = name or self.name
        body = "\n".join(d.line(diff=diff) for d in self.devs)
        return f".subckt {n} {' '.join(self.ports)}\n{body}\n.ends {n}\n"


_CDL_X = re.compile(r"^\s*X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$", re.I)


def parse_cdl(path: str | Path, name: str | None = None) -> Cell:
    """Read a hand-written schematic (kit X-device form, one finger per line)."""
    text = Path(path).read_text()
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and lines:
            lines[-1] += " " + s.lstrip()[1:]
        else:
            lines.append(s)
    cells: dict[str, Cell] = {}
    cur: Cell | None = None
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            ports = tok[2:]
            ins = [p for p in ports if p not in SUPPLY_PORTS]
            # kit order: inputs, supplies, outputs
            k = ports.index("VGND") if "VGND" in ports else len(ports)
            cur = Cell(tok[1], ports[:k], ports[k + 4:], [])
            if ports[k:k + 4] != list(SUPPLY_PORTS):
                raise ValueError(f"{path}: supply ports must be {SUPPLY_PORTS} in that order")
            if ports[:k] != sorted(ports[:k]):
                raise ValueError(f"{path}: inputs must come first, in alphabetical order")
            del ins
        elif tok[0].lower().startswith(".ends"):
            assert cur is not None
            cells[cur.name] = cur
            cur = None
        elif cur is not None:
            m = _CDL_X.match(s)
            if not m:
                raise ValueError(f"{path}: not a kit X-device line: {s!r}")
            params = dict(kv.split("=") for kv in m.group(7).split())
            if set(params) - {"w", "l"}:
                raise ValueError(f"{path}: only w= and l= allowed (one finger per line): {s!r}")
            cur.devs.append(Dev(m.group(1), m.group(2), m.group(3), m.group(4), m.group(5),
                                m.group(6), float(params["w"]), float(params["l"])))
    if name is None:
        if len(cells) != 1:
            raise ValueError(f"{path}: {len(cells)} subckts, give a name")
        return next(iter(cells.values()))
    return cells[name]


# ---------------------------------------------------------------- logic functions
def _b(x) -> int:
    return 1 if x else 0


FUNCS: dict[str, Callable[[dict[str, int]], dict[str, int]]] = {
    "inv_1": lambda v: {"Y": _b(not v["A"])},
    "inv_2": lambda v: {"Y": _b(not v["A"])},
    "schmitt_1": lambda v: {"Y": _b(not v["A"])},
    "nand2_1": lambda v: {"Y": _b(not (v["A"] and v["B"]))},
    "nor2_1": lambda v: {"Y": _b(not (v["A"] or v["B"]))},
    "a21oi_1": lambda v: {"Y": _b(not ((v["A1"] and v["A2"]) or v["B1"]))},
    "buf_1": lambda v: {"X": v["A"]},
    "buf_2": lambda v: {"X": v["A"]},
    "buf_4": lambda v: {"X": v["A"]},
    "tiehi_1": lambda v: {"HI": 1},
    "tielo_1": lambda v: {"LO": 0},
}
LOGIC_CELLS = ["inv_1", "inv_2", "nand2_1", "nor2_1", "a21oi_1", "schmitt_1"]
BUFFERS = ["buf_1", "buf_2", "buf_4"]
TIES = ["tiehi_1", "tielo_1"]
ALL_CELLS = LOGIC_CELLS + BUFFERS + TIES
KIT_WIDTH_SITES = {"inv_1": 3, "inv_2": 3, "nand2_1": 3, "nor2_1": 3, "a21oi_1": 4,
                   "buf_1": 3, "buf_2": 4, "buf_4": 6, "tiehi_1": 3, "tielo_1": 3,
                   "schmitt_1": None}  # ties: kit conb_1 (both outputs) is 3 sites


def load_cell(name: str, sdir: str | Path = "schematics") -> Cell:
    c = parse_cdl(Path(sdir) / f"{name}.cdl", name)
    c.func = FUNCS.get(name)
    return c


def vectors(cell: Cell) -> list[dict[str, int]]:
    ins = sorted(cell.inputs)
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


def arcs(cell: Cell) -> list[tuple[str, dict[str, int], str]]:
    """Timing arcs: (switching input, side-input values, output) for every side vector that
    sensitises the output to that input."""
    out = []
    assert cell.func is not None
    for pin in sorted(cell.inputs):
        others = [p for p in sorted(cell.inputs) if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for o in cell.outputs:
                if cell.func({**side, pin: 0})[o] != cell.func({**side, pin: 1})[o]:
                    out.append((pin, side, o))
    return out


# ------------------------------------------------------------------ width estimate
def width_estimate(cell: Cell) -> dict[str, float]:
    """t272 width in sites (0.46 um). Devices that share a gate net stack N-over-P in one poly
    column; a gate net needs max(#N fingers, #P fingers) columns (N finger k and P finger k
    share column k). Each column costs one 0.46 um contacted pitch plus (Lmax - 0.15) um,
    Lmax being the longest gate in that column; one more pitch for the two cell edges.
    This reproduces the kit (all L = 0.15): inv_1/inv_2/nand2/nor2/buf_1 3 sites,
    a21oi_1/buf_2 4, buf_4 6; the minimum is 3 sites."""
    by_gate: dict[str, dict[str, list[float]]] = {}
    for d in cell.devs:
        side = "n" if d.model.startswith("nfet") else "p"
        by_gate.setdefault(d.g, {"n": [], "p": []})[side].append(d.l)
    cols = 0
    extra = 0.0
    for g, s in by_gate.items():
        k = max(len(s["n"]), len(s["p"]))
        cols += k
        for j in range(k):
            ls = [x[j] for x in (sorted(s["n"], reverse=True), sorted(s["p"], reverse=True)) if j < len(x)]
            extra += max(ls) - 0.15
    um = SITE_UM * (cols + 1) + extra
    sites = max(3, math.ceil(um / SITE_UM - 1e-6))
    return {"columns": cols, "width_um_raw": round(um, 3), "sites": sites,
            "width_um": round(sites * SITE_UM, 3)}


def check_rules(cell: Cell) -> list[str]:
    """Layout rules of the brief: finger widths, L range, W >= 0.42."""
    bad = []
    for d in cell.devs:
        lim = NDIFF_MAX if d.model.startswith("nfet") else PDIFF_MAX
        if d.w > lim + 1e-9:
            bad.append(f"{d.name}: w={d.w} > {lim}")
        if d.w < 0.42 - 1e-9:
            bad.append(f"{d.name}: w={d.w} < 0.42")
        if not (0.15 - 1e-9 <= d.l <= 0.5 + 1e-9):
            bad.append(f"{d.name}: l={d.l} outside 0.15..0.5")
        if d.model == "pfet_01v8_lvt" and d.l < 0.35 - 1e-9:
            bad.append(f"{d.name}: pfet_01v8_lvt has no model below l=0.35")
    return bad


# --------------------------------------------------------------------- benches
def _header(corner: str, temp: float, vdd: float, title: str) -> list[str]:
    """Title, models, temperature, options, supply. A local-mismatch (`*_mm`) deck draws its
    devices from the spec's seed (seeds.sizing_mm): without `.options seed` ngspice seeds from
    its process id, and every run drew a different sample."""
    opt = OPTIONS_TRAN if "tran" in title else OPTIONS_DC
    seed = [f".options seed={MM_SEED}"] if corner.endswith("_mm") else []
    return [f"* {title} {corner} {temp}C {vdd}V", spice.lib_line(corner), f".temp {temp}",
            opt] + seed + [f"Vdd vdd 0 {vdd}"]


def _inst(cell: Cell, iname: str, conn: dict[str, str], vsup: str = "vdd") -> str:
    m = {"VGND": "0", "VNB": "0", "VPB": vsup, "VPWR": vsup, **conn}
    return f"X{iname} {' '.join(m[p] for p in cell.ports)} {cell.name}"


# ngspice prints when/at and min/max measurements as `name = value at= ...`; the shared
# runner's pattern takes trailing targ/trig/from/to fields but not at=, so re-read the log here.
_MEAS_ANY = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)\b", re.M)


def _run(deck: str, wd: Path, name: str) -> dict:
    wd.mkdir(parents=True, exist_ok=True)
    vals = spice.run(deck, wd, name=name, timeout_s=3600)
    log = (wd / f"{name}.log").read_text()
    for k, v in _MEAS_ANY.findall(log):
        vals.setdefault(k.lower(), None if v == "failed" else float(v))
    return vals


def static_deck(cells: list[Cell], corner: str, temp: float, vdd: float,
                copies: int = 1) -> tuple[str, list[tuple]]:
    """Every input vector of every cell as its own instance with inputs tied to the rails;
    one .op. Output levels and each instance's supply current (leakage)."""
    L = _header(corner, temp, vdd, "static")
    defined = set()
    keys = []
    for c in cells:
        if c.name not in defined:
            L.append(c.subckt())
            defined.add(c.name)
        for k in range(copies):
            for vi, vec in enumerate(vectors(c) or [{}]):
                tag = f"{c.name}_{vi}_{k}"
                conn = {p: ("vdd" if vec[p] else "0") for p in vec}
                conn.update({o: f"o_{tag}_{o}" for o in c.outputs})
                L.append(f"Vs_{tag} vdd s_{tag} 0")
                L.append(_inst(c, f"D_{tag}", conn, vsup=f"s_{tag}"))
                keys.append((c.name, vi, k, vec, tag))
    L += [".control", "op"]
    for (cn, vi, k, vec, tag) in keys:
        c = next(x for x in cells if x.name == cn)
        for o in c.outputs:
            L.append(f"let vo_{tag}_{o.lower()} = v(o_{tag}_{o})")
            L.append(f"print vo_{tag}_{o.lower()}")
        L.append(f"let il_{tag} = i(Vs_{tag})")
        L.append(f"print il_{tag}")
    L += [".endc", ".end", ""]
    return "\n".join(L), keys


def run_static(cells, corner, temp, vdd, wd: Path, copies: int = 1) -> list[dict]:
    deck, keys = static_deck(cells, corner, temp, vdd, copies)
    r = _run(deck, wd, "static")
    rows = []
    for (cn, vi, k, vec, tag) in keys:
        c = next(x for x in cells if x.name == cn)
        exp = c.func(vec) if c.func else {}
        for o in c.outputs:
            v = r[f"vo_{tag}_{o.lower()}".lower()]
            e = exp.get(o)
            ok = None if e is None else (v >= LEVEL_HI * vdd if e else v <= LEVEL_LO * vdd)
            rows.append({"cell": cn, "vector": "".join(f"{p}{vec[p]}" for p in sorted(vec)) or "-",
                         "copy": k, "out": o, "v": v, "expect": e, "ok": ok,
                         "ileak": abs(r[f"il_{tag}".lower()])})
    return rows


def tie_drive(cells: list[Cell], corner, temp, vdd, wd: Path) -> dict[str, float]:
    """Current a tie cell sources (HI) or sinks (LO) with its output held at the 90 % / 10 %
    limit: the leakage load it can carry and still meet the level."""
    L = _header(corner, temp, vdd, "tie drive")
    for c in cells:
        L.append(c.subckt())
        o = c.outputs[0]
        hi = c.func({})[o] == 1
        L.append(f"Vf_{c.name} f_{c.name} 0 {LEVEL_HI * vdd if hi else LEVEL_LO * vdd}")
        L.append(_inst(c, f"T_{c.name}", {o: f"f_{c.name}"}))
    L += [".control", "op"]
    for c in cells:
        L += [f"let id_{c.name} = i(Vf_{c.name})", f"print id_{c.name}"]
    L += [".endc", ".end", ""]
    r = _run("\n".join(L), wd, "tie")
    return {c.name: abs(r[f"id_{c.name}".lower()]) for c in cells}


def _save(vecs: list[str], per_line: int = 40) -> list[str]:
    return [".save " + " ".join(vecs[i:i + per_line]) for i in range(0, len(vecs), per_line)]


def vtc_deck(duts: list[tuple[Cell, str, dict[str, int], str]], corner, temp, vdd,
             npts: int = 200, copies: int = 1) -> str:
    """DC sweep of one shared input 0 -> VDD; each (cell, pin, side, out) is an instance
    with the side inputs at the rails. Vectors written to vtc.txt."""
    L = _header(corner, temp, vdd, "vtc") + ["Vi in 0 0"]
    defined = set()
    outs = []
    for i, (c, pin, side, o) in enumerate(duts):
        if c.name not in defined:
            L.append(c.subckt())
            defined.add(c.name)
        for k in range(copies):
            conn = {p: ("vdd" if v else "0") for p, v in side.items()}
            conn[pin] = "in"
            for oo in c.outputs:
                conn[oo] = f"v_{i}_{k}_{oo}"
            L.append(_inst(c, f"V{i}_{k}", conn))
            outs.append(f"v(v_{i}_{k}_{o})")
    L.append(f".dc Vi 0 {vdd} {vdd / npts}")
    L += _save(outs)   # without .save ngspice keeps every internal node: 2.4 GB for 700 instances
    L += [".control", "run", "set wr_singlescale", "set wr_vecnames",
          f"wrdata vtc.txt {' '.join(outs)}", ".endc", ".end", ""]
    return "\n".join(L)


def _read_table(p: Path):
    import numpy as np
    with open(p) as f:
        head = f.readline().split()
    d = np.loadtxt(p, skiprows=1, ndmin=2)
    return head, d


def vtc_metrics(vin, vo, vdd, inverting: bool = True) -> dict[str, float]:
    """VM (vout = vin), unity-gain points, noise margins, output levels."""
    import numpy as np
    if not inverting:
        vo = vdd - vo          # treat a buffer's VTC as an inverter's
    s = np.sign(vo - vin)
    j = np.where(np.diff(s) != 0)[0]
    vm = float(vin[j[0]] + (vin[j[0] + 1] - vin[j[0]]) *
               (vo[j[0]] - vin[j[0]]) / ((vo[j[0]] - vin[j[0]]) - (vo[j[0] + 1] - vin[j[0] + 1]))) \
        if len(j) else float("nan")
    g = np.gradient(vo, vin)
    idx = np.where(g < -1)[0]
    voh, vol = float(vo[0]), float(vo[-1])
    if len(idx):
        vil, vih = float(vin[idx[0]]), float(vin[idx[-1]])
        nml, nmh = vil - vol, voh - vih
    else:
        vil = vih = float("nan")
        nml = nmh = -vdd
    return {"vm": vm, "vil": vil, "vih": vih, "nml": nml, "nmh": nmh, "voh": voh, "vol": vol,
            "gain": float(-g.min())}


def _despike(d, tol: float = 1e-3):
    """Drop sweep points where the whole deck failed to converge. In big decks (hundreds of
    instances, pA currents at ss -40 C) ngspice occasionally accepts a wrong point after
    gmin stepping; it shows up as one row where many outputs jump away from *both*
    neighbours (a gate's VTC is monotonic, so a spike is never physical). Returns the
    cleaned table and the number of rows dropped."""
    import numpy as np
    dropped = 0
    for _ in range(5):
        v = d[:, 1:]
        if len(v) < 3:
            break
        a = v[1:-1] - v[:-2]
        b = v[1:-1] - v[2:]
        spike = ((a > tol) & (b > tol)) | ((a < -tol) & (b < -tol))
        bad = np.where(spike.any(axis=1))[0] + 1
        if not len(bad):
            break
        d = np.delete(d, bad, axis=0)
        dropped += len(bad)
    return d, dropped


def run_vtc(duts, corner, temp, vdd, wd: Path, copies: int = 1, npts: int = 200) -> list[list[dict]]:
    deck = vtc_deck(duts, corner, temp, vdd, npts, copies)
    _run(deck, wd, "vtc")
    head, d = _read_table(wd / "vtc.txt")
    d, dropped = _despike(d)
    if dropped:
        (wd / "despiked.txt").write_text(f"{dropped} sweep points dropped (non-converged)\n")
    vin = d[:, 0]
    res = []
    col = 1
    for (c, pin, side, o) in duts:
        inv = c.func({**side, pin: 1})[o] == 0 if c.func else True
        per = []
        for k in range(copies):
            per.append(vtc_metrics(vin, d[:, col], vdd, inverting=inv))
            col += 1
        res.append(per)
    return res


DRIVE = {"inv_2": 2, "buf_2": 2, "buf_4": 4}   # delay bench load = C_LOAD x drive


def tran_deck(duts, driver: Cell, corner, temp, vdd, T: float, slew_frac=2e-3,
              cload=C_LOAD_F, maxstep_div=1000) -> str:
    """Ideal edge -> driver (inverting) -> DUT pin; other pins at rails; output + cload.
    Input of the DUT: rises at ~0.05T, falls at ~0.55T."""
    L = _header(corner, temp, vdd, "tran")
    t0, tr = 0.05 * T, slew_frac * T
    L.append(f"Vsrc src 0 pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {0.5 * T + t0} 0 "
             f"{0.5 * T + t0 + tr} {vdd})")
    defined = set()
    for c in [driver] + [d[0] for d in duts]:
        if c.name not in defined:
            L.append(c.subckt())
            defined.add(c.name)
    h = vdd / 2
    meas = []
    for i, (c, pin, side, o) in enumerate(duts):
        L.append(_inst(driver, f"R{i}", {driver.inputs[0]: "src", driver.outputs[0]: f"a{i}"}))
        conn = {p: ("vdd" if v else "0") for p, v in side.items()}
        conn[pin] = f"a{i}"
        for oo in c.outputs:
            conn[oo] = f"y{i}_{oo}"
        L.append(_inst(c, f"T{i}", conn))
        L.append(f"C{i} y{i}_{o} 0 {cload * DRIVE.get(c.name, 1):g}")
        inv = c.func({**side, pin: 1})[o] == 0
        d1, d2 = ("fall", "rise") if inv else ("rise", "fall")
        # tp named by the output edge; td: only crossings after the input edge count
        e1, e2 = t0, 0.5 * T + t0
        L.append(f".meas tran tp{d1[0]}_{i} trig v(a{i}) val={h} rise=1 td={e1:g} "
                 f"targ v(y{i}_{o}) val={h} {d1}=1 td={e1:g}")
        L.append(f".meas tran tp{d2[0]}_{i} trig v(a{i}) val={h} fall=1 td={e2:g} "
                 f"targ v(y{i}_{o}) val={h} {d2}=1 td={e2:g}")
        for dd, e in ((d1, e1), (d2, e2)):
            hi, lo = 0.9 * vdd, 0.1 * vdd
            a_, b_ = (hi, lo) if dd == "fall" else (lo, hi)
            L.append(f".meas tran tt{dd[0]}_{i} trig v(y{i}_{o}) val={a_:g} {dd}=1 td={e:g} "
                     f"targ v(y{i}_{o}) val={b_:g} {dd}=1 td={e:g}")
        meas.append(i)
    L += _save([f"v(a{i})" for i in range(len(duts))] + [f"v(y{i}_{d[3]})" for i, d in enumerate(duts)])
    L.append(f".tran {T / 20000:g} {T:g} 0 {T / maxstep_div:g}")
    L += [".end", ""]
    return "\n".join(L)


# A first guess of the time scale (delay ~ C V / I_on) per (temp, vdd); run_tran widens it.
def _t_guess(corner: str, temp: float, vdd: float) -> float:
    """Window for one rise + one fall, ~20x the expected delay of the focused candidates
    (tt 27 C 0.4 V: ~1 us). run_tran/_sweep_tran widen it x8 until everything settles."""
    if vdd > 1.0:
        return 2e-9 * (3 if temp < 0 or corner.startswith("ss") else 1)
    base = 2e-5 * (8 if vdd < 0.35 else 1)
    base *= math.exp(-(temp - 27) / 14.0)   # sub-threshold: cold is slow
    if corner.startswith("ss"):
        base *= 5
    return base


def run_tran(duts, driver, corner, temp, vdd, wd: Path, T: float | None = None,
             maxstep_div: int | None = None, tries: int = 5) -> tuple[list[dict], float, int]:
    """Delays of every arc in one deck. The window T is widened x8 until every edge
    settles inside its half period; then the maximum step is tightened to 1/50 of the
    shortest measured delay (one window serves cells whose delays differ 10x)."""
    T = T or _t_guess(corner, temp, vdd)
    fixed = maxstep_div is not None
    div = maxstep_div or 1000
    out: list[dict] = []
    for attempt in range(tries + 1):
        deck = tran_deck(duts, driver, corner, temp, vdd, T, maxstep_div=div)
        r = _run(deck, wd, "tran")
        out = []
        missing = False
        for i, _ in enumerate(duts):
            row = {k: r.get(f"{k}_{i}") for k in ("tpf", "tpr", "ttf", "ttr")}
            if any(v is None for v in row.values()):
                missing = True
            out.append(row)
        if missing or max(max(v for v in row.values()) for row in out) >= 0.2 * T:
            if fixed:
                return out, T, div
            T *= 8
            continue
        shortest = min(min(abs(row["tpf"]), abs(row["tpr"])) for row in out)
        need = min(100000, int(math.ceil(50 * T / max(shortest, 1e-30))))
        if fixed or need <= div:
            return out, T, div
        div = need
    return out, T, div


# ------------------------------------------------------------------------ sweep
NSVT, NLVT = "nfet_01v8", "nfet_01v8_lvt"
PSVT, PLVT, PHVT = "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"


def make_inv(name: str, n: tuple, p: tuple) -> Cell:
    """n, p = (model, w, l, fingers)."""
    devs = []
    for k in range(n[3]):
        devs.append(Dev(f"MN{k}", "Y", "A", "VGND", "VNB", n[0], n[1], n[2]))
    for k in range(p[3]):
        devs.append(Dev(f"MP{k}", "Y", "A", "VPWR", "VPB", p[0], p[1], p[2]))
    return Cell(name, ["A"], ["Y"], devs, FUNCS["inv_1"])


def sweep_candidates(full: bool = True) -> list[Cell]:
    """full: the broad grid (7 N x 7 P flavour/L choices x 3 x 3 sizes = 441 inverters).
    not full: the focused set around the useful region found by the broad grid."""
    if full:
        nset = [(NSVT, l) for l in (0.15, 0.25, 0.35, 0.5)] + [(NLVT, l) for l in (0.15, 0.35, 0.5)]
        pset = [(PSVT, l) for l in (0.15, 0.18, 0.2, 0.22, 0.25)] + [(PLVT, 0.5), (PHVT, 0.15)]
        sizes = list(itertools.product([(0.42, 1), (0.65, 1), (0.65, 2)], [(0.42, 1), (1.0, 1), (1.0, 2)]))
        combos = [(n, p, sz) for n in nset for p in pset for sz in sizes]
    else:
        combos = []
        for n in [(NSVT, 0.35), (NSVT, 0.5), (NLVT, 0.35), (NLVT, 0.5)]:
            for p in [(PSVT, 0.18), (PSVT, 0.2), (PSVT, 0.22), (PSVT, 0.25)]:
                combos.append((n, p, ((0.65, 1), (1.0, 1))))
            if n[0] == NSVT:
                combos.append((n, (PSVT, 0.22), ((0.65, 2), (1.0, 2))))
                combos.append((n, (PSVT, 0.2), ((0.65, 1), (1.0, 2))))
            else:
                combos.append((n, (PSVT, 0.25), ((0.65, 1), (0.42, 1))))
        # the kit's choice and the one the brief observed stuck, as references
        combos.append(((NSVT, 0.15), (PHVT, 0.15), ((0.65, 1), (1.0, 1))))
        combos.append(((NSVT, 0.15), (PSVT, 0.15), ((0.65, 1), (1.0, 1))))
    out = []
    for (nm, nl), (pm, pl), ((nw, nf), (pw, pf)) in combos:
        tag = (f"n{'lvt' if 'lvt' in nm else 'svt'}_L{nl:g}_{nw:g}x{nf}"
               f"__p{'lvt' if 'lvt' in pm else 'hvt' if 'hvt' in pm else 'svt'}_L{pl:g}_{pw:g}x{pf}")
        c = make_inv(f"c_{len(out)}", (nm, nw, nl, nf), (pm, pw, pl, pf))
        c.tag = tag  # type: ignore[attr-defined]
        c.spec = dict(nmodel=nm, nl=nl, nw=nw, nf=nf, pmodel=pm, pl=pl, pw=pw, pf=pf)  # type: ignore
        out.append(c)
    return out


def _pool(jobs: int):
    return ThreadPoolExecutor(max_workers=max(1, jobs))


def sweep(outdir: Path, jobs: int = 8, full: bool = True, vdds=VDDS,
          corners=None, tran_at=SWEEP_TRAN) -> list[dict]:
    """VTC (VM, noise margins) + delays (driver = the candidate itself) + leakage for every
    inverter candidate at every corner and VDD. One deck per (corner, VDD, bench)."""
    cands = sweep_candidates(full)
    corners = corners or (CORNERS_SPEC + CORNERS_EXTRA)
    tasks = []
    for (corner, temp), vdd in itertools.product(corners, vdds):
        tasks.append((corner, temp, vdd))
    results: dict[tuple, dict] = {}

    def one(task):
        corner, temp, vdd = task
        wd = outdir / f"sweep_{corner}_{temp}_{vdd}"
        cache = wd / "result.json"
        if cache.exists():
            j = json.loads(cache.read_text())
            if j.get("tags") == [c.tag for c in cands] and j.get("ver") == 3:
                return task, j["v"], j["st"], j["tr"]
        v, st, tr = _retry(lambda: _sweep_task(cands, corner, temp, vdd, wd, tran_at))
        cache.write_text(json.dumps({"tags": [c.tag for c in cands], "v": v, "st": st, "tr": tr, "ver": 3}))
        return task, v, st, tr

    with _pool(jobs) as ex:
        for task, v, st, tr in ex.map(one, tasks):
            corner, temp, vdd = task
            for i, c in enumerate(cands):
                lk = [r["ileak"] for r in st if r["cell"] == c.name]
                results[(c.tag, corner, temp, vdd)] = {
                    "study": "sweep_inv", "cell": c.tag, **c.spec, "corner": corner, "temp": temp,
                    "vdd": vdd, **{k: v[i][0][k] for k in ("vm", "nml", "nmh", "vol", "voh", "gain")},
                    "tpf": tr[i]["tpf"], "tpr": tr[i]["tpr"],
                    "ileak_avg": sum(lk) / len(lk), "ileak_max": max(lk)}
    return list(results.values())


def _key(parts: list[str]) -> str:
    import hashlib
    return hashlib.sha1("\n".join(parts).encode()).hexdigest()


def _cached(path: Path, key: str, fn):
    """Re-use a finished task's rows if its inputs (netlists, settings) did not change."""
    if path.exists():
        j = json.loads(path.read_text())
        if j.get("key") == key:
            return j["rows"]
    rows = fn()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "rows": rows}))
    return rows


def _retry(fn, tries: int = 3):
    """The machine is shared; a run killed from outside (rc != 0) is retried."""
    for k in range(tries):
        try:
            return fn()
        except spice.SpiceError:
            if k == tries - 1:
                raise
            time.sleep(2)


def _sweep_task(cands, corner, temp, vdd, wd: Path, tran_at):
    duts = [(c, "A", {}, "Y") for c in cands]
    v = run_vtc(duts, corner, temp, vdd, wd / "vtc")
    st = run_static(cands, corner, temp, vdd, wd / "static")
    if tran_at is None or (corner, temp, vdd) in tran_at:
        tr = _sweep_tran(cands, corner, temp, vdd, wd / "tran")
    else:
        tr = [{"tpf": None, "tpr": None} for _ in cands]
    for r in st:
        r.pop("vector", None)
    return v, [{"cell": r["cell"], "ileak": r["ileak"]} for r in st], tr


def _sweep_tran(cands, corner, temp, vdd, wd: Path):
    """Each candidate driven by its own copy (self-loaded FO1 driver), loaded with C_LOAD."""
    T = _t_guess(corner, temp, vdd)
    div, tight = 1000, False
    for _ in range(6):
        L = _header(corner, temp, vdd, "sweep tran")
        t0, tr = 0.05 * T, 2e-3 * T
        L.append(f"Vsrc src 0 pwl(0 {vdd} {t0} {vdd} {t0 + tr} 0 {0.5 * T + t0} 0 "
                 f"{0.5 * T + t0 + tr} {vdd})")
        h = vdd / 2
        for i, c in enumerate(cands):
            L.append(c.subckt())
            L.append(_inst(c, f"R{i}", {"A": "src", "Y": f"a{i}"}))
            L.append(_inst(c, f"T{i}", {"A": f"a{i}", "Y": f"y{i}"}))
            L.append(f"C{i} y{i} 0 {C_LOAD_F:g}")
            # targ td: only output crossings after the input edge count (the initial op of a
            # big deck at ss -40 C may be slightly off and settle in the first microseconds)
            L.append(f".meas tran tpf_{i} trig v(a{i}) val={h} rise=1 td={t0:g} "
                     f"targ v(y{i}) val={h} fall=1 td={t0:g}")
            L.append(f".meas tran tpr_{i} trig v(a{i}) val={h} fall=1 td={0.5 * T + t0:g} "
                     f"targ v(y{i}) val={h} rise=1 td={0.5 * T + t0:g}")
        L += _save([f"v(a{i})" for i in range(len(cands))] + [f"v(y{i})" for i in range(len(cands))])
        L.append(f".tran {T / 20000:g} {T:g} 0 {T / div:g}")
        L += [".end", ""]
        r = _run("\n".join(L), wd, "tran")
        out = [{"tpf": r.get(f"tpf_{i}"), "tpr": r.get(f"tpr_{i}")} for i in range(len(cands))]
        ok = [o for o in out if o["tpf"] is not None and o["tpr"] is not None]
        # widen until most candidates settle; the ones that never do are reported as None
        if len(ok) >= 0.9 * len(out) and max(max(o.values()) for o in ok) < 0.4 * T:
            shortest = min(min(abs(o["tpf"]), abs(o["tpr"])) for o in ok)
            if not tight and T / div > shortest / 50:
                div, tight = min(100000, int(math.ceil(50 * T / shortest))), True
                continue    # same window, max step 1/50 of the shortest delay
            return out
        if T > 1.0:
            return out
        T *= 8
        div, tight = 1000, False
    return out


def _fmt(v, unit=""):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    return f"{v:.3g}{unit}"


def write_csv(rows: list[dict], path: Path) -> None:
    keys: list[str] = []
    for r in rows:
        for k in r:
            if k not in keys:
                keys.append(k)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


# ------------------------------------------------------------- cell verification
def schmitt_deck(cells: list[Cell], corner, temp, vdd, dwell: float, nsteps: int = 200,
                 copies=1) -> str:
    """Staircase 0 -> VDD -> 0 in nsteps steps per direction, each held `dwell` seconds
    (~20 gate delays), on a shared input. VT+/VT- are read as the input level at which the
    output crosses VDD/2, so they are quasi-static to one step (VDD/nsteps).
    Why not simpler: a DC sweep re-solves each point and lands on the same branch both
    ways (it reported 0 hysteresis for a cell with ~90 mV); a linear ramp lags near the
    fold (critical slowing): 4/16/64 ms ramps gave VT+ = 235/228/225 mV at tt 0.4 V."""
    L = _header(corner, temp, vdd, "tran schmitt")
    dv = vdd / nsteps
    tr = dwell / 50
    pts = ["0 0"]
    t = 0.0
    levels = [k * dv for k in range(nsteps + 1)] + [k * dv for k in range(nsteps - 1, -1, -1)]
    for k in range(1, len(levels)):
        t += dwell
        pts.append(f"{t:.6g} {levels[k - 1]:.6g}")
        pts.append(f"{t + tr:.6g} {levels[k]:.6g}")
        t += tr
    tend = t + dwell
    L.append("Vi in 0 pwl(" + " ".join(pts) + ")")
    h = vdd / 2
    tmid = (nsteps + 0.5) * (dwell + tr)
    for i, c in enumerate(cells):
        L.append(c.subckt())
        for k in range(copies):
            L.append(_inst(c, f"S{i}_{k}", {"A": "in", "Y": f"y{i}_{k}"}))
            L.append(f".meas tran vtp_{i}_{k} find v(in) when v(y{i}_{k})={h} fall=1")
            L.append(f".meas tran vtm_{i}_{k} find v(in) when v(y{i}_{k})={h} rise=1")
            L.append(f".meas tran voh_{i}_{k} find v(y{i}_{k}) at={0.9 * dwell:g}")
            L.append(f".meas tran vol_{i}_{k} find v(y{i}_{k}) at={tmid:g}")
    L += _save(["v(in)"] + [f"v(y{i}_{k})" for i in range(len(cells)) for k in range(copies)])
    L.append(f".tran {dwell / 200:g} {tend:g} 0 {dwell / 4:g}")
    L += [".end", ""]
    return "\n".join(L)


def run_schmitt(cells, corner, temp, vdd, wd: Path, copies=1, nsteps: int = 200) -> list[list[dict]]:
    """VT+ (input rising, output falls through VDD/2), VT-, hysteresis, output levels.
    Dwell per step = 16x the delay-window guess (~300 gate delays: at tt 0.4 V VT+ moved
    235 -> 228 -> 224 -> 224 -> 224 mV for 1x/4x/16x/64x/256x); widened x8 if a threshold is missing."""
    dwell = 16 * _t_guess(corner, temp, vdd)
    for _ in range(4):
        r = _run(schmitt_deck(cells, corner, temp, vdd, dwell, nsteps, copies), wd, "schmitt")
        res = []
        ok = True
        for i, c in enumerate(cells):
            per = []
            for k in range(copies):
                vtp, vtm = r.get(f"vtp_{i}_{k}"), r.get(f"vtm_{i}_{k}")
                voh, vol = r.get(f"voh_{i}_{k}"), r.get(f"vol_{i}_{k}")
                if vtp is None or vtm is None:
                    ok = False
                    vtp = vtp if vtp is not None else float("nan")
                    vtm = vtm if vtm is not None else float("nan")
                per.append({"vt_plus": vtp, "vt_minus": vtm, "hyst": vtp - vtm,
                            "voh": voh, "vol": vol,
                            # a Schmitt input is safe low up to VT+ and high down to VT-
                            "nml": vtp - (vol or 0.0), "nmh": (voh or 0.0) - vtm,
                            "vm": 0.5 * (vtp + vtm)})
            res.append(per)
        if ok:
            return res
        dwell *= 8
    return res


def verify(cells: dict[str, Cell], outdir: Path, jobs: int = 8,
           corners=None, vdds=VDDS, hv_cells=(), hv_vdd: float = HV_VDD,
           mm_copies: int = 50, do_tran: bool = True) -> list[dict]:
    """All cells at all corners and VDDs: static levels + leakage for every vector, VTC per
    arc (Schmitt: up/down), delays per arc (driver inv_1, load C_LOAD). hv_cells also at 1.8 V."""
    corners = corners or (CORNERS_SPEC + CORNERS_EXTRA)
    drv = cells["inv_1"]
    tasks = []
    for (corner, temp) in corners:
        for vdd in vdds:
            tasks.append((corner, temp, vdd, [c for n, c in cells.items()]))
        if hv_cells:
            tasks.append((corner, temp, hv_vdd, [cells[n] for n in hv_cells if n in cells]))
    rows: list[dict] = []

    def one(task):
        corner, temp, vdd, cl = task
        wd = outdir / f"verify_{corner}_{temp}_{vdd}"
        key = _key([c.subckt() for c in cl] + [drv.subckt(), str(do_tran), "v3"])
        return _cached(wd / "result.json", key, lambda: _retry(lambda: _one(task, wd)))

    def _one(task, wd):
        corner, temp, vdd, cl = task
        out: list[dict] = []
        st = run_static(cl, corner, temp, vdd, wd / "static")
        for c in cl:
            rs = [r for r in st if r["cell"] == c.name]
            margin = min(((r["v"] / vdd - LEVEL_HI) if r["expect"] else (LEVEL_LO - r["v"] / vdd)) for r in rs)
            out.append({"study": "cell_static", "cell": c.name, "corner": corner, "temp": temp,
                        "vdd": vdd, "all_vectors_ok": all(r["ok"] for r in rs),
                        "worst_level_margin_frac": margin,
                        "vol_max": max([r["v"] for r in rs if r["expect"] == 0] or [float("nan")]),
                        "voh_min": min([r["v"] for r in rs if r["expect"] == 1] or [float("nan")]),
                        "ileak_avg": statistics.mean(r["ileak"] for r in rs),
                        "ileak_max": max(r["ileak"] for r in rs)})
        ties = [c for c in cl if not c.inputs]
        if ties:
            td = tie_drive(ties, corner, temp, vdd, wd / "tie")
            for r in out:
                if r["cell"] in td:
                    r["i_drive_at_limit"] = td[r["cell"]]
        logic = [c for c in cl if c.inputs and c.name != "schmitt_1"]
        duts = [(c, pin, side, o) for c in logic for (pin, side, o) in arcs(c)]
        if duts:
            v = run_vtc(duts, corner, temp, vdd, wd / "vtc")
            tr = None
            if do_tran:
                tr = run_tran(duts, drv, corner, temp, vdd, wd / "tran")[0]
            for i, (c, pin, side, o) in enumerate(duts):
                r = {"study": "cell_arc", "cell": c.name,
                     "arc": f"{pin}->{o} [{' '.join(f'{k}={x}' for k, x in side.items()) or '-'}]",
                     "corner": corner, "temp": temp, "vdd": vdd, **v[i][0]}
                if tr:
                    r.update(tr[i])
                out.append(r)
        sm = [c for c in cl if c.name == "schmitt_1"]
        if sm:
            s = run_schmitt(sm, corner, temp, vdd, wd / "schmitt")
            r = {"study": "cell_arc", "cell": "schmitt_1", "arc": "A->Y [-]", "corner": corner,
                 "temp": temp, "vdd": vdd, **s[0][0]}
            if do_tran:
                tr = run_tran([(sm[0], "A", {}, "Y")], drv, corner, temp, vdd, wd / "tran_schmitt")[0]
                r.update(tr[0])
            out.append(r)
        return out

    with _pool(jobs) as ex:
        for out in ex.map(one, tasks):
            rows += out
    return rows


def mismatch(cells: dict[str, Cell], outdir: Path, n: int = 50, jobs: int = 4,
             runs=MISMATCH) -> list[dict]:
    """Local mismatch: n copies of a cell (and of each of its arcs) in one netlist with the
    *_mm section; each instance draws its own Vth etc. Reports the spread of VM, the worst
    noise margin over the copies and whether every copy gives every vector right.
    One deck per (run, cell) so that decks stay small and run in parallel."""
    rows: list[dict] = []

    def one(task):
        (corner, temp, vdd), c = task
        wd = outdir / f"mm_{corner}_{temp}_{vdd}" / c.name
        key = _key([c.subckt(), str(n), f"seed {MM_SEED}", "v3"])
        return _cached(wd / "result.json", key, lambda: _retry(lambda: _one(task, wd)))

    def _one(task, wd):
        (corner, temp, vdd), c = task
        st = run_static([c], corner, temp, vdd, wd / "static", copies=n)
        margin = min(((r["v"] / vdd - LEVEL_HI) if r["expect"] else (LEVEL_LO - r["v"] / vdd)) for r in st)
        out = [{"study": "mismatch_static", "cell": c.name, "corner": corner, "temp": temp,
                "vdd": vdd, "copies": n, "all_vectors_ok": all(r["ok"] for r in st),
                "worst_level_margin_frac": margin}]
        if c.inputs and c.name != "schmitt_1":
            duts = [(c, pin, side, o) for (pin, side, o) in arcs(c)]
            v = run_vtc(duts, corner, temp, vdd, wd / "vtc", copies=n)
            for i, (c_, pin, side, o) in enumerate(duts):
                vms = [x["vm"] for x in v[i]]
                out.append({"study": "mismatch_arc", "cell": c.name,
                            "arc": f"{pin}->{o} [{' '.join(f'{k}={x}' for k, x in side.items()) or '-'}]",
                            "corner": corner, "temp": temp, "vdd": vdd, "copies": n,
                            "vm_mean": statistics.mean(vms), "vm_sigma": statistics.pstdev(vms),
                            "nm_min": min(min(x["nml"], x["nmh"]) for x in v[i])})
        elif c.name == "schmitt_1":
            sres = run_schmitt([c], corner, temp, vdd, wd / "schmitt", copies=n)[0]
            hy = [x["hyst"] for x in sres]
            out.append({"study": "mismatch_arc", "cell": c.name, "arc": "A->Y [-]",
                        "corner": corner, "temp": temp, "vdd": vdd, "copies": n,
                        "vm_mean": statistics.mean(x["vt_plus"] for x in sres),
                        "vm_sigma": statistics.pstdev(x["vt_plus"] for x in sres),
                        "hyst_min": min(hy), "hyst_mean": statistics.mean(hy),
                        "nm_min": min(min(x["nml"], x["nmh"]) for x in sres)})
        return out

    tasks = [(r, c) for r in runs for c in cells.values()]
    with _pool(jobs) as ex:
        for out in ex.map(one, tasks):
            rows += out
    return rows


def mismatch_l_study(outdir: Path, n: int = 40, jobs: int = 2) -> list[dict]:
    """sigma(VM) of an inverter from local mismatch vs L of each side (other side fixed)."""
    variants = []
    for nl in (0.15, 0.25, 0.35, 0.5):
        variants.append(("n_L", nl, make_inv(f"mmn{len(variants)}", (NSVT, 0.65, nl, 1), (PSVT, 1.0, 0.22, 2))))
    for pl in (0.15, 0.18, 0.22, 0.25):
        variants.append(("p_L", pl, make_inv(f"mmp{len(variants)}", (NSVT, 0.65, 0.5, 1), (PSVT, 1.0, pl, 2))))
    rows = []

    def one(point):
        corner, temp, vdd = point
        wd = outdir / f"mmL_{vdd}"
        duts = [(c, "A", {}, "Y") for (_, _, c) in variants]
        v = run_vtc(duts, corner, temp, vdd, wd, copies=n)
        out = []
        for (kind, l, c), res in zip(variants, v):
            vms = [x["vm"] for x in res]
            out.append({"study": "mismatch_L", "cell": c.name, "vary": kind, "l": l,
                        "fixed": "p svt 0.22 1.0x2" if kind == "n_L" else "n svt 0.5 0.65x1",
                        "corner": corner, "temp": temp, "vdd": vdd, "copies": n,
                        "vm_mean": statistics.mean(vms), "vm_sigma": statistics.pstdev(vms),
                        "nm_min": min(min(x["nml"], x["nmh"]) for x in res)})
        return out

    with _pool(jobs) as ex:
        for out in ex.map(one, MISMATCH_L):
            rows += out
    return rows


# ------------------------------------------------------------- per-gate studies
# Device family chosen by the inverter sweep (docs/sizing.md): NMOS nfet_01v8_lvt W=0.65,
# PMOS pfet_01v8 (svt) W=1.0; the PMOS L is the per-gate balance knob.
def _n(name, d, g, s, l=0.35, w=0.65, model=NLVT):
    return Dev(name, d, g, s, "VNB", model, w, l)


def _p(name, d, g, s, l=0.2, w=1.0, model=PSVT):
    return Dev(name, d, g, s, "VPB", model, w, l)


def tpl_inv(name="inv_1", nl=0.5, pl=0.2, k=1, nw=0.65, pw=1.0, nmodel=NLVT):
    devs = [_n(f"MN{i}", "Y", "A", "VGND", nl, nw, nmodel) for i in range(k)]
    devs += [_p(f"MP{i}", "Y", "A", "VPWR", pl, pw) for i in range(k)]
    return Cell(name, ["A"], ["Y"], devs, FUNCS.get(name, FUNCS["inv_1"]))


def tpl_nand2(nl=0.35, pl=0.22, kn=1, kp=1):
    devs = []
    for i in range(kn):
        devs += [_n(f"MNA{i}", "Y", "A", "n1", nl), _n(f"MNB{i}", "n1", "B", "VGND", nl)]
    for i in range(kp):
        devs += [_p(f"MPA{i}", "Y", "A", "VPWR", pl), _p(f"MPB{i}", "Y", "B", "VPWR", pl)]
    return Cell("nand2_1", ["A", "B"], ["Y"], devs, FUNCS["nand2_1"])


def tpl_nor2(nl=0.35, pl=0.18, kn=1, kp=1):
    devs = []
    for i in range(kn):
        devs += [_n(f"MNA{i}", "Y", "A", "VGND", nl), _n(f"MNB{i}", "Y", "B", "VGND", nl)]
    for i in range(kp):
        devs += [_p(f"MPA{i}", "p1", "A", "VPWR", pl), _p(f"MPB{i}", "Y", "B", "p1", pl)]
    return Cell("nor2_1", ["A", "B"], ["Y"], devs, FUNCS["nor2_1"])


def tpl_a21oi(nl=0.35, pl=0.18, kn=1, kp=1):
    devs = []
    for i in range(kn):
        devs += [_n(f"MNA1{i}", "Y", "A1", "n1", nl), _n(f"MNA2{i}", "n1", "A2", "VGND", nl),
                 _n(f"MNB1{i}", "Y", "B1", "VGND", nl)]
    for i in range(kp):
        devs += [_p(f"MPA1{i}", "p1", "A1", "VPWR", pl), _p(f"MPA2{i}", "p1", "A2", "VPWR", pl),
                 _p(f"MPB1{i}", "Y", "B1", "p1", pl)]
    return Cell("a21oi_1", ["A1", "A2", "B1"], ["Y"], devs, FUNCS["a21oi_1"])


def tpl_schmitt(nl=0.35, pl=0.2, fnl=0.35, fpl=0.2, fnw=0.65, fpw=1.0):
    """Classic 6T Schmitt inverter: two series N and two series P driven by A; feedback
    NMOS MNF (VPWR -> n1, gate Y) and PMOS MPF (p1 -> VGND, gate Y) raise VT+ / lower VT-."""
    devs = [_n("MN1", "n1", "A", "VGND", nl), _n("MN2", "Y", "A", "n1", nl),
            _p("MP1", "p1", "A", "VPWR", pl), _p("MP2", "Y", "A", "p1", pl),
            _n("MNF", "VPWR", "Y", "n1", fnl, fnw), _p("MPF", "VGND", "Y", "p1", fpl, fpw)]
    return Cell("schmitt_1", ["A"], ["Y"], devs, FUNCS["schmitt_1"])


def tpl_buf(name="buf_1", k1=1, k2=1, nl=0.35, pl=0.2):
    # internal node: SPICE is case-insensitive, so it must not be called "x" next to port X
    devs = [_n(f"MN1_{i}", "a_n", "A", "VGND", nl) for i in range(k1)]
    devs += [_p(f"MP1_{i}", "a_n", "A", "VPWR", pl) for i in range(k1)]
    devs += [_n(f"MN2_{i}", "X", "a_n", "VGND", nl) for i in range(k2)]
    devs += [_p(f"MP2_{i}", "X", "a_n", "VPWR", pl) for i in range(k2)]
    return Cell(name, ["A"], ["X"], devs, FUNCS[name])


def gate_study(variants: list[tuple[str, Cell]], outdir: Path, jobs: int = 6,
               corners=None, vdds=VDDS, tran_at=GATE_TRAN) -> list[dict]:
    """VTC of every arc of every variant at every corner/VDD, delays at tran_at, leakage."""
    corners = corners or (CORNERS_SPEC + CORNERS_EXTRA)
    drv = tpl_inv("drv_inv")
    cells = []
    for i, (tag, c) in enumerate(variants):
        c = replace(c, name=f"v{i}_{c.name}")
        cells.append((tag, c))
    rows: list[dict] = []

    def one(task):
        corner, temp, vdd = task
        wd = outdir / f"{corner}_{temp}_{vdd}"
        out = []

        def work():
            res = []
            st = run_static([c for _, c in cells], corner, temp, vdd, wd / "static")
            for tag, c in cells:
                rs = [r for r in st if r["cell"] == c.name]
                res.append({"study": "gate_variant", "cell": c.name.split("_", 1)[1], "variant": tag,
                            "corner": corner, "temp": temp, "vdd": vdd, "arc": "static",
                            "all_vectors_ok": all(r["ok"] for r in rs),
                            "ileak_avg": statistics.mean(r["ileak"] for r in rs),
                            "sites": width_estimate(c)["sites"]})
            sm = [(tag, c) for tag, c in cells if c.name.endswith("schmitt_1")]
            lg = [(tag, c) for tag, c in cells if not c.name.endswith("schmitt_1")]
            duts = [(c, pin, side, o) for _, c in lg for (pin, side, o) in arcs(c)]
            tags = [tag for tag, c in lg for _ in arcs(c)]
            if duts:
                v = run_vtc(duts, corner, temp, vdd, wd / "vtc")
                tr = run_tran(duts, drv, corner, temp, vdd, wd / "tran")[0] \
                    if (corner, temp, vdd) in tran_at else [{}] * len(duts)
                for i, (c, pin, side, o) in enumerate(duts):
                    res.append({"study": "gate_variant", "cell": c.name.split("_", 1)[1],
                                "variant": tags[i], "corner": corner, "temp": temp, "vdd": vdd,
                                "arc": f"{pin}->{o} [{' '.join(f'{k}={x}' for k, x in side.items()) or '-'}]",
                                **v[i][0], **tr[i]})
            if sm:
                s = run_schmitt([c for _, c in sm], corner, temp, vdd, wd / "schmitt")
                trs = run_tran([(c, "A", {}, "Y") for _, c in sm], drv, corner, temp, vdd,
                               wd / "tran_s")[0] if (corner, temp, vdd) in tran_at else [{}] * len(sm)
                for (tag, c), r, t in zip(sm, s, trs):
                    res.append({"study": "gate_variant", "cell": "schmitt_1", "variant": tag,
                                "corner": corner, "temp": temp, "vdd": vdd, "arc": "A->Y [-]",
                                **r[0], **t})
            return res
        key = _key([c.subckt() for _, c in cells] + [t for t, _ in cells] + [str(tran_at), "v3"])
        return _cached(wd / "result.json", key, lambda: _retry(work))

    tasks = [(c, t, v) for (c, t) in corners for v in vdds]
    with _pool(jobs) as ex:
        for out in ex.map(one, tasks):
            rows += out
    return rows


# ------------------------------------------------------- numerical checks, input cap
def tran_convergence(cells: dict[str, Cell], outdir: Path,
                     points=CONVERGENCE) -> list[dict]:
    """Re-run the delay bench of inv_1 and nand2_1 with a 10x smaller maximum step (same
    window) and report the relative change of every delay."""
    rows = []
    drv = cells["inv_1"]
    duts = [(c, pin, side, o) for n in ("inv_1", "nand2_1") for c in [cells[n]]
            for (pin, side, o) in arcs(c)]
    for corner, temp, vdd in points:
        base, T, div = run_tran(duts, drv, corner, temp, vdd, outdir / f"conv_{corner}_{vdd}_a")
        fine, _, _ = run_tran(duts, drv, corner, temp, vdd, outdir / f"conv_{corner}_{vdd}_b",
                              T=T, maxstep_div=10 * div, tries=1)
        for (c, pin, side, o), b, f in zip(duts, base, fine):
            for k in ("tpf", "tpr"):
                if b.get(k) and f.get(k):
                    rows.append({"study": "tran_convergence", "cell": c.name, "arc": f"{pin}->{o}",
                                 "corner": corner, "temp": temp, "vdd": vdd, "meas": k,
                                 "window_s": T, "maxstep_s": T / div, "tp": b[k], "tp_10x_finer": f[k],
                                 "rel_change": abs(f[k] - b[k]) / abs(b[k])})
    return rows


def input_cap(cell: Cell, outdir: Path, corner=INPUT_CAP[0], temp=INPUT_CAP[1], vdd=INPUT_CAP[2]) -> float:
    """Charge drawn by input A over a slow 0 -> VDD ramp (output switching included),
    divided by VDD. Used to check that C_LOAD = 5 fF is about a fan-out of 4."""
    T = _t_guess(corner, temp, vdd) * 10
    L = _header(corner, temp, vdd, "tran cin")
    L.append(cell.subckt())
    L.append(f"Va a 0 pwl(0 0 {T / 2:g} {vdd})")
    L.append(_inst(cell, "D", {"A": "a", cell.outputs[0]: "y"}))
    L.append(f".meas tran q integ i(Va) from=0 to={T:g}")
    L.append(f".tran {T / 5000:g} {T:g}")
    L += [".end", ""]
    r = _run("\n".join(L), outdir / "cin", "cin")
    return abs(r["q"]) / vdd


# ---------------------------------------------------------------- study variants
def gate_variants() -> list[tuple[str, Cell]]:
    """The per-gate alternatives compared in docs/sizing.md (chosen ones included)."""
    V: list[tuple[str, Cell]] = []
    for nl, pl in [(0.5, 0.18), (0.5, 0.2), (0.5, 0.22), (0.35, 0.2)]:
        V.append((f"N L={nl} / P L={pl}", tpl_inv("inv_1", nl, pl)))
    for nl, pl in [(0.3, 0.2), (0.35, 0.2), (0.35, 0.22), (0.5, 0.2)]:
        V.append((f"2+2 fingers, N L={nl} / P L={pl}", tpl_inv("inv_2", nl, pl, 2)))
    for nl, pl in [(0.35, 0.2), (0.35, 0.21), (0.35, 0.22), (0.35, 0.25), (0.5, 0.22)]:
        V.append((f"N L={nl} / P L={pl}", tpl_nand2(nl, pl)))
    for nl, pl, kp in [(0.35, 0.15, 1), (0.35, 0.18, 1), (0.35, 0.19, 1), (0.35, 0.2, 1), (0.35, 0.2, 2)]:
        V.append((f"N L={nl} / P L={pl}" + (f", {kp} P fingers per input" if kp > 1 else ""),
                  tpl_nor2(nl, pl, 1, kp)))
    for nl, pl in [(0.35, 0.18), (0.35, 0.2), (0.35, 0.21), (0.3, 0.19), (0.3, 0.2), (0.3, 0.21)]:
        V.append((f"N L={nl} / P L={pl}", tpl_a21oi(nl, pl)))
    for tag, a in [("feedback = stack devices, N L=0.35", dict()),
                   ("feedback = stack devices, N L=0.3", dict(nl=0.3, fnl=0.3)),
                   ("weak feedback (N L=0.5, P L=0.25)", dict(fnl=0.5, fpl=0.25)),
                   ("weak narrow feedback (W=0.42, N L=0.5, P L=0.25)",
                    dict(fnw=0.42, fpw=0.42, fnl=0.5, fpl=0.25))]:
        V.append((tag, tpl_schmitt(**a)))
    for n, k1, k2, nl in [("buf_1", 1, 1, 0.35), ("buf_2", 1, 2, 0.3), ("buf_2", 1, 2, 0.35),
                          ("buf_4", 1, 4, 0.3), ("buf_4", 2, 4, 0.3)]:
        V.append((f"{k1}+{k2} fingers, N L={nl}", tpl_buf(n, k1, k2, nl=nl)))
    return V


# ------------------------------------------------------------------------ report
def _si(v, unit):
    if v is None or (isinstance(v, float) and (math.isnan(v))):
        return "-"
    a = abs(v)
    if unit == "A" and a < 1e-16:
        return "< 0.1 fA"      # below the solver's current resolution (abstol 1e-15)
    for f, p in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")):
        if a >= f * 0.9995 or f == 1e-18:
            return f"{v / f:.3g} {p}{unit}"
    return f"{v:.3g} {unit}"


def _mv(v):
    return "-" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{1000 * v:.0f}"


def _cname(c, t):
    return f"{c} {t:g}C" if isinstance(t, (int, float)) else f"{c} {t}C"


def _dev_table(c: Cell) -> list[str]:
    groups: dict[tuple, list[str]] = {}
    for d in c.devs:
        groups.setdefault((d.model, d.w, d.l), []).append(f"{d.name} ({d.d}/{d.g}/{d.s})")
    out = ["| device | W um | L um | fingers | instances (d/g/s) |", "|---|---|---|---|---|"]
    for (m, w, l), names in groups.items():
        out.append(f"| sky130_fd_pr__{m} | {w:g} | {l:g} | {len(names)} | {', '.join(names)} |")
    return out


def write_docs(rows: list[dict], cells: dict[str, Cell], path: Path, meta: dict) -> None:
    R = rows
    spec = CORNERS_SPEC
    allc = CORNERS_SPEC + CORNERS_EXTRA
    L: list[str] = []
    w = L.append

    def sel(**kw):
        return [r for r in R if all(r.get(k) == v for k, v in kw.items())]

    def nm(r):
        return min(r["nml"], r["nmh"])

    w("# Sub-threshold cell sizing (generated by `python -m ostrack.sizing`)")
    w("")
    w("Hand-written schematics: `schematics/<cell>.cdl`. This page is rewritten by the study; "
      "its tables and the figures computed from them come from the simulations of this run (raw rows: `build/sizing/sizing.csv`, rebuilt by `make sizing`, not committed); the fixed prose of the cell notes and findings quotes a few figures measured when it was written. "
      f"Models: the kit's `combined` library through `ostrack/spice.py`. Logic VDD {VDDS[0]:g} V, "
      f"minimum {VMIN:g} V; buffers and ties also at {HV_VDD:g} V. Corners, VDDs and the named points: "
      "spec.yaml `studies.sizing`.")
    w("")
    # ---------------- summary
    w("## Summary")
    w("")
    w(f"| cell | NMOS | PMOS | width (sites of 0.46 um) | kit width | worst noise margin, brief's corners, {VMIN:g} V | "
      f"all vectors OK at {VMIN:g} V (brief's corners) | tpd fall / rise {_pl(NOMINAL)} | same at {_pl(SLOW)} | "
      f"leakage {_pl(NOMINAL)} |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    for n in ALL_CELLS:
        c = cells[n]
        nd = sorted({(d.model, d.w, d.l) for d in c.devs if d.model.startswith("nfet")})
        pd = sorted({(d.model, d.w, d.l) for d in c.devs if d.model.startswith("pfet")})
        fmt = lambda s_: "; ".join(f"{m.replace('_01v8', '')} {w_:g}/{l_:g} x{sum(1 for d in c.devs if (d.model, d.w, d.l) == (m, w_, l_))}" for m, w_, l_ in s_)
        we = width_estimate(c)
        kit = KIT_WIDTH_SITES.get(n)
        st03 = [r for r in sel(study="cell_static", cell=n, vdd=VMIN) if (r["corner"], r["temp"]) in spec]
        ok03 = all(r["all_vectors_ok"] for r in st03) if st03 else None
        arcs03 = [r for r in sel(study="cell_arc", cell=n, vdd=VMIN) if (r["corner"], r["temp"]) in spec]
        if arcs03:
            wr = min(arcs03, key=nm)
            wnm = f"{_mv(nm(wr))} mV ({_cname(wr['corner'], wr['temp'])})"
        elif st03:
            wr = min(st03, key=lambda r: r["worst_level_margin_frac"])
            wnm = f"level margin {100 * wr['worst_level_margin_frac']:.1f} % of VDD ({_cname(wr['corner'], wr['temp'])})"
        else:
            wnm = "-"
        t4 = sel(study="cell_arc", cell=n, **_pt(NOMINAL))
        s3 = sel(study="cell_arc", cell=n, **_pt(SLOW))
        dl = lambda rs: (f"{_si(max((r.get('tpf') or float('nan')) for r in rs), 's')} / "
                         f"{_si(max((r.get('tpr') or float('nan')) for r in rs), 's')}") if rs else "-"
        lk = sel(study="cell_static", cell=n, **_pt(NOMINAL))
        w(f"| {n} | {fmt(nd) or '-'} | {fmt(pd) or '-'} | {we['sites']} ({we['width_um']} um) | "
          f"{kit if kit else 'none'} | {wnm} | {ok03} | {dl(t4)} | {dl(s3)} | "
          f"{_si(lk[0]['ileak_avg'], 'A') if lk else '-'} |")
    w("")
    w("Widths: a gate net needs max(N fingers, P fingers) poly columns; a column costs the 0.46 um "
      "contacted pitch plus (L - 0.15) um; one more pitch for the cell edges; rounded up to whole "
      "sites, minimum 3. That rule gives the kit widths for the kit cells (all L = 0.15). "
      "Every cell here is one finger per device on the weak side too: the balance is done with "
      "the PMOS length, not with extra fingers, so the only width cost is the longer NMOS gate "
      "(see 'Why longer L' below). This is the study's estimate before layout; the drawn widths "
      "(schmitt_1 9 sites: its feedback devices and met2 crossings; inv_2, nand2_1, nor2_1 4; buf_1 5, buf_2 7, buf_4 9: a diffusion break between the stages) are "
      "in reports/cells.md.")
    w("")
    # ---------------- method
    w("## Method")
    w("")
    for line in meta.get("method", []):
        w(line)
    w("")
    # ---------------- device study
    w("## Device study (inverters, one finger per side unless noted)")
    w("")
    foc = sel(study="sweep_inv")
    if foc:
        tags = []
        for r in foc:
            if r["cell"] not in tags:
                tags.append(r["cell"])
        w(f"Worst noise margin (min of NML, NMH from the DC transfer curve, in mV) at {VMIN:g} V over the brief's corners "
          f"({_cl(CORNERS_SPEC)}), the corner where it occurs, and the same over the extra corners "
          f"({_cl(CORNERS_EXTRA)}); switching threshold VM and delays at {_pl(NOMINAL)} "
          f"(driver = a copy of the candidate, load {_ff(C_LOAD_F)}); delays at {_pl(SLOW)}; mean leakage of the two "
          "input states. Candidates whose margin is 0 do not flip at that corner.")
        w("")
        w(f"| candidate (model, L, W x fingers) | worst NM {VMIN:g} V, brief's corners | at | worst NM, extra corners "
          f"{VMIN:g} V | at | VM {_pl(NOMINAL)} | tpd fall / rise {_pl(NOMINAL)} | tpd fall / rise {_pl(SLOW)} | "
          f"leakage {_pl(NOMINAL)} / {_pl(HOT)} |")
        w("|---|---|---|---|---|---|---|---|---|")
        ranked = []
        for t in tags:
            rs = [r for r in foc if r["cell"] == t]
            s3 = [r for r in rs if r["vdd"] == VMIN and (r["corner"], r["temp"]) in spec]
            e3 = [r for r in rs if r["vdd"] == VMIN and (r["corner"], r["temp"]) not in spec]
            ws, we_ = min(s3, key=nm), min(e3, key=nm)
            tt4 = next(r for r in rs if _is(r, NOMINAL))
            ss3 = next(r for r in rs if _is(r, SLOW))
            h4 = next(r for r in rs if _is(r, HOT))
            ranked.append((nm(ws), t, ws, we_, tt4, ss3, h4))
        ranked.sort(key=lambda x: -x[0])
        for v, t, ws, we_, tt4, ss3, h4 in ranked:
            w(f"| {t} | {_mv(nm(ws))} | {_cname(ws['corner'], ws['temp'])} | {_mv(nm(we_))} | "
              f"{_cname(we_['corner'], we_['temp'])} | {_mv(tt4['vm'])} mV | {_si(tt4['tpf'], 's')} / {_si(tt4['tpr'], 's')} | "
              f"{_si(ss3['tpf'], 's')} / {_si(ss3['tpr'], 's')} | {_si(tt4['ileak_avg'], 'A')} / {_si(h4['ileak_avg'], 'A')} |")
        w("")
    for line in meta.get("device_text", []):
        w(line)
    w("")
    mmL = sel(study="mismatch_L")
    if mmL:
        w("### Why longer L: local mismatch (tt_mm, N copies in one netlist)")
        w("")
        w("| varied | L um | other side | VDD | copies | VM mean mV | sigma(VM) mV | worst NM mV |")
        w("|---|---|---|---|---|---|---|---|")
        for r in mmL:
            w(f"| {r['vary']} | {r['l']:g} | {r['fixed']} | {r['vdd']} | {r['copies']} | {_mv(r['vm_mean'])} | "
              f"{1000 * r['vm_sigma']:.1f} | {_mv(r['nm_min'])} |")
        w("")
    tc = meta.get("temperature_text")
    if tc:
        w("### Temperature: cold is slow")
        w("")
        for line in tc:
            w(line)
        w("")
    grid = sel(study="sweep_grid_summary")
    if grid:
        w("### Broad grid")
        w("")
        for r in grid:
            w(r["text"])
        w("")
    # ---------------- per cell
    w("## Cells")
    w("")
    gv = sel(study="gate_variant")
    for n in ALL_CELLS:
        c = cells[n]
        we = width_estimate(c)
        w(f"### {n}")
        w("")
        for line in meta.get("cell_text", {}).get(n, []):
            w(line)
        w("")
        L.extend(_dev_table(c))
        w("")
        kit = KIT_WIDTH_SITES.get(n)
        w(f"Width estimate on t272: {we['columns']} poly column(s), {we['width_um_raw']} um raw -> "
          f"**{we['sites']} sites = {we['width_um']} um**" +
          (f" (kit: {kit} sites = {kit * SITE_UM:.2f} um)." if kit else " (no kit cell of this function in sky130_fd_sc_hd)."))
        w("")
        vdds = list(VDDS) + ([HV_VDD] if n in BUFFERS + TIES else [])
        if n in TIES:
            w("| corner | VDD | output level | meets 90/10 % | drive at the 90/10 % limit | leakage |")
            w("|---|---|---|---|---|---|")
        elif n == "schmitt_1":
            w("| corner | VDD | vectors OK | VT+ mV | VT- mV | hysteresis mV | tpd fall / rise | leakage |")
            w("|---|---|---|---|---|---|---|---|")
        else:
            w("| corner | VDD | all vectors OK | worst NM mV (arc) | VM mV (min..max over arcs) | tpd fall / rise (worst arc) | leakage (mean over vectors) |")
            w("|---|---|---|---|---|---|---|")
        for (corner, temp) in spec:
            for vdd in vdds:
                st = sel(study="cell_static", cell=n, corner=corner, temp=temp, vdd=vdd)
                if not st:
                    continue
                st = st[0]
                cn = _cname(corner, temp) + ("" if (corner, temp) in spec else " (extra)")
                ar = sel(study="cell_arc", cell=n, corner=corner, temp=temp, vdd=vdd)
                if n in TIES:
                    lvl = st["voh_min"] if n == "tiehi_1" else st["vol_max"]
                    w(f"| {cn} | {vdd} | {_mv(lvl)} mV | {st['all_vectors_ok']} | "
                      f"{_si(st.get('i_drive_at_limit'), 'A')} | {_si(st['ileak_avg'], 'A')} |")
                elif n == "schmitt_1":
                    a = ar[0] if ar else {}
                    w(f"| {cn} | {vdd} | {st['all_vectors_ok']} | {_mv(a.get('vt_plus'))} | {_mv(a.get('vt_minus'))} | "
                      f"{_mv(a.get('hyst'))} | {_si(a.get('tpf'), 's')} / {_si(a.get('tpr'), 's')} | {_si(st['ileak_avg'], 'A')} |")
                else:
                    wa = min(ar, key=nm) if ar else None
                    vms = [r["vm"] for r in ar]
                    tpf = max((r.get("tpf") or float("nan")) for r in ar) if ar else None
                    tpr = max((r.get("tpr") or float("nan")) for r in ar) if ar else None
                    w(f"| {cn} | {vdd} | {st['all_vectors_ok']} | {_mv(nm(wa)) if wa else '-'} ({wa['arc'] if wa else ''}) | "
                      f"{_mv(min(vms))}..{_mv(max(vms))} | {_si(tpf, 's')} / {_si(tpr, 's')} | {_si(st['ileak_avg'], 'A')} |")
        w("")
        mm = sel(study="mismatch_static", cell=n)
        mma = sel(study="mismatch_arc", cell=n)
        if mm:
            parts = []
            for r in mm:
                extra = [a for a in mma if a["vdd"] == r["vdd"] and a["corner"] == r["corner"] and a["temp"] == r["temp"]]
                s_ = (f"{r['corner']} {r['temp']}C {r['vdd']} V, {r['copies']} copies: all vectors OK in every copy = "
                      f"{r['all_vectors_ok']}, worst level margin {100 * r['worst_level_margin_frac']:.1f} % of VDD")
                if extra:
                    if n == "schmitt_1":
                        e = extra[0]
                        s_ += (f", VT+ sigma {1000 * e['vm_sigma']:.1f} mV, hysteresis min {_mv(e['hyst_min'])} mV "
                               f"(mean {_mv(e['hyst_mean'])})")
                    else:
                        s_ += (f", sigma(VM) {max(1000 * e['vm_sigma'] for e in extra):.1f} mV (worst arc), "
                               f"worst NM over copies {_mv(min(e['nm_min'] for e in extra))} mV")
                parts.append(s_)
            w("Mismatch: " + "; ".join(parts) + ".")
            w("")
        vv = [r for r in gv if r["cell"] == n]
        if vv:
            w(f"Alternatives (same benches; worst NM over the brief's corners at {VMIN:g} V, VM and delays at "
              f"{_pl(NOMINAL)}; driver inv-like, load {_ff(C_LOAD_F)} x drive):")
            w("")
            w(f"| variant | sites | worst NM mV | at | VM {_pl(NOMINAL)} mV | tpd fall / rise {_pl(NOMINAL)} | static fails at |")
            w("|---|---|---|---|---|---|---|")
            names = []
            for r in vv:
                if r["variant"] not in names:
                    names.append(r["variant"])
            for vn in names:
                rs = [r for r in vv if r["variant"] == vn]
                ar = [r for r in rs if r["arc"] != "static"]
                stt = [r for r in rs if r["arc"] == "static"]
                a3 = [r for r in ar if r["vdd"] == VMIN and (r["corner"], r["temp"]) in spec]
                wa = min(a3, key=nm)
                t4 = [r for r in ar if _is(r, NOMINAL)]
                fails = sorted({f"{r['corner']} {r['temp']}C {r['vdd']}V" for r in stt if not r["all_vectors_ok"]})
                vmk = "vm"
                if n == "schmitt_1":
                    vms = f"VT+ {_mv(t4[0]['vt_plus'])} / VT- {_mv(t4[0]['vt_minus'])}, hyst min {_mv(min(r['hyst'] for r in ar if (r['corner'], r['temp']) in spec))}"
                else:
                    vms = f"{_mv(min(r[vmk] for r in t4))}..{_mv(max(r[vmk] for r in t4))}"
                tpf = max((r.get("tpf") or float("nan")) for r in t4)
                tpr = max((r.get("tpr") or float("nan")) for r in t4)
                w(f"| {vn} | {stt[0]['sites']} | {_mv(nm(wa))} | {_cname(wa['corner'], wa['temp'])} | {vms} | "
                  f"{_si(tpf, 's')} / {_si(tpr, 's')} | {', '.join(fails) or 'none'} |")
            w("")
    w("### Extra corners (beyond the brief)")
    w("")
    w("Worst noise margin in mV over all arcs (Schmitt: min(VT+ - VOL, VOH - VT-)), 'FAIL' if a vector misses the 90/10 % level.")
    w("")
    ex = CORNERS_EXTRA
    w("| cell | " + " | ".join(f"{_cname(c, t)} {v} V" for c, t in ex for v in VDDS) + " |")
    w("|---|" + "---|" * (2 * len(ex)))
    for n in ALL_CELLS:
        cellv = []
        for c_, t_ in ex:
            for v in VDDS:
                st = sel(study="cell_static", cell=n, corner=c_, temp=t_, vdd=v)
                ar = sel(study="cell_arc", cell=n, corner=c_, temp=t_, vdd=v)
                if not st:
                    cellv.append("-")
                    continue
                txt = _mv(min(nm(r) for r in ar)) if ar else f"{100 * st[0]['worst_level_margin_frac']:.0f} %"
                cellv.append(txt if st[0]["all_vectors_ok"] else f"FAIL ({txt})")
        w(f"| {n} | " + " | ".join(cellv) + " |")
    w("")
    w("Ties: the value is the level margin in % of VDD.")
    w("")
    w("### tap_1, fill_1, fill_2, fill_4")
    w("")
    w("`.subckt <name> VGND VNB VPB VPWR` with no devices (taps connect the wells in the layout only).")
    w("")
    # ---------------- checks
    conv = sel(study="tran_convergence")
    if conv:
        w("## Numerical checks")
        w("")
        worst = max(conv, key=lambda r: r["rel_change"])
        w(f"Delay bench re-run with a 10x smaller maximum time step (same window), inv_1 and nand2_1 at "
          f"{' and '.join(_pl(x) for x in CONVERGENCE)}: largest change {100 * worst['rel_change']:.2f} % "
          f"({worst['cell']} {worst['arc']} {worst['meas']}, {worst['corner']} {worst['vdd']} V).")
        w("")
    for line in meta.get("checks_text", []):
        w(line)
    w("")
    w("## Findings")
    w("")
    for line in meta.get("findings", []):
        w(line)
    w("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def corner_direction(outdir: Path) -> dict[str, dict[str, float]]:
    """On-current of nfet_01v8 (0.65/0.15) and pfet_01v8 (1.0/0.15) at 1.8 V, 27 C, per
    section: shows which device each skewed section speeds up."""
    out = {}
    for corner in DIRECTION["sections"]:
        L = _header(corner, DIRECTION["temp_c"], DIRECTION["vdd_v"], "op dir")
        L += ["Vn dn 0 0", "XN vdd vdd dn 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
              "Vp dp 0 0", "XP dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
              ".control", "op", "let in_ = i(Vn)", "let ip_ = i(Vp)", "print in_", "print ip_",
              ".endc", ".end", ""]
        r = _run("\n".join(L), outdir / f"dir_{corner}", "dir")
        out[corner] = {"n": abs(r["in_"]), "p": abs(r["ip_"])}
    return out


CELL_TEXT = {
    "inv_1": ["One finger per side. NMOS lvt at L = 0.5 (strongest NMOS finger, least mismatch, still 3 sites); "
              "PMOS svt L = 0.2 chosen by the inverter study so that the spread of VM over the corners is centred "
              "on VDD/2 (VM is below VDD/2 at tt and cold, above it at hot fs)."],
    "inv_2": ["Two fingers per side. NMOS L = 0.35 so that two columns fit 4 sites (L = 0.5: 5 sites). "
              "One site over the kit inv_2: the price of L > 0.15, which sub-threshold needs."],
    "nand2_1": ["NMOS stack A (at Y) over B, one finger each; parallel PMOS one finger each. PMOS L = 0.21 instead of "
                "the inverter's 0.2 to re-centre the threshold for the series NMOS. No extra fingers needed."],
    "nor2_1": ["Parallel NMOS, PMOS stack A (at VPWR) over B, one finger each. In sub-threshold the stack costs little "
               "(the conducting stack device is deep in the linear region), so the inverter's PMOS L = 0.2 balances it; "
               "two PMOS fingers per input (7 sites) were worse at fs 125 C."],
    "a21oi_1": ["NMOS: A1-A2 stack parallel to B1; PMOS: A1 || A2 then B1. One finger per device. NMOS L = 0.3 "
                "(three columns in 5 sites; L = 0.35 needs 6; kit 4), PMOS L = 0.21."],
    "schmitt_1": ["Classic 6-transistor Schmitt inverter: A drives two-high NMOS and PMOS stacks; MNF (VPWR to the NMOS "
                  "mid node, gate Y) and MPF (PMOS mid node to VGND, gate Y) give the hysteresis. Feedback devices the "
                  "same as the stack devices; NMOS L = 0.3 (3 columns, 5 sites)."],
    "buf_1": ["Two inverters, one finger per device, NMOS L = 0.35 (4 sites; kit 3). Works at 0.3/0.4 V and at 1.8 V."],
    "buf_2": ["Input inverter 1 finger, output 2 fingers; NMOS L = 0.3 so three columns fit 5 sites (kit 4)."],
    "buf_4": ["Input inverter 1 finger, output 4 fingers (as the kit); NMOS L = 0.3, 8 sites (kit 6). "
              "A 2-finger input stage (9 sites) only shortens the fall delay."],
    "tiehi_1": ["Diode-connected NMOS (gate = drain = tn) keeps tn at ground; PMOS (two fingers, L = 0.15) with gate "
                "tn drives HI. No rail-to-output wire; the state is unique (nothing but junction leakage acts on tn); "
                "static current is junction leakage. The NMOS is lvt because the t272 template puts every NMOS under "
                "its lvtn band (layout decision, commit 620e2f4, which also added the second PMOS finger: one finger "
                "droops 1.05 mV under a 1 pA load at ss -40 C). Two poly columns: 3 sites (kit conb_1 gives both HI "
                "and LO in 3 sites with two resistors)."],
    "tielo_1": ["Diode-connected PMOS keeps tp at VPWR; NMOS (lvt, as every NMOS under the template's lvtn band; "
                "L = 0.35) with gate tp drives LO. One poly column: 3 sites."],
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("OSTRACK_JOBS", "6")))
    ap.add_argument("--out", default="build/sizing", help="run directory (cached per task)")
    ap.add_argument("--schematics", default="schematics")
    ap.add_argument("--grid", choices=("focus", "full"), default="focus",
                    help="full adds the broad 441-candidate grid (VTC at every corner, delays at tt)")
    ap.add_argument("--mm-copies", type=int, default=50)
    ap.add_argument("--docs", default="docs/sizing.md")
    ap.add_argument("--csv", default="build/sizing/sizing.csv")
    a = ap.parse_args(argv)
    out = Path(a.out)
    t0 = time.time()
    rows: list[dict] = []

    def step(msg):
        print(f"[{time.time() - t0:7.1f} s] {msg}", flush=True)

    step("inverter study (focused set)")
    foc = sweep(out / "focus", jobs=a.jobs, full=False, tran_at=None)
    rows += foc
    if a.grid == "full":
        step("broad grid (441 inverters)")
        grid = sweep(out / "grid", jobs=a.jobs, full=True, tran_at=GRID_TRAN)
        for r in grid:
            r["study"] = "sweep_grid"
        rows += grid
    step("mismatch vs L")
    rows += mismatch_l_study(out / "mmL", n=a.mm_copies, jobs=2)
    step("per-gate alternatives")
    rows += gate_study(gate_variants(), out / "gates", jobs=a.jobs)
    cells = {n: load_cell(n, a.schematics) for n in ALL_CELLS}
    step("schematics at every corner")
    rows += verify(cells, out / "verify", jobs=a.jobs, hv_cells=BUFFERS + TIES)
    step("schematics: local mismatch")
    rows += mismatch(cells, out / "mm", n=a.mm_copies, jobs=a.jobs, runs=MISMATCH)
    step("numerical checks")
    rows += tran_convergence(cells, out / "conv")
    cin = input_cap(cells["inv_1"], out / "cin")
    cdir = corner_direction(out / "cdir")
    meta = build_meta(rows, cells, cin, cdir)
    if a.grid == "full":
        rows.append({"study": "sweep_grid_summary", "text": meta["grid_text"]})
    step("writing reports")
    write_csv([r for r in rows if r["study"] != "sweep_grid_summary"], Path(a.csv))
    write_docs(rows, cells, Path(a.docs), meta)
    step(f"done: {a.docs}, {a.csv}")
    return 0


def build_meta(rows, cells, cin, cdir) -> dict:
    def sel(**kw):
        return [r for r in rows if all(r.get(k) == v for k, v in kw.items())]

    def nm(r):
        return min(r["nml"], r["nmh"])

    m: dict = {}
    m["method"] = [
        f"- **Corners** (`.lib` sections of the combined models; spec.yaml `studies.sizing`): the brief's "
        f"{_cl(CORNERS_SPEC)}, plus extra {_cl(CORNERS_EXTRA)} (marked 'extra'). "
        f"Which device a skewed section speeds up was measured (on-current at {DIRECTION['vdd_v']:g} V, "
        f"{DIRECTION['temp_c']:g} C, L = 0.15): `sf` gives NMOS "
        f"{cdir['sf']['n'] / cdir['tt']['n']:.2f}x / PMOS {cdir['sf']['p'] / cdir['tt']['p']:.2f}x of tt, `fs` gives NMOS "
        f"{cdir['fs']['n'] / cdir['tt']['n']:.2f}x / PMOS {cdir['fs']['p'] / cdir['tt']['p']:.2f}x. So in this model `sf` is "
        "fast-NMOS/slow-PMOS and `fs` slow-NMOS/fast-PMOS, the reverse of the comment in the library header; "
        "corners are named by section here.",
        "- **Static check** (the pass criterion): every input vector of every cell as its own instance with inputs "
        f"tied to the rails, one `.op`; a 1 must be >= {LEVEL_HI * 100:.0f} % of VDD, a 0 <= {LEVEL_LO * 100:.0f} %. The supply current of each instance "
        "is its leakage for that vector.",
        "- **Noise margins**: DC sweep of one input per timing arc, the other inputs at values that sensitise the "
        "output (every such side vector); VM where vout = vin, VIL/VIH at the unity-gain points, NML = VIL - VOL, "
        "NMH = VOH - VIH. A cell 'flips' at a corner only if both are > 0.",
        f"- **Delays**: ideal edge -> inv_1 (driver, realistic slope) -> cell input; output load C_LOAD = {_ff(C_LOAD_F)} "
        f"(x2 for inv_2/buf_2, x4 for buf_4; spec.yaml bounds.bench_load_pf). The input capacitance of inv_1 at "
        f"{_pl(INPUT_CAP)} measured here is {cin * 1e15:.2f} fF, so {_ff(C_LOAD_F)} is about a fan-out of "
        f"{C_LOAD_F / cin:.0f}. tpd at 50 %; the window is widened x8 until every "
        "edge settles. 'fall' / 'rise' name the output edge.",
        "- **Leakage** needs source/drain areas: with ad = as = pd = ps = 0 BSIM4 falls back to a fixed 1e-14 A "
        "junction saturation current per device, a fake 10 fA floor that swamps the cold corners. The benches add "
        "ad/as = 0.26 um x W, pd/ps = 2 (0.26 + W) (the kit's extracted nand2_1 has 0.26 um diffusions); the "
        "schematics themselves keep w/l only.",
        "- **Simulator options**: gmin = 1e-15 (the default 1e-12 S is 0.4 pA per node at 0.4 V, larger than the "
        "leakage being measured). DC/op: reltol 1e-3, abstol 1e-15; with reltol 1e-4 / abstol 1e-16 big decks at "
        "ss -40 C accepted wrong points after failed gmin stepping. Sweep points where the whole deck failed "
        "(a spike away from both neighbours in many outputs; a gate's VTC is monotonic) are dropped. "
        "Transient: reltol 1e-4, gear.",
        "- **Schmitt hysteresis**: a DC sweep re-solves every point and lands on the same branch both ways (it reported "
        "0 mV for a cell that has ~90 mV), and a linear ramp lags near the fold. Staircase 0 -> VDD -> 0 in VDD/200 "
        "steps, each held ~300 gate delays; VT+/VT- are read to one step (2 mV at 0.4 V).",
        "- **Mismatch**: the `*_mm` sections; N copies of each cell / arc in one netlist, each instance draws its own "
        f"parameters, from the fixed seed {MM_SEED} (spec.yaml seeds.sizing_mm; `.options seed`). Reported: every "
        "vector right in every copy, sigma of VM, worst margin over the copies.",
    ]
    # ---- device decision text
    foc = sel(study="sweep_inv")
    spec = CORNERS_SPEC

    def cand(tag):
        rs = [r for r in foc if r["cell"] == tag]
        s3 = [r for r in rs if r["vdd"] == VMIN and (r["corner"], r["temp"]) in spec]
        ws = min(s3, key=nm)
        tt4 = next(r for r in rs if _is(r, NOMINAL))
        return ws, tt4
    chosen = "nlvt_L0.5_0.65x1__psvt_L0.2_1x1"
    svt = "nsvt_L0.35_0.65x1__psvt_L0.22_1x1"
    kit = "nsvt_L0.15_0.65x1__phvt_L0.15_1x1"
    brief = "nsvt_L0.15_0.65x1__psvt_L0.15_1x1"
    t = []
    if foc:
        cw, ct = cand(chosen)
        sw_, st_ = cand(svt)
        kw, kt = cand(kit)
        bw, bt = cand(brief)
        mmL = {(r["vary"], r["l"], r["vdd"]): r for r in sel(study="mismatch_L")}
        t += [
            "Reading the table:",
            "",
            f"- **The brief's pair** (nfet_01v8 0.65/0.15, pfet_01v8 1.0/0.15) does pull down at {_pl(NOMINAL)} "
            f"(VM {_mv(bt['vm'])} mV, fall {_si(bt['tpf'], 's')}); the 'stuck at 0.37 V' observation is a window "
            "effect: a 1.8 V-style 4 ns transient leaves the output at 0.41 V, because sub-threshold delays are "
            f"microseconds at {_pl(NOMINAL)} and milliseconds at {_pl(SLOW)}. Its real problem is the short PMOS: it leaks "
            f"and wins at hot fs, worst margin {_mv(nm(bw))} mV ({_cname(bw['corner'], bw['temp'])}, {VMIN:g} V).",
            f"- **The kit's pair** (nfet_01v8 L = 0.15, pfet_01v8_hvt L = 0.15): the hvt PMOS is nearly off at cold "
            f"(worst margin {_mv(nm(kw))} mV at {_cname(kw['corner'], kw['temp'])}, {VMIN:g} V). No hvt.",
            "- **PMOS**: pfet_01v8 (svt) current falls steeply with L in this model (reverse of the NMOS), so L is the "
            "balance knob: 0.18 is too strong at hot fs, 0.25 too weak at cold ss; 0.2-0.22 is the window. "
            "pfet_01v8_lvt exists only from L = 0.35 and is ~100x stronger than any NMOS finger at tt and ~1e5x "
            "leakier at 125 C: no candidate with it balances (broad grid).",
            f"- **NMOS**: nfet_01v8 and nfet_01v8_lvt both get *stronger* with L up to 0.35-0.5 (reverse short-channel "
            "effect), so long L costs no current and lowers mismatch (table below). "
            f"Best all-svt pair: N L = 0.35 / P L = 0.22, worst margin {_mv(nm(sw_))} mV "
            f"({_cname(sw_['corner'], sw_['temp'])}), fall/rise {_si(st_['tpf'], 's')} / {_si(st_['tpr'], 's')}, "
            f"leakage {_si(st_['ileak_avg'], 'A')}. "
            f"Chosen: nfet_01v8_lvt L = 0.5 / pfet_01v8 L = 0.2: worst margin {_mv(nm(cw))} mV "
            f"({_cname(cw['corner'], cw['temp'])}), fall/rise {_si(ct['tpf'], 's')} / {_si(ct['tpr'], 's')}, "
            f"leakage {_si(ct['ileak_avg'], 'A')}.",
            f"- **lvt pays for the NMOS only**: +{_mv(nm(cw) - nm(sw_))} mV of worst-case margin at {VMIN:g} V (against "
            "a local-mismatch sigma(VM) of ~8 mV, below) and about 3x shorter delays, for ~4x the leakage "
            "(still well under 1 pA per gate at 27 C) and the lvt implant over the NMOS row of the logic cells and "
            "buffers (the t272 layout now puts every NMOS row under an lvtn band, so the ties use lvt NMOS too). "
            "No lvt PMOS, no hvt anywhere.",
            f"- **Balance**: VM at {_pl(NOMINAL)} is ~40 % of VDD and the fall is ~2x faster than the rise, on purpose: "
            "VM moves down at cold/fast-NMOS corners and up at hot/fast-PMOS corners, and the PMOS length is set so that "
            "the worst-case margins at the two ends are about equal (centring the corner spread, not the tt point). "
            f"A tt-centred inverter (VM = VDD/2) has no margin left at {_pl(POINTS['fs_hot_0v3'])}.",
        ]
        if mmL:
            a_ = mmL.get(("n_L", 0.15, VMIN))
            b_ = mmL.get(("n_L", 0.5, VMIN))
            if a_ and b_:
                t.append(f"- Mismatch: sigma(VM) at {VMIN:g} V is {1000 * a_['vm_sigma']:.1f} mV with N L = 0.15 and "
                         f"{1000 * b_['vm_sigma']:.1f} mV with N L = 0.5 (svt NMOS, PMOS fixed).")
    m["device_text"] = t
    # ---- temperature
    tt = []
    inv = {(r["corner"], r["temp"], r["vdd"]): r for r in sel(study="cell_arc", cell="inv_1")}
    if inv:
        k = TEMPERATURE
        tt.append("inv_1 delays (fall / rise): " + "; ".join(
            f"{c} {tp}C {v} V: {_si(inv[(c, tp, v)].get('tpf'), 's')} / {_si(inv[(c, tp, v)].get('tpr'), 's')}"
            for c, tp, v in k if (c, tp, v) in inv) + ".")
        a, b = inv.get(POINTS["cold_tt"]), inv.get(NOMINAL)
        if a and b and a.get("tpf") and b.get("tpf"):
            tt.append(f"Cooling from {NOMINAL[1]:g} C to {POINTS['cold_tt'][1]:g} C at {NOMINAL[0]} makes inv_1 "
                      f"{a['tpf'] / b['tpf']:.0f}x slower (fall) "
                      "- the opposite of super-threshold logic, because sub-threshold current depends exponentially "
                      f"on (VGS - Vth)/(n kT/q) and Vth rises as it gets cold. The slowest corner is {_pl(SLOW)}; "
                      f"the fastest (and leakiest) {_pl(POINTS['fast_0v3'])}.")
    m["temperature_text"] = tt
    m["cell_text"] = CELL_TEXT
    # ---- grid summary
    g = sel(study="sweep_grid")
    if g:
        tags = {r["cell"] for r in g}
        flips = []
        for tg in tags:
            rs = [r for r in g if r["cell"] == tg and r["vdd"] == VMIN and (r["corner"], r["temp"]) in spec]
            if rs and min(nm(r) for r in rs) > 0.03:
                flips.append(tg)
        plvt = [tg for tg in flips if "plvt" in tg]
        phvt = [tg for tg in flips if "phvt" in tg]
        m["grid_text"] = (f"{len(tags)} inverters (N: svt L 0.15/0.25/0.35/0.5, lvt 0.15/0.35/0.5; P: svt L 0.15-0.25, "
                          f"lvt 0.5, hvt 0.15; 0.42/0.65/2x0.65 N and 0.42/1.0/2x1.0 P). {len(flips)} keep > 30 mV of "
                          f"margin at every brief corner at {VMIN:g} V; of those {len(plvt)} use the lvt PMOS and "
                          f"{len(phvt)} the hvt PMOS. The focused set above is taken from this region.")
    else:
        m["grid_text"] = ""
    # ---- checks / findings
    sfm = [r for r in sel(study="cell_static", **_pt(FINDINGS_COLD[0])) if not r["all_vectors_ok"]]
    sfm4 = [r for r in sel(study="cell_static", **_pt(FINDINGS_COLD[1])) if not r["all_vectors_ok"]]
    f = [
        f"- The brief's 'output stuck at 0.37 V' for nfet_01v8 0.65/0.15 + pfet_01v8 1.0/0.15 at {_pl(NOMINAL)} is not a DC "
        "failure: the DC output is < 1 mV; a ns-scale transient simply ends before the microsecond-scale edge.",
        "- Corner naming: `sf` = fast NMOS / slow PMOS and `fs` = slow NMOS / fast PMOS in these models (measured "
        "above), not what the library header says.",
        "- `ostrack/spice.py`: its result pattern takes `name = value` lines, with trailing `targ`/`trig`/`from`/`to` fields, "
        "but not those printed with `at=` (`when`/`at`, `min`/`max` measures): such results are missing from "
        "`spice.run()`. sizing.py re-reads the log with a wider pattern. Also: the first deck "
        "line is the SPICE title, so a deck must not start with the `.lib` line.",
        "- Without source/drain areas the models give a 10 fA per-device leakage floor (BSIM4 default), and ngspice's "
        "default gmin adds 0.4 pA per node: both must be handled before sub-threshold leakage means anything.",
        f"- Beyond the brief's corners: at {FINDINGS_COLD[0][0]} {FINDINGS_COLD[0][1]:g} C (fast NMOS, slow PMOS, cold) and "
        f"{FINDINGS_COLD[0][2]:g} V static CMOS with these "
        f"devices does not work ({len(sfm)} cells fail a vector there; {len(sfm4)} at {FINDINGS_COLD[1][2]:g} V): the cold, slow svt "
        "PMOS cannot be balanced against a fast NMOS at the same time as the hot fs corner. That corner needs VDD "
        f"above {FINDINGS_COLD[1][2]:g} V or body bias.",
        "- Widths: every multi-column cell but the ties is wider than its kit counterpart by 1-2 sites because of the longer "
        "NMOS gate (L = 0.3-0.5 instead of 0.15); see the table. No cell needs extra fingers for balance.",
    ]
    m["findings"] = f
    m["checks_text"] = []
    return m


if __name__ == "__main__":
    sys.exit(main())
