"""Row templates: read from ostrack/templates/<name>.yaml and checked against the kit rules.

Everything else (generator, retargeter, LEF writer, P&R platform) reads row geometry
from a Template, never from its own constants.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .tech import RuleError, rule

TEMPLATE_DIR = Path(__file__).parent / "templates"


class TemplateError(RuleError):
    pass


@dataclass(frozen=True)
class Band:
    lo: float
    hi: float

    @property
    def height(self) -> float:
        return round(self.hi - self.lo, 4)


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    site_name: str
    site_width: float
    rail_met1_width: float
    rail_li1_width: float
    rail_mcon_pitch: float
    tracks: dict
    nwell: Band
    nwell_overhang: float
    nsdm: Band
    psdm: Band
    npc: Band
    ndiff: Band
    pdiff: Band
    gate_licon: Band
    hvtp_bottom: float
    tap_max_distance: float
    retarget_cuts: tuple
    lvtn_n_band: bool = False
    source: Path = field(default=None, compare=False)

    @property
    def library(self) -> str:
        return f"ostrack_{self.name}"

    def cell_name(self, function: str, drive: int | str) -> str:
        return f"{self.library}__{function}_{drive}"

    def track_y(self, layer: str = "met1") -> list[float]:
        off, pitch = self.tracks[layer]["y"]
        n = int(math.floor((self.height - off) / pitch + 1e-9)) + 1
        return [round(off + i * pitch, 4) for i in range(n)]

    def track_x(self, width: float, layer: str = "met1") -> list[float]:
        off, pitch = self.tracks[layer]["x"]
        n = int(math.floor((width - off) / pitch + 1e-9)) + 1
        return [round(off + i * pitch, 4) for i in range(n) if off + i * pitch < width]

    def sites_for(self, width_um: float) -> int:
        return int(math.ceil(width_um / self.site_width - 1e-9))


def _num(d: dict, key: str, where: str) -> float:
    if key not in d:
        raise TemplateError(f"{where}: missing number '{key}'")
    v = d[key]
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise TemplateError(f"{where}.{key}: {v!r} is not a number")
    return float(v)


def _band(d: dict, key: str, where: str) -> Band:
    if key not in d or not isinstance(d[key], dict):
        raise TemplateError(f"{where}: missing section '{key}'")
    b = Band(_num(d[key], "y_bottom_um", f"{where}.{key}"), _num(d[key], "y_top_um", f"{where}.{key}"))
    if b.hi <= b.lo:
        raise TemplateError(f"{where}.{key}: top {b.hi} um is not above bottom {b.lo} um")
    return b


def _on_grid(v: float, what: str, grid: float = 0.005) -> None:
    if abs(v / grid - round(v / grid)) > 1e-6:
        raise TemplateError(f"{what} = {v} um is off the kit's {grid} um manufacturing grid")


def _ge(a: float, b: float, what: str, rule_name: str) -> None:
    if a + 1e-9 < b:
        raise TemplateError(f"{what}: {a:.3f} um < {b:.3f} um required by {rule_name}")


def check(t: Template) -> None:
    """Raise TemplateError naming the number and the rule for an impossible template."""
    w = t.name
    for k in ("height", "site_width", "rail_met1_width", "rail_li1_width"):
        v = getattr(t, k)
        if v <= 0:
            raise TemplateError(f"{w}: {k} = {v} um must be positive")
        _on_grid(v, f"{w}: {k}")
    pitch = t.tracks["met1"]["y"][1]
    if abs(t.height / pitch - round(t.height / pitch)) > 1e-6:
        raise TemplateError(f"{w}: height {t.height} um is not a multiple of the met1 track pitch {pitch} um")
    if t.rail_met1_width + rule("m1.2") > t.height:
        raise TemplateError(f"{w}: met1 rails ({t.rail_met1_width} um each, centred on the row edges) "
                            f"overlap or sit closer than m1.2 ({rule('m1.2')} um) in a {t.height} um row")
    if abs(t.site_width / 0.005 - round(t.site_width / 0.005)) > 1e-6 or t.site_width < 0.34:
        raise TemplateError(f"{w}: site width {t.site_width} um must be on grid and at least one li1 pitch")
    half_li = t.rail_li1_width / 2
    for name in ("ndiff", "pdiff", "nwell", "nsdm", "psdm", "npc", "gate_licon"):
        b = getattr(t, name)
        _on_grid(b.lo, f"{w}: {name} bottom"); _on_grid(b.hi, f"{w}: {name} top")
    _ge(t.ndiff.height, rule("difftap.2"), f"{w}: n-diffusion band height", "difftap.2")
    _ge(t.pdiff.height, rule("difftap.2"), f"{w}: p-diffusion band height", "difftap.2")
    # diffusion contacts sit in the band; their li1 must clear the li1 rail
    _ge(t.ndiff.lo - half_li, rule("licon.5a") + rule("li.3") - rule("li.5") + 0.0,
        f"{w}: n-diffusion bottom above the VGND li1 rail", "li.3")
    _ge(t.height - half_li - t.pdiff.hi, rule("licon.5a") + rule("li.3") - rule("li.5"),
        f"{w}: p-diffusion top below the VPWR li1 rail", "li.3")
    _ge(t.gate_licon.lo - t.ndiff.hi, rule("licon.14"), f"{w}: gate licon above n-diffusion", "licon.14")
    _ge(t.pdiff.lo - t.gate_licon.hi, rule("licon.14"), f"{w}: gate licon below p-diffusion", "licon.14")
    _ge(t.gate_licon.lo - t.npc.lo, rule("licon.6"), f"{w}: npc below gate licon", "licon.6")
    _ge(t.npc.hi - t.gate_licon.hi, rule("licon.6"), f"{w}: npc above gate licon", "licon.6")
    _ge(t.nwell.lo - t.ndiff.hi, rule("difftap.9"), f"{w}: nwell edge above n-diffusion", "difftap.9")
    _ge(t.pdiff.lo - t.nwell.lo, rule("difftap.8"), f"{w}: nwell enclosure of p-diffusion", "difftap.8")
    _ge(t.nsdm.hi - t.ndiff.hi, rule("nsdm.5a"), f"{w}: nsdm enclosure of n-diffusion", "nsdm.5a")
    _ge(t.pdiff.lo - t.psdm.lo, rule("nsdm.5a"), f"{w}: psdm enclosure of p-diffusion", "psd.5a")
    _ge(t.psdm.lo, t.nsdm.hi, f"{w}: psdm bottom vs nsdm top (implants must not overlap)", "nsd/psd")
    _ge(t.nwell.hi, t.height + rule("difftap.10"), f"{w}: nwell top above the row edge", "difftap.10")
    if not (t.retarget_cuts[0] < t.retarget_cuts[1]):
        raise TemplateError(f"{w}: retarget_cuts_um must be increasing")


def load(name_or_path: str | Path) -> Template:
    p = Path(name_or_path)
    if p.suffix not in (".yaml", ".yml"):
        p = TEMPLATE_DIR / f"{name_or_path}.yaml"
        if not p.exists():
            known = ", ".join(sorted(q.stem for q in TEMPLATE_DIR.glob("*.yaml")))
            raise TemplateError(f"unknown template {str(name_or_path)!r} (known: {known})")
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise TemplateError(f"{p.name}: not valid YAML ({e})") from None
    if not isinstance(d, dict):
        raise TemplateError(f"{p.name}: expected a mapping")
    w = d.get("name") or p.stem
    site = d.get("site") or {}
    rail = d.get("rail") or {}
    gl = _num(d.get("gate_contact") or {}, "y_bottom_um", f"{w}.gate_contact")
    tracks = d.get("tracks")
    if not isinstance(tracks, dict) or "met1" not in tracks:
        raise TemplateError(f"{w}: missing section 'tracks' with li1/met1 offsets and pitches")
    cuts = d.get("retarget_cuts_um")
    if not (isinstance(cuts, list) and len(cuts) == 2):
        raise TemplateError(f"{w}: retarget_cuts_um must be two numbers")
    t = Template(
        name=str(w), height=_num(d, "height_um", w),
        site_name=str(site.get("name", "")), site_width=_num(site, "width_um", f"{w}.site"),
        rail_met1_width=_num(rail, "met1_width_um", f"{w}.rail"),
        rail_li1_width=_num(rail, "li1_width_um", f"{w}.rail"),
        rail_mcon_pitch=_num(rail, "mcon_pitch_um", f"{w}.rail"),
        tracks=tracks,
        nwell=_band(d, "nwell", w), nwell_overhang=_num(d["nwell"], "x_overhang_um", f"{w}.nwell"),
        nsdm=_band(d, "nsdm", w), psdm=_band(d, "psdm", w), npc=_band(d, "npc", w),
        ndiff=_band(d, "ndiff", w), pdiff=_band(d, "pdiff", w),
        gate_licon=Band(gl, round(gl + rule("licon.1"), 4)),
        hvtp_bottom=_num(d.get("hvtp") or {}, "y_bottom_um", f"{w}.hvtp"),
        tap_max_distance=_num(d.get("tap") or {}, "max_distance_um", f"{w}.tap"),
        retarget_cuts=tuple(float(c) for c in cuts), lvtn_n_band=bool(d.get("lvtn_n_band", False)),
        source=p)
    if not t.site_name:
        raise TemplateError(f"{w}: site.name is missing")
    check(t)
    return t


def names() -> list[str]:
    return sorted(q.stem for q in TEMPLATE_DIR.glob("*.yaml"))
