"""The library: every cell as a description (cellgen.Cell) or a small builder.

`CELLS` maps function_drive -> Cell description or builder(t, layout) -> db.Cell.
Sizes come from docs/sizing.md (simulated at 0.4 V); see each cell's note.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .. import pcells as pc
from ..cellgen import Cell, G, Route, compose, frame
from ..tech import rule, snap
from ..templates import Template


def tap_cell(t: Template, ly: db.Layout, sites: int = 1, function: str = "tap", drive: int = 1) -> db.Cell:
    """Well and substrate tie: an n-tap in the nwell and a p-tap under it, each tied to its
    rail by li1. Implants: psdm only round the p-tap, nsdm only round the n-tap; the nsdm
    strip under the p-tap and the psdm strip over the n-tap keep the neighbours' bands whole.
    The kit's tap cells follow the same bands and rules, so on diffusion, poly and met1 this cell
    is theirs (tap within 1.4 %); the look-alike check tells them apart on licon1 and li1 only
    (README, 'The tap cell')."""
    c = ly.create_cell(t.cell_name(function, drive))
    W = round(sites * t.site_width, 4)
    x = snap(W / 2)
    e = rule("nsdm.5a")
    gap = rule("nsdm.1")
    # The neighbours carry the template's nsdm band (bottom) and psdm band (top). The tap's
    # own psdm (round the p-tap) and nsdm (round the n-tap) end nsdm.1 short of them, so
    # every implant edge across the abutment is either shared or 0.38 um away.
    psdm_hi = round(t.psdm.lo - gap, 4)
    nsdm_lo = round(t.nsdm.hi + gap, 4)
    (p_lo, p_hi), (n_lo, n_hi) = t.tap_spans()     # checked on template load
    pc.tap(c, "p", x, p_lo, p_hi, li_to_um=0.0)
    pc.tap(c, "n", x, n_lo, n_hi, li_to_um=t.height)
    pc.box(c, "nsdm", 0, t.nsdm.lo, W, p_lo - e)
    pc.box(c, "psdm", 0, p_lo - e, W, psdm_hi)
    pc.box(c, "nsdm", 0, nsdm_lo, W, n_hi + e)
    pc.box(c, "psdm", 0, n_hi + e, W, t.psdm.hi)
    frame(c, t, W, npc=False, implants=False)
    return c


def fill_cell(t: Template, ly: db.Layout, sites: int) -> db.Cell:
    """Filler: met1 rails, nwell and implant bands, so rows stay continuous. No li1 rail:
    nothing in a filler draws power from li1 (met1 carries the row). Rails only, it equals the
    kit's fill cells on diff/poly/met1; the look-alike check cannot judge it (spec.yaml
    not_applicable.kit_xor)."""
    c = ly.create_cell(t.cell_name("fill", sites))
    frame(c, t, round(sites * t.site_width, 4), npc=False, li1_rails=False)
    return c


from . import logic as L  # noqa: E402
from . import shifters as SH  # noqa: E402

@dataclass
class Entry:
    """One library cell: its description (or builder) and what the views need."""
    spec: object                     # cellgen.Cell, or builder(t, layout) -> db.Cell
    lef_class: str = "CORE"
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    function: dict = field(default_factory=dict)   # output -> Liberty expression
    power_domain: str = "core"       # "core" (0.4 V logic) or "both" (also 1.8 V)
    extra_power: dict = field(default_factory=dict)  # e.g. {"VDDL": ["met2"]}: pin -> layers
    retarget: bool = True            # False: the retargeter cannot map it yet (double height)
    vddl_v: float = 0.40             # shifters: the low supply their checks use

    def __post_init__(self):
        if isinstance(self.spec, Cell):
            self.inputs = self.inputs or list(self.spec.inputs)
            self.outputs = self.outputs or list(self.spec.outputs)


CELLS: dict[str, Entry] = {
    "tap_1": Entry(lambda t, ly: tap_cell(t, ly), lef_class="CORE WELLTAP"),
    "fill_1": Entry(lambda t, ly: fill_cell(t, ly, 1), lef_class="CORE SPACER"),
    "fill_2": Entry(lambda t, ly: fill_cell(t, ly, 2), lef_class="CORE SPACER"),
    "fill_4": Entry(lambda t, ly: fill_cell(t, ly, 4), lef_class="CORE SPACER"),
    "inv_1": Entry(L.inv_1, function={"Y": "!A"}),
    "inv_2": Entry(L.inv_2, function={"Y": "!A"}),
    "nand2_1": Entry(L.nand2_1, function={"Y": "!(A&B)"}),
    "nor2_1": Entry(L.nor2_1, function={"Y": "!(A|B)"}),
    "a21oi_1": Entry(L.a21oi_1, function={"Y": "!((A1&A2)|B1)"}),
    "schmitt_1": Entry(L.schmitt_1, function={"Y": "!A"}),
    "buf_1": Entry(L.buf(1), function={"X": "A"}, power_domain="both"),
    "buf_2": Entry(L.buf(2), function={"X": "A"}, power_domain="both"),
    "buf_4": Entry(L.buf(4), function={"X": "A"}, power_domain="both"),
    "tiehi_1": Entry(L.tiehi_1, lef_class="CORE TIEHIGH", function={"HI": "1"}, power_domain="both"),
    "tielo_1": Entry(L.tielo_1, lef_class="CORE TIELOW", function={"LO": "0"}, power_domain="both"),
    # level shifters, double height (docs/shifter-layout.md); VDDL on a met2 strap
    "lssa_1": Entry(lambda t, ly: SH.lssa_1(t, ly), inputs=["A"], outputs=["X"], function={"X": "A"},
                    power_domain="both", extra_power={"VDDL": ["met2"]}),
    # the plain DCVS is the comparison: it does not convert 0.4 V (min VDDL 0.55 V tt,
    # 0.68 V slow, reports/level-shifters.md), so its checks run at VDDL = 0.9 V
    "lsdcvs_1": Entry(lambda t, ly: SH.lsdcvs_1(t, ly), inputs=["A"], outputs=["X"], function={"X": "A"},
                      power_domain="both", extra_power={"VDDL": ["met2"]},
                      vddl_v=0.90),
}


def build(key: str, t: Template, ly: db.Layout) -> db.Cell:
    if key not in CELLS:
        raise KeyError(f"unknown cell {key!r} (known: {', '.join(CELLS)})")
    spec = CELLS[key].spec
    if isinstance(spec, Cell):
        return compose(spec, t, ly)
    return spec(t, ly)
