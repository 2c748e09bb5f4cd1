"""ostrack.kitmodels: a section of the kit's combined model library, only the model files a deck
needs (issue 51). Held to the whole section device by device; the comparison shown able to fail;
which files it keeps; bad input in one line. No skip markers: the sign-off machine has ngspice
and the kit."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ostrack import kitmodels, spec
from ostrack.verify import libindep

ROOT = Path(__file__).resolve().parents[1]


def _conditions() -> list[tuple[str, float]]:
    """(model section, temperature) of every spec.yaml corner and every committed Liberty
    file's header: every section a sign-off step or a study reads (tt, ss, ff, sf, fs)."""
    out = {(c["section"], float(c["temp_c"])) for c in spec.get("corners").values()}
    return sorted(out | {libindep.header(f.read_text()[:40000])[1:] for f in ROOT.glob("libs/*/lib/*.lib")})


def _cdl() -> str:
    return "".join(f.read_text() for f in sorted(ROOT.glob("libs/*/cdl/*.cdl")))


def _sizes() -> list[tuple[str, float, float]]:
    """Every (device, W, L) of the committed CDL: each selects its own bin of the model."""
    return sorted({(d.lower(), float(w), float(l)) for d, w, l in
                   re.findall(r"(sky130_fd_pr__\w+)\s.*?\bw=([\d.eE+-]+).*?\bl=([\d.eE+-]+)", _cdl(), re.I)})


def _probe(models: list[str], temp: float, sizes: list[tuple], wd: Path) -> dict[str, float]:
    """Each device and size alone, source and bulk at 0 V: the drain current at |Vgs| = |Vds| of
    0.2, 0.4 and 1.8 V (op), and the gate's imaginary AC current at 1 MHz, 0.4 V (capacitance)."""
    lines = ["* models probe", *models, f".temp {temp:g}", ".options gmin=1e-15 abstol=1e-18 reltol=1e-9"]
    body = []
    for k, (d, w, l) in enumerate(sizes):
        s = -1 if "pfet" in d else 1
        lines += [f"X{k} d{k} g{k} 0 0 {d} w={w:g} l={l:g}", f"VD{k} d{k} 0 0", f"VG{k} g{k} 0 0 ac 0"]
        for v in (0.2, 0.4, 1.8):
            n = f"id{k}_{int(v * 10)}"
            body += [f"alter vd{k} {s * v}", f"alter vg{k} {s * v}", "op", f"let {n} = -i(vd{k})", f"print {n}"]
        body += [f"alter vd{k} 0", f"alter vg{k} {s * 0.4}", f"alter @vg{k}[acmag] 1", "ac lin 1 1e6 1e6",
                 f"let cg{k} = imag(i(vg{k}))", f"print cg{k}", f"alter @vg{k}[acmag] 0", f"alter vg{k} 0"]
    return libindep.run("\n".join(lines) + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n", wd, "probe")


def _differs(a: dict, b: dict, rel: float = 1e-6) -> list[str]:
    return [f"{k}: {a[k]:.9g} against {b.get(k)}" for k in sorted(a)
            if k not in b or abs(a[k] - b[k]) > rel * max(abs(a[k]), abs(b[k]), 1e-30)] + \
           [f"{k}: only in the second" for k in sorted(set(b) - set(a))]


def test_written_section_equals_the_whole_one(tmp_path):
    """At every (section, temperature) of the spec and of the Liberty files, each device and size of
    our CDL draws the same current at three biases and has the same gate capacitance under the
    written lines as under the kit's whole `.lib` section (what the characteriser loads)."""
    sizes = _sizes()
    used = {d for d, _w, _l in sizes}
    assert {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"} <= used == kitmodels.devices(_cdl())
    assert len(sizes) >= 10, sizes
    full = kitmodels.kit() / kitmodels.COMBINED
    conds = _conditions()
    assert {s for s, _t in conds} == {"tt", "ss", "ff", "sf", "fs"}, conds
    for section, temp in conds:
        lines = kitmodels.lines(section, used)
        assert not any("corners/" in x or "rescap/" in x or "models_bjt" in x for x in lines), lines
        a = _probe([f'.lib "{full}" {section}'], temp, sizes, tmp_path / f"full_{section}_{temp:g}")
        b = _probe(lines, temp, sizes, tmp_path / f"part_{section}_{temp:g}")
        assert len(a) == 4 * len(sizes), a
        assert _differs(a, b) == [], (section, temp)


def test_the_comparison_bound_pair():
    """Equal within 1e-6 relative: one step inside passes, one step past fails, either side."""
    for ref in (4.549508e-04, -1.02003e-14):
        for sign in (1, -1):
            assert _differs({"x": ref}, {"x": ref * (1 + sign * 0.99e-6)}) == []
            assert _differs({"x": ref}, {"x": ref * (1 + sign * 1.01e-6)}) != []
    assert _differs({"x": 1.0}, {}) and _differs({}, {"x": 1.0})


def test_the_comparison_can_fail(tmp_path):
    """The comparison above is not hollow: another section's lines differ in every value, and
    one degree more in some, by more than its bound (1e-6)."""
    sizes = _sizes()
    used = {d for d, _w, _l in sizes}
    base = _probe(kitmodels.lines("tt", used), 27, sizes, tmp_path / "tt")
    assert len(_differs(base, _probe(kitmodels.lines("ss", used), 27, sizes, tmp_path / "ss"))) == len(base)
    assert _differs(base, _probe(kitmodels.lines("tt", used), 28, sizes, tmp_path / "t28"))


def test_keeps_parameters_and_the_files_that_define_the_devices():
    kit = kitmodels.kit() / kitmodels.COMBINED
    fet = kitmodels.lines("ss", {"sky130_fd_pr__nfet_01v8"})
    incs = [x for x in fet if x.startswith(".include")]
    assert [Path(x.split('"')[1]).name for x in incs] == ["parameters_fet_ss.spice", "parameters_res_nom.spice",
                                                         "parameters_cap_nom.spice", "models_global.spice",
                                                         "models_fet.spice"]
    assert all(str(kit.parent) in x for x in incs)
    assert ".param corner_factor=1" in fet
    diode = kitmodels.lines("tt", {"sky130_fd_pr__diode_pw2nd_05v5"})
    assert any("models_diodes.spice" in x for x in diode) and not any("models_fet.spice" in x for x in diode)
    # a device only the legacy discrete files define keeps the include that reaches it
    legacy = kitmodels.lines("tt", {"sky130_fd_pr__special_nfet_pass"})
    assert any(x.endswith('corners/tt.spice"') for x in legacy) and not any("models_fet.spice" in x for x in legacy)
    # Monte Carlo sections are refused: without the legacy files the draws differ (1.797e-9 A
    # against 1.705e-9 A for one nfet_01v8 at seed 7)
    for section in ("mc", "tt_mm", "ss_mm"):
        with pytest.raises(kitmodels.KitModelError, match=rf"section {section} of .* Monte Carlo variations"):
            kitmodels.lines(section, {"sky130_fd_pr__nfet_01v8"})


def test_devices_of_a_deck_and_its_includes(tmp_path):
    (tmp_path / "net.spice").write_text(".subckt c a b\nX0 a b 0 0 SKY130_FD_PR__PFET_01V8_HVT w=1 l=1\n.ends\n")
    deck = (f'* sky130_fd_pr__nfet_03v3_nvt in a comment\n.include "net.spice"\n'
            f'.lib "{kitmodels.kit() / kitmodels.COMBINED}" tt\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n')
    assert kitmodels.devices(deck, tmp_path) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def test_bad_input_is_one_line(tmp_path):
    with pytest.raises(kitmodels.KitModelError, match=r"^device sky130_fd_pr__nfet_nokit: no model in section tt of "):
        kitmodels.lines("tt", {"sky130_fd_pr__nfet_nokit", "sky130_fd_pr__nfet_01v8"})
    with pytest.raises(kitmodels.KitModelError, match=r"no section 'nokit'$"):
        kitmodels.lines("nokit", {"sky130_fd_pr__nfet_01v8"})
    with pytest.raises(kitmodels.KitModelError, match=r"the kit's model library is missing$"):
        kitmodels.lines("tt", {"sky130_fd_pr__nfet_01v8"}, tmp_path / "nokit.lib.spice")
    bad = tmp_path / "lib.spice"
    bad.write_text(".lib tt\n.include missing_nokit.spice\n.endl tt\n")
    with pytest.raises(kitmodels.KitModelError, match=r"missing_nokit.spice: cannot read a file"):
        kitmodels.lines("tt", {"sky130_fd_pr__nfet_01v8"}, bad)


def test_reduce_rewrites_the_kits_lib_lines_only(tmp_path):
    full = kitmodels.kit() / kitmodels.COMBINED
    (tmp_path / "net.spice").write_text(".subckt c a b\nX0 a b 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\n")
    deck = f'* d\n.lib "{full}" ss\n.include net.spice\nX1 a b c c\n.lib "/elsewhere/nokit.lib" tt\n.end\n'
    out = kitmodels.reduce(deck, tmp_path)
    assert f'.lib "{full}" ss' not in out and '.lib "/elsewhere/nokit.lib" tt' in out
    assert out.count("models_fet.spice") == 1 and "parameters_fet_ss.spice" in out and "corners/" not in out
    mc = f'* d\n.lib "{full}" mc\nX1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n'
    assert kitmodels.reduce(mc) == mc                   # Monte Carlo: the whole section


def test_spice_run_reads_what_the_deck_needs_and_the_characteriser_the_whole(tmp_path):
    from ostrack import spice
    deck = "\n".join(["* r", spice.lib_line("tt"), "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "V1 d 0 0.4",
                      "V2 g 0 0.4", ".control", "op", "let id = -i(v1)", "print id", ".endc", ".end", ""])
    part = spice.run(deck, tmp_path / "part", name="d")
    whole = spice.run(deck, tmp_path / "whole", name="d", whole_models=True)
    assert _differs(part, whole) == [] and part["id"] > 1e-9
    assert "models_fet.spice" in (tmp_path / "part" / "d.cir").read_text()
    assert spice.lib_line("tt") in (tmp_path / "whole" / "d.cir").read_text()
    with pytest.raises(spice.SpiceError, match=r"^device sky130_fd_pr__nfet_nokit: no model in section tt"):
        spice.run(deck.replace("nfet_01v8 ", "nfet_nokit "), tmp_path / "bad", name="d")


def test_threads_reading_at_once_get_whole_answers(monkeypatch):
    """The pex bench runs its decks from threads: each must see every model a file defines, not
    a half-read one (a shared placeholder once made 'no model in section tt' in CI)."""
    from concurrent.futures import ThreadPoolExecutor
    used = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
    for _round in range(3):
        monkeypatch.setattr(kitmodels, "_MEMO", {})
        with ThreadPoolExecutor(8) as ex:
            outs = list(ex.map(lambda _k: kitmodels.lines("tt", used), range(16)))
        assert all(o == outs[0] for o in outs) and any("models_fet.spice" in x for x in outs[0])
