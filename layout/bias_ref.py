#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_ref.py    layout of the constant-gm current reference
# ----------------------------------------------------------------------------

import kit
from kit import (RES_PITCH, Device, box, dummy, mim, place_from,
                 res_size, res_unit, row_width, square, tie, via_stack, Tracks)


# Same trunk x as bias_dist below it, so VSS, VDD and IREF run straight
# down; x = 8.2 to 9.2 stays free of metal 3 for INP.
LEFT = ["VSS", "VDD", "bias_n", "bias_p", "degen", "kick", "sense"]
PORTS = ["VSS", "VDD", "IREF"]

# R_S is one serpentine of 4 units x 10 strips, each strip 13.695 um long,
# so a unit is 69.8 kOhm at tt with its twenty heads.
STRIPS = 40
STRIP_LENGTH = 13.695

routing = Tracks(bottom=PORTS)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def nmos_rows():
    """The 1 : 8 pair as a 3 x 3 array with the diode in the middle."""
    def unit(k):
        return Device("xmn_unit_%d" % k, "n", 8, 4, 1, "bias_p", "bias_n", "degen")
    diode = Device("xmn_diode", "n", 8, 4, 1, "bias_n", "bias_n", "VSS")
    return ([unit(1), unit(2), unit(3)],
            [unit(4), diode, unit(5)],
            [unit(6), unit(7), unit(8)])


def pmos_row():
    def mirror(name, drain):
        return Device(name, "p", 4, 8, 1, drain, "bias_p", "VDD")
    edge = dummy("p", 4, 8, 1, "VDD")
    return [edge, mirror("xmp_out_a", "IREF"), mirror("xmp_out_b", "IREF"),
            mirror("xmp_diode", "bias_p"), mirror("xmp_copy", "bias_n"),
            mirror("xmp_out_c", "IREF"), mirror("xmp_out_d", "IREF"), edge]


def startup_nmos():
    return [Device("xstart_invn", "n", 0.42, 4, 1, "kick", "sense", "VSS"),
            Device("xstart_kick", "n", 0.42, 1, 1, "bias_p", "kick", "bias_n"),
            Device("xstart_hold1", "n", 0.5, 20, 1, "sense", "kick", "hold"),
            Device("xstart_hold2", "n", 0.5, 20, 1, "hold", "kick", "VSS")]


def startup_pmos():
    return [Device("xstart_sense", "p", 4, 1, 1, "sense", "bias_p", "VDD"),
            Device("xstart_invp", "p", 2, 0.5, 1, "kick", "sense", "VDD")]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def draw_resistors(x0, y):
    """R_S above the VSS rail at y, a dummy strip at each end; returns the
    y of the next rail, which takes the strips' upper VSS heads."""
    width, height = res_size(STRIP_LENGTH, STRIPS + 2)
    x_poly = x0 + 0.3
    y_poly = y + 1.5
    ends = [res_unit(x_poly, y_poly, STRIP_LENGTH)]
    degen, ground = res_unit(x_poly + RES_PITCH, y_poly, STRIP_LENGTH, STRIPS)
    ends.append(res_unit(x_poly + (STRIPS + 1) * RES_PITCH, y_poly, STRIP_LENGTH))

    # one implant and marker cover over the row, so the units' own covers
    # leave no narrow gaps between them
    x1, y1 = x_poly + width, y_poly + height
    box("rpm", x_poly - 0.29, y_poly - 0.2, x1 + 0.29, y1 + 0.2)
    box("psdm", x_poly - 0.11, y_poly - 0.11, x1 + 0.11, y1 + 0.11)
    box("npc", x_poly - 0.095, y_poly - 0.095, x1 + 0.095, y1 + 0.095)

    next_rail = y1 + 1.0
    for top, bottom in ends:
        box("met1", top[0] - 0.145, top[1], top[0] + 0.145, next_rail + 0.33)
        box("met1", bottom[0] - 0.145, y + 0.08, bottom[0] + 0.145, bottom[1])
    box("met1", ground[0] - 0.145, ground[1], ground[0] + 0.145, next_rail + 0.33)
    routing.zone([("degen", *degen)], degen[1], +1)
    return next_rail


def draw():
    routing.trunks(LEFT, 0.7)
    routing.trunks(["IREF"], 9.5)
    x0 = 10.7
    rows = nmos_rows()
    pmos = pmos_row()
    su_n, su_p = startup_nmos(), startup_pmos()
    x_pmos_su = x0 + row_width(pmos) + 1.2
    x1 = max(x_pmos_su + row_width(su_p), x0 + 0.6 + res_size(STRIP_LENGTH, STRIPS + 2)[0])

    # R_S
    y = 0.5
    routing.rail("VSS", x0, x1, y)
    y = draw_resistors(x0, y)

    # NMOS pair, and the start-up devices beside it. A narrow device's two
    # strip risers share one x, so each start-up device takes its lower pins
    # down to tracks that cross row A, and its upper pins up to row A's
    # zone; the keepers meet at their tops.
    routing.rail("VSS", x0, x1, y)
    rail = y
    y_a = y + 1.3
    x_su = x0 + row_width(rows[0]) + 1.2
    y_su = y_a + 2.5
    drawn = {}
    x_end = x_su
    for device in su_n:
        x_end += device.left
        drawn[device.name] = device.draw(x_end, y_su, flip=(device.name == "xstart_hold1"))
        x_end += device.w + device.right + kit.GAP
    tops = [drawn["xstart_invn"][-1], drawn["xstart_kick"][-1]]
    hold = [drawn["xstart_hold1"][-1], drawn["xstart_hold2"][-1]]
    box("met1", hold[0][1] - 0.145, hold[0][2] - 0.145, hold[1][1] + 0.145, hold[0][2] + 0.145)
    lower = [pin for pins in drawn.values() for pin in pins if pin not in tops + hold]
    lower = tie(lower, "VSS", rail)
    routing.zone(lower, y_a + 0.3, +1)

    y = y_a
    for k, row in enumerate(rows):
        pins = place_from(row, x0, y)
        if k == 0:
            pins += tops
        y = routing.zone(pins, y + row[0].height + 0.6, +1) + 1.0
    y = max(y - 1.0, y_su + su_n[2].height) + 0.8

    # start-up MIM, bottom plate on the VSS rail above, top plate to sense
    side = 7
    x_cap = x_end + 0.8
    y_cap = y - side - 0.9
    mim(x_cap, y_cap, side)
    box("met3", x_cap + side / 2 - 0.5, y_cap + side, x_cap + side / 2 + 0.5, y + 0.5)
    via_stack(x_cap + side / 2, y + 0.25)
    y_sense = y_cap + side / 2
    box("met4", routing.trunk_x["sense"] - 0.25, y_sense - 0.25, x_cap + 1.0, y_sense + 0.25)
    square("via3", routing.trunk_x["sense"], y_sense, 0.2)
    routing.trunk_y["sense"].append(y_sense)
    x1 = max(x1, x_cap + side + 0.5)
    routing.rail("VSS", x0, x1, y)

    # PMOS mirror and the start-up pair in one well
    well0 = y + 0.8
    y = well0 + 0.3
    routing.rail("VDD", x0, x1, y)
    rail = y
    y += 1.3
    pins = place_from(pmos, x0, y) + place_from(su_p, x_pmos_su, y)
    y = routing.zone(tie(pins, "VDD", rail), y + pmos[1].height + 0.6, +1) + 0.8
    routing.rail("VDD", x0, x1, y)
    well1 = y + 0.8
    box("nwell", x0 - 0.8, well0, x1 + 0.8, well1)

    routing.draw_tracks()
    routing.draw_trunks()


def main():
    kit.start("bias_ref")
    kit.main("bias_ref", draw, "layout/bias_ref.py")


if __name__ == "__main__":
    main()
