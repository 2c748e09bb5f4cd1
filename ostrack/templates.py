"""Row templates: read from ostrack/templates/<name>.yaml and checked against the kit rules.

Everything else (generator, retargeter, LEF writer, P&R platform) reads row geometry
from a Template, never from its own constants. `load` accepts a built-in name (t272) or
the path of a YAML file, checks every field's presence and form first (SPEC), then every
number against the kit rules it feeds (`check`); any failure is one TemplateError line
naming the file, the key and the rule.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .tech import GRID_UM, RULES, RuleError, rule, snap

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

    def track_crossings(self, width: float, height: float, layer: str = "li1") -> list[tuple[float, float]]:
        """Crossings (x, y) of the layer's x and y tracks strictly inside a cell of this size
        (um, from the cell origin; a double-height cell gets the y tracks of both rows)."""
        (ox, px), (oy, py) = self.tracks[layer]["x"], self.tracks[layer]["y"]
        xs = [round(ox + i * px, 4) for i in range(int((width - ox) / px + 1e-9) + 1)]
        ys = [round(oy + i * py, 4) for i in range(int((height - oy) / py + 1e-9) + 1)]
        return [(x, y) for x in xs if 0 < x < width for y in ys if 0 < y < height]

    def sites_for(self, width_um: float) -> int:
        return int(math.ceil(width_um / self.site_width - 1e-9))

    def tap_spans(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """y spans (lo, hi) of the tap cell's p-tap and n-tap. Each keeps nsdm.2 of its own
        implant strip at the row edge and its own implant nsdm.1 from the neighbours' other
        band; the p-tap stays in the n row and difftap.11 off the nwell, the n-tap in the p
        row and difftap.10 inside the nwell."""
        e, strip, gap = rule("nsdm.5a"), rule("nsdm.2"), rule("nsdm.1")
        psdm_hi = round(self.psdm.lo - gap, 4)
        nsdm_lo = round(self.nsdm.hi + gap, 4)
        p_lo = snap(self.nsdm.lo + strip + e)
        p_hi = min(self.ndiff.hi, self.nwell.lo - rule("difftap.11"), psdm_hi - e)
        n_lo = max(self.pdiff.lo, self.nwell.lo + rule("difftap.10"), nsdm_lo + e)
        n_hi = snap(self.psdm.hi - strip - e)
        return (p_lo, p_hi), (n_lo, n_hi)


# ---------------------------------------------------------------------------- the form
# Leaf kinds: "um" a finite number, "pair" [number, number], "bool", "name" an identifier.
_TRACK = {"x": "pair", "y": "pair"}
_BAND = {"y_bottom_um": "um", "y_top_um": "um"}
# the layers whose tracks the generator and the P&R platform read, and the rules that
# set their smallest pitch (width + spacing)
TRACK_RULES = {"li1": ("li.1", "li.3"), "met1": ("m1.1", "m1.2"), "met2": ("m2.1", "m2.2")}
SPEC = {
    "name": "name",
    "height_um": "um",
    "site": {"name": "name", "width_um": "um"},
    "rail": {"met1_width_um": "um", "li1_width_um": "um", "mcon_pitch_um": "um"},
    "tracks": {layer: _TRACK for layer in TRACK_RULES},
    "nwell": {**_BAND, "x_overhang_um": "um"},
    "nsdm": _BAND, "psdm": _BAND, "npc": _BAND, "ndiff": _BAND, "pdiff": _BAND,
    "gate_contact": {"y_bottom_um": "um"},
    "hvtp": {"y_bottom_um": "um"},
    "tap": {"max_distance_um": "um"},
    "lvtn_n_band": "bool",
    "retarget_cuts_um": "pair",
}
OPTIONAL = {"name": None, "lvtn_n_band": False}     # key: default
_LEAF_FORM = {"um": "a number (um)", "bool": "true or false",
              "name": "a name of letters, digits and _"}
_SHORT = {"um": "N", "bool": "true|false", "name": "NAME"}
# what a pair holds, by its key
_PAIR = {"x": "[offset_um, pitch_um]", "y": "[offset_um, pitch_um]",
         "retarget_cuts_um": "[n_cut_um, p_cut_um]"}
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def _form(spec, key: str = "", short: bool = False) -> str:
    """The expected form of a SPEC entry, for messages."""
    if isinstance(spec, dict):
        return "{" + ", ".join(f"{k}: {_form(v, k, True)}" for k, v in spec.items()) + "}"
    if spec == "pair":
        return _PAIR[key] + ("" if short else " (two numbers)")
    return (_SHORT if short else _LEAF_FORM)[spec]


def _is_num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _read(src: str, value, spec, path: str):
    """Check one value against its SPEC entry; returns it normalised (floats, dicts)."""
    if isinstance(spec, dict):
        if not isinstance(value, dict):
            raise TemplateError(f"{src}: {path} = {value!r} is not a mapping (expected {_form(spec, path)})")
        for k in value:
            if k not in spec:
                raise TemplateError(f"{src}: unknown key '{path}.{k}' (expected {path}: {_form(spec)})")
        out = {}
        for k, sub in spec.items():
            if k not in value:
                raise TemplateError(f"{src}: missing '{path}.{k}' (expected {_form(sub, k)})")
            out[k] = _read(src, value[k], sub, f"{path}.{k}")
        return out
    ok = {"um": _is_num(value),
          "pair": isinstance(value, list) and len(value) == 2 and all(map(_is_num, value)),
          "bool": isinstance(value, bool),
          "name": isinstance(value, str) and bool(_NAME.match(value))}[spec]
    if not ok:
        raise TemplateError(f"{src}: {path} = {value!r} is not {_form(spec, path.rsplit('.', 1)[-1])}")
    if spec == "um":
        return float(value)
    if spec == "pair":
        return [float(v) for v in value]
    return value


# ---------------------------------------------------------------------------- the rules
class _Checker:
    """Rule checks of one template; each failure names the file, the key(s) and the rule."""

    def __init__(self, src: str):
        self.src = src

    def fail(self, key: str, msg: str, rule_name: str | None = None) -> None:
        why = ""
        if rule_name in RULES:
            why = f" ({rule_name}: {RULES[rule_name][1]}, {rule(rule_name):g} um)"
        elif rule_name:
            why = f" ({rule_name})"
        raise TemplateError(f"{self.src}: {key}: {msg}{why}")

    def ge(self, key: str, value: float, limit: float, what: str, rule_name: str) -> None:
        if value + 1e-9 < limit:
            self.fail(key, f"{what} is {value:.3f} um, needs at least {limit:.3f} um", rule_name)

    def positive(self, key: str, v: float) -> None:
        if v <= 0:
            self.fail(key, f"{v:g} um must be positive")

    def on_grid(self, key: str, v: float, grid: float = GRID_UM, what: str = "") -> None:
        if abs(v / grid - round(v / grid)) > 1e-6:
            self.fail(key, f"{what or v} um is off the kit's {GRID_UM} um manufacturing grid")

    def multiple(self, key: str, v: float, of: float, of_what: str, reason: str) -> None:
        if abs(v / of - round(v / of)) > 1e-6 or round(v / of) < 1:
            self.fail(key, f"{v:g} um is not a multiple of {of_what} ({of:g} um): {reason}")


def _contact_zone(t: Template, row: str) -> tuple[float, float]:
    """The y range where cellgen may put S/D licons of a row (their li1 straps keep li.3
    from the li1 rail and from the gate pads' li1; licon.5c enclosure kept in y)."""
    rail = t.rail_li1_width / 2 + rule("li.3") + rule("li.5") - rule("licon.5c")
    pad = rule("li.5") + rule("li.3") + rule("li.5") - rule("licon.5c")
    if row == "n":
        return max(t.ndiff.lo, rail), min(t.ndiff.hi, t.gate_licon.lo - pad)
    return max(t.pdiff.lo, t.gate_licon.hi + pad), min(t.pdiff.hi, t.height - rail)


def check(t: Template, src: str | None = None) -> None:
    """Raise TemplateError naming the number and the rule for an impossible template."""
    c = _Checker(src or (t.source.name if t.source else t.name))
    H = t.height
    # sizes that must be positive and on the 5 nm grid
    for key, v in (("height_um", H), ("site.width_um", t.site_width),
                   ("rail.met1_width_um", t.rail_met1_width), ("rail.li1_width_um", t.rail_li1_width),
                   ("rail.mcon_pitch_um", t.rail_mcon_pitch), ("tap.max_distance_um", t.tap_max_distance)):
        c.positive(key, v)
    for key, v in (("height_um", H), ("site.width_um", t.site_width),
                   ("nwell.x_overhang_um", t.nwell_overhang), ("gate_contact.y_bottom_um", t.gate_licon.lo),
                   ("hvtp.y_bottom_um", t.hvtp_bottom)):
        c.on_grid(key, v)
    # rails are centred on the row edges and mcons sit at pitch/2 + k*pitch: halves on grid
    for key, v in (("rail.met1_width_um", t.rail_met1_width), ("rail.li1_width_um", t.rail_li1_width),
                   ("rail.mcon_pitch_um", t.rail_mcon_pitch)):
        c.on_grid(key, v / 2, what=f"{v:g} / 2 = {v / 2:g}")
    for name in ("nwell", "nsdm", "psdm", "npc", "ndiff", "pdiff"):
        b = getattr(t, name)
        c.on_grid(f"{name}.y_bottom_um", b.lo)
        c.on_grid(f"{name}.y_top_um", b.hi)
        if b.hi <= b.lo:
            c.fail(f"{name}.y_top_um", f"top {b.hi:g} um is not above bottom {b.lo:g} um")

    # tracks: positive pitch at least width + spacing, offset inside one pitch, on grid;
    # rows repeat (and flip) every height, so each y pitch divides it
    for layer, (w_rule, s_rule) in TRACK_RULES.items():
        for axis in "xy":
            key = f"tracks.{layer}.{axis}"
            off, pitch = t.tracks[layer][axis]
            c.positive(f"{key} pitch", pitch)
            c.on_grid(f"{key} pitch", pitch)
            c.on_grid(f"{key} offset", off)
            c.ge(f"{key} pitch", pitch, rule(w_rule) + rule(s_rule), f"{layer} track pitch",
                 f"{w_rule} + {s_rule}")
            if not 0 <= off < pitch:
                c.fail(f"{key} offset", f"{off:g} um must lie in [0, pitch {pitch:g} um)")
        c.multiple("height_um", H, t.tracks[layer]["y"][1], f"the {layer} y track pitch",
                   "tracks must repeat row to row")
    # rails
    c.ge("rail.met1_width_um", t.rail_met1_width, rule("m1.1"), "met1 rail width", "m1.1")
    c.ge("rail.met1_width_um", t.rail_met1_width, rule("ct.1") + 2 * rule("m1.4"),
         "met1 rail width round its mcons (ct.1 + 2 x m1.4)", "m1.4")
    c.ge("rail.li1_width_um", t.rail_li1_width, rule("li.1"), "li1 rail width", "li.1")
    c.ge("rail.mcon_pitch_um", t.rail_mcon_pitch, rule("ct.1") + rule("ct.2"),
         "mcon pitch (ct.1 + ct.2)", "ct.2")
    if t.rail_met1_width + rule("m1.2") > H + 1e-9:
        c.fail("rail.met1_width_um", f"met1 rails ({t.rail_met1_width:g} um each, centred on the row "
               f"edges) overlap or sit closer than m1.2 ({rule('m1.2'):g} um) in a {H:g} um row", "m1.2")
    if t.rail_li1_width + rule("li.3") > H + 1e-9:
        c.fail("rail.li1_width_um", f"li1 rails ({t.rail_li1_width:g} um each, centred on the row "
               f"edges) overlap or sit closer than li.3 ({rule('li.3'):g} um) in a {H:g} um row", "li.3")
    # cell pins are li1: its x tracks repeat every site; abutting cells' rail mcons stay at pitch
    c.multiple("site.width_um", t.site_width, t.tracks["li1"]["x"][1], "the li1 x track pitch",
               "pins stay on track in every site")
    c.multiple("site.width_um", t.site_width, t.rail_mcon_pitch, "rail.mcon_pitch_um",
               "rail mcons of abutting cells keep their pitch (ct.2)")

    # cellgen lands S/D straps on the lowest and highest met1 track clear of the rails
    m = t.rail_met1_width / 2 + rule("m1.2") + rule("ct.1") / 2 + rule("m1.4")
    free = [y for y in t.track_y("met1") if m - 1e-9 <= y <= H - m + 1e-9]
    if len(free) < 2:
        c.fail("tracks.met1.y", f"{len(free)} met1 track(s) between the rails keep m1.2 from them "
               "with an mcon landing (m1.4); the n and p rows need two", "m1.2")

    # diffusion bands and the gate-contact band, bottom to top
    gl = t.gate_licon
    for key, b in (("ndiff", t.ndiff), ("pdiff", t.pdiff)):
        c.ge(f"{key}.y_top_um", b.height, rule("difftap.2"), f"{key} band height", "difftap.2")
    # gate endcaps of this row and of the row flipped across the rail keep poly.2
    end = rule("poly.8") + rule("poly.2") / 2
    c.ge("ndiff.y_bottom_um", t.ndiff.lo, end,
         "n-diffusion bottom above the VGND edge (poly.8 endcap + poly.2/2 to the flipped row)", "poly.2")
    c.ge("pdiff.y_top_um", H - t.pdiff.hi, end,
         "p-diffusion top below the VPWR edge (poly.8 endcap + poly.2/2 to the flipped row)", "poly.2")
    c.ge("gate_contact.y_bottom_um", gl.lo - t.ndiff.hi, rule("licon.14"),
         "gate licon above the n-diffusion", "licon.14")
    c.ge("pdiff.y_bottom_um", t.pdiff.lo - gl.hi, rule("licon.14"),
         "p-diffusion above the gate licon", "licon.14")
    c.ge("psdm.y_bottom_um", t.psdm.lo - gl.hi, rule("licon.9"), "psdm above the gate licon", "licon.9")
    one = rule("licon.1") + 2 * rule("licon.5c")
    for row, key, rail in (("n", "ndiff", "VGND"), ("p", "pdiff", "VPWR")):
        lo, hi = _contact_zone(t, row)
        c.ge(key, hi - lo, one, f"room for S/D licons between the {rail} li1 rail and the gate "
             "pads' li1 (li.3 from each; one licon needs licon.1 + 2 x licon.5c)", "li.3")
    n_licon_top = _contact_zone(t, "n")[1] - rule("licon.5c")
    p_licon_bot = _contact_zone(t, "p")[0] + rule("licon.5c")
    c.ge("npc.y_bottom_um", gl.lo - t.npc.lo, rule("licon.6"), "npc below the gate licon", "licon.6")
    c.ge("npc.y_top_um", t.npc.hi - gl.hi, rule("licon.6"), "npc above the gate licon", "licon.6")
    c.ge("npc.y_bottom_um", t.npc.lo - n_licon_top, rule("licon.4"),
         "npc above the highest n-diffusion licon", "licon.4")
    c.ge("npc.y_top_um", p_licon_bot - t.npc.hi, rule("licon.4"),
         "npc below the lowest p-diffusion licon", "licon.4")

    # nwell: over the p row only, merged with the flipped row above and with its neighbours
    c.ge("nwell.y_bottom_um", t.nwell.lo - t.ndiff.hi, rule("difftap.9"),
         "nwell bottom above the n-diffusion", "difftap.9")
    c.ge("nwell.y_bottom_um", t.pdiff.lo - t.nwell.lo, rule("difftap.8"),
         "nwell enclosure of the p-diffusion", "difftap.8")
    c.ge("nwell.y_top_um", t.nwell.hi - H, rule("difftap.10"), "nwell top beyond the VPWR edge", "difftap.10")
    c.ge("nwell.y_top_um", t.nwell.height, rule("nwell.1"), "nwell band height", "nwell.1")
    # p-diffusion may end difftap.3/2 from the cell edge (two cells abut): the nwell must
    # reach difftap.8 beyond it there (a row end); negative would also split abutting nwells
    c.ge("nwell.x_overhang_um", t.nwell_overhang, rule("difftap.8") - rule("difftap.3") / 2,
         "nwell beyond the cell edge (difftap.8 round p-diffusion that ends difftap.3/2 "
         "inside the edge)", "difftap.8")

    # implant bands: each encloses its diffusion, reaches its row edge (merging with the
    # flipped row's band) and the two never overlap
    e = rule("nsdm.5a")
    c.ge("nsdm.y_top_um", t.nsdm.hi - t.ndiff.hi, e, "nsdm above the n-diffusion", "nsdm.5a")
    c.ge("nsdm.y_bottom_um", t.ndiff.lo - t.nsdm.lo, e, "nsdm below the n-diffusion", "nsdm.5a")
    c.ge("psdm.y_bottom_um", t.pdiff.lo - t.psdm.lo, e, "psdm below the p-diffusion", "nsdm.5a")
    c.ge("psdm.y_top_um", t.psdm.hi - t.pdiff.hi, e, "psdm above the p-diffusion", "nsdm.5a")
    c.ge("nsdm.y_top_um", t.nsdm.height, rule("nsdm.2"), "nsdm band height", "nsdm.2")
    c.ge("psdm.y_top_um", t.psdm.height, rule("nsdm.2"), "psdm band height", "nsdm.2")
    if t.nsdm.lo > 0:
        c.fail("nsdm.y_bottom_um", f"{t.nsdm.lo:g} um: the band must reach the VGND edge (<= 0) to "
               "merge with the flipped row's", "nsdm.1")
    if t.psdm.hi < H:
        c.fail("psdm.y_top_um", f"{t.psdm.hi:g} um: the band must reach the VPWR edge (>= {H:g}) to "
               "merge with the flipped row's", "nsdm.1")
    if t.psdm.lo + 1e-9 < t.nsdm.hi:
        c.fail("psdm.y_bottom_um", f"psdm bottom {t.psdm.lo:g} um is below nsdm top {t.nsdm.hi:g} um: "
               "the implants overlap", "nsdm/psdm overlap")

    # threshold-voltage bands
    c.ge("hvtp.y_bottom_um", H - t.hvtp_bottom, rule("hvtp.1"), "hvtp band height", "hvtp.1")
    c.ge("hvtp.y_bottom_um", t.pdiff.lo - t.hvtp_bottom, rule("lvtn.4b"),
         "hvtp below the p-diffusion (round the pfet gates)", "lvtn.4b")
    if t.hvtp_bottom < t.ndiff.hi:
        c.fail("hvtp.y_bottom_um", f"{t.hvtp_bottom:g} um is below the n-diffusion top "
               f"{t.ndiff.hi:g} um: hvtp would cover the nfets")
    if t.lvtn_n_band:
        c.ge("lvtn_n_band", t.pdiff.lo - (t.ndiff.hi + rule("lvtn.4b")), rule("lvtn.3a"),
             "pfets below the lvtn band over the n row (band ends lvtn.4b above the n-diffusion)",
             "lvtn.3a")

    # the tap cell's taps (Template.tap_spans) must hold a licon and meet the tap area
    for kind, (lo, hi), keys in (
            ("p", t.tap_spans()[0], "nsdm.y_bottom_um / ndiff.y_top_um, nwell.y_bottom_um, psdm.y_bottom_um"),
            ("n", t.tap_spans()[1], "psdm.y_top_um / pdiff.y_bottom_um, nwell.y_bottom_um, nsdm.y_top_um")):
        span = f"the tap cell's {kind}-tap (y {lo:g} .. {hi:g} um)"
        c.ge(keys, hi - lo, rule("licon.1") + 2 * rule("licon.7"), f"{span}: length", "licon.7")
        area_rule = "nsd.10b" if kind == "n" else "psd.10b"
        area = (hi - lo) * rule("licon.1")
        if area + 1e-9 < rule(area_rule):
            c.fail(keys, f"{span}: area {area:.4f} um^2 is below {area_rule} "
                   f"({RULES[area_rule][1]}: {rule(area_rule):g} um^2)")

    # taps: OpenROAD's tapcell puts one every 2 x distance in a row, alternate rows offset,
    # so no diffusion is farther than the distance from a tap
    if t.tap_max_distance > rule("LU.2") + 1e-9:
        c.fail("tap.max_distance_um", f"{t.tap_max_distance:g} um is more than LU.2/LU.3 allow "
               f"({rule('LU.2'):g} um from any diffusion to a tap)")

    # retarget cuts: n-diffusion below the first, the npc band between, p-diffusion above
    c0, c1 = t.retarget_cuts
    if not (t.ndiff.hi < c0 <= t.npc.lo + 1e-9 and t.npc.hi - 1e-9 <= c1 < t.pdiff.lo):
        c.fail("retarget_cuts_um", f"[{c0:g}, {c1:g}]: need n-diffusion top {t.ndiff.hi:g} < first "
               f"<= npc bottom {t.npc.lo:g} and npc top {t.npc.hi:g} <= second < p-diffusion "
               f"bottom {t.pdiff.lo:g} (docs/retarget.md)")


# ---------------------------------------------------------------------------- loading
def _resolve(name_or_path: str | Path) -> tuple[Path, str]:
    """(file, how to name it in messages): a YAML path, a path, or a built-in name."""
    s = str(name_or_path)
    p = Path(s)
    if p.suffix in (".yaml", ".yml") or "/" in s or p.is_file():
        if not p.is_file():
            raise TemplateError(f"template file {s!r} does not exist")
        return p, s
    p = TEMPLATE_DIR / f"{s}.yaml"
    if not p.is_file():
        raise TemplateError(f"unknown template {s!r}: no {p.name} in {TEMPLATE_DIR} (known: "
                            f"{', '.join(names())}; or give the path of a .yaml file)")
    return p, p.name


def load(name_or_path: str | Path) -> Template:
    p, src = _resolve(name_or_path)
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise TemplateError(f"{src}: not valid YAML{where} ({getattr(e, 'problem', None) or e})") from None
    except (OSError, UnicodeDecodeError) as e:
        raise TemplateError(f"{src}: cannot read ({e})") from None
    if not isinstance(d, dict):
        raise TemplateError(f"{src}: expected a mapping of the keys {', '.join(SPEC)}")
    if "name" not in d and not _NAME.match(p.stem):
        raise TemplateError(f"{src}: no 'name' key and the file name {p.stem!r} is not "
                            f"{_LEAF_FORM['name']} (it names the library ostrack_<name>)")
    for k, default in OPTIONAL.items():
        d.setdefault(k, default if default is not None else p.stem)
    for k in d:
        if k not in SPEC:
            raise TemplateError(f"{src}: unknown key '{k}' (known: {', '.join(SPEC)})")
    v = {}
    for k, spec in SPEC.items():
        if k not in d:
            raise TemplateError(f"{src}: missing '{k}' (expected {_form(spec, k)})")
        v[k] = _read(src, d[k], spec, k)
    gl = v["gate_contact"]["y_bottom_um"]
    band = lambda k: Band(v[k]["y_bottom_um"], v[k]["y_top_um"])  # noqa: E731
    t = Template(
        name=v["name"], height=v["height_um"],
        site_name=v["site"]["name"], site_width=v["site"]["width_um"],
        rail_met1_width=v["rail"]["met1_width_um"], rail_li1_width=v["rail"]["li1_width_um"],
        rail_mcon_pitch=v["rail"]["mcon_pitch_um"], tracks=v["tracks"],
        nwell=band("nwell"), nwell_overhang=v["nwell"]["x_overhang_um"],
        nsdm=band("nsdm"), psdm=band("psdm"), npc=band("npc"),
        ndiff=band("ndiff"), pdiff=band("pdiff"),
        gate_licon=Band(gl, round(gl + rule("licon.1"), 4)),
        hvtp_bottom=v["hvtp"]["y_bottom_um"], tap_max_distance=v["tap"]["max_distance_um"],
        retarget_cuts=tuple(v["retarget_cuts_um"]), lvtn_n_band=v["lvtn_n_band"], source=p)
    check(t, src)
    return t


def names() -> list[str]:
    return sorted(q.stem for q in TEMPLATE_DIR.glob("*.yaml"))
