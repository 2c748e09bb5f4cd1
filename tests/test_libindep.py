"""ostrack.verify.libindep, the independent bench of `make libcheck` (issue 36).

* its bounds, with a case just inside and just past each limit, on each side;
* its own Liberty function reader and the resistor merge of its DC netlist;
* issue 36's damages (internal power doubled, cell_rise/cell_fall swapped, timing_sense
  flipped) and more, applied to every committed t272 tt cell with two or more arcs and
  re-stamped with libchar's own digests: the digests pass them, the bench names each;
* bad input stops in one line.
No skip markers: the sign-off machine has magic, ngspice and the kit."""
from __future__ import annotations

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ostrack import libchar, templates
from ostrack.verify import libindep

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "libs" / "ostrack_t272" / "lib" / "ostrack_t272__tt_027C_0v40.lib"
GDS = ROOT / "build" / "ostrack_t272" / "ostrack_t272.gds"


# ---------------------------------------------------------------------------------------
# bounds: just inside passes, just past fails, on each side

def test_relative_bound_both_sides():
    b = libindep.bounds()
    tol = b["tol"]
    for ref in (100.0, -100.0):
        for sign in (1, -1):
            assert libindep.within(ref + sign * 0.999 * tol * abs(ref), ref, b)
            assert not libindep.within(ref + sign * 1.001 * tol * abs(ref), ref, b)


def test_energy_bound_both_sides():
    """Relative above, C*V^2 floor below (at the case's 0.5 fF, 0.4 V: 2e-6 pJ, its own bound)."""
    b = libindep.bounds()
    cv2 = 0.0005 * 0.4 ** 2
    floor = b["energy_abs_cv2"] * cv2
    assert floor == pytest.approx(b["energy_abs_pj"])
    for ref in (0.0, 1e-6, -1e-6):
        for sign in (1, -1):
            assert libindep.within(ref + sign * 0.999 * floor, ref, b, energy_cv2=cv2)
            assert not libindep.within(ref + sign * 1.001 * floor, ref, b, energy_cv2=cv2)
    ref = 1e-3                                          # relative rules: 10 %
    assert libindep.within(ref * 1.0999, ref, b, energy_cv2=cv2)
    assert not libindep.within(ref * 1.1001, ref, b, energy_cv2=cv2)
    assert not libindep.within(2 * ref, ref, b, energy_cv2=cv2)     # a doubled energy


def test_leakage_floor_both_sides():
    """Leakage: resim_tol of the bench's value plus the floor (what the lower gmin dissipates)."""
    b = libindep.bounds()
    ref, floor = 1e-8, 1e-9
    lim = b["tol"] * ref + floor
    for sign in (1, -1):
        assert libindep.within(ref + sign * 0.999 * lim, ref, b, floor=floor)
        assert not libindep.within(ref + sign * 1.001 * lim, ref, b, floor=floor)


# ---------------------------------------------------------------------------------------
# its own readers

@pytest.mark.parametrize("expr,table", [
    ("!((A1&A2)|B1)", lambda s: int(not ((s["A1"] and s["A2"]) or s["B1"]))),
    ("!(A&B)", lambda s: int(not (s["A"] and s["B"]))),
    ("!(A|B)", lambda s: int(not (s["A"] or s["B"]))),
    ("A B + !C", lambda s: int((s["A"] and s["B"]) or not s["C"])),
    ("(A^B)'", lambda s: int(s["A"] == s["B"])),
    ("1", lambda s: 1),
])
def test_function_reader(expr, table):
    pins = sorted(set(re.findall(r"[A-Z]\d?", expr)))
    import itertools
    for bits in itertools.product((0, 1), repeat=len(pins)):
        st = dict(zip(pins, bits))
        assert libindep.evaluate(expr, st) == table(st), (expr, st)


def test_function_reader_refuses_bad_text():
    with pytest.raises(libindep.IndepError):
        libindep.evaluate("!(A&B", {"A": 1, "B": 1})
    with pytest.raises(libindep.IndepError):
        libindep.evaluate("A&Z", {"A": 1})


def test_dc_netlist_merges_resistors_not_ports():
    text = ".subckt c A Y VPWR VGND\nR1 A a_1 10\nR2 a_1 a_2 5\nC1 a_2 VGND 1f\nR3 Y VPWR 1\n" \
           "X1 Y a_2 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    out = libindep.dc_text(text)
    assert "C1" not in out and "R1" not in out and "R2" not in out
    assert "R3 Y VPWR 1" in out                        # between two ports: kept
    assert "X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15" in out


def test_device_count_ignores_blank_lines(tmp_path):
    """A fill's extraction (capacitors and blank lines only) has no device; one X line is one."""
    net = tmp_path / "f.spice"
    net.write_text("* fill\n\n.subckt f VGND VPWR\nC0 VGND VPWR 0.1f\n.ends\n\n")
    assert not libindep.has_devices(net) and libchar.devices(net.read_text()) == 0
    net.write_text(net.read_text() + "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert libindep.has_devices(net) and libchar.devices(net.read_text()) == 1


def test_fill_cell_has_no_device_and_no_leakage(tmp_path):
    """A fill cell is held to having no device: its committed entry passes, one with a leakage
    value or a pin fails."""
    import dataclasses
    net = libindep.extract(GDS, "ostrack_t272__fill_2", tmp_path)
    text, lib = libindep.parse(LIB)
    cell = libindep.lib_cell(text, lib, "ostrack_t272__fill_2")
    sim = libindep.simulate(cell, net, tmp_path / "w")
    assert sim.nodev and libindep.compare(cell, sim, "fill")[0] == []
    leaky = dataclasses.replace(cell, leakage={"": 1e-6}, cell_leakage=1e-6)
    assert len(libindep.compare(leaky, sim, "fill")[0]) == 2
    pinned = dataclasses.replace(cell, inputs={"A": "VPWR"})
    assert libindep.compare(pinned, sim, "fill")[0]


# ---------------------------------------------------------------------------------------
# issue 36: damaged and re-stamped copies of the committed file

MULTI = ("ostrack_t272__a21oi_1", "ostrack_t272__nand2_1", "ostrack_t272__nor2_1")


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    wd = tmp_path_factory.mktemp("libindep")
    probs, sims = libindep.run_library({"tt_027C_0v40": LIB}, {"tt_027C_0v40": list(MULTI)}, GDS, wd, 3,
                                       log=lambda m: None)
    assert not any(probs.values()), probs              # the committed file is as the bench measures
    return sims


def test_issue_36_damages_pass_the_digests_and_fail_the_bench(sims, tmp_path):
    t = templates.load("t272")
    build = ROOT / "build"
    _cells, per, _tools = libchar.plan(t, build, 2, sub="libcheck")
    rec = per["tt_027C_0v40"][1]
    text = LIB.read_text()
    cells = [type("C", (), {"name": n}) for n in MULTI]
    controls = libchar.indep_controls(LIB, rec, cells, sims, "tt_027C_0v40", tmp_path)
    assert len(controls) >= 3 * len(MULTI)
    missed = [w for w, caught in controls if not caught]
    assert not missed, missed
    # the names hold nothing measured (the sign-off summary puts t272's and t408's on one row)
    assert not [w for w, _c in controls if re.search(r"\d\.\d|when |\(x", w)]
    assert any("min taken for max" in w for w, _c in controls)
    # a cell whose committed entries already fail the bench gets no control (a swap or a flip of
    # an already swapped or flipped table would undo the damage); no cell left is not "blind"
    assert libchar.indep_controls(LIB, rec, cells, sims, "tt_027C_0v40", tmp_path / "f", set(MULTI)) == []
    # the three damages of the issue, on a21oi_1 and nand2_1, exactly as filed: the re-stamped
    # copy passes the output digests, and the bench names each damaged entry
    d = libchar.damage_scale(text, "ostrack_t272__a21oi_1", "A1->Y", ("rise_power", "fall_power"), 2.0)
    d = libchar.damage_swap(d, "ostrack_t272__a21oi_1", "A2->Y", "cell_rise", "cell_fall")
    d = libchar.damage_sense(d, "ostrack_t272__nand2_1", "B->Y")
    d = libchar.restamp(d, rec, ["ostrack_t272__a21oi_1", "ostrack_t272__nand2_1"])
    assert all(v == "pass" for v in libchar.verify_outputs(d, libchar.parse_header(d)).values())
    f = tmp_path / LIB.name
    f.write_text(d)
    got = libindep.compare_file(f, {n: sims[("tt_027C_0v40", n)] for n in MULTI})
    a21 = " | ".join(got["ostrack_t272__a21oi_1"])
    assert re.search(r"A1->Y (rise|fall)_power", a21), a21
    assert re.search(r"A2->Y cell_(rise|fall)", a21), a21
    assert "B->Y timing_sense positive_unate" in " | ".join(got["ostrack_t272__nand2_1"])
    assert not got["ostrack_t272__nor2_1"]
    names = {libindep.entry_name(x) for x in got["ostrack_t272__a21oi_1"]}
    assert {"A1->Y rise_power", "A1->Y fall_power", "A2->Y cell_rise", "A2->Y cell_fall"} <= names, names
    assert {libindep.entry_name(x) for x in got["ostrack_t272__nand2_1"]} == {"B->Y timing_sense"}


# ---------------------------------------------------------------------------------------
# bad input: one line

def test_the_bench_loads_no_characteriser_code():
    """The docstring's claim: a fresh interpreter that imports the bench has not loaded
    ostrack.char, ostrack.spice or ostrack.libchar (it reads the models through kitmodels)."""
    code = "import sys, ostrack.verify.libindep; print(' '.join(m for m in sys.modules if m.startswith('ostrack')))"
    mods = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                          cwd=ROOT).stdout.split()
    assert "ostrack.kitmodels" in mods and not {"ostrack.char", "ostrack.spice", "ostrack.libchar"} & set(mods), mods


def test_unknown_cell_is_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ostrack.verify.libindep", str(LIB), "ostrack_t272__nokit_1",
                        "--gds", str(GDS), "--workdir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "ostrack_t272__nokit_1" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr


def test_liberty_without_corner_line_is_one_line(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text(LIB.read_text().replace("section tt,", "section,", 1))
    p = subprocess.run([sys.executable, "-m", "ostrack.verify.libindep", str(bad), "ostrack_t272__inv_1",
                        "--gds", str(GDS), "--workdir", str(tmp_path / "w")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr


# ---------------------------------------------------------------------------------------
# issue 37: libcheck's just-past / just-inside pairs (libchar.indep_pairs) catch a drifted bound

CELL, CORNER = "ostrack_t272__a21oi_1", "tt_027C_0v40"


def _one_cell_file(tmp_path: Path) -> tuple[Path, dict]:
    """The committed file cut to CELL (fast to parse), its output digests stamped again."""
    text = LIB.read_text()
    for m in libchar.parse_header(text)["cells"]:
        if m != CELL:
            sp = libchar.cell_span(text, m)
            text = text[:sp[2]] + text[sp[3]:]
    rec = libchar.parse_header(text)
    text = libchar.stamp_text(libchar.with_digests(text, {CELL: rec["outputs"][CELL]}), rec)[0]
    f = tmp_path / LIB.name
    f.write_text(text)
    return f, rec


def _bench_as_file(cell: libindep.LibCell) -> libindep.Sim:
    """A Sim by hand that measures exactly what the file states (no simulation): every arc's
    vectors at the bench's points, input charge = capacitance x swing, leakage per state."""
    sts = libindep.states(cell)
    truth = [{o: libindep.evaluate(f, st) for o, f in cell.outputs.items()} for st in sts]
    leak = [(v, v) for st in sts for w, v in cell.leakage.items() if libindep.parse_when(w) == st]
    sim = libindep.Sim(cell.name, sts, truth, leak, 0.0, {}, [])
    for i, j, s, l in libindep.points(cell, libindep.bounds()):
        for (pin, out), arc in libindep.sim_arcs(sim).items():
            t = cell.tables[(pin, out)]
            for side in arc["sides"]:
                for rising in (True, False):
                    e = libindep.Edge(pin, out, side, (i, j), s, l, rising)
                    rf = ("rise", "cell_rise") if libindep.edge_up(sim, e) else ("fall", "cell_fall")
                    sim.edges[e] = {"delay": libindep.lookup(t[rf[1]], i, j),
                                    "transition": libindep.lookup(t[f"{rf[0]}_transition"], i, j),
                                    "energy": libindep.lookup(t[f"{rf[0]}_power"], i, j),
                                    "charge": cell.caps[pin]["rise_capacitance" if rising else "fall_capacitance"]
                                    * cell.supply[cell.inputs[pin]]}
    return sim


def _within_drifted(kind: str):
    """libindep.within with one drift of issue 37."""
    def w(lib_v, ref, b, floor=0.0, energy_cv2=None):
        tol, base, diff = b["tol"], abs(ref), abs(lib_v - ref)
        if kind == "tol 1.0":
            tol = 1.0
        elif kind == "tol two steps wide":
            tol += 2 * libchar.PAIR_STEP
        elif kind == "relative to the Liberty value":
            base = abs(lib_v)
        elif kind == "above unchecked":
            diff = ref - lib_v
        elif kind == "below unchecked":
            diff = lib_v - ref
        elif kind == "energy floor 10x":
            b = dict(b, energy_abs_cv2=10 * b["energy_abs_cv2"])
        if energy_cv2 is not None:
            return diff <= max(tol * base, float(b["energy_abs_cv2"]) * energy_cv2)
        return diff <= tol * base + floor
    return w


def test_just_past_pairs_catch_a_drifted_bound(tmp_path, monkeypatch):
    f, rec = _one_cell_file(tmp_path)
    text, lib = libindep.parse(f)
    sims = {(CORNER, CELL): _bench_as_file(libindep.lib_cell(text, lib, CELL))}
    assert libindep.compare_file(f, {CELL: sims[(CORNER, CELL)]})[CELL] == []     # file == bench
    cells = [type("C", (), {"name": CELL})]
    # each drift makes the same 44 copies: each text parsed once (the liberty parser is the time)
    memo, parse = {}, libindep.parse
    monkeypatch.setattr(libindep, "parse", lambda p: memo[t] if (t := Path(p).read_text()) in memo
                        else memo.setdefault(t, parse(p)))

    def pairs(d):
        out, vals = libchar.indep_pairs(f, rec, cells, sims, CORNER, tmp_path / d, log=lambda m: None)
        return {(v["entry"], v["side"]): c for (_w, c), v in zip(out, vals)}, out, vals

    got, out, vals = pairs("as_is")
    # every entry kind the bench compares, each side; all caught with the gate as it is
    kinds = {k for k, _s in got}
    assert len(kinds) == 11 and {s for _k, s in got} == {"above", "below"} and len(got) == 22
    assert all(got.values()), [k for k, c in got.items() if not c]
    assert all(v["governs"].startswith("resim_tol") for v in vals)
    # past = bench x (1 +- (tol + step)), inside = bench x (1 +- (tol - step)), as the text holds them
    tol = float(libchar.pspec.get("bounds.resim_tol"))
    for v in vals:
        s = 1 if v["side"] == "above" else -1
        assert v["past"] == pytest.approx(v["bench"] * (1 + s * (tol + libchar.PAIR_STEP)), rel=1e-5)
        assert v["inside"] == pytest.approx(v["bench"] * (1 + s * (tol - libchar.PAIR_STEP)), rel=1e-5)
    # the copies pass the output digests: only the bench can catch them
    p = next((tmp_path / "as_is").glob(f"pair_0_past/{LIB.name}")).read_text()
    assert libchar.verify_outputs(p, libchar.parse_header(p))[CELL] == "pass"      # (the cut file lacks the others)
    # names hold nothing measured (t272's and t408's controls share a summary row)
    assert not [w for w, _c in out if re.search(r"\d\.\d|when |\(x", w)]

    power = {k for k in kinds if k.endswith("_power") and "leakage" not in k}
    # (relative to the Liberty value: above, the past copy passes; below, the inside copy fails)
    want_missed = {"tol 1.0": set(got), "tol two steps wide": set(got), "relative to the Liberty value": set(got),
                   "above unchecked": {k for k in got if k[1] == "above"},
                   "below unchecked": {k for k in got if k[1] == "below"}}
    for drift, want in want_missed.items():
        monkeypatch.setattr(libindep, "within", _within_drifted(drift))
        missed = {k for k, c in pairs(drift.replace(" ", "_"))[0].items() if not c}
        assert missed == want, (drift, sorted(missed ^ want))
    # an energy floor 10x too wide hides a small energy's 10 % (the pair's point: C*V^2 floor below 10 %)
    monkeypatch.setattr(libindep, "within", _within_drifted("energy floor 10x"))
    missed = {k for k, c in pairs("floor")[0].items() if not c}
    assert missed and {k for k, _s in missed} <= power, missed
    monkeypatch.setattr(libindep, "within", _within_drifted("none"))
    # the bench's leakage floor far too wide (a unit slip): only the leakage pairs miss
    wide = {k: dataclasses.replace(s, floor=1e-5) for k, s in sims.items()}
    got = {(v["entry"], v["side"]): c for (_w, c), v in
           zip(*libchar.indep_pairs(f, rec, cells, wide, CORNER, tmp_path / "floor_nw", log=lambda m: None))}
    assert {k for k, c in got.items() if not c} == {k for k in got if "leakage" in k[0]}
    # tol read from spec.yaml as a per cent (10 for 0.10): the gate's bounds(), not within
    real = libindep.bounds
    monkeypatch.setattr(libindep, "bounds", lambda: dict(real(), tol=100 * real()["tol"]))
    assert not any(pairs("percent")[0].values())


def test_just_past_pairs_at_the_energy_floor(tmp_path, monkeypatch):
    """spec.yaml's energy_abs_cv2 10x wider (read by both the gate and the pairs): where no point
    of an energy table has the relative bound governing, its pair is planted at the C*V^2 floor,
    and every pair is still caught."""
    import yaml
    data = yaml.safe_load((ROOT / "spec.yaml").read_text())
    data["bounds"]["lib_indep"]["energy_abs_cv2"] *= 10
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    monkeypatch.setenv("OSTRACK_SPEC", str(p))
    f, rec = _one_cell_file(tmp_path)
    sims = {(CORNER, CELL): _bench_as_file(libindep.lib_cell(*libindep.parse(f), CELL))}
    out, vals = libchar.indep_pairs(f, rec, [type("C", (), {"name": CELL})], sims, CORNER, tmp_path / "p",
                                    log=lambda m: None)
    assert all(c for _w, c in out), [w for w, c in out if not c]
    floor = [v for v in vals if v["governs"] == "energy_abs_cv2 floor"]
    assert floor and all("_power" in v["entry"] for v in floor)
