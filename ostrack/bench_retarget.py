"""make bench-retarget: retarget the whole t272 library to t408 and print seconds per cell."""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from . import cells as lib
from . import retarget, templates

ROOT = Path(__file__).resolve().parents[1]


def main() -> int:
    src, dst = templates.load("t272"), templates.load("t408")
    gds = ROOT / "build" / src.library / f"{src.library}.gds"
    names = [src.cell_name(*k.rsplit("_", 1)) for k in lib.CELLS]
    with tempfile.TemporaryDirectory() as d:
        t0 = time.time()
        reps = retarget.retarget_gds(gds, src, dst, Path(d) / "out.gds", cells=names, log=lambda *_: None)
        total = time.time() - t0
    for r in reps:
        print(f"{r['cell']:36s} {r['seconds']*1000:7.1f} ms  {r['area_old']:7.3f} -> {r['area_new']:7.3f} um2")
    per = total / len(reps)
    print(f"[bench-retarget] {len(reps)} cells in {total:.2f} s: {per*1000:.1f} ms per cell (read + write included)")
    out = ROOT / "reports" / "bench-retarget.md"
    out.write_text(f"# Retarget benchmark\n\n{len(reps)} cells t272 -> t408 in {total:.2f} s, "
                   f"{per*1000:.1f} ms per cell (GDS read and write included).\n")
    return 0 if per < 1.0 else 1


if __name__ == "__main__":
    sys.exit(main())
