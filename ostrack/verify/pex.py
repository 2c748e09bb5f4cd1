"""Extracted netlists (Magic, with R and C) against the Verilog models, at a typical and a
slow corner, plus DC/transient tests for cells with no logic.

    python -m ostrack.verify.pex -t t272     # build/<lib>/signoff/col_pex_tt.json, col_pex_slow.json

Expected outputs come from simulating the Verilog model itself with Icarus Verilog, never
from a table typed in Python. Each cell gets every input vector and every single-input
transition (an Euler walk over the input hypercube), its output loaded; at the end of each
step the output must be settled at >= 90% of VDD or <= 10% of VDD.

Corners at VDD = 0.40 V: tt 27 C, and the slow one ss -40 C. In sub-threshold the drive
current falls with temperature (the threshold rise wins over mobility), so cold is the slow
corner; `slow_corner_check` measures it (ss -40 C against ss 125 C) and the result is kept.
Settle time per step: 10 us (tt) and 20 ms (ss -40 C) for the logic cells. The level shifters
(VDDL 0.4 V in, VDDH 1.8 V out) run at tt 27 C and at the paper's slow-n / fast-p -25 C corner
(kit section `fs`), with the 5 us half period of the 100 kHz requirement at both.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as lib
from .. import spice, templates
from ..views import netlists
from . import magic, signoff

VDD = 0.40
VDDH = 1.80                                # level shifters: VDDL = VDD in, VPWR = VDDH out
CORNERS = {"tt": ("tt", 27.0), "slow": ("ss", -40.0)}
# The shifters' slow corner is the paper's weak-n/strong-p cold one, -25 C. The kit's section
# named "fs" holds the slow-n/fast-p parameters (docs/level-shifters.md: the names are swapped).
LS_CORNERS = {"tt": ("tt", 27.0), "slow": ("fs", -25.0)}
STEP_S = {"tt": 10e-6, "slow": 20e-3}     # settle time allowed per vector (stated; ss -40 C is ~400x tt)
# Shifters get the half period of the 100 kHz requirement at both corners (docs/level-shifters.md)
LS_STEP_S = {"tt": 5e-6, "slow": 5e-6}
LOAD_F = 5e-15                             # output load, about three minimum-inverter inputs
TIE_LOAD_A = 1e-12                         # DC load on a tie output (20 gate inputs draw well under 1 pA at 0.4 V)
TIE_TOL_V = 1e-3
TAP_I_A = 1e-6                             # test current through a tap
TAP_R_MAX = 10e3                           # bound on VPWR-VPB and VGND-VNB resistance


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


def supplies(e) -> tuple[float, float]:
    """(input swing, output rail): a level shifter takes VDDL in and gives VDDH out. The plain
    DCVS comparison shifter cannot convert 0.4 V (docs/level-shifters.md) and is checked at
    the VDDL its entry states."""
    return (e.vddl_v, VDDH) if is_shifter(e) else (VDD, VDD)


def corner_of(e, corner: str) -> tuple[str, float]:
    return (LS_CORNERS if is_shifter(e) else CORNERS)[corner]


def step_s(e, corner: str) -> float:
    return (LS_STEP_S if is_shifter(e) else STEP_S)[corner]


def logic_deck(cases: list, corner: str, model: str, temp: float) -> tuple[str, list]:
    steps = {step_s(c[2], corner) for c in cases}
    assert len(steps) == 1, "one settle time per deck: group cases by step_s"
    T = steps.pop()
    lines = [f"* ostrack PEX vs Verilog, {corner} ({model} {temp} C)", spice.lib_line(model),
             f".temp {temp}", ".options gmin=1e-15 abstol=1e-15 reltol=1e-5 method=gear",
             f"VDD vdd 0 {VDD}", f"VDDH vddh 0 {VDDH}", "VSS vss 0 0"]
    for v in sorted({supplies(c[2])[0] for c in cases} - {VDD}):
        lines.append(f"VDDL{int(v * 1000)} vddl{int(v * 1000)} 0 {v}")
    meas, tstop = [], 0.0
    for ci, (key, pex, e, vectors, _) in enumerate(cases):
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
        if is_shifter(e):
            vl = supplies(e)[0]
            nets.update(VPWR="vddh", VPB="vddh", VDDL="vdd" if vl == VDD else f"vddl{int(vl * 1000)}")
        vin, _ = supplies(e)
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
            lines.append(f"C{ci}_{o} c{ci}_{o} 0 {LOAD_F}")
        lines.append(".include " + str(pex))
        lines.append(_inst(pex, f"D{ci}", nets))
        for s in range(len(vectors)):
            for o in e.outputs:
                m = f"m{ci}_{o}_{s}".lower()
                lines.append(f".meas tran {m} FIND v(c{ci}_{o}) AT={(s + 1) * T - T / 100:.6g}")
                meas.append((ci, o, s, m))
        tstop = max(tstop, len(vectors) * T)
    lines.append(f".tran {T / 500:.4g} {tstop:.6g} 0 {T / 200:.4g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", meas


def check_logic(t, build, keys, pexes, vfile, corner, workdir) -> dict:
    cases = []
    for k in keys:
        e = lib.CELLS[k]
        vec = walk(len(e.inputs))
        exp = verilog_expect(t, k, vec, vfile, workdir / "iv")
        cases.append((k, pexes[k], e, vec, exp))
    groups = {}
    for c in cases:
        groups.setdefault((*corner_of(c[2], corner), is_shifter(c[2])), []).append(c)
    res = {}
    for (model, temp, _), group in groups.items():
        res.update(_judge(group, corner, model, temp, workdir))
    return res


def _judge(cases, corner, model, temp, workdir) -> dict:
    deck, meas = logic_deck(cases, corner, model, temp)
    tag = "ls" if is_shifter(cases[0][2]) else "logic"
    vals = spice.run(deck, workdir / f"spice_{corner}_{model}_{tag}", name=f"{tag}_{corner}",
                     timeout_s=1800)
    res = {}
    for ci, (k, _, e, vec, exp) in enumerate(cases):
        vout = supplies(e)[1]
        bad = []
        for (cj, o, s, m) in meas:
            if cj != ci:
                continue
            v = vals.get(m)
            want = exp[s][o]
            if v is None:
                bad.append(f"step {s} {o}: not measured")
            elif want == "1" and v < 0.9 * vout or want == "0" and v > 0.1 * vout or want not in "01":
                bad.append(f"vector {vec[s]:0{max(1, len(e.inputs))}b} {o}={v:.3f} V, model {want}")
        res[k] = "pass" if not bad else "fail: " + "; ".join(bad[:3])
    return res


def check_plain(t, key, pex: Path, corner, workdir) -> str:
    """Tie: DC at the rail within TIE_TOL_V under TIE_LOAD_A. Tap: VPWR-VPB and VGND-VNB below
    TAP_R_MAX with TAP_I_A through each. Fill: no device and no current between the rails."""
    model, temp = CORNERS[corner]
    text = pex.read_text()
    name, ports = subckt_ports(pex)
    head = [f"* {key} {corner}", spice.lib_line(model), f".temp {temp}", ".options gmin=1e-15",
            f".include {pex}"]
    fn = key.rsplit("_", 1)[0]
    if fn in ("tiehi", "tielo"):
        out = "HI" if fn == "tiehi" else "LO"
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "o"}
        sign = "o 0" if fn == "tiehi" else "0 o"   # the load pulls the output off its rail
        deck = head + [f"VDD vdd 0 {VDD}", _inst(pex, "T", nets), f"IL {sign} {TIE_LOAD_A}",
                       ".control", "op", "let vo = v(o)", "print vo", ".endc", ".end"]
        v = spice.run("\n".join(deck), workdir / f"tie_{key}_{corner}", name=key).get("vo")
        want = VDD if fn == "tiehi" else 0.0
        if v is None or abs(v - want) > TIE_TOL_V:
            return f"fail: {out} = {v} V, want {want} V within {TIE_TOL_V * 1e3:.0f} mV"
        return "pass"
    if fn == "fill":
        if re.search(r"(?m)^X", text):
            return "fail: fill has devices"
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        deck = head + [f"VDD vdd 0 {VDD}", _inst(pex, "F", nets), ".control", "op",
                       "let idd = i(VDD)", "print idd", ".endc", ".end"]
        i = spice.run("\n".join(deck), workdir / f"fill_{key}_{corner}", name=key).get("idd")
        return "pass" if i is not None and abs(i) < 1e-12 else f"fail: {i} A between the rails"
    if fn == "tap":
        probs = []
        for rail, body, v0 in (("VPWR", "VPB", VDD), ("VGND", "VNB", 0.0)):
            if rail not in ports or body not in ports:
                # Magic merged the body into the rail: one node; check it is the right one
                merged = [p for p in (rail, body) if p in ports]
                if len(merged) != 1:
                    probs.append(f"{rail}/{body}: ports {merged}")
                continue
            nets = {p: f"n_{p}" for p in ports}
            deck = head + [f"VR n_{rail} 0 {v0}", _inst(pex, "P", nets),
                           f"IB n_{body} 0 {TAP_I_A if v0 else -TAP_I_A}", ".control", "op",
                           f"let vb = v(n_{body})", "print vb", ".endc", ".end"]
            v = spice.run("\n".join(deck), workdir / f"tap_{rail}_{corner}", name=key).get("vb")
            r = None if v is None else abs(v0 - v) / TAP_I_A
            if r is None or r > TAP_R_MAX:
                probs.append(f"{rail}-{body} {r} ohm")
        return "pass" if not probs else "fail: " + "; ".join(probs)
    return f"fail: no test for {key}"


def run(t, build, corners=("tt", "slow"), vfile: Path | None = None, gds: Path | None = None,
        names: dict | None = None, jobs: int = 2, log=print) -> dict:
    build = Path(build)
    names = names or signoff.cell_keys(t, build)
    gds = gds or signoff.libdir(t, build) / f"{t.library}.gds"
    wd = signoff.libdir(t, build) / "pex"
    keys = {k: n for n, k in names.items()}
    plain_cells = {n for n, k in names.items() if not lib.CELLS[k].inputs and not lib.CELLS[k].outputs}
    # simulate the canonical form: the raw text changes from run to run, and a stiff slow-corner
    # deck that converges on one ordering need not on another (a CI run died that way)
    pexes = magic.extract_pex_canonical(gds, list(names), wd, wd / "canon", plain=plain_cells, jobs=jobs)
    logic = [k for k in keys if lib.CELLS[k].outputs and lib.CELLS[k].inputs]
    plain = [k for k in keys if k not in logic]
    if vfile is None:
        vfile = wd / f"{t.library}.v"
        vfile.write_text(netlists.verilog(t, list(keys)))
    pk = {k: pexes[keys[k]] for k in keys}
    res = {c: {} for c in corners}

    def job(c):
        try:
            r = check_logic(t, build, logic, pk, vfile, c, wd / c) if logic else {}
        except (RuntimeError, subprocess.CalledProcessError) as e:   # SpiceError is a RuntimeError
            msg = str(e).strip().splitlines()
            log(f"[pex] {t.name} {c}: logic bench failed:\n  " + "\n  ".join(msg[-15:]))
            r = {k: f"fail: {msg[0] if msg else e!r}" for k in logic}
        for k in plain:
            try:
                r[k] = check_plain(t, k, pk[k], c, wd / c)
            except spice.SpiceError as e:
                r[k] = f"fail: {str(e).splitlines()[0]}"
        return c, r
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c, r in ex.map(job, corners):
            res[c] = r
            for k, v in r.items():
                log(f"[pex] {t.name} {c} {keys[k]}: {v}")
    return {c: {keys[k]: v for k, v in r.items()} for c, r in res.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    r = run(t, Path(a.build))
    for c, vals in r.items():
        signoff.save(t, Path(a.build), f"col_pex_{c}", vals)
    return 0


if __name__ == "__main__":
    sys.exit(main())
