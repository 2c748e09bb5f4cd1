"""The kit's KLayout deck (<pdk>_mr.drc, $PDK_ROOT/$PDK/libs.tech/klayout/drc) with FEOL, BEOL and OFFGRID on.

Without the -rd feol/beol flags the deck runs no rule group and reports nothing (a false
pass), so we pass them and also require the log to show the FEOL and BEOL sections ran.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..tech import pdk_dir
from .magic import ToolError


def deck() -> Path:
    d = pdk_dir()
    return d / "libs.tech" / "klayout" / "drc" / f"{d.name}_mr.drc"


def drc(gds: Path, top: str, workdir: Path, threads: int = 1) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"kdrc_{top}.lyrdb"
    log = workdir / f"kdrc_{top}.log"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck()), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"report={report}", "-rd", f"top_cell={top}", "-rd", "feol=1", "-rd", "beol=1",
           "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"KLayout deck failed on {top} (rc={p.returncode}); see {log}")
    low = out.lower()
    if "feol section" not in low or "beol section" not in low:
        raise ToolError(f"KLayout deck on {top} did not run its FEOL and BEOL sections; see {log}")
    db_ = rdb.ReportDatabase("")
    db_.load(str(report))
    rules, boxes = {}, []
    for item in db_.each_item():
        name = db_.category_by_id(item.category_id()).name()
        rules[name] = rules.get(name, 0) + 1
        bb = db.DBox()
        for v in item.each_value():
            for kind in ("box", "edge_pair", "polygon", "edge"):
                if getattr(v, f"is_{kind}")():
                    bb += getattr(v, kind)().bbox()
                    break
        cell = db_.cell_by_id(item.cell_id()).name()
        boxes.append(([bb.left, bb.bottom, bb.right, bb.top], name, cell))
    return {"total": sum(rules.values()), "rules": rules, "boxes": boxes}
