"""CDL and Verilog views of a library.

CDL: the hand-written schematics (schematics/<key>.cdl) with their subckts renamed to the
library's cell names; nothing here is derived from layout. Verilog: a functional model per
cell from its Liberty-style function, with the power pins under `USE_POWER_PINS`.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells as lib
from ..templates import Template

ROOT = Path(__file__).resolve().parents[2]


def cdl(t: Template, keys: list, schematics: Path | None = None) -> str:
    sch = Path(schematics or ROOT / "schematics")
    out = [f"* {t.library}: hand-written schematics (schematics/*.cdl), renamed; not from layout", ""]
    for k in keys:
        p = sch / f"{k}.cdl"
        if not p.exists():
            raise FileNotFoundError(f"{t.cell_name(*k.rsplit('_', 1))}: no schematic {p}")
        text = p.read_text()
        text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(k)}\b", rf"\g<1>{t.cell_name(*k.rsplit('_', 1))}", text)
        text = re.sub(rf"(?im)^(\.ends)\s+{re.escape(k)}\b", r"\1", text)
        out.append(text.rstrip() + "\n")
    return "\n".join(out)


SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]          # every cell's, in the kit's Verilog order


def supplies(key: str) -> list:
    """The cell's supply and bulk pins: the four of every cell, then its own (VDDL)."""
    return SUPPLIES + list(lib.CELLS[key].extra_power)


def spice_ports(key: str) -> list:
    """The .subckt port order every CDL of the library keeps, the kit's CDL convention
    (sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y, __ha_1 A B VGND VNB VPB VPWR COUT
    SUM): the inputs in the cell's declared order (the Verilog's), the supplies sorted, the
    outputs in declared order. Someone who calls the cell by position (a hand-written deck, a
    netlister writing positional calls) relies on it; LVS holds each schematic to it
    (verify/lvs.port_problem), since netgen matches pins by name only."""
    e = lib.CELLS[key]
    return list(e.inputs) + sorted(supplies(key)) + list(e.outputs)


def vexpr(f: str) -> str:
    """Liberty function -> Verilog expression."""
    f = f.strip()
    if f in ("1", "0"):
        return f"1'b{f}"
    return f.replace("!", "~").replace("+", "|").replace("*", "&")


def verilog(t: Template, keys: list) -> str:
    out = [f"// {t.library}: functional models (ostrack). Power pins under USE_POWER_PINS.",
           "`timescale 1ns / 1ps", "`default_nettype none", ""]
    for k in keys:
        e = lib.CELLS[k]
        name = t.cell_name(*k.rsplit("_", 1))
        # the kit's Verilog port order: outputs, inputs, then the supplies
        sig, pg = list(e.outputs) + list(e.inputs), supplies(k)
        out.append(f"module {name} (")
        out.append(",\n".join(f"    {p}" for p in sig) + "\n`ifdef USE_POWER_PINS\n    ,"
                   + ", ".join(pg) + "\n`endif\n);" if sig else
                   "`ifdef USE_POWER_PINS\n    " + ", ".join(pg) + "\n`endif\n);")
        for p in e.outputs:
            out.append(f"    output {p};")
        for p in e.inputs:
            out.append(f"    input {p};")
        out.append("`ifdef USE_POWER_PINS\n    inout " + ", ".join(pg) + ";\n`endif")
        for o, f in e.function.items():
            out.append(f"    assign {o} = {vexpr(f)};")
        out += ["endmodule", ""]
    out.append("`default_nettype wire")
    return "\n".join(out) + "\n"


def write(t: Template, keys: list, out_dir: Path) -> list[Path]:
    out_dir = Path(out_dir)
    (out_dir / "cdl").mkdir(parents=True, exist_ok=True)
    (out_dir / "verilog").mkdir(parents=True, exist_ok=True)
    a = out_dir / "cdl" / f"{t.library}.cdl"
    b = out_dir / "verilog" / f"{t.library}.v"
    a.write_text(cdl(t, keys))
    b.write_text(verilog(t, keys))
    return [a, b]
