#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fb_string.py    layout of the gain-of-4 feedback string
# ----------------------------------------------------------------------------

import kit
from kit import (RISER, box, label, mim, res_island, res_size, square,
                 tap_strip, via_stack)


LENGTH    = 105.05      # body of one strip
STRIPS    = 3
PITCH     = 5.3         # unit to unit, so the wells stand 1.27 um apart

# Columns in the order the current passes. The top leg ends next to the
# bottom leg's first unit, so FB stays at the left end of the row.
TOP    = [15, 14, 13, 10, 9, 8, 7, 6, 5, 0, 1, 2]
BOTTOM = [3, 4, 11, 12]

CAPS      = ["REF", "OUT", "REF", "REF"]    # bottom plates, left to right
CAP_SIDE  = 6.0
CAP_PITCH = 8.0

RING      = 0.5         # p-tap width
CLEAR     = 0.6         # n-well to ring

WIDTH, HEIGHT = res_size(LENGTH, STRIPS)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

X0        = RING + 0.2 + CLEAR + kit.WELL_MARGIN
Y_CAP     = 1.8
Y_REF     = 9.0         # metal-2 buses
Y_OUT     = 10.0
Y0        = 11.9        # bottom of the poly
Y1        = Y0 + HEIGHT
HEAD      = 1.08        # head pad centre from the poly end
LANES     = (0.45, -0.45)   # metal-2 tracks about the head centre


def column_x(position):
    """Poly corner of row position 0 to 17; the dummies sit at 0 and 17."""
    return X0 + position * PITCH


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

def chain(ends):
    """Walk the legs from OUT and return the links between consecutive
    units as (side, x_from, x_to, net). A unit enters at one end and leaves
    at the other, so the links alternate between bottom and top."""
    nets = ["top%02d" % k for k in range(1, len(TOP))] + ["FB"]
    nets += ["bot%02d" % k for k in range(1, len(BOTTOM))]
    order = TOP + BOTTOM
    links = []
    side = "bottom"
    for k, column in enumerate(order[:-1]):
        leave = "top" if side == "bottom" else "bottom"
        links.append((leave, ends[column][leave], ends[order[k + 1]][leave], nets[k]))
        side = leave
    return links


def assign(links):
    """Spread one side's links over the two lanes so that none overlap."""
    last = [-1e9, -1e9]
    placed = []
    for link in sorted(links, key=lambda link: min(link[1][0], link[2][0])):
        lo = min(link[1][0], link[2][0])
        lane = next(k for k in range(len(LANES)) if last[k] < lo - 1.0)
        last[lane] = max(link[1][0], link[2][0])
        placed.append((lane, link))
    return placed


def track_y(side, lane):
    centre = Y0 + HEAD if side == "bottom" else Y1 - HEAD
    return centre + LANES[lane]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def riser(x, y_from, y_to, via=True):
    lo, hi = sorted((y_from, y_to))
    box("met1", x - RISER / 2, lo - 0.17, x + RISER / 2, hi + 0.17)
    if via:
        square("via1", x, y_to, 0.15)


def via23(x, y):
    """Metal 2 up to metal 4, with landing pads."""
    square("via2", x, y, 0.2)
    square("via3", x, y, 0.2)
    square("met2", x, y, 0.4)
    square("met3", x, y, 0.5)
    square("met4", x, y, 0.5)


def draw():
    legs = {column: "OUT" for column in TOP}
    legs.update({column: "REF" for column in BOTTOM})
    right_ring = column_x(17) + WIDTH + kit.WELL_MARGIN + CLEAR

    # Units, each over its own well
    ends, taps = {}, {}
    for column in range(16):
        first, last, tap = res_island(column_x(column + 1), Y0, LENGTH, STRIPS)
        ends[column] = {"top": first, "bottom": last}
        taps[column] = tap

    # Dummies: every head and the well on VSS, which netgen drops
    for position, ring_x in ((0, RING / 2 + 0.2), (17, right_ring + RING / 2)):
        x = column_x(position)
        _, _, tap = res_island(x, Y0, LENGTH, STRIPS)
        box("met1", x + 0.05, Y0 + 0.03, x + WIDTH - 0.05, Y0 + 2.135)
        box("met1", x + 0.05, Y1 - 2.135, x + WIDTH - 0.05, Y1 - 0.03)
        riser(tap[0], Y0 + 0.1, tap[1], via=False)
        riser(tap[0], Y1 - 0.1, Y1 + CLEAR + kit.WELL_MARGIN + RING / 2, via=False)
        box("met1", min(ring_x, tap[0]), tap[1] - 0.17, max(ring_x, tap[0]), tap[1] + 0.17)

    # Links between units on metal-2 lanes over the heads
    links = chain(ends)
    for side in ("bottom", "top"):
        for lane, (_, start, end, net) in assign([link for link in links if link[0] == side]):
            y = track_y(side, lane)
            box("met2", min(start[0], end[0]) - 0.2, y - 0.15, max(start[0], end[0]) + 0.2, y + 0.15)
            for x, _ in (start, end):
                square("via1", x, y, 0.15)
            if net == "FB":
                x_fb, y_fb = (start[0] + end[0]) / 2, y

    # OUT enters at the bottom, and after an even count of units REF
    # leaves there too, so both reach their buses straight down.
    out = ends[TOP[0]]["bottom"]
    ref = ends[BOTTOM[-1]]["bottom"]
    riser(out[0], out[1], Y_OUT)
    riser(ref[0], ref[1], Y_REF)

    # Well taps to the buses of their legs
    for column, (x, y) in taps.items():
        riser(x, y, Y_OUT if legs[column] == "OUT" else Y_REF)

    # MIM row, top-leg unit second from the left
    plates = []
    for k, net in enumerate(CAPS):
        x = X0 + 1.2 + k * CAP_PITCH
        mim(x, Y_CAP, CAP_SIDE)
        middle = x + CAP_SIDE / 2
        bus = Y_OUT if net == "OUT" else Y_REF
        box("met3", middle - 0.5, Y_CAP + CAP_SIDE, middle + 0.5, bus + 0.25)
        for dx in (-0.25, 0.25):
            square("via2", middle + dx, bus, 0.2)
        plates.append((net, middle))
    box("met4", plates[0][1] - CAP_SIDE / 2 + 0.2, Y_CAP + CAP_SIDE / 2 - 0.5,
        plates[-1][1] + CAP_SIDE / 2 - 0.2, Y_CAP + CAP_SIDE / 2 + 0.5)

    # Buses
    ref_x = [middle for net, middle in plates if net == "REF"] + [ref[0]]
    ref_x += [taps[c][0] for c in BOTTOM]
    out_x = [middle for net, middle in plates if net == "OUT"] + [out[0]]
    out_x += [taps[c][0] for c in TOP]
    box("met2", min(ref_x) - 0.6, Y_REF - 0.25, max(ref_x) + 0.6, Y_REF + 0.25)
    box("met2", 0.9, Y_OUT - 0.25, max(out_x) + 0.6, Y_OUT + 0.25)

    # FB: plates on metal 4, port on metal 3 at the height of the heads
    via23(x_fb, y_fb)
    box("met4", x_fb - 0.25, Y_CAP + CAP_SIDE / 2, x_fb + 0.25, y_fb)
    y_port = Y0 + HEAD if y_fb < Y0 + HEIGHT / 2 else Y1 - HEAD
    box("met3", x_fb - 0.25, min(y_fb, y_port) - 0.15, x_fb + 0.25, max(y_fb, y_port) + 0.25)
    box("met3", 0, y_port - 0.15, x_fb + 0.25, y_port + 0.15)

    # p-tap ring on VSS
    top_ring = Y1 + kit.WELL_MARGIN + CLEAR
    tap_strip("p", 0.2, 0.2, right_ring + RING, 0.2 + RING)
    tap_strip("p", 0.2, top_ring, right_ring + RING, top_ring + RING)
    tap_strip("p", 0.2, 0.2 + RING, 0.2 + RING, top_ring)
    tap_strip("p", right_ring, 0.2 + RING, right_ring + RING, top_ring)

    # Ports on metal 3 at the edges
    square("via2", 1.2, Y_OUT, 0.2)
    box("met3", 0, Y_OUT - 0.25, 1.45, Y_OUT + 0.25)
    label("met3", "OUT", 0.3, Y_OUT)
    label("met3", "FB", 0.3, y_port)
    first_ref = next(middle for net, middle in plates if net == "REF")
    box("met3", first_ref - 0.5, 0, first_ref + 0.5, Y_CAP)
    label("met3", "REF", first_ref, 0.3)
    x_vss = plates[-1][1] + CAP_SIDE / 2 + 3.0
    via_stack(x_vss, 0.45)
    box("met3", x_vss - 0.25, 0, x_vss + 0.25, 0.7)
    label("met3", "VSS", x_vss, 0.3)


def main():
    kit.start("fb_string")
    kit.main("fb_string", draw, "layout/fb_string.py")


if __name__ == "__main__":
    main()
