import sys

from primitives import (TRACK, TRACK_PITCH, CONTACT, GATE_CONTACT, LVTN, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4,
                        MIM_BOTTOM, NSDM, NWELL, PAD, PSDM, STRIP, TAP, TAP_GAP, TAP_WIDTH, VIA1, VIA2, VIA3, Drawing,
                        bound, output_path, schematic_devices)

SCHEMATIC = "stab_filter"

PORTS = ["VDDA", "VSS", "IN", "BASE", "FS", "PDA", "PDAB", "VBP", "VBN"]

NMOS, PMOS, LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# model and bulk that each placed device is drawn for
EXPECTED = {
    "XMA": (NMOS, "VSS"), "XMB": (NMOS, "VSS"), "XMF": (LVT, "F"), "XMD": (LVT, "F"), "XMR": (NMOS, "VSS"),
    "XSF1": (PMOS, "VDDA"), "XSF2": (PMOS, "VDDA"), "XSG": (PMOS, "VDDA"), "XSN": (PMOS, "VDDA"),
    "XNR": (NMOS, "VSS"), "XNRB": (NMOS, "VSS"), "XSH1": (NMOS, "VSS"), "XSH1B": (NMOS, "VSS"),
    "XSH2": (NMOS, "VSS"), "XSH2B": (NMOS, "VSS"),
    "XPF": (NMOS, "VSS"), "XPG": (NMOS, "VSS"), "XPN": (NMOS, "VSS"),
    "XIFN": (NMOS, "VSS"), "XIGN": (NMOS, "VSS"), "XIBN": (NMOS, "VSS"),
    "XIFP": (PMOS, "VDDA"), "XIGP": (PMOS, "VDDA"), "XIBP": (PMOS, "VDDA"),
    "XMTN": (NMOS, "VSS"), "XMTP": (LVT, "VDDA"), "XMDN": (NMOS, "VSS"), "XMDP": (LVT, "VDDA"),
    "XMTX": (NMOS, "VSS"), "XMTH": (NMOS, "VSS"),
}
CAPACITORS = {"XCF1": ("BASE", "VSS"), "XCF2": ("BASE", "VSS"), "XCF3": ("BASE", "VSS"), "XCF4": ("BASE", "VSS"),
              "XCKN": ("NREF", "PDAB")}

# placement, um
DEVICE_GAP = 0.8
GROUP_GAP = 1.5
MARGIN = 0.6
UPRIGHT_GAP = 1.2
STACK_GAP = 0.42
MIM_GAP = 1.0
MIM_CLEAR = 1.4
RING_GAP = 0.8

# routing, um
RISER_PITCH = 0.6


class Channel:
    """horizontal met2 tracks in a fixed order, bottom first"""

    def __init__(self, name, nets):
        self.name = name
        self.nets = nets
        self.y = {}

    def place(self, bottom):
        self.bottom = bottom
        for n, net in enumerate(self.nets):
            self.y[net] = bottom + TRACK / 2 + n * TRACK_PITCH
        self.top = bottom + len(self.nets) * TRACK_PITCH - (TRACK_PITCH - TRACK)
        return self.top


class Floor:
    """the drawing with its terminals; a terminal is a met1 span at x that a strip joins to its net's track"""

    def __init__(self):
        self.drawing = Drawing(SCHEMATIC)
        self.wires = []
        self.extra = {}
        self.labels = set()

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, y)
        self.labels.add(text)

    def strip_of(self, wire):
        net, x, low, high, channel = wire
        if channel == "ring":
            return net, x, self.ring_y + 0.1, high
        y = channel.y[net]
        return net, x, min(low, y - 0.175), max(high, y + 0.175)

    def clashes(self, trial):
        drawn = [self.strip_of(wire) for wire in self.wires]
        for wire in trial:
            net, x, low, high = self.strip_of(wire)
            for other, x_other, low_other, high_other in drawn:
                apart = abs(x - x_other)
                if (other != net or apart > 0.001) and apart < 0.45 and low < high_other + 0.15 and low_other < high + 0.15:
                    return True
        return False

    def add(self, wires):
        self.wires.extend(wires)


def column_span(y, w):
    return Drawing(dry=True).contact_column(0.0, y, y + w)


def gate_x(x, l):
    return x + max(0.08, 0.32 - l / 2) + CONTACT + 0.11 + l / 2


def device(floor, x, y, w, l, nets, gate_side, reach, dry=False):
    """one finger with its gate contact below or above; reach names the channel (or the ring) that each of
    drain, source and gate joins. Returns its right edge and its terminals."""
    drain, gate, source = nets
    target = Drawing(dry=True) if dry else floor.drawing
    right = target.mos(x, y, w, l, nets, None, gate_side == "down")
    low, high = column_span(y, w)
    wires = [(source, x + 0.195, low, high, reach[1]), (drain, right - 0.195, low, high, reach[0])]
    span = (y - 0.48, y - 0.19) if gate_side == "down" else (y + w + 0.19, y + w + 0.48)
    wires.append((gate, gate_x(x, l), span[0], span[1], reach[2]))
    return right, wires


def stack(floor, x, y, w, l, nets, below, channel):
    """two gates in series on one diffusion under one poly bar; the drain and the gate reach the channel above,
    the source the ring below"""
    drain, gate, source = nets
    parts = [drain, (gate, l), None, (gate, l), source]
    right = floor.drawing.chain(x, y, w, parts, None, False, gap=STACK_GAP, joined=True)
    low, high = column_span(y, w)
    contact = y + w + GATE_CONTACT
    wires = [(drain, x + 0.195, low, high, channel), (gate, (x + right) / 2, contact - 0.06, contact + 0.23, channel),
             (source, right - 0.195, low, high, below)]
    return right, wires


def slide(floor, x, build):
    """build(x, dry) gives (right, wires); moves right until none of its strips touches another net's"""
    while True:
        _, trial = build(x, True)
        if not floor.clashes(trial):
            break
        x += 0.1
    right, wires = build(x, False)
    floor.add(wires)
    return x, right


def tie(floor, x, y, height, net, channels, dry):
    if not dry:
        floor.drawing.tap_column(x, y, height, net, None, False)
    low, high = column_span(y, height)
    return x + TAP_WIDTH, [(net, x + TAP_WIDTH / 2, low, high, channel) for channel in channels]


def via1(floor, x, y):
    floor.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pad_via(floor, x, y):
    floor.box(MET1, x - STRIP / 2, y - 0.2, x + STRIP / 2, y + 0.2)
    via1(floor, x, y)


def via2(floor, x, y):
    floor.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(floor, x, y):
    floor.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def implant(floor, layer, boxes):
    floor.box(layer, *bound(boxes, 0.125))


def plan(found):
    missing = [name for name in list(EXPECTED) + list(CAPACITORS) if name not in found]
    if missing:
        sys.exit(f"devices missing from the schematic: {missing}")
    for name, (model, bulk) in EXPECTED.items():
        if found[name][4] != model or found[name][3] != bulk:
            sys.exit(f"{name} is {found[name][4]} on {found[name][3]}, and its place is for {model} on {bulk}")
    for name, plates in CAPACITORS.items():
        w, l, nets, _, _ = found[name]
        if nets[2] != MIM or nets[:2] != plates:
            sys.exit(f"{name} is {nets[2]} between {nets[:2]}, and its place is for {MIM} between {plates}")
    for upper, lower in (("XSH1", "XSH1B"), ("XNR", "XNRB"), ("XSH2", "XSH2B")):
        a, b = found[upper], found[lower]
        if a[2][2] != b[2][0] or a[2][1] != b[2][1] or a[0] != b[0]:
            sys.exit(f"{upper} and {lower} are drawn as one stack, with one gate, one width and a shared node")
    return found


def main():
    device_of = plan(schematic_devices(SCHEMATIC))

    def size(name):
        return device_of[name][0], device_of[name][1]

    def nets(name):
        return device_of[name][2]

    floor = Floor()
    cf_w, cf_l = size("XCF1")
    ck_w, ck_l = size("XCKN")
    array = 2 * cf_w + MIM_GAP

    # vertical plan: ring, stacks and logic, control channel, switches and loop devices, loop channel, uprights
    lower = Channel("lower", ["FS", "FS_M", "VDDA", "PDA", "FS_B", "FS_ON", "H", "NREF"])
    loop = Channel("loop", ["H", "NREF", "VDDA", "VSS", "F", "X", "GATE", "IN", "BASE"])
    floor.ring_y = -2.0
    row1 = floor.ring_y + TAP_WIDTH + TAP_GAP + 0.1
    sink_w = size("XSH1")[0]
    top = lower.place(row1 + max(sink_w, size("XIFN")[0]) + PAD + MARGIN)
    row2 = top + MARGIN + PAD + 0.1
    row2_top = row2 + max(size("XMF")[0], size("XMR")[0]) + PAD
    top = loop.place(row2_top + MARGIN)
    row3 = top + MARGIN + 0.2
    left = -8.8

    # row 1: fast-settle logic, pmos in its own well, then nmos
    x = left
    well = []
    tap, wires = tie(floor, x, row1, 0.84, "VDDA", [lower], False)
    floor.add(wires)
    implant(floor, NSDM, [(x, row1, tap, row1 + 0.84)])
    well.append((x, row1, tap, row1 + 0.84))
    x = tap + TAP_GAP
    diffs = []
    for name in ("XIFP", "XIGP", "XIBP"):
        w, l = size(name)
        right, wires = device(floor, x, row1, w, l, nets(name), "up", (lower, lower, lower))
        floor.add(wires)
        diffs.append((x, row1, right, row1 + w))
        x = right + DEVICE_GAP
    implant(floor, PSDM, diffs)
    floor.box(NWELL, *bound(well + diffs, 0.18))
    x = x - DEVICE_GAP + GROUP_GAP
    diffs = []
    for name in ("XIFN", "XIGN", "XIBN"):
        w, l = size(name)
        source = "ring" if nets(name)[2] == "VSS" else lower
        right, wires = device(floor, x, row1, w, l, nets(name), "up", (lower, source, lower))
        floor.add(wires)
        diffs.append((x, row1, right, row1 + w))
        x = right + DEVICE_GAP
    implant(floor, NSDM, diffs)
    logic_end = x

    # row 2, left: the switches and clamps, gates down to the control channel and channels up to the loop's
    up, down = loop, lower
    x, right = slide(floor, left, lambda x, dry: tie(floor, x, row2, 0.84, "VSS", [loop], dry))
    implant(floor, PSDM, [(x, row2, right, row2 + 0.84)])
    x = right + TAP_GAP
    diffs = []
    for name in ("XPN", "XPF", "XPG", "XMTX", "XMTH", "XMDN", "XMTN"):
        w, l = size(name)
        x, right = slide(floor, x, lambda x, dry: device(floor, x, row2, w, l, nets(name), "down", (up, up, down), dry))
        diffs.append((x, row2, right, row2 + w))
        x = right + DEVICE_GAP
    implant(floor, NSDM, diffs)
    x, right = slide(floor, x - DEVICE_GAP + GROUP_GAP,
                     lambda x, dry: tie(floor, x, row2, 0.84, "VDDA", [loop, lower], dry))
    well = [(x, row2, right, row2 + 0.84)]
    implant(floor, NSDM, well)
    x = right + TAP_GAP
    diffs = []
    for name in ("XMTP", "XMDP"):
        w, l = size(name)
        x, right = slide(floor, x, lambda x, dry: device(floor, x, row2, w, l, nets(name), "down", (up, up, down), dry))
        diffs.append((x, row2, right, row2 + w))
        x = right + DEVICE_GAP
    implant(floor, PSDM, diffs)
    floor.box(LVTN, *bound(diffs, 0.18))
    floor.box(NWELL, *bound(well + diffs, 0.18))
    switch_end = x - DEVICE_GAP

    # row 1, right: the sink stacks beside their reference, single dummies at the ends, clear of the control tracks
    control_end = max(wire[1] for wire in floor.wires if wire[4] is lower) + 1.0
    x = max(logic_end, control_end)
    sink_l = size("XSH1")[1]
    diffs = []
    dummy = ("VSS", "VSS", "VSS")
    for kind, name in (("dummy", "XSH1"), ("stack", "XSH1"), ("stack", "XNR"), ("stack", "XSH2"), ("dummy", "XSH2")):
        if kind == "dummy":
            right, wires = device(floor, x, row1, sink_w, sink_l, dummy, "up", ("ring",) * 3)
        else:
            upper, bottom = nets(name), nets(name + "B")
            right, wires = stack(floor, x, row1, sink_w, sink_l, (upper[0], upper[1], bottom[2]), "ring", lower)
        floor.add(wires)
        diffs.append((x, row1, right, row1 + sink_w))
        x = right + DEVICE_GAP
    implant(floor, NSDM, diffs)
    sinks = (diffs[0][0], diffs[-1][2])

    # row 2, right: the replica with its tap, risers of h and nref, the f pair with dummies in its own well
    x = switch_end + GROUP_GAP
    w, l = size("XMR")
    tap, wires = tie(floor, x, row2, w, "VSS", [loop], False)
    floor.add(wires)
    implant(floor, PSDM, [(x, row2, tap, row2 + w)])
    x = tap + TAP_GAP
    diffs = []
    right, wires = device(floor, x, row2, w, l, nets("XMR"), "up", (up, up, up))
    floor.add(wires)
    diffs.append((x, row2, right, row2 + w))
    x = right + DEVICE_GAP
    implant(floor, NSDM, diffs)
    x = max(x, sinks[0] + 1.0)
    for net in ("H", "NREF"):
        riser = lambda x, dry: (x, [(net, x, lower.y[net], loop.y[net], channel) for channel in (lower, loop)])
        x, _ = slide(floor, x + 0.3, riser)
        x += RISER_PITCH - 0.3
    x += 0.9
    w, l = size("XMF")
    well = [(x, row2, x + TAP_WIDTH, row2 + w)]
    tap, wires = tie(floor, x, row2, w, "F", [loop], False)
    floor.add(wires)
    implant(floor, NSDM, well)
    x = tap + TAP_GAP
    diffs = []
    for name in ("dummy", "XMF", "XMD", "dummy"):
        pair_nets = ("F", "F", "F") if name == "dummy" else nets(name)
        right, wires = device(floor, x, row2, w, l, pair_nets, "up", (up, up, up))
        floor.add(wires)
        diffs.append((x, row2, right, row2 + w))
        x = right + DEVICE_GAP
    implant(floor, PSDM, diffs)
    floor.box(LVTN, *bound(diffs, 0.18))
    x = x - DEVICE_GAP + TAP_GAP
    x, tap = slide(floor, x, lambda x, dry: tie(floor, x, row2, w, "F", [loop], dry))
    well.append((x, row2, tap, row2 + w))
    implant(floor, NSDM, [well[-1]])
    floor.box(NWELL, *bound(well + diffs, 0.18))
    right_end = max(tap, sinks[1])

    # uprights over the loop channel: the pseudo-resistor pair with dummies, then the vbp units in their well
    def uprights(x0, draw):
        target = floor.drawing if draw else Drawing(dry=True)
        wires = []
        w, l = size("XMA")
        pitch = w + UPRIGHT_GAP
        order = [("dummy", ("VSS",) * 3), ("XMA", None), ("XMB", None), ("dummy", ("VSS",) * 3)]
        pads = []
        for n, (name, dummy_nets) in enumerate(order):
            drain, gate, source = dummy_nets or nets(name)
            # x at the top, the input side at the bottom
            turned = (source, gate, drain) if name != "dummy" else dummy_nets
            pad, length = target.upright(x0 + n * pitch, row3, w, l, turned)
            pads.append((name, turned, pad))
            wires.append((turned[2], pad[2][0], pad[2][1] - 0.145, pad[2][1] + 0.145, loop))
        if draw:
            implant(floor, NSDM, [(x0, row3, x0 + 3 * pitch + w, row3 + length)])
        gate_riser = x0 + 3 * pitch + w + 1.0
        x_riser = gate_riser + RISER_PITCH
        if draw:
            for name, turned, pad in pads:
                if name == "dummy":
                    px = pad[0][0]
                    floor.box(MET1, px - STRIP / 2, pad[2][1], px + STRIP / 2, pad[0][1])
                    floor.box(MET1, px, pad[1][1] - 0.145, pad[1][0], pad[1][1] + 0.145)
            a, b = pads[1][2], pads[2][2]
            floor.box(MET1, a[0][0], a[0][1] - 0.145, b[0][0], b[0][1] + 0.145)
            floor.box(MET1, a[1][0], a[1][1] - 0.145, b[1][0], b[1][1] + 0.145)
            pad_via(floor, *b[1])
            floor.box(MET2, b[1][0] - 0.2, b[1][1] - 0.14, gate_riser + 0.2, b[1][1] + 0.14)
            via1(floor, gate_riser, b[1][1])
            pad_via(floor, *b[0])
            floor.box(MET2, b[0][0] - 0.2, b[0][1] - 0.14, x_riser + 0.2, b[0][1] + 0.14)
            via1(floor, x_riser, b[0][1])
        wires.append(("GATE", gate_riser, pads[2][2][1][1] - 0.2, pads[2][2][1][1] + 0.2, loop))
        wires.append(("X", x_riser, pads[2][2][0][1] - 0.2, pads[2][2][0][1] + 0.2, loop))

        # vbp units, drains at the bottom
        w, l = size("XSG")
        pitch = w + UPRIGHT_GAP
        start = x_riser + 2.3
        names = ("XSG", "XSF1", "XSF2", "XSN")
        pads = []
        for n, name in enumerate(names):
            drain, gate, source = nets(name)
            pad, length = target.upright(start + n * pitch, row3, w, l, (source, gate, drain))
            pads.append(pad)
            wires.append((drain, pad[2][0], pad[2][1] - 0.145, pad[2][1] + 0.145, loop))
        end = start + 3 * pitch + w
        rail_y = row3 + length + TAP_GAP
        vdda_riser = end + 1.3
        wires.append(("VDDA", vdda_riser, rail_y + 0.1, rail_y + 0.3, loop))
        if draw:
            diffs = [(start, row3, end, row3 + length)]
            implant(floor, PSDM, diffs)
            floor.drawing.tap_rail(start - 1.0, vdda_riser + 0.5, rail_y, "VDDA")
            floor.box(MET2, start - 1.0, rail_y, vdda_riser + 0.5, rail_y + TAP_WIDTH)
            rail = (start - 1.0, rail_y, end + 0.3, rail_y + TAP_WIDTH)
            floor.box(NSDM, start - 1.0 - 0.125, rail_y - 0.125, vdda_riser + 0.5 + 0.125, rail_y + TAP_WIDTH + 0.125)
            side = start - TAP_GAP - TAP_WIDTH
            floor.drawing.tap_strap(side, row3, row3 + length, rail_y + 0.2)
            floor.box(NSDM, side - 0.125, row3 - 0.125, side + TAP_WIDTH + 0.125, rail_y)
            floor.box(NWELL, *bound(diffs + [rail, (side, row3, side, row3), (vdda_riser + 0.5, rail_y, vdda_riser + 0.5, rail_y)], 0.18))
            for pad in pads:
                floor.box(MET1, pad[0][0] - STRIP / 2, pad[0][1], pad[0][0] + STRIP / 2, rail_y + 0.2)
            floor.box(MET1, pads[0][1][0] - 0.145, pads[0][1][1] - 0.145, end + 1.0, pads[0][1][1] + 0.145)
            pad_via(floor, end + 0.8, pads[0][1][1])
            floor.extra["VBP"] = (end + 0.8, pads[0][1][1])
        return wires, end

    x0 = 0.3
    while True:
        wires, _ = uprights(x0, False)
        if not floor.clashes(wires):
            break
        x0 += 0.1
    wires, units_end = uprights(x0, True)
    floor.add(wires)
    right_end = max(right_end, units_end)

    # filter capacitor over the devices, base brought down beside it on the left
    for i in range(2):
        for j in range(2):
            floor.drawing.mim(i * (cf_w + MIM_GAP), j * (cf_l + MIM_GAP), cf_w, cf_l)
    floor.box(MET4, 0, 0, array, array)
    floor.box(MET3, -MIM_BOTTOM, -MIM_BOTTOM, array + MIM_BOTTOM, array + MIM_BOTTOM)
    base_y = loop.y["BASE"]
    drop = -MIM_CLEAR - 0.45
    floor.box(MET4, drop - 0.45, base_y - 0.35, 0.0, base_y + 0.35)
    floor.box(MET3, drop - 0.95, base_y - 0.25, drop + 0.15, base_y + 0.25)
    via3(floor, drop - 0.15, base_y)
    via2(floor, drop - 0.65, base_y)
    floor.extra["BASE"] = (drop - 0.65, base_y)
    floor.label(MET3_LABEL, "BASE", drop - 0.65, base_y)

    # kick capacitor left of the array, above the base drop; its top plate comes down to nref in the loop channel
    kick_x, kick_y = drop - 0.95 - ck_w, base_y + 0.25 + MIM_CLEAR + 0.2
    floor.drawing.mim(kick_x, kick_y, ck_w, ck_l)
    floor.box(MET3, left - 0.9, kick_y - MIM_BOTTOM, kick_x, kick_y + 1.0)
    floor.label(MET3_LABEL, "PDAB", left - 0.5, kick_y + 0.4)
    nref_y = kick_y + ck_l + MIM_CLEAR + 0.3
    drop_wire = lambda x, dry: (x, [("NREF", x, loop.y["NREF"], nref_y + 0.2, loop)])
    nref_x, _ = slide(floor, kick_x + 0.6, drop_wire)
    if nref_x > kick_x + ck_w - 0.6:
        sys.exit("no place for the kick capacitor's drop to nref")
    floor.box(MET4, nref_x - 0.4, kick_y + ck_l - 0.5, nref_x + 0.4, nref_y + 1.0)
    floor.box(MET3, nref_x - 0.4, nref_y - 0.25, nref_x + 0.4, nref_y + 1.0)
    via3(floor, nref_x, nref_y + 0.65)
    via2(floor, nref_x, nref_y)
    floor.box(MET2, nref_x - 0.2, nref_y - 0.25, nref_x + 0.2, nref_y + 0.25)
    via1(floor, nref_x, nref_y)

    # ring of p-tap round everything, the vss net of the stacks and the logic
    ring = (left - RING_GAP - TAP_WIDTH, floor.ring_y, max(right_end, array) + RING_GAP + 0.6,
            max(array + MIM_BOTTOM, kick_y + ck_l) + RING_GAP)
    x0, y0, x1, y1 = ring
    for side in ((x0, y0, x1, y0 + TAP_WIDTH), (x0, y1 - TAP_WIDTH, x1, y1),
                 (x0, y0, x0 + TAP_WIDTH, y1), (x1 - TAP_WIDTH, y0, x1, y1)):
        floor.box(TAP, *side)
        floor.box(MET1, *side)
        implant(floor, PSDM, [side])
    for y in (y0, y1 - TAP_WIDTH):
        floor.drawing.tap_contacts(x0 + TAP_WIDTH, x1 - TAP_WIDTH, y)
    for x in (x0, x1 - TAP_WIDTH):
        floor.drawing.contact_column(x + TAP_WIDTH / 2, y0 + TAP_WIDTH + 0.2, y1 - TAP_WIDTH - 0.2)
    floor.label(MET1_LABEL, "VSS", x0 + TAP_WIDTH / 2, (y0 + y1) / 2)

    # bottom plate to the ring on the right
    plate_y = array - 3.0
    floor.box(MET3, array, plate_y - 0.4, x1, plate_y + 0.4)
    floor.box(MET2, x1 - TAP_WIDTH, plate_y - 1.0, x1, plate_y + 0.3)
    via2(floor, x1 - TAP_WIDTH / 2, plate_y)
    via1(floor, x1 - TAP_WIDTH / 2, plate_y - 0.7)

    # strips, tracks and port ends
    for wire in floor.wires:
        net, x, low, high = floor.strip_of(wire)
        floor.box(MET1, x - STRIP / 2, low, x + STRIP / 2, high)
        if wire[4] != "ring":
            via1(floor, x, wire[4].y[net])
    ends = {("lower", "FS"): x0, ("lower", "PDA"): x0, ("lower", "VDDA"): x0, ("loop", "IN"): x0,
            ("loop", "VSS"): x0 + TAP_WIDTH / 2, ("loop", "BASE"): floor.extra["BASE"][0]}
    for channel in (lower, loop):
        for net, y in channel.y.items():
            xs = [wire[1] for wire in floor.wires if wire[4] is channel and wire[0] == net]
            if (channel.name, net) in ends:
                xs.append(ends[channel.name, net])
            if not xs:
                sys.exit(f"no terminal on {net} in the {channel.name} channel")
            floor.box(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            if (channel.name, net) in ends and net in ("FS", "PDA", "VDDA", "IN"):
                floor.label(MET2_LABEL, net, min(xs) - 0.1, y)
    via1(floor, x0 + TAP_WIDTH / 2, loop.y["VSS"])

    # vbp out to the right edge, vbn alone beside it
    vx, vy = floor.extra["VBP"]
    floor.box(MET2, vx - 0.2, vy - 0.14, x1, vy + 0.14)
    floor.label(MET2_LABEL, "VBP", x1 - 0.2, vy)
    floor.box(MET2, x1 - 1.2, vy + 1.0, x1, vy + 1.28)
    floor.label(MET2_LABEL, "VBN", x1 - 0.2, vy + 1.14)

    unlabelled = [port for port in PORTS if port not in floor.labels]
    if unlabelled:
        sys.exit(f"ports without a label: {unlabelled}")
    floor.drawing.write(output_path(SCHEMATIC))
    return floor, (lower, loop)


if __name__ == "__main__":
    main()
