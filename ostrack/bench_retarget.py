"""make bench-retarget: retarget the whole t272 library to t408 as the CLI does (extraction
with LayoutToNetlist, re-emission, pin placement, re-extraction and netlist comparison,
LEF and report) and write seconds per cell to reports/bench-retarget.md.

make retarget-foreign (--foreign): the same for the cells drawn by others in
tests/cases/foreign -> reports/retarget-foreign.md (features, area before and after, how
far the Vt scheme moved the n and p bands, pins off track, seconds). Their DRC and LVS on
both templates run in tests/test_foreign.py (make test)."""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

from . import cells as lib
from . import retarget, spec, templates

ROOT = Path(__file__).resolve().parents[1]
RUNS = 3            # the machine is shared: the fastest of a few runs is the tool's own time


def main(report: Path = ROOT / "reports" / "bench-retarget.md") -> int:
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
    report.write_text("\n".join(lines) + "\n")
    return 0 if worst["seconds"] < limit_s and per < limit_s else 1


def foreign(report: Path = ROOT / "reports" / "retarget-foreign.md") -> int:
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import foreign as fx      # the test cells' own package (tests/cases/foreign)
    src, dst = templates.load("t272"), templates.load("t408")
    mods = fx.modules()
    names = fx.cells()
    runs = []
    with tempfile.TemporaryDirectory() as d:
        gds = Path(d) / "foreign.gds"
        fx.write(gds, names)
        for _ in range(RUNS):
            out = Path(d) / "out.gds"
            reps = retarget.retarget_gds(gds, src, dst, out, cells=names, log=lambda *_: None)
            runs.append(reps)
    # per cell, the fastest of the runs (the machine is shared)
    best = {r["cell"]: r for r in runs[0]}
    for reps in runs[1:]:
        for r in reps:
            if r["seconds"] < best[r["cell"]]["seconds"]:
                best[r["cell"]] = r
    refused = [n for n in mods if n not in names]
    lines = ["# Cells drawn by others, retargeted t272 -> t408 (`make retarget-foreign`)", "",
             f"{len(names)} hd-abutting cells drawn by scripts of their own (tests/cases/foreign, "
             "gdstk; not by the ostrack generator, not from any kit cell), retargeted with "
             "`--sizing keep`. Each is DRC clean (Magic drc(full), KLayout deck) and LVS clean at "
             "2.72 um between taps and between hd cells, and its t408 version between taps and in "
             "an abutment array with the library's own cells (tests/test_foreign.py, in `make test`).", "",
             "Lift: how far the cell's n band and p band moved beyond the template's plain map "
             "(ostrack/vt.py: a non-lvt nfet sits in a notch of the lvtn band above a lvtn.1a strip; "
             "an hvt or lvt pfet's island keeps lvtn.9 from that band and half of hvtp.2 from VPWR). "
             f"Seconds: extraction, re-emission, re-extraction and netlist comparison; fastest of {RUNS} runs.", "",
             "| cell | features | devices | area t272 um2 | area t408 um2 | n band, p band moved um | netlist | pins off track | s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        r, m = best[n], mods[n]
        devs = ", ".join(sorted(d.replace("sky130_fd_pr__", "") for d in m.DEVICES))
        sh = r["shifts"]
        lift = f"{sh[1]:+.3f}, {sh[3] - sh[4]:+.3f}" if len(sh) == 5 else "-"
        lines.append(f"| {n} | {'; '.join(m.FEATURES)} | {devs} | {r['area_old']} | {r['area_new']} | "
                     f"{lift} | {r['netlist']} ({r['devices']} devices) | "
                     f"{', '.join(r['pins_off_track']) or '-'} | {r['seconds']:.3f} |")
        print(f"[retarget-foreign] {n:14s} {r['area_old']:7.3f} -> {r['area_new']:7.3f} um2  {r['seconds']:.3f} s")
    if refused:
        lines += ["", "Refused, as they must be (one line naming the cell and the cause):", ""]
        for n in refused:
            lines.append(f"- {n}: {'; '.join(mods[n].FEATURES)}")
    report.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(prog="python -m ostrack.bench_retarget", description=__doc__.split("\n")[0])
    ap.add_argument("--foreign", action="store_true", help="the cells drawn by others (make retarget-foreign)")
    ap.add_argument("--out", type=Path, help="the report (default reports/bench-retarget.md or "
                    "reports/retarget-foreign.md)")
    a = ap.parse_args()
    run = foreign if a.foreign else main
    sys.exit(run(a.out) if a.out else run())
