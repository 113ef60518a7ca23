#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_core.py    layout of the navy_slice amplifier core
# ----------------------------------------------------------------------------

import argparse
import os
import struct
import zlib

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "diff_label": (65, 6), "met3_label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota_core")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + "_label"])).insert(
        db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every transistor has its gates along x (W along x) and its source and
# drain strips stacked in y. Each terminal is brought out as a vertical
# metal-1 riser; the row's metal-2 tracks pick the risers up with vias.
# A slice unit carries its drain switch on the same diffusion: the unit's
# gate at the rail side, a bare shared strip, then the switch gate, whose
# contact sits on the right so that both gate risers stay apart.

CONTACT = 0.17
STRIP = 0.29            # licon with 0.06 to the gate on both sides
SHARED = 0.30           # bare strip; keeps the switch pad 0.21 off the unit's poly
SWITCH = {"n": 0.15, "p": 0.5}    # PMOS longer against leakage at ff, 85 C
RISER = 0.26
PAD_TO_DIFF = 0.25      # poly licon to diffusion, and li spacing
ENDCAP = 0.13
SIDE = CONTACT + PAD_TO_DIFF + 0.1


class Device:

    def __init__(self, name, kind, w, l, nf, drain, gate, source, switch=None, right=None):
        self.name, self.kind = name, kind
        self.w, self.l, self.nf = w, l, nf
        self.nets = {"d": drain, "g": gate, "s": source, "e": switch}
        if switch:
            self.switch_l = SWITCH[kind]
            self.height = 2 * STRIP + SHARED + l + self.switch_l
        else:
            self.height = (nf + 1) * STRIP + nf * l
        self.left = SIDE
        self.right = right or (SIDE if switch else ENDCAP)

    def layers(self, flip):
        """(terminal, length) from the bottom: strips s, d or None, gates g or e."""
        if self.nets["e"]:
            stack = [("s", STRIP), ("g", self.l), (None, SHARED), ("e", self.switch_l), ("d", STRIP)]
            return stack[::-1] if flip else stack
        stack = []
        for i in range(self.nf + 1):
            stack.append(("sd"[(i + (flip and self.nf % 2)) % 2], STRIP))
            if i < self.nf:
                stack.append(("g", self.l))
        return stack

    def draw(self, x0, y0, flip=False):
        """Draw at diffusion corner (x0, y0); return [(net, x, y_contact)].
        The top strip is the drain, or with flip the bottom one, which keeps
        the drain riser short on the side of the track zone."""
        w = self.w
        x1 = x0 + w
        implant = "nsdm" if self.kind == "n" else "psdm"
        box("diff", x0, y0, x1, y0 + self.height)
        box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + self.height + 0.125)
        at = {"s": x0 + 0.25, "d": x1 - 0.25,
              "g": x0 - PAD_TO_DIFF - CONTACT / 2, "e": x1 + PAD_TO_DIFF + CONTACT / 2}
        count = int((w - 0.12 - CONTACT) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34
        first = x0 + w / 2 - span / 2
        pins, gates = [], []
        y = y0
        for term, length in self.layers(flip):
            yc = y + length / 2
            y += length
            if term in ("s", "d"):
                for k in range(count):
                    square("licon", first + k * 0.34, yc, CONTACT)
                xr = at[term]
                right = max(first + span + CONTACT / 2 + 0.08, xr + CONTACT / 2)
                box("li", first - CONTACT / 2 - 0.08, yc - CONTACT / 2, right, yc + CONTACT / 2)
                square("mcon", xr, yc, CONTACT)
                pins.append((self.nets[term], xr, yc))
            elif term is None:
                self.shared = (x0 + w / 2, yc)
            else:
                xg = at[term]
                if term == "g":
                    box("poly", xg - 0.165, yc - length / 2, x1 + ENDCAP, yc + length / 2)
                else:
                    box("poly", x0 - ENDCAP, yc - length / 2, xg + 0.165, yc + length / 2)
                box("poly", xg - 0.165, yc - 0.165, xg + 0.165, yc + 0.165)
                square("licon", xg, yc, CONTACT)
                square("li", xg, yc, 0.33)
                square("mcon", xg, yc, CONTACT)
                box("npc", xg - 0.185, yc - 0.185, xg + 0.185, yc + 0.185)
                pins.append((self.nets[term], xg, yc))
                if term == "g":
                    gates.append(yc)

        # fingers joined by a poly spine at the left
        if len(gates) > 1:
            xg = at["g"]
            box("poly", xg - 0.165, min(gates), xg + 0.165, max(gates))
            box("npc", xg - 0.185, min(gates) - 0.185, xg + 0.185, max(gates) + 0.185)
        return pins


def tap_strip(kind, x0, y0, x1, y1, m0=None, m1=None, metal=True):
    """Tap of kind p (substrate) or n (well) on (x0, y0, x1, y1), with metal 1
    along its long side, extended to m0..m1 where it must reach a trunk.
    Without metal the strip is joined in local interconnect alone, so that
    risers can cross it."""
    implant = "psdm" if kind == "p" else "nsdm"
    box("tap", x0, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    cuts = [("licon", 0.34, 0.24)] + ([("mcon", 0.38, 0.1)] if metal else [])
    for cut, pitch, margin in cuts:
        count = int((length - margin - CONTACT) / pitch + 1e-6) + 1
        for k in range(count):
            offset = (k - (count - 1) / 2) * pitch
            if along_x:
                square(cut, middle[0] + offset, middle[1], CONTACT)
            else:
                square(cut, middle[0], middle[1] + offset, CONTACT)
    if along_x:
        box("li", x0, middle[1] - 0.125, x1, middle[1] + 0.125)
        lo = x0 if m0 is None else min(m0, x0)
        hi = x1 if m1 is None else max(m1, x1)
        if metal:
            box("met1", lo, middle[1] - 0.17, hi, middle[1] + 0.17)
    else:
        # reaches into the strips that it joins at both ends
        box("li", middle[0] - 0.125, y0 - 0.5, middle[0] + 0.125, y1 + 0.5)
        box("met1", middle[0] - 0.17, y0 - 0.5, middle[0] + 0.17, y1 + 0.5)


def mim(x0, y0, side):
    """cap_mim_m3_1 of side x side um: bottom plate on metal 3, top on metal 4."""
    box("capm", x0, y0, x0 + side, y0 + side)
    box("met3", x0 - 0.15, y0 - 0.15, x0 + side + 0.15, y0 + side + 0.15)
    box("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 0.8) / 0.8) + 1
    offset = (side - (count - 1) * 0.8) / 2
    for i in range(count):
        for k in range(count):
            square("via3", x0 + offset + i * 0.8, y0 + offset + k * 0.8, 0.2)


def via_stack(x, y):
    """Metal 1 up to metal 3 at (x, y), with landing pads."""
    square("via1", x, y, 0.15)
    square("via2", x, y, 0.2)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.5)


# ----------------------------------------------------------------------------
# Rows, tracks and trunks
# ----------------------------------------------------------------------------
# A row is a line of devices with a zone of metal-2 tracks beside it, one
# track a net. Each track runs out to its net's metal-3 trunk at the left or
# right of the arrays. Two half-rows facing each other keep separate zones,
# so no two risers of different nets can overlap.

GAP = 0.4               # between device extents in a row
PITCH = 0.8             # metal-2 track pitch, spaced for low coupling
TRUNK = 0.8             # metal-3 trunk pitch

LEFT = ["VSS", "VDD", "ENM", "ENMB", "ENF", "ENFB", "VBN", "VBP", "VCN", "VCP", "INP"]
RIGHT = ["INN", "FOLDP", "FOLDN", "TAIL", "MIRD", "RZG", "OUT1", "OUT"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBN", "VCP", "VCN",
         "ENM", "ENMB", "ENF", "ENFB"]

# INP and INN run as mirror images: each track reaches across to the
# other's trunk, so both see the same length and the same crossings.
MIRRORED = {"INP": "INN", "INN": "INP"}

trunk_x = {}
trunk_y = {net: [] for net in LEFT + RIGHT}
tracks = []             # [y, net, [riser x]]


def row_width(devices):
    return sum(d.left + d.w + d.right for d in devices) + GAP * (len(devices) - 1)


def place(devices, x_center, y0, flip=False):
    """Draw devices left to right, centred on x_center; return their pins.
    Every device starts at the row's rail side, the bottom or with flip the
    top, so a dummy's gate lines up with its neighbours' unit gates."""
    x = x_center - row_width(devices) / 2
    height = max(d.height for d in devices)
    pins = []
    for device in devices:
        x += device.left
        pins += device.draw(x, y0 + (height - device.height if flip else 0), flip)
        x += device.w + device.right + GAP
    return pins


def zone(pins, y_first, step):
    """Tracks for the nets of pins from y_first, one PITCH apart in the
    direction of step (+1 up, -1 down); risers from each pin to its track."""
    nets = []
    for net, _, _ in pins:
        if net not in nets:
            nets.append(net)
    at = {net: y_first + step * k * PITCH for k, net in enumerate(nets)}
    found = {net: [at[net], net, []] for net in nets}
    for net, x, y in pins:
        yt = at[net]
        lo, hi = sorted((y, yt))
        box("met1", x - RISER / 2, lo - 0.17, x + RISER / 2, hi + 0.17)
        square("via1", x, yt, 0.15)
        found[net][2].append(x)
    tracks.extend(found.values())
    return y_first + step * (len(nets) - 1) * PITCH


def draw_tracks():
    for y, net, xs in tracks:
        ends = list(xs)
        if net in MIRRORED:
            ends.append(trunk_x[MIRRORED[net]])
        if net in trunk_x:
            ends.append(trunk_x[net])
            square("via2", trunk_x[net], y, 0.2)
            trunk_y[net].append(y)
        box("met2", min(ends) - 0.2, y - 0.15, max(ends) + 0.2, y + 0.15)


def rail(net, x0, x1, y):
    """Tap strip from y on VSS (substrate) or VDD (well), tied to its trunk."""
    tap_strip("p" if net == "VSS" else "n", x0, y, x1, y + 0.5, m0=trunk_x[net] - 0.25)
    via_stack(trunk_x[net], y + 0.25)
    trunk_y[net].append(y + 0.25)


def draw_trunks(y_top):
    for net, ys in trunk_y.items():
        if not ys:
            continue
        x = trunk_x[net]
        hi = y_top if net in PORTS else max(ys) + 0.25
        box("met3", x - 0.2, min(ys) - 0.25, x + 0.2, hi)
        if net in PORTS:
            label("met3", net, x, y_top - 0.3)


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


def dummy(kind, w, l, nf, net, right=None):
    return Device("dummy", kind, w, l, nf, net, net, net, right=right)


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

def nets_of(devices):
    return {net for device in devices for net in device.nets.values() if net}


def double_row(lower, upper, x_center, y):
    """Two half-rows facing each other across their two track zones."""
    pins = place(lower, x_center, y)
    last = zone(pins, y + max(d.height for d in lower) + 0.6, +1)
    first = last + PITCH * len(nets_of(upper))
    y_upper = first + 0.6
    zone(place(upper, x_center, y_upper, flip=True), first, -1)
    return y_upper + max(d.height for d in upper)


def single_row(devices, x_center, y):
    pins = place(devices, x_center, y)
    return zone(pins, y + max(d.height for d in devices) + 0.6, +1)


def draw():
    for i, net in enumerate(LEFT):
        trunk_x[net] = 0.7 + i * TRUNK
    sinks, nmos, pair = sink_rows(), nmos_row(), pair_rows()
    tails, sources, pmos = tail_rows(), source_rows(), pmos_row()
    width = max(row_width(r) for r in [*sinks, nmos, *pair, *tails, *sources, pmos])
    x0 = trunk_x[LEFT[-1]] + 1.2
    x1 = x0 + width + 1.2
    middle = (x0 + x1) / 2
    for i, net in enumerate(RIGHT):
        trunk_x[net] = x1 + 1.2 + i * TRUNK

    # NMOS: sinks, then cascodes, driver and Rz
    y = 0.5
    rail("VSS", x0, x1, y)
    y = double_row(*sinks, middle, y + 1.3)
    rail("VSS", x0, x1, y + 0.8)
    y = single_row(nmos, middle, y + 2.1)
    rail("VSS", x0, x1, y + 0.8)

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
    zone(place(lower, middle, y_lower) + ring[:1], top, -1)
    y = zone(place(upper, middle, y_upper) + ring[1:], ring1 + 1.1, +1)

    # PMOS: mirror and cascodes nearest the NMOS cascodes, so OUT1 and MIRD
    # stay short; then output sources, then tail and replica sources
    well2 = y + 1.6
    y = well2 + 0.3
    rail("VDD", x0, x1, y)
    y = single_row(pmos, middle, y + 1.3) + 0.8
    for rows in (sources, tails):
        rail("VDD", x0, x1, y)
        y = double_row(*rows, middle, y + 1.3) + 0.8
    rail("VDD", x0, x1, y)
    well3 = y + 0.8
    box("nwell", x0 - 0.8, well2, x1 + 0.8, well3)

    # Miller capacitor beside the arrays, bottom plate on CZ, top on OUT
    y_cz = next(t[0] for t in tracks if t[1] == "CZ")
    x_cc = trunk_x[RIGHT[-1]] + 2.6
    side = 18.5
    mim(x_cc, y_cz - 2.0, side)
    box("met3", x_cc - 1.0, y_cz - 0.25, x_cc, y_cz + 0.25)
    square("via2", x_cc - 0.7, y_cz, 0.2)
    for t in tracks:
        if t[1] == "CZ":
            t[2].append(x_cc - 0.7)
    y_out = y_cz + side / 2
    box("met4", trunk_x["OUT"] - 0.25, y_out - 0.25, x_cc + 1.0, y_out + 0.25)
    square("via3", trunk_x["OUT"], y_out, 0.2)
    trunk_y["OUT"].append(y_out)

    # The gain bench reads tail unit 0a's own Vsd, and that node has no
    # unique match in LVS, so it is named by a label on its shared strip.
    probe = next(d for d in tails[0] if d.name == "xtail0a")
    label("diff", "xfc_t0a", *probe.shared)

    draw_tracks()
    draw_trunks(well3 + 0.5)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def write_png(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 800)

    # tEXt chunk after IHDR, so the file names its generator
    text = b"Comment\0Generated by layout/ota_core.py from build/gds/ota_core.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    with open(path, "rb") as image:
        data = image.read()
    with open(path, "wb") as image:
        image.write(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description="Draw ota_core.")
    parser.add_argument("gds", nargs="?", default="build/gds/ota_core.gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    draw()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        write_png(args.gds, args.png)


if __name__ == "__main__":
    main()
