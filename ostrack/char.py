"""NLDM Liberty characterisation with ngspice (sub-threshold 0.4 V and nominal 1.8 V).

Method (see docs/characterisation.md):
  * arcs, unateness and sensitising side-input values come from the Liberty `function`
    by enumerating the truth table;
  * corners come from spec.yaml (`corners.<name>`: model section, temperature, VPWR, VDDL);
    the name alone decides nothing. The table indices and the Liberty limits come from
    `liberty.limits.<corner>`: the slew index is geometric from max_transition/slew_span to
    max_transition (>= 1 V corners: the kit hd grid, whose top must equal the spec), the
    load index from load_min_pf to max_capacitance; max_fanout is written as given; each
    output's max_capacitance is the largest load at which its own transition tables stay within
    max_transition (pin_max_capacitance), so a load the pin allows never drives a slew it forbids;
  * one ngspice run per (cell, input pin, sensitising vector) sweeps every slew x load
    point in a `.control` loop (`alter` of the input pulse source and the load cap); each
    edge of a point is a transient of its own that starts from the DC operating point of the
    state before it, with a window that grows until the output has settled (within
    `bounds.char.settle_tol` of VDD of its rail, or on a plateau beyond the slew threshold)
    and the edge energy has stopped changing; the DC power of the old state is taken off up
    to the output's 50 % crossing, the new state's after it (arc_deck);
  * one ngspice run per cell does all leakage states (`op` per input state, each supply's
    current read with that supply at 0 V, at bounds.char.leak_gmin and 1000x lower);
  * thresholds follow the kit's hd Liberty: delay 50 % -> 50 %, transition 20 % -> 80 %
    (slew_derate 1.0), input ramps are linear with their 20-80 % time equal to the index;
  * units: time ns, capacitance pF, leakage nW, internal energy pJ (V x pF), as the kit;
  * models: the corner's whole section of the kit's combined library (spice.run with
    whole_models; other benches read only the files their devices need, ostrack.kitmodels).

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
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from . import outfiles
from . import spec as pspec
from . import spice

# ---------------------------------------------------------------------------------------
# thresholds (fractions of the swing) - match sky130_fd_sc_hd Liberty headers
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
# itl1: Newton iterations of a DC operating point before gmin and source stepping. The
# default 100 (and 1000) were too few for sub-threshold stack and diode-connected nodes at ss
# (a21oi_1, nor2_1, schmitt_1, tiehi_1), and ngspice then falls back to a 10 us "transient
# op": a state that is not DC (see _no_fallback).
# reltol 1e-7 (notes section 8 gave 1e-6): the edge energy of a stack node that creeps for ms
# converges only there; independent bench (verify/libindep.py) on a21oi_1 A1 fall_power at tt
# [0,0]: 9.62e-5 pJ at 1e-5, 1.060e-4 at 1e-6, 1.082e-4 at 1e-7; at 1e-6 the committed ss
# nor2_1 A fall_power [5,0] was 12 % below the bench
SIM_OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-7 method=gear itl1=10000"
# what ngspice prints when no DC solution was found and it took a short transient instead
OP_FALLBACK = "Transient op started"
# a run with an `op` that fell back is run again with these lines first in its .control, in
# turn (Newton iterations and stepping counts; t408 a21oi_1 and schmitt_1 at ss needed the
# second); every `op` of the last attempt must be DC or the run fails
OP_RETRY = ("", "option itl1=100000", "option itl1=100000 gminsteps=1000 srcsteps=100")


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
            "bounds.char.settle_tol", "bounds.char.steps_per_window", "bounds.char.max_grow",
            "bounds.char.leak_gmin", "bounds.char.leak_gmin_tol", "bounds.char.leak_res_a"]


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
    res = spice.run(deck, workdir, name="timescale", whole_models=True)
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


def _bench(spec: CellSpec, corner: Corner, sources: dict[str, str], shift: float = 0.0) -> str:
    """Common deck head: models, DUT with port order from the netlist, pg sources (each at its
    voltage - `shift`: the same circuit seen from another reference; the caller shifts the
    input sources it gives), load capacitors to the ground pin."""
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
        lines.append(f"VS_{p} pg_{p} 0 {_num(corner.voltage(p, spec) - shift)}")
    for p in spec.inputs:
        lines.append(f"VI_{p} in_{p} 0 {sources.get(p, _num(-shift))}")
    lines.append(f"XDUT {' '.join(node[p] for p in ports)} {spec.subckt}")
    for o in spec.outputs:
        lines.append(f"CL_{o} out_{o} pg_{spec.ground} 1f")
    return "\n".join(lines)


def _supplies(spec: CellSpec, corner: Corner) -> list[tuple[str, float]]:
    return [(p, corner.voltage(p, spec)) for p, _ in spec.pg_pins() if corner.voltage(p, spec) != 0.0]


def arc_deck(spec: CellSpec, corner: Corner, case: ArcCase, slews: list[float],
             loads: list[float]) -> str:
    """All slew x load points of one ArcCase in one ngspice run. Results printed as
    p<i>_<j>_<q><k> with q in d t e q w and k the edge (1: input rises, 2: falls).

    * Each edge is a transient of its own that starts from the DC operating point of the state
      before it (the input at its old level, the side inputs held): every node, the inner
      nodes of a stack too, is settled, however long the cell would have to sit in that state.
    * The window after the ramp grows x4 until the output has settled and the edge's energy
      has stopped changing: the part drawn in the last half window is below settle_tol of the
      larger of |E| and C_load*VDD^2. A node that still draws current after the output has
      settled (a stack node creeping to its DC level through a device in sub-threshold) is
      inside the window.
    * Energy of an edge = supply energy from the start of the ramp to the window end - the old
      state's DC supply power up to the output's 50 % crossing - the new state's after it.
      Both DC powers come from `op`s of the two states in this run, with the transients'
      options and netlist, so gmin's own current cancels. C*V^2/2 is taken off in _assemble.
    * The deck is written with every source shifted by -VPWR (the same circuit seen from its
      power rail): a supply current is the sum of branch currents at its node, and at a node
      at 0.4 V those carry terms of ~1e-3 A whose rounding (~1e-18..1e-17 A) integrated over
      a second-long ss window moved the energy by half (see leakage_deck). At 0 V they vanish.
      Levels and thresholds below are physical; `lv` writes them in the shifted frame."""
    shift = corner.voltage(spec.power, spec)
    lv = lambda x: _num(x - shift)
    vin = corner.voltage(spec.input_supply(case.pin), spec)
    vout = corner.vdd
    src = {p: lv(corner.voltage(spec.input_supply(p), spec) if b else 0.0) for p, b in case.side}
    src[case.pin] = f"pulse({lv(0.0)} {lv(vin)} 1n 1n 1n 1n 1)"
    head = _bench(spec, corner, src, shift)
    sup = _supplies(spec, corner)
    o = f"out_{case.out}"
    tol = settle_tol() * vout
    lo_out = 0.0 if case.positive else vout           # output with the input low
    hi_out = vout - lo_out                            # output with the input high
    power = " + ".join(f"{_num(v)}*(-i(vs_{p}))" for p, v in sup) or "0"
    # vectors made before the first analysis live in the `const` plot and survive every later
    # `op`/`tran` (a vector first made after one is lost with its plot at the next)
    keep = ["ps0", "ps1", "vs0", "vs1", "wrow1", "wrow2", "w1", "w2", "w", "ok", "tries", "tr", "td", "tstop",
            "tmax", "te", "th", "vx", "vh", "t50", "ew", "eh", "emag", "oko", "oke", "tq", "t1", "t2", "q1", "q2"]
    keep += [f"j{x}_{p.lower()}" for p, _v in sup for x in ("w", "h")]
    body = [f"let {x} = 0" for x in keep]
    # the two DC states: steady supply power, and the output each holds (the function's value)
    for k, lvl, want in (("0", 0.0, lo_out), ("1", vin, hi_out)):
        body += [f"alter @vi_{case.pin}[pulse] = [ {lv(lvl)} {lv(lvl)} 1e-9 1e-9 1e-9 1 2 ]", "op",
                 f"let ps{k} = {power}", f"let vs{k} = v({o})",
                 f"if abs(vs{k}-({lv(want)})) gt {_num(SLEW_LO * vout)}", f"  let dc{k}_bad = vs{k}+{_num(shift)}",
                 f"  print dc{k}_bad", "  quit", "end"]
    w0 = (4.0 * slews[0] / (SLEW_HI - SLEW_LO) + (1.0 if vout < 1 else 0.05)) * 1e-9
    body += [f"let wrow1 = {_num(w0)}", f"let wrow2 = {_num(w0)}"]
    for a, s in enumerate(slews):
        tr = s / (SLEW_HI - SLEW_LO) * 1e-9
        body += ["let w1 = wrow1", "let w2 = wrow2"]
        for b, c in enumerate(loads):
            tag = f"p{a}_{b}"
            cv2 = c * 1e-12 * vout ** 2
            body += [f"alter cl_{case.out} {_num(c * 1e-12)}", f"let tr = {_num(tr)}", "let td = tr/10"]
            for k in ("1", "2"):
                v0, v1 = (0.0, vin) if k == "1" else (vin, 0.0)
                o_end = hi_out if k == "1" else lo_out
                p_old, p_new = ("ps0", "ps1") if k == "1" else ("ps1", "ps0")
                r = "rise" if o_end > vout / 2 else "fall"
                body += [
                    "let ok = 0", "let tries = 0",
                    f"while ok = 0 and tries lt {max_grow()}",
                    f"  let w = w{k}",
                    "  let tstop = td+tr+w", "  let tmax = (tr+w)/%d" % steps_per_window(),
                    f"  alter @vi_{case.pin}[pulse] = [ {lv(v0)} {lv(v1)} $&td $&tr $&tr 1e6 2e6 ]",
                    "  tran $&tmax $&tstop 0 $&tmax",
                    "  let te = tstop-w/50", "  let th = tstop-w/2",
                    "  let vx = 1e99", "  let vh = 1e99", "  let t50 = 1e99",
                    f"  meas tran vx find v({o}) at=$&te",
                    f"  meas tran vh find v({o}) at=$&th",
                    f"  meas tran t50 when v({o})={lv(DELAY_TH * vout)} {r}=LAST",
                ]
                for p, _v in sup:
                    body += [f"  let jw_{p.lower()} = 1e99", f"  let jh_{p.lower()} = 1e99",
                             f"  meas tran jw_{p.lower()} integ i(vs_{p}) from=$&td to=$&tstop",
                             f"  meas tran jh_{p.lower()} integ i(vs_{p}) from=$&td to=$&th"]
                ew = " + ".join(f"{_num(v)}*(-jw_{p.lower()})" for p, v in sup) or "0"
                eh = " + ".join(f"{_num(v)}*(-jh_{p.lower()})" for p, v in sup) or "0"
                body += [
                    f"  let ew = {ew} - {p_old}*(t50-td) - {p_new}*(tstop-t50)",
                    f"  let eh = {eh} - {p_old}*(t50-td) - {p_new}*(th-t50)",
                    # settled output: at the rail, or on a plateau (moved < tol/5 over the last
                    # half window) beyond the slew threshold (a ratioed output, e.g. 97 % of VDD);
                    # (`<`, `|` in a `let` are shell redirections in ngspice: use lt/or/and)
                    f"  let oko = abs(vx-({lv(o_end)})) lt {_num(tol)} or (abs(vx-vh) lt {_num(tol / 5)}"
                    f" and abs(vx-({lv(o_end)})) lt {_num(SLEW_LO * vout)})",
                    # settled energy (the output crossed 50 % before the last half window)
                    "  let emag = abs(ew)", f"  if emag lt {_num(cv2)}", f"    let emag = {_num(cv2)}", "  end",
                    f"  let oke = t50 lt th and abs(ew-eh) lt {_num(settle_tol())}*emag",
                    "  if oko and oke", "    let ok = 1", "  else", f"    let w{k} = w*4", "  end",
                    "  let tries = tries+1",
                    "end",
                    # a point that never settles ends the run at once (reported by _run_job)
                    "if ok = 0", f"  let {tag}_ok = 0", f"  let {tag}_w = w", f"  print {tag}_ok",
                    f"  print {tag}_w", "  quit", "end",
                ]
                lo, hi = SLEW_LO * vout, SLEW_HI * vout
                a_, b_ = (lo, hi) if r == "rise" else (hi, lo)
                body += [
                    # the input crosses 50 % of its swing half way up its linear ramp
                    f"let {tag}_d{k} = t50-(td+tr*{_num(DELAY_TH)})",
                    f"let t{k} = 1e99",
                    f"meas tran t{k} trig v({o}) val={lv(a_)} {r}=LAST targ v({o}) val={lv(b_)} {r}=LAST",
                    f"let {tag}_t{k} = t{k}",
                    f"let {tag}_e{k} = ew",
                    # input charge during the ramp (positive into the pin on the rising edge)
                    "let tq = td+tr", f"let q{k} = 1e99", f"meas tran q{k} integ i(vi_{case.pin}) from=$&td to=$&tq",
                    f"let {tag}_q{k} = {'-' if k == '1' else ''}q{k}",
                    f"let {tag}_w{k} = w",
                ]
                # printed now: a vector made after an analysis is gone after the next one
                body += [f"print {tag}_{q}{k}" for q in ("d", "t", "e", "q", "w")]
            body += [f"let {tag}_ok = 1", f"print {tag}_ok"]
            if b == 0:
                body += ["let wrow1 = w1", "let wrow2 = w2"]
    return head + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"


def leak_gmin() -> float:
    """gmin (S) of the leakage `op`s; the value must not move by more than leak_gmin_tol when
    it is lowered 1000x (at the transients' 1e-15 S, gmin's own current across each junction
    was most of the ss leakage)."""
    return float(pspec.get("bounds.char.leak_gmin"))


def leak_gmin_tol() -> float:
    return float(pspec.get("bounds.char.leak_gmin_tol"))


def leak_floor(corner: Corner) -> float:
    """The smallest leakage power (W) the pair of `op`s resolves: what one conductance of the
    lower gmin (leak_gmin/1000) across the highest supply dissipates. A value below it is
    written as 0 (the tie cells: no DC path within their devices, +-1e-28 W of rounding)."""
    v = max([corner.vdd] + ([corner.vddl] if corner.vddl else []))
    return leak_gmin() / 1000 * v * v


def _no_fallback(job: "_Job", wd: Path, name: str) -> None:
    """A run any of whose operating points came from ngspice's transient fallback is refused:
    that state is where a 10 us transient stopped, not a settled DC state."""
    log = (wd / f"{name}.log").read_text(errors="replace")
    if OP_FALLBACK in log:
        raise spice.SpiceError(f"{job.label()} @ {job.corner.name}: a DC operating point did not converge "
                               f"and ngspice took its transient fallback, not a DC state (see {wd}/{name}.log)")


def _run_dc_safe(job: "_Job", deck: str, wd: Path, name: str, **kw) -> dict:
    """spice.run of `deck`, again with each OP_RETRY line while an `op` fell back; the last
    attempt goes through _no_fallback."""
    for k, extra in enumerate(OP_RETRY):
        last = k == len(OP_RETRY) - 1
        try:
            res = spice.run(deck.replace("\n.control\n", f"\n.control\n{extra}\n", 1) if extra else deck,
                            wd, name=name, whole_models=True, **kw)
        except spice.SpiceError:     # the fallback itself failed ("timestep too small"): next attempt
            if last or OP_FALLBACK not in (wd / f"{name}.log").read_text(errors="replace"):
                raise
            continue
        if last or OP_FALLBACK not in (wd / f"{name}.log").read_text(errors="replace"):
            break
    _no_fallback(job, wd, name)
    return res


def dc_netlist(text: str) -> str:
    """The netlist as DC sees it: in every subckt the ends of each resistor are merged into one
    node (two ports are never merged: their resistor stays) and capacitors are dropped. At DC
    an extracted resistor carries at most pA, whose drop (< 1 nV) is below the solver's
    tolerance; in the matrix its conductance (up to 0.6 S in a PEX) sits beside the 1e-21 S
    of the leakage `op`s, and Newton then failed on sub-threshold nodes at ss (t408 schmitt_1)
    or stopped 2 % off (the value then moved with every solver setting)."""
    lines: list[str] = []
    for ln in text.splitlines():                       # join `+` continuation lines
        if ln.lstrip().startswith("+") and lines:
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln)
    out, body, head, ports = [], [], None, []
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            head, ports, body = ln, [w for w in t[2:] if "=" not in w], []
            continue
        if head is None:
            out.append(ln)
            continue
        if not (t and t[0].lower() == ".ends"):
            if t and not t[0].startswith("*"):
                body.append(t)
            continue
        par: dict[str, str] = {}

        def root(x: str) -> str:
            while par.get(x, x) != x:
                x = par[x]
            return x
        kept = []
        for e in body:
            kind = e[0][0].upper()
            if kind == "C":
                continue
            if kind == "R":
                a, b = root(e[1]), root(e[2])
                if a == b:
                    continue
                if a in ports and b in ports:
                    kept.append(e)
                    continue
                if b in ports:
                    a, b = b, a
                par[b] = a
                continue
            kept.append(e)
        out.append(head)
        out += [" ".join([e[0]] + [w if "=" in w else root(w) for w in e[1:]]) for e in kept]
        out.append(t and " ".join(t) or ".ends")
        head = None
    return "\n".join(out) + "\n"


def leak_res_a() -> float:
    """Supply-current resolution (A) of ngspice on the kit's models, used where two ways of
    reading one leakage current must agree (bounds.char.leak_res_a)."""
    return float(pspec.get("bounds.char.leak_res_a"))


def leakage_deck(spec: CellSpec, corner: Corner, states: list[dict[str, int]]) -> str:
    """`op` per input state; leakage power = sum of V x I over the non-zero supplies.

    Each supply's current is read from an `op` in which every source is shifted so that this
    supply sits at 0 V (the circuit is the same, only the reference moves). A supply current
    is solved as the sum of the branch currents at its node, and at a node at 0.4 V those
    carry terms of ~1e-3 A (the models' 50 ohm body resistor networks, the PEX resistors)
    whose rounding leaves the current in steps of 2^-60 A (8.7e-19 A) and off by up to 6e-17 A:
    more than a whole sub-threshold state's leakage at ss. At 0 V those terms vanish (inv_1 at
    ss: the supply current then equals the off pfet's drain current as the model gives it).
    Each state is solved at gmin = leak_gmin and at leak_gmin/1000 (lk<state>_<group>_<g>,
    the current each supply group delivers), and once more unshifted, where the grounds sit at
    0 V, for the current that returns through them (lk<state>_gnd): by KCL the same current,
    read where the other rounding vanishes. The caller runs it on dc_netlist's text."""
    head = _bench(spec, corner, {})
    groups: dict[float, list[str]] = {}
    for p, v in _supplies(spec, corner):
        groups.setdefault(v, []).append(p)
    pg = [(p, corner.voltage(p, spec)) for p, _t in spec.pg_pins()]
    grounds = [p for p, v in pg if v == 0.0]
    body = []
    for k, st in enumerate(states):
        frames = [(gi, vref, pins, gk, g) for gi, (vref, pins) in enumerate(sorted(groups.items()))
                  for gk, g in enumerate((leak_gmin(), leak_gmin() / 1000))]
        for gi, vref, pins, gk, g in frames + [(None, 0.0, grounds, 0, leak_gmin())]:
            body.append(f"option gmin={_num(g)}")
            body += [f"alter vs_{p} {_num(v - vref)}" for p, v in pg]
            for p in spec.inputs:
                lvl = corner.voltage(spec.input_supply(p), spec) if st.get(p) else 0.0
                body.append(f"alter vi_{p} {_num(lvl - vref)}")
            body.append("op")
            if gi is None:        # returned through the grounds (into the sources' + nodes)
                name, expr = f"lk{k}_gnd", " + ".join(f"i(vs_{p})" for p in pins) or "0"
            else:                 # delivered by the supply group
                name, expr = f"lk{k}_{gi}_{gk}", " + ".join(f"-i(vs_{p})" for p in pins)
            body += [f"let {name} = {expr}", f"print {name}"]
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
        wd.mkdir(parents=True, exist_ok=True)
        dc = wd / "dc.spice"                   # the netlist with its resistors merged (dc_netlist)
        dc.write_text(dc_netlist(job.spec.netlist_path().read_text(errors="replace")))
        spec = dataclasses.replace(job.spec, netlist=str(dc))
        res = _run_dc_safe(job, leakage_deck(spec, job.corner, states), wd, "leak")
        volts = sorted({v for _p, v in _supplies(job.spec, job.corner)})
        floor = leak_floor(job.corner)
        w = []
        for k, st in enumerate(states):
            what = f"{job.label()} @ {job.corner.name}: leakage {_when(st) or '(no inputs)'}"
            got = [sum(v * res[f"lk{k}_{gi}_{gk}"] for gi, v in enumerate(volts)) for gk in (0, 1)]
            if abs(got[0] - got[1]) > leak_gmin_tol() * abs(got[0]) + floor:
                raise spice.SpiceError(
                    f"{what} moves from {got[0]:.4g} to {got[1]:.4g} W when gmin is lowered from {leak_gmin():g} "
                    f"to {leak_gmin() / 1000:g} S (bounds.char.leak_gmin_tol {leak_gmin_tol():g}; see {wd}/leak.log)")
            i_sup = sum(res[f"lk{k}_{gi}_0"] for gi in range(len(volts)))
            i_gnd = res[f"lk{k}_gnd"]
            if abs(i_sup - i_gnd) > leak_gmin_tol() * abs(i_gnd) + leak_res_a():
                raise spice.SpiceError(
                    f"{what}: the supplies deliver {i_sup:.4g} A but {i_gnd:.4g} A returns through the grounds "
                    f"(KCL, each read at 0 V; bounds.char.leak_res_a {leak_res_a():g} A; see {wd}/leak.log)")
            w.append(got[0] if abs(got[0]) >= floor else 0.0)
        return job, {"states": states, "w": w}
    deck = arc_deck(job.spec, job.corner, job.case, list(job.slews), list(job.loads))
    res = _run_dc_safe(job, deck, wd, "arc", timeout_s=3600)
    log = (wd / "arc.log").read_text(errors="replace")
    if "No such file or directory" in log:   # a control line ngspice took as a redirection
        raise spice.SpiceError(f"{job.label()}: ngspice control script error (see {wd}/arc.log)")
    for k in ("0", "1"):
        if res.get(f"dc{k}_bad") is not None:
            raise spice.SpiceError(
                f"{job.label()} @ {job.corner.name}: with {job.case.pin}={k} the DC output is "
                f"{res[f'dc{k}_bad']:.4g} V, not the function's value (see {wd}/arc.log)")
    n, m = len(job.slews), len(job.loads)
    for a in range(n):
        for b in range(m):
            if res.get(f"p{a}_{b}_ok") == 0:
                raise spice.SpiceError(
                    f"{job.label()} @ {job.corner.name}: output or edge energy did not settle (output within "
                    f"{100 * settle_tol():g} % of VDD of its rail or on a plateau, energy of the last half window "
                    f"below {100 * settle_tol():g} %) at slew {job.slews[a]} ns load {job.loads[b]} pF "
                    f"(window grown to {res.get(f'p{a}_{b}_w', 0):.3g} s; see {wd}/arc.log)")
    out = {}
    for q in ("d1", "d2", "t1", "t2", "e1", "e2", "q1", "q2", "w1", "w2", "ok"):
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


def _build_library(cells: list[CellSpec], corner: Corner, data: dict, slews, loads, lib_name: str,
                   strict: bool = True):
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
                tabs = [(f"{pin}->{o} {k}", t[k]) for (pin, _o), t in sorted(arcs.items())
                        for k in ("rise_transition", "fall_transition")]
                try:
                    pa.append(A("max_capacitance", _f(pin_max_capacitance(tabs, slews, loads, slews[-1]))))
                except ValueError as e:
                    # a library on the spec's grid must not claim a limit its tables break; a
                    # caller's grid (a comparison, not a library) makes no claim for that pin
                    if strict:
                        raise ValueError(f"{c.name} pin {o} at {corner.name}: {e}") from None
                pa.append(A("max_transition", _f(slews[-1])))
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


def _floor_sig(x: float, sig: int = 3) -> float:
    """x rounded down to `sig` significant digits (a limit written shorter must stay a limit)."""
    e = math.floor(math.log10(x)) - (sig - 1)
    return float(f"{math.floor(x / 10.0 ** e)}e{e}")


def pin_max_capacitance(tables, slews, loads, max_tr: float) -> float:
    """An output pin's max_capacitance from its own transition tables (issue 38): the largest
    load, at most the top of the load index, up to which every table in `tables` ((name, rows),
    rows over `slews`, columns over `loads`) stays within `max_tr` at every input slew of the
    index. Between load points the tables are linear (as an STA looks them up; a slew between
    two rows lies between them), so the first crossing of each row is exact; below the top the
    value is rounded down to 3 significant digits. ValueError when a row is over `max_tr`
    already at the smallest load: no load makes that pin legal."""
    lim = loads[-1]
    for name, rows in tables:
        for s, row in zip(slews, rows):
            if row[0] > max_tr:
                raise ValueError(f"{name} is {_f(row[0])} ns at input slew {_f(s)} ns and the smallest load "
                                 f"{_f(loads[0])} pF, over max_transition {_f(max_tr)} ns: no max_capacitance fits")
            for k in range(1, len(loads)):
                if row[k] > max_tr:
                    lim = min(lim, loads[k - 1] + (max_tr - row[k - 1]) * (loads[k] - loads[k - 1])
                              / (row[k] - row[k - 1]))
                    break
    return lim if lim >= loads[-1] else _floor_sig(lim)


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
        f" * limits: max_transition {_f(slews[-1])} ns (library default and every pin), max_capacitance"
        f" {_f(loads[-1])} pF" + (f", max_fanout {_f(fo)}" if fo is not None else "") + " (library defaults);",
        " *   an output's max_capacitance is the largest load, up to that, at which each of its transition",
        " *   tables stays within max_transition at every input slew (3 significant digits, rounded down).",
        " * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)",
        " * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).",
        " * each edge starts from the DC operating point of the state before it;",
        " * internal_power = supply energy from the start of the input ramp to the end of the settled window",
        " *   - the old state's DC power up to the output's 50 % crossing - the new state's after it",
        " *   - C_load*V^2/2 (kit split);",
        " * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).",
        f" * {SIM_OPTIONS[1:]}; max step = (ramp + window)/{steps_per_window()}; settled = output within {100 * settle_tol():g} % of VDD",
        f" *   of the rail or flat over the last half window, and the last half window adds < {100 * settle_tol():g} % of the",
        " *   larger of |energy| and C_load*VDD^2;",
        f" * leakage: op per state, each supply's current with that supply at 0 V, gmin {leak_gmin():g} S (and 1000x",
        f" *   lower: within {100 * leak_gmin_tol():g} %); values below (gmin/1000)*VDD^2 are written as 0.",
        " */", ""])


def render(cells, corner, data, slews, loads, lib_name, grid: str = "spec") -> str:
    lib = _build_library(cells, corner, data, slews, loads, lib_name, strict=grid == "spec")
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
    except (pspec.SpecError, outfiles.OutputError) as e:   # an unknown corner, -o over an input: one line
        print(f"char: {e}", file=sys.stderr)
        return 2


def _main(a) -> int:
    if a.cmd == "char":
        specs = load_specs(a.specs)
        # before any simulation: the Liberty may not be written over a file this run reads
        outfiles.check({"cell list": a.specs, **{f"netlist of {s.name}": s.netlist_path() for s in specs}},
                       {"Liberty": a.out}, f"-o {a.out}")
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
