"""NLDM Liberty characterisation with ngspice (sub-threshold 0.4 V and nominal 1.8 V).

Method (see docs/characterisation.md):
  * arcs, unateness and sensitising side-input values come from the Liberty `function`
    by enumerating the truth table;
  * corners come from spec.yaml (`corners.<name>`: model section, temperature, VPWR, VDDL);
    the name alone decides nothing. The table indices and the Liberty limits come from
    `liberty.limits.<corner>`: the slew index is geometric from max_transition/slew_span to
    max_transition (>= 1 V corners: the kit hd grid, whose top must equal the spec), the
    load index from load_min_pf to max_capacitance; max_fanout is written as given;
  * one ngspice run per (cell, input pin, sensitising vector) sweeps every slew x load
    point in a `.control` loop (`alter` of the input PWL/pulse source and the load cap);
    each point is one transient with an input rise then fall, with an adaptive window
    that grows until the output has settled (within `bounds.char.settle_tol` of VDD of its
    rail, or on a plateau beyond the slew threshold);
  * one ngspice run per cell does all leakage states (`op` per input state);
  * thresholds follow the kit's hd Liberty: delay 50 % -> 50 %, transition 20 % -> 80 %
    (slew_derate 1.0), input ramps are linear with their 20-80 % time equal to the index;
  * units: time ns, capacitance pF, leakage nW, internal energy pJ (V x pF), as the kit.

Public API: CellSpec, Corner, characterise, write_lib, resim_check, sta_check, yosys_check,
load_specs, spec_indices, spec_keys, corner_time_scale, read_lib, lib_tables, interp_table.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import multiprocessing as mp
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as pspec
from . import spice

# ---------------------------------------------------------------------------------------
# thresholds (fractions of the swing) - match sky130_fd_sc_hd Liberty headers
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
SIM_OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear"  # notes section 8


def settle_tol() -> float:
    """Output within this fraction of VDD of its rail (or on a plateau) at window ends."""
    return float(pspec.get("bounds.char.settle_tol"))


def steps_per_window() -> int:
    """Max time step = window / steps_per_window()."""
    return int(pspec.get("bounds.char.steps_per_window"))


def max_grow() -> int:
    """The window grows x4 at most this many times per point."""
    return int(pspec.get("bounds.char.max_grow"))


def spec_keys(corner: str) -> list[str]:
    """The parts of spec.yaml a characterisation at `corner` reads (what spec.digest covers in
    the Liberty input record: a change to any of them makes that corner's Liberty stale)."""
    return [f"corners.{corner}", f"liberty.limits.{corner}", "liberty.n_index", "liberty.index",
            "bounds.char.settle_tol", "bounds.char.steps_per_window", "bounds.char.max_grow"]


# ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class CellSpec:
    """One cell to characterise. Port order is always read from the `.subckt` line."""
    name: str                                   # Liberty cell name
    netlist: str                                # path; $VARS are expanded (e.g. ${PDK_ROOT})
    subckt: str                                 # subckt name in the netlist
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    functions: tuple[tuple[str, str], ...] = ()  # (output, Liberty function), e.g. ("Y", "!(A&B)")
    area: float = 0.0                           # um2
    power: str = "VPWR"
    ground: str = "VGND"
    nwell: str | None = "VPB"                   # pg_type nwell, tied to the power rail
    pwell: str | None = "VNB"                   # pg_type pwell, tied to ground
    extra_pg: tuple[tuple[str, str], ...] = ()  # e.g. (("VDDL", "primary_power"),)
    input_levels: tuple[tuple[str, str], ...] = ()  # (input pin, pg pin) e.g. (("A", "VDDL"),)
    no_inputs: bool = False                     # tie cells: leakage + constant function only
    level_shifter_type: str | None = None       # e.g. "LH" -> is_level_shifter : true

    def function(self, out: str) -> str:
        return dict(self.functions)[out]

    def input_supply(self, pin: str) -> str:
        return dict(self.input_levels).get(pin, self.power)

    def netlist_path(self) -> Path:
        return Path(os.path.expandvars(self.netlist))

    def ports(self) -> list[str]:
        return read_ports(self.netlist_path(), self.subckt)

    def pg_pins(self) -> list[tuple[str, str]]:
        """(pin, pg_type) for every pg pin the subckt really has."""
        ports = self.ports()
        want = [(self.power, "primary_power"), (self.ground, "primary_ground")]
        if self.nwell:
            want.append((self.nwell, "nwell"))
        if self.pwell:
            want.append((self.pwell, "pwell"))
        want += list(self.extra_pg)
        return [(p, t) for p, t in want if p in ports]

    @staticmethod
    def from_dict(d: dict, base: Path | None = None) -> "CellSpec":
        d = dict(d)
        nl = d["netlist"]
        if base is not None and not nl.startswith("$") and not os.path.isabs(nl):
            nl = str(base / nl)
        d["netlist"] = nl
        d["inputs"] = tuple(d.get("inputs", ()))
        d["outputs"] = tuple(d.get("outputs", ()))
        fn = d.get("functions", {})
        d["functions"] = tuple(sorted(fn.items())) if isinstance(fn, dict) else tuple(map(tuple, fn))
        for k in ("extra_pg", "input_levels"):
            v = d.get(k, ())
            d[k] = tuple(sorted(v.items())) if isinstance(v, dict) else tuple(map(tuple, v))
        return CellSpec(**d)


@dataclass(frozen=True)
class Corner:
    name: str           # kit style: tt_027C_0v40
    section: str        # model section in the combined lib: tt, ss, ff, ...
    temp: float         # deg C
    vdd: float          # VPWR / VPB
    vddl: float | None = None   # second primary supply (level shifters), pg pin "VDDL"

    def voltage(self, pg: str, spec: CellSpec | None = None) -> float:
        if spec is not None:
            if pg in (spec.ground, spec.pwell):
                return 0.0
            if pg in (spec.power, spec.nwell):
                return self.vdd
        if pg in ("VGND", "VNB", "VSS"):
            return 0.0
        if pg in ("VPWR", "VPB", "VDD"):
            return self.vdd
        if pg == "VDDL":
            if self.vddl is None:
                raise ValueError(f"corner {self.name} has no vddl for pg pin VDDL")
            return self.vddl
        raise ValueError(f"corner {self.name}: no voltage for pg pin {pg}")

    def grid_voltage(self) -> float:
        """Voltage that sets the table grid: the lower of VPWR and VDDL (a shifter's input
        edges come from the VDDL domain)."""
        return min(self.vdd, self.vddl) if self.vddl is not None else self.vdd

    @staticmethod
    def of(name: str) -> "Corner":
        """The corner `name` of spec.yaml (section, temperature, VPWR, VDDL); the name itself
        decides nothing. An unknown name is one spec.SpecError line."""
        c = pspec.corner(name)
        return Corner(c.name, c.section, c.temp_c, c.vpwr_v, c.vddl_v)

    parse = of      # the old name (callers outside this module)


def _geom(lo: float, hi: float, n: int) -> list[float]:
    if n == 1:
        return [lo]
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.3g}") for k in range(n)]


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)


def limits(corner: str) -> dict:
    """spec.yaml liberty.limits.<corner>: max_transition_ns, max_capacitance_pf, max_fanout."""
    lim = pspec.data()["liberty"]["limits"].get(corner)
    if lim is None:
        raise pspec.SpecError(f"{pspec.path()}: liberty.limits.{corner}: missing (a Liberty corner needs "
                              f"max_transition_ns, max_capacitance_pf, max_fanout)")
    return lim


def spec_indices(corner: "Corner", n: int | None = None) -> tuple[list[float], list[float]]:
    """(slews ns, loads pF) of `corner` from spec.yaml, geometric, 3 significant digits.
    Sub-threshold (grid voltage < 1 V): slews max_transition/slew_span..max_transition, loads
    load_min_pf..max_capacitance (liberty.index, liberty.limits). >= 1 V: the kit's hd
    tt_025C_1v80 grid (liberty.index.hd_slew_ns / hd_load_pf); its rounded tops must be the
    corner's max_transition and max_capacitance. n defaults to liberty.n_index."""
    n = int(pspec.get("liberty.n_index")) if n is None else n
    lim = limits(corner.name)
    mt, mc = float(lim["max_transition_ns"]), float(lim["max_capacitance_pf"])
    ix = pspec.get("liberty.index")
    if corner.grid_voltage() >= 1.0:
        (s0, s1), (l0, l1) = ix["hd_slew_ns"], ix["hd_load_pf"]
        for what, top, want in (("max_transition_ns", s1, mt), ("max_capacitance_pf", l1, mc)):
            if not _close(float(f"{top:.3g}"), want):
                raise pspec.SpecError(
                    f"{pspec.path()}: liberty.limits.{corner.name}.{what}: {want:g} is not the top of the kit hd "
                    f"grid ({float(f'{top:.3g}'):g}, liberty.index) that corners at >= 1 V use")
        return _geom(float(s0), float(s1), n), _geom(float(l0), float(l1), n)
    return _geom(mt / float(ix["slew_span"]), mt, n), _geom(float(ix["load_min_pf"]), mc, n)


# Sanity check of the spec's sub-threshold limits (it decides no number): a reference inverter
# (the sizing of the test inverter in tests/cases/char) is timed at each corner; its speed
# relative to the reference corner (liberty.core_corners[0]), rounded to half decades, should be
# the ratio of the two corners' max_transition in liberty.limits. ss/-40C at 0.4 V is ~100x
# slower than tt, ff/125C ~30x faster.
_REF_INV = """.subckt ostrack_char_refinv a y vdd
XMN y a 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends"""
_probe_cache: dict[tuple, float] = {}


def _probe_transition(corner: Corner, workdir: str | Path | None = None) -> float:
    """Mean 20-80 % output transition (s) of the reference inverter at the grid voltage of
    `corner`, loaded with bounds.bench_load_pf."""
    vg = corner.grid_voltage()
    load = float(pspec.get("bounds.bench_load_pf"))
    key = (corner.section, corner.temp, vg, load)
    if key in _probe_cache:
        return _probe_cache[key]
    v = _num(vg)
    deck = "\n".join([
        "* ostrack.char corner time-scale probe", spice.lib_line(corner.section), _REF_INV,
        f".temp {_num(corner.temp)}", SIM_OPTIONS, f"VDD vdd 0 {v}", "VIN a 0 0",
        "XI a y vdd ostrack_char_refinv", f"CL y 0 {_num(load * 1e-12)}", ".control",
        "let w = 1e-7", "let ok = 0", "let tries = 0",
        "while ok = 0 and tries lt 14",
        "  let per = 2*w", "  let tmax = w/500",
        f"  alter @vin[pulse] = [ 0 {v} 1e-12 1e-12 1e-12 $&w $&per ]",
        "  let tstop = 2*w", "  tran $&tmax $&tstop 0 $&tmax",
        "  let ta = w*0.98", "  let tb = 2*w*0.99", "  let va = 1e99", "  let vb = 1e99",
        "  meas tran va find v(y) at=$&ta", "  meas tran vb find v(y) at=$&tb",
        f"  if abs(va) < {_num(0.01 * vg)} & abs(vb-{v}) < {_num(0.01 * vg)}",
        "    let ok = 1", "  else", "    let w = w*4", "  end", "  let tries = tries+1", "end",
        "let tf = -1", "let tr = -1",
        f"meas tran tf trig v(y) val={_num(0.8 * vg)} fall=1 targ v(y) val={_num(0.2 * vg)} fall=1",
        f"meas tran tr trig v(y) val={_num(0.2 * vg)} rise=1 targ v(y) val={_num(0.8 * vg)} rise=1",
        "print tf", "print tr", ".endc", ".end", ""])
    res = spice.run(deck, workdir, name="timescale")
    tf, tr = res.get("tf"), res.get("tr")
    if not tf or not tr or tf <= 0 or tr <= 0:
        raise spice.SpiceError(f"corner time-scale probe failed at {corner.name}")
    _probe_cache[key] = (tf + tr) / 2
    return _probe_cache[key]


def reference_corner() -> str:
    return pspec.get("liberty.core_corners")[0]


def corner_time_scale(corner: Corner, workdir: str | Path | None = None) -> float:
    """Measured speed of `corner` relative to the reference corner (reference inverter), rounded
    to half decades (1, 3.16, 10, ...). 1.0 at >= 1 V. A sanity check only: the grids come
    from the spec (spec_indices)."""
    if corner.grid_voltage() >= 1.0:
        return 1.0
    ref = Corner.of(reference_corner())
    wd = Path(workdir) if workdir is not None else None
    raw = _probe_transition(corner, wd / corner.name if wd else None) / \
        _probe_transition(ref, wd / ref.name if wd else None)
    return float(f"{10 ** (round(2 * math.log10(raw)) / 2):.3g}")


def spec_time_scale(corner: Corner) -> float:
    """The spec's speed of `corner` relative to the reference corner: the ratio of their
    max_transition (liberty.limits)."""
    return (float(limits(corner.name)["max_transition_ns"])
            / float(limits(reference_corner())["max_transition_ns"]))


def check_time_scale(corner: Corner, workdir: str | Path | None = None) -> str | None:
    """None when the spec's max_transition of a sub-threshold corner matches the measured
    corner speed (within a quarter decade), else one line saying how far apart they are."""
    if corner.grid_voltage() >= 1.0:
        return None
    got, want = corner_time_scale(corner, workdir), spec_time_scale(corner)
    if abs(math.log10(got / want)) <= 0.25:
        return None
    return (f"{corner.name}: spec liberty.limits max_transition_ns {limits(corner.name)['max_transition_ns']:g} "
            f"implies {want:.3g}x the speed of {reference_corner()}, the reference inverter measures {got:.3g}x")


# ---------------------------------------------------------------------------------------
# netlist and function helpers

def read_ports(netlist: Path, subckt: str) -> list[str]:
    """Port names of `.subckt subckt ...` (joins `+` continuation lines; stops at params)."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == subckt:
            words = tok[2:]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if s.startswith("+"):
                    words += s[1:].split()
                elif s.startswith("*") or not s:
                    continue
                else:
                    break
            out = []
            for w in words:
                if "=" in w or w.lower().startswith("params:"):
                    break
                out.append(w)
            return out
    raise ValueError(f"no .subckt {subckt} in {netlist}")


_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def parse_function(expr: str):
    """Liberty function -> evaluator(dict pin->bool) -> bool.
    Operators: ! ' (not), & * space (and), | + (or), ^ (xor), parentheses, 0/1."""
    toks = []
    for m in _TOK.finditer(expr):
        name, const, op = m.groups()
        if name:
            toks.append(("id", name))
        elif const:
            toks.append(("c", const == "1"))
        elif op and not op.isspace():
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        a = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            b = p_xor()
            a = (lambda x, y: lambda v: x(v) or y(v))(a, b)
        return a

    def p_xor():
        a = p_and()
        while peek() == ("op", "^"):
            take()
            b = p_and()
            a = (lambda x, y: lambda v: x(v) != y(v))(a, b)
        return a

    def p_and():
        a = p_not()
        while True:
            k = peek()
            if k in (("op", "&"), ("op", "*")):
                take()
            elif k[0] in ("id", "c") or k in (("op", "!"), ("op", "(")):
                pass  # juxtaposition = AND
            else:
                return a
            b = p_not()
            a = (lambda x, y: lambda v: x(v) and y(v))(a, b)

    def p_not():
        if peek() == ("op", "!"):
            take()
            a = p_not()
            return lambda v: not a(v)
        a = p_atom()
        while peek() == ("op", "'"):
            take()
            a = (lambda x: lambda v: not x(v))(a)
        return a

    def p_atom():
        k, val = take()
        if k == "id":
            return lambda v: bool(v[val])
        if k == "c":
            return lambda v: val
        if (k, val) == ("op", "("):
            a = p_or()
            if take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            return a
        raise ValueError(f"bad token {val!r} in function {expr!r}")

    f = p_or()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in function {expr!r}")
    return f


@dataclass(frozen=True)
class ArcCase:
    """One simulated sensitisation: `pin` toggles 0->1->0 with `side` held, `out` follows."""
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]
    positive: bool          # output rises when pin rises


def derive_arcs(spec: CellSpec) -> list[ArcCase]:
    cases = []
    for out in spec.outputs:
        f = parse_function(spec.function(out))
        for pin in spec.inputs:
            others = [p for p in spec.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                v = dict(zip(others, bits))
                f0 = f({**v, pin: 0})
                f1 = f({**v, pin: 1})
                if f0 != f1:
                    cases.append(ArcCase(pin, out, tuple(sorted(v.items())), bool(f1)))
    return cases


def timing_sense(cases: list[ArcCase]) -> str:
    s = {c.positive for c in cases}
    return "non_unate" if len(s) == 2 else ("positive_unate" if True in s else "negative_unate")


def _when(assign: dict[str, int]) -> str:
    return "&".join(p if b else f"!{p}" for p, b in assign.items())


# ---------------------------------------------------------------------------------------
# deck generation

def _num(x: float) -> str:
    return f"{x:.9g}"


def _bench(spec: CellSpec, corner: Corner, sources: dict[str, str]) -> str:
    """Common deck head: models, DUT with port order from the netlist, pg sources."""
    ports = spec.ports()
    pg = dict(spec.pg_pins())
    node = {}
    for p in ports:
        if p in spec.inputs:
            node[p] = f"in_{p}"
        elif p in spec.outputs:
            node[p] = f"out_{p}"
        elif p in pg:
            node[p] = f"pg_{p}"
        else:
            raise ValueError(f"{spec.name}: port {p} of {spec.subckt} is neither a pin nor a pg pin")
    for p in list(spec.inputs) + list(spec.outputs):
        if p not in ports:
            raise ValueError(f"{spec.name}: pin {p} is not a port of {spec.subckt} ({ports})")
    lines = [f"* ostrack.char {spec.name} @ {corner.name}", spice.lib_line(corner.section),
             f'.include "{spec.netlist_path().resolve()}"', f".temp {_num(corner.temp)}", SIM_OPTIONS]
    for p, _t in spec.pg_pins():
        lines.append(f"VS_{p} pg_{p} 0 {_num(corner.voltage(p, spec))}")
    for p in spec.inputs:
        lines.append(f"VI_{p} in_{p} 0 {sources.get(p, '0')}")
    lines.append(f"XDUT {' '.join(node[p] for p in ports)} {spec.subckt}")
    for o in spec.outputs:
        lines.append(f"CL_{o} out_{o} 0 1f")
    return "\n".join(lines)


def _supplies(spec: CellSpec, corner: Corner) -> list[tuple[str, float]]:
    return [(p, corner.voltage(p, spec)) for p, _ in spec.pg_pins() if corner.voltage(p, spec) != 0.0]


def arc_deck(spec: CellSpec, corner: Corner, case: ArcCase, slews: list[float],
             loads: list[float]) -> str:
    """All slew x load points of one ArcCase in one ngspice run. Results printed as
    p<i>_<j>_<q> with q in d1 d2 t1 t2 e1 e2 q1 q2 (edge 1: input rises, edge 2: falls)."""
    vin = corner.voltage(spec.input_supply(case.pin), spec)
    vout = corner.vdd
    src = {p: _num(corner.voltage(spec.input_supply(p), spec) if b else 0.0) for p, b in case.side}
    src[case.pin] = f"pulse(0 {_num(vin)} 1n 1n 1n 1n 1)"
    head = _bench(spec, corner, src)
    sup = _supplies(spec, corner)
    o = f"out_{case.out}"
    i = f"in_{case.pin}"
    r1, r2 = ("rise", "fall") if case.positive else ("fall", "rise")   # output edges 1, 2
    tol = settle_tol() * vout
    v_start = 0.0 if case.positive else vout          # rail before edge 1
    v_mid = vout - v_start                            # rail after edge 1
    body = ["let w = %s" % _num((4.0 * slews[0] / (SLEW_HI - SLEW_LO) + (1.0 if vout < 1 else 0.05)) * 1e-9)]
    body.append("let wrow = w")
    for a, s in enumerate(slews):
        tr = s / (SLEW_HI - SLEW_LO) * 1e-9
        body.append("let w = wrow")
        for b, c in enumerate(loads):
            tag = f"p{a}_{b}"
            body += [
                f"alter cl_{case.out} {_num(c * 1e-12)}",
                "let ok = 0", "let tries = 0",
                f"while ok = 0 and tries lt {max_grow()}",
                f"  let tr = {_num(tr)}",
                "  let td = tr/10",
                "  let e1 = td+tr+w", "  let tstop = 2*(tr+w)+td", "  let tmax = w/%d" % steps_per_window(),
                f"  alter @vi_{case.pin}[pulse] = [ 0 {_num(vin)} $&td $&tr $&tr $&w 1 ]",
                "  tran $&tmax $&tstop 0 $&tmax",
                "  let te1 = e1-w/50", "  let te2 = tstop-w/50", "  let vx1 = 1e99", "  let vx2 = 1e99",
                f"  meas tran vx1 find v({o}) at=$&te1",
                f"  meas tran vx2 find v({o}) at=$&te2",
                "  let th1 = e1-w/2", "  let th2 = tstop-w/2", "  let vh1 = 1e99", "  let vh2 = 1e99",
                f"  meas tran vh1 find v({o}) at=$&th1",
                f"  meas tran vh2 find v({o}) at=$&th2",
                # settled = at the rail, or on a plateau (moved < tol/5 over the last half window)
                # beyond the slew threshold: a ratioed output (e.g. 97 % of VDD) is accepted
                # (`<`, `|` in a `let` are shell redirections in ngspice: use lt/or/and)
                f"  let ok1 = abs(vx1-{_num(v_mid)}) lt {_num(tol)} or (abs(vx1-vh1) lt {_num(tol / 5)}"
                f" and abs(vx1-{_num(v_mid)}) lt {_num(SLEW_LO * vout)})",
                f"  let ok2 = abs(vx2-{_num(v_start)}) lt {_num(tol)} or (abs(vx2-vh2) lt {_num(tol / 5)}"
                f" and abs(vx2-{_num(v_start)}) lt {_num(SLEW_LO * vout)})",
                "  if ok1 and ok2",
                "    let ok = 1",
                "  else",
                "    let w = w*4",
                "  end",
                "  let tries = tries+1",
                "end",
            ]
            # a point that never settles ends the run at once (reported by _run_job)
            body += ["if ok = 0", f"  let {tag}_ok = 0", f"  let {tag}_w = w", f"  print {tag}_ok",
                     f"  print {tag}_w", "  quit", "end"]
            if b == 0:
                body.append("let wrow = w")
            meas = [
                ("d1", f"trig v({i}) val={_num(DELAY_TH * vin)} rise=1 targ v({o}) val={_num(DELAY_TH * vout)} {r1}=LAST"),
                ("d2", f"trig v({i}) val={_num(DELAY_TH * vin)} fall=1 targ v({o}) val={_num(DELAY_TH * vout)} {r2}=LAST"),
            ]
            lo, hi = SLEW_LO * vout, SLEW_HI * vout
            for k, r in (("t1", r1), ("t2", r2)):
                a_, b_ = (lo, hi) if r == "rise" else (hi, lo)
                meas.append((k, f"trig v({o}) val={_num(a_)} {r}=LAST targ v({o}) val={_num(b_)} {r}=LAST"))
            # steady-state (leakage) currents are sampled just before each input edge
            # and just before the end; a sample exactly on a source breakpoint is not steady
            for k, (fr, to, sa, sb) in (("1", ("td", "e1", "t0s", "te1")), ("2", ("e1", "tstop", "te1", "te2"))):
                for p, _v in sup:
                    meas.append((f"j{k}_{p.lower()}", f"integ i(vs_{p}) from=$&{fr} to=$&{to}"))
                    meas.append((f"ia{k}_{p.lower()}", f"find i(vs_{p}) at=$&{sa}"))
                    meas.append((f"ib{k}_{p.lower()}", f"find i(vs_{p}) at=$&{sb}"))
                meas.append((f"q{k}", f"integ i(vi_{case.pin}) from=$&{fr} to=$&{'tq' + k}"))
            body += ["let t0s = td/2", "let tq1 = td+tr", "let tq2 = e1+tr"]
            for k, m in meas:
                body += [f"let {k} = 1e99", f"meas tran {k} {m}"]
            e = {}
            for k, fr, to in (("1", "td", "e1"), ("2", "e1", "tstop")):
                terms = [f"{_num(v)}*(-j{k}_{p.lower()} + (ia{k}_{p.lower()}+ib{k}_{p.lower()})/2*({to}-{fr}))"
                         for p, v in sup]
                e[k] = " + ".join(terms) or "0"
            body += [f"let {tag}_d1 = d1", f"let {tag}_d2 = d2", f"let {tag}_t1 = t1", f"let {tag}_t2 = t2",
                     f"let {tag}_e1 = {e['1']}", f"let {tag}_e2 = {e['2']}",
                     f"let {tag}_q1 = -q1", f"let {tag}_q2 = q2", f"let {tag}_ok = ok", f"let {tag}_w = w",
                     f"print {tag}_d1 {tag}_d2", f"print {tag}_t1", f"print {tag}_t2", f"print {tag}_e1",
                     f"print {tag}_e2", f"print {tag}_q1", f"print {tag}_q2", f"print {tag}_ok", f"print {tag}_w"]
    # `print a b` prints a table for vectors, so print one scalar per line
    body = [ln if not (ln.startswith("print ") and len(ln.split()) > 2) else
            "\n".join(f"print {x}" for x in ln.split()[1:]) for ln in body]
    return head + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"


def leakage_deck(spec: CellSpec, corner: Corner, states: list[dict[str, int]]) -> str:
    head = _bench(spec, corner, {})
    sup = _supplies(spec, corner)
    body = []
    for k, st in enumerate(states):
        for p, b in st.items():
            body.append(f"alter vi_{p} {_num(corner.voltage(spec.input_supply(p), spec) if b else 0.0)}")
        body.append("op")
        expr = " + ".join(f"{_num(v)}*(-i(vs_{p}))" for p, v in sup) or "0"
        body += [f"let lk{k} = {expr}", f"print lk{k}"]
    return head + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"


# ---------------------------------------------------------------------------------------
# jobs (run in worker processes)

@dataclass(frozen=True)
class _Job:
    kind: str               # "arc" | "leak"
    spec: CellSpec
    corner: Corner
    case: ArcCase | None
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    workdir: str

    def label(self) -> str:
        if self.kind == "leak":
            return f"{self.spec.name} leakage"
        side = "".join(f"{p}{b}" for p, b in self.case.side)
        return f"{self.spec.name} {self.case.pin}->{self.case.out}" + (f" [{side}]" if side else "")


def _run_job(job: _Job):
    import time
    t0 = time.monotonic()
    j, r = _run_job_inner(job)
    r["_seconds"] = time.monotonic() - t0
    return j, r


def _run_job_inner(job: _Job):
    wd = Path(job.workdir)
    if job.kind == "leak":
        states = _leak_states(job.spec)
        res = spice.run(leakage_deck(job.spec, job.corner, states), wd, name="leak")
        return job, {"states": states, "w": [res[f"lk{k}"] for k in range(len(states))]}
    deck = arc_deck(job.spec, job.corner, job.case, list(job.slews), list(job.loads))
    res = spice.run(deck, wd, name="arc", timeout_s=3600)
    log = (wd / "arc.log").read_text(errors="replace")
    if "No such file or directory" in log:   # a control line ngspice took as a redirection
        raise spice.SpiceError(f"{job.label()}: ngspice control script error (see {wd}/arc.log)")
    n, m = len(job.slews), len(job.loads)
    for a in range(n):
        for b in range(m):
            if res.get(f"p{a}_{b}_ok") == 0:
                raise spice.SpiceError(
                    f"{job.label()} @ {job.corner.name}: output did not settle within "
                    f"{100 * settle_tol():g} % of VDD of its rail or on a plateau at slew {job.slews[a]} ns load {job.loads[b]} pF "
                    f"(window grown to {res.get(f'p{a}_{b}_w', 0):.3g} s; see {wd}/arc.log)")
    out = {}
    for q in ("d1", "d2", "t1", "t2", "e1", "e2", "q1", "q2", "ok", "w"):
        tab = [[None] * m for _ in range(n)]
        for a in range(n):
            for b in range(m):
                v = res.get(f"p{a}_{b}_{q}")
                if v is None or abs(v) >= 1e98:
                    raise spice.SpiceError(f"{job.label()}: measurement {q} failed at slew "
                                           f"{job.slews[a]} ns load {job.loads[b]} pF (see {wd}/arc.log)")
                tab[a][b] = v
        out[q] = tab
    return job, out


def _leak_states(spec: CellSpec) -> list[dict[str, int]]:
    return [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]


def _workers_init():
    # keep BLAS single-threaded per worker (ngspice ignores this: its one thread comes from the
    # run folder's .spiceinit, spice.prepare_dir)
    os.environ.setdefault("OMP_NUM_THREADS", "1")


def _run_jobs(jobs: list[_Job], n_proc: int, quiet: bool = False) -> list:
    results = []
    n = len(jobs)
    if n_proc <= 1 or n == 1:
        for k, j in enumerate(jobs, 1):
            results.append(_run_job(j))
            if not quiet:
                print(f"[char] {j.label()} {k}/{n} ({results[-1][1]['_seconds']:.1f} s)", flush=True)
        return results
    ctx = mp.get_context("fork")
    with ctx.Pool(min(n_proc, n), initializer=_workers_init) as pool:
        for k, r in enumerate(pool.imap_unordered(_run_job, jobs), 1):
            results.append(r)
            if not quiet:
                print(f"[char] {r[0].label()} {k}/{n} ({r[1]['_seconds']:.1f} s)", flush=True)
    return results


# ---------------------------------------------------------------------------------------
# assembling results

def _elementwise(tables: list[list[list[float]]], how) -> list[list[float]]:
    return [[how([t[a][b] for t in tables]) for b in range(len(tables[0][0]))] for a in range(len(tables[0]))]


def _mean(xs):
    return sum(xs) / len(xs)


def _assemble(spec: CellSpec, corner: Corner, arcres: dict[ArcCase, dict], leak: dict,
              slews, loads) -> dict:
    """Per cell: tables for each (pin,out), pin caps, leakage. Units: ns, pF, pJ, nW."""
    vout = corner.vdd
    cell = {"arcs": {}, "caps": {}, "leak": leak}
    by_arc: dict[tuple[str, str], list[ArcCase]] = {}
    for c in arcres:
        by_arc.setdefault((c.pin, c.out), []).append(c)
    for (pin, out), cases in sorted(by_arc.items()):
        rise_d, fall_d, rise_t, fall_t, rise_e, fall_e = [], [], [], [], [], []
        for c in sorted(cases, key=lambda c: c.side):
            r = arcres[c]
            # edge 1: input rises -> output rises if positive
            (rd, fd) = (r["d1"], r["d2"]) if c.positive else (r["d2"], r["d1"])
            (rt, ft) = (r["t1"], r["t2"]) if c.positive else (r["t2"], r["t1"])
            (re_, fe) = (r["e1"], r["e2"]) if c.positive else (r["e2"], r["e1"])
            rise_d.append(rd), fall_d.append(fd), rise_t.append(rt), fall_t.append(ft)
            half = [[0.5 * loads[b] * 1e-12 * vout ** 2 for b in range(len(loads))] for _ in slews]
            rise_e.append([[re_[a][b] - half[a][b] for b in range(len(loads))] for a in range(len(slews))])
            fall_e.append([[fe[a][b] - half[a][b] for b in range(len(loads))] for a in range(len(slews))])
        ns = lambda t: [[x * 1e9 for x in row] for row in t]
        pj = lambda t: [[x * 1e12 for x in row] for row in t]
        cell["arcs"][(pin, out)] = {
            "sense": timing_sense(cases),
            "cell_rise": ns(_elementwise(rise_d, max)), "cell_fall": ns(_elementwise(fall_d, max)),
            "rise_transition": ns(_elementwise(rise_t, max)), "fall_transition": ns(_elementwise(fall_t, max)),
            "rise_power": pj(_elementwise(rise_e, _mean)), "fall_power": pj(_elementwise(fall_e, _mean)),
        }
        # input capacitance: charge from the input source during the input ramp (includes the
        # Miller charge that flows while the input moves), middle slew, smallest load; max over vectors.
        vin = corner.voltage(spec.input_supply(pin), spec)
        a = len(slews) // 2
        qr = max(arcres[c]["q1"][a][0] for c in cases) / vin * 1e12
        qf = max(arcres[c]["q2"][a][0] for c in cases) / vin * 1e12
        prev = cell["caps"].get(pin, (0.0, 0.0))
        cell["caps"][pin] = (max(prev[0], qr), max(prev[1], qf))
    return cell


# ---------------------------------------------------------------------------------------
# Liberty writing (liberty-parser object model, fixed number formatting)

def _f(x: float) -> str:
    if x == 0:
        return "0"
    return f"{x:.6g}"


def _row(xs) -> str:
    return ", ".join(_f(x) for x in xs)


def _build_library(cells: list[CellSpec], corner: Corner, data: dict, slews, loads, lib_name: str):
    from liberty.types import Attribute, Define, EscapedString as S, Group  # noqa: F401

    n, m = len(slews), len(loads)
    fanout = _fanout(corner)
    tmpl = f"ostrack_del_{n}x{m}"
    ptmpl = f"ostrack_pwr_{n}x{m}"
    A = Attribute
    lib = Group("library", [S(lib_name)], [], [])
    at = lib.attributes
    at += [
        A("delay_model", "table_lookup"),
        A("time_unit", S("1ns")), A("voltage_unit", S("1V")), A("current_unit", S("1uA")),
        A("leakage_power_unit", S("1nW")), A("pulling_resistance_unit", S("1kohm")),
        A("capacitive_load_unit", [1, S("pf")]),
        A("nom_process", _f(1.0)), A("nom_temperature", _f(corner.temp)), A("nom_voltage", _f(corner.vdd)),
        A("input_threshold_pct_rise", _f(100 * DELAY_TH)), A("input_threshold_pct_fall", _f(100 * DELAY_TH)),
        A("output_threshold_pct_rise", _f(100 * DELAY_TH)), A("output_threshold_pct_fall", _f(100 * DELAY_TH)),
        A("slew_lower_threshold_pct_rise", _f(100 * SLEW_LO)), A("slew_lower_threshold_pct_fall", _f(100 * SLEW_LO)),
        A("slew_upper_threshold_pct_rise", _f(100 * SLEW_HI)), A("slew_upper_threshold_pct_fall", _f(100 * SLEW_HI)),
        A("slew_derate_from_library", _f(1.0)),
        A("default_cell_leakage_power", "0"), A("default_fanout_load", _f(1.0)),
        A("default_inout_pin_cap", "0"), A("default_input_pin_cap", "0"), A("default_output_pin_cap", "0"),
        A("default_leakage_power_density", "0"),
        A("default_max_transition", _f(slews[-1])), A("default_max_capacitance", _f(loads[-1])),
        *([A("default_max_fanout", _f(fanout))] if fanout is not None else []),
        A("default_operating_conditions", S(corner.name)),
    ]
    # voltage_map over all pg pins in the library
    vmap = {}
    for c in cells:
        for p, _t in c.pg_pins():
            vmap[p] = corner.voltage(p, c)
    for p in sorted(vmap):
        at.append(A("voltage_map", [p, _f(vmap[p])]))
    oc = Group("operating_conditions", [S(corner.name)],
               [A("process", _f(1.0)), A("temperature", _f(corner.temp)), A("voltage", _f(corner.vdd)),
                A("tree_type", S("balanced_tree"))], [])
    lt = Group("lu_table_template", [tmpl],
               [A("variable_1", "input_net_transition"), A("variable_2", "total_output_net_capacitance"),
                A("index_1", [S(_row(range(1, n + 1)))]), A("index_2", [S(_row(range(1, m + 1)))])], [])
    pt = Group("power_lut_template", [ptmpl],
               [A("variable_1", "input_transition_time"), A("variable_2", "total_output_net_capacitance"),
                A("index_1", [S(_row(range(1, n + 1)))]), A("index_2", [S(_row(range(1, m + 1)))])], [])
    lib.groups += [oc, lt, pt]

    def table(kind, name, vals):
        return Group(kind, [name], [A("index_1", [S(_row(slews))]), A("index_2", [S(_row(loads))]),
                                    A("values", [S(_row(r)) for r in vals])], [])

    for c in sorted(cells, key=lambda c: c.name):
        d = data[c.name]
        cg = Group("cell", [S(c.name)], [], [])
        ca = cg.attributes
        ca.append(A("area", _f(c.area)))
        leak = d["leak"]
        ca.append(A("cell_leakage_power", _f(_mean(leak["w"]) * 1e9)))
        if c.level_shifter_type:
            ca += [A("is_level_shifter", "true"), A("level_shifter_type", S(c.level_shifter_type))]
        for st, w in sorted(zip(leak["states"], leak["w"]), key=lambda x: _when(x[0])):
            if st:
                cg.groups.append(Group("leakage_power", [], [A("value", _f(w * 1e9)), A("when", S(_when(st)))], []))
        for p, t in sorted(c.pg_pins()):
            pa = [A("pg_type", t), A("voltage_name", S(p))]
            if t in ("nwell", "pwell"):
                pa.append(A("physical_connection", "device_layer"))
            elif t == "primary_power" and p == c.power and c.nwell in dict(c.pg_pins()):
                pa.append(A("related_bias_pin", S(c.nwell)))
            elif t == "primary_ground" and c.pwell in dict(c.pg_pins()):
                pa.append(A("related_bias_pin", S(c.pwell)))
            cg.groups.append(Group("pg_pin", [S(p)], pa, []))
        for p in sorted(c.inputs):
            cr, cf = d["caps"].get(p, (0.0, 0.0))
            pa = [A("direction", "input"), A("capacitance", _f((cr + cf) / 2)),
                  A("rise_capacitance", _f(cr)), A("fall_capacitance", _f(cf)),
                  A("max_transition", _f(slews[-1])),
                  A("related_power_pin", S(c.input_supply(p))), A("related_ground_pin", S(c.ground))]
            if c.input_supply(p) != c.power:
                pa.append(A("input_signal_level", S(c.input_supply(p))))
            cg.groups.append(Group("pin", [S(p)], pa, []))
        for o in sorted(c.outputs):
            pa = [A("direction", "output"), A("function", S(c.function(o))),
                  A("related_power_pin", S(c.power)), A("related_ground_pin", S(c.ground)),
                  A("power_down_function", S("(" + " + ".join(
                      [f"!{q}" for q, t in c.pg_pins() if t == "primary_power"] + [c.ground]) + ")"))]
            og = Group("pin", [S(o)], pa, [])
            arcs = {k: v for k, v in d["arcs"].items() if k[1] == o}
            if arcs:
                pa += [A("max_capacitance", _f(loads[-1])), A("max_transition", _f(slews[-1]))]
                if fanout is not None:
                    pa.append(A("max_fanout", _f(fanout)))
            for (pin, _o), t in sorted(arcs.items()):
                og.groups.append(Group("internal_power", [], [A("related_pin", S(pin))],
                                       [table("rise_power", ptmpl, t["rise_power"]),
                                        table("fall_power", ptmpl, t["fall_power"])]))
            for (pin, _o), t in sorted(arcs.items()):
                og.groups.append(Group("timing", [], [A("related_pin", S(pin)), A("timing_sense", t["sense"]),
                                                      A("timing_type", "combinational")],
                                       [table(k, tmpl, t[k]) for k in
                                        ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
            cg.groups.append(og)
        lib.groups.append(cg)
    return lib


def _fanout(corner: Corner) -> float | None:
    """max_fanout of the corner's liberty.limits (None for a corner without limits)."""
    lim = pspec.data()["liberty"]["limits"].get(corner.name)
    return float(lim["max_fanout"]) if lim else None


def _header(corner: Corner, slews, loads, cells, grid: str = "spec") -> str:
    if grid == "spec":
        ix = pspec.get("liberty.index")
        if corner.grid_voltage() >= 1.0:
            how = [f" * grids (spec.yaml liberty): the kit hd tt_025C_1v80 grid, slews {_f(ix['hd_slew_ns'][0])}.."
                   f"{_f(ix['hd_slew_ns'][1])} ns, loads {_f(ix['hd_load_pf'][0])}..{_f(ix['hd_load_pf'][1])} pF, geometric;"]
        else:
            how = [f" * grids (spec.yaml liberty): slews geometric from max_transition/{_f(ix['slew_span'])} to "
                   f"max_transition, loads from {_f(ix['load_min_pf'])} pF to max_capacitance;"]
        how.append(" *   3 significant digits; the tops are this corner's liberty.limits.")
    else:
        how = [" * grids: given by the caller (not the spec's Liberty grid)."]
    fo = _fanout(corner)
    return "\n".join([
        "/* ostrack NLDM library, characterised with ngspice by ostrack.char",
        f" * corner {corner.name}: models combined/sky130.lib.spice section {corner.section}, "
        f"{_f(corner.temp)} C, VPWR {_f(corner.vdd)} V" + (f", VDDL {_f(corner.vddl)} V" if corner.vddl else ""),
        f" * slew index (ns, 20-80 %, input ramp linear): {_row(slews)}",
        f" * load index (pF): {_row(loads)}",
        *how,
        f" * limits: max_transition {_f(slews[-1])} ns, max_capacitance {_f(loads[-1])} pF"
        + (f", max_fanout {_f(fo)}" if fo is not None else "") + " (library defaults and every pin).",
        " * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)",
        " * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).",
        " * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);",
        " * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).",
        f" * {SIM_OPTIONS[1:]}; max step = window/{steps_per_window()}; settled = within {100 * settle_tol():g} % of VDD of the rail or flat over the last half window.",
        " */", ""])


def render(cells, corner, data, slews, loads, lib_name, grid: str = "spec") -> str:
    lib = _build_library(cells, corner, data, slews, loads, lib_name)
    return _header(corner, slews, loads, cells, grid) + str(lib) + "\n"


# ---------------------------------------------------------------------------------------
# public entry points

def characterise(cells: list[CellSpec], corner: Corner, jobs: int = 1, *, slews=None, loads=None,
                 n_index: int | None = None, workdir: str | Path | None = None, lib_name: str | None = None,
                 quiet: bool = False) -> str:
    """Characterise `cells` at `corner` and return the Liberty text (deterministic). Without
    slews/loads the grid is the spec's (spec_indices, n_index points; default liberty.n_index)."""
    grid = "spec" if slews is None and loads is None else "caller"
    if slews is None or loads is None:
        ds, dl = spec_indices(corner, n_index)
        slews = list(ds if slews is None else slews)
        loads = list(dl if loads is None else loads)
    slews, loads = sorted(slews), sorted(loads)
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise ValueError("duplicate cell names")
    own = workdir is None
    root = Path(tempfile.mkdtemp(prefix="ostrack-char-")) if own else Path(workdir)
    joblist = []
    for c in sorted(cells, key=lambda c: c.name):
        base = root / corner.name / c.name
        joblist.append(_Job("leak", c, corner, None, tuple(slews), tuple(loads), str(base / "leak")))
        if not c.no_inputs:
            for k, case in enumerate(derive_arcs(c)):
                side = "".join(f"{p}{b}" for p, b in case.side)
                joblist.append(_Job("arc", c, corner, case, tuple(slews), tuple(loads),
                                    str(base / f"{case.pin}_{case.out}_{side or 'x'}")))
    results = _run_jobs(joblist, jobs, quiet)
    data = {}
    for c in cells:
        leak = next(r for j, r in results if j.kind == "leak" and j.spec == c)
        arcres = {j.case: r for j, r in results if j.kind == "arc" and j.spec == c}
        data[c.name] = _assemble(c, corner, arcres, leak, slews, loads)
    if own:
        shutil.rmtree(root, ignore_errors=True)
    return render(cells, corner, data, slews, loads, lib_name or f"ostrack_{corner.name}", grid)


def write_lib(path: str | Path, cells: list[CellSpec], corner: Corner, jobs: int = 1, **kw) -> str:
    text = characterise(cells, corner, jobs, **kw)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


# ---------------------------------------------------------------------------------------
# reading / interpolation / re-simulation

def read_lib(path_or_text: str | Path):
    from liberty.parser import parse_liberty
    s = str(path_or_text)
    text = Path(s).read_text() if "\n" not in s and Path(s).exists() else s
    return parse_liberty(text)


def _arr(g, key) -> list[list[float]]:
    v = g[key]
    rows = [str(x.value if hasattr(x, "value") else x) for x in (v if isinstance(v, list) else [v])]
    return [[float(t) for t in r.replace("\\", "").split(",") if t.strip()] for r in rows]


def interp_table(idx1: list[float], idx2: list[float], vals: list[list[float]], x: float, y: float) -> float:
    """Liberty NLDM lookup: bilinear in the index values, linear extrapolation outside."""
    def seg(idx, v):
        if len(idx) == 1:
            return 0, 0, 0.0
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, k + 1, (v - idx[k]) / (idx[k + 1] - idx[k])
    i0, i1, u = seg(idx1, x)
    j0, j1, t = seg(idx2, y)
    return ((1 - u) * (1 - t) * vals[i0][j0] + u * (1 - t) * vals[i1][j0]
            + (1 - u) * t * vals[i0][j1] + u * t * vals[i1][j1])


def lib_tables(lib, cell: str, pin: str, out: str) -> dict[str, tuple[list[float], list[float], list[list[float]]]]:
    from liberty.types import select_cell, select_pin
    cg = select_cell(lib, cell)
    og = select_pin(cg, out)
    for tg in og.get_groups("timing"):
        if str(tg["related_pin"]).strip('"') == pin:
            res = {}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = tg.get_groups(k)[0]
                res[k] = (_arr(g, "index_1")[0], _arr(g, "index_2")[0], _arr(g, "values"))
            return res
    raise KeyError(f"no timing arc {pin}->{out} in {cell}")


@dataclass
class ResimResult:
    cell: str
    arc: str
    slew: float             # ns
    load: float             # pF
    sim: dict[str, float]    # ns
    table: dict[str, float]  # ns
    rel_err: dict[str, float]
    tol: float

    @property
    def max_rel_err(self) -> float:
        return max(abs(v) for v in self.rel_err.values())

    @property
    def passed(self) -> bool:
        return self.max_rel_err <= self.tol


def resim_check(lib_path: str | Path, cell: CellSpec, arc: str, corner: Corner, *,
                slew: float | None = None, load: float | None = None, tol: float | None = None,
                workdir: str | Path | None = None) -> ResimResult:
    """Re-simulate arc "A->Y" at an off-grid point (default: geometric mid-point of the middle
    index intervals) and compare cell_rise/cell_fall/rise_/fall_transition with the table lookup.
    tol (relative) defaults to spec bounds.resim_tol."""
    tol = float(pspec.get("bounds.resim_tol")) if tol is None else tol
    pin, out = [s.strip() for s in arc.split("->")]
    lib = read_lib(lib_path)
    tabs = lib_tables(lib, cell.name, pin, out)
    i1, i2, _ = tabs["cell_rise"]
    if slew is None:
        a = max(0, len(i1) // 2 - 1)
        slew = math.sqrt(i1[a] * i1[min(a + 1, len(i1) - 1)])
    if load is None:
        b = max(0, len(i2) // 2 - 1)
        load = math.sqrt(i2[b] * i2[min(b + 1, len(i2) - 1)])
    cases = [c for c in derive_arcs(cell) if c.pin == pin and c.out == out]
    if not cases:
        raise KeyError(f"{cell.name}: no arc {arc}")
    own = workdir is None
    root = Path(tempfile.mkdtemp(prefix="ostrack-resim-")) if own else Path(workdir)
    jobs = [_Job("arc", cell, corner, c, (slew,), (load,), str(root / f"resim_{k}")) for k, c in enumerate(cases)]
    res = _run_jobs(jobs, 1, quiet=True)
    leak = {"states": [], "w": []}
    d = _assemble(cell, corner, {j.case: r for j, r in res}, leak, [slew], [load])["arcs"][(pin, out)]
    if own:
        shutil.rmtree(root, ignore_errors=True)
    sim, tab, err = {}, {}, {}
    for k, (x1, x2, v) in tabs.items():
        sim[k] = d[k][0][0]
        tab[k] = interp_table(x1, x2, v, slew, load)
        err[k] = (tab[k] - sim[k]) / sim[k]
    return ResimResult(cell.name, arc, slew, load, sim, tab, err, tol)


# ---------------------------------------------------------------------------------------
# tool checks

def sta_check(lib_path: str | Path, workdir: str | Path | None = None) -> tuple[bool, str]:
    """OpenSTA reads the Liberty; pass = no Warning/Error in its output."""
    wd = Path(workdir or tempfile.mkdtemp(prefix="ostrack-sta-"))
    wd.mkdir(parents=True, exist_ok=True)
    tcl = wd / "read.tcl"
    tcl.write_text(f'read_liberty "{Path(lib_path).resolve()}"\nputs "OSTRACK_STA_OK"\n')
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    ok = p.returncode == 0 and "OSTRACK_STA_OK" in out and not re.search(r"\bwarning\b|\berror\b", out, re.I)
    return ok, out


def yosys_check(lib_path: str | Path) -> tuple[bool, str]:
    p = subprocess.run(["yosys", "-q", "-p", f'read_liberty -lib "{Path(lib_path).resolve()}"'],
                       capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    return p.returncode == 0 and not re.search(r"\bwarning\b|\berror\b", out, re.I), out


# ---------------------------------------------------------------------------------------
# CLI

def load_specs(path: str | Path) -> list[CellSpec]:
    """JSON list of CellSpec fields; relative netlist paths are relative to the JSON file."""
    p = Path(path)
    return [CellSpec.from_dict(d, p.parent) for d in json.loads(p.read_text())]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.char", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char", help="characterise cells into a Liberty file")
    c.add_argument("specs", help="JSON cell list")
    c.add_argument("--corner", required=True, help="a corner of spec.yaml, e.g. tt_027C_0v40 (VDDL: tt_027C_1v80_l0v40)")
    c.add_argument("--cells", nargs="*", help="only these cell names")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    c.add_argument("-n", "--n-index", type=int, help="points per index (default: spec liberty.n_index)")
    c.add_argument("--slews", help="comma list, ns")
    c.add_argument("--loads", help="comma list, pF")
    c.add_argument("-o", "--out", required=True)
    c.add_argument("--workdir", help="keep ngspice decks/logs here (e.g. build/char)")
    c.add_argument("--lib-name")
    r = sub.add_parser("resim", help="re-simulate one arc off-grid and compare with the table")
    r.add_argument("lib")
    r.add_argument("specs")
    r.add_argument("cell")
    r.add_argument("arc", help='e.g. "A->Y"')
    r.add_argument("--corner", required=True)
    r.add_argument("--slew", type=float)
    r.add_argument("--load", type=float)
    k = sub.add_parser("check", help="OpenSTA + yosys read the Liberty without warnings")
    k.add_argument("lib")
    a = ap.parse_args(argv)
    try:
        return _main(a)
    except pspec.SpecError as e:      # an unknown corner, a missing limit: one line
        print(f"char: {e}", file=sys.stderr)
        return 2


def _main(a) -> int:
    if a.cmd == "char":
        specs = load_specs(a.specs)
        if a.cells:
            specs = [s for s in specs if s.name in a.cells]
        fl = lambda s: [float(x) for x in s.split(",")] if s else None
        write_lib(a.out, specs, Corner.of(a.corner), a.jobs, slews=fl(a.slews), loads=fl(a.loads),
                  n_index=a.n_index, workdir=a.workdir, lib_name=a.lib_name)
        print(f"[char] wrote {a.out}")
        return 0
    if a.cmd == "resim":
        spec = next(s for s in load_specs(a.specs) if s.name == a.cell)
        res = resim_check(a.lib, spec, a.arc, Corner.of(a.corner), slew=a.slew, load=a.load)
        print(f"[resim] {res.cell} {res.arc} slew {res.slew:.6g} ns load {res.load:.6g} pF")
        for q in res.sim:
            print(f"  {q:16s} sim {res.sim[q]:.6g} table {res.table[q]:.6g} err {100 * res.rel_err[q]:+.2f} %")
        print("[resim] PASS" if res.passed else "[resim] FAIL")
        return 0 if res.passed else 1
    if a.cmd == "check":
        ok1, o1 = sta_check(a.lib)
        ok2, o2 = yosys_check(a.lib)
        print(f"[check] OpenSTA {'OK' if ok1 else 'FAIL'}\n{o1.strip()}")
        print(f"[check] yosys {'OK' if ok2 else 'FAIL'}\n{o2.strip()}")
        return 0 if ok1 and ok2 else 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
