"""fx_nobody_1: fx_inv_1 without its body labels (no VPB on nwell, no VNB on the substrate),
as some hand-drawn cells come. The retargeter must refuse it in one line naming the missing
label (the body nets have no pin names, and the target frame would add them)."""
from . import fx_inv_1
from .common import NSVT, PHVT

NAME = "fx_nobody_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["no VPB/VNB body labels (refused, naming the label)"]
REFUSED = "no VPB label"


def draw(lib):
    return fx_inv_1.draw(lib, NAME, body_labels=False)
