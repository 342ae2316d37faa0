import sys

from primitives import (TRACK, Channel, LI, LVTN, MET1, MET2, NPC, NSDM, NWELL, PSDM, RES_PITCH, RES_WIDTH, RPM, STRIP,
                        TAP_GAP, TAP_WIDTH, PAD, VIA1, VIA2, Drawing, bound, schematic_devices, output_path)

SCHEMATIC = "stab_core"

PORTS = ["VDDA", "VSS", "IN", "BASE", "T_THR", "S_THR", "T_SIG", "S_SIG", "VBP", "VBN", "PDA", "PDAB", "CMP"]

# placement, um
DEVICE_GAP = 0.8
GROUP_GAP = 1.2
WELL_GAP = 1.27

# routing, um
SPINE_PITCH = 0.8
MARGIN = 0.6

RES_LENGTH = 105.0


def mos_row(drawing, x, y, units, channel, pmos, down, rail, well_extra=None, channels=None, rail_end=0.0):
    """units: (w, l, (drain, gate, source), lvt); y is the diffusion edge that faces the channel.
    A row that reaches its channel downwards slides right, device by device, until no strip clashes;
    returns the row's lowest and highest edge, its right end and its rail."""
    diffs = []
    flavour = []
    for n, (w, l, nets, lvt) in enumerate(units):
        if n:
            x += GROUP_GAP if lvt != units[n - 1][3] else DEVICE_GAP
        if down and channels is not None:
            while True:
                trial = Drawing(dry=True)
                trial.mos(x, y, w, l, nets, channel.index, down)
                if not channel.clashes(drawing.terminals, trial.terminals):
                    break
                x += 0.1
        right = drawing.mos(x, y, w, l, nets, channel.index, down)
        diffs.append((x, y, right, y + w))
        flavour.append(lvt)
        x = right
    start, end = diffs[0][0], diffs[-1][2]
    top = max(d[3] for d in diffs)
    implant_layer, tap_layer = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    drawing.box(implant_layer, *bound(diffs, 0.125))
    rail_box = None
    if rail:
        rail_y = top + TAP_GAP if down else y - TAP_GAP - TAP_WIDTH
        rail_box = (start, rail_y, max(end, rail_end), rail_y + TAP_WIDTH)
        drawing.tap_rail(rail_box[0], rail_box[2], rail_y, "VDDA" if pmos else "VSS")
        drawing.box(tap_layer, *bound([rail_box], 0.125))
    run = []
    for diff, lvt in zip(diffs + [None], flavour + [False]):
        if lvt:
            run.append(diff)
        elif run:
            drawing.box(LVTN, *bound(run, 0.18))
            run = []
    if pmos:
        drawing.box(NWELL, *bound(diffs + [b for b in (rail_box, well_extra) if b], 0.18))
    low = min(y - (PAD if down else 0.13), rail_box[1] if rail_box else y)
    high = max(top + (0.13 if down else PAD), rail_box[3] if rail_box else top)
    return low, high, end, rail_box


def follower_row(drawing, x, y, units, channel):
    """each unit in its own n-well with a tap beside its source, reaching its channel downwards.
    The row moves right as a whole until no strip clashes, which keeps the units evenly spaced."""

    def place(target, start):
        boxes = []
        for w, l, nets, well in units:
            tap_right = target.tap_column(start, y, w, well, channel.index, True)
            left = tap_right + TAP_GAP
            right = target.mos(left, y, w, l, nets, channel.index, True)
            target.box(NSDM, start - 0.125, y - 0.125, tap_right + 0.125, y + w + 0.125)
            target.box(PSDM, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
            target.box(NWELL, start - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
            boxes.append((start, y, right, y + w))
            start = right + 0.18 + WELL_GAP + 0.18
        return boxes

    while True:
        trial = Drawing(dry=True)
        place(trial, x)
        if not channel.clashes(drawing.terminals, trial.terminals):
            break
        x += 0.05
    drawing.box(LVTN, *bound(place(drawing, x), 0.18))


def resistor_array(drawing, x, y, count):
    """vertical res_high_po segments side by side"""
    centres = [x + RES_WIDTH / 2 + n * RES_PITCH for n in range(count)]
    for centre in centres:
        bottom_head, top_head = drawing.resistor_segment(centre, y, RES_LENGTH)
    outline = (x, y, centres[-1] + RES_WIDTH / 2, top_head[1])
    drawing.box(RPM, *bound([outline], 0.2))
    drawing.box(PSDM, *bound([outline], 0.2))
    drawing.box(NPC, *bound([outline], 0.095))
    return centres, bottom_head, top_head


def plan(device):
    def units(name, count, bulk, model):
        w, l, nets, drawn_bulk, drawn_model = device[name]
        if drawn_bulk != bulk or drawn_model != "sky130_fd_pr__" + model:
            sys.exit(f"{name} is {drawn_model} on {drawn_bulk}, and its place is for {model} on {bulk}")
        return [(w / count, l, nets, model.endswith("lvt"))] * count

    def dummy(name, count, net):
        w, l, model = device[name][0], device[name][1], device[name][4]
        return (w / count, l, (net, net, net), model.endswith("lvt"))

    def row(names, bulk, model):
        return [unit for name in names for unit in units(name, 1, bulk, model)]

    tail = units("XM1B", 2, "VSS", "nfet_01v8")
    sig, thr = units("XM1S", 2, "VSS", "nfet_01v8_lvt"), units("XM1T", 2, "VSS", "nfet_01v8_lvt")
    nmos = (tail[:1] + [dummy("XM1S", 2, "VSS"), sig[0], thr[0], thr[1], sig[1], dummy("XM1S", 2, "VSS")] + tail[1:]
            + row(["XM2S", "XM2T", "XM2B", "XMND", "XMNO", "XMNB", "XMPD", "XMPT"], "VSS", "nfet_01v8"))
    pmos = (row(["XLDS", "XLXS", "XLXT", "XLDT", "XP2M", "XP2O", "XMBD", "XMBO"], "VDDA", "pfet_01v8_lvt")
            + row(["XMBT", "XMPB", "XMPU"], "VDDA", "pfet_01v8"))
    source_sig, source_thr = units("XMIS", 2, "VDDA", "pfet_01v8"), units("XMIT", 2, "VDDA", "pfet_01v8")
    sources = [dummy("XMIS", 2, "VDDA"), source_sig[0], source_thr[0], source_thr[1], source_sig[1], dummy("XMIS", 2, "VDDA")]
    follower = []
    for name, well in (("XMFS", "S_SIG"), ("XMFA", "S_THR")):
        w, l, nets, bulk, model = device[name]
        if bulk != well or model != "sky130_fd_pr__pfet_01v8_lvt":
            sys.exit(f"{name} is {model} on {bulk}, and its place is for pfet_01v8_lvt on {well}")
        follower.append((w / 2, l, nets, well))
    rest = (follower[0][0], follower[0][1], ("VDDA",) * 3, "VDDA")
    followers = [rest, follower[0], follower[1], follower[1], follower[0], rest]
    return nmos, pmos, sources, followers


def nets_of(units, extra=()):
    found = set(extra)
    for unit in units:
        found.update(unit[2])
    return found


def main():
    nmos, pmos, sources, followers = plan(schematic_devices(SCHEMATIC))
    drawing = Drawing("stab_core")

    # channel 0 under the resistors, 1 between the comparator's rows, 2 between the sources and the followers
    feet = Channel(0, set(), {"S_SIG", "S_THR", "T_SIG", "T_THR", "VSS"})
    main_channel = Channel(1, nets_of(nmos), nets_of(pmos))
    upper = Channel(2, nets_of(sources), nets_of(followers, [unit[3] for unit in followers]))
    channels = [feet, main_channel, upper]
    top = feet.place(0.5)

    # resistors: dummy, S T T S S T T S, dummy
    order = ["dummy", "S1", "T1", "T2", "S2", "S3", "T3", "T4", "S4", "end"]
    base = top + MARGIN + 0.3
    centres, bottom_head, top_head = resistor_array(drawing, 1.0, base, len(order))
    at = dict(zip(order, centres))
    for end in (at["dummy"], at["end"]):
        drawing.box(MET1, end - STRIP / 2, bottom_head[0] + 0.24, end + STRIP / 2, top_head[1] - 0.24)
        drawing.head_metal(end, bottom_head)
        drawing.head_metal(end, top_head)
        drawing.terminal("VSS", end, bottom_head[0] + 0.24, 0)
    for first, second in (("S1", "S2"), ("S3", "S4")):
        drawing.head_metal(at[first], top_head)
        drawing.head_metal(at[second], top_head)
        drawing.head_bridge(MET1, at[first], at[second], top_head)
    for first, second in (("T1", "T2"), ("T3", "T4")):
        drawing.head_bridge(LI, at[first], at[second], top_head)
    drawing.head_metal(at["T2"], bottom_head)
    drawing.head_metal(at["T3"], bottom_head)
    drawing.head_bridge(MET1, at["T2"], at["T3"], bottom_head)
    drawing.head_bridge(LI, at["S2"], at["S3"], bottom_head)
    for name, net in (("S1", "S_SIG"), ("T1", "S_THR"), ("T4", "T_THR"), ("S4", "T_SIG")):
        drawing.head_metal(at[name], bottom_head)
        drawing.terminal(net, at[name], bottom_head[0] + 0.24, 0)

    # nets that change channel climb on spines between the resistors and the rows, away from the devices
    count = {}
    for channel in channels:
        for net in channel.nets:
            count[net] = count.get(net, 0) + 1
    climbing = ["VSS", "VDDA"] + sorted(net for net in count if count[net] > 1 and net not in ("VSS", "VDDA"))
    zone = centres[-1] + RES_WIDTH / 2 + 2.5
    spine_x = {net: zone + n * SPINE_PITCH for n, net in enumerate(climbing)}
    row_x = zone + len(climbing) * SPINE_PITCH + 1.0

    # comparator: nmos reaching up, pmos reaching down, one channel between them
    high = mos_row(drawing, row_x, base + TAP_WIDTH + TAP_GAP, nmos, main_channel, False, False, True)[1]
    top = main_channel.place(high + MARGIN)
    sources_end = mos_row(Drawing(dry=True), row_x, 0.0, sources, upper, True, False, False)[2]
    rail = mos_row(drawing, row_x, top + MARGIN + PAD + 0.1, pmos, main_channel, True, True, True,
                   channels=channels, rail_end=sources_end)[3]

    # follower sources share the pmos well and rail, the followers sit above them
    source_y = rail[3] + TAP_GAP
    high = mos_row(drawing, row_x, source_y, sources, upper, True, False, False, well_extra=rail)[1]
    top = upper.place(high + MARGIN)
    follower_row(drawing, row_x, top + MARGIN + PAD + 0.1, followers, upper)

    # spines of the ports that stay in one channel sit over their own terminals
    where = {}
    for channel in channels:
        for net, y in channel.y.items():
            where.setdefault(net, []).append(y)
    for net, x0, x1, y in drawing.rails:
        where[net].append(y + TAP_WIDTH / 2)
    wanted = sorted(net for net in where if len(where[net]) > 1 or net in PORTS)
    taken = []
    for net in sorted((net for net in wanted if net not in spine_x),
                      key=lambda net: sorted(x for name, x, _, _ in drawing.terminals if name == net)[0]):
        xs = sorted(x for name, x, _, _ in drawing.terminals if name == net)
        x, low, high = xs[len(xs) // 2], min(where[net]) - 1.0, max(where[net]) + 1.0
        while any(abs(x - other) < SPINE_PITCH and low < ceiling and floor < high for other, floor, ceiling in taken):
            x += 0.1
        spine_x[net] = round(x * 200) / 200
        taken.append((spine_x[net], low, high))

    # strips, tracks, rails and spines
    extent = {}
    for net, x, attach, index in drawing.terminals:
        y = channels[index].y[net]
        drawing.box(MET1, x - STRIP / 2, min(attach, y - 0.175), x + STRIP / 2, max(attach, y + 0.175))
        drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        extent.setdefault((index, net), []).append(x)
    ends = {}
    for channel in channels:
        for net, y in channel.y.items():
            xs = extent.get((channel.index, net), [])
            if net in spine_x:
                xs = xs + [spine_x[net]]
                drawing.box(VIA2, spine_x[net] - 0.1, y - 0.1, spine_x[net] + 0.1, y + 0.1)
                ends.setdefault(net, []).append(y)
            drawing.box(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    for net, x0, x1, y in drawing.rails:
        middle = y + TAP_WIDTH / 2
        drawing.box(MET2, min(x0, spine_x[net] - 0.3), y, x1, y + TAP_WIDTH)
        drawing.box(VIA2, spine_x[net] - 0.1, middle - 0.1, spine_x[net] + 0.1, middle + 0.1)
        ends.setdefault(net, []).append(middle)
    missing = drawing.spines(ends, spine_x, PORTS)
    if missing:
        sys.exit(f"ports without a spine: {missing}")

    drawing.write(output_path("stab_core"))


if __name__ == "__main__":
    main()
