#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_core.py    layout of the navy_slice amplifier core
# ----------------------------------------------------------------------------

import kit
from kit import (PITCH, RISER, SIDE, Device, box, dummy, label, mim, nets_of,
                 place, place_from, row_width, square, tap_strip, tie, Tracks)


# CH and CHB switch at every CHOP flip, so they run with the enables, and
# INP's neighbour is the quiet VCP. Next to INP, CHB put 7.5 fF on it.
LEFT = ["VSS", "VDD", "ENM", "ENMB", "ENF", "ENFB", "CH", "CHB", "VBN", "VBP", "VCN", "VCP", "INP"]
RIGHT = ["INN", "TAIL", "MIRD", "RZG", "OUT1", "OUT"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBN", "VCP", "VCN",
         "ENM", "ENMB", "ENF", "ENFB", "CH", "CHB"]

# The chopped nodes rise on metal-3 verticals inside the block, each P net
# and its N net as mirror images about the pair's axis. The drains' and
# sinks' verticals stand where their tracks already run, at these offsets,
# so they add no metal 2. The gates' verticals stand just outside the
# pair's well, and each gate track reaches across to the other's vertical,
# so both see the same length and the same crossings.
VERTICALS = {"DRP": 6.0, "SKP": 6.8}
MIRRORED = {"GTP": "GTN", "GTN": "GTP"}

routing = Tracks(PORTS, MIRRORED)


# ----------------------------------------------------------------------------
# Choppers
# ----------------------------------------------------------------------------
# drain, gate and source as in fc_stage; the gate switches are NMOS of
# 1/0.15, the others 2/0.15

CHOPPER = {
    "xchgpp": ("GTP",   "CHB", "INP"),
    "xchgnn": ("GTN",   "CHB", "INN"),
    "xchgpn": ("GTP",   "CH",  "INN"),
    "xchgnp": ("GTN",   "CH",  "INP"),
    "xchdpp": ("FOLDP", "CHB", "DRP"),
    "xchdnn": ("FOLDN", "CHB", "DRN"),
    "xchdpn": ("FOLDN", "CH",  "DRP"),
    "xchdnp": ("FOLDP", "CH",  "DRN"),
    "xchspp": ("FOLDP", "CHB", "SKP"),
    "xchsnn": ("FOLDN", "CHB", "SKN"),
    "xchspn": ("FOLDN", "CH",  "SKP"),
    "xchsnp": ("FOLDP", "CH",  "SKN"),
    "xchmpp": ("MIRP",  "CH",  "MRP"),
    "xchmnn": ("MIRN",  "CH",  "MRN"),
    "xchmpn": ("MIRN",  "CHB", "MRP"),
    "xchmnp": ("MIRP",  "CHB", "MRN"),
}


class Switch(Device):
    """A chopper switch. At W of 1 or 2 um the strips' li ends up to
    0.015 um past the diffusion, 0.155 um from the gate pad, so the pad
    moves out by 0.02 um."""

    pad = kit.PAD_TO_DIFF + 0.02


def switches(names, node_left=False):
    """Chopper switches by name. The drain, the node that a chopper
    serves, is the right strip, or with node_left the left one."""
    row = []
    for name in names:
        drain, gate, source = CHOPPER[name]
        kind = "p" if name.startswith("xchm") else "n"
        w = 1 if name.startswith("xchg") else 2
        if node_left:
            drain, source = source, drain
        row.append(Switch(name, kind, w, 0.15, 1, drain, gate, source))
    return row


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
                      "SK" + side.upper(), "VBN", "VSS", enable("n", k))
    edge = dummy("n", 3, 12, 1, "VSS", SIDE)
    lower, upper = [edge], [edge]
    for k in ORDER:
        lower += [sink("p", k, "a"), sink("n", k, "a")]
        upper += [sink("n", k, "b"), sink("p", k, "b")]
    return lower + [edge], upper + [edge]


def nmos_row():
    # Each cascode's source is its left strip, so the four switches on
    # FOLDP sit left of xcasnp with FOLDP on their right strip, and the
    # four on FOLDN right of xcasnn with FOLDN on their left strip.
    return [
        *switches(["xchsnp", "xchspp", "xchdnp", "xchdpp"]),
        Device("xcasnp", "n", 8, 0.5, 1, "OUT1", "VCN", "FOLDP"),
        Device("xcasnn", "n", 8, 0.5, 1, "MIRD", "VCN", "FOLDN"),
        *switches(["xchdnn", "xchdpn", "xchsnn", "xchspn"], node_left=True),
        # last in the row, so CZ to the Miller capacitor stays short
        Device("xrz", "n", 1.5, 0.5, 1, "OUT1", "RZG", "CZ"),
    ]


# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
# Sizes as in cs_stage: (W, L, fingers)

DRIVER        = (0.875, 0.5, 3)
REPLICA       = (0.875, 0.5, 1)
DRIVER_DUMMY  = (0.875, 0.5, 1)
RZ_REPLICA    = (4, 0.5, 1)
CLAMP         = (0.5, 4, 1)
CLAMP_REPLICA = (8, 0.5, 16)
CLAMP_SOURCE  = (0.5, 20, 1)


class Unit(Device):
    """A driver or replica unit with its drain switch, or a charge dummy.
    At 0.875 um a strip has no room for two risers side by side, so the VSS
    strips and the switch's drain take their contacts at the left edge and
    the inner drain strips theirs at the right. A dummy's source and drain
    share one riser at the left edge."""

    def contact_x(self, term, x0, x1):
        return x1 - 0.19 if term == "i" else x0 + 0.19


class SideSource(Device):
    """A device too narrow for two risers, whose source contact sits on
    local interconnect just right of the diffusion."""

    def contact_x(self, term, x0, x1):
        return x1 + 0.35 if term == "s" else super().contact_x(term, x0, x1)


def charge_dummy(prefix, kind, size, gate, k):
    """Dummy of slice k whose channel lies on its group's complementary
    enable. Slice 0 never switches, so its place holds an off filler of the
    same size, all terminals on the rail, which keeps the row mirrored."""
    w, l, nf = size
    channel = enable("p" if kind == "n" else "n", k)
    if k == 0:
        return Unit("dummy", kind, w, l, nf, channel, channel, channel)
    group = "m" if k <= 3 else "f"
    return Unit("%s%s%d" % (prefix, group, k), kind, w, l, nf, channel, gate, channel)


def drive_row():
    """Driver and replica units slice by slice, mirrored about slice 0, with
    a dummy unit at each end. Each driver unit has its replica unit on the
    outer side and its OUT1 charge dummy on the inner side."""
    def driver(k):
        w, l, nf = DRIVER
        return Unit("xdrv%d" % k, "n", w, l, nf, "OUT", "OUT1", "VSS", enable("n", k))

    def replica(k):
        w, l, nf = REPLICA
        return Unit("xrdrv%d" % k, "n", w, l, nf, "RDRV", "RDRV", "VSS", enable("n", k))
    w, l, nf = DRIVER
    edge = Unit("dummy", "n", w, l, nf, "VSS", "VSS", "VSS", "VSS", inner="VSS")
    row = [edge]
    for i, k in enumerate(ORDER):
        slot = [charge_dummy("xdrvd", "n", DRIVER_DUMMY, "OUT1", k), driver(k), replica(k)]
        row += slot[::-1] if i < len(ORDER) / 2 else slot
    return row + [edge]


def clamp_devices():
    """The clamp, its replica array and its source, left to right."""
    w, l, nf = CLAMP
    clamp = SideSource("xclamp", "n", w, l, nf, "VDD", "CLG", "OUT1", right=0.6)
    w, l, nf = CLAMP_REPLICA
    replica = Device("xclrep", "n", w, l, nf, "CLG", "CLG", "RDRV")
    w, l, nf = CLAMP_SOURCE
    source = Device("xclsrc", "p", w, l, nf, "CLG", "VBP", "VDD")
    return clamp, replica, source


def pair_rows():
    def group(side, index):
        return Device("xin%s%d" % (side, index), "p", 7.5, 0.25, 12,
                      "DR" + side.upper(), "GT" + side.upper(), "TAIL")
    edge = dummy("p", 7.5, 0.25, 12, "TAIL")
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
    row = [dummy("p", 0.75, 12, 1, "VDD", SIDE)]
    for i, k in enumerate(ORDER):
        pair = [("p", "MRP"), ("n", "MRN")]
        for side, drain in (pair if i % 2 == 0 else pair[::-1]):
            row.append(Device("xmir%s%d" % (side, k), "p", 0.75, 12, 1, drain,
                              "MIRD", "VDD", enable("p", k)))
    return row + [
        dummy("p", 0.75, 12, 1, "VDD"),
        *switches(["xchmnp", "xchmpp"]),
        Device("xcaspp", "p", 8, 0.5, 1, "OUT1", "VCP", "MIRP"),
        Device("xcaspn", "p", 8, 0.5, 1, "MIRD", "VCP", "MIRN"),
        *switches(["xchmnn", "xchmpn"], node_left=True),
    ]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Track order of the single rows, upwards. In the driver row the enables
# lie farthest from OUT1, each beside its complement, with VDD between them
# and the clamp's nodes. In the cascode row CH and CHB lie next to the
# rail, and OUT1 between VCN and RZG.
DRIVE_TRACKS = ["ENM", "ENMB", "ENF", "ENFB", "VDD", "VBP", "CLG", "RDRV", "RZG", "OUT1", "OUT"]
NMOS_TRACKS = ["CH", "CHB", "FOLDP", "FOLDN", "DRP", "DRN",
               "SKP", "SKN", "VCN", "OUT1", "RZG", "MIRD", "CZ"]
PMOS_TRACKS = ["VDD", "MIRD", "ENFB", "MRP", "MRN", "VSS", "CH", "CHB",
               "ENMB", "MIRP", "MIRN", "VCP", "OUT1"]


def double_row(lower, upper, x_center, y):
    """Two half-rows facing each other across their two track zones."""
    pins = place(lower, x_center, y)
    last = routing.zone(pins, y + max(d.height for d in lower) + 0.6, +1)
    first = last + PITCH * len(nets_of(upper))
    y_upper = first + 0.6
    routing.zone(place(upper, x_center, y_upper, flip=True), first, -1)
    return y_upper + max(d.height for d in upper)


def single_row(devices, x_center, y, order, rail=None, net="VDD", extra=()):
    """A row with its zone above it, tracks in the given order upwards.
    With rail, the pins of net drop straight to the tap rail at that y.
    Pins in extra, from devices placed apart, share the zone."""
    pins = place(devices, x_center, y)
    if rail is not None:
        pins = tie(pins, net, rail)
    pins = sorted(pins + list(extra), key=lambda pin: order.index(pin[0]))
    return routing.zone(pins, y + max(d.height for d in devices) + 0.6, +1)


def riser(x, y_pin, y_track):
    lo, hi = sorted((y_pin, y_track))
    box("met1", x - RISER / 2, lo - 0.17, x + RISER / 2, hi + 0.17)
    square("via1", x, y_track, 0.15)


def gate_row(x_center, y):
    """The gate chopper in one row centred on the pair, above the VSS rail
    at y; returns the y of its top track.

    The row reads xchgpp xchgnp xchgpn xchgnn, so each switch faces its
    mirror image across the pair's axis. CH and CHB run below the row,
    away from the gate and input tracks above it. INP and INN share one
    track between GTN and GTP, each from its own trunk to the middle, and
    each is drawn as long as the other's mirror image."""
    devices = switches(["xchgpp", "xchgnp", "xchgpn", "xchgnn"])
    y_row = y + 2.7
    y_top = y_row + max(d.height for d in devices)
    level = {"CHB": y + 1.3, "CH": y + 2.1, "GTN": y_top + 0.6,
             "INP": y_top + 0.6 + PITCH, "INN": y_top + 0.6 + PITCH,
             "GTP": y_top + 0.6 + 2 * PITCH}
    found = {net: [level[net], net, []] for net in level}
    for net, x, y_pin in place(devices, x_center, y_row):
        riser(x, y_pin, level[net])
        found[net][2].append(x)

    # INP and INN ends as mirror images about the middle
    inp, inn = found["INP"][2], found["INN"][2]
    reach = max(max(inp), 2 * x_center - min(inn))
    inp.append(reach)
    inn.append(2 * x_center - reach)

    routing.tracks.extend(found.values())
    return level["GTP"]


def clamp_island(x_left, y_top, y_rail, x_rail):
    """The clamp devices hang from y_top right of the trunks, below the
    Miller capacitor, with their own taps; returns their pins for the
    driver row's zone. The p-tap reaches the driver row's VSS rail at
    y_rail through a metal-1 jog past the rail's end at x_rail."""
    clamp, replica, source = clamp_devices()
    pins = []
    x = x_left
    for device in (clamp, replica):
        pins += place_from([device], x, y_top - device.height)
        x += row_width([device]) + kit.GAP

    # p-tap under both, joined to the VSS rail
    y_tap = y_top - replica.height - 1.0
    tap_strip("p", x_left, y_tap, x, y_tap + 0.5)
    x_jog = x_rail + 0.55
    box("met1", x_jog - 0.17, y_tap + 0.08, x_left + 0.3, y_tap + 0.42)
    box("met1", x_jog - 0.17, y_tap + 0.08, x_jog + 0.17, y_rail + 0.42)
    box("met1", x_rail - 0.3, y_rail + 0.08, x_jog + 0.17, y_rail + 0.42)

    # PMOS source in an n-well of its own, source tied down to the well tap
    x_well = x + 1.0
    y_bottom = y_top - source.height
    source_pins = place_from([source], x_well + 0.5, y_bottom)
    x_diff = x_well + 0.5 + source.left
    x_end = x_diff + source.w
    # The tap runs up the device's whole length too, because the top of a
    # 20 um diffusion is over 15 um from the tap below it (LU.3).
    tap_strip("n", x_diff - 0.4, y_bottom - 1.0, x_end + 0.85, y_bottom - 0.5)
    tap_strip("n", x_end + 0.45, y_bottom - 0.5, x_end + 0.85, y_top)
    box("nwell", x_well, y_bottom - 1.3, x_end + 1.2, y_top + 0.3)
    pins += tie(source_pins, "VDD", y_bottom - 1.0)
    pins.append(("VDD", x_end + 0.65, y_top))
    return pins


def draw():
    trunk_x = routing.trunk_x
    routing.trunks(LEFT, 0.7)
    sinks, drive, nmos, pair = sink_rows(), drive_row(), nmos_row(), pair_rows()
    tails, sources, pmos = tail_rows(), source_rows(), pmos_row()
    width = max(row_width(r) for r in [*sinks, drive, nmos, *pair, *tails, *sources, pmos])
    x0 = trunk_x[LEFT[-1]] + 1.2
    x1 = x0 + width + 1.2
    middle = (x0 + x1) / 2
    routing.trunks(RIGHT, x1 + 1.2)
    verticals = dict(VERTICALS, GTP=row_width(pair[0]) / 2 + 2.8)
    for net, offset in verticals.items():
        routing.trunks([net, net[:-1] + "N"], middle - offset, 2 * offset)

    # NMOS: sinks, then driver and replica units, then cascodes and Rz
    y = 0.5
    routing.rail("VSS", x0, x1, y)
    y = double_row(*sinks, middle, y + 1.3)
    y_rail = y + 0.8
    routing.rail("VSS", x0, x1, y_rail)
    y = y_rail + 1.3
    rzrep = Device("xrzrep", "n", *RZ_REPLICA, "RZG", "RZG", "RDRV")
    x_rzrep = middle + row_width(drive) / 2 + 1.2
    extra = place_from([rzrep], x_rzrep, y)
    extra += clamp_island(trunk_x["OUT"] + 1.2, y + max(d.height for d in drive), y_rail, x1)
    y = single_row(drive, middle, y, DRIVE_TRACKS, rail=y_rail, net="VSS", extra=extra)
    routing.rail("VSS", x0, x1, y + 0.8)
    y = single_row(nmos, middle, y + 2.1, NMOS_TRACKS)
    routing.rail("VSS", x0, x1, y + 0.8)

    # gate chopper on the same rail, below the pair
    y = gate_row(middle, y + 0.8)

    # Input pair in its own well on TAIL, inside an n-tap ring. The two
    # half-rows sit back to back with their track zones outside the well,
    # because the well's junction to the substrate loads TAIL; the ring's
    # long sides are local interconnect alone where the risers cross them.
    lower, upper = pair
    half = row_width(lower) / 2 + 0.8
    left, right = middle - half, middle + half
    top = y + len(nets_of(lower)) * PITCH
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
    # The mirror units are 0.75 um wide, too narrow for two risers side by
    # side, so their sources drop to the rail below instead.
    routing.rail("VDD", x0, x1, y)
    y = single_row(pmos, middle, y + 1.3, PMOS_TRACKS, rail=y) + 0.8
    for rows in (sources, tails):
        routing.rail("VDD", x0, x1, y)
        y = double_row(*rows, middle, y + 1.3) + 0.8
    routing.rail("VDD", x0, x1, y)
    well3 = y + 0.8
    box("nwell", x0 - 0.8, well2, x1 + 0.8, well3)

    # Miller capacitor beside the arrays, bottom plate on CZ, top on OUT
    y_cz = next(t[0] for t in routing.tracks if t[1] == "CZ")
    x_cc = trunk_x[RIGHT[-1]] + 2.6
    side = 27.5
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

    # second-stage nodes named as in the schematic, for the benches' probes
    for net in ("OUT1", "RDRV", "CLG"):
        y_track, _, xs = next(t for t in routing.tracks if t[1] == net)
        label("met2", net, min(xs), y_track)

    routing.draw_tracks()

    # each pair of verticals spans one height
    for net in verticals:
        nets = (net, net[:-1] + "N")
        span = routing.trunk_y[nets[0]] + routing.trunk_y[nets[1]]
        for name in nets:
            routing.trunk_y[name] = span
    routing.draw_trunks(well3 + 0.5)


def main():
    kit.start("ota_core")
    kit.main("ota_core", draw, "layout/ota_core.py")


if __name__ == "__main__":
    main()
