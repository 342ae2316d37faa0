import sys

from primitives import (CONTACT, DIFF, MET1, MET2, NSDM, NWELL, PAD, POLY, PSDM, STRIP, TAP_GAP, TAP_WIDTH, VIA1, VIA2,
                        Drawing, bound, output_path, schematic_devices, snap)

SCHEMATIC = "stab_thr"

PORTS = ["VDDA", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM_NEG", "PDA", "PDAB", "VBP", "VBN",
         "T_THR", "S_THR", "T_SIG", "S_SIG"]

# placement, um
DEVICE_GAP = 0.8
COLUMN_GAP = 0.5
TAB_CLEAR = 0.2
WELL_CLEAR = 1.6
ARRAY_CLEAR = 0.85
MARGIN = 0.6

# routing, um
TRACK = 0.28
TRACK_PITCH = 0.5
TRACK_END = 0.3
SPINE = 0.4
SPINE_PITCH = 0.8


def fail(message):
    sys.exit(f"stab_thr layout: {message}")


def expect(device, name, model, bulk):
    if name not in device:
        fail(f"{name} is missing from the schematic")
    drawn_bulk, drawn_model = device[name][3], device[name][4]
    if drawn_model != "sky130_fd_pr__" + model or drawn_bulk != bulk:
        fail(f"{name} is {drawn_model} on {drawn_bulk}, and its place is for {model} on {bulk}")


# devices

def column_array(drawing, x, y, columns, length, gate, channel, down, pmos, dummy_net):
    """vertical diffusion columns from y under one horizontal gate bar; the end columns are dummies on poly of
    their own. columns: (w, near net, far net, dummy), near being the end that faces the channel. A poly tab in
    the centre gap reaches the bar from the channel side. Returns the far-end pads (net, x, met1 box), the right
    edge and the top, tab included."""
    height = 0.72 + length
    lines = (y + 0.195, y + height - 0.195)
    near_y, far_y = (lines[0], lines[1]) if down else (lines[1], lines[0])
    bar = (y + 0.36, y + 0.36 + length)
    diff_clear = 0.235 if pmos else 0.19
    lefts, cursor = [], x
    for w, _, _, _ in columns:
        lefts.append(cursor)
        cursor += w + COLUMN_GAP
    right = cursor - COLUMN_GAP
    active = [n for n, column in enumerate(columns) if not column[3]]
    drawing.box(POLY, lefts[active[0]] - 0.13, bar[0], lefts[active[-1]] + columns[active[-1]][0] + 0.13, bar[1])

    far = []
    for n, (w, near, far_net, dummy) in enumerate(columns):
        left = lefts[n]
        middle = snap(left + w / 2)
        drawing.box(DIFF, left, y, left + w, y + height)
        near_pad = drawing.contact_row(left, left + w, near_y)
        far_pad = drawing.contact_row(left, left + w, far_y)
        if not dummy:
            drawing.terminal(near, middle, near_pad[3] if down else near_pad[1], channel)
            far.append((far_net, middle, far_pad))
            continue
        drawing.box(POLY, left - 0.13, bar[0], left + w + 0.13, bar[1])
        outer = snap(left - diff_clear - CONTACT / 2 if n == 0 else left + w + diff_clear + CONTACT / 2)
        centre = (bar[0] + bar[1]) / 2
        drawing.box(POLY, min(outer, middle) - 0.165, centre - 0.165, max(outer, middle) + 0.165, centre + 0.165)
        drawing.poly_contact(outer, centre)
        drawing.box(MET1, min(outer, middle) - 0.145, centre - 0.115, max(outer, middle) + 0.145, centre + 0.115)
        drawing.box(MET1, middle - STRIP / 2, min(near_pad[1], far_pad[1]), middle + STRIP / 2,
                    max(near_pad[3], far_pad[3]))
        far.append((dummy_net, middle, far_pad))

    # gate tab
    gap = lefts[len(columns) // 2] - COLUMN_GAP / 2
    if down:
        contact = y - TAB_CLEAR - CONTACT / 2
        drawing.box(POLY, gap - 0.165, contact - 0.165, gap + 0.165, bar[0])
        attach = contact + CONTACT / 2 + 0.06
    else:
        contact = y + height + TAB_CLEAR + CONTACT / 2
        drawing.box(POLY, gap - 0.165, bar[1], gap + 0.165, contact + 0.165)
        attach = contact - CONTACT / 2 - 0.06
    drawing.poly_contact(gap, contact)
    drawing.terminal(gate, gap, attach, channel)
    drawing.box(PSDM if pmos else NSDM, x - 0.125, y - 0.125, right + 0.125, y + height + 0.125)
    return far, right, y + height + (TAB_CLEAR + CONTACT + 0.2 if not down else 0.0)


def rail_strips(drawing, pads, rail_y):
    for net, x, pad in pads:
        drawing.box(MET1, x - STRIP / 2, min(rail_y, pad[1]), x + STRIP / 2, max(rail_y, pad[3]))


# rows of strips

def device_parts(device, names, ports):
    """nodes and gates of devices in one diffusion, in the order given; a node that only the two
    neighbours share is left uncontacted"""
    users = {}
    for name, (_, _, nets, _, _) in device.items():
        for net in set(nets):
            users[net] = users.get(net, 0) + 1
    widths = {device[name][0] for name in names}
    if len(widths) != 1:
        fail(f"{', '.join(names)} differ in width")
    parts = []
    for n, name in enumerate(names):
        _, l, (drain, gate, source), _, _ = device[name]
        if not parts:
            following = device[names[n + 1]][2] if n + 1 < len(names) else ()
            first, second = (drain, source) if source in following[::2] else (source, drain)
            parts += [first, (gate, l), second]
            continue
        shared = parts[-1]
        if shared not in (drain, source):
            fail(f"{name} shares no diffusion node with {names[n - 1]}")
        if users[shared] == 2 and shared not in ports:
            parts[-1] = None
        parts += [(gate, l), source if shared == drain else drain]
    return parts, widths.pop()


def row(drawing, starts, y, strips, channel, down, supply, rail_y):
    """strips at their starts or further right, diffusions' bottom edges on y; the supply net's contacts go
    straight to the rail. Returns the diffusions."""
    diffs, x = [], -1e9
    for start, (parts, w) in zip(starts, strips):
        x = max(x, start)
        first = len(drawing.terminals)
        right = drawing.chain(x, y, w, parts, channel, down)
        kept = drawing.terminals[:first]
        for net, column, attach, index in drawing.terminals[first:]:
            if net == supply:
                far = y if down else y + w
                drawing.box(MET1, column - STRIP / 2, min(rail_y, far), column + STRIP / 2, max(rail_y, far))
            else:
                kept.append((net, column, attach, index))
        drawing.terminals[:] = kept
        diffs.append((x, y, right, y + w))
        x = right + DEVICE_GAP
    return diffs


# channels

def pack(nets, extent):
    """left-edge packing of met2 tracks into rows; returns {net: row} and the row count"""
    ends, placed = [], {}
    for net in sorted(nets, key=lambda net: (extent[net][0], net)):
        low, high = extent[net]
        for n, end in enumerate(ends):
            if end + 2 * TRACK_END + 0.2 < low:
                ends[n] = high
                placed[net] = n
                break
        else:
            ends.append(high)
            placed[net] = len(ends) - 1
    return placed, len(ends)


def levels(nets, over):
    """the lowest level of each net that keeps every (upper, lower) pair in order; None on a cycle"""
    level = {net: 0 for net in nets}
    for _ in range(len(nets) + 1):
        moved = False
        for upper, lower in over:
            if level[upper] <= level[lower]:
                level[upper] = level[lower] + 1
                moved = True
        if not moved:
            return level
    return None


def assign(terminals, index, bottom, spines, over=()):
    """track heights in one channel: nets reached only from below, then from both sides in the order that over
    asks, then only from above"""
    below, above, xs = set(), set(), {}
    for net, x, attach, channel in terminals:
        if channel == index:
            (below if attach < bottom else above).add(net)
            xs.setdefault(net, []).append(x)
    extent = {net: (min(found + [spines.get(net, found[0])]), max(found + [spines.get(net, found[0])]))
              for net, found in xs.items()}
    shared = below & above
    level = levels(shared, over)
    groups = [below - above]
    groups += [{net for net in shared if level[net] == n} for n in range(max(level.values(), default=-1) + 1)]
    groups += [above - below]
    y, rows = {}, 0
    for group in groups:
        placed, count = pack(group, extent)
        for net, n in placed.items():
            y[net] = bottom + TRACK / 2 + (rows + n) * TRACK_PITCH
        rows += count
    return y, bottom + rows * TRACK_PITCH


def clash(terminals, index, y):
    """the first strip reaching down that would touch a strip of another net coming up: (x, its net, the other)"""
    ups = [(net, x) for net, x, attach, channel in terminals if channel == index and attach < y[net]]
    for net, x, attach, channel in terminals:
        if channel != index or attach < y[net]:
            continue
        for other, x_other in ups:
            if other != net and abs(x - x_other) < STRIP + 0.15 and y[net] < y[other] + TRACK_PITCH:
                return x, net, other
    return None


def add_spine(places, net, x):
    """one more spine, moved right past the others"""
    while any(abs(x - other) < SPINE_PITCH - 1e-6 for other in places.values()):
        x += 0.1
    return {**places, net: snap(x)}


def spread(wanted):
    """spine places kept a pitch apart, each as near its wish as it can be"""
    places = {}
    for net, x in sorted(wanted.items(), key=lambda item: (item[1], item[0])):
        while any(abs(x - other) < SPINE_PITCH - 1e-6 for other in places.values()):
            x += 0.1
        places[net] = snap(x)
    return places


def main():
    device = schematic_devices(SCHEMATIC)
    placed = set()

    def use(names, model, bulk):
        for name in names:
            expect(device, name, model, bulk)
            placed.add(name)

    # units by drain net: each an upper device from VDDA in series with a lower one
    upper, units = {}, {}
    for name, (_, _, (drain, gate, source), _, _) in sorted(device.items()):
        if name.startswith("XU"):
            expect(device, name, "pfet_01v8", "VDDA")
            if gate != "VBP":
                fail(f"{name} has its gate on {gate}, and its place is on VBP")
            if source == "VDDA":
                upper[drain] = name
            placed.add(name)
    for name, (_, _, (drain, _, source), _, _) in sorted(device.items()):
        if name.startswith("XU") and source != "VDDA":
            if source not in upper:
                fail(f"{name} has no upper device on {source}")
            units.setdefault(drain, []).append((upper.pop(source), name))
    if upper:
        fail(f"upper unit devices without a lower one: {sorted(upper.values())}")
    bits = sorted({net[2:] for net in units})
    if not bits or set(units) != {side + bit for bit in bits for side in ("UT", "US")}:
        fail(f"unit drains {sorted(units)} are not pairs of UT and US nets")
    for bit in bits:
        if len(units["UT" + bit]) != len(units["US" + bit]):
            fail(f"bit {bit} has {len(units['UT' + bit])} threshold and {len(units['US' + bit])} signal units")
    sizes = {device[name][:2] for pairs in units.values() for pair in pairs for name in pair}
    if len(sizes) != 1:
        fail(f"unit sizes differ: {sorted(sizes)}")
    unit_w, unit_l = sizes.pop()

    # each bit's units mirrored about the centre, threshold and signal interleaved, bit 0 in the middle
    half, centre = [], []
    for bit in reversed(bits):
        count = len(units["UT" + bit])
        for n in range(count // 2):
            half += [("UT" + bit, n), ("US" + bit, n)]
        if count % 2:
            centre += [("UT" + bit, count - 1), ("US" + bit, count - 1)]
    order = half + centre + [(net, len(units[net]) // 2 + n) for net, n in reversed(half)]
    unit_columns = [(unit_w, "VDDA", "VDDA", True)]
    for place, (net, n) in enumerate(order):
        top, _ = units[net][n]
        pair = [(unit_w, "VDDA", device[top][2][0], False), (unit_w, net, device[top][2][0], False)]
        unit_columns += pair[::-1] if place >= len(order) // 2 else pair
    unit_columns.append((unit_w, "VDDA", "VDDA", True))

    # mirrors
    use(["XMN0", "XMN1"], "nfet_01v8", "VSS")
    if device["XMN0"][:2] != device["XMN1"][:2] or device["XMN0"][2][1] != device["XMN1"][2][1]:
        fail("XMN0 and XMN1 differ in size or gate")
    nw, nl = device["XMN0"][:2]
    nmirror = [(nw, "VSS", "VSS", True), (nw, device["XMN0"][2][0], "VSS", False),
               (nw, device["XMN1"][2][0], "VSS", False), (nw, "VSS", "VSS", True)]
    mirror = ["XMP0", "XMP1", "XMP2"]
    use(mirror, "pfet_01v8", "VDDA")
    if len({device[name][:2] for name in mirror}) != 1 or len({device[name][2][1] for name in mirror}) != 1:
        fail("XMP0, XMP1 and XMP2 differ in size or gate")
    pw, pl = device["XMP0"][:2]
    fingers = [(pw / 2, device[name][2][0], "VDDA", False) for name in mirror]
    pmirror = [(pw / 2, "VDDA", "VDDA", True)] + fingers + fingers[::-1] + [(pw / 2, "VDDA", "VDDA", True)]

    # logic: reference cut and clamps, rebuffers, decode bit by bit, each nmos strip under the pmos strip of
    # the same gates; the switches sit under the units
    nnames = [["XMSN"], ["XMNPD"], ["XINN", "XIBN"], ["XI0N", "XI1N"], ["XI2N"]]
    pnames = [["XMSP"], ["XMPPD"], ["XINP", "XIBP"], ["XI0P", "XI1P"], ["XI2P"]]
    snames = []
    for bit in bits:
        for side in ("T", "S"):
            nnames += [[f"X{side}{bit}NA", f"X{side}{bit}NB"], [f"X{side}{bit}IN"]]
            pnames += [[f"X{side}{bit}PA", f"X{side}{bit}PB"], [f"X{side}{bit}IP"]]
        snames += [[f"XWT{bit}U", f"XWT{bit}D"], [f"XWS{bit}U", f"XWS{bit}D"]]
    for names in nnames:
        use(names, "nfet_01v8", "VSS")
    for names in pnames + snames:
        use(names, "pfet_01v8", "VDDA")
    unplaced = sorted(set(device) - placed)
    if unplaced:
        fail(f"devices with no place: {unplaced}")
    nstrips = [device_parts(device, names, PORTS) for names in nnames]
    pstrips = [device_parts(device, names, PORTS) for names in pnames]
    sstrips = [device_parts(device, names, PORTS) for names in snames]

    # x of every part: a vss tap column and the iref mirror at the left edge, the logic rows beside them, and
    # above the rows the switches under the unit array, which hangs from the top rail beside the pmos mirror
    mirror_x = TAP_WIDTH + TAP_GAP + 0.3
    nmirror_gate = device["XMN0"][2][1]
    pmirror_gate = device["XMP0"][2][1]
    probe = Drawing(dry=True)
    nmirror_right = column_array(probe, mirror_x, 100.0, nmirror, nl, nmirror_gate, 0, True, False, "VSS")[1]
    row_x = nmirror_right + WELL_CLEAR
    pmirror_right = column_array(probe, row_x, 100.0, pmirror, pl, pmirror_gate, 1, True, True, "VDDA")[1]
    well_tap_x = pmirror_right + ARRAY_CLEAR
    unit_x = well_tap_x + TAP_WIDTH + ARRAY_CLEAR
    unit_right = column_array(probe, unit_x, 100.0, unit_columns, unit_l, "VBP", 1, True, True, "VDDA")[1]
    fixed = list(probe.terminals)
    probe = Drawing(dry=True)
    nominal = [d[0] for d in row(probe, [row_x] * len(pstrips), 100.0, pstrips, 0, True, "VDDA", 101.0)]
    row(probe, nominal, 0.0, nstrips, 0, False, "VSS", 0.0)
    fixed += probe.terminals
    switch_width = row(Drawing(dry=True), [0.0] * len(sstrips), 0.0, sstrips, 1, False, "VDDA", 0.0)[-1][2]
    switch_x = snap((unit_x + unit_right - switch_width) / 2)
    snominal = [d[0] for d in row(Drawing(dry=True), [switch_x] * len(sstrips), 0.0, sstrips, 1, False, "VDDA", 0.0)]
    probe = Drawing(dry=True)
    row(probe, nominal, 100.0, pstrips, 0, True, "VDDA", 101.0)
    row(probe, snominal, 0.0, sstrips, 1, False, "VDDA", 0.0)
    loose = probe.terminals

    # spines: ports and nets in both channels, over their first terminal in a part that does not slide
    channels_of = {}
    for net, _, _, channel in fixed + loose:
        channels_of.setdefault(net, set()).add(channel)
    wanted = {}
    for net in sorted(channels_of):
        if (net in PORTS or len(channels_of[net]) > 1) and net not in ("VDDA", "VSS"):
            xs = [x for name, x, _, _ in fixed if name == net] or [x for name, x, _, _ in loose if name == net]
            wanted[net] = min(xs)
    wanted["VDDA"] = row_x - 0.6
    wanted["VSS"] = row_x - 1.4
    spines = spread(wanted)

    def settle(drawing, bottom, index, place, starts):
        """tracks of a channel whose lower side is drawn; the strips of the row that place draws slide right only
        where no order of the two nets' tracks avoids a clash"""
        over = []
        for _ in range(5000):
            trial = Drawing(dry=True)
            trial.terminals = list(drawing.terminals)
            diffs = place(trial, starts)
            tracks, top = assign(trial.terminals, index, bottom, spines, over)
            found = clash(trial.terminals, index, tracks)
            if found is None:
                return tracks, top, starts
            where, net, other = found
            sides = [{t[0] for t in trial.terminals if t[3] == index and (t[2] < bottom) == low}
                     for low in (True, False)]
            shared = sides[0] & sides[1]
            if net in shared and other in shared and levels(shared, over + [(net, other)]) is not None:
                over.append((net, other))
                continue
            moved = max(n for n, d in enumerate(diffs) if d[0] <= where + 1e-6)
            starts = list(starts)
            starts[moved] = diffs[moved][0] + 0.1
        fail(f"channel {'AB'[index]} found no track order and no place without clashes")

    drawing = Drawing("stab_thr")

    # nmos row over the vss rail
    rail_vss = 0.0
    base = rail_vss + TAP_WIDTH + TAP_GAP
    ndiffs = row(drawing, nominal, base, nstrips, 0, False, "VSS", rail_vss + TAP_WIDTH / 2)
    bottom_a = max(d[3] for d in ndiffs) + PAD + MARGIN

    # the iref mirror and the pmos row reach down into channel A
    trial = Drawing(dry=True)
    column_array(trial, mirror_x, 100.0, nmirror, nl, nmirror_gate, 0, True, False, "VSS")
    drawing.terminals += trial.terminals
    tracks_a, top_a, starts = settle(drawing, bottom_a, 0,
                                     lambda trial, starts: row(trial, starts, 100.0, pstrips, 0, True, "VDDA", 101.0),
                                     nominal)
    drawing.terminals[:] = [t for t in drawing.terminals if t[2] < 90.0]
    prow_y = top_a + MARGIN + PAD
    rail_vdd = prow_y + max(w for _, w in pstrips) + TAP_GAP
    pdiffs = row(drawing, starts, prow_y, pstrips, 0, True, "VDDA", rail_vdd + TAP_WIDTH / 2)
    mirror_y = top_a + MARGIN + TAB_CLEAR + CONTACT + 0.2
    pads, _, nmirror_top = column_array(drawing, mirror_x, mirror_y, nmirror, nl, nmirror_gate, 0, True, False, "VSS")

    # vss tap column beside the iref mirror, from the rail up, which also takes the mirror's sources
    drawing.tap_strap(0.0, base, nmirror_top, rail_vss)
    drawing.box(PSDM, -0.125, rail_vss - 0.125, TAP_WIDTH + 0.125, nmirror_top + 0.125)
    top_pads = [pad for _, _, pad in pads]
    drawing.box(MET1, TAP_WIDTH / 2 - STRIP / 2, min(p[1] for p in top_pads), max(p[2] for p in top_pads),
                max(p[3] for p in top_pads))

    # switches over the same rail, reaching up into channel B under the units
    row2_y = rail_vdd + TAP_WIDTH + TAP_GAP
    bottom_b = row2_y + max(w for _, w in sstrips) + PAD + MARGIN
    trial = Drawing(dry=True)
    column_array(trial, row_x, 100.0, pmirror, pl, pmirror_gate, 1, True, True, "VDDA")
    column_array(trial, unit_x, 100.0, unit_columns, unit_l, "VBP", 1, True, True, "VDDA")
    lower = list(drawing.terminals)
    drawing.terminals[:] = trial.terminals
    tracks_b, top_b, sstarts = settle(drawing, bottom_b, 1,
                                      lambda trial, starts: row(trial, starts, row2_y, sstrips, 1, False, "VDDA", 0.0),
                                      snominal)
    drawing.terminals[:] = lower
    sdiffs = row(drawing, sstarts, row2_y, sstrips, 1, False, "VDDA", 0.0)

    # the unit array and the pmos mirror hang from the top rail, reaching down into channel B
    unit_y = top_b + MARGIN + TAB_CLEAR + CONTACT + 0.2
    unit_top = unit_y + 0.72 + unit_l
    rail_top = unit_top + TAP_GAP
    far, unit_right, _ = column_array(drawing, unit_x, unit_y, unit_columns, unit_l, "VBP", 1, True, True, "VDDA")
    rail_strips(drawing, [pad for pad in far if pad[0] == "VDDA"], rail_top + TAP_WIDTH / 2)
    for (net, x, pad), (other, x_other, _) in zip(far, far[1:]):
        if net == other and net != "VDDA":
            drawing.box(MET1, x - 0.145, pad[1], x_other + 0.145, pad[3])
    pmirror_y = unit_top - 0.72 - pl
    far = column_array(drawing, row_x, pmirror_y, pmirror, pl, pmirror_gate, 1, True, True, "VDDA")[0]
    rail_strips(drawing, far, rail_top + TAP_WIDTH / 2)

    # the mirror is taller than the latch-up distance allows from one rail, so a well tap stands beside it
    drawing.tap_strap(well_tap_x, pmirror_y, unit_top, rail_top, abut=True)
    drawing.box(NSDM, well_tap_x - 0.125, pmirror_y - 0.125, well_tap_x + TAP_WIDTH + 0.125, rail_top + 0.125)

    # rails and wells
    right = max(unit_right, max(d[2] for d in pdiffs + sdiffs))
    nmos_right = max(d[2] for d in ndiffs)
    drawing.tap_rail(0.0, nmos_right, rail_vss, "VSS")
    drawing.box(PSDM, -0.125, rail_vss - 0.125, nmos_right + 0.125, rail_vss + TAP_WIDTH + 0.125)
    for y in (rail_vdd, rail_top):
        drawing.tap_rail(row_x, right, y, "VDDA")
        drawing.box(NSDM, row_x - 0.125, y - 0.125, right + 0.125, y + TAP_WIDTH + 0.125)
    drawing.box(NSDM, *bound(ndiffs, 0.125))
    drawing.box(PSDM, *bound(pdiffs, 0.125))
    drawing.box(PSDM, *bound(sdiffs, 0.125))
    drawing.box(NWELL, row_x - 0.18, min(d[1] for d in pdiffs) - 0.18, right + 0.18, rail_top + TAP_WIDTH + 0.18)

    # strips, tracks, spines
    tracks = [tracks_a, tracks_b]
    extent, ends, drawn = {}, {}, {}
    for net, x, attach, index in drawing.terminals:
        y = tracks[index][net]
        strip = (x, min(attach, y - 0.175), max(attach, y + 0.175))
        drawing.box(MET1, x - STRIP / 2, strip[1], x + STRIP / 2, strip[2])
        drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        extent.setdefault((index, net), []).append(x)

        # strips of one net closer than the metal spacing are filled in between
        for other in drawn.get((index, net), []):
            low, high = max(strip[1], other[1]), min(strip[2], other[2])
            if 0 < abs(x - other[0]) < STRIP + 0.14 and low < high:
                drawing.box(MET1, min(x, other[0]), low, max(x, other[0]), high)
        drawn.setdefault((index, net), []).append(strip)
    for index, found in enumerate(tracks):
        for net, y in found.items():
            xs = extent[(index, net)]
            if net in spines:
                xs = xs + [spines[net]]
                drawing.box(VIA2, spines[net] - 0.1, y - 0.1, spines[net] + 0.1, y + 0.1)
                ends.setdefault(net, []).append(y)
            drawing.box(MET2, min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)
    for net, x0, x1, y in drawing.rails:
        middle = y + TAP_WIDTH / 2
        drawing.box(MET2, min(x0, spines[net] - 0.3), y, max(x1, spines[net] + 0.3), y + TAP_WIDTH)
        drawing.box(VIA2, spines[net] - 0.1, middle - 0.1, spines[net] + 0.1, middle + 0.1)
        ends.setdefault(net, []).append(middle)

    # VBN passes the block untouched; its pin is a stub beside VBP
    spines = add_spine(spines, "VBN", spines["VBP"])
    ends["VBN"] = [tracks_b["VBP"]]
    missing = drawing.spines(ends, spines, PORTS)
    if missing:
        fail(f"ports without a spine: {missing}")

    drawing.write(output_path(SCHEMATIC))


if __name__ == "__main__":
    main()
