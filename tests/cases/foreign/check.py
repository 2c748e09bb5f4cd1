"""Check foreign cells on their own: DRC (Magic drc(full) + the KLayout deck; between two
t272 taps, in an abutment array and in a row with hd cells) and netgen LVS against
<cell>.cdl; with --t408 also their retarget to t408 (DRC between taps and in an abutment
array with the library's single-height cells, LVS against the same schematic).

    .venv/bin/python tests/cases/foreign/check.py [CELL ...] [--t408] [--build DIR]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(HERE.parent)]

import foreign  # noqa: E402
from ostrack import build, retarget, templates  # noqa: E402
from ostrack.verify import signoff  # noqa: E402

quiet = lambda *_: None  # noqa: E731


def show(tn: str, drc: dict, lvs: dict) -> int:
    bad = 0
    for k, v in sorted(drc.items()):
        print(f"[{tn}] DRC {k}: {v['total']}" + (f"  {v['per_cell']}" if v["total"] else ""))
        bad += v["total"]
    for k, v in sorted(lvs.items()):
        print(f"[{tn}] LVS {k}: {'match' if v['match'] else 'FAIL'} {v['result']}")
        bad += not v["match"]
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--t408", action="store_true")
    ap.add_argument("--build", default=str(ROOT / "build" / "foreign"))
    a = ap.parse_args(argv)
    d = Path(a.build)
    names = a.cells or foreign.cells()
    T272, T408 = templates.load("t272"), templates.load("t408")
    foreign.write(d / "foreign.gds", names)
    tap272 = T272.cell_name("tap", 1)
    build.build_library(T272, d / "lib", ["tap_1"], log=quiet)
    g272 = foreign.merge([d / "foreign.gds", d / "lib" / T272.library / "gds" / f"{tap272}.gds"],
                 d / "foreign_t272.gds")
    # t272: between taps and in a row with hd cells (tests/test_foreign.py says why no array)
    drc = signoff.run_drc(T272, d / "b272", gds=g272, names={**{c: c for c in names}, tap272: "tap_1"},
                          log=quiet, which=("taps", "hd"))
    lvs = signoff.run_lvs(T272, d / "b272", gds=g272, names={c: c for c in names}, log=quiet,
                          schematics=HERE)
    bad = show("t272", drc, lvs)
    if a.t408:
        g408 = d / "foreign_t408.gds"
        reps = retarget.retarget_gds(g272, T272, T408, g408, cells=names,
                                     rename=lambda n: n, log=print)
        lib408 = ROOT / "build" / T408.library / f"{T408.library}.gds"
        merged = foreign.merge([g408, lib408], d / "foreign_t408_lib.gds")
        # the array mixes them with the library's own single-height cells
        own = foreign.library_cells(lib408, T408)
        drc = signoff.run_drc(T408, d / "b408", gds=merged, names={**{c: c for c in names}, **own},
                              log=quiet)
        lvs = signoff.run_lvs(T408, d / "b408", gds=merged, names={c: c for c in names}, log=quiet,
                              schematics=HERE)
        bad += show("t408", drc, lvs)
        for r in reps:
            print(f"[t408] {r['cell']}: {r['area_old']} -> {r['area_new']} um2, {r['seconds']} s")
    print("CLEAN" if not bad else f"NOT CLEAN ({bad})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
