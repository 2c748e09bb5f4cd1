"""Magic runs: full DRC on a flattened copy, LVS extraction, parasitic extraction.

Recipes follow ../shared/notes/sky130-toolchain.md: Magic starts in drc(fast), which lacks
the nwell-tap and latch-up rules, so we select drc(full) and flatten before counting.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..tech import pdk_dir


class ToolError(RuntimeError):
    pass


def rcfile() -> Path:
    d = pdk_dir()
    return d / "libs.tech" / "magic" / f"{d.name}.magicrc"


def run_magic(script: str, workdir: Path, name: str, timeout_s: float = 900) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl.name)],
                       cwd=workdir, capture_output=True, text=True, timeout=timeout_s,
                       stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(out)
    return out


def drc(gds: Path, top: str, workdir: Path, bbox_um: tuple | None = None) -> dict:
    """Full DRC of `top` in `gds`, flattened. Returns {'total': n, 'rules': {why: n},
    'boxes': [([x1, y1, x2, y2] um, why)]} (boxes only when the top's bbox_um is given)."""
    gds = Path(gds).resolve()
    script = f"""
drc off
drc style drc(full)
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc on
drc check
drc catchup
puts "OSTRACK_DRC_TOTAL: [drc list count total]"
puts "OSTRACK_BBOX: [box values]"
foreach {{msg boxes}} [drc listall why] {{
  puts "OSTRACK_DRC_RULE: [llength $boxes] $msg"
  foreach b $boxes {{ puts "OSTRACK_DRC_BOX: $b :: $msg" }}
}}
quit -noprompt
"""
    out = run_magic(script, Path(workdir), f"drc_{top}")
    m = re.search(r"OSTRACK_DRC_TOTAL: (\d+)", out)
    if not m:
        raise ToolError(f"Magic DRC of {top} printed no total; see {workdir}/drc_{top}.log")
    if re.search(r"(couldn't|could not|No such|not found).*{0}".format(re.escape(top)), out):
        raise ToolError(f"Magic could not load {top} from {gds}")
    rules = {}
    for n, msg in re.findall(r"OSTRACK_DRC_RULE: (\d+) (.*)", out):
        rules[msg.strip()] = rules.get(msg.strip(), 0) + int(n)
    total = int(m.group(1))
    # error boxes in um: Magic's internal unit is found from the top cell's bounding box
    boxes = []
    bb = re.search(r"OSTRACK_BBOX: (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out)
    if bbox_um is not None and bb:
        x1, y1, x2, y2 = map(int, bb.groups())
        sc = (bbox_um[2] - bbox_um[0]) / max(1, x2 - x1)
        for b, msg in re.findall(r"OSTRACK_DRC_BOX: (.*?) :: (.*)", out):
            v = [float(q) * sc for q in b.split()]
            boxes.append((v, msg.strip()))
    return {"total": max(total, sum(rules.values())), "rules": rules, "boxes": boxes}


def extract_lvs(gds: Path, top: str, workdir: Path) -> Path:
    """Extract a netlist for LVS (ports from labels). Returns the .spice path."""
    gds = Path(gds).resolve()
    workdir = Path(workdir)
    out = workdir / f"{top}.lvs.spice"
    script = f"""
gds flatglob *VIA*
gds read {gds}
load {top}
select top cell
extract no all
extract do local
extract unique notopports
extract all
ext2spice lvs
ext2spice -o {out.name}
quit -noprompt
"""
    log = run_magic(script, workdir, f"ext_{top}")
    if not out.exists():
        raise ToolError(f"Magic extraction of {top} wrote no netlist; see {workdir}/ext_{top}.log")
    return out


def extract_pex(gds: Path, top: str, workdir: Path) -> Path:
    """Extract with parasitic R and C (extresist). Returns the .pex.spice path."""
    gds = Path(gds).resolve()
    workdir = Path(workdir)
    out = workdir / f"{top}.pex.spice"
    script = f"""
gds read {gds}
load {top}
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
ext2spice -o {out.name}
quit -noprompt
"""
    run_magic(script, workdir, f"pex_{top}")
    if not out.exists():
        raise ToolError(f"Magic PEX of {top} wrote no netlist; see {workdir}/pex_{top}.log")
    return out


def extract_lvs_many(gds: Path, tops: list, workdir: Path) -> dict:
    """extract_lvs for many cells of one GDS in one Magic session: {top: .spice path}."""
    gds = Path(gds).resolve()
    workdir = Path(workdir)
    body = "\n".join(f"""load {t}
select top cell
extract no all
extract do local
extract unique notopports
extract all
ext2spice lvs
ext2spice -o {t}.lvs.spice""" for t in tops)
    run_magic(f"gds flatglob *VIA*\ngds read {gds}\n{body}\nquit -noprompt\n", workdir, "ext_all")
    out = {}
    for t in tops:
        p = workdir / f"{t}.lvs.spice"
        if not p.exists():
            raise ToolError(f"Magic extraction of {t} wrote no netlist; see {workdir}/ext_all.log")
        out[t] = p
    return out


def extract_pex_many(gds: Path, tops: list, workdir: Path, plain: set = frozenset(),
                     jobs: int = 2, short_ports: bool = False) -> dict:
    """extract_pex for many cells (one Magic run each, in parallel): {top: .pex.spice}.
    Cells in `plain` have no devices: extresist stops Magic on them, so they are extracted
    with capacitance only (there is no device terminal to resistor-split). With
    `short_ports`, their ports are all kept: ports Magic finds joined get a 0-ohm resistor
    between them instead of being merged into one (so a short or a tie stays visible)."""
    from concurrent.futures import ThreadPoolExecutor
    gds = Path(gds).resolve()
    workdir = Path(workdir)

    def one(t):
        res = "" if t in plain else "extresist tolerance 10\nextresist all\n"
        eon = "" if t in plain else "ext2spice extresist on\n"
        if t in plain and short_ports:
            eon += "ext2spice short resistor\n"
        script = (f"gds read {gds}\nload {t}\nselect top cell\nextract do local\nextract all\n"
                  f"ext2sim labels on\next2sim\n{res}ext2spice lvs\next2spice cthresh 0\n{eon}"
                  f"ext2spice -o {t}.pex.spice\nquit -noprompt\n")
        d = workdir / t
        run_magic(script, d, "pex")
        p = d / f"{t}.pex.spice"
        if not p.exists():
            raise ToolError(f"Magic PEX of {t} wrote no netlist; see {d}/pex.log")
        return t, p.resolve()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, tops))


# Magic's PEX text is not reproducible run to run (hash-table order; docs/libchar.md), so
# everything that simulates it uses this canonical form: same text -> same ngspice result.
ROUND_SIG = 4       # significant digits of R and C values in the canonical PEX netlist


def _fmt_sig(v: str) -> str:
    """A SPICE value (maybe with a unit suffix such as 0.0123f) to ROUND_SIG digits."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    if not m:
        return v
    x = float(m.group(1))
    return (f"{x:.{ROUND_SIG}g}" if x else "0") + m.group(2)


def canonical_pex(text: str) -> str:
    """The subckt of a Magic PEX netlist with its elements sorted and renumbered (R and C
    terminals sorted, their values to ROUND_SIG significant digits); comments dropped."""
    lines: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    head, els = None, []
    for s in lines:
        if not s or s.startswith("*"):
            continue
        w = s.split()
        if w[0].lower() == ".subckt":
            if head is not None:
                raise ValueError("more than one .subckt in a PEX netlist")
            head = " ".join(w)
            continue
        if w[0].lower() == ".ends":
            continue
        t = w[0][0].upper()
        if t in "RC" and len(w) >= 4:
            els.append((t, tuple(sorted(w[1:3])) + (_fmt_sig(w[3]),) + tuple(w[4:])))
        else:
            els.append((t, tuple(w[1:])))
    if head is None:
        raise ValueError("no .subckt in PEX netlist")
    els.sort()
    count: dict[str, int] = {}
    out = [head]
    for t, rest in els:
        k = count.get(t, 0)
        count[t] = k + 1
        out.append(f"{t}{k} " + " ".join(rest))
    out.append(".ends")
    return "\n".join(out) + "\n"


def extract_pex_canonical(gds: Path, tops: list, workdir: Path, out_dir: Path,
                          plain: set = frozenset(), jobs: int = 2, short_ports: bool = False) -> dict:
    """extract_pex_many, then each netlist in canonical form as out_dir/<top>.spice: {top: path}."""
    raw = extract_pex_many(gds, tops, workdir, plain=plain, jobs=jobs, short_ports=short_ports)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = {}
    for t in tops:
        p = out_dir / f"{t}.spice"
        p.write_text(canonical_pex(raw[t].read_text()))
        out[t] = p.resolve()
    return out
