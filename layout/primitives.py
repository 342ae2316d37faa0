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
        # short gates push the contact columns out, so that the gate's met1 clears theirs
        offset = max(0.08, 0.32 - l / 2)
        sd = offset + CONTACT + 0.11
        right = x + 2 * sd + l
        middle = x + sd + l / 2
        self.box(DIFF, x, y, right, y + w)
        if down:
            self.box(POLY, x + sd, y - PAD, x + sd + l, y + w + 0.13)
            contact = y - GATE_CONTACT - CONTACT
        else:
            self.box(POLY, x + sd, y - 0.13, x + sd + l, y + w + PAD)
            contact = y + w + GATE_CONTACT
        if l < 0.33:
            self.box(POLY, middle - 0.165, contact - 0.05, middle + 0.165, contact + CONTACT + 0.08)
        for column, net in ((x + 0.11 + CONTACT / 2, source), (right - 0.11 - CONTACT / 2, drain)):
            span = self.contact_column(column, y, y + w)
            self.terminal(net, column, span[down], channel)
        self.box(LICON, middle - CONTACT / 2, contact, middle + CONTACT / 2, contact + CONTACT)
        self.box(NPC, middle - CONTACT / 2 - 0.1, contact - 0.1, middle + CONTACT / 2 + 0.1, contact + CONTACT + 0.1)
        self.box(LI, middle - 0.165, contact - 0.08, middle + 0.165, contact + CONTACT + 0.08)
        self.box(MCON, middle - CONTACT / 2, contact, middle + CONTACT / 2, contact + CONTACT)
        self.terminal(gate, middle, contact + CONTACT + 0.06 if down else contact - 0.06, channel)
        return right

    def tap_column(self, x, y, height, net, channel, down):
        self.box(TAP, x, y, x + TAP_WIDTH, y + height)
        span = self.contact_column(x + TAP_WIDTH / 2, y, y + height)
        self.terminal(net, x + TAP_WIDTH / 2, span[down], channel)
        return x + TAP_WIDTH

    def tap_rail(self, x0, x1, y, net):
        """a horizontal tap under met1 and met2 of its net"""
        self.box(TAP, x0, y, x1, y + TAP_WIDTH)
        count = int((x1 - x0 - 0.24 - CONTACT) / CONTACT_PITCH) + 1
        start = (x0 + x1 - (count - 1) * CONTACT_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(LICON, start + n * CONTACT_PITCH, y + 0.12, start + n * CONTACT_PITCH + CONTACT, y + 0.29)
        self.box(LI, start - 0.08, y + 0.04, start + (count - 1) * CONTACT_PITCH + CONTACT + 0.08, y + 0.37)
        count = int((x1 - x0 - 0.4 - CONTACT) / MCON_PITCH) + 1
        start = (x0 + x1 - (count - 1) * MCON_PITCH - CONTACT) / 2
        for n in range(count):
            self.box(MCON, start + n * MCON_PITCH, y + 0.12, start + n * MCON_PITCH + CONTACT, y + 0.29)
        self.box(MET1, x0, y, x1, y + TAP_WIDTH)
        count = int((x1 - x0 - 0.4 - 0.15) / 0.5) + 1
        start = (x0 + x1 - (count - 1) * 0.5 - 0.15) / 2
        for n in range(count):
            self.box(VIA1, start + n * 0.5, y + 0.13, start + n * 0.5 + 0.15, y + 0.28)
        self.rails.append((net, x0, x1, y))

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
