#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_core.py    layout of the navy_slice amplifier core
# ----------------------------------------------------------------------------

import kit
from kit import (PITCH, SIDE, Device, box, dummy, label, mim, nets_of,
                 place, row_width, square, tap_strip, Tracks)


LEFT = ["VSS", "VDD", "ENM", "ENMB", "ENF", "ENFB", "VBN", "VBP", "VCN", "VCP", "INP"]
RIGHT = ["INN", "FOLDP", "FOLDN", "TAIL", "MIRD", "RZG", "OUT1", "OUT"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBN", "VCP", "VCN",
         "ENM", "ENMB", "ENF", "ENFB"]

# INP and INN run as mirror images: each track reaches across to the
# other's trunk, so both see the same length and the same crossings.
MIRRORED = {"INP": "INN", "INN": "INP"}

routing = Tracks(PORTS, MIRRORED)


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

ORDER = [6, 4, 2, 0, 1, 3, 5, 7]    # slice 0 nearest the middle


def enable(kind, k):
    """Switch gate of slice k: on for slice 0, then the medium and fast groups."""
    if k == 0:
        return "VDD" if kind == "n" else "VSS"
    group = "ENM" if k <= 3 else "ENF"
    return group if kind == "n" else group + "B"


def sink_rows():
    def sink(side, k, unit):
        return Device("xsink%s%d%s" % (side, k, unit), "n", 3, 12, 1,
                      "FOLD" + side.upper(), "VBN", "VSS", enable("n", k))
    edge = dummy("n", 3, 12, 1, "VSS", SIDE)
    lower, upper = [edge], [edge]
    for k in ORDER:
        lower += [sink("p", k, "a"), sink("n", k, "a")]
        upper += [sink("n", k, "b"), sink("p", k, "b")]
    return lower + [edge], upper + [edge]


def nmos_row():
    return [
        Device("xrdrv", "n", 7, 0.5, 1, "RDRV", "RDRV", "VSS"),
        Device("xrzrep", "n", 4, 0.5, 1, "RZG", "RZG", "RDRV"),
        Device("xdrv", "n", 7, 0.5, 3, "OUT", "OUT1", "VSS"),
        Device("xcasnp", "n", 8, 0.5, 1, "OUT1", "VCN", "FOLDP"),
        Device("xcasnn", "n", 8, 0.5, 1, "MIRD", "VCN", "FOLDN"),
        # last in the row, so CZ to the Miller capacitor stays short
        Device("xrz", "n", 1.5, 0.5, 1, "OUT1", "RZG", "CZ"),
    ]


def pair_rows():
    def group(side, index):
        return Device("xin%s%d" % (side, index), "p", 7.5, 0.25, 4,
                      "FOLD" + side.upper(), "IN" + side.upper(), "TAIL")
    edge = dummy("p", 7.5, 0.25, 4, "TAIL")
    lower = [edge, group("p", 0), group("n", 0), group("n", 1), group("p", 1), edge]
    upper = [edge, group("n", 2), group("p", 2), group("p", 3), group("n", 3), edge]
    return lower, upper


def source_unit(name, k, drain):
    return Device(name, "p", 4, 2, 1, drain, "VBP", "VDD", enable("p", k))


def tail_rows():
    def tail(k, unit):
        return source_unit("xtail%d%s" % (k, unit), k, "TAIL")

    def replica(k):
        return source_unit("xrsrc%d" % k, k, "RZG")
    edge = dummy("p", 4, 2, 1, "VDD", SIDE)
    lower = [edge, replica(1), replica(3)] + [tail(k, "a") for k in ORDER]
    upper = [edge, replica(2), replica(4)] + [tail(k, "b") for k in ORDER]
    return (lower + [replica(5), replica(7), edge],
            upper + [replica(6), replica(0), edge])


def source_rows():
    def unit(k):
        return source_unit("xsrc%d" % k, k, "OUT")
    edge = dummy("p", 4, 2, 1, "VDD", SIDE)
    lower = [edge, unit(6), unit(2)] + [unit(k) for k in ORDER] + [unit(3), unit(7), edge]
    upper = [edge, unit(4), unit(0)] + [unit(k) for k in ORDER] + [unit(1), unit(5), edge]
    return lower, upper


def pmos_row():
    row = [dummy("p", 1.5, 6, 1, "VDD", SIDE)]
    for i, k in enumerate(ORDER):
        pair = [("p", "MIRP"), ("n", "MIRN")]
        for side, drain in (pair if i % 2 == 0 else pair[::-1]):
            row.append(Device("xmir%s%d" % (side, k), "p", 1.5, 6, 1, drain,
                              "MIRD", "VDD", enable("p", k)))
    return row + [
        dummy("p", 1.5, 6, 1, "VDD"),
        Device("xcaspp", "p", 8, 0.5, 1, "OUT1", "VCP", "MIRP"),
        Device("xcaspn", "p", 8, 0.5, 1, "MIRD", "VCP", "MIRN"),
    ]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def double_row(lower, upper, x_center, y):
    """Two half-rows facing each other across their two track zones."""
    pins = place(lower, x_center, y)
    last = routing.zone(pins, y + max(d.height for d in lower) + 0.6, +1)
    first = last + PITCH * len(nets_of(upper))
    y_upper = first + 0.6
    routing.zone(place(upper, x_center, y_upper, flip=True), first, -1)
    return y_upper + max(d.height for d in upper)


def single_row(devices, x_center, y):
    pins = place(devices, x_center, y)
    return routing.zone(pins, y + max(d.height for d in devices) + 0.6, +1)


def draw():
    trunk_x = routing.trunk_x
    routing.trunks(LEFT, 0.7)
    sinks, nmos, pair = sink_rows(), nmos_row(), pair_rows()
    tails, sources, pmos = tail_rows(), source_rows(), pmos_row()
    width = max(row_width(r) for r in [*sinks, nmos, *pair, *tails, *sources, pmos])
    x0 = trunk_x[LEFT[-1]] + 1.2
    x1 = x0 + width + 1.2
    middle = (x0 + x1) / 2
    routing.trunks(RIGHT, x1 + 1.2)

    # NMOS: sinks, then cascodes, driver and Rz
    y = 0.5
    routing.rail("VSS", x0, x1, y)
    y = double_row(*sinks, middle, y + 1.3)
    routing.rail("VSS", x0, x1, y + 0.8)
    y = single_row(nmos, middle, y + 2.1)
    routing.rail("VSS", x0, x1, y + 0.8)

    # Input pair in its own well on TAIL, inside an n-tap ring. The two
    # half-rows sit back to back with their track zones outside the well,
    # because the well's junction to the substrate loads TAIL; the ring's
    # long sides are local interconnect alone where the risers cross them.
    lower, upper = pair
    half = row_width(lower) / 2 + 0.8
    left, right = middle - half, middle + half
    top = y + 2.1 + (len(nets_of(lower)) - 1) * PITCH
    ring0 = top + 0.6
    y_lower = ring0 + 1.3
    y_upper = y_lower + max(d.height for d in lower) + 1.0
    ring1 = y_upper + max(d.height for d in upper) + 0.8
    box("nwell", left - 0.8, ring0 - 0.3, right + 0.8, ring1 + 0.8)
    tap_strip("n", left - 0.5, ring0, right + 0.5, ring0 + 0.5, metal=False)
    tap_strip("n", left - 0.5, ring1, right + 0.5, ring1 + 0.5, metal=False)
    tap_strip("n", left - 0.5, ring0 + 0.5, left, ring1)
    tap_strip("n", right, ring0 + 0.5, right + 0.5, ring1)
    ring = [("TAIL", right + 0.25, ring0 + 0.25), ("TAIL", right + 0.25, ring1 + 0.25)]
    routing.zone(place(lower, middle, y_lower) + ring[:1], top, -1)
    y = routing.zone(place(upper, middle, y_upper) + ring[1:], ring1 + 1.1, +1)

    # PMOS: mirror and cascodes nearest the NMOS cascodes, so OUT1 and MIRD
    # stay short; then output sources, then tail and replica sources
    well2 = y + 1.6
    y = well2 + 0.3
    routing.rail("VDD", x0, x1, y)
    y = single_row(pmos, middle, y + 1.3) + 0.8
    for rows in (sources, tails):
        routing.rail("VDD", x0, x1, y)
        y = double_row(*rows, middle, y + 1.3) + 0.8
    routing.rail("VDD", x0, x1, y)
    well3 = y + 0.8
    box("nwell", x0 - 0.8, well2, x1 + 0.8, well3)

    # Miller capacitor beside the arrays, bottom plate on CZ, top on OUT
    y_cz = next(t[0] for t in routing.tracks if t[1] == "CZ")
    x_cc = trunk_x[RIGHT[-1]] + 2.6
    side = 18.5
    mim(x_cc, y_cz - 2.0, side)
    box("met3", x_cc - 1.0, y_cz - 0.25, x_cc, y_cz + 0.25)
    square("via2", x_cc - 0.7, y_cz, 0.2)
    for t in routing.tracks:
        if t[1] == "CZ":
            t[2].append(x_cc - 0.7)
    y_out = y_cz + side / 2
    box("met4", trunk_x["OUT"] - 0.25, y_out - 0.25, x_cc + 1.0, y_out + 0.25)
    square("via3", trunk_x["OUT"], y_out, 0.2)
    routing.trunk_y["OUT"].append(y_out)

    # The gain bench reads tail unit 0a's own Vsd, and that node has no
    # unique match in LVS, so it is named by a label on its shared strip,
    # with the schematic's name.
    probe = next(d for d in tails[0] if d.name == "xtail0a")
    label("diff", "TAIL_UNIT", *probe.shared)

    routing.draw_tracks()
    routing.draw_trunks(well3 + 0.5)


def main():
    kit.start("ota_core")
    kit.main("ota_core", draw, "layout/ota_core.py")


if __name__ == "__main__":
    main()
