"""Level-shifter benches: ls-bench (delay / energy / static power), minvddl, mc, ls-corners
(the spec targets' corner sweep), dcvs-limit.

Netlist sources: `schematic` (schematics/, plus the paper mapping and the kit's lsbuf_lh) and
each template, whose lssa_1 / lsdcvs_1 are the Magic PEX (R and C) in the canonical form the
Liberty is made from. CSVs: reports/ls/ (schematic), reports/ls/pex_<t>/ (extracted); the
report's headline uses the extracted figures. ls-bench exits non-zero unless the extracted
lssa_1 passes at the paper's three corners on every template benched.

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

The numbers the spec holds come from spec.yaml: VDDH, the period and the pass fractions
(`bounds.ls_bench`), the paper's and literal corners (`bounds.ls_bench.corners`,
`literal_corners`: named `corners`), the MC seeds (`seeds.mc`, `seeds.mc_check`), the study
corners (`studies.ls_bench`, `ls_mc`, `ls_corners`, `dcvs_limit`) and the sweep's corners
(`targets`). Every simulation goes through `ostrack.spice.run`.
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

from . import spec, spice

# Bench conditions, pass bounds and corners come from spec.yaml (`bounds.ls_bench`, `corners`,
# `seeds`, `studies.ls_*`, `targets`); nothing here repeats a number the spec holds.
_LS = spec.get("bounds.ls_bench")
# VDDH: the VPWR of the paper corners (every level-shifter corner must have the same, spec_corner)
VDDH = spec.corner(_LS["corners"][0]).vpwr_v
PERIOD = float(_LS["period_s"])
TD = 1e-6              # first A rise
TEDGE = 1e-9           # input rise/fall time
PASS_HI = float(spec.get("bounds.swing_frac"))     # X high >= PASS_HI x VDDH, low <= PASS_LO x VDDH
PASS_LO = round(1.0 - PASS_HI, 12)


def spec_corner(name: str) -> tuple[str, float]:
    """(kit model section, temperature) of a level-shifter corner of the spec; its VPWR must be
    the bench's VDDH (the paper corners' vpwr_v)."""
    c = spec.corner(name)
    if c.vddl_v is None or abs(c.vpwr_v - VDDH) > 1e-9:
        raise spec.SpecError(f"{spec.path()}: corners.{name}: a level-shifter corner needs vddl_v and "
                             f"vpwr_v = the paper corners' ({VDDH} V), got {c.vpwr_v} / {c.vddl_v}")
    return c.section, c.temp_c


def spec_vddl(names) -> float:
    """The one VDDL of a set of spec corners (they must agree)."""
    vs = {spec.corner(n).vddl_v for n in names}
    if len(vs) != 1:
        raise spec.SpecError(f"{spec.path()}: corners {', '.join(names)}: want one vddl_v, got {sorted(vs)}")
    return float(vs.pop())


# Corners are (kit model section, temperature). The paper's worst case is slow n-MOS / fast p-MOS at
# -25 C and its opposite fast n / slow p at hot. In this kit's `combined` (and legacy ngspice)
# library the parameters of section `fs` are the slow-n / fast-p ones (nfet vth0 +27 mV, u0 -5 %;
# pfet |vth0| -37 mV, u0 +10 %) although the file's header comment calls `sf` "Slow N/Fast P"; the
# measured currents agree with the parameters (nfet_01v8 at VGS = 0.4 V: sf 8.3 nA, tt 1.6 nA,
# fs 0.30 nA per um at 27 C). So the paper's corners (bounds.ls_bench.corners) use sections fs
# (cold) and sf (hot). The literal section names (bounds.ls_bench.literal_corners) are run too,
# for the primary DUT ("LITERAL").
CORNER_NAMES = tuple(_LS["corners"])
CORNERS = tuple(spec_corner(n) for n in CORNER_NAMES)
LITERAL = tuple(spec_corner(n) for n in _LS["literal_corners"])
VDDL = spec_vddl(CORNER_NAMES + tuple(_LS["literal_corners"]))    # the bench's input level
# the report's headline columns and the reference runs (convergence, higher-VDDL comparison)
_ST = spec.get("studies.ls_bench")
TT = spec_corner(_ST["headline"]["tt"])
SLOW = spec_corner(_ST["headline"]["slow"])
COMPARE_VDDL = tuple(float(v) for v in _ST["compare_vddl_v"])
# Monte Carlo: local mismatch on the `_mm` section of one corner, at these VDDLs; seeds from the spec
_MC = spec.get("studies.ls_mc")
MC_CORNER = spec_corner(_MC["corner"])
MC_VDDL = tuple(float(v) for v in _MC["vddl_v"])
MC_SEED = spec.seed("mc")             # batch k uses MC_SEED + k
MC_CHECK_SEED = spec.seed("mc_check")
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
SCHEMATIC = "schematic"   # source of the hand-written netlists; a template name means its PEX
LSDIR = REPORTS / "ls"

# paper figures (Lanuzza et al., 0.4 V -> 1.8 V, measured / MC post-layout)
PAPER = {"delay_ns": 31.7, "energy_fJ": 173.0, "static_pW": 60.0, "minvddl_V": 0.17,
         "mc_delay_sigma_mu": 0.21, "mc_energy_sigma_mu": 0.26, "mc_vddl_V": 0.3}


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
    source: str = "schematic"     # SCHEMATIC or the template whose extracted netlist this is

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
             label: str | None = None, source: str = "schematic") -> Dut:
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
    return Dut(label or subckt, path, subckt, roles, text, source)


def input_inverter_node(dut: Dut) -> str | None:
    """The output node of the DUT's VDDL input inverter (AN in the schematics): the other
    terminal of the PMOS whose gate is A and whose source or drain is VDDL. In a PEX netlist a
    net is split by its resistors into `net.tN` terminals; the PMOS's own terminal is returned."""
    lines = _logical_lines(dut.text)
    head = next((l.split() for l in lines if l.lower().startswith(".subckt ") and l.split()[1] == dut.subckt), None)
    if head is None:
        return None
    names = [x for x in head[2:] if "=" not in x]
    port = {r: n.lower() for r, n in zip(dut.ports, names)}
    base = lambda n: n.split(".")[0].lower()
    inside, found = False, []
    for l in lines:
        tok = l.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == dut.subckt
        elif inside and tok[0][:1].upper() == "X" and len(tok) >= 6 and "pfet" in tok[5].lower():
            d, g, s = tok[1], tok[2], tok[3]
            if base(g) == port.get("A") and port.get("VDDL") in (base(d), base(s)):
                found.append(s if base(d) == port["VDDL"] else d)
    return found[0] if len(found) == 1 else None


def kit_netlist() -> Path:
    from .views.lef import kit_spice
    return kit_spice()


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
               static: bool = True, probe: str | None = None) -> str:
    """Two periods of the 100 kHz input; measurements are on the second period. `probe`: an
    internal node of the DUT (e.g. the VDDL inverter's output, `input_inverter_node`) whose
    voltage is also read at the end of every half period (for the failure notes; the saved
    vector does not change the solution)."""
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
    if probe:
        c[2] += f" v(xdut.{probe.lower()})"
        c += [f"meas tran vp{k} find v(xdut.{probe.lower()}) at={t - 10e-9:.6g}" for k, t in enumerate(ends)]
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
    dut, corner, temp, vddl, maxstep, static, workdir = args[:7]
    probe = args[7] if len(args) > 7 else None
    t0 = time.time()
    try:
        v = spice.run(bench_deck(dut, corner, temp, vddl, maxstep, static, probe), workdir,
                      name=f"{dut.label}_{corner}")
        if static:
            v.update(spice.run(static_deck(dut, corner, temp, vddl), workdir,
                               name=f"{dut.label}_{corner}_static"))
        r = evaluate(_clean(v), vddl)
        if probe:
            r["probe"] = probe
            r.update({f"vp{k}": _clean(v).get(f"vp{k}") for k in range(4)})
    except spice.SpiceError as e:
        r = dict(pass_=False, error=str(e).splitlines()[0])
    r.update(dut=dut.label, source=dut.source, corner=corner, temp=temp, vddl=vddl,
             maxstep_ns=maxstep * 1e9, runtime_s=round(time.time() - t0, 1), netlist=dut.path.name)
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


def _tag(dut: Dut) -> str:
    return dut.label if dut.source == SCHEMATIC else f"{dut.label}[{dut.source}]"


def run_bench(cases, vddl=VDDL, jobs=2, workroot="build/ls", maxstep=MAXSTEP, static=True,
              quiet=False, probe=False):
    """cases: (Dut, model section, temperature) or (Dut, section, temperature, VDDL, max
    step); the last two default to vddl / maxstep. Rows come back in the order of cases.
    probe: also read the VDDL input inverter's output of each DUT (failure notes)."""
    full = [tuple(c) + (vddl, maxstep)[len(c) - 3:] for c in cases]
    items = [(d, c, t, v, ms, static,
              str(Path(workroot) / d.source / f"bench_{d.label}_{_cname(c, t)}_{v:g}_{ms * 1e9:g}ns"))
             + ((input_inverter_node(d),) if probe else ())
             for d, c, t, v, ms in full]
    order = {(d.source, d.label, c, t, v, ms * 1e9): i for i, (d, c, t, v, ms) in enumerate(full)}
    out = []
    t0 = time.time()
    for r in _pool_map(_job, items, jobs):
        if not quiet:
            tag = (f"[{len(out) + 1}/{len(items)}] {r['dut']:>10} {r['source']:>9} "
                   f"{_cname(r['corner'], r['temp']):>7} VDDL={r['vddl']:.3f}")
            if "error" in r:
                log(f"{tag} ERROR {r['error']}")
            else:
                el = time.time() - t0
                log(f"{tag} {'PASS' if r['pass_'] else 'FAIL'} td={r['td_ns']:.2f} ns "
                    f"E={r.get('e_fJ', math.nan):.1f} fJ ({r['runtime_s']} s; {el:.0f} s in, "
                    f"~{el / (len(out) + 1) * (len(items) - len(out) - 1):.0f} s to go)")
        out.append(r)
    return sorted(out, key=lambda r: order[(r["source"], r["dut"], r["corner"], r["temp"],
                                            r["vddl"], r["maxstep_ns"])])


# ---- issue 37: the bench's level bound (PASS_HI / PASS_LO, bounds.swing_frac) one step past and
# one step inside. make ls-bench is not in CI, so this is CI's only run of evaluate. A
# behavioural buffer with lssa_1's ports gives X = hi x VPWR after A rises, lo x VPWR after it
# falls, through a resistor; each case goes the ls-bench way (run_bench: bench_deck, spice.run,
# evaluate) at the tt headline corner. evaluate reads X at the end of each half period of both
# periods, so a past level is set in one period at a time (the other inside): inside, and
# hi_past / lo_past in period 1 or 2; a comparison dropped for one period shows too.
LEVEL_PAIR_CLASSES = ("ls_level_hi_just_past", "ls_level_lo_just_past")
LEVEL_PAIR_STEP_V = 1e-3   # as the PEX pair: 1 mV; gear, reltol 1e-6 and a resistor settle X to uV
LEVEL_PAIR_R_OHM = 1e3     # output resistance: into the 20-inverter load tau is tens of ps, a half period us
LEVEL_PAIR_SPLIT = TD + PERIOD   # period 2's A rise: period 1's levels are read before it, 2's after


def level_pair_cases(tmp) -> dict:
    """{class: dict(check, cell, caught, detail)} for LEVEL_PAIR_CLASSES; caught = the inside
    case passes and the case past in period 1 and the one past in period 2 both fail, each with
    both 50 % delays measured (so on its level). Raises when a case did not run."""
    tmp = Path(tmp)
    tmp.mkdir(parents=True, exist_ok=True)
    # the bound and the rail straight from the spec, not PASS_HI / VDDH: those are what the
    # pair has to catch drifting
    sf = float(spec.get("bounds.swing_frac"))
    vddh = spec.corner(_LS["corners"][0]).vpwr_v
    d = LEVEL_PAIR_STEP_V / vddh
    ok, hi_past, lo_past = (sf + d, 1 - sf - d), (sf - d, 1 - sf - d), (sf + d, 1 - sf + d)
    levels = {"inside": (ok, ok), "hi_past_1": (hi_past, ok), "hi_past_2": (ok, hi_past),
              "lo_past_1": (lo_past, ok), "lo_past_2": (ok, lo_past)}     # (hi, lo) in periods 1, 2
    ports = _subckts(spec.ROOT / "schematics" / "lssa_1.cdl")["lssa_1"][0]
    duts = []
    for c, ((h1, l1), (h2, l2)) in levels.items():
        p, ts = tmp / f"lvl_{c}.spice", f"{LEVEL_PAIR_SPLIT:.6g}"
        p.write_text(f".subckt lvlpair_{c} {' '.join(ports)}\n"
                     f"B1 xi VGND V = V(A,VGND) > V(VDDL,VGND)/2 ? (time < {ts} ? {h1!r} : {h2!r})*V(VPWR,VGND)"
                     f" : (time < {ts} ? {l1!r} : {l2!r})*V(VPWR,VGND)\n"
                     f"R1 xi X {LEVEL_PAIR_R_OHM:g}\n.ends lvlpair_{c}\n")
        duts.append(load_dut(p, f"lvlpair_{c}", label=f"lvlpair_{c}"))
    rows = {}
    for r in run_bench([(dut, *TT) for dut in duts], jobs=2, workroot=str(tmp), static=False, quiet=True):
        if "error" in r or not (r["tdr_ns"] > 0 and r["tdf_ns"] > 0):
            raise RuntimeError(f"level pair {r['dut']}: the bench did not run: {r.get('error', r)}")
        rows[r["dut"].removeprefix("lvlpair_")] = r

    def text(c):
        r = rows[c]
        return (f"{c} (X high min {r['vx_hi_min']:.4f} V, low max {r['vx_lo_max']:.4f} V -> "
                f"{'PASS' if r['pass_'] else 'FAIL'})")
    out = {}
    for cls, side in zip(LEVEL_PAIR_CLASSES, ("hi", "lo")):
        past = [f"{side}_past_1", f"{side}_past_2"]
        out[cls] = dict(check=f"ls-bench evaluate ({_cname(*TT)}, bounds.swing_frac {sf:g}, VDDH {vddh:g} V)",
                        cell="lssa_1 ports (behavioural)",
                        caught=bool(rows["inside"]["pass_"] and not any(rows[c]["pass_"] for c in past)),
                        detail=f"bound: high >= {sf * vddh:.4f} V, low <= {(1 - sf) * vddh:.4f} V; "
                               f"inside: {text('inside')}; past (one period each): "
                               + ", ".join(text(c) for c in past))
    return out

# ----------------------------------------------------------------------------- minvddl
MINV_LO, MINV_HI, MINV_RES = 0.05, 1.2, 0.005


def _minvddl_job(args):
    """Bisection for the lowest VDDL that passes the ls-bench criterion (static copies off)."""
    dut, corner, temp, lo, hi, res, workdir = args
    t0 = time.time()
    def ok(v):
        return _job((dut, corner, temp, v, MAXSTEP, False, workdir))["pass_"]
    base = dict(dut=dut.label, source=dut.source, corner=corner, temp=temp, res_V=res)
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
    items = [(d, c, t, lo, hi, res, str(Path(workroot) / d.source / f"minvddl_{d.label}_{_cname(c, t)}"))
             for d, c, t in cases]
    order = {(d.source, d.label, c, t): i for i, (d, c, t) in enumerate(cases)}
    out = []
    t0 = time.time()
    for r in _pool_map(_minvddl_job, items, jobs):
        out.append(r)
        log(f"[{len(out)}/{len(items)}] minvddl {r['dut']:>10} {r['source']:>9} "
            f"{_cname(r['corner'], r['temp']):>7}: {r['minvddl']:.3f} V ({r['sims']} sims, "
            f"{r['runtime_s']} s; {time.time() - t0:.0f} s in)")
    return sorted(out, key=lambda r: order[(r["source"], r["dut"], r["corner"], r["temp"])])


# ----------------------------------------------------------------------------- Monte Carlo
def mc_deck(dut: Dut, vddl: float, n: int, seed: int, corner=MC_CORNER[0] + "_mm", temp=MC_CORNER[1],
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
        rows.append(dict(dut=dut.label, source=dut.source, vddl=vddl, seed=seed, copy=i, pass_=bool(ok),
                         tdr_ns=tr * 1e9 if tr else math.nan, tdf_ns=tf * 1e9 if tf else math.nan,
                         td_ns=(tr + tf) / 2 * 1e9 if (tr and tf) else math.nan,
                         eh_fJ=eh, el_fJ=el, e_fJ=eh + el))
    return rows, time.time() - t0


def run_mc_many(sets, runs=1000, jobs=2, workroot="build/ls", seed0=MC_SEED):
    """sets: [(Dut, VDDL, copies per netlist)]. All batches of all sets share one pool.
    Returns {(source, VDDL): (rows, wall s, CPU s)}; progress with an ETA per batch."""
    items = []
    for dut, vddl, batch in sets:
        nb = math.ceil(runs / batch)
        items += [(dut, vddl, min(batch, runs - k * batch), seed0 + k,
                   str(Path(workroot) / dut.source / f"mc_{dut.label}_{vddl:g}_{k}")) for k in range(nb)]
    res: dict = {(d.source, v): ([], 0.0, 0.0) for d, v, _ in sets}
    t0, done, runs_done, total = time.time(), 0, 0, sum(it[2] for it in items)
    for rr, dt in _pool_map(_mc_job, items, jobs):
        key = (rr[0]["source"], rr[0]["vddl"])
        rows, _, cpu = res[key]
        rows += rr
        res[key] = (rows, time.time() - t0, cpu + dt)
        done += 1
        runs_done += len(rr)
        el = time.time() - t0
        log(f"mc [{done}/{len(items)}] {rr[0]['dut']}[{key[0]}] VDDL={key[1]}: {len(rr)} copies in "
            f"{dt:.0f} s ({dt / len(rr):.2f} s/run); {runs_done}/{total} runs, {el:.0f} s in, "
            f"~{el / runs_done * (total - runs_done):.0f} s to go")
    return res


def run_mc(dut: Dut, vddl: float, runs=1000, batch=50, jobs=2, workroot="build/ls", seed0=MC_SEED):
    return run_mc_many([(dut, vddl, batch)], runs, jobs, workroot, seed0)[(dut.source, vddl)][0]


def mc_check_many(sets, n=10, seed=MC_CHECK_SEED, workroot="build/ls", jobs=2) -> list:
    """Per (Dut, VDDL): the same n copies (same seed) at MC_OPTIONS and at the full-accuracy
    OPTIONS; worst per-copy relative change of delay and energy, the justification for
    MC_OPTIONS (checked on every MC run, on each netlist source)."""
    items = [(dut, vddl, n, seed, str(Path(workroot) / dut.source / f"mccheck_{dut.label}_{vddl:g}_{k}"), o)
             for dut, vddl in sets for k, o in enumerate((MC_OPTIONS, OPTIONS))]
    got: dict = {}
    for rows, dt in _pool_map(_mc_job_check, items, jobs):
        got[rows[0]] = rows[1]
        log(f"mc check [{len(got)}/{len(items)}] {rows[0][0]} VDDL={rows[0][1]} "
            f"{'reltol 1e-6' if rows[0][2] else 'MC options'} ({dt:.0f} s)")
    out = []
    for dut, vddl in sets:
        a, b = got[(dut.source, vddl, 0)], got[(dut.source, vddl, 1)]
        def worst(key):
            ds = [abs(x[key] / y[key] - 1) for x, y in zip(a, b)
                  if x["pass_"] and y["pass_"] and y[key] and not math.isnan(x[key] + y[key])]
            return max(ds) if ds else math.nan
        out.append(dict(dut=dut.label, source=dut.source, vddl=vddl, copies=n, td_max_rel=worst("td_ns"),
                        e_max_rel=worst("e_fJ"), pass_same=sum(x["pass_"] == y["pass_"] for x, y in zip(a, b))))
    return out


def _mc_job_check(args):
    rows, dt = _mc_job(args)
    return ((args[0].source, args[1], int(args[5] == OPTIONS)), rows), dt


def mc_check(dut: Dut, vddl: float, n=10, seed=MC_CHECK_SEED, workroot="build/ls", jobs=2) -> dict:
    return mc_check_many([(dut, vddl)], n, seed, workroot, jobs)[0]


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


def histogram_png(rows_by_vddl: dict, path: Path, what: str = "") -> None:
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
    fig.suptitle(f"{name} {what} Monte Carlo ({MC_CORNER[0]}_mm, {MC_CORNER[1]:g} C)".replace("  ", " "), fontsize=9)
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


# how the skewed sections behave in this kit (measured; see the CORNERS comment)
SKEW = {"tt": "typical", "ss": "slow n / slow p", "ff": "fast n / fast p", "fs": "slow n / fast p",
        "sf": "fast n / slow p"}
SKEW_SHORT = {"fs": "slow-n", "sf": "fast-n"}


def _and(parts) -> str:
    """'a, b and c'."""
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def _short(corner) -> str:
    """Headline label of a (section, temperature): the section alone for the headline tt corner
    (`tt`), else e.g. `slow-n -25 C`."""
    c, t = corner
    return c if (c, float(t)) == TT else f"{SKEW_SHORT.get(c, c)} {float(t):g} C"


def _is_true(x) -> bool:
    return str(x) == "True"


# ----------------------------------------------------------------------------- ls-corners
# The target corner sweep: each shifter on the extracted netlist of every template, at every
# corner of the spec targets named in `studies.ls_corners` (lssa_1: targets.lssa_1_converts,
# sections x temps_c plus `also`; lsdcvs_1: its own target's corners and lssa_1's), at the
# target's VDDL, on the ls-bench deck with the ls-bench pass criterion.
CORNERS_CSV = "corners.csv"
CORNER_FIELDS = ["dut", "source", "section", "temp_c", "vddl_v", "pass", "delay_ns", "energy_fJ",
                 "static_pW", "note", "runtime_s", "t_rise_ns", "t_fall_ns", "static_A0_pW",
                 "static_A1_pW", "x_hi_min_V", "x_lo_max_V", "an_node", "an_low_V", "an_high_V",
                 "targets", "netlist", "error"]


def target_corners(target: str) -> list[tuple[str, float]]:
    """(section, temperature) of every corner of a spec target: `sections` x `temps_c`, then
    `also` ([section, temp] pairs), then named `corners` of the spec."""
    t = spec.get(f"targets.{target}")
    out = [(s, float(tc)) for s in t.get("sections", []) for tc in t.get("temps_c", [])]
    out += [(s, float(tc)) for s, tc in t.get("also", [])]
    out += [spec_corner(n) for n in t.get("corners", [])]
    for s, _ in out:
        if s not in spec.SECTIONS:
            raise spec.SpecError(f"{spec.path()}: targets.{target}: {s!r} is not a kit model section")
    return list(dict.fromkeys(out))


def corner_plan() -> list[tuple[str, str, float, float, list[str]]]:
    """[(dut, section, temperature, VDDL, [targets])] from `studies.ls_corners`; per shifter its
    corners in target order, a corner in several targets once (with each target's VDDL)."""
    plan: dict = {}
    for dut, targets in spec.get("studies.ls_corners").items():
        for tg in targets:
            t_ = spec.get(f"targets.{tg}")
            vddl = float(t_["vddl_v"]) if "vddl_v" in t_ else spec_vddl(t_["corners"])
            for c, t in target_corners(tg):
                plan.setdefault((dut, c, t, vddl), []).append(tg)
    order = {s: i for i, s in enumerate(spec.SECTIONS)}
    rows = [(d, c, t, v, tg) for (d, c, t, v), tg in plan.items()]
    duts = list(spec.get("studies.ls_corners"))
    return sorted(rows, key=lambda r: (duts.index(r[0]), order[r[1]], r[2], r[3]))


def failure_note(r: dict, vddl: float) -> str:
    """Why a row fails, from v(X) at the end of each half period and the VDDL inverter's output
    AN (probe): which edge of X is missing and how far AN got before it (X follows A: X rises
    after A rises and AN falls, X falls after A falls and AN rises). AN counts as switched
    within PASS_LO / PASS_HI of VDDL, as stuck on the wrong side of VDDL/2."""
    if "error" in r:
        return "simulator error: " + r["error"]
    if r.get("pass_"):
        return ""
    hi, lo = PASS_HI * VDDH, PASS_LO * VDDH
    xr, xf = r.get("vx_hi_min"), r.get("vx_lo_max")    # worst v(X) at the ends of the A-high / A-low halves
    vp = [r.get(f"vp{k}") for k in range(4)]
    an = (max(vp[0], vp[2]), min(vp[1], vp[3])) if r.get("probe") and None not in vp else None
    mv = lambda v: f"{v * 1e3:.0f} mV"

    def an_edge(level: float, rising: bool) -> str:
        frac = level / vddl if rising else 1 - level / vddl          # how far AN got, 0..1
        what = f"AN {'rises' if rising else 'falls'} {'only ' if frac < PASS_HI else ''}to {mv(level)}"
        side = "PMOS" if rising else "NMOS"
        if frac < 0.5:
            return f": {what} (VDDL {mv(vddl)}), the VDDL inverter's {side} is too weak here"
        if frac < PASS_HI:
            return (f": {what} (VDDL {mv(vddl)}; the VDDL inverter's {side} is slow here) and the VDDH stage "
                    "does not flip on that input within the half period")
        return f" although {what}: the VDDH stage does not flip within the half period"

    parts = []
    if xr is not None and xr < hi:
        parts.append(f"X does not rise ({xr:.2f} V at the end of an A-high half period, pass >= {hi:.2f} V)"
                     + (an_edge(an[0], False) if an else ""))
    if xf is not None and xf > lo:
        parts.append(f"X does not fall ({xf:.2f} V at the end of an A-low half period, pass <= {lo:.2f} V)"
                     + (an_edge(an[1], True) if an else ""))
    if not parts:
        parts.append("X reaches both levels but a 50 % delay was not measured")
    elif an and len(parts) == 1:       # the other edge of AN, if it also failed
        if xr is not None and xr < hi and an[1] < 0.5 * vddl:
            parts.append(f"AN also rises only to {mv(an[1])} (the VDDL inverter's PMOS)")
        if xf is not None and xf > lo and an[0] > 0.5 * vddl:
            parts.append(f"AN also falls only to {mv(an[0])} (the VDDL inverter's NMOS)")
    return "; ".join(parts)


def corner_rows(rows) -> list[dict]:
    """ls-bench rows -> corners.csv rows."""
    out = []
    for r in rows:
        ok = bool(r.get("pass_"))
        vp = [r.get(f"vp{k}") for k in range(4)]
        num = lambda k: r.get(k) if ok else math.nan
        out.append(dict(
            dut=r["dut"], source=r["source"], section=r["corner"], temp_c=r["temp"], vddl_v=r["vddl"],
            **{"pass": ok}, delay_ns=num("td_ns"), energy_fJ=num("e_fJ"), static_pW=num("ps_pW"),
            note=failure_note(r, r["vddl"]), runtime_s=r["runtime_s"], t_rise_ns=num("tdr_ns"),
            t_fall_ns=num("tdf_ns"), static_A0_pW=num("ps0_pW"), static_A1_pW=num("ps1_pW"),
            x_hi_min_V=r.get("vx_hi_min", math.nan), x_lo_max_V=r.get("vx_lo_max", math.nan),
            an_node=r.get("probe") or "",
            an_low_V=max(vp[0], vp[2]) if None not in vp else math.nan,
            an_high_V=min(vp[1], vp[3]) if None not in vp else math.nan,
            targets=" ".join(r.get("targets", [])), netlist=r.get("netlist", ""), error=r.get("error", "")))
    return out


def run_corners(srcs: dict, jobs: int, work: str) -> list[dict]:
    """The corner plan on each template's extracted shifters; rows as in corners.csv."""
    plan = corner_plan()
    cases, tags = [], []
    for s, duts in srcs.items():
        by = {d.label: d for d in duts}
        for dut, c, t, v, tg in plan:
            if dut not in by:
                raise SystemExit(f"ls-corners: no {dut} among the {s} netlists ({', '.join(by)})")
            cases.append((by[dut], c, t, v, MAXSTEP))
            tags.append(tg)
    log(f"ls-corners: {len(cases)} runs ({len(plan)} per template: "
        + ", ".join(f"{d} {sum(p[0] == d for p in plan)}" for d in dict.fromkeys(p[0] for p in plan))
        + f") on {jobs} jobs, ls-bench deck and pass criterion, static copies included")
    rows = run_bench(cases, jobs=jobs, workroot=work, probe=True)
    for r, tg in zip(rows, tags):
        r["targets"] = tg
    return corner_rows(rows)


def corners_verdict(rows: list[dict]) -> int:
    """Print the sweep per shifter, template and target; 1 if a run gave no result (simulator
    error), else 0: a missed target corner is a measured result, which the unmet list reads
    from corners.csv, not a failure of the sweep."""
    err = [r for r in rows if r.get("error")]
    for dut, targets in spec.get("studies.ls_corners").items():
        for s in dict.fromkeys(r["source"] for r in rows):
            rs = [r for r in rows if r["dut"] == dut and r["source"] == s]
            for tg in targets:
                want = target_corners(tg)
                got = {(r["section"], float(r["temp_c"])): r for r in rs}
                bad = [c for c in want if c in got and not _is_true(got[c]["pass"])]
                miss = [c for c in want if c not in got]
                log(f"{dut} [{s} extracted] at the {len(want)} corners of targets.{tg}: "
                    f"{len(want) - len(bad) - len(miss)} pass"
                    + (", fail at " + ", ".join(_cname(*c) for c in bad) if bad else "")
                    + (", not run: " + ", ".join(_cname(*c) for c in miss) if miss else ""))
    if err:
        log(f"ls-corners: {len(err)} run(s) gave no result (simulator error)")
    return 1 if err else 0


def corners_section(outdir: Path) -> list:
    rows = read_csv(outdir / CORNERS_CSV)
    if not rows:
        return []
    vdd = sorted({float(r["vddl_v"]) for r in rows})
    L = [f"## Corner sweep: the targets' corners at VDDL {', '.join(f'{v:g}' for v in vdd)} V (`make ls-corners`)", "",
         "Each shifter on the **extracted** netlist of every template (the ls-bench PEX), at every corner of "
         "spec.yaml `targets` named in `studies.ls_corners` ("
         + "; ".join(f"{d}: " + ", ".join(f"`{x}`" for x in tg) for d, tg in spec.get("studies.ls_corners").items())
         + "), on the ls-bench deck with the same pass criterion. Cell: PASS and the mean delay, or FAIL. "
         "Raw rows, with energy, static power, the failure notes and run times: `reports/ls/corners.csv`.", ""]
    temps = sorted({float(r["temp_c"]) for r in rows})
    order = {s: i for i, s in enumerate(spec.SECTIONS)}
    for d in dict.fromkeys(r["dut"] for r in rows):
        for s in dict.fromkeys(r["source"] for r in rows):
            rs = [r for r in rows if r["dut"] == d and r["source"] == s]
            if not rs:
                continue
            secs = sorted({r["section"] for r in rs}, key=order.get)
            npass = sum(_is_true(r["pass"]) for r in rs)
            L += [f"**{d}, {s} extracted**: {npass}/{len(rs)} corners pass.", "",
                  "| section | " + " | ".join(f"{t:g} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
            for sec in secs:
                cells = []
                for t in temps:
                    r = next((r for r in rs if r["section"] == sec and float(r["temp_c"]) == t), None)
                    cells.append("" if r is None else
                                 f"PASS {_f(r['delay_ns'], '{:.3g}')} ns" if _is_true(r["pass"]) else "**FAIL**")
                L.append(f"| {sec} | " + " | ".join(cells) + " |")
            L.append("")
    own = {d: tg[0] for d, tg in spec.get("studies.ls_corners").items()}
    fails = [r for r in rows if not _is_true(r["pass"])]
    mine = [r for r in fails if own.get(r["dut"]) in str(r["targets"]).split()]
    if fails:
        L += ["Why the failing corners fail, at each shifter's own target's corners (from v(X) and the VDDL "
              "inverter's output AN at the end of each half period; X follows A, so X rises after A rises and "
              "AN falls, X falls after A falls and AN rises):", ""]
        for r in mine:
            L.append(f"- {r['dut']} {r['source']} {_corner_label(r['section'], r['temp_c'])}: {r['note']}")
        if len(fails) > len(mine):
            L.append(f"- the other {len(fails) - len(mine)} failing rows (comparison corners): `note` column of the CSV")
        L += ["", "A note says what the two probes show, not every cause: lsdcvs_1's latch would not flip at "
              "tt or slow-n even with an ideal input (docs/level-shifters.md, section 5).", ""]
    L += [f"{len(rows)} runs, {sum(float(r['runtime_s']) for r in rows):.0f} CPU s in all "
          f"({min(float(r['runtime_s']) for r in rows):.0f}-{max(float(r['runtime_s']) for r in rows):.0f} s per run, "
          "bench and static copies); wall time in Runtimes below.", ""]
    return L


# ----------------------------------------------------------------------------- dcvs-limit
# Why no plain DCVS of sane area converts 0.4 V at the slow-n -25 C corner: (1) the currents
# in the contention, per device, by .op; (2) a transient sweep of a DCVS whose pull-downs
# grow (ideal complementary inputs, so the input inverter is not the limit) against the
# weakest practical pull-ups, on the ls-bench deck and pass rule.
DCVS_CORNERS = tuple(spec_corner(n) for n in spec.get("studies.dcvs_limit.corners"))
DCVS_VGS_N, DCVS_VDS_N = VDDL, 0.9         # pull-down: VDDL on the gate, its node half way
DCVS_VSG_P, DCVS_VSD_P = VDDH, 0.5         # pull-up: fully on (the other node low)
DCVS_NFET = "sky130_fd_pr__nfet_01v8_lvt"
DCVS_NL = (0.15, 0.35, 0.6, 0.8, 1.0, 2.0)   # lvt pull-down L, um, at W 1 um
DCVS_PUPS = (("sky130_fd_pr__pfet_01v8_hvt", 0.42, 20.0), ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 4.0),
             ("sky130_fd_pr__pfet_g5v0d10v5", 0.42, 8.0))
DCVS_FINGER = 4.0                           # um per pull-down finger in the sweep
DCVS_W = (4, 8, 16, 32, 64, 96, 128, 160, 200, 256)   # pull-down W per side, um
DCVS_L = 1.0                                # near the lvt current-per-area optimum (table 1)
DCVS_PUP = DCVS_PUPS[0]                     # weakest practical pull-up (hvt, L 20)
# output inverter as lsdcvs_1's (hvt 0.84/0.15, nfet 0.42/0.15)
DCVS_OUT = (("sky130_fd_pr__pfet_01v8_hvt", 0.84, 0.15), ("sky130_fd_pr__nfet_01v8", 0.42, 0.15))


def dcvs_dev_deck(corner: str, temp: float) -> str:
    d = [f"* dcvs-limit device currents {corner} {temp:g} C", spice.lib_line(corner), f".temp {temp}",
         OPTIONS, f"VGN gn 0 {DCVS_VGS_N}", f"VSP sp 0 {DCVS_VSG_P}"]
    c = [".control", "set noaskquit", "op"]
    for i, l in enumerate(DCVS_NL):
        d += [f"VDN{i} dn{i} 0 {DCVS_VDS_N}", f"XN{i} dn{i} gn 0 0 {DCVS_NFET} w=1 l={l}"]
        c += [f"let n{i} = abs(i(vdn{i}))", f"print n{i}"]
    for j, (m, w, l) in enumerate(DCVS_PUPS):
        d += [f"VDP{j} dp{j} 0 {DCVS_VSG_P - DCVS_VSD_P}", f"XP{j} dp{j} 0 sp sp {m} w={w} l={l}"]
        c += [f"let p{j} = abs(i(vdp{j}))", f"print p{j}"]
    return "\n".join(d + c + [".endc", ".end"]) + "\n"


def dcvs_dut(w: float) -> Dut:
    """A plain DCVS with pull-downs of w um per side (L DCVS_L) against DCVS_PUP pull-ups;
    AN = VDDL - A from an ideal (behavioural) inverter."""
    pm, pw, pl = DCVS_PUP
    m = max(1, round(w / DCVS_FINGER))
    fw = w / m
    (op, opw, opl), (on, onw, onl) = DCVS_OUT
    name = f"dcvs_w{w:g}"
    text = (f".subckt {name} A VDDL VGND VNB VPB VPWR X\n"
            "BAN AN VGND V=V(VDDL)-V(A)\n"
            f"XMN1 N1 A VGND VNB {DCVS_NFET} w={fw:g} l={DCVS_L} m={m}\n"
            f"XMN2 N2 AN VGND VNB {DCVS_NFET} w={fw:g} l={DCVS_L} m={m}\n"
            f"XMP1 N1 N2 VPWR VPB {pm} w={pw} l={pl}\nXMP2 N2 N1 VPWR VPB {pm} w={pw} l={pl}\n"
            f"XMP3 X N1 VPWR VPB {op} w={opw} l={opl}\nXMN3 X N1 VGND VNB {on} w={onw} l={onl}\n"
            f".ends {name}")
    return Dut(name, Path(f"{name}.generated"), name, ["A", "VDDL", "VGND", "VNB", "VPB", "VPWR", "X"],
               text, "dcvs-limit")


def dcvs_gate_area(w: float) -> float:
    pm, pw, pl = DCVS_PUP
    return 2 * w * DCVS_L + 2 * pw * pl + sum(x * y for _, x, y in DCVS_OUT)


def run_dcvs_limit(out: Path, jobs: int, work: str, vddl: float = VDDL) -> None:
    devs = []
    for corner, temp in DCVS_CORNERS:
        v = spice.run(dcvs_dev_deck(corner, temp), Path(work) / "dcvs-limit", name=f"dev_{corner}")
        for i, l in enumerate(DCVS_NL):
            devs.append(dict(device=DCVS_NFET, w_um=1.0, l_um=l, bias=f"VGS {DCVS_VGS_N} VDS {DCVS_VDS_N}",
                             corner=corner, temp=temp, i_A=v.get(f"n{i}"),
                             i_nA_per_um=v[f"n{i}"] * 1e9 if v.get(f"n{i}") is not None else math.nan))
        for j, (m, w, l) in enumerate(DCVS_PUPS):
            devs.append(dict(device=m, w_um=w, l_um=l, bias=f"VSG {DCVS_VSG_P} VSD {DCVS_VSD_P}",
                             corner=corner, temp=temp, i_A=v.get(f"p{j}"),
                             i_nA_per_um=v[f"p{j}"] * 1e9 / w if v.get(f"p{j}") is not None else math.nan))
        log(f"dcvs-limit: device currents at {_cname(corner, temp)} done")
    write_csv(devs, out / "dcvs_limit_dev.csv")
    cases = [(dcvs_dut(w), c, t) for w in DCVS_W for c, t in DCVS_CORNERS]
    rows = run_bench(cases, vddl, jobs, work, static=False)
    for r in rows:
        w = float(r["dut"][len("dcvs_w"):])
        r.update(w_per_side_um=w, l_um=DCVS_L, gate_area_um2=round(dcvs_gate_area(w), 2))
    write_csv(rows, out / "dcvs_limit_tran.csv")


# ----------------------------------------------------------------------------- report
PRIMARY = "lssa_1"


def _src_dirs(outdir: Path) -> dict:
    """{source: its CSV folder}: the PEX templates first (they are the headline), then the
    schematic reference (outdir itself)."""
    out = {p.name[4:]: p for p in sorted(outdir.glob("pex_*")) if p.is_dir()}
    out[SCHEMATIC] = outdir
    return out


def _src_label(src: str) -> str:
    return "schematic" if src == SCHEMATIC else f"{src} extracted"


def _load(outdir: Path) -> dict:
    data = {}
    for src, d in _src_dirs(outdir).items():
        data[src] = {k: read_csv(d / f"{k}.csv") for k in
                     ("bench", "convergence", "bench_compare", "minvddl", "mc_summary", "mc_check")}
        data[src]["dir"] = d
    return data


def _bench_table(rows, main_c, with_netlist=True) -> list:
    L = ["| DUT | corner | pass | t_rise ns | t_fall ns | t_mean ns | E_H fJ | E_L fJ | E fJ | E_A fJ | "
         "P_stat A=0 pW | P_stat A=1 pW |" + (" netlist |" if with_netlist else ""),
         "|---|---|---|---|---|---|---|---|---|---|---|---|" + ("---|" if with_netlist else "")]
    for r in rows:
        lit = "" if (r["corner"], float(r["temp"])) in main_c else " *literal*"
        L.append(f"| {r['dut']} | {_corner_label(r['corner'], r['temp'])}{lit} | "
                 f"{'PASS' if _is_true(r['pass_']) else '**FAIL**'} | {_f(r.get('tdr_ns'), '{:.1f}')} | "
                 f"{_f(r.get('tdf_ns'), '{:.1f}')} | {_f(r.get('td_ns'), '{:.1f}')} | "
                 f"{_f(r.get('eh_fJ'))} | {_f(r.get('el_fJ'), '{:.2f}')} | {_f(r.get('e_fJ'))} | "
                 f"{_f(r.get('ea_fJ'), '{:.2f}')} | {_f(r.get('ps0_pW'), '{:.3g}')} | "
                 f"{_f(r.get('ps1_pW'), '{:.3g}')} |" + (f" {r.get('netlist', '')} |" if with_netlist else ""))
    return L


def write_report(outdir: Path = LSDIR, md: Path = REPORTS / "level-shifters.md") -> None:
    data = _load(outdir)
    meta = read_csv(outdir / "runtime.csv")
    main_c = {(c, float(t)) for c, t in CORNERS}
    pex = [s for s in data if s != SCHEMATIC and data[s]["bench"]]
    rel = lambda p: p.relative_to(md.parent) if p.is_relative_to(md.parent) else p
    L = ["# Level shifters: bench results", "",
         "Generated by `ostrack/lsbench.py` (`make ls-bench minvddl mc ls-corners dcvs-limit`); do not edit by hand. "
         "Circuits, sizing and the readings of the paper: `docs/level-shifters.md`.", "",
         "**Netlists.** lssa_1 and lsdcvs_1 are benched on their **extracted** layouts: Magic PEX with R "
         "and C of `ostrack_<t>__lssa_1` / `__lsdcvs_1`, in the canonical form the Liberty is made from "
         "(`build/ostrack_<t>/ls_pex/net/`), on both templates (t272, t408). The hand-written schematics "
         "(`schematics/`) are run as a reference. The paper-sized mapping (`lssa_paper`) has no layout "
         "and the kit's `lpflow_lsbuf_lh_isowell_tap_1` is benched on the kit's own netlist, so those two "
         "are schematic / kit-netlist rows by nature.", "",
         "**Conditions.** VDDH 1.8 V; 100 kHz square input from an ideal source at VDDL, 1 ns edges; "
         "load 20 minimum inverters at VDDH (n/p W 0.42 L 0.15 um, one m=20 pair) on their own supply; "
         "SKY130 `combined` models; `" + OPTIONS.replace(".options ", "") +
         f"`, max step {MAXSTEP * 1e9:g} ns; two periods simulated, figures from the second.", "",
         f"**Pass** (rail to rail): v(X) >= {PASS_HI:.0%} of VDDH ({PASS_HI * VDDH:.2f} V) at the end of "
         f"every high half period and <= {PASS_LO:.0%} ({PASS_LO * VDDH:.2f} V) at the end of every "
         "low one (10 ns before the next input edge, both periods), and both 50 % delays measured. "
         "`make ls-bench` exits non-zero unless lssa_1 passes at the paper's three corners on the "
         f"extracted netlist of every template benched; lsdcvs_1 is a comparison (its {VDDL:g} V failure "
         "at tt and slow-n is expected, below) and does not set the exit status.", "",
         "**Figures.** Delay: 50 % of A (VDDL/2) to 50 % of X (0.9 V). Energy per transition: the "
         "shifter's supply charge over one full period x supply voltage / 2, VDDH and VDDL pins "
         "separately, E = E_H + E_L (the load inverters' own supply is not counted, the charge into "
         "their gates is). E_A: energy the ideal source puts into pin A (not in E). Static power: "
         "both supplies of two more copies (with the same load), 20 ms after their one input "
         "edge (one falls to A = 0, one rises to A = VDDL), from a transient at reltol=1e-5 (the "
         "same currents to 5 digits as 1e-6, checked at tt 27 C); '-' if a copy "
         "rests in the wrong state. (Not a `.op`: the latch has more than one DC solution with "
         "the right output level and `.op` may pick a contending one; not 20 us after the edge "
         "either: at the cold corner diode-fed nodes settle for milliseconds, drawing nA.)", "",
         "**Corners.** The paper's corners are " + _and([("typical " if c == "tt" else f"{SKEW[c]} at ")
                                                        + f"{t:g} C" for c, t in CORNERS])
         + ". In this kit those are the model sections "
         + " and ".join(f"**{c}** @ {t:g} C" for c, t in CORNERS if c != "tt")
         + ": the parameters (and measured currents) of section `fs` are slow-n/fast-p, although "
         "the library's header comment names `sf` \"Slow N/Fast P\". The literal section names "
         "(" + ", ".join(f"{c} @ {t:g} C" for c, t in LITERAL) + ") are run for lssa_1 as well, marked *literal*.", ""]

    def row(src, dut, c, t, key="bench"):
        return next((r for r in data.get(src, {}).get(key, []) if r["dut"] == dut and r["corner"] == c
                     and float(r["temp"]) == t), None)

    def get(src, dut, c, t, k, fmt="{:.3g}"):
        r = row(src, dut, c, t)
        if not r:
            return "-"
        v = _f(r.get(k), fmt)
        if _is_true(r["pass_"]) or k.startswith("ps"):
            return v
        return "fails" if v == "-" else f"({v}, fails)"

    def allpass(src, dut):
        rs = [r for r in data[src]["bench"] if r["dut"] == dut and (r["corner"], float(r["temp"])) in main_c]
        return f"{sum(_is_true(r['pass_']) for r in rs)}/{len(rs)}" if rs else "-"

    def minv(src, dut):
        rs = [r for r in data[src]["minvddl"] if r["dut"] == dut and (r["corner"], float(r["temp"])) in main_c]
        if not rs:
            return "not run"
        vals = [float(r["minvddl"]) for r in rs if r.get("minvddl") not in (None, "", "nan")]
        worst = "> %g V" % MINV_HI if len(vals) < len(rs) else f"{max(vals):.3f} V"
        tt = next((r for r in rs if (r["corner"], float(r["temp"])) == TT), None)
        return f"{_f(tt['minvddl'], '{:.3f}') if tt else '-'} / {worst}"

    def mcv(src, dut, vddl, k):
        r = next((r for r in data[src]["mc_summary"] if r["dut"] == dut and abs(float(r["vddl"]) - vddl) < 1e-9), None)
        if not r:
            return "not run" if dut == PRIMARY else "-"
        return (f"{_f(r[k + '_mean'], '{:.0f}')}, {_f(r[k + '_smu'], '{:.2f}')}"
                + ("" if int(r["n"]) >= 1000 else f" (only {r['n']} runs)"))

    def delay3(src, dut):
        r = row(src, dut, *TT)
        if not r:
            return "-"
        if not _is_true(r["pass_"]):
            return "fails"
        return f"{_f(r['td_ns'], '{:.3g}')} ({_f(r['tdr_ns'], '{:.3g}')} / {_f(r['tdf_ns'], '{:.3g}')})"

    def side(cols, paper=True):
        hdr = "| | " + " | ".join(h for h, _, _ in cols) + (" | paper (measured) |" if paper else " |")
        pc = lambda x: f" | {x} |" if paper else " |"
        out = [hdr, "|---|" + "---|" * (len(cols) + (1 if paper else 0)),
               "| corners passed (paper's 3) | " + " | ".join(allpass(s, d) for _, s, d in cols) + pc("-"),
               f"| delay {_short(TT)} (rise / fall), ns | " + " | ".join(delay3(s, d) for _, s, d in cols) + pc(PAPER['delay_ns']),
               f"| delay {_short(SLOW)}, ns | " + " | ".join(get(s, d, *SLOW, "td_ns") for _, s, d in cols) + pc("-"),
               f"| energy/transition {_short(TT)}, fJ | " + " | ".join(get(s, d, *TT, "e_fJ") for _, s, d in cols)
               + pc(f"{PAPER['energy_fJ']:.0f} (MC post-layout mean)"),
               f"| static power {_short(TT)} (mean of A=0/1), pW | " + " | ".join(get(s, d, *TT, "ps_pW") for _, s, d in cols)
               + pc(f"< {PAPER['static_pW']:.0f}"),
               "| min VDDL tt / worst corner | " + " | ".join(minv(s, d) for _, s, d in cols)
               + pc(f"0.096 V mean, {PAPER['minvddl_V']} V worst chip"),
               f"| MC @{PAPER['mc_vddl_V']:g} V: delay mean ns, sigma/mu | " + " | ".join(mcv(s, d, PAPER["mc_vddl_V"], "td_ns") for _, s, d in cols)
               + pc(f"-, {PAPER['mc_delay_sigma_mu']}"),
               f"| MC @{PAPER['mc_vddl_V']:g} V: energy mean fJ, sigma/mu | " + " | ".join(mcv(s, d, PAPER["mc_vddl_V"], "e_fJ") for _, s, d in cols)
               + pc(f"-, {PAPER['mc_energy_sigma_mu']}")]
        return out

    if pex:
        cols = [(f"{d} ({s} extracted)", s, d) for d in (PRIMARY, "lsdcvs_1") for s in pex]
        sch = data[SCHEMATIC]["bench"]
        cols += [(f"{d} ({'kit netlist' if d.startswith('kit') else 'schematic'})", SCHEMATIC, d)
                 for d in dict.fromkeys(r["dut"] for r in sch) if d not in (PRIMARY, "lsdcvs_1")]
        L += [f"## Side by side ({VDDL:g} V -> {VDDH:g} V): extracted layouts", "",
              "lssa_1 and lsdcvs_1 from the PEX of each template; the paper mapping and the kit cell have "
              "no extracted form here (schematic / kit netlist). MC cells say `not run` until `make mc` "
              "has run on the extracted netlists.", ""] + side(cols) + [""]
        s0 = pex[0]
        r = row(s0, PRIMARY, *TT)
        if r and _is_true(r["pass_"]):
            td, e = float(r["td_ns"]), float(r["e_fJ"])
            L += [f"Against the paper, lssa_1 extracted ({s0}) at {_corner_label(*TT)}: delay {td:.0f} ns = "
                  f"{td / PAPER['delay_ns']:.1f}x the paper's {PAPER['delay_ns']} ns; energy {e:.0f} fJ = "
                  f"{e / PAPER['energy_fJ']:.2f}x its {PAPER['energy_fJ']:.0f} fJ; static power "
                  f"{_f(r.get('ps_pW'), '{:.3g}')} pW (paper < {PAPER['static_pW']:.0f} pW)"
                  + "".join(f"; on {s}: {float(x['td_ns']):.0f} ns ({float(x['td_ns']) / PAPER['delay_ns']:.1f}x), "
                            f"{float(x['e_fJ']):.0f} fJ ({float(x['e_fJ']) / PAPER['energy_fJ']:.2f}x)"
                            for s in pex[1:] for x in [row(s, PRIMARY, *TT)] if x and _is_true(x["pass_"]))
                  + ".", ""]
    if data[SCHEMATIC]["bench"]:
        cols = [(f"{d} (schematic)", SCHEMATIC, d) for d in (PRIMARY, "lsdcvs_1")
                if any(r["dut"] == d for r in data[SCHEMATIC]["bench"])]
        L += ["## Reference: the same figures on the hand-written schematics", ""] + side(cols, paper=False) + [""]
    for s in pex:
        L += [f"## ls-bench on the extracted layouts, template {s}, VDDL {VDDL:g} V", ""]
        L += _bench_table(data[s]["bench"], main_c)
        L += ["", "Energy and delay of a FAIL row are what the simulation gave, not a valid figure.", ""]
    if data[SCHEMATIC]["bench"]:
        L += [f"## ls-bench on the schematics (reference), the paper mapping and the kit cell, VDDL {VDDL:g} V", ""]
        L += _bench_table(data[SCHEMATIC]["bench"], main_c)
        L += ["", "Energy and delay of a FAIL row are what the simulation gave, not a valid figure.", ""]
    comp = [dict(r, src=s) for s in data for r in data[s]["bench_compare"]]
    if comp:
        L += [f"## Comparison at higher VDDL ({_corner_label(*TT)})", "",
              f"At {VDDL:g} V only lssa_1 converts at {TT[0]}, so energies are compared where the others convert too.", "",
              "| VDDL V | DUT | netlist | pass | t_rise ns | t_fall ns | t_mean ns | E_H fJ | E_L fJ | E fJ | P_stat A=0 pW | P_stat A=1 pW |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in sorted(comp, key=lambda r: float(r["vddl"])):
            L.append(f"| {r['vddl']} | {r['dut']} | {_src_label(r['src'])} | {'PASS' if _is_true(r['pass_']) else '**FAIL**'} | "
                     f"{_f(r.get('tdr_ns'), '{:.1f}')} | {_f(r.get('tdf_ns'), '{:.1f}')} | "
                     f"{_f(r.get('td_ns'), '{:.1f}')} | {_f(r.get('eh_fJ'))} | {_f(r.get('el_fJ'), '{:.2f}')} | "
                     f"{_f(r.get('e_fJ'))} | {_f(r.get('ps0_pW'), '{:.3g}')} | {_f(r.get('ps1_pW'), '{:.3g}')} |")
        L.append("")
    convs = [(s, data[s]["convergence"]) for s in data if len(data[s]["convergence"]) >= 2]
    if convs:
        L += [f"### Convergence (max step {MAXSTEP * 1e9:g} ns vs {MAXSTEP * 1e8:g} ns)", "",
              "| DUT | netlist | corner | max step ns | t_rise ns | t_fall ns | E fJ | P_stat pW |",
              "|---|---|---|---|---|---|---|---|"]
        notes = []
        for s, conv in convs:
            for r in conv:
                L.append(f"| {r['dut']} | {_src_label(s)} | {_corner_label(r['corner'], r['temp'])} | "
                         f"{_f(r['maxstep_ns'], '{:g}')} | {_f(r.get('tdr_ns'), '{:.3f}')} | {_f(r.get('tdf_ns'), '{:.3f}')} | "
                         f"{_f(r.get('e_fJ'), '{:.3f}')} | {_f(r.get('ps_pW'), '{:.4g}')} |")
            a, b = conv[0], conv[1]
            def pc(k):
                try:
                    return f"{100 * (float(b[k]) / float(a[k]) - 1):+.2f} %"
                except (ValueError, ZeroDivisionError):
                    return "n/a"
            notes.append(f"{_src_label(s)}: t_rise {pc('tdr_ns')}, t_fall {pc('tdf_ns')}, E {pc('e_fJ')}")
        L += ["", "A 10x smaller maximum step changes " + "; ".join(notes) + ".", ""]
    mvs = [(s, r) for s in data for r in data[s]["minvddl"]]
    L += ["## Minimum VDDL (100 kHz, ls-bench pass criterion)", ""]
    if mvs:
        cs = list(dict.fromkeys((r["corner"], float(r["temp"])) for _, r in mvs))
        res = sorted({float(r.get("res_V") or MINV_RES) for _, r in mvs})
        L += [f"Bisection between {MINV_LO} V and {MINV_HI} V to {', '.join(f'{x * 1e3:g}' for x in res)} mV; "
              "the value is the lowest VDDL that passed the rail-to-rail criterion above (so the delay "
              "also fits in the 5 us half period). Assumes pass/fail is monotonic in VDDL between the bounds.", "",
              "| DUT | netlist | " + " | ".join(_corner_label(c, t) + ("" if (c, t) in main_c else " *literal*")
                                                for c, t in cs) + " |",
              "|---|---|" + "---|" * len(cs)]
        for s, d in dict.fromkeys((s, r["dut"]) for s, r in mvs):
            cells = []
            for c, t in cs:
                r = row(s, d, c, t, "minvddl")
                cells.append(("fails at %g V" % MINV_HI if r and r["minvddl"] in ("nan", "") else
                              _f(r["minvddl"], "{:.3f} V")) if r else "-")
            L.append(f"| {d} | {_src_label(s)} | " + " | ".join(cells) + " |")
        missing = [s for s in pex if not data[s]["minvddl"]]
        if missing:
            L += ["", "Not yet run on the extracted netlists of " + ", ".join(missing) + " (`make minvddl`)."]
        L += ["", f"Paper (measured, 10 chips, typical conditions): 96 mV mean, {PAPER['minvddl_V']} V worst.", ""]
    else:
        L += ["Not run (`make minvddl`).", ""]
    mcs = [(s, r) for s in data for r in data[s]["mc_summary"]]
    L += [f"## Monte Carlo, local mismatch ({MC_CORNER[0]}_mm, MC_MM_SWITCH=1), {MC_CORNER[1]:g} C", ""]
    if mcs:
        L += ["Each run is one copy of the shifter (every device draws its own mismatch) with its own "
              "supplies and load, several copies per netlist; one period from the DC state (rise from a long "
              "low state, fall after 5 us high). Statistics over the runs that pass the rail-to-rail "
              "criterion. CPU s/run: the simulator time per copy (all batches summed / runs).", "",
              "| DUT | netlist | VDDL V | runs | pass | copies/netlist | delay mean ns | delay sigma/mu | E mean fJ | E sigma/mu | wall s | CPU s/run |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s, r in mcs:
            L.append(f"| {r['dut']} | {_src_label(s)} | {r['vddl']} | {r['n']} | {r['n_pass']} | {r.get('batch', '-') or '-'} | "
                     f"{_f(r['td_ns_mean'], '{:.1f}')} | {_f(r['td_ns_smu'], '{:.3f}')} | {_f(r['e_fJ_mean'])} | "
                     f"{_f(r['e_fJ_smu'], '{:.3f}')} | {r.get('runtime_s', '')} | {_f(r.get('cpu_s_per_run'), '{:.2f}')} |")
        chk = [(s, c) for s in data for c in data[s]["mc_check"]]
        if chk:
            L += ["", "MC decks use reltol 1e-5 (several copies per netlist); the same 10 copies re-run "
                  "at the bench's reltol 1e-6 change by at most: " + "; ".join(
                      f"{_src_label(s)} VDDL {c['vddl']} V: delay {100 * float(c['td_max_rel']):.2f} %, energy "
                      f"{100 * float(c['e_max_rel']):.2f} %" for s, c in chk) + "."]
        missing = [s for s in pex if not data[s]["mc_summary"]]
        if missing:
            L += ["", "Not yet run on the extracted netlists of " + ", ".join(missing) + " (`make mc`)."]
        L += ["", f"Paper (4000 runs, VDDL {PAPER['mc_vddl_V']:g} V): sigma/mu {PAPER['mc_delay_sigma_mu']} (delay), "
              f"{PAPER['mc_energy_sigma_mu']} (energy).", ""]
        for s in data:
            png = data[s]["dir"] / "mc_hist.png"
            if data[s]["mc_summary"] and png.exists():
                L += [f"![MC histogram, {_src_label(s)}]({rel(png)})", ""]
    else:
        L += ["Not run (`make mc`).", ""]
    L += corners_section(outdir)
    L += dcvs_limit_section(outdir)
    if meta:
        L += ["## Runtimes", "", "| target | netlists | wall s | jobs | host cores |", "|---|---|---|---|---|"]
        for r in meta:
            L.append(f"| {r['target']} | {r.get('sources', '') or '-'} | {r['wall_s']} | {r['jobs']} | {r['cores']} |")
        L += ["", "Measured on a shared host (other jobs running); CI has 2 cores.", ""]
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(L) + "\n")
    log(f"wrote {md}")


def dcvs_limit_section(outdir: Path) -> list:
    dev = read_csv(outdir / "dcvs_limit_dev.csv")
    tran = read_csv(outdir / "dcvs_limit_tran.csv")
    if not dev and not tran:
        return []
    L = [f"## Plain DCVS at {VDDL:g} V: how large it would have to be (`make dcvs-limit`)", ""]
    if dev:
        cs = list(dict.fromkeys((r["corner"], float(r["temp"])) for r in dev))
        L += [f"Device currents (`.op`). Pull-down: {DCVS_NFET}, W 1 um, VGS {DCVS_VGS_N} V, VDS {DCVS_VDS_N} V, "
              f"nA per um of W. Pull-ups: VSG {DCVS_VSG_P} V, VSD {DCVS_VSD_P} V, total current in nA.", "",
              "| device | W/L um | " + " | ".join(_corner_label(c, t) for c, t in cs) + " |",
              "|---|---|" + "---|" * len(cs)]
        for key in dict.fromkeys((r["device"], r["w_um"], r["l_um"]) for r in dev):
            vals = []
            for c, t in cs:
                r = next(r for r in dev if (r["device"], r["w_um"], r["l_um"]) == key and r["corner"] == c
                         and float(r["temp"]) == t)
                n = key[0] == DCVS_NFET
                vals.append(_f(r["i_nA_per_um"] if n else float(r["i_A"]) * 1e9, "{:.3g}")
                            + (" /um" if n else ""))
            L.append(f"| {key[0].replace('sky130_fd_pr__', '')} | {float(key[1]):g}/{float(key[2]):g} | " + " | ".join(vals) + " |")
        L.append("")
    if tran:
        cs = list(dict.fromkeys((r["corner"], float(r["temp"])) for r in tran))
        pm, pw, pl = DCVS_PUP
        L += [f"Transient: a plain DCVS with {DCVS_NFET.replace('sky130_fd_pr__', '')} pull-downs of W per side "
              f"(L {DCVS_L:g} um, {DCVS_FINGER:g} um fingers) against {pm.replace('sky130_fd_pr__', '')} "
              f"{pw}/{pl:g} pull-ups, lsdcvs_1's output inverter, ideal complementary inputs (a behavioural "
              "AN = VDDL - A, so the input inverter is not the limit; no junction capacitance, so optimistic), "
              f"the ls-bench deck and pass rule at VDDL {VDDL:g} V. Gate area = sum of W x L of all devices.", "",
              "| W per side um | gate area um2 | " + " | ".join(
                  f"{_corner_label(c, t)}: pass, t_rise / t_fall ns, E fJ" for c, t in cs) + " |",
              "|---|---|" + "---|" * len(cs)]
        for w in dict.fromkeys(r["w_per_side_um"] for r in tran):
            rs = {(r["corner"], float(r["temp"])): r for r in tran if r["w_per_side_um"] == w}
            cells = []
            for c in cs:
                r = rs.get(c)
                cells.append("-" if not r else
                             f"{'PASS' if _is_true(r['pass_']) else 'fail'}, {_f(r.get('tdr_ns'), '{:.0f}')} / "
                             f"{_f(r.get('tdf_ns'), '{:.0f}')}, {_f(r.get('e_fJ'), '{:.0f}')}")
            L.append(f"| {float(w):g} | {rs[cs[0]]['gate_area_um2']} | " + " | ".join(cells) + " |")
        L.append("")
        for c, t in cs:
            ok = [r for r in tran if r["corner"] == c and float(r["temp"]) == t and _is_true(r["pass_"])]
            first = min(ok, key=lambda r: float(r["w_per_side_um"])) if ok else None
            L.append(f"- {_corner_label(c, t)}: " + (
                f"smallest passing W per side {float(first['w_per_side_um']):g} um (gate area "
                f"{first['gate_area_um2']} um2, fall {_f(first['tdf_ns'], '{:.0f}')} ns, E {_f(first['e_fJ'], '{:.0f}')} fJ)"
                if first else f"no W up to {max(float(r['w_per_side_um']) for r in tran):g} um passes"))
        L.append("")
    return L


def _record_runtime(outdir: Path, target: str, wall: float, jobs: int, sources: str = ""):
    p = outdir / "runtime.csv"
    rows = [r for r in read_csv(p) if not (r["target"] == target and r.get("sources", "") == sources)]
    rows.append(dict(target=target, sources=sources, wall_s=f"{wall:.0f}", jobs=jobs, cores=os.cpu_count()))
    write_csv(rows, p, ["target", "sources", "wall_s", "jobs", "cores"])


# ----------------------------------------------------------------------------- CLI
def pex_duts(template: str, build: Path = Path("build"), jobs: int = 2) -> list[Dut]:
    """Both shifters of a built library as DUTs, from Magic PEX (R and C) in the canonical form
    the Liberty is made from (build/<lib>/ls_pex/net/)."""
    from . import libchar, templates
    t = templates.load(template)
    gds = Path(build) / t.library / f"{t.library}.gds"
    if not gds.exists():
        raise SystemExit(f"no {gds}: build the library first (make build)")
    names = {t.cell_name(*k.rsplit("_", 1)): k for k in (PRIMARY, "lsdcvs_1")}
    log(f"extracting {', '.join(names)} (Magic PEX, R and C)")
    nets = libchar.extract(t, Path(build), jobs, names=names, sub="ls_pex")
    return [load_dut(nets[n], n, label=k, source=template) for n, k in names.items()]


def _sources(a) -> list[str]:
    from . import templates
    known = templates.names()
    if a.pex:
        srcs = list(a.pex)
    elif a.sources:
        srcs = [x.strip() for x in a.sources.split(",") if x.strip()]
    else:
        srcs = [SCHEMATIC] + known
    for x in srcs:
        if x != SCHEMATIC and x not in known:
            raise SystemExit(f"netlist source {x!r}: neither {SCHEMATIC!r} nor a template ({', '.join(known)})")
    return list(dict.fromkeys(srcs))


def _source_duts(src: str, a) -> list[Dut]:
    if src != SCHEMATIC:
        return pex_duts(src, Path(a.build), jobs=a.jobs)
    if a.dut:
        out = []
        for spec in a.dut:   # FILE:SUBCKT[:P1,P2,...]
            parts = spec.split(":")
            if len(parts) < 2:
                raise SystemExit(f"--dut {spec!r}: write FILE:SUBCKT[:PORT,PORT,...]")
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
        try:
            out.append((sec, float(t)))
        except ValueError:
            raise SystemExit(f"corner {c!r}: write SECTION@TEMP, e.g. fs@-25") from None
    return tuple(out)


def _verdict(rows, srcs: dict, corners) -> int:
    """Exit status of ls-bench: the primary DUT (lssa_1) on the extracted netlist of every
    template benched (on the schematic only when no template is), at the paper's corners
    that were run. Everything else is reported as a comparison."""
    gate = [s for s in srcs if s != SCHEMATIC] or list(srcs)
    prim = {s: srcs[s][0].label for s in gate}
    need = [(c, t) for c, t in CORNERS if (c, t) in set(corners)]
    bad = 0
    log("verdict (exit status): " + ", ".join(f"{prim[s]} [{_src_label(s)}]" for s in gate)
        + " at " + ", ".join(_cname(c, t) for c, t in need))
    for s in gate:
        for c, t in need:
            r = next((r for r in rows if r["source"] == s and r["dut"] == prim[s] and r["corner"] == c
                      and r["temp"] == t), None)
            ok = bool(r and r["pass_"])
            bad += not ok
            log(f"  {'PASS' if ok else 'FAIL'}  {prim[s]} [{_src_label(s)}] {_cname(c, t)}"
                + ("" if not r or "error" not in r else f": {r['error']}"))
    required = lambda r: (r["source"] in gate and r["dut"] == prim[r["source"]]
                          and (r["corner"], r["temp"]) in set(need))
    other = list(dict.fromkeys((r["source"], r["dut"]) for r in rows if not required(r)))
    if other:
        log("comparison only (not in the exit status):")
        for s, d in other:
            rs = [r for r in rows if r["source"] == s and r["dut"] == d and not required(r)]
            note = ""
            if d == "lsdcvs_1" and any(not r["pass_"] for r in rs):
                note = (f"  <- expected: a plain DCVS does not convert {VDDL:g} V at tt / slow-n "
                        "(docs/level-shifters.md, make dcvs-limit)")
            log(f"  {d} [{_src_label(s)}]: " + ", ".join(
                f"{_cname(r['corner'], r['temp'])} {'PASS' if r['pass_'] else 'FAIL'}" for r in rs) + note)
    log(f"ls-bench: {'PASS' if not bad else f'FAIL ({bad} required case(s) failed)'}")
    return 1 if bad else 0


PEX_BATCH = 10   # MC copies per extracted netlist (see docs/level-shifters.md, MC cost)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ostrack.lsbench",
                                description="Level-shifter benches (see module docstring).")
    p.add_argument("target", choices=("ls-bench", "minvddl", "mc", "ls-corners", "report", "dcvs-limit"))
    p.add_argument("--sources", default=None,
                   help="comma list of netlist sources: 'schematic' and/or templates (their extracted "
                   "lssa_1 / lsdcvs_1); default schematic + every template")
    p.add_argument("--pex", metavar="TEMPLATE", action="append",
                   help="only the extracted netlists of this template (repeatable)")
    p.add_argument("--netlist-dir", default=os.environ.get("LS_NETLIST_DIR", "schematics"),
                   help="schematic source: holds lssa_1.cdl, lsdcvs_1.cdl (and paper/lssa_paper.cdl)")
    p.add_argument("--dut", action="append", help="schematic source: FILE:SUBCKT[:PORT,PORT,...] "
                   "(repeatable; the first is the primary DUT); default: lssa_1, lsdcvs_1, lssa_paper")
    p.add_argument("--build", default="build", help="where the built libraries are (PEX sources)")
    p.add_argument("--no-kit", dest="kit", action="store_false", help="skip the kit's lsbuf_lh")
    p.add_argument("--no-paper", action="store_true", help="skip the paper-size mapping")
    p.add_argument("--no-literal", dest="literal", action="store_false",
                   help="skip the literal corners (spec bounds.ls_bench.literal_corners: "
                   + ", ".join(_cname(c, t) for c, t in LITERAL) + ") for the primary DUT")
    p.add_argument("--vddl", type=float, nargs="+", default=None)
    p.add_argument("--corners", default=None, help="SECTION@TEMP,... (default: the spec's paper corners, "
                   + ",".join(_cname(c, t) for c, t in CORNERS) + ")")
    p.add_argument("--jobs", "-j", type=int, default=min(2, os.cpu_count() or 1))
    p.add_argument("--runs", type=int, default=1000, help="mc: runs per VDDL and netlist source")
    p.add_argument("--batch", type=int, default=10, help="mc: copies per schematic netlist (cost per run grows with copies)")
    p.add_argument("--pex-batch", type=int, default=PEX_BATCH, help="mc: copies per extracted netlist")
    p.add_argument("--minv-res", type=float, default=MINV_RES, help="minvddl: bisection resolution, V")
    p.add_argument("--no-convergence", dest="conv", action="store_false")
    p.add_argument("--compare-vddl", type=float, nargs="*", default=list(COMPARE_VDDL),
                   help="ls-bench: extra tt-only runs of every DUT at these VDDL, for a side-by-side "
                   "where the plain DCVS and the kit cell also convert")
    p.add_argument("--out", default=str(LSDIR), help="CSV/PNG dir (PEX sources in pex_<t>/); the .md "
                   "goes one level up")
    p.add_argument("--work", default="build/ls")
    a = p.parse_args(argv)
    out = Path(a.out)
    md = out.parent / "level-shifters.md"
    corners = _parse_corners(a.corners)
    sources = _sources(a) if a.target in ("ls-bench", "minvddl", "mc", "ls-corners") else []
    if a.target == "ls-corners":
        if SCHEMATIC in sources:
            log("ls-corners: extracted netlists only, the schematic source is left out")
        sources = [s for s in sources if s != SCHEMATIC]
        if not sources:
            raise SystemExit("ls-corners: no template among the sources (it benches the extracted netlists)")
    out.mkdir(parents=True, exist_ok=True)
    for n, v in (("--runs", a.runs), ("--batch", a.batch), ("--pex-batch", a.pex_batch), ("--jobs", a.jobs)):
        if v < 1:
            raise SystemExit(f"{n} {v}: must be >= 1")
    t0 = time.time()
    if a.target == "report":
        for src, d in _src_dirs(out).items():
            runs = read_csv(d / "mc_runs.csv")
            if runs:   # redraw the histogram from the stored runs
                by: dict = {}
                for r in runs:
                    r2 = dict(r, pass_=_is_true(r["pass_"]), td_ns=float(r["td_ns"]), e_fJ=float(r["e_fJ"]))
                    by.setdefault(float(r["vddl"]), []).append(r2)
                histogram_png(by, d / "mc_hist.png", _src_label(src))
        write_report(out, md)
        return 0
    if a.target == "dcvs-limit":
        run_dcvs_limit(out, a.jobs, a.work)
        _record_runtime(out, a.target, time.time() - t0, a.jobs, "generated DCVS")
        write_report(out, md)
        log(f"dcvs-limit done in {time.time() - t0:.0f} s")
        return 0
    srcs = {s: _source_duts(s, a) for s in sources}
    if a.target == "ls-corners":
        for s, duts in srcs.items():
            for d in duts:
                log(f"DUT {d.label} [{_src_label(s)}]: {d.subckt} from {d.path}; "
                    f"VDDL inverter output (probed) {input_inverter_node(d)}")
        rows = run_corners(srcs, a.jobs, a.work)
        write_csv(rows, out / CORNERS_CSV, CORNER_FIELDS)
        log(f"wrote {out / CORNERS_CSV} ({len(rows)} rows)")
        rc = corners_verdict(rows)
        _record_runtime(out, a.target, time.time() - t0, a.jobs, "+".join(srcs))
        write_report(out, md)
        log(f"{a.target} done in {time.time() - t0:.0f} s")
        return rc
    dirs = {s: (out if s == SCHEMATIC else out / f"pex_{s}") for s in srcs}
    for s, duts in srcs.items():
        dirs[s].mkdir(parents=True, exist_ok=True)
        for d in duts:
            log(f"DUT {d.label} [{_src_label(s)}]: {d.subckt} from {d.path}, ports {' '.join(d.ports)}")
    cases = []
    for s, duts in srcs.items():
        cases += [(d, c, t) for d in duts for c, t in corners]
        if a.literal and not a.corners:
            cases += [(duts[0], c, t) for c, t in LITERAL]
    rc = 0
    by_src = lambda rows, s: [r for r in rows if r["source"] == s]
    if a.target == "ls-bench":
        vddl = (a.vddl or [VDDL])[0]
        conv = [(d[0], *TT, vddl, MAXSTEP / 10) for d in srcs.values()] if a.conv else []
        comp = [(d, *TT, v, MAXSTEP) for v in a.compare_vddl if abs(v - vddl) > 1e-9
                for duts in srcs.values() for d in duts]
        log(f"ls-bench: {len(cases)} cases at VDDL {vddl} V, {len(conv)} convergence, {len(comp)} "
            f"comparison runs on {a.jobs} jobs")
        allrows = run_bench(cases + conv + comp, vddl, a.jobs, a.work)
        rows, crow, comprows = (allrows[:len(cases)], allrows[len(cases):len(cases) + len(conv)],
                                allrows[len(cases) + len(conv):])
        for s in srcs:
            write_csv(by_src(rows, s), dirs[s] / "bench.csv")
            if a.conv:
                base = [r for r in by_src(rows, s) if r["dut"] == srcs[s][0].label
                        and (r["corner"], r["temp"]) == TT]
                write_csv(base + by_src(crow, s), dirs[s] / "convergence.csv")
            if comp:
                write_csv(by_src(comprows, s), dirs[s] / "bench_compare.csv")
        rc = _verdict(rows, srcs, corners)
    elif a.target == "minvddl":
        log(f"minvddl: {len(cases)} bisections ({MINV_LO}-{MINV_HI} V to {a.minv_res * 1e3:g} mV) on {a.jobs} jobs")
        rows = run_minvddl(cases, res=a.minv_res, jobs=a.jobs, workroot=a.work)
        for s in srcs:
            write_csv(by_src(rows, s), dirs[s] / "minvddl.csv")
    elif a.target == "mc":
        vddls = a.vddl or list(MC_VDDL)
        sets = [(duts[0], v, a.batch if s == SCHEMATIC else a.pex_batch) for s, duts in srcs.items() for v in vddls]
        log(f"mc: {a.runs} runs x {len(sets)} (netlist, VDDL) on {a.jobs} jobs, copies per netlist "
            + ", ".join(f"{_src_label(d.source)} {b}" for d, v, b in sets if v == vddls[0]))
        res = run_mc_many(sets, a.runs, a.jobs, a.work)
        log("mc: reltol check (10 copies at MC options vs reltol 1e-6) per netlist and VDDL")
        checks = mc_check_many([(d, v) for d, v, _ in sets], workroot=a.work, jobs=a.jobs)
        for s in srcs:
            summ, allrows = [], {}
            for d, v, b in sets:
                if d.source != s:
                    continue
                rows, wall, cpu = res[(s, v)]
                allrows[v] = rows
                st = mc_stats(rows)
                st.update(dut=d.label, source=s, vddl=v, batch=b, runtime_s=round(wall),
                          cpu_s_per_run=cpu / max(1, len(rows)))
                summ.append(st)
                log(f"mc {d.label} [{_src_label(s)}] VDDL={v}: {st['n_pass']}/{st['n']} pass, delay "
                    f"{st['td_ns_mean']:.2f} ns s/m {st['td_ns_smu']:.3f}, E {st['e_fJ_mean']:.1f} fJ "
                    f"s/m {st['e_fJ_smu']:.3f} ({cpu / max(1, len(rows)):.2f} CPU s/run)")
            for c in checks:
                if c["source"] == s:
                    log(f"mc check [{_src_label(s)}] VDDL={c['vddl']}: reltol 1e-5 vs 1e-6 on {c['copies']} "
                        f"copies: delay max {100 * c['td_max_rel']:.2f} %, energy max {100 * c['e_max_rel']:.2f} %")
            write_csv([r for rs in allrows.values() for r in rs], dirs[s] / "mc_runs.csv")
            write_csv(summ, dirs[s] / "mc_summary.csv")
            write_csv([c for c in checks if c["source"] == s], dirs[s] / "mc_check.csv")
            histogram_png(allrows, dirs[s] / "mc_hist.png", _src_label(s))
    _record_runtime(out, a.target, time.time() - t0, a.jobs, "+".join(srcs))
    write_report(out, md)
    log(f"{a.target} done in {time.time() - t0:.0f} s")
    return rc


if __name__ == "__main__":
    sys.exit(main())
