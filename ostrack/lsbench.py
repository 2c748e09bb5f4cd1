"""Level-shifter benches: ls-bench (delay / energy / static power), minvddl, mc.

The device under test is an input: a netlist file, a subckt name and (optionally) its port
order. Without an explicit port list the `.subckt` header is parsed, so a Magic-extracted
netlist with its own port order works unchanged. Port names are mapped onto bench nets by
name (aliases for the kit's LOWLVPWR / VPWRIN).

Bench conditions (after Lanuzza et al.): VDDH = 1.8 V, 100 kHz square input from an ideal
source at VDDL, 1 ns edges, load = 20 minimum inverters at VDDH (W 0.42 / L 0.15 um n and p,
written as one m=20 pair) on their own supply so their current is not counted as the DUT's.

Pass criterion (rail to rail, per half period): in both simulated periods, v(X) >= 90 % of
VDDH at the end of every high half period (10 ns before A falls) and <= 10 % of VDDH at the
end of every low half period, and both 50 % delays of the second period are measured.

Accuracy options (toolchain notes, section 8): gmin=1e-15 abstol=1e-15 reltol=1e-6 gear,
max step 20 ns (`.tran 0.1n 21u 0 20n`).
"""
from __future__ import annotations

import argparse
import csv
import math
import multiprocessing as mp
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

VDDH = 1.8
PERIOD = 10e-6
TD = 1e-6              # first A rise
TEDGE = 1e-9           # input rise/fall time
PASS_HI = 0.9          # fraction of VDDH
PASS_LO = 0.1
# Corners are (kit model section, temperature). The paper's worst case is slow n-MOS / fast p-MOS at
# -25 C and its opposite fast n / slow p at 125 C. In this kit's `combined` (and legacy ngspice)
# library the parameters of section `fs` are the slow-n / fast-p ones (nfet vth0 +27 mV, u0 -5 %;
# pfet |vth0| -37 mV, u0 +10 %) although the file's header comment calls `sf` "Slow N/Fast P"; the
# measured currents agree with the parameters (nfet_01v8 at VGS = 0.4 V: sf 8.3 nA, tt 1.6 nA,
# fs 0.30 nA per um at 27 C). So the paper's corners are the kit's fs @ -25 C and sf @ 125 C. The
# literal section names (sf @ -25 C, fs @ 125 C) are run too, for the primary DUT ("LITERAL").
CORNERS = (("tt", 27.0), ("fs", -25.0), ("sf", 125.0))
LITERAL = (("sf", -25.0), ("fs", 125.0))
CORNER_MEANING = {("tt", 27.0): "typical, 27 C",
                  ("fs", -25.0): "slow n / fast p, -25 C (paper's worst case)",
                  ("sf", 125.0): "fast n / slow p, 125 C (paper's opposite corner)",
                  ("sf", -25.0): "fast n / slow p, -25 C (section named sf, literal)",
                  ("fs", 125.0): "slow n / fast p, 125 C (section named fs, literal)"}
OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear"
MAXSTEP = 20e-9
# Monte Carlo decks hold many copies; reltol 1e-6 costs ~3x the time of 1e-5 there, and 1e-5 moved
# per-copy delays by < 1 % against 1e-6 (checked each run, see mc_check.csv) while the mismatch
# spread is ~20-30 %. Everything else uses OPTIONS.
MC_OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-5 method=gear"
ROLES = ("A", "VDDL", "VGND", "VNB", "VPB", "VPWR", "X")
ALIASES = {"LOWLVPWR": "VDDL", "VPWRIN": "VDDL", "VDDH": "VPWR", "VSS": "VGND"}
KIT_CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
REPORTS = Path("reports")
LSDIR = REPORTS / "ls"

# paper figures (Lanuzza et al., 0.4 V -> 1.8 V, 180 nm, measured / MC post-layout)
PAPER = {"delay_ns": 31.7, "energy_fJ": 173.0, "static_pW": 60.0, "minvddl_V": 0.17,
         "mc_delay_sigma_mu": 0.21, "mc_energy_sigma_mu": 0.26}


def log(msg: str) -> None:
    print(f"[lsbench {time.strftime('%H:%M:%S')}] {msg}", flush=True)


# ----------------------------------------------------------------------------- DUT handling
@dataclass
class Dut:
    label: str
    path: Path
    subckt: str
    ports: list[str] = field(default_factory=list)   # roles, in the subckt's port order
    text: str = ""

    def instance(self, inst: str, nets: dict[str, str]) -> str:
        return f"X{inst} " + " ".join(nets[p] for p in self.ports) + f" {self.subckt}"


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _subckts(path: Path) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (header ports, body lines) for every .subckt in a file."""
    subs: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for line in _logical_lines(path.read_text()):
        tok = line.split()
        if not tok:
            continue
        kw = tok[0].lower()
        if kw == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = tok[1]
            subs[cur] = (ports, [])
        elif kw == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(line)
    return subs


def load_dut(path: str | Path, subckt: str, ports: list[str] | None = None,
             label: str | None = None) -> Dut:
    """Read `subckt` (and any subckts it instantiates from the same file) out of `path`."""
    path = Path(os.path.expandvars(str(path)))
    subs = _subckts(path)
    if subckt not in subs:
        raise SystemExit(f"subckt {subckt} not found in {path}")
    need, todo = [], [subckt]
    while todo:
        s = todo.pop()
        if s in need:
            continue
        need.append(s)
        for line in subs[s][1]:
            tok = line.split()
            if tok and tok[0][:1].upper() == "X":
                model = [t for t in tok[1:] if "=" not in t][-1]
                if model in subs and model not in need:
                    todo.append(model)
    text = "\n".join(f".subckt {s} {' '.join(subs[s][0])}\n" + "\n".join(subs[s][1])
                     + f"\n.ends {s}" for s in reversed(need))
    names = ports or subs[subckt][0]
    if len(names) != len(subs[subckt][0]):
        raise SystemExit(f"{subckt}: {len(names)} ports given, header has {len(subs[subckt][0])}")
    roles = []
    for p in names:
        r = ALIASES.get(p.upper(), p.upper())
        if r not in ROLES:
            raise SystemExit(f"{subckt}: port {p!r} is not one of {ROLES} (or {list(ALIASES)})")
        roles.append(r)
    for r in ("A", "VDDL", "VGND", "VPWR", "X"):
        if r not in roles:
            raise SystemExit(f"{subckt}: no port for {r}")
    return Dut(label or subckt, path, subckt, roles, text)


def kit_netlist() -> Path:
    return spice.pdk_dir() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def default_duts(netlist_dir: str | Path, kit: bool = True, paper: bool = True) -> list[Dut]:
    d = Path(netlist_dir)
    duts = [load_dut(d / "lssa_1.cdl", "lssa_1"), load_dut(d / "lsdcvs_1.cdl", "lsdcvs_1")]
    pp = d / "paper" / "lssa_paper.cdl"
    if not pp.exists():
        pp = Path("schematics/paper/lssa_paper.cdl")
    if paper and pp.exists():
        duts.append(load_dut(pp, "lssa_paper"))
    if kit:
        duts.append(load_dut(kit_netlist(), KIT_CELL, label="kit_lsbuf_lh"))
    return duts


# ----------------------------------------------------------------------------- decks
LOAD = ("XLN{i} {o} {x} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=20\n"
        "XLP{i} {o} {x} vld vld sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20\n")


def _head(corner: str, temp: float, dut: Dut, title: str, options: str | None = None) -> str:
    return (f"* {title}\n{spice.lib_line(corner)}\n.temp {temp}\n{options or OPTIONS}\n"
            f"{dut.text}\n")


def bench_deck(dut: Dut, corner: str, temp: float, vddl: float, maxstep: float = MAXSTEP,
               static: bool = True) -> str:
    """Two periods of the 100 kHz input; measurements are on the second period."""
    half = PERIOD / 2
    t1 = TD + PERIOD                       # second rise
    tend = TD + 2 * PERIOD
    nets = dict(A="a", VDDL="vl", VGND="0", VNB="0", VPB="vh", VPWR="vh", X="x")
    d = _head(corner, temp, dut, f"ls-bench {dut.label} {corner} VDDL={vddl}")
    d += (f"VH vh 0 {VDDH}\nVL vl 0 {vddl}\nVLD vld 0 {VDDH}\n"
          f"VA a 0 pulse(0 {vddl} {TD} {TEDGE} {TEDGE} {half - TEDGE} {PERIOD})\n")
    d += dut.instance("DUT", nets) + "\n" + LOAD.format(i=0, o="xb", x="x")
    ends = [TD + k * half for k in range(1, 5)]           # ends of the 4 half periods
    c = [".control", "set noaskquit"]
    c += ["save v(a) v(x) i(vh) i(vl) i(va)",
          f"tran 0.1n {tend:.6g} 0 {maxstep:.6g}",
          f"meas tran tdr trig v(a) val={vddl / 2} td={t1 - 10e-9:.6g} rise=1 "
          f"targ v(x) val={VDDH / 2} td={t1 - 10e-9:.6g} rise=1",
          f"meas tran tdf trig v(a) val={vddl / 2} td={t1 + half - 10e-9:.6g} fall=1 "
          f"targ v(x) val={VDDH / 2} td={t1 + half - 10e-9:.6g} fall=1"]
    for k, t in enumerate(ends):
        c.append(f"meas tran vx{k} find v(x) at={t - 10e-9:.6g}")
    w0, w1, w2 = t1 - 50e-9, t1 + half - 50e-9, t1 + PERIOD - 50e-9
    c += [f"meas tran qhr integ i(vh) from={w0:.6g} to={w1:.6g}",
          f"meas tran qhf integ i(vh) from={w1:.6g} to={w2:.6g}",
          f"meas tran qlr integ i(vl) from={w0:.6g} to={w1:.6g}",
          f"meas tran qlf integ i(vl) from={w1:.6g} to={w2:.6g}",
          "let pa = -v(a)*i(va)",
          f"meas tran ea integ pa from={w0:.6g} to={w2:.6g}"]
    c += [".endc", ".end"]
    return d + "\n".join(_measured(c)) + "\n"


STATIC_REST = 20e-3     # how long the static copies rest after their input edge


def static_deck(dut: Dut, corner: str, temp: float, vddl: float) -> str:
    """Static power: two copies on their own supplies, each given one input edge at TD (S0: A
    falls to 0, S1: A rises to VDDL), supply current read after STATIC_REST at rest. Not a
    `.op`: the latch has more than one DC solution with the right output level and `.op` may
    pick a contending one; and not shortly after the edge either: at the cold corners the
    diode-fed nodes take milliseconds to settle, and their current meanwhile is nA."""
    # reltol 1e-5: same currents to 5 digits as 1e-6 (checked at tt 27 C), ~30 % faster
    d = _head(corner, temp, dut, f"ls-static {dut.label} {corner} VDDL={vddl}", MC_OPTIONS)
    for s, (v0, v1) in ((0, (vddl, 0.0)), (1, (0.0, vddl))):
        n = dict(A=f"as{s}", VDDL=f"vls{s}", VGND="0", VNB="0", VPB=f"vhs{s}", VPWR=f"vhs{s}",
                 X=f"xs{s}")
        d += (f"VHS{s} vhs{s} 0 {VDDH}\nVLS{s} vls{s} 0 {vddl}\n"
              f"VAS{s} as{s} 0 pwl(0 {v0} {TD} {v0} {TD + TEDGE} {v1})\n"
              + dut.instance(f"S{s}", n) + "\n" + LOAD.format(i=f"S{s}", o=f"xbs{s}", x=f"xs{s}"))
    d += f"VLD vld 0 {VDDH}\n"
    tend = TD + STATIC_REST
    c = [".control", "set noaskquit",
         "save v(xs0) v(xs1) i(vhs0) i(vls0) i(vhs1) i(vls1)",
         f"tran 1n {tend:.6g} 0 {STATIC_REST / 200:.6g}"]
    tq = tend - 1e-9
    c += [f"meas tran ihs0 find i(vhs0) at={tq:.6g}", f"meas tran ils0 find i(vls0) at={tq:.6g}",
          f"meas tran ihs1 find i(vhs1) at={tq:.6g}", f"meas tran ils1 find i(vls1) at={tq:.6g}",
          f"meas tran xs0v find v(xs0) at={tq:.6g}", f"meas tran xs1v find v(xs1) at={tq:.6g}",
          ".endc", ".end"]
    return d + "\n".join(_measured(c)) + "\n"


SENTINEL = 1e30


def _measured(lines: list[str]) -> list[str]:
    """Wrap `meas` lines: preset each result to a sentinel (a failed meas keeps it) and print
    it on its own line, which is the `name = value` form spice.run parses."""
    out = []
    for ln in lines:
        if ln.startswith("meas "):
            name = ln.split()[2]
            out += [f"let {name} = {SENTINEL:g}", ln, f"print {name}"]
        else:
            out.append(ln)
    return out


def _clean(v: dict) -> dict:
    return {k: (None if x is None or abs(x) >= SENTINEL / 10 else x) for k, x in v.items()}


def evaluate(v: dict, vddl: float) -> dict:
    """Turn raw measures into figures and the pass flag."""
    hi, lo = PASS_HI * VDDH, PASS_LO * VDDH
    vx = [v.get(f"vx{k}") for k in range(4)]
    swing = (all(x is not None for x in vx) and vx[0] >= hi and vx[1] <= lo
             and vx[2] >= hi and vx[3] <= lo)
    tdr, tdf = v.get("tdr"), v.get("tdf")
    ok = bool(swing and tdr and tdf and tdr > 0 and tdf > 0)
    r = dict(pass_=ok, vx_hi_min=min(vx[0] or 0, vx[2] or 0), vx_lo_max=max(vx[1] or 9, vx[3] or 9))
    r["tdr_ns"] = tdr * 1e9 if tdr else math.nan
    r["tdf_ns"] = tdf * 1e9 if tdf else math.nan
    r["td_ns"] = (r["tdr_ns"] + r["tdf_ns"]) / 2
    q = {k: v.get(k) for k in ("qhr", "qhf", "qlr", "qlf")}
    if None not in q.values():
        r["eh_r_fJ"] = -VDDH * q["qhr"] * 1e15
        r["eh_f_fJ"] = -VDDH * q["qhf"] * 1e15
        r["el_r_fJ"] = -vddl * q["qlr"] * 1e15
        r["el_f_fJ"] = -vddl * q["qlf"] * 1e15
        r["eh_fJ"] = (r["eh_r_fJ"] + r["eh_f_fJ"]) / 2
        r["el_fJ"] = (r["el_r_fJ"] + r["el_f_fJ"]) / 2
        r["e_fJ"] = r["eh_fJ"] + r["el_fJ"]
    r["ea_fJ"] = v["ea"] * 1e15 / 2 if v.get("ea") is not None else math.nan
    if all(v.get(k) is not None for k in ("ihs0", "ils0", "ihs1", "ils1")):
        # supply power of the resting copies 2 periods after their edge; reported only when
        # they hold the right output levels (a copy that failed to switch is not at rest)
        okst = (v.get("xs0v") is not None and v["xs0v"] <= lo and v.get("xs1v") is not None
                and v["xs1v"] >= hi)
        ps0 = -VDDH * v["ihs0"] - vddl * v["ils0"]
        ps1 = -VDDH * v["ihs1"] - vddl * v["ils1"]
        r["static_ok"] = okst
        r["ps0_pW"] = ps0 * 1e12 if okst else math.nan
        r["ps1_pW"] = ps1 * 1e12 if okst else math.nan
        r["ps_pW"] = (r["ps0_pW"] + r["ps1_pW"]) / 2
    return r


def _job(args):
    dut, corner, temp, vddl, maxstep, static, workdir = args
    t0 = time.time()
    try:
        v = spice.run(bench_deck(dut, corner, temp, vddl, maxstep, static), workdir,
                      name=f"{dut.label}_{corner}")
        if static:
            v.update(spice.run(static_deck(dut, corner, temp, vddl), workdir,
                               name=f"{dut.label}_{corner}_static"))
        r = evaluate(_clean(v), vddl)
    except spice.SpiceError as e:
        r = dict(pass_=False, error=str(e).splitlines()[0])
    r.update(dut=dut.label, corner=corner, temp=temp, vddl=vddl, maxstep_ns=maxstep * 1e9,
             runtime_s=round(time.time() - t0, 1))
    return r


def _pool_map(fn, items, jobs):
    if jobs <= 1 or len(items) <= 1:
        for it in items:
            yield fn(it)
        return
    with mp.get_context("fork").Pool(min(jobs, len(items))) as pool:
        yield from pool.imap_unordered(fn, items)


def _cname(corner: str, temp: float) -> str:
    return f"{corner}@{temp:g}"


def run_bench(cases, vddl=0.4, jobs=2, workroot="build/ls", maxstep=MAXSTEP, static=True,
              quiet=False):
    """cases: list of (Dut, model section, temperature). Rows come back in the order of cases."""
    items = [(d, c, t, vddl, maxstep, static,
              str(Path(workroot) / f"bench_{d.label}_{_cname(c, t)}_{vddl:g}_{maxstep * 1e9:g}ns"))
             for d, c, t in cases]
    order = {(d.label, c, t): i for i, (d, c, t) in enumerate(cases)}
    out = []
    for r in _pool_map(_job, items, jobs):
        if not quiet:
            tag = f"{r['dut']:>14} {_cname(r['corner'], r['temp']):>7} VDDL={r['vddl']:.3f}"
            if "error" in r:
                log(f"{tag} ERROR {r['error']}")
            else:
                log(f"{tag} {'PASS' if r['pass_'] else 'FAIL'} td={r['td_ns']:.2f} ns "
                    f"E={r.get('e_fJ', math.nan):.1f} fJ ({r['runtime_s']} s)")
        out.append(r)
    return sorted(out, key=lambda r: order[(r["dut"], r["corner"], r["temp"])])


# ----------------------------------------------------------------------------- minvddl
MINV_LO, MINV_HI, MINV_RES = 0.05, 1.2, 0.005


def _minvddl_job(args):
    """Bisection for the lowest VDDL that passes the ls-bench criterion (static copies off)."""
    dut, corner, temp, lo, hi, res, workdir = args
    t0 = time.time()
    def ok(v):
        return _job((dut, corner, temp, v, MAXSTEP, False, workdir))["pass_"]
    base = dict(dut=dut.label, corner=corner, temp=temp)
    if not ok(hi):
        return dict(base, minvddl=math.nan, sims=1, note=f"fails at {hi} V",
                    runtime_s=round(time.time() - t0, 1))
    n = 1
    while hi - lo > res:
        mid = round((lo + hi) / 2, 4)
        n += 1
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return dict(base, minvddl=hi, sims=n, note=f"fails at {lo:.4f} V, passes at {hi:.4f} V",
                runtime_s=round(time.time() - t0, 1))


def run_minvddl(cases, lo=MINV_LO, hi=MINV_HI, res=MINV_RES, jobs=2, workroot="build/ls"):
    items = [(d, c, t, lo, hi, res, str(Path(workroot) / f"minvddl_{d.label}_{_cname(c, t)}"))
             for d, c, t in cases]
    order = {(d.label, c, t): i for i, (d, c, t) in enumerate(cases)}
    out = []
    for r in _pool_map(_minvddl_job, items, jobs):
        log(f"minvddl {r['dut']:>14} {_cname(r['corner'], r['temp']):>7}: {r['minvddl']:.3f} V "
            f"({r['sims']} sims, {r['runtime_s']} s)")
        out.append(r)
    return sorted(out, key=lambda r: order[(r["dut"], r["corner"], r["temp"])])


# ----------------------------------------------------------------------------- Monte Carlo
def mc_deck(dut: Dut, vddl: float, n: int, seed: int, corner="tt_mm", temp=27.0,
            options: str = MC_OPTIONS) -> str:
    """n mismatch copies in one netlist, one period (rise at 1 us from the DC state, fall at
    6 us), each copy with its own supplies and load. Energy = one period / 2."""
    half = PERIOD / 2
    tend = TD + PERIOD
    d = _head(corner, temp, dut, f"mc {dut.label} VDDL={vddl} n={n} seed={seed}", options)
    d += (f"VLD vld 0 {VDDH}\n"
          f"VA a 0 pulse(0 {vddl} {TD} {TEDGE} {TEDGE} {half - TEDGE} {PERIOD})\n")
    saves = ["v(a)"]
    for i in range(n):
        nets = dict(A="a", VDDL=f"vl{i}", VGND="0", VNB="0", VPB=f"vh{i}", VPWR=f"vh{i}",
                    X=f"x{i}")
        d += (f"VH{i} vh{i} 0 {VDDH}\nVL{i} vl{i} 0 {vddl}\n" + dut.instance(f"D{i}", nets)
              + "\n" + LOAD.format(i=i, o=f"xb{i}", x=f"x{i}"))
        saves += [f"v(x{i})", f"i(vh{i})", f"i(vl{i})"]
    w0, w2 = TD - 50e-9, TD + PERIOD - 50e-9
    c = [".control", "set noaskquit", f"setseed {seed}", "reset",
         "save " + " ".join(saves), f"tran 0.1n {tend:.6g} 0 {MAXSTEP:.6g}"]
    for i in range(n):
        c += [f"meas tran tdr{i} trig v(a) val={vddl / 2} rise=1 targ v(x{i}) val={VDDH / 2} rise=1",
              f"meas tran tdf{i} trig v(a) val={vddl / 2} fall=1 targ v(x{i}) val={VDDH / 2} fall=1",
              f"meas tran vxh{i} find v(x{i}) at={TD + half - 10e-9:.6g}",
              f"meas tran vxl{i} find v(x{i}) at={TD + PERIOD - 10e-9:.6g}",
              f"meas tran qh{i} integ i(vh{i}) from={w0:.6g} to={w2:.6g}",
              f"meas tran ql{i} integ i(vl{i}) from={w0:.6g} to={w2:.6g}"]
    return d + "\n".join(_measured(c) + [".endc", ".end"]) + "\n"


def _mc_job(args):
    dut, vddl, n, seed, workdir = args[:5]
    options = args[5] if len(args) > 5 else MC_OPTIONS
    t0 = time.time()
    v = spice.run(mc_deck(dut, vddl, n, seed, options=options), workdir,
                  name=f"mc_{dut.label}_{vddl:g}_{seed}", timeout_s=7200)
    v = _clean(v)
    rows = []
    for i in range(n):
        tr, tf = v.get(f"tdr{i}"), v.get(f"tdf{i}")
        ok = (tr is not None and tf is not None and v.get(f"vxh{i}") is not None
              and v[f"vxh{i}"] >= PASS_HI * VDDH and v[f"vxl{i}"] <= PASS_LO * VDDH)
        eh = -VDDH * v[f"qh{i}"] / 2 * 1e15 if v.get(f"qh{i}") is not None else math.nan
        el = -vddl * v[f"ql{i}"] / 2 * 1e15 if v.get(f"ql{i}") is not None else math.nan
        rows.append(dict(dut=dut.label, vddl=vddl, seed=seed, copy=i, pass_=bool(ok),
                         tdr_ns=tr * 1e9 if tr else math.nan, tdf_ns=tf * 1e9 if tf else math.nan,
                         td_ns=(tr + tf) / 2 * 1e9 if (tr and tf) else math.nan,
                         eh_fJ=eh, el_fJ=el, e_fJ=eh + el))
    return rows, time.time() - t0


def run_mc(dut: Dut, vddl: float, runs=1000, batch=50, jobs=2, workroot="build/ls", seed0=1):
    nb = math.ceil(runs / batch)
    items = [(dut, vddl, min(batch, runs - k * batch), seed0 + k,
              str(Path(workroot) / f"mc_{dut.label}_{vddl:g}_{k}")) for k in range(nb)]
    rows = []
    done = 0
    for rr, dt in _pool_map(_mc_job, items, jobs):
        rows += rr
        done += 1
        log(f"mc {dut.label} VDDL={vddl}: batch {done}/{nb} ({len(rr)} copies, {dt:.0f} s)")
    return rows


def mc_check(dut: Dut, vddl: float, n=10, seed=999, workroot="build/ls", jobs=2) -> dict:
    """Same n copies (same seed) at MC_OPTIONS and at the full-accuracy OPTIONS: worst per-copy
    relative change of delay and energy, the justification for MC_OPTIONS."""
    items = [(dut, vddl, n, seed, str(Path(workroot) / f"mccheck_{dut.label}_{vddl:g}_{k}"), o)
             for k, o in enumerate((MC_OPTIONS, OPTIONS))]
    res = {}
    with mp.get_context("fork").Pool(min(2, max(1, jobs))) as pool:
        for k, (rows, dt) in enumerate(pool.map(_mc_job, items)):
            res[k] = rows
    a, b = res[0], res[1]
    def worst(key):
        ds = [abs(x[key] / y[key] - 1) for x, y in zip(a, b)
              if x["pass_"] and y["pass_"] and y[key] and not math.isnan(x[key] + y[key])]
        return max(ds) if ds else math.nan
    return dict(dut=dut.label, vddl=vddl, copies=n, td_max_rel=worst("td_ns"),
                e_max_rel=worst("e_fJ"), pass_same=sum(x["pass_"] == y["pass_"] for x, y in zip(a, b)))


def mc_stats(rows) -> dict:
    ok = [r for r in rows if r["pass_"] and not math.isnan(r["td_ns"])]
    def ms(key):
        xs = [r[key] for r in ok]
        if len(xs) < 2:
            return math.nan, math.nan
        m = sum(xs) / len(xs)
        s = math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))
        return m, s
    st = dict(n=len(rows), n_pass=len(ok))
    for k in ("td_ns", "e_fJ"):
        m, s = ms(k)
        st[k + "_mean"], st[k + "_sigma"], st[k + "_smu"] = m, s, s / m if m else math.nan
    return st


def histogram_png(rows_by_vddl: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=90)
    for vddl, rows in rows_by_vddl.items():
        ok = [r for r in rows if r["pass_"] and not math.isnan(r["td_ns"])]
        ax[0].hist([r["td_ns"] for r in ok], bins=40, alpha=0.6, label=f"VDDL {vddl} V")
        ax[1].hist([r["e_fJ"] for r in ok], bins=40, alpha=0.6, label=f"VDDL {vddl} V")
    from matplotlib.ticker import NullFormatter, ScalarFormatter
    ax[0].set_xscale("log")
    ax[0].xaxis.set_major_formatter(ScalarFormatter())
    ax[0].xaxis.set_minor_formatter(NullFormatter())
    tds = [r["td_ns"] for rows in rows_by_vddl.values() for r in rows
           if r["pass_"] and not math.isnan(r["td_ns"])]
    if tds:
        ticks = [t * 10 ** k for k in range(-1, 7) for t in (1, 2, 5)]
        ax[0].set_xticks([t for t in ticks if min(tds) / 1.5 <= t <= max(tds) * 1.5])
    ax[0].set_xlabel("delay, mean of rise and fall (ns, log)")
    ax[1].set_xlabel("energy / transition (fJ)")
    for a in ax:
        a.set_ylabel("runs"); a.legend(fontsize=7)
    name = next(iter(rows_by_vddl.values()))[0]["dut"] if rows_by_vddl else ""
    fig.suptitle(f"{name} Monte Carlo (tt_mm, 27 C)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------------------- CSV + report
def write_csv(rows, path: Path, fields=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = fields or list(dict.fromkeys(k for r in rows for k in r))
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def read_csv(path: Path):
    if not path.exists():
        return []
    with open(path) as f:
        return list(csv.DictReader(f))


def _f(x, fmt="{:.1f}"):
    try:
        v = float(x)
    except (TypeError, ValueError):
        return "-"
    return "-" if math.isnan(v) else fmt.format(v)


def _corner_label(c, t) -> str:
    return f"{c} {float(t):g} C"


def _is_true(x) -> bool:
    return str(x) == "True"


def write_report(outdir: Path = LSDIR, md: Path = REPORTS / "level-shifters.md") -> None:
    bench = read_csv(outdir / "bench.csv")
    conv = read_csv(outdir / "convergence.csv")
    mv = read_csv(outdir / "minvddl.csv")
    mcs = read_csv(outdir / "mc_summary.csv")
    meta = read_csv(outdir / "runtime.csv")
    main_c = {(c, float(t)) for c, t in CORNERS}
    L = ["# Level shifters: bench results", "",
         "Generated by `ostrack/lsbench.py` (`make ls-bench minvddl mc`); do not edit by hand. "
         "Circuits, sizing and the readings of the paper: `docs/level-shifters.md`. "
         "Netlists: `schematics/` (pre-layout) unless the netlist column says otherwise.", "",
         "**Conditions.** VDDH 1.8 V; 100 kHz square input from an ideal source at VDDL, 1 ns edges; "
         "load 20 minimum inverters at VDDH (n/p W 0.42 L 0.15 um, one m=20 pair) on their own supply; "
         "SKY130 `combined` models; `" + OPTIONS.replace(".options ", "") +
         f"`, max step {MAXSTEP * 1e9:g} ns; two periods simulated, figures from the second.", "",
         f"**Pass** (rail to rail): v(X) >= {PASS_HI:.0%} of VDDH ({PASS_HI * VDDH:.2f} V) at the end of "
         f"every high half period and <= {PASS_LO:.0%} ({PASS_LO * VDDH:.2f} V) at the end of every "
         "low one (10 ns before the next input edge, both periods), and both 50 % delays measured.", "",
         "**Figures.** Delay: 50 % of A (VDDL/2) to 50 % of X (0.9 V). Energy per transition: the "
         "shifter's supply charge over one full period x supply voltage / 2, VDDH and VDDL pins "
         "separately, E = E_H + E_L (the load inverters' own supply is not counted, the charge into "
         "their gates is). E_A: energy the ideal source puts into pin A (not in E). Static power: "
         "both supplies of two more copies (with the same load), 20 ms after their one input "
         "edge (one falls to A = 0, one rises to A = VDDL), from a transient; '-' if a copy "
         "rests in the wrong state. (Not a `.op`: the latch has more than one DC solution with "
         "the right output level and `.op` may pick a contending one; not 20 us after the edge "
         "either: at the cold corner diode-fed nodes settle for milliseconds, drawing nA.)", "",
         "**Corners.** The paper's corners are typical 27 C, slow n / fast p at -25 C and fast n / "
         "slow p at 125 C. In this kit those are the model sections **fs** @ -25 C and **sf** @ "
         "125 C: the parameters (and measured currents) of section `fs` are slow-n/fast-p, although "
         "the library's header comment names `sf` \"Slow N/Fast P\". The literal section names "
         "(sf @ -25 C, fs @ 125 C) are run for lssa_1 as well, marked *literal*.", ""]
    if bench:
        L += ["## ls-bench, VDDL 0.4 V -> VDDH 1.8 V", "",
              "| DUT | corner | pass | t_rise ns | t_fall ns | t_mean ns | E_H fJ | E_L fJ | E fJ | E_A fJ | P_stat A=0 pW | P_stat A=1 pW | netlist |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in bench:
            lit = "" if (r["corner"], float(r["temp"])) in main_c else " *literal*"
            L.append(f"| {r['dut']} | {_corner_label(r['corner'], r['temp'])}{lit} | "
                     f"{'PASS' if _is_true(r['pass_']) else '**FAIL**'} | {_f(r.get('tdr_ns'), '{:.1f}')} | "
                     f"{_f(r.get('tdf_ns'), '{:.1f}')} | {_f(r.get('td_ns'), '{:.1f}')} | "
                     f"{_f(r.get('eh_fJ'))} | {_f(r.get('el_fJ'), '{:.2f}')} | {_f(r.get('e_fJ'))} | "
                     f"{_f(r.get('ea_fJ'), '{:.2f}')} | {_f(r.get('ps0_pW'), '{:.3g}')} | "
                     f"{_f(r.get('ps1_pW'), '{:.3g}')} | {r.get('netlist', '')} |")
        L += ["", "Energy and delay of a FAIL row are what the simulation gave, not a valid figure.", ""]
    for sub in sorted(outdir.glob("pex_*")):
        pb = read_csv(sub / "bench.csv")
        if not pb:
            continue
        tn = sub.name[4:]
        L += [f"## ls-bench on the extracted layouts, template {tn} (`make ls-bench-pex`)", "",
              f"Magic PEX with R and C of `ostrack_{tn}__lssa_1` / `__lsdcvs_1` (the canonical netlists "
              "the Liberty is made from), same bench and pass rule as above, VDDL 0.4 V.", "",
              "| DUT | corner | pass | t_rise ns | t_fall ns | t_mean ns | E fJ | P_stat A=0 pW | P_stat A=1 pW |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in pb:
            L.append(f"| {r['dut']} | {_corner_label(r['corner'], r['temp'])} | "
                     f"{'PASS' if _is_true(r['pass_']) else '**FAIL**'} | {_f(r.get('tdr_ns'), '{:.1f}')} | "
                     f"{_f(r.get('tdf_ns'), '{:.1f}')} | {_f(r.get('td_ns'), '{:.1f}')} | {_f(r.get('e_fJ'))} | "
                     f"{_f(r.get('ps0_pW'), '{:.3g}')} | {_f(r.get('ps1_pW'), '{:.3g}')} |")
        L.append("")
    # side by side
    if bench:
        duts = list(dict.fromkeys(r["dut"] for r in bench))
        def get(d, c, t, k):
            r = next((r for r in bench if r["dut"] == d and r["corner"] == c and float(r["temp"]) == t), None)
            if not r:
                return "-"
            v = _f(r.get(k), "{:.3g}")
            return v if _is_true(r["pass_"]) or k.startswith("ps") else f"({v}, fails)"
        def allpass(d):
            rs = [r for r in bench if r["dut"] == d and (r["corner"], float(r["temp"])) in main_c]
            return f"{sum(_is_true(r['pass_']) for r in rs)}/{len(rs)}"
        def minv(d):
            rs = [r for r in mv if r["dut"] == d and (r["corner"], float(r["temp"])) in main_c]
            vals = [float(r["minvddl"]) for r in rs if r.get("minvddl") not in (None, "", "nan")]
            if not rs:
                return "-"
            worst = "> %g V" % MINV_HI if len(vals) < len(rs) else f"{max(vals):.3f} V"
            tt = next((r for r in rs if r["corner"] == "tt"), None)
            return f"{_f(tt['minvddl'], '{:.3f}') if tt else '-'} / {worst}"
        def mcv(d, k):
            r = next((r for r in mcs if r["dut"] == d and abs(float(r["vddl"]) - 0.3) < 1e-9), None)
            return _f(r[k], "{:.2f}") if r else "-"
        L += ["## Side by side (0.4 V -> 1.8 V)", "",
              "| | " + " | ".join(duts) + " | paper (180 nm, measured) |",
              "|---|" + "---|" * (len(duts) + 1),
              "| corners passed (paper's 3) | " + " | ".join(allpass(d) for d in duts) + " | - |",
              "| delay tt, ns | " + " | ".join(get(d, "tt", 27.0, "td_ns") for d in duts) + f" | {PAPER['delay_ns']} |",
              "| delay slow-n -25 C, ns | " + " | ".join(get(d, "fs", -25.0, "td_ns") for d in duts) + " | - |",
              "| energy/transition tt, fJ | " + " | ".join(get(d, "tt", 27.0, "e_fJ") for d in duts) + f" | {PAPER['energy_fJ']:.0f} (MC post-layout mean) |",
              "| static power tt (mean of A=0/1), pW | " + " | ".join(get(d, "tt", 27.0, "ps_pW") for d in duts) + f" | < {PAPER['static_pW']:.0f} |",
              "| min VDDL tt / worst corner | " + " | ".join(minv(d) for d in duts) + " | 0.096 V mean, 0.17 V worst chip |",
              "| MC sigma/mu delay @0.3 V | " + " | ".join(mcv(d, "td_ns_smu") for d in duts) + f" | {PAPER['mc_delay_sigma_mu']} |",
              "| MC sigma/mu energy @0.3 V | " + " | ".join(mcv(d, "e_fJ_smu") for d in duts) + f" | {PAPER['mc_energy_sigma_mu']} |",
              ""]
    comp = read_csv(outdir / "bench_compare.csv")
    if comp:
        L += ["## Comparison at higher VDDL (tt 27 C)", "",
              "At 0.4 V only lssa_1 converts at tt, so energies are compared where the others convert too.", "",
              "| VDDL V | DUT | pass | t_rise ns | t_fall ns | t_mean ns | E_H fJ | E_L fJ | E fJ | P_stat A=0 pW | P_stat A=1 pW |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in comp:
            L.append(f"| {r['vddl']} | {r['dut']} | {'PASS' if _is_true(r['pass_']) else '**FAIL**'} | "
                     f"{_f(r.get('tdr_ns'), '{:.1f}')} | {_f(r.get('tdf_ns'), '{:.1f}')} | "
                     f"{_f(r.get('td_ns'), '{:.1f}')} | {_f(r.get('eh_fJ'))} | {_f(r.get('el_fJ'), '{:.2f}')} | "
                     f"{_f(r.get('e_fJ'))} | {_f(r.get('ps0_pW'), '{:.3g}')} | {_f(r.get('ps1_pW'), '{:.3g}')} |")
        L.append("")
    if conv:
        L += ["### Convergence (max step 20 ns vs 2 ns)", "",
              "| DUT | corner | max step ns | t_rise ns | t_fall ns | E fJ | P_stat pW |", "|---|---|---|---|---|---|---|"]
        for r in conv:
            L.append(f"| {r['dut']} | {_corner_label(r['corner'], r['temp'])} | {_f(r['maxstep_ns'], '{:g}')} | "
                     f"{_f(r.get('tdr_ns'), '{:.3f}')} | {_f(r.get('tdf_ns'), '{:.3f}')} | "
                     f"{_f(r.get('e_fJ'), '{:.3f}')} | {_f(r.get('ps_pW'), '{:.4g}')} |")
        if len(conv) >= 2:
            a, b = conv[0], conv[1]
            def pc(k):
                try:
                    return f"{100 * (float(b[k]) / float(a[k]) - 1):+.2f} %"
                except (ValueError, ZeroDivisionError):
                    return "n/a"
            L += ["", f"A 10x smaller maximum step changes t_rise by {pc('tdr_ns')}, t_fall by "
                  f"{pc('tdf_ns')} and E by {pc('e_fJ')}."]
        L.append("")
    if mv:
        cs = list(dict.fromkeys((r["corner"], float(r["temp"])) for r in mv))
        L += ["## Minimum VDDL (100 kHz, ls-bench pass criterion)", "",
              f"Bisection between {MINV_LO} V and {MINV_HI} V to {MINV_RES * 1e3:g} mV; the value is the "
              "lowest VDDL that passed the rail-to-rail criterion above (so the delay also fits in the "
              "5 us half period). Assumes pass/fail is monotonic in VDDL between the bounds.", "",
              "| DUT | " + " | ".join(_corner_label(c, t) + ("" if (c, t) in main_c else " *literal*") for c, t in cs) + " |",
              "|---|" + "---|" * len(cs)]
        for d in dict.fromkeys(r["dut"] for r in mv):
            cells = []
            for c, t in cs:
                r = next((r for r in mv if r["dut"] == d and r["corner"] == c and float(r["temp"]) == t), None)
                cells.append(("fails at %g V" % MINV_HI if r and r["minvddl"] in ("nan", "") else
                              _f(r["minvddl"], "{:.3f} V")) if r else "-")
            L.append(f"| {d} | " + " | ".join(cells) + " |")
        L += ["", f"Paper (measured, 10 chips, typical conditions): 96 mV mean, {PAPER['minvddl_V']} V worst.", ""]
    if mcs:
        L += ["## Monte Carlo, local mismatch (tt_mm, MC_MM_SWITCH=1), 27 C", "",
              "Each run is one copy of the shifter (every finger draws its own mismatch) with its own "
              "supplies and load, many copies per netlist; one period from the DC state (rise from a long "
              "low state, fall after 5 us high). Statistics over the runs that pass the rail-to-rail "
              "criterion.", "",
              "| DUT | VDDL V | runs | pass | delay mean ns | delay sigma/mu | E mean fJ | E sigma/mu | wall s |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in mcs:
            L.append(f"| {r['dut']} | {r['vddl']} | {r['n']} | {r['n_pass']} | {_f(r['td_ns_mean'], '{:.1f}')} | "
                     f"{_f(r['td_ns_smu'], '{:.3f}')} | {_f(r['e_fJ_mean'])} | {_f(r['e_fJ_smu'], '{:.3f}')} | "
                     f"{r.get('runtime_s', '')} |")
        chk = read_csv(outdir / "mc_check.csv")
        if chk:
            L += ["", "MC decks use reltol 1e-5 (many copies per netlist); the same 10 copies re-run "
                  "at the bench's reltol 1e-6 change by at most: " + "; ".join(
                      f"VDDL {c['vddl']} V: delay {100 * float(c['td_max_rel']):.2f} %, energy "
                      f"{100 * float(c['e_max_rel']):.2f} %" for c in chk) + "."]
        L += ["", f"Paper (4000 runs, VDDL 0.3 V): sigma/mu {PAPER['mc_delay_sigma_mu']} (delay), "
              f"{PAPER['mc_energy_sigma_mu']} (energy).", "", "![MC histogram](ls/mc_hist.png)", ""]
    if meta:
        L += ["## Runtimes", "", "| target | wall s | jobs | host cores |", "|---|---|---|---|"]
        for r in meta:
            L.append(f"| {r['target']} | {r['wall_s']} | {r['jobs']} | {r['cores']} |")
        L += ["", "Measured on a shared host (other jobs running); CI has 2 cores.", ""]
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(L) + "\n")
    log(f"wrote {md}")


def _record_runtime(outdir: Path, target: str, wall: float, jobs: int):
    p = outdir / "runtime.csv"
    rows = [r for r in read_csv(p) if r["target"] != target]
    rows.append(dict(target=target, wall_s=f"{wall:.0f}", jobs=jobs, cores=os.cpu_count()))
    write_csv(rows, p, ["target", "wall_s", "jobs", "cores"])


# ----------------------------------------------------------------------------- CLI
def pex_duts(template: str, build: Path = Path("build"), jobs: int = 2) -> list[Dut]:
    """Both shifters of a built library as DUTs, from Magic PEX (R and C) in the canonical form
    the Liberty is made from (build/<lib>/ls_pex/net/)."""
    from . import libchar, templates
    t = templates.load(template)
    names = {t.cell_name(*k.rsplit("_", 1)): k for k in ("lssa_1", "lsdcvs_1")}
    nets = libchar.extract(t, build, jobs, names=names, sub="ls_pex")
    return [load_dut(nets[n], n, label=k) for n, k in names.items()]


def _parse_duts(a) -> list[Dut]:
    if a.pex:
        return pex_duts(a.pex, jobs=a.jobs)
    if a.dut:
        out = []
        for spec in a.dut:   # FILE:SUBCKT[:P1,P2,...]
            parts = spec.split(":")
            ports = parts[2].split(",") if len(parts) > 2 else None
            out.append(load_dut(parts[0], parts[1], ports))
        if a.kit:
            out.append(load_dut(kit_netlist(), KIT_CELL, label="kit_lsbuf_lh"))
        return out
    return default_duts(a.netlist_dir, kit=a.kit, paper=not a.no_paper)


def _parse_corners(spec: str | None):
    if not spec:
        return CORNERS
    out = []
    for c in spec.split(","):
        sec, _, t = c.partition("@")
        if not t:
            raise SystemExit(f"corner {c!r}: write SECTION@TEMP, e.g. fs@-25")
        out.append((sec, float(t)))
    return tuple(out)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ostrack.lsbench",
                                description="Level-shifter benches (see module docstring).")
    p.add_argument("target", choices=("ls-bench", "minvddl", "mc", "report"))
    p.add_argument("--netlist-dir", default=os.environ.get("LS_NETLIST_DIR", "schematics"),
                   help="holds lssa_1.cdl, lsdcvs_1.cdl (and paper/lssa_paper.cdl)")
    p.add_argument("--dut", action="append", help="FILE:SUBCKT[:PORT,PORT,...] (repeatable; "
                   "the first is the primary DUT); default: lssa_1, lsdcvs_1, lssa_paper")
    p.add_argument("--pex", metavar="TEMPLATE", help="bench both shifters of that built library from "
                   "their Magic PEX netlists (R and C); CSVs into <out>/pex_<TEMPLATE>/")
    p.add_argument("--no-kit", dest="kit", action="store_false", help="skip the kit's lsbuf_lh")
    p.add_argument("--no-paper", action="store_true", help="skip the paper-size mapping")
    p.add_argument("--no-literal", dest="literal", action="store_false",
                   help="skip the literal sf@-25 / fs@125 corners for the primary DUT")
    p.add_argument("--vddl", type=float, nargs="+", default=None)
    p.add_argument("--corners", default=None, help="SECTION@TEMP,... (default tt@27,fs@-25,sf@125)")
    p.add_argument("--jobs", "-j", type=int, default=min(2, os.cpu_count() or 1))
    p.add_argument("--runs", type=int, default=1000, help="mc: runs per VDDL")
    p.add_argument("--batch", type=int, default=50, help="mc: copies per netlist")
    p.add_argument("--no-convergence", dest="conv", action="store_false")
    p.add_argument("--compare-vddl", type=float, nargs="*", default=[0.6, 0.9],
                   help="ls-bench: extra tt-only runs of every DUT at these VDDL, for a side-by-side "
                   "where the plain DCVS and the kit cell also convert")
    p.add_argument("--out", default=str(LSDIR), help="CSV/PNG dir; the .md goes one level up")
    p.add_argument("--work", default="build/ls")
    a = p.parse_args(argv)
    out = Path(a.out)
    md = out.parent / "level-shifters.md"
    if a.pex:   # a sub-folder of the report's CSVs; the report itself stays one level up
        md, report_dir, out = out.parent / "level-shifters.md", out, out / f"pex_{a.pex}"
        a.kit, a.literal, a.conv, a.compare_vddl = False, False, False, []
    else:
        report_dir = out
    out.mkdir(parents=True, exist_ok=True)
    corners = _parse_corners(a.corners)
    t0 = time.time()
    if a.target == "report":
        runs = read_csv(out / "mc_runs.csv")
        if runs:   # redraw the histogram from the stored runs
            by: dict = {}
            for r in runs:
                r2 = dict(r, pass_=_is_true(r["pass_"]), td_ns=float(r["td_ns"]), e_fJ=float(r["e_fJ"]))
                by.setdefault(float(r["vddl"]), []).append(r2)
            histogram_png(by, out / "mc_hist.png")
        write_report(out, md)
        return 0
    duts = _parse_duts(a)
    for d in duts:
        log(f"DUT {d.label}: {d.subckt} from {d.path}, ports {' '.join(d.ports)}")
    cases = [(d, c, t) for d in duts for c, t in corners]
    if a.literal and not a.corners:
        cases += [(duts[0], c, t) for c, t in LITERAL]
    rc = 0
    if a.target == "ls-bench":
        vddl = (a.vddl or [0.4])[0]
        rows = run_bench(cases, vddl, a.jobs, a.work)
        for r in rows:
            r["netlist"] = next(d.path.name for d in duts if d.label == r["dut"])
        write_csv(rows, out / "bench.csv")
        if a.conv:
            log(f"convergence: {duts[0].label} tt@27, max step {MAXSTEP * 1e9:g} ns -> {MAXSTEP * 1e8:g} ns")
            conv = run_bench([(duts[0], "tt", 27.0)], vddl, a.jobs, a.work, maxstep=MAXSTEP / 10)
            base = [r for r in rows if r["dut"] == duts[0].label and r["corner"] == "tt"]
            write_csv(base + conv, out / "convergence.csv")
        if a.compare_vddl:
            comp = []
            for v in a.compare_vddl:
                log(f"comparison at tt@27, VDDL {v} V")
                comp += run_bench([(d, "tt", 27.0) for d in duts], v, a.jobs, a.work)
            write_csv(comp, out / "bench_compare.csv")
        prim = [r for r in rows if r["dut"] == duts[0].label and (r["corner"], r["temp"]) in corners]
        rc = 0 if all(r["pass_"] for r in prim) else 1
    elif a.target == "minvddl":
        rows = run_minvddl(cases, jobs=a.jobs, workroot=a.work)
        write_csv(rows, out / "minvddl.csv")
    elif a.target == "mc":
        dut = duts[0]
        allrows, summ, checks = {}, [], []
        for vddl in (a.vddl or [0.3, 0.4]):
            t1 = time.time()
            rows = run_mc(dut, vddl, a.runs, a.batch, a.jobs, a.work)
            allrows[vddl] = rows
            st = mc_stats(rows)
            st.update(dut=dut.label, vddl=vddl, runtime_s=round(time.time() - t1))
            summ.append(st)
            chk = mc_check(dut, vddl, workroot=a.work, jobs=a.jobs)
            checks.append(chk)
            log(f"mc check VDDL={vddl}: reltol 1e-5 vs 1e-6 on {chk['copies']} copies: delay "
                f"max {100 * chk['td_max_rel']:.2f} %, energy max {100 * chk['e_max_rel']:.2f} %")
            log(f"mc {dut.label} VDDL={vddl}: {st['n_pass']}/{st['n']} pass, delay "
                f"{st['td_ns_mean']:.2f} ns s/m {st['td_ns_smu']:.3f}, E {st['e_fJ_mean']:.1f} fJ "
                f"s/m {st['e_fJ_smu']:.3f} ({st['runtime_s']} s)")
        write_csv([r for rs in allrows.values() for r in rs], out / "mc_runs.csv")
        write_csv(summ, out / "mc_summary.csv")
        write_csv(checks, out / "mc_check.csv")
        histogram_png(allrows, out / "mc_hist.png")
    _record_runtime(out, a.target, time.time() - t0, a.jobs)
    write_report(report_dir, md)
    log(f"{a.target} done in {time.time() - t0:.0f} s")
    return rc


if __name__ == "__main__":
    sys.exit(main())
