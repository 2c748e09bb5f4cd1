"""Shared case c-lib-indep (issue 33): committed Liberty entries against values measured by an
independent simulation (no code of this project made them; tests/fixtures/c-lib-indep).

Every row's Liberty entry must lie within bounds.resim_tol (10 %) of the independent value, or,
for an energy whose magnitude is below bounds.lib_indep.energy_small_pj, within
bounds.lib_indep.energy_abs_pj (the case's README). Every row is also measured here by the
project's independent bench (ostrack/verify/libindep.py: fresh Magic extraction, its own
decks and measurements, no code of ostrack.char), which must also reproduce every timing and
energy row's independent value within the same bound.
No skip markers: the sign-off machine has magic, ngspice and the kit."""
from __future__ import annotations

import csv
import re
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
# the project's independent bench (ostrack/verify/libindep.py, no code of ostrack.char)
# reproduces the case: every row's independent value, and the Liberty against the bench


def _sims(tmp_root: Path) -> dict[tuple[str, str], dict]:
    """One bench run per (file, cell) of the case, at exactly the case's points."""
    from ostrack.verify import libindep
    out = {}
    groups: dict[tuple[str, str], dict[str, list]] = {}
    for r in rows():
        if r["entry"] != "leakage_power":
            groups.setdefault((r["library_file"], r["cell"]), {}).setdefault(r["arc"], []).append(
                (int(r["index_1"]), int(r["index_2"])))
        else:
            groups.setdefault((r["library_file"], r["cell"]), {})
    for (f, cell), only in groups.items():
        res = libindep.check_cell(ROOT / f, cell, GDS, tmp_root / f"{Path(f).stem}_{cell}", only=only)
        out[(f, cell)] = {(x["arc"], x["entry"], x.get("index_1"), x.get("index_2")): x for x in res["rows"]}
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return _sims(tmp_path_factory.mktemp("lib_indep"))


@pytest.mark.parametrize("row", [r for r in rows() if r["entry"] != "leakage_power"],
                         ids=lambda r: f"{r['cell']}-{r['arc']}-{r['entry']}-{r['index_1']}")
def test_bench_reproduces_the_case(row, bench):
    """The bench's value is the case's independent value within the case's bound, and the
    committed Liberty's entry is within it of the bench's (what libcheck holds every entry to)."""
    got = bench[(row["library_file"], row["cell"])][(row["arc"], row["entry"], int(row["index_1"]), int(row["index_2"]))]
    ref = float(row["independent"])
    energy = row["entry"].endswith("_power")
    assert within(got["sim"], ref, energy), \
        f"{row['cell']} {row['arc']} {row['entry']}[{row['index_1']},{row['index_2']}]: bench {got['sim']:g}, case {ref:g}"
    assert within(got["liberty"], got["sim"], energy), \
        f"{row['cell']} {row['arc']} {row['entry']}: Liberty {got['liberty']:g}, bench {got['sim']:g}"


@pytest.mark.parametrize("row", [r for r in rows() if r["entry"] == "leakage_power"], ids=lambda r: r["arc"])
def test_leakage_within_the_bench(row, bench):
    """The bench resolves the state (within leak_gmin_tol when gmin is lowered 1000x; libcheck
    fails an unresolved state) and the committed Liberty is within resim_tol of it. The case's
    own number is printed beside it: the case's README says its value moves with gmin
    (1e-18: 4.9e-9, 1e-21: 3.8e-9 nW for A), and at a node at 0.4 V ngspice's supply current
    is rounded by more than an ss state leaks; the bench reads each supply at 0 V."""
    got = bench[(row["library_file"], row["cell"])][(row["arc"], "leakage_power", None, None)]
    print(f"{row['cell']} {row['arc']}: Liberty {got['liberty']:g} nW, bench {got['sim']:g} nW, case {float(row['independent']):g} nW")
    assert within(got["liberty"], got["sim"], False), \
        f"{row['cell']} {row['arc']}: Liberty {got['liberty']:g} nW, bench {got['sim']:g} nW"
