"""Every committed report against what its own command makes now (issue 39: reports/bench-retarget.md
said 1 to 4 pins extended per cell long after `make bench-retarget` wrote 0 for every cell).

Each file under reports/ (and docs/sizing.md, which a study writes) is in REPORTS, of one kind:

- `regenerated`: cheap and deterministic; `make reportcheck` runs its command into build/reports/
  and the committed file must equal it, except the fields VOLATILE names (seconds, load average);
- `sign-off`: written by `make test` / `make unmet` themselves (signoff.csv, unmet.md, pnr.md and
  its plots); after the run, each must equal the committed version (git HEAD), except VOLATILE;
- `measured`: a long job's numbers (characterisation, level-shifter benches, the sizing study, the
  CI time), not re-run by CI. The file must name its make target in its first lines, so that a
  reader knows how to remake it; the README's table says which files these are.

A file under reports/ that no entry covers fails: a new report cannot escape the check.

    python -m ostrack.verify.reports regen       # make reportcheck (in make test's sign-off steps)
    python -m ostrack.verify.reports committed   # after the sign-off: its own reports against git HEAD
"""
from __future__ import annotations

import difflib
import fnmatch
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "reports"
PY = sys.executable


@dataclass(frozen=True)
class Report:
    path: str                     # repository path, may hold * (fnmatch)
    kind: str                     # regenerated | sign-off | measured
    make: str                     # the make target that writes it
    cmd: tuple = ()               # regenerated: argv with {out} for the output file or folder
    volatile: tuple = field(default=())     # regexes whose matches are not compared
    how: str = ""                 # how a measured report is remade, when not `make <make>`


NUM = r"[\d.]+"
REPORTS = [
    Report("reports/bench-retarget.md", "regenerated", "bench-retarget",
           (PY, "-m", "ostrack.bench_retarget", "--out", "{out}"),
           (rf"in {NUM} s: \*\*{NUM} ms per cell\*\* on average, slowest \S+ {NUM} ms",
            rf"load average at the end {NUM}, {NUM}, {NUM} \(\d+ shared cores\)",
            rf"(?m)^\| \S+ \| (?P<v>{NUM}) \|")),
    Report("reports/retarget-foreign.md", "regenerated", "retarget-foreign",
           (PY, "-m", "ostrack.bench_retarget", "--foreign", "--out", "{out}"),
           (rf"(?m)\| (?P<v>{NUM}) \|$",)),
    Report("reports/cells.md", "regenerated", "cells-report",
           (PY, "-m", "ostrack.report_cells", "--out", "{out}")),
    # the level-shifter page and plots are remade from the committed CSVs (the benches are long)
    Report("reports/level-shifters.md", "regenerated", "ls-report",
           (PY, "-m", "ostrack.lsbench", "report", "--out", "{ls}")),
    Report("reports/ls/*.png", "regenerated", "ls-report"),
    Report("reports/ls/pex_*/*.png", "regenerated", "ls-report"),
    Report("reports/signoff.csv", "sign-off", "test"),
    Report("reports/unmet.md", "sign-off", "unmet"),
    Report("reports/pnr.md", "sign-off", "pnr",
           volatile=(rf"(?m)^\| runtime \(flow \+ sign-off \+ routed damage \+ timing\) \| (?P<v>[^|]*)\|$",)),
    Report("reports/pnr_*.png", "sign-off", "pnr"),
    Report("reports/ls/*.csv", "measured", "ls-bench"),
    Report("reports/ls/pex_*/*.csv", "measured", "ls-corners"),
    Report("reports/bench-char.md", "measured", "bench-char"),
    Report("reports/compare-kit.md", "measured", "compare-kit"),
    Report("reports/compare-kit.csv", "measured", "compare-kit"),
    Report("reports/ci-time.md", "measured", "test", how=".ci/run"),
    Report("docs/sizing.md", "measured", "sizing"),
]


def entry(path: str) -> Report | None:
    return next((r for r in REPORTS if fnmatch.fnmatch(path, r.path)), None)


def committed_files() -> list[str]:
    """The repository's report files: everything under reports/, and docs/sizing.md."""
    files = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "reports").rglob("*") if p.is_file())
    return files + ["docs/sizing.md"]


def count(kind: str) -> int:
    """How many committed files are of this kind."""
    return sum(1 for f in committed_files() if getattr(entry(f), "kind", "") == kind)


def mask(text: str, volatile: tuple) -> str:
    """Each match of a volatile pattern, or only its group `v` where it has one, made <volatile>."""
    def one(m):
        if "v" not in m.re.groupindex:
            return "<volatile>"
        a, b = m.start("v") - m.start(), m.end("v") - m.start()
        return m.group(0)[:a] + "<volatile>" + m.group(0)[b:]
    for v in volatile:
        text = re.sub(v, one, text)
    return text


def differs(new: bytes, old: bytes, rep: Report, label: str) -> str | None:
    """None when equal (volatile fields aside), else the first differing lines."""
    if new == old:
        return None
    try:
        a, b = mask(old.decode(), rep.volatile), mask(new.decode(), rep.volatile)
    except UnicodeDecodeError:
        return f"{label}: differs (binary, {len(old)} committed bytes, {len(new)} made)"
    if a == b:
        return None
    diff = [d for d in difflib.unified_diff(a.splitlines(), b.splitlines(), "committed", "made", n=0, lineterm="")
            if not d.startswith(("---", "+++", "@@"))]
    return f"{label}: differs from what `make {rep.make}` makes now, e.g. " + " | ".join(d[:160] for d in diff[:2])


def unregistered() -> list[str]:
    return [f"{f}: no entry in ostrack.verify.reports.REPORTS (how is it made, does CI remake it?)"
            for f in committed_files() if entry(f) is None]


def provenance() -> list[str]:
    """A measured report names the make target that remakes it (CSVs: the page made from them)."""
    out = []
    for f in committed_files():
        r = entry(f)
        if r is None or r.kind != "measured" or not f.endswith(".md"):
            continue
        head = "\n".join((ROOT / f).read_text().splitlines()[:12])
        how = r.how or f"make {r.make}"
        if not re.search(rf"(?<![\w-]){re.escape(how)}(?![\w-])", head):
            out.append(f"{f}: its first lines do not say how it is made (`{how}`)")
    return out


def regen() -> list[str]:
    """Run each regenerated report's command into build/reports/ and compare with the committed file."""
    probs = unregistered() + provenance()
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    # the level-shifter page is made from the CSVs beside it: remake it from a copy of them
    # (its plots are left out of the copy: they must be drawn again, not copied)
    shutil.copytree(ROOT / "reports" / "ls", OUT / "ls", ignore=shutil.ignore_patterns("*.png"))
    for r in REPORTS:
        if r.kind != "regenerated" or not r.cmd:
            continue
        out = OUT / Path(r.path).relative_to("reports")
        argv = [a.format(out=out, ls=OUT / "ls") for a in r.cmd]
        p = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
        print(f"reports: make {r.make} -> {out.relative_to(ROOT)} (exit {p.returncode})")
        if p.returncode != 0:
            tail = (p.stderr.strip() or p.stdout.strip()).splitlines()[-1:] or [""]
            probs.append(f"{r.path}: `make {r.make}` exits {p.returncode}: {tail[0]}")
    for f in committed_files():
        r = entry(f)
        if r is None or r.kind != "regenerated":
            continue
        made = OUT / Path(f).relative_to("reports")
        if not made.exists():
            probs.append(f"{f}: `make {r.make}` no longer makes it")
            continue
        d = differs(made.read_bytes(), (ROOT / f).read_bytes(), r, f)
        if d:
            probs.append(d)
    return probs


def _head(path: str) -> bytes | None:
    p = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True)
    return p.stdout if p.returncode == 0 else None


def committed() -> list[str]:
    """After the sign-off: the reports it wrote (and the unmet list it would write) against git HEAD."""
    if subprocess.run(["git", "rev-parse", "--is-inside-work-tree"], cwd=ROOT,
                      capture_output=True).returncode != 0:
        return [f"{ROOT}: not a git checkout, so the sign-off's reports cannot be compared with the committed ones"]
    probs = unregistered()
    OUT.mkdir(parents=True, exist_ok=True)
    unmet_md = OUT / "unmet.md"
    p = subprocess.run([PY, "-m", "ostrack.unmet", "--out", str(unmet_md)], cwd=ROOT, capture_output=True, text=True)
    if not unmet_md.exists():
        probs.append(f"reports/unmet.md: `make unmet` wrote nothing (exit {p.returncode})")
    made_by = {"reports/unmet.md": unmet_md}
    for f in committed_files():
        r = entry(f)
        if r is None or r.kind != "sign-off":
            continue
        made = made_by.get(f, ROOT / f)
        old = _head(f)
        if old is None:
            probs.append(f"{f}: not committed")
        elif not made.exists():
            probs.append(f"{f}: the sign-off did not write it")
        else:
            d = differs(made.read_bytes(), old, r, f)
            if d:
                probs.append(d + " (commit the sign-off's reports)")
    return probs


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["regen"], ["committed"]):
        print("usage: python -m ostrack.verify.reports {regen|committed}", file=sys.stderr)
        return 2
    probs = regen() if argv == ["regen"] else committed()
    for p in probs:
        print(f"reports: {p}")
    n = count("regenerated" if argv == ["regen"] else "sign-off")
    if argv == ["regen"]:       # read by the sign-off summary
        (OUT / "regen.json").write_text(json.dumps({"compared": n, "problems": probs}, indent=1) + "\n")
    print(f"reports {argv[0]}: {n} files compared, {len(probs)} problems")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
