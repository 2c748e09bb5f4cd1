"""Logic, buffer and tie cells as two-row column descriptions (see cellgen.py).

Device sizes come from the 0.4 V study in docs/sizing.md (SIZE below). Every row starts
and ends with a contacted S/D column; routes join S/D straps and gate contacts on met1
(met2 only where a net must cross another). Pin li1 pads reach a neighbouring S/D column
where no internal metal runs, so the router has an access point clear of our wiring.
"""
from __future__ import annotations

from ..cellgen import BREAK, Cell, D, G, Route

NFET = "sky130_fd_pr__nfet_01v8_lvt"
NFET_SVT = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# (W um per finger, L um) per cell and device role, from docs/sizing.md (0.4 V study):
# the lvt nfet and the svt pfet are the balanced pair at 0.4 V; longer L on the nfet
# (and slightly on the pfet) buys variability and leakage where the delay allows.
SIZE = {
    "inv_1": {"n": (0.65, 0.5), "p": (1.0, 0.2)},
    "inv_2": {"n": (0.65, 0.35), "p": (1.0, 0.2)},
    "nand2_1": {"n": (0.65, 0.35), "p": (1.0, 0.21)},
    "nor2_1": {"n": (0.65, 0.35), "p": (1.0, 0.2)},
    "a21oi_1": {"n": (0.65, 0.3), "p": (1.0, 0.21)},
    "schmitt_1": {"n": (0.65, 0.3), "p": (1.0, 0.2)},
    "buf_1": {"n": (0.65, 0.35), "p": (1.0, 0.2)},
    "buf_2": {"n": (0.65, 0.3), "p": (1.0, 0.2)},
    "buf_4": {"n": (0.65, 0.3), "p": (1.0, 0.2)},
    "tiehi_1": {"n": (0.42, 0.15), "p": (1.0, 0.15)},
    "tielo_1": {"n": (0.65, 0.35), "p": (0.42, 0.15)},
}
_cell = "inv_1"   # the cell whose sizes n()/p() use; set by sized()


def sized(key: str):
    global _cell
    _cell = key


def n(net: str, **kw) -> G:
    w, l = SIZE[_cell]["n"]
    return G(net, w_um=w, l_um=l, device=kw.pop("device", NFET), **kw)


def p(net: str, **kw) -> G:
    w, l = SIZE[_cell]["p"]
    return G(net, w_um=w, l_um=l, device=PFET, **kw)


sized("inv_1")
inv_1 = Cell(
    "inv", 1,
    n=["VGND", n("A"), "Y"],
    p=["VPWR", p("A"), "Y"],
    inputs=["A"], outputs=["Y"],
    routes=[Route("Y", [("n", 2), ("p", 2)])],
    pad_reach={1: [0]},
)

# two fingers sharing the rail column; the A pads are bridged in li1 over it
sized("inv_2")
inv_2 = Cell(
    "inv", 2,
    n=["Y", n("A"), "VGND", n("A"), "Y"],
    p=["Y", p("A"), "VPWR", p("A"), "Y"],
    inputs=["A"], outputs=["Y"],
    routes=[Route("Y", [("n", 0), ("p", 0), ("n", 4), ("p", 4)], track_um="n")],
    pad_reach={1: [2, 3]},
)

sized("nand2_1")
nand2_1 = Cell(
    "nand2", 1,
    n=["Y", n("A"), D("n1", contact=False), n("B"), "VGND"],
    p=["VPWR", p("A"), "Y", p("B"), "VPWR"],
    inputs=["A", "B"], outputs=["Y"],
    routes=[Route("Y", [("n", 0), ("p", 2)], track_um="n")],
    pad_reach={1: [0], 3: [4]},
)

sized("nor2_1")
nor2_1 = Cell(
    "nor2", 1,
    n=["VGND", n("A"), "Y", n("B"), "VGND"],
    p=["VPWR", p("A"), D("n1", contact=False), p("B"), "Y"],
    inputs=["A", "B"], outputs=["Y"],
    routes=[Route("Y", [("n", 2), ("p", 4)], track_um="p")],
    pad_reach={1: [0], 3: [4]},
)

# Y = !((A1 & A2) | B1): n: A2-A1 in series beside B1; p: (A1 || A2) in series with B1
sized("a21oi_1")
a21oi_1 = Cell(
    "a21oi", 1,
    n=["VGND", n("A2", pad_dx_um=-0.13), D("n1", contact=False), n("A1"), "Y", n("B1"), "VGND"],
    p=["n2", p("A2"), "VPWR", p("A1"), "n2", p("B1"), "Y"],
    inputs=["A1", "A2", "B1"], outputs=["Y"],
    routes=[Route("Y", [("n", 4), ("p", 6)], track_um="p-1"),
            Route("n2", [("p", 0), ("p", 4)], track_um="p")],
    pad_reach={1: [0], 3: [2], 5: [6]},
)

# 6T Schmitt inverter: MN1/MN2 and MP1/MP2 stacks in the middle; the feedback devices
# (MP3: np to VGND, MN3: nn to VPWR, gates on Y) sit at the two ends on their own row only,
# so their rail ties run in li1 straight through the empty other row to the rail. nn and the
# left Y branch cross the output on met2 (signal nets only: no via on a rail, where the
# power grid drops its own via stacks).
sized("schmitt_1")
schmitt_1 = Cell(
    "schmitt", 1,
    n=[None, None, None, None, "VGND", n("A"), "nn", n("A"), D("Y", extra_um=0.02),
       BREAK, "nn", n("Y", pad_dx_um=-0.13), "VPWR"],
    p=["VGND", p("Y", pad_dx_um=0.13), "np", BREAK, "VPWR", p("A"), "np", p("A"),
       D("Y", extra_um=0.02), None, None, None, None],
    inputs=["A"], outputs=["Y"],
    routes=[Route("Y", [("n", 8), ("p", 8), ("g", 11)], track_um="g"),
            Route("Y", [("g", 1), ("p", 8)], track_um="p", layer="met2"),
            Route("np", [("p", 2), ("p", 6)], track_um="p"),
            Route("nn", [("n", 6), ("n", 10)], track_um="n", layer="met2")],
    pad_reach={5: [6, 7]},
)


def buf(drive: int) -> Cell:
    """Input inverter (1 finger) | output inverter (drive fingers), a break between them;
    nA reaches the output gates through an mcon on the first output column's channel."""
    sized(f"buf_{drive}")
    nr = ["VGND", n("A"), "nA", BREAK]
    pr = ["VPWR", p("A"), "nA", BREAK]
    out = len(nr)
    rails = ["VGND" if i % 2 == 0 else "X" for i in range(drive + 1)]
    nr += [rails[0]]
    pr += ["VPWR" if rails[0] == "VGND" else "X"]
    for r in rails[1:]:
        nr += [n("nA"), r]
        pr += [p("nA"), "VPWR" if r == "VGND" else "X"]
    xs = [k for k, it in enumerate(nr) if it == "X"]
    gates = [k for k in range(out + 1, len(nr), 2)]
    routes = [Route("nA", [("n", 2), ("p", 2), ("g", gates[0], out)], track_um="g"),
              Route("X", [(r, k) for k in xs for r in "np"],
                    track_um=None if len(xs) == 1 else "p")]
    reach = {1: [0]}
    if len(gates) > 1:
        reach[gates[0]] = list(range(gates[0] + 1, gates[-1] + 1))
    return Cell("buf", drive, nr, pr, inputs=["A"], outputs=["X"], routes=routes, pad_reach=reach)


# Ties: a diode-connected device holds the other device's gate at its rail; the output is
# a device terminal, never a wire to the rail.
sized("tiehi_1")
# two output fingers: at ss -40 C one 1 um pfet droops 1.05 mV under the 1 pA load
tiehi_1 = Cell(
    "tiehi", 1,
    n=[None, None, "VGND", n("tn"), "tn"],
    p=["HI", p("tn"), "VPWR", p("tn"), "HI"],
    outputs=["HI"],
    routes=[Route("tn", [("n", 4), ("g", 3, 4)]),
            Route("HI", [("p", 0), ("p", 4)], track_um="p")],
    pad_reach={1: [2, 3]},
)
sized("tielo_1")
tielo_1 = Cell(
    "tielo", 1,
    n=["VGND", n("tp"), "LO"],
    p=["VPWR", p("tp"), "tp"],
    outputs=["LO"],
    routes=[Route("tp", [("p", 2), ("g", 1, 2)])],
)
