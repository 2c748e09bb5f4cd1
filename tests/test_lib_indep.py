"""Shared case c-lib-indep (issue 33): committed Liberty entries against values measured by an
independent simulation (no code of this project made them; tests/fixtures/c-lib-indep).

Every row's Liberty entry must lie within bounds.resim_tol (10 %) of the independent value, or,
for an energy whose magnitude is below bounds.lib_indep.energy_small_pj, within
bounds.lib_indep.energy_abs_pj (the case's README). Every row is also measured here by the
project's independent bench (ostrack/verify/libindep.py: fresh Magic extraction, its own
decks and measurements, no code of ostrack.char), which must reproduce every row's independent
value within the same bound, the leakage rows included (resolved: the same when gmin is lowered
1000x). No row is left unjudged: a row of an entry type the test cannot read fails.
The copy equals the shared case beside the checkout (tests/test_shared_cases.py).
No skip markers: the sign-off machine has magic, ngspice and the kit."""
from __future__ import annotations

import csv
import re
from pathlib import Path

import pytest

from ostrack import spec as pspec

ROOT = Path(__file__).resolve().parents[1]
FIX = Path(__file__).parent / "fixtures" / "c-lib-indep"
GDS = ROOT / "build" / "ostrack_t272" / "ostrack_t272.gds"


def rows() -> list[dict]:
    with open(FIX / "expect.csv", newline="") as f:
        return list(csv.DictReader(f))


def _pex_at_c509d44() -> dict[str, str]:
    text = (FIX / "SOURCE.md").read_text()
    return dict(re.findall(r"^\| (ostrack_t272__\w+) \| ([0-9a-f]{64}) \|$", text, re.M))


def test_cells_are_the_measured_layout():
    """The independent values hold for the layout they were measured on: each case cell's PEX
    hash in the committed Liberty's input record is the one of c509d44 (libcheck proves the
    record is the current extraction)."""
    want = _pex_at_c509d44()
    assert set(want) == {r["cell"] for r in rows()}
    for f, cell in sorted({(r["library_file"], r["cell"]) for r in rows()}):
        head = (ROOT / f).read_text()[:20000]
        m = re.search(rf"^ \* cell {cell} spec \S+ pex ([0-9a-f]{{64}})$", head, re.M)
        assert m, f"{f}: no input record of {cell}"
        assert m.group(1) == want[cell], (f"{f}: {cell} changed since c509d44: measure its independent "
                                          f"values again (tests/fixtures/c-lib-indep/README.md)")


# ---------------------------------------------------------------------------------------
# reading one entry of a Liberty file (liberty-parser, nothing of ostrack.char or the bench)

TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}     # timing groups
ENERGY = {"rise_power", "fall_power"}                                         # internal_power groups
PIN = {"capacitance", "rise_capacitance", "fall_capacitance"}                 # arc: the pin
CELL = {"leakage_power", "cell_leakage_power"}                               # arc: "when <state>" / "-"
KINDS = TABLES | ENERGY | PIN | CELL


def _lib(path: Path):
    from liberty.parser import parse_liberty
    return parse_liberty(path.read_text())


def _floats(v) -> list[list[float]]:
    rows_ = [str(x.value if hasattr(x, "value") else x) for x in (v if isinstance(v, list) else [v])]
    return [[float(t) for t in r.replace("\\", "").replace('"', "").split(",") if t.strip()] for r in rows_]


def _unq(v) -> str:
    return str(v).strip('"')


def _ij(row: dict) -> tuple[int, int] | tuple[None, None]:
    return (int(row["index_1"]), int(row["index_2"])) if row["entry"] in TABLES | ENERGY else (None, None)


def entry(lib, row: dict) -> float:
    """The committed file's value of one case row; a row of a kind this cannot read fails."""
    from liberty.types import select_cell, select_pin
    what = f"{row['cell']} {row['arc']} {row['entry']}"
    assert row["entry"] in KINDS, f"{what}: an entry type the test cannot read (known: {sorted(KINDS)})"
    cg = select_cell(lib, row["cell"])
    if row["entry"] == "cell_leakage_power":
        return float(cg["cell_leakage_power"])
    if row["entry"] == "leakage_power":
        when = row["arc"].split(" ", 1)[1]
        for g in cg.get_groups("leakage_power"):
            if _unq(g["when"]) == when:
                return float(g["value"])
        raise AssertionError(f"{what}: the file has no leakage_power when {when}")
    if row["entry"] in PIN:
        v = select_pin(cg, row["arc"])[row["entry"]]
        assert v is not None, f"{what}: the file states no {row['entry']} for pin {row['arc']}"
        return float(v)
    pin, out = row["arc"].split("->")
    og = select_pin(cg, out)
    kind = "internal_power" if row["entry"] in ENERGY else "timing"
    for g in og.get_groups(kind):
        if _unq(g["related_pin"]) == pin:
            t = g.get_groups(row["entry"])[0]
            i, j = _ij(row)
            s, c = _floats(t["index_1"])[0][i], _floats(t["index_2"])[0][j]
            assert s == pytest.approx(float(row["slew_ns"]), rel=1e-3), (row, s)
            assert c == pytest.approx(float(row["load_pf"]), rel=1e-3), (row, c)
            return _floats(t["values"])[i][j]
    raise AssertionError(f"{what}: the file has no {kind} group for {row['arc']}")


def within(lib_v: float, ref: float, entry_: str) -> bool:
    """The case's pass rule: within resim_tol (10 %) of the independent value; an internal energy
    whose magnitude is below energy_small_pj within energy_abs_pj instead. A leakage is never an
    energy here: 2e-6 would pass any ss leakage (nW)."""
    tol = float(pspec.get("bounds.resim_tol"))
    b = pspec.get("bounds.lib_indep")
    if entry_ in ENERGY and abs(ref) < float(b["energy_small_pj"]):
        return abs(lib_v - ref) <= float(b["energy_abs_pj"])
    return abs(lib_v - ref) <= tol * abs(ref)


def _id(r: dict) -> str:
    return f"{Path(r['library_file']).stem.split('__')[-1]}-{r['cell']}-{r['arc']}-{r['entry']}-{r['index_1']}"


def test_case_rows_are_read():
    """Every row of the case is one of the kinds judged below (none left unjudged), and each
    kind's rule is the case's: a factor of 2 fails, the leakage as a leakage."""
    for r in rows():
        assert r["entry"] in KINDS, f"{_id(r)}: an entry type the test cannot judge"
    assert not within(2 * 4.551e-10, 4.551e-10, "leakage_power")
    assert within(1.09 * 4.551e-10, 4.551e-10, "leakage_power")
    assert not within(1.11 * 4.551e-10, 4.551e-10, "leakage_power")
    assert within(1e-6, 2e-6, "fall_power") and not within(1e-6, 2e-6, "cell_rise")


@pytest.mark.parametrize("row", rows(), ids=_id)
def test_entry_within_the_independent_value(row):
    """The committed Liberty against the case's independent value, every row (leakage too)."""
    got = entry(_lib(ROOT / row["library_file"]), row)
    ref = float(row["independent"])
    assert within(got, ref, row["entry"]), \
        f"{_id(row)}: Liberty {got:g} {row['unit']}, independent {ref:g} {row['unit']} ({row['library_file']})"


# ---------------------------------------------------------------------------------------
# the project's independent bench (ostrack/verify/libindep.py, no code of ostrack.char)
# reproduces the case: every row's independent value, and the Liberty against the bench


def _key(row: dict) -> tuple:
    arc = "-" if row["entry"] == "cell_leakage_power" else row["arc"]
    return (arc, row["entry"], *_ij(row))


def _sims(tmp_root: Path) -> dict[tuple[str, str], dict]:
    """One bench run per (file, cell) of the case, at exactly the case's points (a pin's
    capacitance: the middle slew and smallest load of its arcs, where the bench measures it)."""
    from ostrack.verify import libindep
    out = {}
    groups: dict[tuple[str, str], dict[str, set]] = {}
    for r in rows():
        only = groups.setdefault((r["library_file"], r["cell"]), {})
        if r["entry"] in TABLES | ENERGY:
            only.setdefault(r["arc"], set()).add(_ij(r))
        elif r["entry"] in PIN:
            text, lib = libindep.parse(ROOT / r["library_file"])
            c = libindep.lib_cell(text, lib, r["cell"])
            mid = len(libindep.grid(c)[0]) // 2
            for pin, o in c.tables:
                if pin == r["arc"]:
                    only.setdefault(f"{pin}->{o}", set()).add((mid, 0))
    for (f, cell), only in groups.items():
        res = libindep.check_cell(ROOT / f, cell, GDS, tmp_root / f"{Path(f).stem}_{cell}",
                                  only={a: sorted(v) for a, v in only.items()})
        out[(f, cell)] = {(x["arc"], x["entry"], x.get("index_1"), x.get("index_2")): x for x in res["rows"]}
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return _sims(tmp_path_factory.mktemp("lib_indep"))


@pytest.mark.parametrize("row", rows(), ids=_id)
def test_bench_reproduces_the_case(row, bench):
    """The bench's value is the case's independent value within the case's bound, and the
    committed Liberty's entry is within it of the bench's (what libcheck holds every entry to).
    A leakage must also be resolved: the bench's value moves less than leak_gmin_tol (the case's
    1 %) when gmin is lowered 1000x, else it is the simulator's gmin and not the devices."""
    got = bench[(row["library_file"], row["cell"])].get(_key(row))
    assert got is not None, f"{_id(row)}: the bench does not measure this entry"
    ref = float(row["independent"])
    u = row["unit"]
    if "sim_gmin_low" in got:
        g0, g1 = got["sim"], got["sim_gmin_low"]
        assert abs(g0 - g1) <= float(pspec.get("bounds.char.leak_gmin_tol")) * abs(g0), \
            f"{_id(row)}: the bench's leakage moves with gmin ({g0:.4g} {u}, {g1:.4g} {u} at 1000x lower)"
    print(f"{_id(row)}: Liberty {got['liberty']:g}, bench {got['sim']:g}, case {ref:g} {u}")
    assert within(got["sim"], ref, row["entry"]), f"{_id(row)}: bench {got['sim']:g} {u}, case {ref:g} {u}"
    assert within(got["liberty"], got["sim"], row["entry"]), \
        f"{_id(row)}: Liberty {got['liberty']:g} {u}, bench {got['sim']:g} {u}"
