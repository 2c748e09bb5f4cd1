"""SKY130 layers and the design rules the generators use, each named as in the kit.

Values are in um, taken from the kit's rule decks (Magic sky130A.tech drc section and
KLayout sky130A_mr.drc). Generators must not carry bare numbers: they take them from
here (a rule) or from a template (a choice we made and wrote down).
"""
from __future__ import annotations

# GDS layer/datatype pairs, kit names.
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly.label": (66, 5), "poly.pin": (66, 16),
    "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}
LAYER_NAMES = {v: k for k, v in LAYERS.items()}

DBU_UM = 0.001  # 1 nm database unit; the kit's manufacturing grid is 5 nm
GRID_UM = 0.005

# name: (value_um, what it is). Keys are the kit's rule names.
RULES: dict[str, tuple[float, str]] = {
    "difftap.1": (0.15, "min diff/tap width"),
    "difftap.2": (0.42, "min transistor width we draw (kit 01v8 device minimum)"),
    "difftap.3": (0.27, "min diff/tap spacing"),
    "difftap.8": (0.18, "nwell enclosure of p-diff"),
    "difftap.9": (0.34, "nwell spacing to n-diff"),
    "difftap.10": (0.18, "nwell enclosure of n-tap"),
    "difftap.11": (0.13, "p-tap spacing to nwell"),
    "nwell.1": (0.84, "min nwell width"),
    "nwell.2a": (1.27, "min nwell spacing"),
    "poly.1a": (0.15, "min poly width (gate length)"),
    "poly.2": (0.21, "min poly spacing"),
    "poly.4": (0.075, "poly spacing to diff"),
    "poly.7": (0.25, "diff extension beyond gate"),
    "poly.8": (0.13, "poly extension beyond diff (endcap)"),
    "licon.1": (0.17, "licon size (square)"),
    "licon.2": (0.17, "licon spacing"),
    "licon.4": (0.09, "diff licon spacing to npc"),
    "licon.5a": (0.04, "diff enclosure of licon"),
    "licon.5c": (0.06, "diff enclosure of licon, one direction"),
    "licon.6": (0.10, "npc enclosure of poly licon"),
    "licon.7": (0.12, "tap enclosure of licon, one direction"),
    "licon.8": (0.05, "poly enclosure of poly licon"),
    "licon.8a": (0.08, "poly enclosure of poly licon, one direction"),
    "licon.11": (0.055, "diff licon spacing to gate"),
    "licon.14": (0.19, "poly licon spacing to diff"),
    "licon.9": (0.11, "poly licon spacing to psdm (Magic checks licon.9 + psdm.5a to p-diff)"),
    "npc.1": (0.27, "min npc width"),
    "nsd.10b": (0.0701, "min n-tap area (nsd.10b)"),
    "psd.10b": (0.0701, "min p-tap area"),
    "nsdm.1": (0.38, "min nsdm/psdm spacing"),
    "nsdm.2": (0.38, "min nsdm/psdm width"),
    "nsdm.5a": (0.125, "nsdm enclosure of n-diff/tap"),
    "psdm.5a": (0.125, "psdm enclosure of p-diff/tap"),
    "hvtp.1": (0.38, "min hvtp width"),
    "hvtp.2": (0.38, "min hvtp spacing"),
    "hvtp.4": (0.36, "pfet spacing to other-vt pfet across hvtp edge"),
    "lvtn.1a": (0.38, "min lvtn width"),
    "lvtn.4b": (0.18, "lvtn enclosure of gate"),
    "lvtn.3a": (0.36, "non-lvt fet spacing to lvtn (Magic's form: gate to gate)"),
    # the Vt layer rules as the periphery rules state them (Magic checks them gate to gate:
    # lvtn.4b + lvtn.3a_layer = 0.36, lvtn.4b + lvtn.9 + hvtp.3 = 0.74); ostrack/vt.py
    "lvtn.2": (0.38, "min lvtn spacing"),
    "lvtn.3a_layer": (0.18, "lvtn spacing to a non-lvt gate"),
    "hvtp.4_layer": (0.18, "hvtp spacing to a non-hvt pfet gate"),
    "lvtn.9": (0.38, "lvtn spacing to hvtp, no overlap"),
    "li.1": (0.17, "min li1 width"),
    "li.3": (0.17, "min li1 spacing"),
    "li.5": (0.08, "li1 enclosure of licon, two opposite sides"),
    "li.6": (0.0561, "min li1 area"),
    "ct.1": (0.17, "mcon size (square)"),
    "ct.2": (0.19, "mcon spacing"),
    "m1.1": (0.14, "min met1 width"),
    "m1.2": (0.14, "min met1 spacing"),
    "m1.4": (0.03, "met1 enclosure of mcon"),
    "m1.5": (0.06, "met1 enclosure of mcon, two adjacent sides"),
    "m1.6": (0.083, "min met1 area"),
    "via.1a": (0.15, "via size (square)"),
    "via.2": (0.17, "via spacing"),
    "via.4a": (0.055, "met1 enclosure of via"),
    "via.5a": (0.085, "met1 enclosure of via, two adjacent sides"),
    "m2.1": (0.14, "min met2 width"),
    "m2.2": (0.14, "min met2 spacing"),
    "m2.4": (0.055, "met2 enclosure of via"),
    "m2.5": (0.085, "met2 enclosure of via, two adjacent sides"),
    "m2.6": (0.0676, "min met2 area"),
    "LU.2": (15.0, "max distance from n-diff to a p-tap (we keep taps closer)"),
}

# kit device names and the layers their gates need
DEVICES = {
    "sky130_fd_pr__nfet_01v8": dict(kind="n", vt=None),
    "sky130_fd_pr__nfet_01v8_lvt": dict(kind="n", vt="lvtn"),
    "sky130_fd_pr__pfet_01v8": dict(kind="p", vt=None),
    "sky130_fd_pr__pfet_01v8_lvt": dict(kind="p", vt="lvtn"),
    "sky130_fd_pr__pfet_01v8_hvt": dict(kind="p", vt="hvtp"),
}
# poly.1b: the lvt pfet needs L >= 0.35
MIN_L_UM = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}


class RuleError(ValueError):
    """A value below a kit rule or an impossible template number."""


def one_line(msg) -> str:
    """A message (or exception) on one line: tools' multi-line texts become one error line."""
    return " ".join(str(msg).split())


def rule(name: str) -> float:
    return RULES[name][0]


def snap(v_um: float) -> float:
    """Round to the kit's 5 nm manufacturing grid."""
    return round(round(v_um / GRID_UM) * GRID_UM, 3)


def snap_up(v_um: float) -> float:
    import math
    return round(math.ceil(v_um / GRID_UM - 1e-9) * GRID_UM, 3)


def snap_down(v_um: float) -> float:
    import math
    return round(math.floor(v_um / GRID_UM + 1e-9) * GRID_UM, 3)


def need(value_um: float, rule_name: str, what: str) -> None:
    """Raise a RuleError naming the rule when value is below it."""
    lim = rule(rule_name)
    if value_um + 1e-9 < lim:
        raise RuleError(f"{what} = {value_um:g} um is below {rule_name} "
                        f"({RULES[rule_name][1]}: {lim:g} um)")


class KitError(RuntimeError):
    pass


def pdk_dir():
    """$PDK_ROOT/$PDK: every path into the kit starts here (the kit's name is never written
    in code). One line when either variable is unset or names no kit on this machine."""
    import os
    from pathlib import Path
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds the kit")
    if not pdk:
        raise KitError(f"PDK is not set: name the kit under PDK_ROOT ({root})")
    d = Path(root) / pdk
    if not (d / "libs.tech").is_dir():
        raise KitError(f"PDK {pdk}: no such kit under PDK_ROOT ({root}): {d}/libs.tech is missing")
    return d
