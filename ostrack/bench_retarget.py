"""make bench-retarget: retarget the whole t272 library to t408 as the CLI does (extraction
with LayoutToNetlist, re-emission, pin placement, re-extraction and netlist comparison,
LEF and report) and write seconds per cell to reports/bench-retarget.md."""
from __future__ import annotations

import os
import sys
import tempfile
import time
from pathlib import Path

from . import cells as lib
from . import retarget, spec, templates

ROOT = Path(__file__).resolve().parents[1]
RUNS = 3            # the machine is shared: the fastest of a few runs is the tool's own time


def main() -> int:
    limit_s = float(spec.get("bounds.retarget_s_max"))     # seconds per cell
    src, dst = templates.load("t272"), templates.load("t408")
    gds = ROOT / "build" / src.library / f"{src.library}.gds"
    if not gds.exists():
        print(f"[bench-retarget] {gds}: build {src.library} first (make build)", file=sys.stderr)
        return 2
    names = [src.cell_name(*k.rsplit("_", 1)) for k in lib.CELLS]
    runs = []
    for _ in range(RUNS):
        with tempfile.TemporaryDirectory() as d:
            t0 = time.perf_counter()
            reps = retarget.retarget_gds(gds, src, dst, Path(d) / "out.gds", cells=names,
                                         log=lambda *_: None)
            runs.append((time.perf_counter() - t0, reps))
    total, reps = min(runs, key=lambda r: r[0])
    per = total / len(reps)
    worst = max(reps, key=lambda r: r["seconds"])
    load = ", ".join(f"{v:.1f}" for v in os.getloadavg())
    lines = ["# Retarget benchmark (`make bench-retarget`)", "",
             f"{len(reps)} cells of {src.library} -> {dst.name} in {total:.2f} s: "
             f"**{per * 1000:.1f} ms per cell** on average, slowest {worst['cell']} "
             f"{worst['seconds'] * 1000:.0f} ms (bound: {limit_s:g} s per cell, spec.yaml bounds.retarget_s_max).", "",
             "Per cell: LayoutToNetlist extraction of the source, re-emission, pins onto track "
             "crossings, extraction of the result and NetlistComparer, LEF macro. The total also "
             "holds the GDS read and the GDS, LEF, JSON and Markdown writes. "
             f"Fastest of {RUNS} runs; load average at the end {load} ({os.cpu_count()} shared cores).", "",
             "| cell | ms | area um2 t272 -> t408 | devices | netlist | pins extended |",
             "|---|---|---|---|---|---|"]
    for r in reps:
        lines.append(f"| {r['cell']} | {r['seconds'] * 1000:.1f} | {r['area_old']} -> {r['area_new']} | "
                     f"{r['devices']} | {r['netlist']} | {len(r['pins_extended'])} |")
        print(f"{r['cell']:36s} {r['seconds']*1000:7.1f} ms  {r['area_old']:7.3f} -> {r['area_new']:7.3f} um2")
    print(f"[bench-retarget] {len(reps)} cells in {total:.2f} s: {per*1000:.1f} ms per cell "
          f"(everything included; fastest of {RUNS})")
    (ROOT / "reports" / "bench-retarget.md").write_text("\n".join(lines) + "\n")
    return 0 if worst["seconds"] < limit_s and per < limit_s else 1


if __name__ == "__main__":
    sys.exit(main())
