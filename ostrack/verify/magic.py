"""Magic runs: full DRC on a flattened copy, LVS extraction, parasitic extraction.

Recipes follow ../shared/notes/sky130-toolchain.md: Magic starts in drc(fast), which lacks
the nwell-tap and latch-up rules, so we select drc(full) and flatten before counting.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ..spice import pdk_dir


class ToolError(RuntimeError):
    pass


def rcfile() -> Path:
    return pdk_dir() / "libs.tech" / "magic" / f"{os.environ.get('PDK', 'sky130A')}.magicrc"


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


def drc(gds: Path, top: str, workdir: Path) -> dict:
    """Full DRC of `top` in `gds`, flattened. Returns {'total': n, 'rules': {why: n}}."""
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
foreach {{msg boxes}} [drc listall why] {{ puts "OSTRACK_DRC_RULE: [llength $boxes] $msg" }}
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
    return {"total": max(total, sum(rules.values())), "rules": rules}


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
