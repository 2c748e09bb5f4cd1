"""Sub-threshold sizing study for the ostrack logic cells (`python -m ostrack.sizing`).

Two parts:

1. a sweep study of inverter candidates (device flavour, L, W per finger, fingers) at
   VDD = 0.4 V and 0.3 V over the corners, which picks the device pair the logic cells use;
2. a check of the hand-written schematics in `schematics/*.cdl` (they are read back, not
   generated here): every input vector at every corner, noise margins per timing arc,
   delays, leakage, a tt_mm mismatch run with N copies of each cell in one netlist, and the
   buffers/ties at 1.8 V.

Writes `docs/sizing.md` and `reports/sizing.csv`. All simulation goes through the shared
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

from . import spice

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
C_LOAD_F = 5e-15          # ~ FO4 of these cells (inv_1 input ~1.1 fF at 0.4 V, see docs)
# gmin 1e-15 (the default 1e-12 S alone is 0.4 pA per node at 0.4 V). For DC/op, abstol
# 1e-16 with reltol 1e-4 made big decks (hundreds of instances at ss -40 C) accept wrong
# points after failed gmin stepping (non-monotonic VTCs); reltol 1e-3 / abstol 1e-15 gives
# VTC metrics identical (to 1e-6 V) to a single-instance run at the tight setting.
OPTIONS_DC = ".options gmin=1e-15 abstol=1e-15 reltol=1e-3"
OPTIONS_TRAN = ".options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear"
SITE_UM = 0.46            # t272 site = poly contacted pitch per finger at L = 0.15
NDIFF_MAX, PDIFF_MAX = 0.65, 1.00
SD_LEN_UM = 0.26          # kit nand2_1 extraction: ad = 0.169 um^2 for w = 0.65 -> 0.26 um

# Corners: (library section, temperature C). The brief's set first, then stress extras.
CORNERS_SPEC = [("tt", 27), ("ss", -40), ("ff", 125), ("fs", 125), ("sf", 125)]
CORNERS_EXTRA = [("tt", -40), ("tt", 125), ("fs", -40), ("sf", -40)]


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
    opt = OPTIONS_TRAN if "tran" in title else OPTIONS_DC
    return [f"* {title} {corner} {temp}C {vdd}V", spice.lib_line(corner), f".temp {temp}",
            opt, f"Vdd vdd 0 {vdd}"]


def _inst(cell: Cell, iname: str, conn: dict[str, str], vsup: str = "vdd") -> str:
    m = {"VGND": "0", "VNB": "0", "VPB": vsup, "VPWR": vsup, **conn}
    return f"X{iname} {' '.join(m[p] for p in cell.ports)} {cell.name}"


# ngspice prints trig/targ measurements as `name = value targ= ... trig= ...`; the shared
# runner's pattern only takes lines that end after the value, so re-read the log here.
_MEAS_ANY = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)\b", re.M)


def _run(deck: str, wd: Path, name: str) -> dict:
    wd.mkdir(parents=True, exist_ok=True)
    vals = spice.run(deck, wd, name=name)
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
            ok = None if e is None else (v >= 0.9 * vdd if e else v <= 0.1 * vdd)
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
        L.append(f"Vf_{c.name} f_{c.name} 0 {0.9 * vdd if hi else 0.1 * vdd}")
        L.append(_inst(c, f"T_{c.name}", {o: f"f_{c.name}"}))
    L += [".control", "op"]
    for c in cells:
        L += [f"let id_{c.name} = i(Vf_{c.name})", f"print id_{c.name}"]
    L += [".endc", ".end", ""]
    r = _run("\n".join(L), wd, "tie")
    return {c.name: abs(r[f"id_{c.name}".lower()]) for c in cells}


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
             maxstep_div: int = 1000, tries: int = 5) -> tuple[list[dict], float]:
    T = T or _t_guess(corner, temp, vdd)
    for attempt in range(tries):
        deck = tran_deck(duts, driver, corner, temp, vdd, T, maxstep_div=maxstep_div)
        r = _run(deck, wd, "tran")
        out = []
        missing = False
        for i, _ in enumerate(duts):
            row = {k: r.get(f"{k}_{i}") for k in ("tpf", "tpr", "ttf", "ttr")}
            if any(v is None for v in row.values()):
                missing = True
            out.append(row)
        if not missing:
            worst = max(max(v for v in row.values()) for row in out)
            if worst < 0.2 * T:     # both edges settle well inside their half period
                return out, T
        T *= 8
    return out, T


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


SWEEP_TRAN = {("tt", 27, 0.4), ("tt", 27, 0.3), ("ss", -40, 0.3), ("ff", 125, 0.3)}


def sweep(outdir: Path, jobs: int = 8, full: bool = True, vdds=(0.4, 0.3),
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
            if j.get("tags") == [c.tag for c in cands]:
                return task, j["v"], j["st"], j["tr"]
        v, st, tr = _retry(lambda: _sweep_task(cands, corner, temp, vdd, wd, tran_at))
        cache.write_text(json.dumps({"tags": [c.tag for c in cands], "v": v, "st": st, "tr": tr}))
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
    for _ in range(4):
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
        L.append(f".tran {T / 20000:g} {T:g} 0 {T / 1000:g}")
        L += [".end", ""]
        r = _run("\n".join(L), wd, "tran")
        out = [{"tpf": r.get(f"tpf_{i}"), "tpr": r.get(f"tpr_{i}")} for i in range(len(cands))]
        ok = [o for o in out if o["tpf"] is not None and o["tpr"] is not None]
        # widen until most candidates settle; the ones that never do are reported as None
        if len(ok) >= 0.9 * len(out) and max(max(o.values()) for o in ok) < 0.4 * T:
            return out
        if T > 1.0:
            return out
        T *= 8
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
           corners=None, vdds=(0.4, 0.3), hv_cells=(), hv_vdd: float = 1.8,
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
        key = _key([c.subckt() for c in cl] + [drv.subckt(), str(do_tran), "v2"])
        return _cached(wd / "result.json", key, lambda: _retry(lambda: _one(task, wd)))

    def _one(task, wd):
        corner, temp, vdd, cl = task
        out: list[dict] = []
        st = run_static(cl, corner, temp, vdd, wd / "static")
        for c in cl:
            rs = [r for r in st if r["cell"] == c.name]
            margin = min(((r["v"] / vdd - 0.9) if r["expect"] else (0.1 - r["v"] / vdd)) for r in rs)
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
                tr, T = run_tran(duts, drv, corner, temp, vdd, wd / "tran")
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
                tr, T = run_tran([(sm[0], "A", {}, "Y")], drv, corner, temp, vdd, wd / "tran_schmitt")
                r.update(tr[0])
            out.append(r)
        return out

    with _pool(jobs) as ex:
        for out in ex.map(one, tasks):
            rows += out
    return rows


def mismatch(cells: dict[str, Cell], outdir: Path, n: int = 50, jobs: int = 4,
             runs=(("tt_mm", 27, 0.4), ("tt_mm", 27, 0.3))) -> list[dict]:
    """Local mismatch: n copies of every cell (and of every arc) in one netlist with the
    *_mm section; each instance draws its own Vth etc. Reports the spread of VM, the worst
    noise margin over the copies and whether every copy gives every vector right."""
    rows: list[dict] = []

    def one(run):
        corner, temp, vdd = run
        wd = outdir / f"mm_{corner}_{temp}_{vdd}"
        key = _key([c.subckt() for c in cells.values()] + [str(n), "v2"])
        return _cached(wd / "result.json", key, lambda: _retry(lambda: _one(run, wd)))

    def _one(run, wd):
        corner, temp, vdd = run
        cl = list(cells.values())
        st = run_static(cl, corner, temp, vdd, wd / "static", copies=n)
        logic = [c for c in cl if c.inputs and c.name != "schmitt_1"]
        duts = [(c, pin, side, o) for c in logic for (pin, side, o) in arcs(c)]
        v = run_vtc(duts, corner, temp, vdd, wd / "vtc", copies=n)
        out = []
        for c in cl:
            rs = [r for r in st if r["cell"] == c.name]
            margin = min(((r["v"] / vdd - 0.9) if r["expect"] else (0.1 - r["v"] / vdd)) for r in rs)
            out.append({"study": "mismatch_static", "cell": c.name, "corner": corner, "temp": temp,
                        "vdd": vdd, "copies": n, "all_vectors_ok": all(r["ok"] for r in rs),
                        "worst_level_margin_frac": margin})
        for i, (c, pin, side, o) in enumerate(duts):
            vms = [x["vm"] for x in v[i]]
            out.append({"study": "mismatch_arc", "cell": c.name,
                        "arc": f"{pin}->{o} [{' '.join(f'{k}={x}' for k, x in side.items()) or '-'}]",
                        "corner": corner, "temp": temp, "vdd": vdd, "copies": n,
                        "vm_mean": statistics.mean(vms), "vm_sigma": statistics.pstdev(vms),
                        "nm_min": min(min(x["nml"], x["nmh"]) for x in v[i])})
        sm = [c for c in cl if c.name == "schmitt_1"]
        if sm:
            s = run_schmitt(sm, corner, temp, vdd, wd / "schmitt", copies=n)[0]
            hy = [x["hyst"] for x in s]
            out.append({"study": "mismatch_arc", "cell": "schmitt_1", "arc": "A->Y [-]",
                        "corner": corner, "temp": temp, "vdd": vdd, "copies": n,
                        "vm_mean": statistics.mean(x["vt_plus"] for x in s),
                        "vm_sigma": statistics.pstdev(x["vt_plus"] for x in s),
                        "hyst_min": min(hy), "hyst_mean": statistics.mean(hy),
                        "nm_min": min(min(x["nml"], x["nmh"]) for x in s)})
        return out

    with _pool(jobs) as ex:
        for out in ex.map(one, runs):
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

    def one(vdd):
        wd = outdir / f"mmL_{vdd}"
        duts = [(c, "A", {}, "Y") for (_, _, c) in variants]
        v = run_vtc(duts, "tt_mm", 27, vdd, wd, copies=n)
        out = []
        for (kind, l, c), res in zip(variants, v):
            vms = [x["vm"] for x in res]
            out.append({"study": "mismatch_L", "cell": c.name, "vary": kind, "l": l,
                        "fixed": "p svt 0.22 1.0x2" if kind == "n_L" else "n svt 0.5 0.65x1",
                        "corner": "tt_mm", "temp": 27, "vdd": vdd, "copies": n,
                        "vm_mean": statistics.mean(vms), "vm_sigma": statistics.pstdev(vms),
                        "nm_min": min(min(x["nml"], x["nmh"]) for x in res)})
        return out

    with _pool(jobs) as ex:
        for out in ex.map(one, (0.4, 0.3)):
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
               corners=None, vdds=(0.4, 0.3), tran_at=(("tt", 27, 0.4), ("tt", 27, 0.3))) -> list[dict]:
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
        out = _retry(work)
        return out

    tasks = [(c, t, v) for (c, t) in corners for v in vdds]
    with _pool(jobs) as ex:
        for out in ex.map(one, tasks):
            rows += out
    return rows
