"""ostrack command line: build a library, retarget a cell, check it."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .tech import KitError, RuleError, one_line, pdk_dir


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ostrack", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="generate a library's cells (GDS, LEF) into build/")
    b.add_argument("--template", "-t", required=True)
    b.add_argument("--out", "-o", default="build")
    b.add_argument("--cell", action="append", help="only these cells (function_drive)")
    b.add_argument("--from", dest="src", help="build by retargeting this template's built library")
    r = sub.add_parser("retarget", help="re-emit cells drawn for one template on another")
    r.add_argument("gds")
    r.add_argument("--from", dest="src", required=True)
    r.add_argument("--to", dest="dst", required=True)
    g = r.add_mutually_exclusive_group()
    g.add_argument("--cell", action="append", help="this cell (repeatable)")
    g.add_argument("--all", action="store_true",
                   help="every top cell with areaid.standardc or prBoundary (the default)")
    r.add_argument("-o", "--out", required=True,
                   help="output GDS; OUT.lef, OUT.json and OUT.md are written beside it")
    r.add_argument("--sizing", choices=["keep", "fill"], default="keep",
                   help="keep W (default) or grow each strip into the target band (docs/retarget.md)")
    args = ap.parse_args(argv)
    try:
        from . import build, templates
        if args.cmd == "build":
            t = templates.load(args.template)
            pdk_dir()           # the kit's tech LEF is read for every library LEF
            if args.src:
                build.retarget_library(templates.load(args.src), t, Path(args.out), keys=args.cell)
            else:
                build.build_library(t, Path(args.out), args.cell)
        elif args.cmd == "retarget":
            from . import retarget
            src, dst = templates.load(args.src), templates.load(args.dst)
            pdk_dir()           # before any work: OUT.lef needs the kit's tech LEF
            out = Path(args.out)
            try:
                reps = retarget.retarget_gds(Path(args.gds), src, dst, out,
                                             cells=None if args.all else args.cell, sizing=args.sizing)
            except KitError:
                raise
            except RuntimeError as e:     # a klayout failure on odd input: one line, no traceback
                raise retarget.RetargetError(f"{args.gds}: {one_line(e)}") from None
            print(f"[retarget] {len(reps)} cells -> {out}, {out.with_suffix('.lef')}, "
                  f"{out.with_suffix('.json')}, {out.with_suffix('.md')}")
        return 0
    except (RuleError, KitError, KeyError, ValueError, OSError) as e:
        # a KeyError's str() is its repr: print the message itself
        print(f"ostrack: error: {e.args[0] if isinstance(e, KeyError) and e.args else e}", file=sys.stderr)
        return 2
