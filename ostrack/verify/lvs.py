"""netgen LVS of a Magic-extracted cell against its hand-written schematic.

netgen exits 0 on a mismatch and prints "Netlists match uniquely." for sub-circuits even
in failing runs, so the verdict is the LAST "Final result:" line, which must read
"Circuits match uniquely." with no "Property errors were found." after it.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..tech import pdk_dir
from .magic import ToolError


def setup_file() -> Path:
    d = pdk_dir()
    return d / "libs.tech" / "netgen" / f"{d.name}_setup.tcl"


def tolerances(setup: Path | None = None) -> dict:
    """{device model: {property: relative tolerance}} as the kit's netgen setup file sets them
    (`property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` inside `foreach dev $devices`, the
    list built by `set devices {}` and `lappend devices ...` before it). The same for both
    circuits, or the model is left out; speccheck holds the ones our schematics use to
    spec.yaml bounds.lvs.tolerance."""
    text = Path(setup or setup_file()).read_text()
    out, devices, depth, seen = {}, [], 0, {}
    for ln in text.splitlines():
        s = "" if ln.lstrip().startswith("#") else ln.strip()          # a Tcl comment line
        if depth:                                   # inside the loop: count its braces
            m = re.match(r'property\s+"(-circuit[12])\s+\$dev"\s+tolerance\s+(.*)', s)
            if m:
                tol = {k: float(v) for k, v in re.findall(r"\{\s*(\w+)\s+([-+0-9.eE]+)\s*\}", m.group(2))}
                seen.setdefault(m.group(1), []).append(tol)
            depth += s.count("{") - s.count("}")
            if depth <= 0:
                c1, c2 = seen.get("-circuit1"), seen.get("-circuit2")
                if c1 and c1 == c2 and len(c1) == 1:
                    out.update({d: dict(c1[0]) for d in devices})
                depth = 0
        elif re.match(r"set\s+devices\s*\{\s*\}", s):
            devices = []
        elif s.startswith("lappend devices"):
            devices += s.split()[2:]
        elif re.match(r"foreach\s+dev\s+\$devices\s*\{", s):
            depth, seen = s.count("{") - s.count("}"), {}
    return out


def port_problem(ref_text: str, key: str) -> str | None:
    """Why the schematic's .subckt port order is not the library's (views.netlists.spice_ports:
    the order the Verilog, Liberty and LEF pins of the cell are written from, in the kit's CDL
    convention), or None. netgen pairs top-level pins by name, so a swap in the subckt line
    matches there; a positional caller gets a different cell."""
    from ..views.netlists import spice_ports
    ports = _subckt(ref_text)[0]
    want = spice_ports(key)
    if ports == want:
        return None
    if sorted(ports) != sorted(want):
        extra, lack = sorted(set(ports) - set(want)), sorted(set(want) - set(ports))
        return (f"subckt ports {' '.join(ports)} are not the cell's pins {' '.join(want)}"
                + (f" (extra {' '.join(extra)})" if extra else "") + (f" (missing {' '.join(lack)})" if lack else ""))
    moved = [f"{p} at {i + 1} (not {want.index(p) + 1})" for i, p in enumerate(ports) if want[i] != p]
    return (f"subckt port order {' '.join(ports)} differs from the library's {' '.join(want)}: "
            + ", ".join(moved))


def verdict(out: str) -> tuple[bool, str]:
    finals = [m.start() for m in re.finditer(r"Final result:", out)]
    if not finals:
        return False, "no Final result line"
    tail = out[finals[-1]:]
    first = tail.splitlines()[0]
    ok = "Circuits match uniquely." in first
    if "Property errors were found." in tail:
        return False, "property errors"
    return ok, first.replace("Final result:", "").strip()


def netgen(layout_spice: Path, layout_cell: str, ref_spice: list, ref_cell: str,
           workdir: Path, name: str) -> dict:
    """Compare; ref_spice may be several files (the first read fresh, the rest into it)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out_file = workdir / f"{name}.lvs.out"
    refs = [Path(r).resolve() for r in ref_spice]
    script = [f"set c1 [readnet spice {Path(layout_spice).resolve()}]",
              f"set c2 [readnet spice {refs[0]}]"]
    script += [f"readnet spice {r} $c2" for r in refs[1:]]
    script.append(f'lvs "$c1 {layout_cell}" "$c2 {ref_cell}" {setup_file()} {out_file}')
    tcl = workdir / f"{name}.lvs.tcl"
    tcl.write_text("\n".join(script) + "\nquit\n")
    p = subprocess.run(["netgen", "-batch", "source", str(tcl)], capture_output=True, text=True,
                       timeout=900, cwd=workdir, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (workdir / f"{name}.lvs.log").write_text(out)
    text = out_file.read_text() if out_file.exists() else out
    ok, why = verdict(text if "Final result" in text else out)
    return {"match": ok, "result": why, "log": str(out_file)}


def _subckt(text: str) -> tuple[list, int, list]:
    """(ports, device count, shorts) of the first .subckt in a SPICE text; shorts come from
    '* shorts: A=B C=D' comment lines (how a device-free schematic states its ties)."""
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            lines.append(cur); cur = ln
    lines.append(cur)
    ports, ndev, shorts, inside = [], 0, [], False
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith("* shorts:"):
            shorts += [set(g.split("=")) for g in s.split(":", 1)[1].split()]
        elif low.startswith(".subckt"):
            ports, inside = s.split()[2:], True
        elif low.startswith(".ends"):
            break
        elif inside and s and not s.startswith("*"):
            ndev += 1
    return ports, ndev, shorts


def devicefree(layout_spice: Path, ref_spice: Path) -> dict:
    """LVS for cells without devices (tap, fill), which netgen leaves 'Not checked'.
    The schematic's ports split into classes by its stated shorts; the extracted cell must
    show exactly one port per class and no device."""
    lp, ln, _ = _subckt(Path(layout_spice).read_text())
    rp, rn, shorts = _subckt(Path(ref_spice).read_text())
    if rn or ln:
        return {"match": False, "result": f"device-free check on a cell with devices "
                                          f"(layout {ln}, schematic {rn})"}
    classes = [set(s) for s in shorts]
    for p in rp:
        if not any(p in c for c in classes):
            classes.append({p})
    problems = []
    for c in classes:
        seen = [p for p in lp if p in c]
        if len(seen) != 1:
            problems.append(f"{'='.join(sorted(c))}: layout ports {seen or 'none'}")
    extra = [p for p in lp if not any(p in c for c in classes)]
    if extra:
        problems.append(f"unexpected layout ports {extra}")
    if problems:
        return {"match": False, "result": "device-free LVS: " + "; ".join(problems)}
    return {"match": True, "result": "Circuits match uniquely. (device-free: ports and ties)"}


def apply_shorts(ref: Path, layout_spice: Path, out: Path) -> Path:
    """A schematic may state ties it makes through a tap ('* shorts: VGND=VNB'). Magic then
    extracts one port per tied pair, named by one member; rewrite the reference so each
    class uses that member's name and appears once. Without a shorts line, ref is returned."""
    text = Path(ref).read_text()
    _, _, shorts = _subckt(text)
    if not shorts:
        return Path(ref)
    lports, _, _ = _subckt(Path(layout_spice).read_text())
    ren = {}
    for cls in shorts:
        keep = [p for p in lports if p in cls] or sorted(cls)
        for p in cls:
            if p != keep[0]:
                ren[p] = keep[0]
    lines = []
    for ln in text.splitlines():
        w = ln.split()
        if ln.strip().lower().startswith(".subckt"):
            seen, ports = set(), []
            for p in (ren.get(x, x) for x in w[2:]):
                if p not in seen:
                    seen.add(p); ports.append(p)
            ln = " ".join(w[:2] + ports)
        elif ln.strip() and not ln.lstrip().startswith(("*", ".")):
            ln = " ".join(ren.get(x, x) for x in w)
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
