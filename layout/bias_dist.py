#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_dist.py    layout of the bias generators and range decode
# ----------------------------------------------------------------------------

import kit
from kit import (SHARED, SIDE, STRIP, Device, box, dummy, label, place_from,
                 res_unit, row_width, square, tie, Tracks)


# The lines and the chopper phases leave on the bottom edge at the x of
# ota_core's left trunks, so each strap is one straight metal-3 segment.
# VSS, VDD and IREF reach the top edge at the x of bias_ref's ports, and
# FAST, MID and CHOP at the right end, clear of bias_ref.
BOTTOM = ["VSS", "VDD", "ENM", "ENMB", "ENF", "ENFB", "CH", "CHB", "VBN", "VBP",
          "VCN", "VCP"]
TOP = ["VSS", "VDD", "FAST", "MID", "CHOP"]

# bias_ref takes IREF at the x of VCP's trunk, so IREF runs one pitch to
# the right and steps back over the top rail, above VCP's last track.
IREF_X = 10.3
IREF_TOP_X = 9.5

# the link carries no current, so its length matters little
LINK_LENGTH = 2.0

routing = Tracks(TOP, bottom=BOTTOM)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def nmos_units():
    def unit(name, drain):
        return Device(name, "n", 3, 12, 1, drain, "VBN", "VSS", "VDD")
    edge = dummy("n", 3, 12, 1, "VSS", SIDE)
    return [edge, unit("xnref_a", "IREF"), unit("xnbp_a", "VBP"),
            unit("xnref_b", "IREF"), unit("xncp", "VCP"), unit("xnref_c", "IREF"),
            unit("xnbp_b", "VBP"), unit("xnref_d", "IREF"), edge]


def pmos_units():
    def unit(name, drain):
        return Device(name, "p", 4, 2, 1, drain, "VBP", "VDD", "VSS")
    edge = dummy("p", 4, 2, 1, "VDD", SIDE)
    return [edge, unit("xpbp_a", "VBP"), unit("xpcn", "VCN"), unit("xpbp_b", "VBP"), edge]


def nmos_stack():
    return [Device("xncn", "n", 4, 0.5, 1, "VCN", "VCN", "NSTACK"),
            Device("xnsn", "n", 0.75, 20, 1, "NSTACK", "VCN", "VSS")]


def pmos_stack():
    return [Device("xpcp", "p", 4, 0.5, 1, "VCP", "VCP", "PSTACK"),
            Device("xpsp", "p", 1, 16, 1, "PSTACK", "VCP", "VDD")]


def nmos_decode():
    def gate(name, drain, gate):
        return Device(name, "n", 0.42, 0.15, 1, drain, gate, "VSS")
    return [gate("xinvfn", "ENFB", "FAST"), gate("xbuffn", "ENF", "ENFB"),
            gate("xnormfn", "ENMB", "FAST"), gate("xnormmn", "ENMB", "MID"),
            gate("xbufmn", "ENM", "ENMB"),
            gate("xchinvn", "CHB", "CHOP"), gate("xchbufn", "CH", "CHB")]


def nmos_line():
    caps = [Device(f"xcvbn_{k}", "n", 10, 18, 1, "VSS", "VBN", "VSS") for k in "abcd"]
    return caps + [Device("xdvbn_m", "n", 9, 12, 1, "ENMB", "VBN", "ENMB"),
                   Device("xdvbn_f", "n", 12, 12, 1, "ENFB", "VBN", "ENFB")]


def pmos_line():
    caps = [Device(f"xcvbp_{k}", "p", 10, 15.5, 1, "VDD", "VBP", "VDD") for k in "abcd"]
    return caps + [Device("xdvbp_m", "p", 14, 2, 2, "ENM", "VBP", "ENM"),
                   Device("xdvbp_f", "p", 20, 2, 2, "ENF", "VBP", "ENF")]


class Stack(Device):
    """The NOR's series PMOS pair on one diffusion, xnormfp at VDD and
    xnormmp at ENMB; norm is the bare strip between the gates."""

    def __init__(self):
        super().__init__("xnorm", "p", 1.68, 0.15, 1, "ENMB", "FAST", "VDD", "MID")
        self.switch_l = 0.15
        self.height = 2 * STRIP + SHARED + 2 * 0.15

    # Five contacts put the strips' li 0.005 past a 1.68 um diffusion,
    # 0.165 from the gate pads, so the pads move out by 0.01 here.
    pad = kit.PAD_TO_DIFF + 0.01


def pmos_decode():
    return [Device("xinvfp", "p", 0.84, 0.15, 1, "ENFB", "FAST", "VDD"),
            Device("xbuffp", "p", 0.84, 0.15, 1, "ENF", "ENFB", "VDD"),
            Stack(),
            Device("xbufmp", "p", 0.84, 0.15, 1, "ENM", "ENMB", "VDD"),
            Device("xchinvp", "p", 0.84, 0.15, 1, "CHB", "CHOP", "VDD"),
            Device("xchbufp", "p", 0.84, 0.15, 1, "CH", "CHB", "VDD")]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def draw_link(x, y):
    """The IREF to VBN link, each head on a track to its own trunk."""
    vbn, iref = res_unit(x, y, LINK_LENGTH)
    routing.zone([("VBN", *vbn)], vbn[1], +1)
    routing.zone([("IREF", *iref)], iref[1], +1)


def band(groups, y, net, rail):
    """Place groups of devices from (x, y), tie the pins of net to the rail
    below and run the rest to one zone of tracks just above the generator
    units. The tall stack devices reach up through the zone, and their
    upper pins come down to it. Returns the top of the band."""
    pins = []
    for devices, x in groups:
        pins += place_from(devices, x, y)
    units = groups[0][0]
    unit_height = max(d.height for d in units)
    last = routing.zone(tie(pins, net, rail), y + unit_height + 0.6, +1)
    tallest = max(d.height for devices, _ in groups for d in devices)
    return max(last, y + tallest) + 0.8


def draw():
    routing.trunks(BOTTOM, 0.7)
    routing.trunks(["IREF"], IREF_X)

    units_n, stack_n, decode_n = nmos_units(), nmos_stack(), nmos_decode()
    units_p, stack_p, decode_p = pmos_units(), pmos_stack(), pmos_decode()
    line_n, line_p = nmos_line(), pmos_line()
    x0 = IREF_X + 2.4
    x_stack = x0 + max(row_width(units_n), row_width(units_p)) + 1.0
    x_decode = x_stack + max(row_width(stack_n), row_width(stack_p)) + 2.0
    x_line = x_decode + max(row_width(decode_n), row_width(decode_p)) + 2.0
    x1 = x_line + max(row_width(line_n), row_width(line_p)) + 0.3
    routing.trunks(["FAST", "MID", "CHOP"], x1 + 1.2)

    # NMOS: link, generator units, VCN stack, decode, VBN charge
    y = 0.5
    routing.rail("VSS", x0, x1, y)
    draw_link(IREF_X + 0.9, y + 2.0)
    groups = [(units_n, x0), (stack_n, x_stack), (decode_n, x_decode), (line_n, x_line)]
    y = band(groups, y + 1.3, "VSS", y)
    routing.rail("VSS", x0, x1, y)

    # PMOS in one well: generator units, VCP stack, decode, VBP charge
    well0 = y + 0.8
    y = well0 + 0.3
    routing.rail("VDD", x0, x1, y)
    groups = [(units_p, x0), (stack_p, x_stack), (decode_p, x_decode), (line_p, x_line)]
    y = band(groups, y + 1.3, "VDD", y)
    routing.rail("VDD", x0, x1, y)
    well1 = y + 0.8
    box("nwell", x0 - 0.8, well0, x1 + 0.8, well1)

    # IREF over the top rail to bias_ref's port
    y_step = y + 0.25
    routing.tracks.append([y_step, "IREF", [IREF_TOP_X]])
    square("via2", IREF_TOP_X, y_step, 0.2)
    top = well1 + 0.5
    box("met3", IREF_TOP_X - 0.2, y_step - 0.25, IREF_TOP_X + 0.2, top)
    label("met3", "IREF", IREF_TOP_X, top - 0.3)

    routing.draw_tracks()
    routing.draw_trunks(top)


def main():
    kit.start("bias_dist")
    kit.main("bias_dist", draw, "layout/bias_dist.py")


if __name__ == "__main__":
    main()
