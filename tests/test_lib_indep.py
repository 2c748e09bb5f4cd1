"""Shared case c-lib-indep (issue 33): committed Liberty entries against values measured by an
independent simulation (no code of this project made them; tests/fixtures/c-lib-indep).

Every row's Liberty entry must lie within bounds.resim_tol (10 %) of the independent value, or,
for an energy whose magnitude is below bounds.lib_indep.energy_small_pj, within
bounds.lib_indep.energy_abs_pj (the case's README). Leakage rows are also measured here, by a
bench of this file's own (fresh Magic extraction, ngspice `op` with the input tied to a rail),
which shares no code with ostrack.char: the power is VPWR x the current that returns through
the ground pins. By KCL that is the supply current, and at a node at 0 V ngspice resolves it:
at the supply's own 0.4 V node the branch currents carry ~1e-3 A terms (the models' body
networks, the PEX resistors) whose rounding is 1e-18..6e-17 A, more than a whole ss state
leaks (docs/characterisation.md). The case's own leakage value is held to 10 % only where its
method (the supply-side current) closes KCL within bounds.char.leak_gmin_tol of that current
here; where it does not, the case's number is the simulator's rounding, not the devices', and
this file's resolved value is the reference (each such row is printed with both numbers).
No skip markers: the sign-off machine has magic, ngspice and the kit."""
from __future__ import annotations

import csv
import os
import re
import subprocess
from pathlib import Path

import pytest

from ostrack import spec as pspec

ROOT = Path(__file__).resolve().parents[1]
FIX = Path(__file__).parent / "fixtures" / "c-lib-indep"
SHARED = ROOT.parent / "shared" / "cases" / "c-lib-indep"
GDS = ROOT / "build" / "ostrack_t272" / "ostrack_t272.gds"


def rows() -> list[dict]:
    with open(FIX / "expect.csv", newline="") as f:
        return list(csv.DictReader(f))


def test_fixture_is_the_shared_case():
    """The committed copy is the shared case byte for byte (the clean clone has ../shared)."""
    assert SHARED.is_dir(), f"{SHARED}: the shared cases are not beside the checkout"
    for name in ("expect.csv", "README.md"):
        assert (FIX / name).read_bytes() == (SHARED / name).read_bytes(), name


def _pex_at_c509d44() -> dict[str, str]:
    text = (FIX / "SOURCE.md").read_text()
    return dict(re.findall(r"^\| (ostrack_t272__\w+) \| ([0-9a-f]{64}) \|$", text, re.M))


def test_cells_are_the_measured_layout():
    """The independent values hold for the layout they were measured on: each case cell's PEX
    hash in the committed Liberty's input record is the one of c509d44 (libcheck proves the
    record is the current extraction)."""
    want = _pex_at_c509d44()
    assert set(want) == {r["cell"] for r in rows()}
    for f in sorted({r["library_file"] for r in rows()}):
        head = (ROOT / f).read_text()[:20000]
        for cell, sha in want.items():
            m = re.search(rf"^ \* cell {cell} spec \S+ pex ([0-9a-f]{{64}})$", head, re.M)
            if m:
                assert m.group(1) == sha, (f"{f}: {cell} changed since c509d44: measure its independent "
                                           f"values again (tests/fixtures/c-lib-indep/README.md)")


# ---------------------------------------------------------------------------------------
# reading one entry of a Liberty file (liberty-parser, nothing of ostrack.char)

def _lib(path: Path):
    from liberty.parser import parse_liberty
    return parse_liberty(path.read_text())


def _floats(v) -> list[list[float]]:
    rows_ = [str(x.value if hasattr(x, "value") else x) for x in (v if isinstance(v, list) else [v])]
    return [[float(t) for t in r.replace("\\", "").replace('"', "").split(",") if t.strip()] for r in rows_]


def _unq(v) -> str:
    return str(v).strip('"')


def entry(lib, row: dict) -> float:
    from liberty.types import select_cell, select_pin
    cg = select_cell(lib, row["cell"])
    if row["entry"] == "leakage_power":
        when = row["arc"].split(" ", 1)[1]
        for g in cg.get_groups("leakage_power"):
            if _unq(g["when"]) == when:
                return float(g["value"])
        raise KeyError(f"{row['cell']}: no leakage_power when {when}")
    pin, out = row["arc"].split("->")
    og = select_pin(cg, out)
    kind = "internal_power" if row["entry"].endswith("_power") else "timing"
    for g in og.get_groups(kind):
        if _unq(g["related_pin"]) == pin:
            t = g.get_groups(row["entry"])[0]
            i, j = int(row["index_1"]), int(row["index_2"])
            s, c = _floats(t["index_1"])[0][i], _floats(t["index_2"])[0][j]
            assert s == pytest.approx(float(row["slew_ns"]), rel=1e-3), (row, s)
            assert c == pytest.approx(float(row["load_pf"]), rel=1e-3), (row, c)
            return _floats(t["values"])[i][j]
    raise KeyError(f"{row['cell']}: no {kind} group for {row['arc']}")


def within(lib_v: float, ref: float, energy: bool) -> bool:
    tol = float(pspec.get("bounds.resim_tol"))
    b = pspec.get("bounds.lib_indep")
    if energy and abs(ref) < float(b["energy_small_pj"]):
        return abs(lib_v - ref) <= float(b["energy_abs_pj"])
    return abs(lib_v - ref) <= tol * abs(ref)


@pytest.mark.parametrize("row", [r for r in rows() if r["entry"] != "leakage_power"],
                         ids=lambda r: f"{r['cell']}-{r['arc']}-{r['entry']}-{r['index_1']}")
def test_entry_within_the_independent_value(row):
    got = entry(_lib(ROOT / row["library_file"]), row)
    ref = float(row["independent"])
    assert within(got, ref, row["entry"].endswith("_power")), \
        f"{row['cell']} {row['arc']} {row['entry']}[{row['index_1']},{row['index_2']}]: Liberty {got:g}, independent {ref:g}"


# ---------------------------------------------------------------------------------------
# this file's own leakage bench

def _extract(cell: str, wd: Path) -> Path:
    """Magic extraction with R and C of `cell` from the built library GDS (the case's recipe).
    The same recipe as ostrack.verify.magic.extract_pex, written out here on purpose: that function
    feeds the characteriser (libchar's canonical PEX), and the case asks for a bench that shares
    no code with it. For the same reason _op writes its own .spiceinit (spice.prepare_dir)."""
    wd.mkdir(parents=True, exist_ok=True)
    rc = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic"
    rc = next(rc.glob("*.magicrc"))
    (wd / "x.tcl").write_text(f"""gds read {GDS}
load {cell}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
""")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "x.tcl"], cwd=wd,
                   capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    out = wd / f"{cell}.spice"
    assert out.exists(), f"Magic wrote no extraction of {cell} in {wd}"
    return out


def _conditions(lib_file: Path) -> tuple[str, float, float]:
    """(model section, temperature, VPWR) as the Liberty header states them."""
    m = re.search(r"^ \* corner \S+: models combined/sky130\.lib\.spice section (\w+), (-?[\d.]+) C, VPWR ([\d.]+) V",
                  lib_file.read_text()[:20000], re.M)
    assert m, f"{lib_file}: no corner line in the header"
    return m.group(1), float(m.group(2)), float(m.group(3))


def _op(net: Path, cell: str, section: str, temp: float, v: float, inputs: dict[str, float],
        gmin: float, wd: Path) -> dict[str, float]:
    wd.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech"
    (wd / ".spiceinit").write_text((kit / "ngspice" / "spinit").read_text() + "\nset num_threads=1\n")
    ports = re.search(rf"^\.subckt {cell} (.*)$", net.read_text(), re.M).group(1).split()
    level = {"VPWR": v, "VPB": v, "VGND": 0.0, "VNB": 0.0, **inputs}
    nodes = {p: f"n_{p.lower()}" for p in ports}
    src = [f"V{p} {nodes[p]} 0 {level[p]}" for p in ports if p in level]
    deck = "\n".join([f"* c-lib-indep leakage {cell}", f'.lib "{kit}/combined/sky130.lib.spice" {section}',
                      f'.include "{net}"', f".temp {temp}",
                      f".options gmin={gmin} abstol=1e-21 reltol=1e-9 itl1=10000", *src,
                      f"X1 {' '.join(nodes[p] for p in ports)} {cell}", ".control", "op",
                      *[f"print i(v{p.lower()})" for p in ports if p in level], ".endc", ".end", ""])
    (wd / "op.cir").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "op.cir"], cwd=wd, capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    assert "Transient op started" not in out, f"{cell} {inputs}: no DC solution (ngspice's transient fallback)"
    got = {k.upper(): float(x) for k, x in re.findall(r"^i\(v(\w+)\)\s*=\s*(\S+)", out, re.M)}
    assert set(got) == {p for p in ports if p in level}, out[-2000:]
    return got


@pytest.mark.parametrize("row", [r for r in rows() if r["entry"] == "leakage_power"], ids=lambda r: r["arc"])
def test_leakage_within_an_independent_op(row, tmp_path):
    f = ROOT / row["library_file"]
    cell = row["cell"]
    got = entry(_lib(f), row)                                # nW
    section, temp, v = _conditions(f)
    when = row["arc"].split(" ", 1)[1]
    inputs = {re.sub(r"^!", "", t): (0.0 if t.startswith("!") else v) for t in when.split("&")}
    net = _extract(cell, tmp_path / "pex")
    g0 = float(pspec.get("bounds.char.leak_gmin"))
    tol = float(pspec.get("bounds.char.leak_gmin_tol"))
    res = []
    for g in (g0, g0 / 1000):
        i = _op(net, cell, section, temp, v, inputs, g, tmp_path / f"g{g:g}")
        ground = i["VGND"] + i["VNB"]            # into the + node of the 0 V sources: returned
        supply = -(i["VPWR"] + i["VPB"])        # delivered by the supply sources
        res.append((v * ground * 1e9, v * supply * 1e9, abs(ground - supply) <= tol * abs(ground)))
    (p0, s0, closed), (p1, _s1, _c1) = res
    # the reference is resolved: it does not move when gmin is lowered 1000x
    assert abs(p0 - p1) <= tol * abs(p0), f"{cell} {when}: the ground-return leakage moves {p0:g} -> {p1:g} nW"
    assert within(got, p0, False), f"{cell} {when}: Liberty {got:g} nW, independent op {p0:g} nW"
    lit = float(row["independent"])
    print(f"{cell} {when}: Liberty {got:g} nW; op here {p0:g} nW (ground return), supply side {s0:g} nW "
          f"({'closes' if closed else 'does not close'} KCL); the case's value {lit:g} nW")
    if closed:       # the case's method resolves this state here: its number must hold too
        assert within(got, lit, False), f"{cell} {when}: Liberty {got:g} nW, the case's value {lit:g} nW"
