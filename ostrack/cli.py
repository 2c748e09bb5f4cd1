"""ostrack command line: build a library, retarget a cell, check it."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .tech import RuleError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ostrack", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="generate a library's cells (GDS, LEF) into build/")
    b.add_argument("--template", "-t", required=True)
    b.add_argument("--out", "-o", default="build")
    b.add_argument("--cell", action="append", help="only these cells (function_drive)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            from . import build, templates
            t = templates.load(args.template)
            build.build_library(t, Path(args.out), args.cell)
        return 0
    except (RuleError, KeyError, ValueError, OSError) as e:
        print(f"ostrack: error: {e}", file=sys.stderr)
        return 2
