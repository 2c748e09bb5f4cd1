"""Check a LEF against the GDS it describes: every pin rectangle must lie on metal of
that pin's net (from the layout's labels and connectivity), and the macro size must be
the cell's areaid.standardc box. `off_track` checks the template's promise of li1 pins on
tracks (docs/templates.md): every signal pin's li1 holds an mcon-sized square centred on a
crossing of a li1 x track and a li1 y track."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS, rule


def parse(text: str) -> dict:
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]},
    'use': {pin: USE}, 'polys': {pin: [(layer, [x1, y1, x2, y2, ...])]}}}"""
    out, macro, pin, layer = {}, None, None, None
    for raw in text.splitlines():
        s = raw.strip()
        w = s.rstrip(" ;").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]; out[macro] = {"size": None, "pins": {}, "use": {}, "polys": {}}
        elif w[0] == "SIZE" and macro:
            out[macro]["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN" and macro:
            pin = w[1]; out[macro]["pins"][pin] = []; out[macro]["polys"][pin] = []
        elif w[0] == "USE" and pin:
            out[macro]["use"][pin] = w[1]
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "LAYER" and pin:
            layer = w[1]
        elif w[0] == "RECT" and pin:
            out[macro]["pins"][pin].append((layer, tuple(float(v) for v in w[1:5])))
        elif w[0] == "POLYGON" and pin:
            out[macro]["polys"][pin].append((layer, [float(v) for v in w[1:]]))
        elif w[0] == "END" and len(w) > 1 and w[1] == macro:
            macro = None
    return out


def check(lef_text: str, gds: Path) -> list[str]:
    """Problems found; empty when every pin rectangle sits on its net's metal."""
    from ..views.lef import ROUTING, pin_shapes     # here: parse() is a plain reader (libarea uses it)
    ly = db.Layout()
    ly.read(str(gds))
    probs = []
    for name, m in parse(lef_text).items():
        if not ly.has_cell(name):
            probs.append(f"{name}: in LEF but not in {gds.name}")
            continue
        c = ly.cell(name)
        b = c.dbbox_per_layer(ly.layer(*LAYERS["areaid.standardc"]))
        if m["size"] is None or abs(m["size"][0] - b.width()) > 1e-6 or abs(m["size"][1] - b.height()) > 1e-6:
            probs.append(f"{name}: SIZE {m['size']} differs from areaid.standardc {b.width():.3f} x {b.height():.3f}")
        pins, _ = pin_shapes(ly, c)
        for pin, rects in m["pins"].items():
            for layer, r in rects:
                if layer not in ROUTING:
                    continue
                shape = pins.get(pin, {}).get(layer)
                rb = db.Region(db.Box(*(round(v / ly.dbu) for v in r)))
                if shape is None or not (rb - shape).is_empty():
                    probs.append(f"{name}: pin {pin} {layer} RECT {r} is not on {pin}'s {layer} in the GDS")
    return probs


def off_track(lef_text: str, t) -> list[str]:
    """Signal pins whose li1 (the LEF PIN geometry on li1) holds no mcon-sized square
    (ct.1) centred on a li1 track crossing of template t: a router that reaches li1 pins on
    the track grid could not land on them. Empty when every signal pin has one."""
    dbu = 0.001
    h = rule("ct.1") / 2
    probs = []
    for name, m in parse(lef_text).items():
        if m["size"] is None:
            probs.append(f"{name}: no SIZE, cannot place its tracks")
            continue
        cross = t.track_crossings(*m["size"])
        for pin, rects in m["pins"].items():
            if m["use"].get(pin) != "SIGNAL":
                continue
            li = db.Region()
            for layer, r in rects:
                if layer == "li1":
                    li.insert(db.Box(*(round(v / dbu) for v in r)))
            for layer, pts in m["polys"].get(pin, []):
                if layer == "li1":
                    li.insert(db.Polygon([db.Point(round(pts[i] / dbu), round(pts[i + 1] / dbu))
                                          for i in range(0, len(pts), 2)]))
            if li.is_empty():
                probs.append(f"{name}: pin {pin} has no li1 shape (li1 pins on tracks)")
                continue
            li.merge()
            if not any((db.Region(db.Box(round((x - h) / dbu), round((y - h) / dbu),
                                         round((x + h) / dbu), round((y + h) / dbu))) - li).is_empty()
                       for x, y in cross):
                probs.append(f"{name}: pin {pin} li1 covers no {2 * h:.2f} um square on a li1 track "
                             f"crossing (x {t.tracks['li1']['x']}, y {t.tracks['li1']['y']}, "
                             f"offset/pitch um) of {t.name}")
    return probs
