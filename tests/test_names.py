"""No process or kit that is not on this machine is named in the repository (the brief's rule;
issue 54: a schematic's header named the paper's foundry process and node).

Two scans over every tracked text file:
- names: each word (letters and digits, lower case), its leading letters and its leading letters
  and digits, against SHA-256 digests (first 16 hex digits) of the names of foundries and
  process kits that are not installed here. The names are not written out: writing them would
  break the rule this test holds. A name of a kit under $PDK_ROOT or an OpenROAD-flow-scripts
  platform (what is on this machine) never matches a digest.
- nodes: a process node figure: a figure of BARE_NODES_NM followed by nm anywhere, and any
  'N nm' or 'N um' followed by CMOS, process, technology or node, other than SKY130's (OURS_NODE).
  Device sizes ('L = 0.18 um') and layout steps ('5 nm') are not nodes.
The real case past the rule is the line issue 54 found, read from the commit before the fix; the
made-up ones are built from the figures (131 nm, one past SKY130's), so this file names none.
"""
from __future__ import annotations

import hashlib
import re
import subprocess
from pathlib import Path

from ostrack import pnr, tech

ROOT = Path(__file__).resolve().parents[1]

DENIED = frozenset("""
fb2f4c024f0a074b 17b7a45dc3a95bfd 47679f81beb4cebd 4015e5ba1ac10084 cdee4a05b429cdf6 0a8af6d79ec64952
cdff9ff0f5957624 7429e2298cdc1ac6 e258746a49a5069a e1401bc4339b5212 7f4a168333444749 0d0f0d0f21e4fdbe
21b8dca6d1b7560f 6dad5b400a3a9802 df8217e03f80575b e90e39007181955f db6ffbe0518e3fd5 714261429704cbec
968e2d5b08687bf4 c6e8baca12b9d1de 96ce4cb1825d2c18 506f00c9ee89b195 f711a16868f5593b b1c32eba1979fba3
eea40d55d7cf1b05 0faea38fce7e6592 e3b445aefea4bda9 3af02c62ffe12c7a dfa455d60022347b 1f983d2c7e494fb4
""".split())
# what the node figure of the one installed process may be written as
OURS_NODE = {("130", "nm"), ("0.13", "um")}
BARE_NODES_NM = {"350", "250", "180"}          # never a length here: sizes are written in um
NODE = re.compile(r"\b(\d+(?:\.\d+)?)\s?-?(nm|um|µm)\b(?:\s+(cmos|process|technology|node)\b)?", re.I)
WORD = re.compile(r"[A-Za-z0-9]+")
FIX_COMMIT = "a04a4ac"                         # the last commit with issue 54's line in it
CASE = "schematics/paper/lssa_paper.cdl"


def _digest(word: str) -> str:
    return hashlib.sha256(word.lower().encode()).hexdigest()[:16]


def _forms(word: str) -> set:
    w = word.lower()
    m = re.match(r"[a-z]+\d*", w)
    return {w} | ({m.group(0), re.match(r"[a-z]+", w).group(0)} if m else set())


def problems(text: str, where: str = "") -> list:
    """'where:line: what' for each named foreign process and each node figure in text."""
    out = []
    for i, line in enumerate(text.splitlines(), 1):
        for w in WORD.findall(line):
            if any(_digest(f) in DENIED for f in _forms(w)):
                out.append(f"{where}:{i}: '{w}' names a process or foundry that is not installed here")
        for m in NODE.finditer(line):
            num, unit, ctx = m.group(1), m.group(2).lower().replace("µ", "u"), m.group(3)
            if (num, unit) in OURS_NODE:
                continue
            if ctx or (unit == "nm" and num in BARE_NODES_NM):
                out.append(f"{where}:{i}: '{m.group(0)}' names a process node other than SKY130's")
    return out


def _tracked() -> list:
    p = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    return [f for f in p.stdout.decode().split("\0") if f]


def test_no_tracked_file_names_a_foreign_process():
    files, probs = _tracked(), []
    assert len(files) > 100, files                      # the scan sees the repository
    for f in files:
        b = (ROOT / f).read_bytes() if (ROOT / f).is_file() else b""
        if b"\0" in b:
            continue                                    # binary (plots)
        probs += problems(b.decode("utf-8", "replace"), f)
    assert probs == [], probs


def test_the_line_issue_54_found_is_caught_and_its_fix_is_not():
    old = subprocess.run(["git", "show", f"{FIX_COMMIT}:{CASE}"], cwd=ROOT, capture_output=True, text=True)
    assert old.returncode == 0, f"git show {FIX_COMMIT}:{CASE}: {old.stderr.strip()} (the test needs the history)"
    line3 = old.stdout.splitlines()[2]
    p = problems(line3, CASE)
    assert any("not installed" in x for x in p) and any("process node" in x for x in p), (line3, p)
    assert problems((ROOT / CASE).read_text().splitlines()[2]) == []


def test_the_inside_cases_pass():
    assert problems("the SKY130 130 nm process, sky130A, 0.13 um CMOS") == []
    assert problems("L = 0.18 um except MP3 / MP4 (0.2 um); a 5 nm step; 25 nm^2; 0.35 um nfets") == []
    assert problems("sky130_fd_sc_hd__tap_1 nfet_01v8_lvt nokit") == []


def test_node_figures_one_step_each_side():
    """SKY130's figure passes with each context word and spelling; one step past it is caught."""
    for ctx in ("CMOS", "process", "technology", "node"):
        for ours, past in (("130 nm", "131 nm"), ("130nm", "131nm"), ("130-nm", "131-nm"),
                           ("0.13 um", "0.14 um"), ("0.13 µm", "0.14 µm"), ("0.13-um", "0.14-um")):
            assert problems(f"a {ours} {ctx}") == [] and problems(f"a {past} {ctx}"), (ours, past, ctx)
    for n in sorted(BARE_NODES_NM):               # a bare figure of a known node, in nm
        assert problems(f"a {n} nm design") and problems(f"the paper ({n}nm, measured)"), n
        assert problems(f"L = {n} um") == []       # the same figure as a length in um is not a node


def test_what_is_installed_is_never_denied():
    # the kits under $PDK_ROOT (beside $PDK) and the ORFS platforms, as the flow finds them
    dirs = [tech.pdk_dir().parent, pnr.flow_home() / "platforms"]
    names = [p.name for d in dirs for p in d.iterdir()]
    assert all(d.is_dir() for d in dirs) and names, dirs
    for n in names:
        for w in WORD.findall(n):
            assert not any(_digest(f) in DENIED for f in _forms(w)), n
