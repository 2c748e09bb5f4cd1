"""Extracted netlists (Magic, with R and C) against the Verilog models at a typical, a slow
and a low-voltage corner; the Schmitt trigger's hysteresis; DC and layout tests for the
cells with no logic.

    python -m ostrack.verify.pex -t t272     # build/<lib>/signoff/col_pex_tt.json, col_pex_slow.json,
                                             # col_pex_0v30.json, col_hyst.json, hyst.json
    python -m ostrack.verify.pex -t t272 --settle   # measure the settle times the steps rely on

Expected outputs come from simulating the Verilog model itself with Icarus Verilog, never
from a table typed in Python. Each cell gets every input vector and every single-input
transition (an Euler walk over the input hypercube), its output loaded; at the end of each
step the output must be settled at >= 90% of VDD or <= 10% of VDD (bounds.swing_frac).

Every corner, supply, step, load and bound is read from spec.yaml (see the notes below the
imports). Corners (bounds.pex.corner): tt 27 C and the slow one, ss -40 C, at VDD = 0.40 V;
and `0v30`, tt 27 C at the 0.30 V minimum the cells are sized for (logic cells and ties; the
level shifters' 0.3 V behaviour is in their own benches). In sub-threshold the drive current
falls with temperature (the threshold rise wins over mobility), so cold is the slow corner:
the sizing study measured inv_1 79x slower at tt -40 C than at tt 27 C (docs/sizing.md,
'Temperature: cold is slow'); ss -40 C is the slowest of the brief's corners there.
Settle time per step (bounds.pex.step_s): 10 us (tt), 20 ms (ss -40 C), 200 us (0.30 V tt)
for the logic cells. `--settle` measures the longest time from an input edge to the output's
90/10 % level (both templates; numbers at those steps): at 0.30 V it is 68 us (a21oi_1), 7.7x
the 8.8 us at 0.40 V, so 200 us allows about 3x.
The level shifters (VDDL 0.4 V in, VDDH 1.8 V out) run at tt 27 C and at the paper's
slow-n / fast-p -25 C corner (kit section `fs`; bounds.pex.ls_corner), with the 5 us half
period of the 100 kHz requirement at both.

Schmitt hysteresis (bounds.hysteresis): schmitt_1's extracted netlist at tt 27 C, 0.40 V,
input ramped 0 -> VDD -> 0 slowly enough to be quasi-static; VT+ / VT- are the input
voltages where the output crosses VDD/2. Pass: both inside (0, VDD) and VT+ - VT- >= min_v.

Tap and fill (device-free): Magic keeps every port (`ext2spice short resistor` writes a
0-ohm resistor between ports it finds joined, instead of merging them), so the topology is
read from the extraction: a fill must show VPWR, VGND, VPB and VNB as four separate nets; a
tap exactly VPWR=VPB and VGND=VNB. Magic gives no resistance for a device-free cell, so the
tap's tie resistance is computed from its layout (tie_resistance) with the kit's own
extraction values and must be below bounds.pex.tap_r_max_ohm.

The run exits 1 when any cell fails a column or the hysteresis check.
"""
from __future__ import annotations

import argparse
import hashlib
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as lib
from .. import spec, spice, templates
from ..views import netlists
from . import magic, signoff

# Every corner, supply, settle step, load and pass bound below is read from spec.yaml
# (`bounds.pex`, `bounds.hysteresis`, `bounds.bench_load_pf`, `bounds.ls_bench.period_s` and
# the corners they name); nothing here repeats a number. The reasons for each are kept here:
# * columns: `bounds.pex.corner` maps each PEX column (pex_tt, pex_slow, pex_0v30) to a spec
#   corner, which gives the model section, temperature and VDD (vpwr_v). 0v30 is the lowest
#   supply the logic cells are sized for.
# * shifters: `bounds.pex.ls_corner`; their VPWR (VDDH) is that corner's vpwr_v, their input
#   swing the VDDL of the cell's own entry. The slow one is the paper's weak-n/strong-p cold
#   corner, -25 C; the kit's section named "fs" holds the slow-n/fast-p parameters
#   (docs/level-shifters.md: the names are swapped). They have no 0v30 column: their 0.3 V
#   behaviour is in the shifter benches (make ls-bench).
# * settle time allowed per vector (`bounds.pex.step_s`). Longest settle measured by
#   `--settle`, t272 / t408, all a21oi_1 (its 3-high pull-up): tt 0.4 V 8.6 / 8.8 us, ss -40 C
#   6.1 / 6.2 ms, tt 0.3 V 67 / 68 us. The tt step leaves only ~12 % over a21oi_1: a slower
#   re-layout of it may need a longer one. Shifters get the half period of the 100 kHz
#   requirement (`bounds.ls_bench.period_s` / 2) at both corners (docs/level-shifters.md).
# * output load `bounds.bench_load_pf`, about two inv_1 inputs (docs/sizing.md).
# * ties: DC load `bounds.pex.tie_load_a` (20 gate inputs draw well under 1 pA at 0.4 V),
#   output within `tie_tol_v` of its rail. Fill: under `fill_i_max_a` between its rails.
# * tap tie resistance, rail to well, below `tap_r_max_ohm`: 1 uA of well current (the cells
#   leak pA..nA) would move the body by 10 mV, 2.5 % of VDD. Our taps compute to well under
#   1 kOhm (tie_resistance).
# * swing: an output counts as 1 at or above `swing_frac` of its rail, as 0 at or below
#   1 - swing_frac.
# * Schmitt hysteresis (`bounds.hysteresis`) on the extracted cell, at the tt column's corner.
#   docs/sizing.md states 92 mV for the schematic at tt and a minimum of 80 mV over 50
#   mismatch copies (tt_mm 0.4 V). A nominal extracted cell must keep at least that worst
#   copy's hysteresis (min_v): parasitic C does not move DC thresholds, so less means the
#   layout itself lost hysteresis. ramp_s: 0 -> VDD in 1 s, near the fold the cell is slow; a
#   2 s ramp moved the hysteresis by 0.8 mV (91.2 -> 90.4 mV). steps: time points per ramp
#   (0.1 mV of input per point).


def _pex(key: str):
    return spec.get(f"bounds.pex.{key}")


def columns() -> tuple:
    """The PEX columns, in spec order: ('tt', 'slow', '0v30')."""
    return tuple(_pex("corner"))


def col_corner(col: str) -> spec.Corner:
    """The spec corner of a PEX column for the logic cells."""
    return spec.corner(_pex("corner")[col])


def col_ls_corner(col: str) -> spec.Corner | None:
    """The level shifters' corner of a column (None: no shifter column there)."""
    n = _pex("ls_corner").get(col)
    return spec.corner(n) if n else None


def col_vdd(col: str) -> float:
    return col_corner(col).vpwr_v


def load_f() -> float:
    """The benches' output load in farads (spec bounds.bench_load_pf)."""
    return float(f"{spec.get('bounds.bench_load_pf') * 1e-12:.6g}")


def swing_frac() -> float:
    return float(spec.get("bounds.swing_frac"))


def hyst_bound(key: str):
    """spec bounds.hysteresis.<key>: cell, min_v, ramp_s, steps."""
    return spec.get(f"bounds.hysteresis.{key}")


def hyst_cell() -> str:
    return hyst_bound("cell")


PLAIN_FUNCS = ("tiehi", "tielo", "fill", "tap")


def walk(n: int) -> list[int]:
    """Input vectors (as ints) visiting every single-input transition both ways."""
    if n == 0:
        return [0]
    edges = {v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)}
    stack, out = [0], []
    while stack:
        v = stack[-1]
        if edges[v]:
            stack.append(edges[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


def verilog_expect(t, key: str, vectors: list[int], vfile: Path, workdir: Path) -> list[dict]:
    """Simulate the cell's Verilog model on the vectors with Icarus; return outputs per step."""
    e = lib.CELLS[key]
    name = t.cell_name(*key.rsplit("_", 1))
    ins, outs = e.inputs, e.outputs
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    tb.append(f"  {name} dut ({conn});")
    tb.append("  initial begin")
    for v in vectors:
        for b, i in enumerate(ins):
            tb.append(f"    {i} = {(v >> b) & 1};")
        tb.append("    #10;")
        tb.append('    $display("OUT ' + " ".join(f"{o}=%b" for o in outs) + '"' +
                  "".join(f", {o}" for o in outs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    workdir.mkdir(parents=True, exist_ok=True)
    tbf = workdir / f"tb_{key}.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = workdir / f"tb_{key}.vvp"
    subprocess.run(["iverilog", "-o", str(exe), str(tbf), str(vfile)], check=True,
                   capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True)
    rows = []
    for ln in r.stdout.splitlines():
        if ln.startswith("OUT "):
            rows.append({k: v for k, v in (kv.split("=") for kv in ln[4:].split())})
    if len(rows) != len(vectors):
        raise RuntimeError(f"{name}: Verilog model gave {len(rows)} rows for {len(vectors)} vectors")
    return rows


def subckt_ports(pex: Path) -> tuple[str, list[str]]:
    for ln in pex.read_text().splitlines():
        if ln.lower().startswith(".subckt"):
            w = ln.split()
            return w[1], w[2:]
    raise RuntimeError(f"{pex}: no .subckt")


def _inst(pex: Path, tag: str, nets: dict) -> str:
    """Instance line connecting ports by name; a port merged away by Magic is simply absent."""
    name, ports = subckt_ports(pex)
    return f"X{tag} " + " ".join(nets.get(p, f"{tag}_{p}_nc") for p in ports) + f" {name}"


def is_shifter(e) -> bool:
    return "VDDL" in e.extra_power


def supplies(e, col: str) -> tuple[float, float]:
    """(input swing, output rail) in a column: a level shifter takes VDDL in and gives VDDH
    (its corner's vpwr_v) out. The plain DCVS comparison shifter cannot convert 0.4 V
    (docs/level-shifters.md) and is checked at the VDDL its entry states."""
    return (e.vddl_v, col_ls_corner(col).vpwr_v) if is_shifter(e) else (col_vdd(col), col_vdd(col))


def corner_of(e, col: str) -> tuple[str, float]:
    """(model section, temperature C) of a cell in a column."""
    c = col_ls_corner(col) if is_shifter(e) else col_corner(col)
    return c.section, c.temp_c


def step_s(e, col: str) -> float:
    if is_shifter(e):
        return spec.get("bounds.ls_bench.period_s") / 2
    return float(_pex("step_s")[col])


def applies(e, col: str) -> bool:
    """Shifters have no low-voltage column (their own benches sweep VDDL)."""
    return not (is_shifter(e) and col_ls_corner(col) is None)


def logic_deck(cases: list, corner: str, model: str, temp: float, settle: bool = False,
               step: float | None = None) -> tuple[str, list]:
    """One deck for cases of one settle time. With `settle`, also measure per step the time
    the output needs to reach its final 90/10 % level (name s<case>_<out>_<step>)."""
    vdd = col_vdd(corner)
    steps = {step_s(c[2], corner) for c in cases}
    assert len(steps) == 1, "one settle time per deck: group cases by step_s"
    T = step or steps.pop()
    lines = [f"* ostrack PEX vs Verilog, {corner} ({model} {temp} C, VDD {vdd} V)", spice.lib_line(model),
             f".temp {temp}", ".options gmin=1e-15 abstol=1e-15 reltol=1e-5 method=gear",
             f"VDD vdd 0 {vdd}"]
    for v in sorted({supplies(c[2], corner)[1] for c in cases} - {vdd}):
        lines.append(f"VDDH vddh 0 {v}")
    lines.append("VSS vss 0 0")
    for v in sorted({supplies(c[2], corner)[0] for c in cases} - {vdd}):
        lines.append(f"VDDL{int(v * 1000)} vddl{int(v * 1000)} 0 {v}")
    meas, tstop = [], 0.0
    for ci, (key, pex, e, vectors, exp) in enumerate(cases):
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
        if is_shifter(e):
            vl = supplies(e, corner)[0]
            nets.update(VPWR="vddh", VPB="vddh", VDDL="vdd" if vl == vdd else f"vddl{int(vl * 1000)}")
        vin, vout = supplies(e, corner)
        for i in e.inputs:
            pts = []
            for s, v in enumerate(vectors):
                val = vin if (v >> e.inputs.index(i)) & 1 else 0.0
                t0 = s * T
                pts.append(f"{t0 + (1e-9 if s else 0):.6g} {val}")
                pts.append(f"{t0 + T:.6g} {val}")
            src = f"c{ci}_{i}"
            nets[i] = src
            lines.append(f"V{src} {src} 0 PWL({' '.join(pts)})")
        for o in e.outputs:
            nets[o] = f"c{ci}_{o}"
            lines.append(f"C{ci}_{o} c{ci}_{o} 0 {load_f()}")
        lines.append(".include " + str(pex))
        lines.append(_inst(pex, f"D{ci}", nets))
        for s in range(len(vectors)):
            for o in e.outputs:
                m = f"m{ci}_{o}_{s}".lower()
                lines.append(f".meas tran {m} FIND v(c{ci}_{o}) AT={(s + 1) * T - T / 100:.6g}")
                meas.append((ci, o, s, m))
                want = exp[s][o] if exp else None
                if settle and s and want in ("0", "1") and exp[s - 1][o] != want:
                    thr, edge = (swing_frac() * vout, "RISE") if want == "1" else \
                        ((1 - swing_frac()) * vout, "FALL")
                    lines.append(f".meas tran s{ci}_{o}_{s} WHEN v(c{ci}_{o})={thr:.6g} "
                                 f"{edge}=1 TD={s * T:.6g}".lower())
        tstop = max(tstop, len(vectors) * T)
    lines.append(f".tran {T / 500:.4g} {tstop:.6g} 0 {T / 200:.4g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", meas


def _cases(t, keys, pexes, vfile, workdir) -> list:
    cases = []
    for k in keys:
        e = lib.CELLS[k]
        vec = walk(len(e.inputs))
        exp = verilog_expect(t, k, vec, vfile, workdir / "iv")
        cases.append((k, pexes[k], e, vec, exp))
    return cases


def _groups(cases, corner) -> dict:
    groups = {}
    for c in cases:
        groups.setdefault((*corner_of(c[2], corner), is_shifter(c[2])), []).append(c)
    return groups


def check_logic(t, build, keys, pexes, vfile, corner, workdir) -> dict:
    res = {}
    for (model, temp, _), group in _groups(_cases(t, keys, pexes, vfile, workdir), corner).items():
        res.update(_judge(group, corner, model, temp, workdir))
    return res


_SIM_CACHE: dict[str, dict] = {}


def _run_cached(deck: str, workdir: Path, name: str, timeout_s: float) -> dict:
    """spice.run, remembered for this process by the deck's text with each included file
    replaced by its content hash: the same netlist judged against another model (a damage
    control and its inverted-model copy) is simulated once."""
    key = hashlib.sha256(re.sub(r"(?m)^\.include (\S+)$", lambda m: ".include " + hashlib.sha256(
        Path(m.group(1)).read_bytes()).hexdigest(), deck).encode()).hexdigest()
    if key not in _SIM_CACHE:
        _SIM_CACHE[key] = spice.run(deck, workdir, name=name, timeout_s=timeout_s)
    return dict(_SIM_CACHE[key])


def _judge(cases, corner, model, temp, workdir) -> dict:
    deck, meas = logic_deck(cases, corner, model, temp)
    tag = "ls" if is_shifter(cases[0][2]) else "logic"
    vals = _run_cached(deck, workdir / f"spice_{corner}_{model}_{tag}", f"{tag}_{corner}", 1800)
    res = {}
    for ci, (k, _, e, vec, exp) in enumerate(cases):
        vout = supplies(e, corner)[1]
        hi, lo = swing_frac() * vout, (1 - swing_frac()) * vout
        bad = []
        for (cj, o, s, m) in meas:
            if cj != ci:
                continue
            v = vals.get(m)
            want = exp[s][o]
            if v is None:
                bad.append(f"step {s} {o}: not measured")
            elif want == "1" and v < hi or want == "0" and v > lo or want not in "01":
                bad.append(f"vector {vec[s]:0{max(1, len(e.inputs))}b} {o}={v:.3f} V, model {want}")
        res[k] = "pass" if not bad else "fail: " + "; ".join(bad[:3])
    return res


# ---- issue 37: the output-level bound (bounds.swing_frac) one step past and one step inside.
# A behavioural cell with the ports of the library's inv_1 (and of lssa_1: the shifters' levels
# are judged on VDDH) drives levels known exactly (hi x VPWR for a 1, lo x VPWR for a 0) through
# _judge, the judge check_logic uses, one deck per cell. Cases: inside (both levels one step
# inside), hi_past (the 1-level one step below the 90 % bound, the 0-level inside), lo_past
# (the reverse). A drift of the bound, its side or the rail it scales shows as an inside case
# failing or a past case passing.
LEVEL_PAIR_COL = "tt"
# class prefix -> (cell, its switching condition, the spec corner map of its rail); both walk
# 0,1,0: the output starts at one level, is driven to the other and back
LEVEL_PAIR_CELLS = {"pex_level": ("inv_1", "V(A,VGND) < V(VPWR,VGND)/2", "corner"),
                    "pex_level_ls": ("lssa_1", "V(A,VGND) > V(VDDL,VGND)/2", "ls_corner")}
LEVEL_PAIR_CLASSES = tuple(f"{p}_{s}_just_past" for p in LEVEL_PAIR_CELLS for s in ("hi", "lo"))
LEVEL_PAIR_STEP_V = 1e-3   # the judge reports levels to 1 mV; gear + a resistor settle them to uV
LEVEL_PAIR_R_OHM = 1e3     # output resistance: with the bench load tau is ps, a step is us


def _level_pair(t, build, tmp: Path, prefix: str) -> dict:
    key, cond, rail = LEVEL_PAIR_CELLS[prefix]
    col, e, real = LEVEL_PAIR_COL, lib.CELLS[key], t.cell_name(*key.rsplit("_", 1))
    tmp.mkdir(parents=True, exist_ok=True)
    cdl = signoff.libdir(t, build) / "cdl" / f"{t.library}.cdl"
    m = re.search(rf"(?mi)^\.subckt\s+{re.escape(real)}\s+(.*)$", cdl.read_text())
    if not m:
        raise RuntimeError(f"{cdl}: no .subckt {real}")
    out_port = e.outputs[0]
    # the bound and the rail straight from the spec, not swing_frac() / supplies(): those are
    # what the pair has to catch drifting
    sf = float(spec.get("bounds.swing_frac"))
    vout = spec.corner(spec.get(f"bounds.pex.{rail}")[col]).vpwr_v
    d = LEVEL_PAIR_STEP_V / vout
    levels = {"inside": (sf + d, 1 - sf - d), "hi_past": (sf - d, 1 - sf - d),
              "lo_past": (sf + d, 1 - sf + d)}
    vfile = tmp / f"{t.library}.v"
    vfile.write_text(netlists.verilog(t, [key]))
    vec = walk(len(e.inputs))
    exp = verilog_expect(t, key, vec, vfile, tmp / "iv")
    cases = []
    for c, (hi, lo) in levels.items():
        p = tmp / f"lvl_{c}.spice"
        p.write_text(f".subckt lvlpair_{key}_{c} {m.group(1)}\n"
                     f"B1 oi VGND V = {cond} ? {hi!r}*V(VPWR,VGND) : {lo!r}*V(VPWR,VGND)\n"
                     f"R1 oi {out_port} {LEVEL_PAIR_R_OHM:g}\n.ends lvlpair_{key}_{c}\n")
        cases.append((f"{key}@{c}", p, e, vec, exp))
    model, temp = corner_of(e, col)
    verdict = _judge(cases, col, model, temp, tmp)
    # the levels behind the verdicts: the same deck, so the run _judge just made (cached)
    deck, meas = logic_deck(cases, col, model, temp)
    tag = "ls" if is_shifter(e) else "logic"
    vals = _run_cached(deck, tmp / f"spice_{col}_{model}_{tag}", f"{tag}_{col}", 1800)
    got = {}
    for ci, o, s, name in meas:
        if vals.get(name) is None:
            raise RuntimeError(f"level pair {cases[ci][0]}: step {s} {o} not measured")
        got.setdefault(cases[ci][0], {}).setdefault(exp[s][o], []).append(vals[name])

    def text(c):
        g = got[f"{key}@{c}"]
        return (f"{c} (hi {levels[c][0]:.5f}, lo {levels[c][1]:.5f} x VPWR): 1-level min "
                f"{min(g['1']):.4f} V, 0-level max {max(g['0']):.4f} V -> {verdict[f'{key}@{c}']}")
    out = {}
    for side, past, want in (("hi", "hi_past", "1"), ("lo", "lo_past", "0")):
        v_in, v_past = verdict[f"{key}@inside"], verdict[f"{key}@{past}"]
        # the judge's own list of failing steps: every step of that side, no other (it lists up
        # to 3; these cells have at most 2 per side)
        wants = re.findall(r"model (\w+)", v_past)
        n_side = sum(r[out_port] == want for r in exp)
        out[f"{prefix}_{side}_just_past"] = dict(
            check=f"pex_{col} output levels (_judge, bounds.swing_frac {sf:g}, {out_port} rail {vout:g} V)",
            cell=real, caught=v_in == "pass" and v_past.startswith("fail") and wants == [want] * n_side,
            detail=f"bound: 1 >= {sf * vout:.4f} V, 0 <= {(1 - sf) * vout:.4f} V; "
                   f"inside: {text('inside')}; past: {text(past)}")
    return out


def level_pair_cases(t, build, tmp) -> dict:
    """{class: dict(check, cell, caught, detail)} for LEVEL_PAIR_CLASSES; caught = the inside
    case passes and the past case fails at every step of its side and no other. Raises when a case
    did not run (a simulator error, a step not measured). Two decks, side by side."""
    tmp = Path(tmp)
    with ThreadPoolExecutor(max_workers=2) as ex:
        parts = list(ex.map(lambda p: _level_pair(t, build, tmp / p, p), LEVEL_PAIR_CELLS))
    return {k: v for r in parts for k, v in r.items()}


def settle_times(t, keys, pexes, vfile, corner, workdir, stretch: float = 5.0) -> dict:
    """{cell: longest time (s) from an input edge to the output's final 90/10 % level} with
    every step `stretch` times step_s long: the measurement bounds.pex.step_s is chosen from."""
    out = {}
    for (model, temp, _), group in _groups(_cases(t, keys, pexes, vfile, workdir), corner).items():
        T = stretch * step_s(group[0][2], corner)
        deck, _ = logic_deck(group, corner, model, temp, settle=True, step=T)
        vals = spice.run(deck, workdir / f"settle_{corner}_{model}", name=f"settle_{corner}",
                         timeout_s=3600)
        for ci, (k, _, e, vec, exp) in enumerate(group):
            worst = 0.0
            for s in range(1, len(vec)):
                for o in e.outputs:
                    if exp[s][o] == exp[s - 1][o]:
                        continue
                    x = vals.get(f"s{ci}_{o}_{s}".lower())
                    # missing: the output never reached its level within the long step
                    worst = None if x is None or worst is None else max(worst, x - s * T)
            out[k] = worst
    return out


def hysteresis(pex: Path, workdir: Path, ramp_s: float | None = None) -> dict:
    """VT+ / VT- of an extracted Schmitt inverter (A in, Y out) at the tt column's corner
    (tt 27 C, VDD 0.4 V): input ramped 0 -> VDD -> 0, each threshold the input voltage where Y
    crosses VDD/2. A DC sweep would re-solve each point on one branch (docs/sizing.md,
    'Schmitt hysteresis')."""
    cn = col_corner("tt")
    model, temp, VDD = cn.section, cn.temp_c, cn.vpwr_v
    ramp_s = float(hyst_bound("ramp_s")) if ramp_s is None else ramp_s
    steps, min_v = int(hyst_bound("steps")), float(hyst_bound("min_v"))
    nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "A": "a", "Y": "y"}
    deck = [f"* Schmitt hysteresis {pex.name}", spice.lib_line(model), f".temp {temp}",
            ".options gmin=1e-15 abstol=1e-15 reltol=1e-5 method=gear", f".include {pex}",
            f"VDD vdd 0 {VDD}", f"VA a 0 PWL(0 0 {ramp_s:.6g} {VDD} {2 * ramp_s:.6g} 0)",
            _inst(pex, "S", nets), f"CY y 0 {load_f()}",
            f".meas tran vtp FIND v(a) WHEN v(y)={VDD / 2} FALL=1",
            f".meas tran vtm FIND v(a) WHEN v(y)={VDD / 2} RISE=1",
            f".tran {ramp_s / steps:.4g} {2 * ramp_s:.6g} 0 {ramp_s / steps:.4g}", ".end"]
    vals = spice.run("\n".join(deck) + "\n", workdir, name="hyst")
    vtp, vtm = vals.get("vtp"), vals.get("vtm")
    ok = (vtp is not None and vtm is not None and 0 < vtm < VDD and 0 < vtp < VDD
          and vtp - vtm >= min_v)
    return {"vt_plus_V": vtp, "vt_minus_V": vtm,
            "hysteresis_V": None if vtp is None or vtm is None else vtp - vtm,
            "bound_V": min_v, "vdd_V": VDD, "corner": f"{model} {temp:g} C", "ramp_s": ramp_s,
            "pass": bool(ok)}


def port_classes(pex: Path) -> list[set]:
    """Ports of a device-free extraction grouped into nets: Magic writes a resistor between
    ports it found joined (`ext2spice short resistor`), so any R between ports joins them."""
    _, ports = subckt_ports(pex)
    parent = {p: p for p in ports}

    def find(p):
        while parent[p] != p:
            p = parent[p]
        return p
    for ln in pex.read_text().splitlines():
        w = ln.split()
        if w and w[0][:1].upper() == "R" and len(w) >= 3 and w[1] in parent and w[2] in parent:
            parent[find(w[1])] = find(w[2])
    groups = {}
    for p in ports:
        groups.setdefault(find(p), set()).add(p)
    return sorted(groups.values(), key=lambda g: sorted(g))


def _fmt_classes(cl) -> str:
    return " ".join("=".join(sorted(c)) for c in cl)


def kit_extract_values() -> dict:
    """Resistance per contact cut (ohm) and per square (ohm/sq) from the kit's Magic tech file
    ($PDK_ROOT/<pdk>/libs.tech/magic/<pdk>.tech, extract style ngspice, the typical-corner
    block 'variants (),(orig),(si)', values there in milliohm): {'contact': {type: ohm},
    'resist': {'(types)/plane': ohm/sq}}."""
    tech = magic.rcfile().with_name(magic.rcfile().name.replace(".magicrc", ".tech"))
    out = {"contact": {}, "resist": {}}
    in_style = in_block = False
    for ln in tech.read_text().splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "style":
            in_style = w[1:2] == ["ngspice"]
            in_block = False
        elif in_style and w[0] == "variants":
            in_block = "".join(w[1:]) == "(),(orig),(si)"
        elif in_style and in_block and w[0] == "contact" and len(w) >= 3:
            for ty in w[1].split(","):
                out["contact"].setdefault(ty, float(w[2]) / 1000.0)
        elif in_style and in_block and w[0] == "resist" and len(w) >= 3:
            out["resist"].setdefault(w[1], float(w[2]) / 1000.0)
    if not out["contact"] or not out["resist"]:
        raise RuntimeError(f"{tech}: no typical ngspice extract values found")
    return out


def tie_resistance(gds: Path, cell: str) -> dict:
    """Rail-to-well tie resistance of a tap from its layout, both ties:
    VPWR: met1 rail -> mcon cuts -> li1 -> licons on the n-tap (tap & nsdm inside nwell);
    VGND: met1 rail -> mcon cuts -> li1 -> licons on the p-tap (tap & psdm outside nwell).
    R = R_mcon / n_mcon + R_li1 + R_licon / n_licon, with the kit's values (kit_extract_values:
    mcon, nsc / psc = licon on n- / p-tap, li1 sheet). Only mcons that land on both the rail's
    met1 and the li1 holding those licons count. The li1 path is the distance between the
    centres of the two cut groups taken at the minimum li1 width (li.1), which over-estimates
    it; the tap-to-well spreading resistance is not included. None when a link is missing."""
    import klayout.db as db
    from ..tech import LAYERS, rule
    kv = kit_extract_values()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError(f"{gds}: no cell {cell}")

    def reg(name):
        return db.Region(db.RecursiveShapeIterator(ly, c, ly.layer(*LAYERS[name])))
    tap, nw, lic, li, mc, m1 = (reg(n) for n in ("tap", "nwell", "licon1", "li1", "mcon", "met1"))
    dbu = ly.dbu
    labels = {}
    it = db.RecursiveShapeIterator(ly, c, ly.layer(*LAYERS["met1.label"]))
    while not it.at_end():
        if it.shape().is_text():
            labels[it.shape().text_string] = it.shape().text.transformed(it.trans()).trans.disp
        it.next()
    li_sheet = kv["resist"]["(allli)/locali"]
    out = {}
    for rail, impl, inwell, ctype in (("VPWR", "nsdm", True, "nsc"), ("VGND", "psdm", False, "psc")):
        if rail not in labels:
            out[rail] = {"ohm": None, "why": f"no {rail} label on met1"}
            continue
        p = labels[rail]
        rail_m1 = m1.merged().interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        ty = tap.merged() & reg(impl)
        ty = ty & nw if inwell else ty - nw
        cuts = lic.interacting(ty)
        strap = li.merged().interacting(cuts)
        vias = mc.interacting(strap).interacting(rail_m1)
        n_l, n_m = cuts.count(), vias.count()
        if not n_l or not n_m:
            out[rail] = {"ohm": None, "licons": n_l, "mcons": n_m,
                         "why": f"no path: {n_l} licon(s) on the {impl} tap, {n_m} mcon(s) to {rail}"}
            continue

        def centre(r):
            b = r.bbox()
            return b.center()
        length = ((centre(cuts) - centre(vias)).x.__abs__() + (centre(cuts) - centre(vias)).y.__abs__()) * dbu
        squares = length / rule("li.1")
        r = kv["contact"]["mcon"] / n_m + li_sheet * squares + kv["contact"][ctype] / n_l
        out[rail] = {"ohm": r, "licons": n_l, "mcons": n_m, "li1_squares": round(squares, 2)}
    return out


def check_tap(pex: Path, gds: Path, cell: str) -> tuple[str, dict]:
    """Topology from Magic (VPWR=VPB, VGND=VNB, nothing else joined) and the tie resistance."""
    cl = port_classes(pex)
    want = [{"VGND", "VNB"}, {"VPB", "VPWR"}]
    probs = []
    if sorted(map(sorted, cl)) != sorted(map(sorted, want)):
        probs.append(f"extracted nets {_fmt_classes(cl)}, want VGND=VNB VPB=VPWR")
    tie = tie_resistance(gds, cell)
    r_max = float(_pex("tap_r_max_ohm"))
    for rail, d in tie.items():
        if d["ohm"] is None:
            probs.append(f"{rail} tie: {d['why']}")
        elif d["ohm"] > r_max:
            probs.append(f"{rail} tie {d['ohm']:.0f} ohm > {r_max:.0f}")
    return ("pass" if not probs else "fail: " + "; ".join(probs)), tie


def check_plain(t, key, pex: Path, corner, workdir, gds: Path | None = None,
                cell: str | None = None) -> str:
    """Tie: DC at the rail within bounds.pex.tie_tol_v under tie_load_a. Fill: four separate
    nets, no device and under fill_i_max_a between the rails. Tap: check_tap."""
    cn = col_corner(corner)
    model, temp, vdd = cn.section, cn.temp_c, cn.vpwr_v
    tie_tol = float(_pex("tie_tol_v"))
    text = pex.read_text()
    head = [f"* {key} {corner}", spice.lib_line(model), f".temp {temp}", ".options gmin=1e-15",
            f".include {pex}"]
    fn = key.rsplit("_", 1)[0]
    if fn in ("tiehi", "tielo"):
        out = "HI" if fn == "tiehi" else "LO"
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "o"}
        sign = "o 0" if fn == "tiehi" else "0 o"   # the load pulls the output off its rail
        deck = head + [f"VDD vdd 0 {vdd}", _inst(pex, "T", nets), f"IL {sign} {_pex('tie_load_a')}",
                       ".control", "op", "let vo = v(o)", "print vo", ".endc", ".end"]
        v = spice.run("\n".join(deck), workdir / f"tie_{key}_{corner}", name=key).get("vo")
        want = vdd if fn == "tiehi" else 0.0
        if v is None or abs(v - want) > tie_tol:
            return f"fail: {out} = {v} V, want {want} V within {tie_tol * 1e3:.0f} mV"
        return "pass"
    if fn == "fill":
        if re.search(r"(?m)^X", text):
            return "fail: fill has devices"
        cl = port_classes(pex)
        if sorted(map(sorted, cl)) != [["VGND"], ["VNB"], ["VPB"], ["VPWR"]]:
            return f"fail: extracted nets {_fmt_classes(cl)}, want VPWR VGND VPB VNB apart (short)"
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        deck = head + [f"VDD vdd 0 {vdd}", _inst(pex, "F", nets), ".control", "op",
                       "let idd = i(VDD)", "print idd", ".endc", ".end"]
        i = spice.run("\n".join(deck), workdir / f"fill_{key}_{corner}", name=key).get("idd")
        return "pass" if i is not None and abs(i) < float(_pex("fill_i_max_a")) else \
            f"fail: {i} A between the rails"
    if fn == "tap":
        if gds is None or cell is None:
            return "fail: tap check needs the layout"
        return check_tap(pex, gds, cell)[0]
    return f"fail: no test for {key}"


# --- Pairs at each plain bound (issue 37) -------------------------------------------------
# Per gate and per side/kind of its bound: a planted case one step PAST the spec bound (must
# fail) and one step INSIDE it (must pass), both judged by the gate's own function (hysteresis,
# check_plain, check_tap). The planted values come from spec.get and the kit, never through
# _pex / hyst_bound (what the gates read) nor tie_resistance: a drift there (a unit, a side, a
# rule off) shows as a pair not caught. Exactly at the bound is not used: 80 mV planted reads
# 79.99999999999999 mV in floating point.
PLAIN_PAIR_CLASSES = ["hyst_just_past", "tiehi_just_past", "tielo_just_past",
                      "fill_current_just_past", "tap_vpwr_r_just_past", "tap_vgnd_r_just_past"]
PAIR_HYST_POINTS = 3     # hysteresis step in bench points (VDD/steps each, 0.1 mV): the switch's thresholds read back exactly
PAIR_DC_STEP = 1e-3      # tie / fill step, relative: 1 uV at a 1 mV tie tolerance, 10x what ngspice prints (7 digits) at 0.4 V
PAIR_TAP_GRID = 3        # tap step in layout grid points of li1 path (5 nm = 0.38 ohm of li1 each): ~1.1 ohm
PAIR_R_UP = 1e6          # Schmitt stand-in pull-up: x bench load (5 fF) = 5 ns, far below the 0.25 ms per bench point


def _pair(check, cell, inside: tuple, past: tuple, why: str) -> dict:
    """inside / past: (planted text, verdict text, passed); caught when the inside case passes
    and the past one fails on the bound itself: regex `why` (a measured value against the
    bound) in its verdict, not on a lost measurement."""
    caught = inside[2] and not past[2] and re.search(why, past[1]) is not None
    return dict(check=check, cell=cell, caught=bool(caught),
                detail=f"inside {inside[0]}: {inside[1]}; past {past[0]}: {past[1]}")


def _planted(src: Path, dst: Path, body: list[str]) -> Path:
    """A netlist with the real extraction's subckt name and ports and a planted body."""
    name, ports = subckt_ports(src)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join([f".subckt {name} {' '.join(ports)}", *body, ".ends"]) + "\n")
    return dst


def _hyst_arm(net: Path, wd: Path) -> tuple[str, bool]:
    d = hysteresis(net, wd)
    got = "" if d.get("hysteresis_V") is None else f", measured {d['hysteresis_V'] * 1e3:.4f} mV"
    return f"{'pass' if d['pass'] else 'fail'} ({_hyst_text(d)}{got})", bool(d["pass"])


def _plain_arm(t, key: str, net: Path, wd: Path) -> tuple[str, bool]:
    v = check_plain(t, key, net, "tt", wd)
    return v, v == "pass"


def _plan_hyst(src: Path, tmp: Path) -> dict:
    """Schmitt stand-in: a voltage-controlled switch pulls Y low against a pull-up; it closes
    above VT+VH and opens below VT-VH, so its hysteresis is exactly 2 VH."""
    vdd = spec.corner(spec.get("bounds.pex.corner")["tt"]).vpwr_v
    min_v = float(spec.get("bounds.hysteresis.min_v"))
    step = PAIR_HYST_POINTS * vdd / int(spec.get("bounds.hysteresis.steps"))
    arms = {}
    for side, h in (("inside", min_v + step), ("past", min_v - step)):
        net = _planted(src, tmp / f"hyst_{side}.spice", [
            # ron / roff: 1e-6 / 1e9 of the pull-up, Y at 0 / VDD to well under a bench point
            f".model pairsw sw vt={vdd / 2:.9g} vh={h / 2:.9g} ron=1 roff=1e15",
            f"RUP VPWR Y {PAIR_R_UP:g}", "S0 Y VGND A VGND pairsw"])
        arms[side] = (f"{h * 1e3:.2f} mV planted", _hyst_arm, (net, tmp / f"hyst_{side}"))
    return dict(tag="hyst_just_past", check="hyst (pex)", cell=hyst_cell(),
                why=r"^fail .*hysteresis [-\d.]+ mV", arms=arms)


def _plan_dc(t, key: str, src: Path, tmp: Path) -> dict:
    """Tie: its output R x tie_load off its rail, R = tie_tol / tie_load x (1 -/+ step); fill: a
    leak VDD / R between the rails through an internal node (a resistor straight between two
    ports would read as a short), R = VDD / fill_i_max / (1 -/+ step)."""
    fn = key.rsplit("_", 1)[0]
    vdd = spec.corner(spec.get("bounds.pex.corner")["tt"]).vpwr_v
    arms = {}
    for side, s in (("inside", -PAIR_DC_STEP), ("past", PAIR_DC_STEP)):
        if fn == "fill":
            i = float(spec.get("bounds.pex.fill_i_max_a")) * (1 + s)
            r = vdd / i
            body, what = [f"R0 VPWR leak {r / 2:.9g}", f"R1 leak VGND {r / 2:.9g}"], f"{i:.6g} A leak"
        else:
            out, rail = ("HI", "VPWR") if fn == "tiehi" else ("LO", "VGND")
            dv = float(spec.get("bounds.pex.tie_tol_v")) * (1 + s)
            r = dv / float(spec.get("bounds.pex.tie_load_a"))
            body, what = [f"R0 {rail} {out} {r:.9g}"], f"{out} {dv * 1e3:.4f} mV off {rail}"
        net = _planted(src, tmp / f"{fn}_{side}.spice", body)
        arms[side] = (f"{what} ({r:.6g} ohm)", _plain_arm, (t, key, net, tmp / f"{fn}_{side}"))
    if fn == "fill":
        return dict(tag="fill_current_just_past", check="pex_tt (device-free)", cell=key,
                    why=r"^fail: -?[\d.]+(e[-+]\d+)? A between the rails", arms=arms)
    return dict(tag=f"{fn}_just_past", check="pex_tt (tie)", cell=key,
                why=r"^fail: \w+ = -?[\d.]+(e[-+]\d+)? V, want", arms=arms)


def _stretched_tap(gds: Path, cell: str, rail: str, r_ohm: float, up: bool,
                   dst: Path) -> tuple[Path, float]:
    """The tap with one tie's tap diffusion, implant, licons (and for VPWR its n-well) moved
    right, joined back by a min-width li1 bar, so that rail's tie computes to about r_ohm with
    the kit's values: R = R_mcon / n_mcon + li1 sheet x path / li.1 + R_licon / n_licon. The
    move is on the layout grid, rounded `up` (R >= r_ohm) or down; returns (gds, the R planted)."""
    import klayout.db as db
    from ..tech import GRID_UM, LAYERS, rule
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    L = {n: ly.layer(*LAYERS[n]) for n in ("tap", "nwell", "licon1", "li1", "mcon", "met1", "met1.label",
                                           "nsdm", "psdm")}
    impl = "nsdm" if rail == "VPWR" else "psdm"
    reg = {n: db.Region(c.shapes(li)) for n, li in L.items() if n != "met1.label"}
    tie = reg["tap"] & reg[impl]
    tie = tie & reg["nwell"] if rail == "VPWR" else tie - reg["nwell"]
    cuts = reg["licon1"].inside(tie)
    lab = [s.text.trans.disp for s in c.shapes(L["met1.label"]).each() if s.is_text() and s.text_string == rail]
    m1 = reg["met1"].interacting(db.Region(db.Box(lab[0].x - 1, lab[0].y - 1, lab[0].x + 1, lab[0].y + 1)))
    vias = reg["mcon"].inside(m1)
    if not cuts.count() or not vias.count():
        raise RuntimeError(f"{cell}: no {rail} tie to stretch ({cuts.count()} licons, {vias.count()} mcons)")
    kv = kit_extract_values()
    sheet, li_w, grid = kv["resist"]["(allli)/locali"], round(rule("li.1") / ly.dbu), round(GRID_UM / ly.dbu)
    fixed = kv["contact"]["mcon"] / vias.count() + kv["contact"]["nsc" if rail == "VPWR" else "psc"] / cuts.count()
    a, b = cuts.bbox().center(), vias.bbox().center()
    path = (r_ohm - fixed) / sheet * li_w                 # dbu of li1 path for r_ohm
    dx = (path - abs(a.y - b.y) - (a.x - b.x)) / grid       # moving right by dx grid points
    dx = int(math.ceil(dx) if up else math.floor(dx)) * grid
    if a.x + dx < b.x:
        raise RuntimeError(f"{cell}: {rail} tie: the path cannot reach {r_ohm:.0f} ohm")
    planted = fixed + sheet * (a.x + dx - b.x + abs(a.y - b.y)) / li_w
    t = db.Trans(int(dx), 0)
    for n in ("tap", impl, "nwell"):
        for s in list(c.shapes(L[n]).each()):
            if db.Region(s.polygon).interacting(cuts).count():
                # the n-well is stretched, not copied: the moved n-tap must still tie VPB
                box = s.bbox() + s.bbox().transformed(t)
                c.shapes(L[n]).insert(box if n == "nwell" else s.polygon.transformed(t))
                if n in ("tap", "nwell"):
                    c.shapes(L[n]).erase(s)
    for s in list(c.shapes(L["licon1"]).each()):
        if db.Region(s.polygon).inside(tie).count():
            c.shapes(L["licon1"]).insert(s.polygon.transformed(t))
            c.shapes(L["licon1"]).erase(s)
    cb = cuts.bbox()
    c.shapes(L["li1"]).insert(cb.transformed(t))                                  # li1 over the moved cuts
    c.shapes(L["li1"]).insert(db.Box(cb.left, cb.bottom, cb.right + dx, cb.bottom + li_w))   # the bar
    opt = db.SaveLayoutOptions()
    opt.select_cell(c.cell_index())
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return dst, planted


def _pair_tap(gds: Path, cell: str, tmp: Path) -> dict:
    """A tie's li1 path stretched to one step (PAIR_TAP_GRID grid points) past and inside
    tap_r_max_ohm, each rail; check_tap on that layout and its own extraction, as run() does
    (Magic still finds VPWR=VPB and VGND=VNB on the stretched cell)."""
    r_max = float(spec.get("bounds.pex.tap_r_max_ohm"))
    kv = kit_extract_values()
    from ..tech import GRID_UM, rule
    step = PAIR_TAP_GRID * GRID_UM / rule("li.1") * kv["resist"]["(allli)/locali"]
    out = {}
    for rail in ("VPWR", "VGND"):
        arms = {}
        for side, r, up in (("inside", r_max - step, False), ("past", r_max + step, True)):
            g, planted = _stretched_tap(gds, cell, rail, r, up, tmp / f"tap_{rail}_{side}.gds")
            net = magic.extract_pex_canonical(g, [cell], g.with_suffix(""), g.with_suffix(""),
                                              plain={cell}, jobs=1, short_ports=True)[cell]
            v, tie = check_tap(net, g, cell)
            got = tie[rail]["ohm"]
            arms[side] = (f"{rail} tie {planted:.2f} ohm planted, check_tap reads "
                          f"{'none' if got is None else f'{got:.2f}'} ohm", v, v == "pass")
        out[f"tap_{rail.lower()}_r_just_past"] = _pair("pex_tt tap tie R (layout)", "tap_1",
                                                       arms["inside"], arms["past"], rf"{rail} tie \d+ ohm >")
    return out


def plain_pair_cases(t, build, tmp: Path, only=None) -> dict:
    """{class in PLAIN_PAIR_CLASSES: dict(check, cell, caught, detail)}: the bound pairs of the
    hysteresis, tie, fill and tap gates. Planted netlists take the ports of the cells' real
    extraction; ngspice runs two at a time. `only`: a subset of the classes. Raises when a
    case cannot run."""
    want = list(only or PLAIN_PAIR_CLASSES)
    build, tmp = Path(build), Path(tmp)
    names = {k: t.cell_name(*k.rsplit("_", 1)) for k in (hyst_cell(), "tiehi_1", "tielo_1", "fill_1", "tap_1")}
    gds = signoff.libdir(t, build) / f"{t.library}.gds"
    plain = {n for k, n in names.items() if not lib.CELLS[k].inputs and not lib.CELLS[k].outputs}
    nets = magic.extract_pex_canonical(gds, list(names.values()), tmp / "pex", tmp / "canon",
                                       plain=plain, jobs=2, short_ports=True)
    src = {k: nets[n] for k, n in names.items()}
    out = _pair_tap(gds, names["tap_1"], tmp / "tap") if any(
        w.startswith("tap_") for w in want) else {}
    plans = [_plan_hyst(src[hyst_cell()], tmp / "hyst")]
    plans += [_plan_dc(t, k, src[k], tmp / k) for k in ("tiehi_1", "tielo_1", "fill_1")]
    plans = [p for p in plans if p["tag"] in want]
    runs = [(p["tag"], side, a) for p in plans for side, a in p["arms"].items()]
    with ThreadPoolExecutor(max_workers=2) as ex:
        got = dict(zip([r[:2] for r in runs], ex.map(lambda r: r[2][1](*r[2][2]), runs)))
    for p in plans:
        arm = {side: (a[0], *got[p["tag"], side]) for side, a in p["arms"].items()}
        out[p["tag"]] = _pair(p["check"], p["cell"], arm["inside"], arm["past"], p["why"])
    return {k: out[k] for k in want}


def run(t, build, corners=None, vfile: Path | None = None, gds: Path | None = None,
        names: dict | None = None, jobs: int = 2, log=print, hyst: bool = False) -> dict:
    """{corner: {cell: verdict}} and, with `hyst`, 'hyst': {cell: verdict} plus
    'hyst_detail': the measured thresholds."""
    build = Path(build)
    corners = tuple(corners or columns())
    names = names or signoff.cell_keys(t, build)
    gds = Path(gds or signoff.libdir(t, build) / f"{t.library}.gds")
    wd = signoff.libdir(t, build) / "pex"
    keys = {k: n for n, k in names.items()}
    plain_cells = {n for n, k in names.items() if not lib.CELLS[k].inputs and not lib.CELLS[k].outputs}
    # simulate the canonical form: the raw text changes from run to run, and a stiff slow-corner
    # deck that converges on one ordering need not on another (a CI run died that way)
    pexes = magic.extract_pex_canonical(gds, list(names), wd, wd / "canon", plain=plain_cells,
                                        jobs=jobs, short_ports=True)
    logic = [k for k in keys if lib.CELLS[k].outputs and lib.CELLS[k].inputs]
    plain = [k for k in keys if k not in logic]
    if vfile is None:
        vfile = wd / f"{t.library}.v"
        vfile.write_text(netlists.verilog(t, list(keys)))
    pk = {k: pexes[keys[k]] for k in keys}
    res = {c: {} for c in corners}

    def job(c):
        lk = [k for k in logic if applies(lib.CELLS[k], c)]
        r = {k: "n/a" for k in logic if k not in lk}
        try:
            r.update(check_logic(t, build, lk, pk, vfile, c, wd / c) if lk else {})
        except (RuntimeError, subprocess.CalledProcessError) as e:   # SpiceError is a RuntimeError
            msg = str(e).strip().splitlines()
            log(f"[pex] {t.name} {c}: logic bench failed:\n  " + "\n  ".join(msg[-15:]))
            r.update({k: f"fail: {msg[0] if msg else e!r}" for k in lk})
        for k in plain:
            if c not in ("tt", "slow") and k.rsplit("_", 1)[0] in ("tap", "fill"):
                r[k] = "n/a"           # no supply dependence: checked at tt and slow
                continue
            try:
                r[k] = check_plain(t, k, pk[k], c, wd / c, gds=gds, cell=keys[k])
            except (RuntimeError, OSError) as e:
                r[k] = f"fail: {str(e).splitlines()[0]}"
        return c, r
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c, r in ex.map(job, corners):
            res[c] = r
            for k, v in r.items():
                log(f"[pex] {t.name} {c} {keys[k]}: {v}")
    out = {c: {keys[k]: v for k, v in r.items()} for c, r in res.items()}
    if hyst:
        out["hyst"], out["hyst_detail"] = {}, {}
        for k, n in keys.items():
            if k != hyst_cell():
                out["hyst"][n] = "n/a"
                continue
            try:
                d = hysteresis(pk[k], wd / "hyst")
            except RuntimeError as e:
                d = {"pass": False, "error": str(e).splitlines()[0]}
            out["hyst_detail"][n] = d
            out["hyst"][n] = "pass" if d["pass"] else "fail: " + _hyst_text(d)
            log(f"[pex] {t.name} hysteresis {n}: {_hyst_text(d)} -> {'pass' if d['pass'] else 'FAIL'}")
    return out


def _hyst_text(d: dict) -> str:
    if d.get("vt_plus_V") is None or d.get("vt_minus_V") is None:
        return d.get("error", "a threshold was not crossed")
    return (f"VT+ {d['vt_plus_V'] * 1e3:.1f} mV, VT- {d['vt_minus_V'] * 1e3:.1f} mV, hysteresis "
            f"{d['hysteresis_V'] * 1e3:.1f} mV (bound >= {d['bound_V'] * 1e3:.0f} mV, {d['corner']}, "
            f"VDD {d['vdd_V']} V)")


def main(argv=None) -> int:
    """Exit 1 when any cell fails a PEX column or the hysteresis check, 0 when all are clean."""
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    ap.add_argument("--settle", action="store_true",
                    help="measure settle times (steps 5x bounds.pex.step_s) instead of the sign-off run")
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    build = Path(a.build)
    if a.settle:
        names = signoff.cell_keys(t, build)
        gds = signoff.libdir(t, build) / f"{t.library}.gds"
        wd = signoff.libdir(t, build) / "pex_settle"
        logic = {n: k for n, k in names.items() if lib.CELLS[k].inputs and lib.CELLS[k].outputs
                 and not is_shifter(lib.CELLS[k])}
        pex_ = magic.extract_pex_canonical(gds, list(logic), wd, wd / "canon", jobs=2)
        vfile = wd / f"{t.library}.v"
        vfile.write_text(netlists.verilog(t, list(logic.values())))
        for c in columns():
            st = settle_times(t, list(logic.values()), {k: pex_[n] for n, k in logic.items()},
                              vfile, c, wd / c)
            for k, v in st.items():
                print(f"[settle] {t.name} {c} {k}: {'not settled' if v is None else f'{v * 1e6:.3g} us'}"
                      f" (step allowed {float(_pex('step_s')[c]) * 1e6:.3g} us)")
        return 0
    r = run(t, build, hyst=True)
    for c in columns():
        signoff.save(t, build, f"col_pex_{c}", r[c])
    signoff.save(t, build, "col_hyst", r["hyst"])
    signoff.save(t, build, "hyst", r["hyst_detail"])
    bad = [f"{col} {n}" for col in (*columns(), "hyst") for n, v in r[col].items()
           if not signoff.clean(v)]
    print(f"[pex] {t.library}: " + (f"{len(bad)} failing: {', '.join(bad)}" if bad else "clean"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
