import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
PSDM, NSDM, LVTN, NPC, RPM, POLYRES, CAPM = (94, 20), (93, 44), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)

# devices, um
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
STRIP = 0.26
TAP_WIDTH = 0.41
TAP_GAP = 0.6
GATE_CONTACT = 0.25
PAD = 0.50
SERIES_GAP = 0.3

# met2 tracks and met3 spines
TRACK = 0.28
TRACK_PITCH = 0.56
SPINE = 0.4

# poly resistor segments
RES_WIDTH = 0.69
RES_HEAD = 2.16
RES_PITCH = 1.29

# mim units
MIM_BOTTOM = 0.14
VIA3_SIZE = 0.2
VIA3_PITCH = 0.4
VIA3_INSET = 0.2


def schematic_devices(cell):
    """{name: (w, l, (drain, gate, source), bulk, model)} of every transistor in spice/CELL.spice"""
    found = {}
    with open(os.path.join(ROOT, "spice", cell + ".spice")) as netlist:
        for line in netlist:
            text = line.split("$")[0]
            words = text.split()
            if words and words[0].upper().startswith("X") and len(words) > 5:
                values = dict(re.findall(r"(\w+)=([\d.]+)", text))
                found[words[0].upper()] = (float(values.get("w", 0)), float(values.get("l", 0)),
                                           tuple(words[1:4]), words[4], words[5])
    return found


def output_path(cell):
    return os.path.join(ROOT, "build", "gds", cell + ".gds")


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


class Drawing:
    """shapes of one cell; terminals and rails record where each net's met1 must be reached"""

    def __init__(self, name="drawing", dry=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.dry = dry
        self.terminals = []
        self.rails = []

    def box(self, layer, x0, y0, x1, y1):
        if not self.dry:
            shape = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
            self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, grid(x), grid(y)))

    def terminal(self, net, x, attach, channel):
        self.terminals.append((net, x, attach, channel))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.cell.bbox()
        print(f"{self.cell.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {path}")

    def mcon_column(self, x, y0, y1):
        count = max(1, int((y1 - y0 - CONTACT) / MCON_PITCH + 1e-9) + 1)
        start = (y0 + y1 - (count - 1) * MCON_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(MCON, x - CONTACT / 2, start + n * MCON_PITCH, x + CONTACT / 2, start + n * MCON_PITCH + CONTACT)
        return start - 0.06, start + (count - 1) * MCON_PITCH + CONTACT + 0.06

    def contact_column(self, x, y0, y1):
        """licons, li and mcons centred on x over y0..y1; returns the span that met1 must cover"""
        count = max(1, int((y1 - y0 - 0.24 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        start = (y0 + y1 - (count - 1) * CONTACT_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(LICON, x - CONTACT / 2, start + n * CONTACT_PITCH, x + CONTACT / 2, start + n * CONTACT_PITCH + CONTACT)
        low, high = start - 0.08, start + (count - 1) * CONTACT_PITCH + CONTACT + 0.08
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        self.box(LI, x - CONTACT / 2, low, x + CONTACT / 2, high)
        return self.mcon_column(x, low, high)

    def mos(self, x, y, w, l, nets, channel, down):
        """one finger, its gate contact on the side of its channel; returns its diffusion's right edge"""
        drain, gate, source = nets
        return self.chain(x, y, w, [source, (gate, l), drain], channel, down)

    def chain(self, x, y, w, parts, channel, down, gap=SERIES_GAP, joined=False):
        """gates side by side in one diffusion, contacted on the side of their channel. parts alternate nodes
        (a net, or None for an uncontacted series node, which leaves gap between the gates) and gates (net, l).
        Joined gates of one net share a poly bar and a single contact in its middle. Returns the right edge."""
        nodes, gates = parts[0::2], parts[1::2]
        # short gates push the contact columns out, so that the gate's met1 clears theirs
        offsets = [max(0.08, 0.32 - l / 2) for _, l in gates]
        column = x + 0.11 + CONTACT / 2
        span = self.contact_column(column, y, y + w)
        self.terminal(nodes[0], column, span[down], channel)
        left = column + CONTACT / 2 + offsets[0]
        placed = []
        for n, (net, l) in enumerate(gates):
            placed.append((left, net, l))
            right = left + l
            if n + 1 == len(gates):
                break
            if nodes[n + 1] is None:
                left = right + gap
                continue
            clear = max(offsets[n], offsets[n + 1])
            column = right + clear + CONTACT / 2
            span = self.contact_column(column, y, y + w)
            self.terminal(nodes[n + 1], column, span[down], channel)
            left = column + CONTACT / 2 + clear
        column = right + offsets[-1] + CONTACT / 2
        span = self.contact_column(column, y, y + w)
        self.terminal(nodes[-1], column, span[down], channel)
        end = column + CONTACT / 2 + 0.11
        self.box(DIFF, x, y, end, y + w)

        # gates
        contact = y - GATE_CONTACT - CONTACT if down else y + w + GATE_CONTACT
        for left, net, l in placed:
            if down:
                self.box(POLY, left, y - PAD, left + l, y + w + 0.13)
            else:
                self.box(POLY, left, y - 0.13, left + l, y + w + PAD)
        if joined:
            first, last = placed[0], placed[-1]
            bar = (y - PAD, y - 0.15) if down else (y + w + 0.15, y + w + PAD)
            self.box(POLY, first[0], bar[0], last[0] + last[2], bar[1])
            contacts = [((first[0] + last[0] + last[2]) / 2, first[1])]
        else:
            contacts = []
            for left, net, l in placed:
                middle = left + l / 2
                if l < 0.33:
                    self.box(POLY, middle - 0.165, contact - 0.05, middle + 0.165, contact + CONTACT + 0.08)
                contacts.append((middle, net))
        for middle, net in contacts:
            self.poly_contact(middle, contact + CONTACT / 2, 0.33)
            self.terminal(net, middle, contact + CONTACT + 0.06 if down else contact - 0.06, channel)
        return end

    def poly_contact(self, x, y, li_height=0.21):
        self.box(LICON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box(NPC, x - CONTACT / 2 - 0.1, y - CONTACT / 2 - 0.1, x + CONTACT / 2 + 0.1, y + CONTACT / 2 + 0.1)
        self.box(LI, x - 0.165, y - li_height / 2, x + 0.165, y + li_height / 2)
        self.box(MCON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def contact_row(self, x0, x1, y):
        """licons, li, mcons and met1 across the end of a vertical diffusion, centred on y; returns the met1 box"""
        count = max(1, int((x1 - x0 - 0.24 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        start = snap((x0 + x1 - (count - 1) * CONTACT_PITCH - CONTACT) / 2)
        for n in range(count):
            left = start + n * CONTACT_PITCH
            self.box(LICON, left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)
        low, high = start - 0.08, start + (count - 1) * CONTACT_PITCH + CONTACT + 0.08
        self.box(LI, low, y - 0.105, high, y + 0.105)
        count = max(1, int((high - low - CONTACT) / MCON_PITCH + 1e-9) + 1)
        start = snap((low + high - (count - 1) * MCON_PITCH - CONTACT) / 2)
        for n in range(count):
            self.box(MCON, start + n * MCON_PITCH, y - CONTACT / 2, start + n * MCON_PITCH + CONTACT, y + CONTACT / 2)
        pad = (start - 0.06, y - 0.115, start + (count - 1) * MCON_PITCH + CONTACT + 0.06, y + 0.115)
        self.box(MET1, *pad)
        return pad

    def upright(self, x, y, w, l, nets):
        """a finger turned upright with its diffusion's bottom-left corner at (x, y): drain at the top, source at
        the bottom, gate contact on the right at mid-height. Returns the met1 pads (x, y) of drain, gate and
        source, and its length."""
        finger = Drawing("finger", self.dry)
        length = finger.mos(0.0, 0.0, w, l, nets, None, True)
        turn = db.Trans(1, False, grid(x + w), grid(y))
        for index in finger.layout.layer_indexes():
            info = finger.layout.get_info(index)
            target = self.layout.layer(info.layer, info.datatype)
            for shape in finger.cell.shapes(index).each():
                self.cell.shapes(target).insert(shape.box.transformed(turn))
        pads = [(x + w / 2, y + length - 0.195), (x + w + 0.335, y + length / 2), (x + w / 2, y + 0.195)]
        for px, py in pads:
            self.box(MET1, px - 0.145, py - 0.145, px + 0.145, py + 0.145)
        return pads, length

    def tap_column(self, x, y, height, net, channel, down):
        self.box(TAP, x, y, x + TAP_WIDTH, y + height)
        span = self.contact_column(x + TAP_WIDTH / 2, y, y + height)
        self.terminal(net, x + TAP_WIDTH / 2, span[down], channel)
        return x + TAP_WIDTH

    def tap_strap(self, x, y0, y1, rail, abut=False):
        """a tap column over y0..y1 whose met1 runs on to y = rail; abut takes the tap itself there too.
        Returns the span of its contacts' met1."""
        low, high = (min(y0, rail), max(y1, rail)) if abut else (y0, y1)
        self.box(TAP, x, low, x + TAP_WIDTH, high)
        middle = x + TAP_WIDTH / 2
        span = self.contact_column(middle, y0, y1)
        self.box(MET1, middle - STRIP / 2, min(span[0], rail), middle + STRIP / 2, max(span[1], rail))
        return span

    def tap_contacts(self, x0, x1, y):
        """licons, li and mcons along a horizontal tap of TAP_WIDTH from y"""
        count = int((x1 - x0 - 0.24 - CONTACT) / CONTACT_PITCH) + 1
        start = (x0 + x1 - (count - 1) * CONTACT_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(LICON, start + n * CONTACT_PITCH, y + 0.12, start + n * CONTACT_PITCH + CONTACT, y + 0.29)
        self.box(LI, start - 0.08, y + 0.04, start + (count - 1) * CONTACT_PITCH + CONTACT + 0.08, y + 0.37)
        count = int((x1 - x0 - 0.4 - CONTACT) / MCON_PITCH) + 1
        start = (x0 + x1 - (count - 1) * MCON_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(MCON, start + n * MCON_PITCH, y + 0.12, start + n * MCON_PITCH + CONTACT, y + 0.29)

    def tap_rail(self, x0, x1, y, net):
        """a horizontal tap under met1 and met2 of its net"""
        self.box(TAP, x0, y, x1, y + TAP_WIDTH)
        self.tap_contacts(x0, x1, y)
        self.box(MET1, x0, y, x1, y + TAP_WIDTH)
        count = int((x1 - x0 - 0.4 - 0.15) / 0.5) + 1
        start = (x0 + x1 - (count - 1) * 0.5 - 0.15) / 2
        for n in range(count):
            self.box(VIA1, start + n * 0.5, y + 0.13, start + n * 0.5 + 0.15, y + 0.28)
        self.rails.append((net, x0, x1, y))

    def spines(self, ends, x_of, ports):
        """a met3 spine at x_of[net] over each net's via2 heights in ends, ports labelled at the top;
        returns the ports left without one"""
        for net, ys in ends.items():
            x = x_of[net]
            low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.8)
            self.box(MET3, x - SPINE / 2, low, x + SPINE / 2, high)
            if net in ports:
                self.label(MET3_LABEL, net, x, high - 0.2)
        return [net for net in ports if net not in ends]

    def resistor_segment(self, centre, y, length):
        """one vertical res_high_po segment with slotted head contacts; returns its bottom and top heads.
        The caller draws RPM, PSDM and NPC around the whole array."""
        bottom_head = (y, y + RES_HEAD + 0.08)
        body = (y + RES_HEAD, y + RES_HEAD + length)
        top_head = (body[1] - 0.08, body[1] + RES_HEAD)
        left, right = centre - RES_WIDTH / 2, centre + RES_WIDTH / 2
        self.box(POLY, left, y, right, top_head[1])
        self.box(POLYRES, left, body[0], right, body[1])
        for low, high in (bottom_head, top_head):
            self.box(LICON, centre - 0.095, low + 0.12, centre + 0.095, low + 2.12)
            self.box(LI, left, low, right, high)
        return bottom_head, top_head

    def head_metal(self, centre, head):
        self.box(MCON, centre - 0.085, head[0] + 0.3, centre + 0.085, head[0] + 0.47)
        self.box(MCON, centre - 0.085, head[1] - 0.47, centre + 0.085, head[1] - 0.3)
        self.box(MET1, centre - RES_WIDTH / 2, head[0] + 0.24, centre + RES_WIDTH / 2, head[1] - 0.24)

    def head_bridge(self, layer, first, second, head):
        self.box(layer, first - RES_WIDTH / 2, head[0] + 0.24, second + RES_WIDTH / 2, head[1] - 0.24)

    def mim(self, x, y, w, l, bottom=MIM_BOTTOM):
        """cap_mim_m3_1 of w x l um at (x, y): capm on a met3 bottom plate that reaches bottom um past it,
        the top plate taken up to met4 by a row of via3 across its middle"""
        self.box(MET3, x - bottom, y - bottom, x + w + bottom, y + l + bottom)
        self.box(CAPM, x, y, x + w, y + l)
        self.box(MET4, x, y, x + w, y + l)
        count = int((w - 2 * VIA3_INSET - VIA3_SIZE) / VIA3_PITCH + 1e-9) + 1
        start = x + (w - (count - 1) * VIA3_PITCH - VIA3_SIZE) / 2
        middle = y + (l - VIA3_SIZE) / 2
        for n in range(count):
            self.box(VIA3, start + n * VIA3_PITCH, middle, start + n * VIA3_PITCH + VIA3_SIZE, middle + VIA3_SIZE)


def bound(boxes, grow):
    return (min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
            max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)


class Channel:
    """horizontal met2 tracks between rows, a net each; terminals reach them on met1 from below and above"""

    def __init__(self, index, below, above=frozenset()):
        self.index = index
        shared = below & above
        self.nets = sorted(below - shared) + sorted(shared) + sorted(above - shared)
        self.y = {}

    def place(self, bottom, slots=None):
        for n, net in enumerate(self.nets):
            self.y[net] = bottom + TRACK / 2 + n * TRACK_PITCH
        return bottom + max(slots or 0, len(self.nets)) * TRACK_PITCH - (TRACK_PITCH - TRACK)

    def span(self, net, x, attach):
        y = self.y[net]
        return (x, min(attach, y - 0.175), max(attach, y + 0.175))

    def clashes(self, drawn, trial):
        spans = [(net, self.span(net, x, attach)) for net, x, attach, channel in drawn if channel == self.index]
        for net, x, attach, channel in trial:
            if channel != self.index:
                continue
            _, low, high = self.span(net, x, attach)
            for other, (x_other, low_other, high_other) in spans:
                if ((other != net or abs(x - x_other) > 0.001) and abs(x - x_other) < STRIP + 0.15
                        and low < high_other + 0.15 and low_other < high + 0.15):
                    return True
        return False
