import sys

from primitives import (TRACK, Channel, LI, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, PAD, PSDM, RES_PITCH, RES_WIDTH,
                        RPM, STRIP, TAP_GAP, TAP_WIDTH, VIA1, VIA2, VIA3, Drawing, bound, output_path,
                        schematic_devices)

SCHEMATIC = "stab_bias"

PORTS = ["VDDA", "VSS", "PD", "VBP", "VBN", "PDA", "PDAB"]

# rows from the bottom; a dummy takes the size of the device named after it
NMOS_ROWS = [
    ["XMI1N", "XMI2N", "XMI3N", "XMS", "XMR", "XMH", "XMHA", "XMTS", "XMDA"],
    ["XMCN", "XMTN", "XMQN", "XMPS", "XMPK"],
    [("dummy", "XM2A"), "XM2A", "XM2B", "XM2C", ("dummy", "XM2C"), "XM5A"],
    [("dummy", "XM2D"), "XM2D", "XM1", "XM2E", ("dummy", "XM2E")],
    [("dummy", "XM2F"), "XM2F", "XM2G", "XM2H", ("dummy", "XM2H"), "XM5B"],
]
PMOS_ROWS = [
    [("dummy", "XM3"), "XM3", "XM4", ("dummy", "XM4"), "XMCP", "XMCG"],
    ["XM6A", "XMTP", "XM6B", "XMI1P", "XMI2P", "XMI3P", "XMTC", "XMQP"],
]
ARRAY_ROWS = (2, 3, 4)
KICK_CAPACITORS = ("XCK", "XCA")

# placement, um
DEVICE_GAP = 0.8
MARGIN = 0.6
CAP_GAP = 1.2
# a MIM plate must keep 1.34 um from met3 of another net (capm.11)
ISLAND_GAP = 1.5

# routing, um
SPINE_PITCH = 0.8


def fail(message):
    sys.exit(f"stab_bias layout: {message}")


def mos_row(drawing, x, y, units, channel, pmos, down, rail, slide=False):
    """units: (w, l, (drain, gate, source)) at diffusion bottom y; returns the row's extent, right end and rail"""
    diffs = []
    for n, (w, l, nets) in enumerate(units):
        if n:
            x += DEVICE_GAP
        while slide:
            trial = Drawing(dry=True)
            trial.mos(x, y, w, l, nets, channel.index, down)
            if not channel.clashes(drawing.terminals, trial.terminals):
                break
            x += 0.1
        right = drawing.mos(x, y, w, l, nets, channel.index, down)
        diffs.append((x, y, right, y + w))
        x = right
    start, end = diffs[0][0], diffs[-1][2]
    top = max(d[3] for d in diffs)
    implant, tap_implant = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    drawing.box(implant, *bound(diffs, 0.125))
    rail_box = None
    if rail:
        rail_y = top + TAP_GAP if down else y - TAP_GAP - TAP_WIDTH
        rail_box = (start, rail_y, end, rail_y + TAP_WIDTH)
        drawing.tap_rail(start, end, rail_y, "VDDA" if pmos else "VSS")
        drawing.box(tap_implant, *bound([rail_box], 0.125))
    low = min(y - (PAD if down else 0.13), rail_box[1] if rail_box else y)
    high = max(top + (0.13 if down else PAD), rail_box[3] if rail_box else top)
    return (low, high), end, rail_box, diffs


def plan(device):
    """each row as units, after checking that every device is where its place expects it"""
    placed = set()

    def unit(entry, model, bulk):
        name = entry[1] if isinstance(entry, tuple) else entry
        if name not in device:
            fail(f"{name} is missing from spice/{SCHEMATIC}.spice")
        w, l, nets, drawn_bulk, drawn_model = device[name]
        if drawn_model != "sky130_fd_pr__" + model or drawn_bulk != bulk:
            fail(f"{name} is {drawn_model} on {drawn_bulk}, and its place is for {model} on {bulk}")
        if isinstance(entry, tuple):
            return (w, l, (bulk, bulk, bulk))
        placed.add(name)
        return (w, l, nets)

    nmos = [[unit(entry, "nfet_01v8", "VSS") for entry in row] for row in NMOS_ROWS]
    pmos = [[unit(entry, "pfet_01v8", "VDDA") for entry in row] for row in PMOS_ROWS]

    # resistors and capacitors parse as (w, l, (a, b, third), fourth, fifth)
    segments = {name: value for name, value in device.items() if name.startswith("XRB")}
    for name, (w, l, nets, model, _) in segments.items():
        if model != "sky130_fd_pr__res_high_po" or nets[2] != "VSS" or abs(w - RES_WIDTH) > 1e-6:
            fail(f"{name} must be a res_high_po of w = {RES_WIDTH} on VSS")
    lengths = {value[1] for value in segments.values()}
    if len(lengths) != 1 or len(segments) % 2:
        fail("R_B must be an even number of equal segments")
    chain = ["SRC"]
    remaining = dict(segments)
    while remaining:
        step = [name for name, value in remaining.items() if chain[-1] in value[2][:2]]
        if len(step) != 1:
            fail(f"R_B does not run as one chain from SRC (stuck at {chain[-1]})")
        a, b = remaining.pop(step[0])[2][:2]
        chain.append(b if a == chain[-1] else a)
    if chain[-1] != "VSS":
        fail("R_B must run from SRC to VSS")

    capacitors = {}
    for name in KICK_CAPACITORS:
        if name not in device or device[name][2][2] != "sky130_fd_pr__cap_mim_m3_1":
            fail(f"{name} must be a cap_mim_m3_1")
        w, l, nets = device[name][:3]
        capacitors[name] = (w, l, nets[0], nets[1])

    transistors = {name for name, value in device.items() if value[4].startswith("sky130_fd_pr__") and "fet" in value[4]}
    if transistors - placed:
        fail(f"no place for {sorted(transistors - placed)}")
    return nmos, pmos, chain, lengths.pop(), capacitors


def nets_of(units):
    return {net for unit in units for net in unit[2]}


def resistor_array(drawing, x, y, chain, length, feet):
    """R_B folded as one serpentine with a shorted dummy at each end; both ends land on the feet channel"""
    count = len(chain) - 1
    centres = [x + RES_WIDTH / 2 + n * RES_PITCH for n in range(count + 2)]
    for centre in centres:
        bottom_head, top_head = drawing.resistor_segment(centre, y, length)
    outline = (x, y, centres[-1] + RES_WIDTH / 2, top_head[1])
    drawing.box(RPM, *bound([outline], 0.2))
    drawing.box(PSDM, *bound([outline], 0.2))
    drawing.box(NPC, *bound([outline], 0.095))

    for end in (centres[0], centres[-1]):
        drawing.box(MET1, end - STRIP / 2, bottom_head[0] + 0.24, end + STRIP / 2, top_head[1] - 0.24)
        drawing.head_metal(end, bottom_head)
        drawing.head_metal(end, top_head)
        drawing.terminal("VSS", end, bottom_head[0] + 0.24, feet)
    body = centres[1:-1]
    for n in range(count - 1):
        drawing.head_bridge(LI, body[n], body[n + 1], top_head if n % 2 == 0 else bottom_head)
    for centre, net in ((body[0], chain[0]), (body[-1], chain[-1])):
        drawing.head_metal(centre, bottom_head)
        drawing.terminal(net, centre, bottom_head[0] + 0.24, feet)
    return outline


def via_stack(drawing, x, y):
    """met2 up to met4 through a small met3 island"""
    drawing.box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def main():
    nmos, pmos, chain, length, capacitors = plan(schematic_devices(SCHEMATIC))
    drawing = Drawing("stab_bias")

    # feet channel under R_B, then the rows beside it
    feet = Channel(0, {chain[0], chain[-1]})
    top = feet.place(0.5)
    base = top + MARGIN + 0.3
    outline = resistor_array(drawing, 1.0, base, chain, length, feet.index)
    row_x = outline[2] + 3.0

    channels = [feet]
    row_ends = []
    array_slots = max(len(nets_of(nmos[index])) for index in ARRAY_ROWS)
    y = base
    for index, units in enumerate(nmos):
        channel = Channel(len(channels), nets_of(units),
                          nets_of(pmos[0]) if index == len(nmos) - 1 else frozenset())
        channels.append(channel)
        (low, high), end, _, _ = mos_row(drawing, row_x, y + TAP_WIDTH + TAP_GAP, units, channel, False, False, True)
        row_ends.append(end)
        slots = array_slots if index in ARRAY_ROWS else None
        y = channel.place(high + MARGIN, slots) + MARGIN
        if index < len(nmos) - 1:
            continue

        # pmos: the lower row reaches down into the last nmos channel, the upper row up into the top channel
        (low, high), end, rail, lower = mos_row(drawing, row_x, y + PAD + 0.1, pmos[0], channel, True, True, True,
                                                slide=True)
        row_ends.append(end)
        upper_channel = Channel(len(channels), nets_of(pmos[1]))
        channels.append(upper_channel)
        (low, high), end, _, upper = mos_row(drawing, row_x, rail[3] + TAP_GAP, pmos[1], upper_channel, True, False,
                                             False)
        row_ends.append(end)
        upper_channel.place(high + MARGIN)
        drawing.box(NWELL, *bound(lower + upper + [rail], 0.18))

    # kick capacitors side by side over the first channel, on one PDAB plate, each top plate beside it
    first = channels[1]
    kicked = [capacitors[name] for name in KICK_CAPACITORS]
    bottoms = {cap[3] for cap in kicked}
    if len(bottoms) != 1:
        fail("the kick capacitors must share their bottom plate")
    bottom_net = bottoms.pop()
    tracks = [first.y[net] for net in [bottom_net] + [cap[2] for cap in kicked]]
    cap_y = (min(tracks) + max(tracks)) / 2 - max(cap[1] for cap in kicked) / 2
    extra = {}
    kick_x = [term[1] for term in drawing.terminals if term[0] == kicked[0][2] and term[3] == first.index]
    cap_x = min(kick_x) + 1.5
    lefts = []
    for w, l, top_net, _ in kicked:
        drawing.mim(cap_x, cap_y, w, l)
        lefts.append((cap_x, w, l, top_net))
        cap_x += w + CAP_GAP
    plate = (lefts[0][0] - 0.14, cap_y - 0.14, lefts[-1][0] + lefts[-1][1] + 0.14,
             cap_y + max(cap[1] for cap in kicked) + 0.14)
    drawing.box(MET3, *plate)
    middle = lefts[0][0] + lefts[0][1] + CAP_GAP / 2
    drawing.box(VIA2, middle - 0.1, first.y[bottom_net] - 0.1, middle + 0.1, first.y[bottom_net] + 0.1)
    extra.setdefault((first.index, bottom_net), []).append(middle)
    for (x, w, l, net), side in zip(lefts, (-1, 1)):
        island = plate[0] - ISLAND_GAP - 0.2 if side < 0 else plate[2] + ISLAND_GAP + 0.2
        track = first.y[net]
        centre = cap_y + l / 2
        drawing.box(MET4, min(island, x + w / 2) - 0.2, min(track, centre) - 0.3, max(island, x + w / 2) + 0.2,
                    max(track, centre) + 0.3)
        via_stack(drawing, island, track)
        extra.setdefault((first.index, net), []).append(island)

    # spines at the right edge
    count = {}
    for channel in channels:
        for net in channel.nets:
            count[net] = count.get(net, 0) + 1
    for net, *_ in drawing.rails:
        count[net] = count.get(net, 0) + 2
    climbing = sorted(net for net in count if count[net] > 1 or net in PORTS)
    zone = max(row_ends + [plate[2] + ISLAND_GAP + 1.0]) + 1.5
    spine_x = {net: zone + n * SPINE_PITCH for n, net in enumerate(climbing)}

    # strips, tracks, rails and spines
    extent = {}
    for net, x, attach, index in drawing.terminals:
        y = channels[index].y[net]
        drawing.box(MET1, x - STRIP / 2, min(attach, y - 0.175), x + STRIP / 2, max(attach, y + 0.175))
        drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        extent.setdefault((index, net), []).append(x)
    for key, xs in extra.items():
        extent.setdefault(key, []).extend(xs)
    ends = {}
    for channel in channels:
        for net, y in channel.y.items():
            xs = extent.get((channel.index, net), [])
            if not xs and net not in spine_x:
                continue
            if net in spine_x:
                xs = xs + [spine_x[net]]
                drawing.box(VIA2, spine_x[net] - 0.1, y - 0.1, spine_x[net] + 0.1, y + 0.1)
                ends.setdefault(net, []).append(y)
            drawing.box(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    for net, x0, x1, y in drawing.rails:
        middle = y + TAP_WIDTH / 2
        drawing.box(MET2, x0, y, spine_x[net] + 0.3, y + TAP_WIDTH)
        drawing.box(VIA2, spine_x[net] - 0.1, middle - 0.1, spine_x[net] + 0.1, middle + 0.1)
        ends.setdefault(net, []).append(middle)

    missing = drawing.spines(ends, spine_x, PORTS)
    if missing:
        fail(f"ports without a spine: {missing}")

    drawing.write(output_path(SCHEMATIC))


if __name__ == "__main__":
    main()
