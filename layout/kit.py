# ----------------------------------------------------------------------------
# kit.py    SKY130 devices, taps and tracks for the block layouts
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
    "nsdm": (93, 44), "psdm": (94, 20),
    "diff_label": (65, 6), "li_label": (67, 5), "met1_label": (68, 5),
    "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
cell = None


def start(name):
    """Make name the cell that every drawing call below writes into."""
    global cell
    cell = layout.create_cell(name)
    return cell


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(layer, text, x, y):
    cell.shapes(layout.layer(*LAYERS[layer + "_label"])).insert(
        db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------
# Every transistor has its gates along x (W along x) and its source and
# drain strips stacked in y. Each terminal is brought out as a vertical
# metal-1 riser; a row's metal-2 tracks pick the risers up with vias.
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

    pad = PAD_TO_DIFF       # gate pad to diffusion

    def __init__(self, name, kind, w, l, nf, drain, gate, source, switch=None, right=None,
                 inner=None):
        self.name, self.kind = name, kind
        self.w, self.l, self.nf = w, l, nf
        self.nets = {"d": drain, "g": gate, "s": source, "e": switch, "i": inner}
        if switch:
            self.switch_l = SWITCH[kind]
        self.height = sum(length for _, length in self.layers(False))
        self.left = SIDE
        self.right = right or (SIDE if switch else ENDCAP)

    def contact_x(self, term, x0, x1):
        """x of the metal-1 contact on a source, drain or inner strip."""
        return x0 + 0.25 if term == "s" else x1 - 0.25

    def layers(self, flip):
        """(terminal, length) from the bottom: strips s, d, i or None, gates g
        or e. A unit of several fingers with a drain switch has its inner
        drain strips (i) contacted and joined in metal 1, and the widest of
        them next to the switch gate."""
        if self.nets["e"] and self.nf > 1:
            stack = []
            for i in range(self.nf + 1):
                inner = (self.nf - i) % 2 == 0
                stack.append(("i" if inner else "s", SHARED if i == self.nf else STRIP))
                if i < self.nf:
                    stack.append(("g", self.l))
            stack += [("e", self.switch_l), ("d", STRIP)]
            return stack[::-1] if flip else stack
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
        at = {term: self.contact_x(term, x0, x1) for term in "sdi"}
        at.update(g=x0 - self.pad - CONTACT / 2, e=x1 + self.pad + CONTACT / 2)
        count = int((w - 0.12 - CONTACT) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34
        first = x0 + w / 2 - span / 2
        pins, gates, inner = [], [], []
        y = y0
        for term, length in self.layers(flip):
            yc = y + length / 2
            y += length
            if term in ("s", "d", "i"):
                for k in range(count):
                    square("licon", first + k * 0.34, yc, CONTACT)
                xr = at[term]
                right = max(first + span + CONTACT / 2 + 0.08, xr + CONTACT / 2)
                box("li", first - CONTACT / 2 - 0.08, yc - CONTACT / 2, right, yc + CONTACT / 2)
                square("mcon", xr, yc, CONTACT)
                if term == "i" and not self.nets["i"]:
                    inner.append(yc)
                else:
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

        # inner drain strips joined without a track
        if inner:
            xi = at["i"]
            box("met1", xi - RISER / 2, min(inner) - 0.145, xi + RISER / 2, max(inner) + 0.145)
        return pins


def nfet(name, w, l, drain, gate, source, nf=1, switch=None, right=None):
    return Device(name, "n", w, l, nf, drain, gate, source, switch, right)


def pfet(name, w, l, drain, gate, source, nf=1, switch=None, right=None):
    return Device(name, "p", w, l, nf, drain, gate, source, switch, right)


def dummy(kind, w, l, nf, net, right=None):
    """A device with every terminal on net, which netgen drops."""
    return Device("dummy", kind, w, l, nf, net, net, net, right=right)


# ----------------------------------------------------------------------------
# Taps and passives
# ----------------------------------------------------------------------------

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
# track a net. Each track runs out to its net's metal-3 trunk. Two
# half-rows facing each other keep separate zones, so no two risers of
# different nets can overlap.

GAP = 0.4               # between device extents in a row
PITCH = 0.8             # metal-2 track pitch, spaced for low coupling
TRUNK = 0.8             # metal-3 trunk pitch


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


def tie(pins, net, rail_y):
    """Risers from the pins of net straight down to the tap rail at rail_y.
    Each stops 0.115 above its contact, so that it keeps clear of the other
    strip's riser on a short, narrow device."""
    rest = []
    for pin in pins:
        name, x, y = pin
        if name == net:
            box("met1", x - 0.145, rail_y + 0.08, x + 0.145, y + 0.115)
        else:
            rest.append(pin)
    return rest


def place_from(devices, x_left, y0):
    """place() with the row's left end at x_left."""
    return place(devices, x_left + row_width(devices) / 2, y0)


def nets_of(devices):
    return {net for device in devices for net in device.nets.values() if net}


class Tracks:
    """Metal-2 tracks and the vertical metal-3 trunks that they end on.
    mirrored pairs nets whose tracks each reach across to the other's
    trunk, so both see the same length and crossings."""

    def __init__(self, ports=(), mirrored=None, bottom=()):
        self.ports = set(ports)
        self.bottom = set(bottom)
        self.mirrored = mirrored or {}
        self.trunk_x = {}
        self.trunk_y = {}
        self.tracks = []        # [y, net, [riser x]]

    def trunks(self, nets, x_first, pitch=TRUNK):
        for i, net in enumerate(nets):
            self.trunk_x[net] = x_first + i * pitch
            self.trunk_y.setdefault(net, [])

    def zone(self, pins, y_first, step):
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
        self.tracks.extend(found.values())
        return y_first + step * (len(nets) - 1) * PITCH

    def draw_tracks(self):
        for y, net, xs in self.tracks:
            ends = list(xs)
            if net in self.mirrored:
                ends.append(self.trunk_x[self.mirrored[net]])
            if net in self.trunk_x:
                ends.append(self.trunk_x[net])
                square("via2", self.trunk_x[net], y, 0.2)
                self.trunk_y[net].append(y)
            box("met2", min(ends) - 0.2, y - 0.15, max(ends) + 0.2, y + 0.15)

    def rail(self, net, x0, x1, y):
        """Tap strip from y on VSS (substrate) or VDD (well), tied to its trunk."""
        tap_strip("p" if net == "VSS" else "n", x0, y, x1, y + 0.5, m0=self.trunk_x[net] - 0.25)
        via_stack(self.trunk_x[net], y + 0.25)
        self.trunk_y[net].append(y + 0.25)

    def draw_trunks(self, y_top=None):
        """Trunks between their own tracks. Ports run on to y_top, and those
        in bottom down to y = 0; each port is labelled at its bottom end if
        it has one, else at its top."""
        for net, ys in self.trunk_y.items():
            if not ys:
                continue
            x = self.trunk_x[net]
            lo = 0 if net in self.bottom else min(ys) - 0.25
            hi = y_top if net in self.ports else max(ys) + 0.25
            box("met3", x - 0.2, lo, x + 0.2, hi)
            if net in self.bottom:
                label("met3", net, x, 0.3)
            elif net in self.ports:
                label("met3", net, x, y_top - 0.3)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_png(gds, path, script):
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
    text = ("Comment\0Generated by %s from %s" % (script, gds)).encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    with open(path, "rb") as image:
        data = image.read()
    with open(path, "wb") as image:
        image.write(data[:33] + chunk + data[33:])


def main(name, draw, script):
    """Command line of a block script: draw, write the GDS, and the picture."""
    parser = argparse.ArgumentParser(description="Draw %s." % name)
    parser.add_argument("gds", nargs="?", default="build/gds/%s.gds" % name)
    parser.add_argument("--png")
    args = parser.parse_args()
    draw()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        write_png(args.gds, args.png, script)


# ----------------------------------------------------------------------------
# Precision resistors
# ----------------------------------------------------------------------------
# A res_high_po strip is poly 0.69 um wide whose body carries poly.res,
# with a head at each end: one 0.19 um x 2 um licon slot, local
# interconnect, two columns of mcon and a metal-1 pad. rpm, psdm and npc
# cover the whole unit. Magic extracts each strip as
# sky130_fd_pr__res_high_po_0p69 with l equal to the drawn poly.res length,
# and its third terminal is the well or substrate under it. Two units side
# by side keep 1.42 um between their poly, so that their rpm keeps 0.84 um.

LAYERS.update({"polyres": (66, 13), "rpm": (86, 20)})

RES_WIDTH   = 0.69
RES_HEAD    = 2.08      # poly beyond the body at each end
RES_SPACE   = 0.48      # strip to strip, and to unrelated poly or diffusion
RES_PITCH   = RES_WIDTH + RES_SPACE
WELL_MARGIN = 0.5       # n-well beyond the poly
TAP_GAP     = 0.6       # poly end to the well's n-tap


def res_size(length, strips=1):
    """Width and height of a unit's poly."""
    return (strips - 1) * RES_PITCH + RES_WIDTH, length + 2 * RES_HEAD


def res_unit(x0, y0, length, strips=1):
    """res_high_po_0p69 unit with the lower-left corner of its poly at
    (x0, y0): strips side by side, each with a body of length um, joined in
    series by metal at alternate ends. Returns the two terminal pads (x, y)
    on metal 1: the top of the first strip, and the free end of the last
    (its bottom for an odd count, its top for an even one). Each pad is
    0.59 um x 2.1 um, so vias may land up to 0.8 um above or below (x, y)."""
    width, height = res_size(length, strips)
    x1 = x0 + width
    box("rpm", x0 - 0.29, y0 - 0.2, x1 + 0.29, y0 + height + 0.2)
    box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + height + 0.11)
    box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + height + 0.095)
    heads = []
    for i in range(strips):
        xs = x0 + i * RES_PITCH
        xc = xs + RES_WIDTH / 2
        box("poly", xs, y0, xs + RES_WIDTH, y0 + height)
        box("polyres", xs, y0 + RES_HEAD, xs + RES_WIDTH, y0 + height - RES_HEAD)
        ends = []
        for outer, step in ((y0, 1), (y0 + height, -1)):
            box("licon", xc - 0.095, outer + step * 0.08, xc + 0.095, outer + step * 2.08)
            box("li", xs, outer, xs + RES_WIDTH, outer + step * 2.16)
            for k in range(6):
                for dx in (-0.18, 0.18):
                    square("mcon", xc + dx, outer + step * (0.185 + k * 0.36), CONTACT)
            box("met1", xs + 0.05, outer + step * 0.03, xs + RES_WIDTH - 0.05, outer + step * 2.135)
            ends.append((xc, outer + step * 1.08))
        heads.append(ends)

    # joints at the bottom, then the top, then the bottom again
    for i in range(strips - 1):
        end = i % 2
        (xa, ya), (xb, _) = heads[i][end], heads[i + 1][end]
        box("li", xa, ya - 1.0, xb, ya + 1.0)
        box("met1", xa, ya - 1.0, xb, ya + 1.0)
    return heads[0][1], heads[-1][0 if strips % 2 else 1]


def res_island(x0, y0, length, strips=1):
    """res_unit over an n-well of its own, with an n-tap strip across the
    well below the poly. Returns the unit's two terminal pads and the
    centre of the tap's metal 1."""
    width, height = res_size(length, strips)
    x1 = x0 + width
    tap_top = y0 - TAP_GAP
    tap_strip("n", x0 - 0.2, tap_top - 0.5, x1 + 0.2, tap_top)
    box("nwell", x0 - WELL_MARGIN, tap_top - 0.5 - 0.2, x1 + WELL_MARGIN, y0 + height + WELL_MARGIN)
    return res_unit(x0, y0, length, strips) + ((x0 + width / 2, tap_top - 0.25),)
