"""The CI's wall time against the brief's bound and against what the README says it takes.

reports/ci-time.md holds a table of clean-clone runs on 2 cores, newest first; the README quotes
its first row (tests/test_docclaims.py holds the two equal). `.ci/run` ends with

    python -m ostrack.verify.citime --seconds N --cores K

which prints this run's time beside the README's and fails above spec.yaml bounds.ci_wall_s_max
(the brief: under 60 minutes on 2 cores). The time of one run is not held to the README's: it
depends on the machine (the table names it); the bound is the brief's.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import spec

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "reports" / "ci-time.md"
ROW = re.compile(r"^\| (\d{4}-\d\d-\d\d) \| (\w+) \| ([^|]+) \| (\d+) \| (\d+) \| (\w+) \|$", re.M)
# README: "... on a clean clone `.ci/run` took 2285 s (38 min) there (commit a44bf64, ..."
README_CLAIM = re.compile(r"`\.ci/run` took (\d+) s \((\d+) min\) on 2 cores \(commit (\w+)")


def rows(text: str | None = None) -> list[dict]:
    text = TABLE.read_text() if text is None else text
    return [dict(date=m[1], commit=m[2], machine=m[3].strip(), cores=int(m[4]), seconds=int(m[5]), result=m[6])
            for m in ROW.finditer(text)]


def latest(text: str | None = None) -> dict:
    two = [r for r in rows(text) if r["cores"] == 2]
    if not two:
        raise ValueError(f"{TABLE}: no 2-core row in its table")
    return two[0]


def readme_claim(text: str | None = None) -> dict | None:
    text = (ROOT / "README.md").read_text() if text is None else text
    m = README_CLAIM.search(" ".join(text.split()))
    return dict(seconds=int(m[1]), minutes=int(m[2]), commit=m[3]) if m else None


def cpu(text: str | None = None) -> str:
    """The CPU's model name (/proc/cpuinfo): the hosts in reports/ci-time.md differ ~2.4x per core."""
    try:
        text = Path("/proc/cpuinfo").read_text(errors="replace") if text is None else text
    except OSError:
        return "CPU not known"
    m = re.search(r"^model name\s*:\s*(.+)$", text, re.M)
    return " ".join(m[1].split()) if m else "CPU not known"


def judge(seconds: int, cores: int) -> tuple[bool, str]:
    bound = int(spec.get("bounds.ci_wall_s_max"))
    r = latest()
    ok = seconds <= bound
    return ok, (f"ci: wall time {seconds} s on {cores} cores of {cpu()}: {'within' if ok else 'OVER'} spec.yaml "
                f"bounds.ci_wall_s_max {bound} s; README: {r['seconds']} s on 2 cores "
                f"({r['date']}, commit {r['commit']}, {r['machine']}; reports/ci-time.md)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ostrack.verify.citime")
    ap.add_argument("--seconds", type=int, required=True)
    ap.add_argument("--cores", type=int, required=True)
    a = ap.parse_args(argv)
    try:
        ok, line = judge(a.seconds, a.cores)
    except (ValueError, OSError, KeyError) as e:
        print(f"ci: {e}")
        return 1
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
