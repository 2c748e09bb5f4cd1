"""Hand-written schematics (schematics/*.cdl): form, layout rules, and logic function by
simulation at the study's nominal points (tt, 27 C, VDD 0.4 V and 0.3 V) for every input
vector; damaged copies must fail the same check; the study's corners, points, load and seeds
are the spec's. Needs ngspice and $PDK_ROOT (the kit's combined models; the sign-off machine
has both, so a missing one fails instead of skipping)."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ostrack import sizing, spec

ROOT = Path(__file__).resolve().parents[1]
SDIR = ROOT / "schematics"
NOMINAL = [tuple(spec.get(f"studies.sizing.points.{k}")) for k in ("nominal", "nominal_0v3")]


def _truth(cell: str, vec: dict[str, int]) -> dict[str, int]:
    """Independent truth functions (not sizing.FUNCS) for the check."""
    a = vec.get
    return {
        "inv_1": lambda: {"Y": 1 - a("A")},
        "inv_2": lambda: {"Y": 1 - a("A")},
        "schmitt_1": lambda: {"Y": 1 - a("A")},
        "nand2_1": lambda: {"Y": 0 if (a("A") and a("B")) else 1},
        "nor2_1": lambda: {"Y": 0 if (a("A") or a("B")) else 1},
        "a21oi_1": lambda: {"Y": 0 if ((a("A1") and a("A2")) or a("B1")) else 1},
        "buf_1": lambda: {"X": a("A")},
        "buf_2": lambda: {"X": a("A")},
        "buf_4": lambda: {"X": a("A")},
        "tiehi_1": lambda: {"HI": 1},
        "tielo_1": lambda: {"LO": 0},
    }[cell]()


def _load(name: str, text: str | None = None, as_name: str | None = None,
          tmp: Path | None = None) -> sizing.Cell:
    if text is None:
        c = sizing.parse_cdl(SDIR / f"{name}.cdl", name)
    else:
        p = tmp / f"ostrack_damaged_{as_name}.cdl"
        p.write_text(text)
        c = sizing.parse_cdl(p)
    base = name
    c.func = lambda v, base=base: _truth(base, v)
    if as_name:
        c.name = as_name
    return c


def _damaged(tmp: Path) -> list[sizing.Cell]:
    out = []
    # nand2 re-wired NOR-like: NMOS in parallel, PMOS in series
    t = (SDIR / "nand2_1.cdl").read_text()
    t = t.replace("XMNA Y A n1 ", "XMNA Y A VGND ").replace("XMNB n1 B VGND ", "XMNB Y B VGND ")
    t = t.replace("XMPA Y A VPWR ", "XMPA p1 A VPWR ").replace("XMPB Y B VPWR ", "XMPB Y B p1 ")
    t = t.replace("nand2_1", "dmg_nand2_norlike")
    out.append(_load("nand2_1", t, "dmg_nand2_norlike", tmp))
    # inv_1 with its NMOS removed
    t = (SDIR / "inv_1.cdl").read_text()
    t = "\n".join(l for l in t.splitlines() if not l.startswith("XMN")).replace("inv_1", "dmg_inv_no_nfet")
    out.append(_load("inv_1", t, "dmg_inv_no_nfet", tmp))
    # a21oi with A1 and B1 swapped on the NMOS side only
    t = (SDIR / "a21oi_1.cdl").read_text()
    t = t.replace("XMNA1 Y A1 n1", "XMNA1 Y B1 n1").replace("XMNB1 Y B1 VGND", "XMNB1 Y A1 VGND")
    t = t.replace("a21oi_1", "dmg_a21oi_swap")
    out.append(_load("a21oi_1", t, "dmg_a21oi_swap", tmp))
    return out


def test_schematic_form():
    """One subckt per file named like the file, kit port order, one finger per X line
    (w= and l= only), kit device names, layout rules of the t272 template."""
    for name in sizing.ALL_CELLS:
        text = (SDIR / f"{name}.cdl").read_text()
        assert re.search(rf"^\.subckt {name} ", text, re.M), name
        assert not re.search(r"\b(nf|m|mult)\s*=", text), f"{name}: nf=/m= not allowed"
        c = sizing.parse_cdl(SDIR / f"{name}.cdl", name)
        assert c.devs, name
        ins = [p for p in c.ports if p not in sizing.SUPPLY_PORTS][: len(c.inputs)]
        assert ins == sorted(ins)
        header = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
        assert header == c.ports, (name, header)
        assert sizing.check_rules(c) == [], (name, sizing.check_rules(c))
        for d in c.devs:
            assert d.model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt",
                               "pfet_01v8_hvt"), d
            assert (d.b == "VNB") == d.model.startswith("nfet"), d
    # ties: the output reaches its rail only through a device whose gate is an internal
    # node (the classic tie), never a rail or the output itself
    for name, pin, rail in (("tiehi_1", "HI", "VPWR"), ("tielo_1", "LO", "VGND")):
        c = sizing.parse_cdl(SDIR / f"{name}.cdl", name)
        assert c.outputs == [pin]
        drv = [d for d in c.devs if {d.d, d.s} == {pin, rail}]
        assert drv, name
        assert all(d.g not in (pin, "VPWR", "VGND") for d in drv), name
        assert all(pin not in (d.g, d.b) for d in c.devs), name
    for name in ("tap_1", "fill_1", "fill_2", "fill_4"):
        c = sizing.parse_cdl(SDIR / f"{name}.cdl", name)
        assert c.ports == list(sizing.SUPPLY_PORTS) and c.devs == [], name


def test_damaged_copies_are_really_different(tmp_path):
    dm = {c.name: c for c in _damaged(tmp_path)}
    assert len(dm["dmg_inv_no_nfet"].devs) == 1
    assert {d.d for d in dm["dmg_nand2_norlike"].devs if d.model.startswith("nfet")} == {"Y"}


def test_logic_function_by_simulation(tmp_path):
    good = [_load(n) for n in sizing.ALL_CELLS]
    bad = _damaged(tmp_path)
    cells = good + bad

    def run(point):
        corner, temp, vdd = point
        return vdd, sizing.run_static(cells, corner, temp, vdd, tmp_path / f"v{vdd}")

    with ThreadPoolExecutor(2) as ex:
        results = dict(ex.map(run, NOMINAL))
    for vdd, rows in results.items():
        by: dict[str, list[dict]] = {}
        for r in rows:
            by.setdefault(r["cell"], []).append(r)
        for c in good:
            rs = by[c.name]
            nvec = 2 ** len(c.inputs)
            assert len(rs) == nvec * len(c.outputs), c.name
            for r in rs:
                # the check itself: >= 90 % of VDD for a 1, <= 10 % for a 0
                if r["expect"] == 1:
                    assert r["v"] >= 0.9 * vdd, (c.name, vdd, r)
                else:
                    assert r["v"] <= 0.1 * vdd, (c.name, vdd, r)
                assert r["ok"] is True
        for c in bad:
            assert not all(r["ok"] for r in by[c.name]), \
                f"damaged copy {c.name} passed the check at {vdd} V"


def test_schmitt_has_hysteresis(tmp_path):
    c = _load("schmitt_1")
    corner, temp, vdd = NOMINAL[0]
    r = sizing.run_schmitt([c], corner, temp, vdd, tmp_path, nsteps=100)[0][0]
    assert r["vt_plus"] > r["vt_minus"] + 0.04, r      # > 40 mV at tt, 0.4 V
    inv = _load("inv_1")
    # an inverter on the same bench shows none (checks the bench, not just the cell)
    ri = sizing.run_schmitt([inv], corner, temp, vdd, tmp_path / "inv", nsteps=100)[0][0]
    assert abs(ri["vt_plus"] - ri["vt_minus"]) <= vdd / 100 + 1e-9, ri
