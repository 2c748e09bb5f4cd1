"""Committed views equal the regenerated ones, the committed LEF sits on the GDS, and its
signal pins' li1 holds a square on a li1 track crossing (lefcheck.off_track).

    python -m ostrack.verify.viewcheck -t t272 [--build build]   # exit 1 unless every check is ok
"""
from __future__ import annotations

import argparse
import difflib
import sys
from pathlib import Path

from .. import templates
from . import lefcheck, signoff


def views(t, build: Path | None = None) -> list[tuple[Path, Path]]:
    """(committed, rebuilt) pairs: LEF, CDL and Verilog (the rebuilt ones in `build`)."""
    lib = signoff.ROOT / "libs" / t.library
    b = signoff.libdir(t, Path(build or signoff.ROOT / "build"))
    pairs = [(lib / d / f"{t.library}.{ext}", b / d / f"{t.library}.{ext}")
             for d, ext in (("lef", "lef"), ("cdl", "cdl"), ("verilog", "v"))]
    return pairs


def run(t, build: Path) -> dict:
    res = {}
    for committed, rebuilt in views(t, build):
        key = committed.relative_to(signoff.ROOT).as_posix()
        if not committed.exists():
            res[key] = dict(ok=False, detail="not committed (run `make views`)")
            continue
        if not rebuilt.exists():
            res[key] = dict(ok=False, detail=f"no rebuilt view {rebuilt} (run `make`)")
            continue
        a, b = committed.read_text(), rebuilt.read_text()
        if a != b:
            diff = list(difflib.unified_diff(a.splitlines(), b.splitlines(), "committed", "rebuilt", n=0))
            res[key] = dict(ok=False, detail="differs from rebuilt: " + " | ".join(diff[2:8]))
        else:
            res[key] = dict(ok=True, detail="equal to rebuilt")
        if committed.suffix == ".lef":
            probs = lefcheck.check(a, Path(build) / t.library / f"{t.library}.gds")
            res[key + ":on_gds"] = dict(ok=not probs, detail="; ".join(probs[:3]) or "every pin on its metal")
            # the template's promise: li1 pins on tracks (docs/templates.md)
            off = lefcheck.off_track(a, t)
            res[key + ":on_tracks"] = dict(ok=not off, detail="; ".join(off[:3]) or
                                           "every signal pin's li1 holds a square on a li1 track crossing")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-t", "--template", required=True)
    ap.add_argument("--build", default=str(signoff.ROOT / "build"))
    a = ap.parse_args(argv)
    t = templates.load(a.template)
    r = run(t, Path(a.build))
    signoff.save(t, Path(a.build), "views", r)
    for k, v in r.items():
        print(f"[views] {k}: {'ok' if v['ok'] else 'FAIL'} {v['detail']}")
    return 0 if all(v["ok"] for v in r.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
