#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# navy_slice.py    macro floorplan and straps of navy_slice
# ----------------------------------------------------------------------------

import klayout.db as db

import kit
from kit import box, label, square

BLOCKS = ["ota_core", "fb_string", "bias_dist", "bias_ref"]

GAP = 0.8               # between abutting blocks
SIDE_GAP = 3.3          # core to string, room for the FB and OUT risers
TRACK = 0.8             # metal-2 pitch in the channel above the core
WIRE2 = 0.3
WIRE3 = 0.4

# Channel tracks above the core, bottom up. VSS runs between FB and OUT
# as a shield.
CHANNEL = ["INP", "VDD", "FB", "VSS", "OUT", "REF"]


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def read_block(name):
    kit.layout.read("build/gds/%s.gds" % name)
    return kit.layout.cell(name)


class Ports(dict):
    """Port labels of a block on metal 3, at their place in the macro. A
    port labelled on two edges is found by low() or high()."""

    def __init__(self, block, trans):
        super().__init__()
        layer = kit.layout.layer(*kit.LAYERS["met3_label"])
        for shape in block.shapes(layer).each():
            if shape.is_text():
                point = trans * db.DPoint(shape.text.x * kit.layout.dbu, shape.text.y * kit.layout.dbu)
                self.setdefault(shape.text.string, []).append((point.x, point.y))

    def low(self, net):
        return min(self[net], key=lambda point: point[1])

    def high(self, net):
        return max(self[net], key=lambda point: point[1])


def place(block, trans):
    kit.cell.insert(db.DCellInstArray(block.cell_index(), trans))
    return trans * block.dbbox(), Ports(block, trans)


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

def vertical(x, y0, y1):
    box("met3", x - WIRE3 / 2, min(y0, y1) - 0.25, x + WIRE3 / 2, max(y0, y1) + 0.25)


def horizontal(y, x0, x1, layer="met2"):
    width = WIRE2 if layer == "met2" else 0.3
    box(layer, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def via(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.4)
    square("met3", x, y, 0.5)


def aligned(net, x_below, x_above):
    """The straight straps need each block's stub right over the other's."""
    if abs(x_below - x_above) > 1e-3:
        raise SystemExit(f"navy_slice.py: {net} stubs at x = {x_below:g} and {x_above:g} um do not line up")


def riser(x, y_from, y_track):
    """Metal-3 riser from a block's port up or down to a channel track."""
    vertical(x, y_from, y_track)
    via(x, y_track)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core sits at the origin with the string beside it, mirrored so that
# its OUT and FB ports face the core's INN and OUT trunks across the top
# corner. bias_dist sits above the core with its lines and chopper phases
# on the core's trunks, and bias_ref above bias_dist with IREF, VDD and VSS
# on its trunks, so those straps are straight metal-3 segments. Everything
# else meets in a channel of metal-2 tracks between the core and the bias
# blocks, and leaves at the macro's edge.

def draw():
    core, string, dist, ref = (read_block(name) for name in BLOCKS)
    kit.start("navy_slice")

    core_box, core_ports = place(core, db.DTrans())
    string_x = core_box.right + SIDE_GAP
    string_box, string_ports = place(
        string, db.DTrans(db.DTrans.M0, db.DVector(string_x, core_box.top)))
    track = {net: core_box.top + TRACK * (k + 1) for k, net in enumerate(CHANNEL)}
    dist_y = track[CHANNEL[-1]] + TRACK + 0.6
    dist_box, dist_ports = place(dist, db.DTrans(db.DVector(0, dist_y)))
    ref_box, ref_ports = place(ref, db.DTrans(db.DVector(0, dist_box.top + GAP)))
    left = 0.0
    right = string_box.right
    top = max(ref_box.top, dist_box.top)

    # lines, enables and chopper phases, core up to bias_dist
    for net in ["VSS", "VDD", "ENM", "ENMB", "ENF", "ENFB", "CH", "CHB", "VBN", "VBP",
                "VCN", "VCP"]:
        x, y = core_ports.high(net)
        aligned(net, x, dist_ports.low(net)[0])
        vertical(x, y, dist_ports.low(net)[1])

    # reference current and supplies, bias_dist up to bias_ref
    for net in ["VSS", "VDD", "IREF"]:
        x, y = ref_ports.low(net)
        aligned(net, x, dist_ports.high(net)[0])
        vertical(x, dist_ports.high(net)[1], y)

    # input and supplies to the left edge
    for net in ["INP", "VDD", "VSS"]:
        x, y = core_ports.high(net)
        riser(x, y, track[net])
        horizontal(track[net], left + 0.2, x)
        label("met2", net, left + 0.2, track[net])

    # feedback node: core INN across to the string's FB, outside its OUT riser
    x_fb = string_x - 2.6
    x_out = string_x - 1.2
    x, y = core_ports.high("INN")
    riser(x, y, track["FB"])
    horizontal(track["FB"], x, x_fb)
    riser(x_fb, string_ports.high("FB")[1], track["FB"])
    horizontal(string_ports.high("FB")[1], x_fb, string_x + 0.5, "met3")

    # output: core OUT to the string's OUT and on to the right edge
    x, y = core_ports.high("OUT")
    riser(x, y, track["OUT"])
    horizontal(track["OUT"], x, right - 0.2)
    riser(x_out, string_ports.high("OUT")[1], track["OUT"])
    box("met3", x_out, string_ports.high("OUT")[1] - 0.25, string_x + 0.5, string_ports.high("OUT")[1] + 0.25)
    label("met2", "OUT", right - 0.2, track["OUT"])

    # string ground onto the shield track, REF to the right edge
    x, y = string_ports.high("VSS")
    riser(x, y, track["VSS"])
    x, y = string_ports.high("REF")
    riser(x, y, track["REF"])
    horizontal(track["REF"], x, right - 0.2)
    label("met2", "REF", right - 0.2, track["REF"])

    # range and chopper pins straight up to the top edge
    for net in ["FAST", "MID", "CHOP"]:
        x, y = dist_ports.high(net)
        vertical(x, y, top - 0.25)
        label("met3", net, x, top - 0.3)


if __name__ == "__main__":
    kit.main("navy_slice", draw, "layout/navy_slice.py")
