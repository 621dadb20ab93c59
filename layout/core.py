import os
import sys

import klayout.db as db

import netlist

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SPICE = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(label_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(cell, layer, x1, y1, x2, y2, size, space, margin):
    # centred array of square cuts inside the box shrunk by margin
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) // pitch + 1e-9))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // pitch + 1e-9))
    sx = snap((x1 + x2 - (nx * pitch - space)) / 2)
    sy = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * pitch
            y = sy + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def fail(message):
    sys.exit(f"layout: {message}")


def cell_devices(cell, order, dummies=None, parts=None, source=None):
    """Devices of one cell from its subcircuit in spice/, in placement order.

    dummies maps a layout-only dummy to the device it copies, one finger of it with
    every terminal on that device's bulk. parts maps a device to the number of equal
    parts it is drawn as, placed as NAME_a, NAME_b and so on. source names the file
    in spice/ when it is not the cell's own.
    """
    try:
        devices = netlist.read_cell(os.path.join(SPICE, (source or cell) + ".spice"), cell)
        extra = {}
        for name, original in (dummies or {}).items():
            if original not in devices:
                raise netlist.NetlistError(f"{cell}: {name} copies {original}, which is not in the netlist")
            device = devices[original]
            width = device.w / fingers(device.w)
            extra[name] = device._replace(name=name, w=width, nets=(device.nets[-1],) * len(device.nets))
        for name, count in (parts or {}).items():
            if name not in devices:
                raise netlist.NetlistError(f"{cell}: {name} is drawn in parts but is not in the netlist")
            device = devices.pop(name)
            for k in range(count):
                part = f"{name}_{chr(ord('a') + k)}"
                devices[part] = device._replace(name=part, w=device.w / count)
        return netlist.placed(devices, order, cell, extra)
    except netlist.NetlistError as error:
        fail(error)


# cap array

# (column, row) of each unit from the lower left, and the side of its top-plate contact
CAP_PLACES = {
    "xctest": ((2, 2), "top"),
    "xcint0": ((1, 1), "bottom"),
    "xcint1": ((3, 3), "bottom"),
    "xcint2": ((2, 1), "bottom"),
    "xcint3": ((2, 3), "bottom"),
    "xcint4": ((3, 1), "bottom"),
    "xcint5": ((1, 3), "bottom"),
    "xcint6": ((1, 2), "top"),
    "xcint7": ((3, 2), "top"),
    "xcint8": ((2, 0), "top"),
    "xcint9": ((2, 4), "bottom"),
}
CAP_UNITS = cell_devices("cap_array", list(CAP_PLACES))

# the array is drawn for square units of one size
if len({(device.type, device.w, device.l) for device in CAP_UNITS}) != 1 or CAP_UNITS[0].w != CAP_UNITS[0].l:
    fail("cap_array: units are not square and of one size")
UNIT = CAP_UNITS[0].w
PLATE_MARGIN = 0.3
PLATE = UNIT + 2 * PLATE_MARGIN
CHANNEL = 3.0
PITCH = PLATE + CHANNEL
TBOT_WIDTH = 0.6

# sum runs in the channels above rows 0, 2 and 3 and up the channel right of column 1
SUM_CHANNELS = (0, 2, 3)


def plate_origin(column, row):
    return column * PITCH, row * PITCH


def channel_y(row):
    return row * PITCH + PLATE + CHANNEL / 2


def draw_plate(cell, column, row):
    x, y = plate_origin(column, row)
    box(cell, "met3", x, y, x + PLATE, y + PLATE)
    box(cell, "capm", x + PLATE_MARGIN, y + PLATE_MARGIN, x + PLATE_MARGIN + UNIT, y + PLATE_MARGIN + UNIT)


def draw_dummy(cell, column, row):
    # both plates on out, joined by a tab on the outer side, so LVS drops it
    x, y = plate_origin(column, row)
    inner = PLATE_MARGIN + 0.2
    box(cell, "met4", x + inner, y + inner, x + PLATE - inner, y + PLATE - inner)
    cuts(cell, "via3", x + PLATE_MARGIN, y + PLATE_MARGIN, x + PLATE - PLATE_MARGIN, y + PLATE - PLATE_MARGIN, 0.2, 0.2, 0.4)
    middle_x, middle_y = x + PLATE / 2, y + PLATE / 2
    if column in (0, 4):
        tab_x = x - 1.2 if column == 0 else x + PLATE
        tab = (tab_x, middle_y - 1.0, tab_x + 1.2, middle_y + 1.0)
        box(cell, "met4", min(tab_x, x + 1.0), middle_y - 1.0, max(tab_x + 1.2, x + PLATE - 1.0), middle_y + 1.0)
    else:
        tab_y = y - 1.2 if row == 0 else y + PLATE
        tab = (middle_x - 1.0, tab_y, middle_x + 1.0, tab_y + 1.2)
        box(cell, "met4", middle_x - 1.0, min(tab_y, y + 1.0), middle_x + 1.0, max(tab_y + 1.2, y + PLATE - 1.0))
    box(cell, "met3", *tab)
    cuts(cell, "via3", *tab, 0.2, 0.2, 0.1)


def draw_top_contact(cell, column, row, side):
    # a small cluster at one edge, so little metal 4 lies over the bottom plate
    x, y = plate_origin(column, row)
    middle = x + PLATE / 2
    if side == "top":
        edge = y + PLATE - PLATE_MARGIN - 0.2
        box(cell, "met4", middle - 0.6, edge - 0.9, middle + 0.6, channel_y(row) + 0.3)
        rows = (edge - 0.2, edge - 0.6)
    else:
        edge = y + PLATE_MARGIN + 0.2
        box(cell, "met4", middle - 0.6, channel_y(row - 1) - 0.3, middle + 0.6, edge + 0.9)
        rows = (edge, edge + 0.4)
    for via_y in rows:
        for offset in (-0.5, -0.1, 0.3):
            box(cell, "via3", middle + offset, via_y, middle + offset + 0.2, via_y + 0.2)


def draw_cap_array():
    cell = layout.create_cell("cap_array")
    units = {CAP_PLACES[name][0]: (nets, CAP_PLACES[name][1]) for name, _, _, _, nets in CAP_UNITS}
    bottom = {}
    for column in range(5):
        for row in range(5):
            draw_plate(cell, column, row)
            if (column, row) in units:
                nets, side = units[(column, row)]
                draw_top_contact(cell, column, row, side)
                bottom[(column, row)] = nets[1]
            else:
                draw_dummy(cell, column, row)
                bottom[(column, row)] = "out"

    # bottom plates: across every row, and up the outer columns
    for row in range(5):
        for column in range(4):
            if bottom[(column, row)] == bottom[(column + 1, row)] == "out":
                if (column, row) in ((2, 0), (2, 1)):
                    # tbot runs down this channel
                    continue
                x, y = plate_origin(column, row)
                box(cell, "met3", x + PLATE - 1.0, y + PLATE / 2 - 0.5, x + PITCH + 1.0, y + PLATE / 2 + 0.5)
    for column in (0, 4):
        for row in range(4):
            x, y = plate_origin(column, row)
            box(cell, "met3", x + PLATE / 2 - 0.5, y + PLATE - 1.0, x + PLATE / 2 + 0.5, y + PITCH + 1.0)

    # top plates on metal 4
    spine_x = PITCH + PLATE + CHANNEL / 2
    for row in SUM_CHANNELS:
        x_start = plate_origin(1, 0)[0] + PLATE / 2 - 0.6
        x_end = plate_origin(3, 0)[0] + PLATE / 2 + 0.6
        box(cell, "met4", x_start, channel_y(row) - 0.3, x_end, channel_y(row) + 0.3)
    top = 4 * PITCH + PLATE + 2.0
    box(cell, "met4", spine_x - 0.3, channel_y(0) - 0.3, spine_x + 0.3, top)
    label(cell, "met4", "sum", spine_x, top - 0.3)

    # tbot down the channel right of the centre, out to the left of the middle row
    x, y = plate_origin(2, 2)
    track_x = x + PLATE + 1.2
    box(cell, "met3", x + PLATE - 1.0, y, track_x + TBOT_WIDTH, y + TBOT_WIDTH)
    box(cell, "met3", track_x, -2.0, track_x + TBOT_WIDTH, y + TBOT_WIDTH)
    label(cell, "met3", "tbot", track_x + TBOT_WIDTH / 2, -1.7)
    x, y = plate_origin(0, 2)
    box(cell, "met3", x - 2.0, y + 1.0, x + 1.0, y + 3.5)
    label(cell, "met3", "out", x - 1.5, y + 2.0)
    return cell


# transistors

TRACK_PITCH = 0.6
TAP = 0.41
TAP_GAP = 0.5
GROUP_GAP = 1.5
WELL_GAP = 2.0
STACK_PITCH = 0.8
STACK_END = 0.4
MAX_FINGER = 20.0
STRIP = (-0.91, -0.5)


def contact_rows(y1, y2, size, pitch):
    # positions of a column of cuts, at least 0.1 inside both ends
    count = max(1, int((y2 - y1 - 0.2 - size) // pitch) + 1)
    start = snap((y1 + y2 - (count - 1) * pitch - size) / 2)
    return [round(start + k * pitch, 3) for k in range(count)]


def contact_column(cell, x, y1, y2):
    # licon, li and mcon on one column of diffusion or tap, returns where the met1 strap starts
    rows = contact_rows(y1, y2, 0.17, 0.4)
    for y in rows:
        box(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
        box(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
    box(cell, "li", x - 0.165, rows[0] - 0.08, x + 0.165, rows[-1] + 0.25)
    return rows[0] - 0.06


def strap(cell, x, y_from, y_track, reach_x=None):
    if reach_x is not None:
        left, right = reach_x.get(y_track, (x, x))
        reach_x[y_track] = (min(left, x), max(right, x))
    box(cell, "met1", x - 0.13, y_from, x + 0.13, y_track + (0.16 if y_track >= y_from else -0.16))
    box(cell, "via1", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)


TRACK_ENDS = {}
TRACK_SPANS = {}


def fingers(w):
    # wide devices are folded into fingers of at most MAX_FINGER, drain and source alternating
    count = 1
    while w / count > MAX_FINGER + 1e-9 or abs(w / count - snap(w / count)) > 1e-6:
        count += 1
    return count


def kind_of(model):
    return "n" if model.startswith("nfet") else "p"


def draw_mos_cell(name, devices, tracks, port_names, sides=None, folds=None, wells=(), slots=None):
    """One row of devices between tap columns, every terminal strapped up to a met2 track.

    Without sides every track crosses the cell and is labelled at the left end. With sides
    (port name to "left" or "right") a port's track runs from its straps to that end of the
    cell, where it is labelled, and any other track only spans its own straps. Resistors
    among the devices are drawn as a bank left of the row, with their straps at slots along
    the heads, and a MIM capacitor stands at the end of the cell away from the ports. folds
    gives the finger count of a device by instance name, in place of the folding at
    MAX_FINGER. A PMOS device may have its bulk on one of wells instead of vdd, and then
    stands with its neighbours of the same bulk in an n-well of their own.
    """
    cell = layout.create_cell(name)
    reach_x = {}
    uses = {}
    strips = [device for device in devices if device.type.startswith("res")]
    capacitors = [device for device in devices if device.type.startswith("cap_mim")]
    devices = [device for device in devices if device.type.startswith(("nfet", "pfet"))]
    for _, _, _, _, (drain, gate, source, _) in devices:
        for net in (drain, gate, source):
            uses[net] = uses.get(net, 0) + 1

    def count_of(device):
        count = (folds or {}).get(device.name, fingers(device.w))
        if abs(device.w / count - snap(device.w / count)) > 1e-6:
            fail(f"{name}: {device.name} does not fold into {count} fingers on the grid")
        return count

    def stacked(first, second):
        # series devices on one gate net, whose middle node goes nowhere else
        _, model_a, w_a, l_a, (drain, gate_a, _, _) = first
        _, model_b, w_b, l_b, (_, gate_b, source, _) = second
        return model_a == model_b and (w_a, l_a, gate_a) == (w_b, l_b, gate_b) and count_of(first) == 1 \
            and drain == source and uses[drain] == 2 and drain not in port_names

    runs = [[devices[0]]]
    for device in devices[1:]:
        if stacked(runs[-1][-1], device):
            runs[-1].append(device)
        else:
            runs.append([device])
    inner = {device.nets[0] for run in runs for device in run[:-1]}
    untracked = sorted({net for device in devices + capacitors for net in device.nets} - set(tracks) - inner)
    if untracked:
        fail(f"{name}: no track for {', '.join(untracked)}")
    heights = [run[0][3] + 2 * STACK_END if len(run) > 1 else run[0][2] / count_of(run[0]) for run in runs]
    top = max(heights) + 0.62
    track_y = {net: round(top + 1.0 + k * TRACK_PITCH, 3) for k, net in enumerate(tracks)}

    def tap_column(x, height, kind, bulk):
        box(cell, "tap", x, STRIP[0], x + TAP, height)
        box(cell, "psdm" if kind == "n" else "nsdm", x - 0.25, STRIP[0] - 0.125, x + TAP + 0.25, height + 0.125)
        bottom = contact_column(cell, x + TAP / 2, 0, height)
        box(cell, "li", x + TAP / 2 - 0.165, STRIP[0] + 0.04, x + TAP / 2 + 0.165, bottom + 0.1)
        strap(cell, x + TAP / 2, bottom, track_y[bulk], reach_x)

    def implants(model, x1, x2, height):
        box(cell, "nsdm" if kind_of(model) == "n" else "psdm", x1 - 0.25, -0.125, x2 + 0.25, height + 0.125)
        threshold = {"lvt": "lvtn", "hvt": "hvtp"}.get(model.rsplit("_", 1)[-1])
        if threshold:
            box(cell, threshold, x1 - 0.18, -0.18, x2 + 0.18, height + 0.18)

    def gate_contact(centre, y):
        box(cell, "licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        box(cell, "npc", centre - 0.185, y - 0.1, centre + 0.185, y + 0.27)
        box(cell, "li", centre - 0.165, y - 0.08, centre + 0.165, y + 0.25)
        box(cell, "mcon", centre - 0.085, y, centre + 0.085, y + 0.17)

    def draw_device(x, device):
        _, model, w, l, (drain, gate, source, _) = device
        end = 0.29 if l >= 1 else 0.6
        reach = end - 0.145 if l >= 1 else 0.35
        count = count_of(device)
        w = round(w / count, 3)
        gate_x = x + end
        bottom = contact_column(cell, gate_x - reach, 0, w)
        strap(cell, gate_x - reach, bottom, track_y[source], reach_x)
        diff_end = gate_x + (count - 1) * (l + 2 * reach) + l + end
        box(cell, "diff", x, 0, diff_end, w)
        implants(model, x, diff_end, w)

        # gates contacted above the diffusion, drain and source alternating between them
        for finger in range(count):
            finger_x = gate_x + finger * (l + 2 * reach)
            centre = finger_x + l / 2
            half = max(l / 2, 0.165)
            box(cell, "poly", finger_x, -0.13, finger_x + l, w + 0.3)
            box(cell, "poly", centre - half, w + 0.3, centre + half, w + 0.57)
            gate_contact(centre, w + 0.35)
            strap(cell, centre, w + 0.29, track_y[gate], reach_x)
            bottom = contact_column(cell, finger_x + l + reach, 0, w)
            strap(cell, finger_x + l + reach, bottom, track_y[drain if finger % 2 == 0 else source], reach_x)
        return diff_end

    def draw_stack(x, run):
        # vertical strips under one poly sheet, joined end to end by li, so a long series stack stays short
        _, model, w, l, (_, gate, _, _) = run[0]
        height = l + 2 * STACK_END
        last = x + (len(run) - 1) * STACK_PITCH
        box(cell, "poly", x - 0.13, STACK_END, last + w + 0.9, STACK_END + l)
        implants(model, x, last + w + 0.9, height)
        gate_contact(last + w + 0.535, STACK_END + l / 2)
        strap(cell, last + w + 0.535, STACK_END + l / 2 - 0.06, track_y[gate], reach_x)
        ends = {"bottom": 0.1, "top": STACK_END + l + 0.13}
        for k in range(len(run)):
            centre = x + k * STACK_PITCH + w / 2
            box(cell, "diff", centre - w / 2, 0, centre + w / 2, height)
            for y in ends.values():
                box(cell, "licon", centre - 0.085, y, centre + 0.085, y + 0.17)
                box(cell, "li", centre - 0.165, y - 0.08, centre + 0.165, y + 0.25)
            if k:
                y = ends["bottom"] if k % 2 else ends["top"]
                box(cell, "li", centre - STACK_PITCH - 0.165, y - 0.08, centre + 0.165, y + 0.25)
        free_end = "top" if (len(run) - 1) % 2 else "bottom"
        for centre, y, net in ((x + w / 2, ends["top"], run[0][4][2]), (last + w / 2, ends[free_end], run[-1][4][0])):
            box(cell, "mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
            strap(cell, centre, y - 0.06, track_y[net], reach_x)
        return last + w + 0.9

    def group_of(run):
        kind = kind_of(run[0][1])
        allowed = ("vss",) if kind == "n" else ("vdd",) + tuple(wells)
        bulks = {device.nets[3] for device in run}
        if len(bulks) != 1 or not bulks <= set(allowed):
            fail(f"{name}: {', '.join(device.name for device in run)} on bulk {', '.join(sorted(bulks))}, "
                 f"not one of {', '.join(allowed)}")
        return kind, bulks.pop()

    x = 0.0
    groups = []
    neighbour = 0
    for index, run in enumerate(runs):
        kind, bulk = group_of(run)
        if not groups or groups[-1][:2] != [kind, bulk]:
            if groups:
                # two n-wells must stand 1.27 um apart
                x += WELL_GAP if kind == groups[-1][0] == "p" else GROUP_GAP
            groups.append([kind, bulk, x, x, 0])
            neighbour = 0
        height = heights[index]
        tap_column(x, max(height, 0.5, neighbour), kind, bulk)
        x += TAP + TAP_GAP
        x = (draw_stack(x, run) if len(run) > 1 else draw_device(x, run[0])) + TAP_GAP
        following = runs[index + 1] if index + 1 < len(runs) else None
        if following is None or group_of(following) != (kind, bulk):
            tap_column(x, max(height, 0.5), kind, bulk)
            x += TAP
        neighbour = height
        groups[-1][3] = x
        groups[-1][4] = max(groups[-1][4], height)

    # tap strip under each group, so that no diffusion lies far from a tap
    for kind, _, x1, x2, height in groups:
        box(cell, "tap", x1, STRIP[0], x2, STRIP[1])
        box(cell, "psdm" if kind == "n" else "nsdm", x1 - 0.25, STRIP[0] - 0.125, x2 + 0.25, STRIP[1] + 0.125)
        box(cell, "li", x1, STRIP[0] + 0.04, x2, STRIP[1] - 0.04)
        count = int((x2 - x1 - 0.4) // 0.5) + 1
        for k in range(count):
            licon_x = snap(x1 + 0.2 + k * 0.5)
            box(cell, "licon", licon_x, STRIP[0] + 0.12, licon_x + 0.17, STRIP[0] + 0.29)
        if kind == "p":
            box(cell, "nwell", x1 - 0.3, STRIP[0] - 0.3, x2 + 0.3, height + 0.3)

    if strips:
        draw_bank(cell, strips, track_y, reach_x, slots or STRAP_SLOTS)
    if capacitors:
        draw_row_mim(cell, capacitors, sides, track_y, reach_x)

    # tracks, ports labelled at one end
    spans = {}
    for net, y in track_y.items():
        if y not in reach_x:
            fail(f"{name}: nothing on the {net} track")
        if sides is None:
            start, end, side = -1.0, x + 1.0, "left"
        else:
            side = sides.get(net)
            start = -1.0 if side == "left" else reach_x[y][0] - 0.3
            end = x + 1.0 if side == "right" else reach_x[y][1] + 0.3
        box(cell, "met2", start, y - 0.15, end, y + 0.15)
        spans[net] = (start, end)
        if net in port_names:
            label(cell, "met2", net, end - 0.2 if side == "right" else -0.8, y)
    TRACK_ENDS[name] = (track_y, x + 1.0)
    TRACK_SPANS[name] = spans
    return cell


# resistor bank

RES_HEAD = 2.08
RES_CONTACT = 2.0
RES_SPACE = 0.48
RING_GAP = 0.7
BANK_RIGHT = -0.5
# strap positions along a head, from the body
STRAP_SLOTS = (0.5, 1.1, 1.7)
STRAP_PITCH = 0.4


def tap_ring(cell, x1, y1, x2, y2):
    # p+ tap ring on li, its bottom side level with the row's tap strip
    sides = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2), (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
    for left, bottom, right, top in sides:
        box(cell, "tap", left, bottom, right, top)
        box(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        box(cell, "li", left + 0.04, bottom + 0.04, right - 0.04, top - 0.04)
    for y in (y1, y2 - TAP):
        for x in contact_rows(x1, x2, 0.17, 0.5):
            box(cell, "licon", x, y + 0.12, x + 0.17, y + 0.29)
    for x in (x1, x2 - TAP):
        for y in contact_rows(y1 + TAP, y2 - TAP, 0.17, 0.5):
            box(cell, "licon", x + 0.12, y, x + 0.29, y + 0.17)


def draw_bank(cell, strips, track_y, reach_x, slots):
    """High-resistance poly strips stacked left of the row, joined end to end on li.

    Each strip is the kit's res_high_po: a body of the netlist's w and l under the poly
    resistor marker, and at each end a 2.08 um head with 0.19 by 2.0 um licon slots at a
    0.71 um pitch across it. The bodies end together on the right.
    """
    bulk = strips[0].nets[-1]
    if not all(strip.type.startswith("res_high_po") for strip in strips):
        fail(f"{cell.name}: the bank is drawn for res_high_po strips")
    if any(strip.nets[-1] != bulk for strip in strips):
        fail(f"{cell.name}: the bank's strips are not all on one body net")

    # left and right nets of each strip, a run of strips that share nets joined at alternate ends
    ends = [tuple(strip.nets[:2]) for strip in strips]
    chains = []
    for k, strip in enumerate(strips):
        if set(strip.nets[:2]) == {bulk}:
            continue
        if chains and chains[-1][-1] == k - 1 and set(strips[k - 1].nets[:2]) & set(strip.nets[:2]) - {bulk}:
            chains[-1].append(k)
        else:
            chains.append([k])
    for chain in chains:
        for position, k in enumerate(chain):
            first, second = ends[k]
            if position == 0:
                following = strips[chain[1]].nets[:2] if len(chain) > 1 else ()
                ends[k] = (second, first) if second in following else (first, second)
                continue
            join = (position - 1) % 2
            shared = ends[chain[position - 1]][join]
            if shared not in (first, second):
                fail(f"{cell.name}: {strips[chain[position - 1]].name} and {strips[k].name} "
                     f"do not share the net at their {('left', 'right')[join]} ends")
            other = second if shared == first else first
            ends[k] = (shared, other) if join == 0 else (other, shared)

    body_right = BANK_RIGHT - TAP - RING_GAP - RES_HEAD
    heads = [{0: (body_right - strip.l - RES_HEAD, body_right - strip.l + 0.08),
              1: (body_right - 0.08, body_right + RES_HEAD)} for strip in strips]
    left = min(head[0][0] for head in heads)
    y0 = STRIP[1] + RING_GAP
    strip_y = []
    for strip in strips:
        strip_y.append(round(y0 + sum(other.w + RES_SPACE for other in strips[:len(strip_y)]), 3))
    top = strip_y[-1] + strips[-1].w

    # strips
    for strip, y, head in zip(strips, strip_y, heads):
        body_left = head[0][1] - 0.08
        box(cell, "poly", head[0][0], y, head[1][1], y + strip.w)
        box(cell, "polyres", body_left, y, body_right, y + strip.w)
        for side, (x1, x2) in head.items():
            slot_x = body_left - RES_CONTACT if side == 0 else body_right
            for cut_y in contact_rows(y - 0.02, y + strip.w + 0.02, 0.19, 0.71):
                box(cell, "licon", slot_x, cut_y, slot_x + RES_CONTACT, cut_y + 0.19)
            box(cell, "li", x1, y, x2, y + strip.w)
    box(cell, "rpm", left - 0.2, y0 - 0.2, heads[0][1][1] + 0.2, top + 0.2)
    box(cell, "psdm", left - 0.11, y0 - 0.11, heads[0][1][1] + 0.11, top + 0.11)
    box(cell, "npc", left - 0.095, y0 - 0.095, heads[0][1][1] + 0.095, top + 0.095)
    ring = (left - RING_GAP - TAP, STRIP[0], BANK_RIGHT, top + RING_GAP + TAP)
    tap_ring(cell, *ring)
    box(cell, "tap", BANK_RIGHT - TAP, STRIP[0], 0.2, STRIP[1])
    box(cell, "psdm", BANK_RIGHT - TAP, STRIP[0] - 0.125, 0.0, ring[3] + 0.125)
    box(cell, "li", BANK_RIGHT - TAP, STRIP[0] + 0.04, 0.2, STRIP[1] - 0.04)

    def column(side, first, last):
        # heads joined on li must stand one above the other
        if len({heads[k][side] for k in range(first, last + 1)}) != 1:
            fail(f"{cell.name}: {strips[first].name} to {strips[last].name} are joined on li but their heads differ")
        return heads[first][side]

    # ends: body runs at the bottom and top go to the ring, equal neighbours are joined, the rest strap up
    straps = []
    for side in (0, 1):
        nets = [pair[side] for pair in ends]
        low = next((k for k, net in enumerate(nets) if net != bulk), len(nets))
        high = next((k for k, net in enumerate(reversed(nets)) if net != bulk), len(nets))
        if low:
            x1, x2 = column(side, 0, low - 1)
            box(cell, "li", x1, STRIP[0] + 0.04, x2, strip_y[low - 1] + strips[low - 1].w)
        if high:
            x1, x2 = column(side, len(nets) - high, len(nets) - 1)
            box(cell, "li", x1, strip_y[len(nets) - high], x2, ring[3] - 0.04)
        k = low
        while k < len(nets) - high:
            group = k
            while group + 1 < len(nets) and nets[group + 1] == nets[k]:
                group += 1
            x1, x2 = column(side, k, group)
            box(cell, "li", x1, strip_y[k], x2, strip_y[group] + strips[group].w)
            if nets[k] in track_y:
                straps.append((side, k, strip_y[k] + strips[k].w / 2, nets[k]))
            elif group == k:
                fail(f"{cell.name}: bank net {nets[k]} has no neighbour to join and no track")
            k = group + 1

    # straps on their own slot along the head, one mcon each
    used = []
    for side, k, y, net in straps:
        y_track = track_y[net]
        span = (min(y, y_track) - 0.3, max(y, y_track) + 0.3)
        places = [heads[k][0][1] - slot if side == 0 else heads[k][1][0] + slot for slot in slots]
        x = next((x for x in places if all(abs(x - other_x) > STRAP_PITCH - 1e-6 or span[1] < other[0] or span[0] > other[1]
                                           for other_x, other in used)), None)
        if x is None:
            fail(f"{cell.name}: no free strap slot for bank net {net}")
        used.append((x, span))
        box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        strap(cell, x, y + (0.145 if y_track < y else -0.145), y_track, reach_x)


# lane switch

# select switch first, so the sum track is short
LANE_SWITCH = cell_devices("lane_switch", [
    "xmsn",
    "xmsp", "xmpp", "xmsg2p", "xmsg1p", "xmpg2p", "xmpg1p", "xmep", "xmi2p", "xmi1p",
    "xmpn", "xmsg2n", "xcsn", "xmsg1n", "xmpg2n", "xcpn", "xmpg1n", "xmen", "xmi2n", "xmi1n",
])
LANE_SWITCH_PORTS = ["vdd", "vss", "in", "sum", "vpark", "sel", "run"]
LANE_SWITCH_SIDES = {net: "left" for net in LANE_SWITCH_PORTS}
# sum on the top track, so no other strap crosses it
LANE_SWITCH_TRACKS = ["vdd", "sel", "run", "ni", "selb", "en", "sn", "pn", "sp", "pp", "in", "vpark", "vss", "sum"]


# reset switch

# the switch pair last, so sum and out stay short
RESET_SWITCH = cell_devices("reset_switch", [
    "xmi1n", "xmg1n", "xcgn", "xmg2n",
    "xmi1p", "xmg1p", "xmg2p", "xmsp",
    "xmsn",
])
RESET_SWITCH_PORTS = ["vdd", "vss", "sum", "out", "ret"]
RESET_SWITCH_SIDES = {net: "right" for net in RESET_SWITCH_PORTS}
# vss lies between out and sum, so the long tracks add little to Cint
RESET_SWITCH_TRACKS = ["vdd", "ret", "retb", "gn", "gp", "out", "vss", "sum"]


# over-range comparator

# the divider is a bank from vss up to vdd between two dummies, the pair on sum and vref last
OVERRANGE = cell_devices("overrange", [
    "xmo_tn", "xmo_rn", "xml_b2n", "xml_b1n", "xml_q2n", "xml_q1n", "xmss", "xmb2", "xmm4", "xmd4", "xmd3", "xmm3",
    "xml_b2p", "xml_b1p", "xml_q2p", "xml_q1p", "xmo_tp", "xmo_rp", "xms", "xml2", "xml1", "xmx", "xmb1", "xmtb",
    "xmta", "xma2", "xma1",
    "xmb4", "xmb3",
    "dummy1",
] + [f"xrb{k}" for k in range(14, 0, -1)] + [f"xrt{k}" for k in range(11, 0, -1)] + [
    "dummy2",
], dummies={"dummy1": "xrb14", "dummy2": "xrt1"})
OVERRANGE_PORTS = ["vdd", "vss", "out", "sum", "vref", "ret", "ibias", "run", "trip"]
OVERRANGE_SIDES = {net: "right" for net in OVERRANGE_PORTS}
# vdd between out and sum, and sum on the top track
OVERRANGE_TRACKS = [
    "vss", "q1", "qb1", "q", "qb", "set", "run", "trip", "ret", "nb", "ta", "cm", "md", "d3", "d4", "tb",
    "ibias", "vref", "out", "vtrip", "vdd", "sum",
]


# ota

# the input pair is interleaved min1 mip1 mip2 min2 between dummies, the sinks a b a b a around the vbn diode
OTA = cell_devices("ota", [
    "xmpt3", "xmpc3", "xmpb2", "xmpb1", "xmtail1", "xmref1", "xmtail2", "xmtail3", "xmref2", "xmtail4",
    "dummy1", "xmin1", "xmip1", "xmip2", "xmin2", "dummy2",
    "xmla", "xmcpa", "xmcpb", "xmlb",
    "xmka", "xmcna", "xmcnb", "xmnc2a", "xmnc2b", "xmnt2", "xmnb3",
    "xmsa1", "xmsb1", "xmsa2", "xmsb2", "xmsa3", "xmnb1a", "xmnb1b", "xmsb3", "xmsa4", "xmsb4", "xmsa5", "xmsb5",
    "xmkb",
], dummies={"dummy1": "xmin1", "dummy2": "xmin2"})
OTA_PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]
OTA_TRACKS = [
    "vdd", "vss", "ibias", "vbn", "vcn", "ncas", "vcp", "pcas", "tail",
    "topa", "topb", "mirror", "foldb", "folda", "out", "inp", "inn",
]


# mim capacitor in a row cell

MIM_ENCLOSURE = 0.2
# the facing side's margin takes two via2 down to the bottom plate's track
MIM_CONTACT_SIDE = 1.1
# top-plate pad to capm
# Magic asks 1.34 um between a capm and unrelated metal 3. The cells were drawn, checked and
# extracted with the pad 3.5 um off, the buffer's plate gap, which this value once shared.
MIM_GAP = 3.5
MIM_ROW_GAP = 0.6


def draw_mim(cell, device, x, y, facing, contact_y):
    """One MIM of the netlist's w (along x) and l, its met3 bottom plate at lower left x, y.

    The top plate takes a cluster of six via3 under a met4 island at the facing side
    ("left" or "right"), centred on contact_y. Returns the capm box.
    """
    left = MIM_CONTACT_SIDE if facing == "left" else MIM_ENCLOSURE
    right = MIM_ENCLOSURE if facing == "left" else MIM_CONTACT_SIDE
    capm = (x + left, y + MIM_ENCLOSURE, x + left + device.w, y + MIM_ENCLOSURE + device.l)
    box(cell, "met3", x, y, capm[2] + right, capm[3] + MIM_ENCLOSURE)
    box(cell, "capm", *capm)

    # top-plate contact
    start = capm[0] + 0.2 if facing == "left" else capm[2] - 1.2
    for column in range(3):
        via_x = start + column * 0.4
        for via_y in (contact_y - 0.3, contact_y + 0.1):
            box(cell, "via3", via_x, via_y, via_x + 0.2, via_y + 0.2)
    box(cell, "met4", start - 0.1, contact_y - 0.4, start + 1.1, contact_y + 0.4)
    return capm


def extend(reach_x, y, x):
    left, right = reach_x.get(y, (x, x))
    reach_x[y] = (min(left, x), max(right, x))


def draw_row_mim(cell, capacitors, sides, track_y, reach_x):
    """The capacitor beyond the row's end away from the ports, its plates joined straight to their tracks.

    The top plate's met4 runs out to a pad on its track, and the bottom plate drops two via2
    onto its own track through the margin on the row's side.
    """
    ends = set((sides or {}).values())
    if len(capacitors) != 1 or len(ends) != 1:
        fail(f"{cell.name}: a row cell takes one MIM capacitor, with every port at one end")
    device = capacitors[0]
    top_net, bottom_net = device.nets
    top_y, bottom_y = track_y[top_net], track_y[bottom_net]
    row = cell.dbbox()
    height = device.l + 2 * MIM_ENCLOSURE
    width = device.w + MIM_ENCLOSURE + MIM_CONTACT_SIDE

    # level with the bottom of the row, unless a contact would then leave the plate
    y = snap(max(row.bottom, top_y + 0.5 - MIM_ENCLOSURE - device.l, bottom_y + 0.5 - height))
    if y > min(top_y - 0.5 - MIM_ENCLOSURE, bottom_y - 0.5):
        fail(f"{cell.name}: the {top_net} and {bottom_net} tracks do not both fit beside {device.name}")
    if ends == {"left"}:
        facing = "left"
        pad_x = snap(row.right + MIM_ROW_GAP + 0.4)
        x = pad_x + 0.4 + MIM_GAP - MIM_CONTACT_SIDE
    else:
        facing = "right"
        pad_x = snap(row.left - MIM_ROW_GAP - 0.4)
        x = pad_x - 0.4 - MIM_GAP + MIM_CONTACT_SIDE - width
    capm = draw_mim(cell, device, x, y, facing, top_y)
    near, outward = (capm[0], -1) if facing == "left" else (capm[2], 1)

    # top plate out to its track
    via_stack(cell, pad_x, top_y, "met4")
    box(cell, "met4", pad_x, top_y - 0.4, near - outward * 0.3, top_y + 0.4)
    extend(reach_x, top_y, pad_x)

    # bottom plate down to its track
    for offset in (0.45, 0.85):
        via_x = near + outward * offset
        box(cell, "via2", via_x - 0.1, bottom_y - 0.1, via_x + 0.1, bottom_y + 0.1)
        extend(reach_x, bottom_y, via_x)


# sample and hold

# drivers at the port end, the switches and their dummies next to the capacitor, so hold stays short
SAMPLE_HOLD = cell_devices("sample_hold", [
    "xsd1n", "xsdc", "xsd2n", "xsd3n", "xrd1n", "xrdc", "xrd2n", "xrd3n",
    "xsd1p", "xsd2p", "xsd3p", "xrd1p", "xrd2p", "xrd3p", "xsp", "xsdp", "xrp",
    "xsn", "xsdn", "xrn",
    "xch",
])
SAMPLE_HOLD_PORTS = ["vdd", "vss", "in", "bus", "sh", "rd"]
SAMPLE_HOLD_SIDES = {net: "left" for net in SAMPLE_HOLD_PORTS}
# The switches fold into fingers of the dummies' width, so that the gate straps beside the
# hold straps cancel between each switch and its dummy as the overlaps do. The folds keep the
# row low too, and hold takes the lowest track, so its straps stay short.
SAMPLE_HOLD_FOLDS = {"xsp": 4, "xsdp": 2, "xsn": 2}
# vss between in and bus, the driver tracks below them
SAMPLE_HOLD_TRACKS = [
    "hold", "vdd", "sh_n", "sh_p", "rd_n", "rd_p", "sh_slow", "rd_slow", "sh", "rd", "in", "vss", "bus",
]


# bias

# xmn1 in the middle of the four xmn2 units, the output units outside them, the start-up pair next to the bank
BIAS = cell_devices("bias", [
    "xms", "xmd", "xmo1a", "xmo2a", "xmn2a", "xmn2b", "xmn1", "xmn2c", "xmn2d", "xmo2b", "xmo1b",
    "xmp1", "xmp2",
    "dummy1", "xr1", "dummy2",
    "xcs",
], dummies={"dummy1": "xr1", "dummy2": "xr1"})
BIAS_PORTS = ["vdd", "vss", "ib_ota", "ib_buf"]
BIAS_SIDES = {net: "right" for net in BIAS_PORTS}
# start and vdd low, so the capacitor stays level with the row
BIAS_TRACKS = ["start", "vdd", "vss", "src", "vgp", "ib_ota", "ib_buf", "vgn"]


# test injector

# the transmission gate and the vss switch at the port end
TEST_INJECTOR = cell_devices("test_injector", [
    "xin_n", "xbuf_n", "xon_test_n", "xcap_test", "xinv_test_n", "xon_gnd_n", "xcap_gnd",
    "xin_p", "xbuf_p", "xon_test_p", "xinv_test_p", "xon_gnd_p", "xtest_p",
    "xtest_n", "xgnd_n",
])
TEST_INJECTOR_PORTS = ["vdd", "vss", "vtest", "tbot", "tstep"]
TEST_INJECTOR_SIDES = {net: "right" for net in TEST_INJECTOR_PORTS}
# tbot on the top track, vss under it
TEST_INJECTOR_TRACKS = ["tstep", "step_b", "step", "on_test", "on_test_b", "on_gnd", "vdd", "vtest", "vss", "tbot"]


# buffer amplifier

# the nmos row stands right of the resistor bank, the pmos row is mirrored above it, so the two
# bundles of tracks meet in the middle and shared nets cross between them on metal 3
BUFFER_NMOS = [
    "xcsw", "xnsw", "xncp", "xncn", "xnbleed2", "xnbleed1", "xnd", "xntail",
    "dummy1", "xmn1_a", "xmn2_a", "xmn2_b", "xmn1_b", "dummy2",
    "xnc1", "xnb1", "xnb2", "xnc2", "xno",
    "dummy5", "xrdl", "xrdr", "dummy6", "xrf", "xrsw", "xrcn", "xrz",
]
# the sources on ibf side by side, the pair and the switch in the n-well on tail
BUFFER_PMOS = [
    "xpin", "xcf", "xpcp", "xpsw", "xpcn", "xptail", "xpt1", "xpt2", "xpo", "xpc1", "xpc2",
    "xmsw", "dummy3", "xmp1_a", "xmp2_a", "xmp2_b", "xmp1_b", "dummy4",
]
BUFFER_AMP = cell_devices("buffer_amp", BUFFER_NMOS + BUFFER_PMOS + ["xcc"], dummies={
    "dummy1": "xmn1", "dummy2": "xmn2", "dummy3": "xmp1", "dummy4": "xmp2", "dummy5": "xrdl", "dummy6": "xrdr",
}, parts={"xmn1": 2, "xmn2": 2, "xmp1": 2, "xmp2": 2}, source="buffer")
BUFFER_NMOS_PORTS = ["vss", "out", "inn", "inp"]
BUFFER_PMOS_PORTS = ["vdd", "ibias"]
# inp on the track next to the other bundle in each row, so no strap crosses it
BUFFER_NMOS_TRACKS = [
    "vss", "cnsrc", "degl", "degr", "nsrc", "comp", "out", "first", "vcn", "vcp", "vsw", "vswf",
    "nd", "ibf", "ibias", "mirror", "foldl", "foldr", "topl", "topr", "inn", "inp",
]
BUFFER_PMOS_TRACKS = [
    "vdd", "tail", "ibf", "vcp", "topl", "topr", "mirror", "first", "out", "vcn", "vsw", "nd",
    "vswf", "ibias", "foldl", "foldr", "inn", "inp",
]
# five straps fit along a head at the least metal-1 pitch
BUFFER_STRAP_SLOTS = (0.3, 0.7, 1.1, 1.5, 1.9)
BUNDLE_GAP = 1.2
JUMPER_PITCH = 1.0
BUFFER_MIM_GAP = 3.5


def draw_buffer_mim(cell, device, x, y):
    """One MIM capacitor of the netlist's w and l, the capm's lower left corner at (x, y).

    The bottom plate is metal 3, 0.2 um larger than the capm on every side as in the kit's
    own cell. The top plate takes a column of via3 along the right edge of the capm under a
    metal-4 strip, which is returned.
    """
    box(cell, "capm", x, y, x + device.w, y + device.l)
    box(cell, "met3", x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x + device.w + MIM_ENCLOSURE, y + device.l + MIM_ENCLOSURE)
    right = x + device.w
    cuts(cell, "via3", right - 0.6, y, right, y + device.l, 0.2, 0.2, 0.2)
    strip = (right - 0.7, y + 0.1, right - 0.1, y + device.l - 0.1)
    box(cell, "met4", *strip)
    return strip


def draw_buffer_amp():
    nmos_devices = [device for device in BUFFER_AMP if device.name in BUFFER_NMOS]
    pmos_devices = [device for device in BUFFER_AMP if device.name in BUFFER_PMOS]
    (capacitor,) = [device for device in BUFFER_AMP if device.type.startswith("cap_mim")]
    nmos = draw_mos_cell("buffer_amp_nmos", nmos_devices, BUFFER_NMOS_TRACKS, BUFFER_NMOS_PORTS,
                         {net: "right" for net in BUFFER_NMOS_PORTS}, slots=BUFFER_STRAP_SLOTS)
    pmos = draw_mos_cell("buffer_amp_pmos", pmos_devices, BUFFER_PMOS_TRACKS, BUFFER_PMOS_PORTS,
                         {net: "right" for net in BUFFER_PMOS_PORTS}, wells=("tail",))
    nmos_tracks, _ = TRACK_ENDS["buffer_amp_nmos"]
    pmos_tracks, _ = TRACK_ENDS["buffer_amp_pmos"]

    # pmos row mirrored above the nmos row, its left end over the bank's ring
    cell = layout.create_cell("buffer_amp")
    pmos_x = snap(nmos.dbbox().left - pmos.dbbox().left)
    pmos_y = snap(max(nmos_tracks.values()) + BUNDLE_GAP + max(pmos_tracks.values()))
    cell.insert(db.CellInstArray(nmos.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(pmos.cell_index(), db.Trans(db.Trans.M0, nm(pmos_x), nm(pmos_y))))
    rows = {
        "nmos": ({net: y for net, y in nmos_tracks.items()},
                 dict(TRACK_SPANS["buffer_amp_nmos"])),
        "pmos": ({net: round(pmos_y - y, 3) for net, y in pmos_tracks.items()},
                 {net: (pmos_x + a, pmos_x + b) for net, (a, b) in TRACK_SPANS["buffer_amp_pmos"].items()}),
    }

    def reach(row, net, x):
        # lengthen a track on its own height to cover x
        y = rows[row][0][net]
        start, end = rows[row][1][net]
        if x - 0.4 < start or x + 0.4 > end:
            box(cell, "met2", min(start, x - 0.4), y - 0.15, max(end, x + 0.4), y + 0.15)
            rows[row][1][net] = (min(start, x - 0.4), max(end, x + 0.4))

    # shared nets cross between the bundles on metal 3, where both tracks are or nearly are
    used = []
    left, right = nmos.dbbox().left, max(nmos.dbbox().right, pmos_x + pmos.dbbox().right)
    for net in BUFFER_NMOS_TRACKS:
        if net not in pmos_tracks:
            continue
        spans = [rows[row][1][net] for row in rows]

        def cost(x):
            return sum(max(0.0, start + 0.5 - x) + max(0.0, x - end + 0.5) for start, end in spans)

        places = [snap(left + 0.5 * k) for k in range(int((right - left) / 0.5))]
        places = [x for x in places if all(abs(x - other) >= JUMPER_PITCH for other in used)]
        if not places:
            fail(f"buffer_amp: no room for the riser of {net}")
        middle = (max(start for start, _ in spans) + min(end for _, end in spans)) / 2
        x = min(places, key=lambda x: (round(cost(x), 3), abs(x - middle)))
        used.append(x)
        for row in rows:
            reach(row, net, x)
            y = rows[row][0][net]
            box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, "met3", x - 0.2, rows["nmos"][0][net] - 0.3, x + 0.2, rows["pmos"][0][net] + 0.3)

    # ports leave at the right end
    owners = {"nmos": BUFFER_NMOS_PORTS, "pmos": BUFFER_PMOS_PORTS}
    for row, ports in owners.items():
        for net in ports:
            reach(row, net, right + 0.6)

    # miller capacitor left of the bank, its plates joined to the comp and out tracks
    plate_right = left - BUFFER_MIM_GAP
    bottom = min(nmos.dbbox().bottom, pmos_y - pmos.dbbox().top)
    x, y = plate_right - MIM_ENCLOSURE - capacitor.w, bottom + MIM_ENCLOSURE
    strip = draw_buffer_mim(cell, capacitor, x, y)
    top_net, bottom_net = capacitor.nets
    out_x, comp_x = snap(x + capacitor.w + 0.8), snap(x + capacitor.w + 2.2)
    out_y, comp_y = rows["nmos"][0][bottom_net], rows["nmos"][0][top_net]
    if not (strip[1] + 0.4 < comp_y < strip[3] - 0.4 and y < out_y < y + capacitor.l):
        fail("buffer_amp: the capacitor's plates do not reach the comp and out tracks")
    reach("nmos", top_net, comp_x)
    via_stack(cell, comp_x, comp_y, "met4")
    box(cell, "met4", strip[0], comp_y - 0.4, comp_x + 0.4, comp_y + 0.4)
    reach("nmos", bottom_net, out_x)
    box(cell, "via2", out_x - 0.1, out_y - 0.1, out_x + 0.1, out_y + 0.1)
    box(cell, "met3", plate_right - 0.1, out_y - 0.4, out_x + 0.4, out_y + 0.4)

    cell.flatten(-1, True)
    TRACK_ENDS["buffer_amp"] = ({net: rows[row][0][net] for row, ports in owners.items() for net in ports}, right + 1.0)
    return cell


# core

ROUTES = {}


def wire(cell, net, layer, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    lengths = ROUTES.setdefault((cell.name, net), {})
    lengths[layer] = lengths.get(layer, 0.0) + max(abs(x2 - x1), abs(y2 - y1))


def via_stack(cell, x, y, highest):
    # met2 up to met3 or met4 on one spot
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    if highest == "met4":
        box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, "met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def place(core, cell, x, y):
    core.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))


# the left blocks' tracks end at BLOCK_END, risers stand between there and the array
BLOCK_END = -16.0
RISERS = {
    "sum": -15.0, "out": -13.5, "vref": -12.0, "ibias": -10.5, "vdd": -9.0, "vss": -7.5,
    "ret": -6.0, "run": -4.5, "vpark": -3.0, "lane_sum": -1.5,
}


def draw_core(cells):
    core = layout.create_cell("integrator")
    ota_tracks, ota_end = TRACK_ENDS["ota"]
    reset_tracks, reset_end = TRACK_ENDS["reset_switch"]
    over_tracks, over_end = TRACK_ENDS["overrange"]
    lane_tracks, _ = TRACK_ENDS["lane_switch"]

    # ota, reset switch and over-range comparator stacked up to BLOCK_END, the lane switches above the array
    bus_y = 84.0
    ota_x, reset_x, over_x = BLOCK_END - ota_end, BLOCK_END - reset_end, BLOCK_END - over_end
    reset_y = snap(cells["ota"].dbbox().top + 6.0 - cells["reset_switch"].dbbox().bottom)
    over_y = snap(reset_y + cells["reset_switch"].dbbox().top + 3.0 - cells["overrange"].dbbox().bottom)
    if over_y + over_tracks["sum"] > bus_y - 1.0:
        fail("core: the over-range comparator reaches the sum bus")
    lane_box = cells["lane_switch"].dbbox()
    lane_y = [snap(bus_y + 2.0 - lane_box.bottom + k * (lane_box.height() + 1.0)) for k in range(4)]
    place(core, cells["ota"], ota_x, 0)
    place(core, cells["cap_array"], 0, 0)
    place(core, cells["reset_switch"], reset_x, reset_y)
    place(core, cells["overrange"], over_x, over_y)
    for y in lane_y:
        place(core, cells["lane_switch"], 0, y)

    # right-hand track ends of the three blocks, by net
    ends = {}
    for tracks, y0 in ((ota_tracks, 0.0), (reset_tracks, reset_y), (over_tracks, over_y)):
        for net in ("sum", "out", "vdd", "vss", "ret", "run", "trip", "ibias"):
            if net in tracks:
                ends.setdefault(net, []).append(tracks[net] + y0)
    ends["sum"].append(ota_tracks["inn"])
    ends["vref"] = [ota_tracks["inp"], over_tracks["vref"] + over_y]
    lane_ends = {net: [lane_tracks[net] + y for y in lane_y] for net in ("sum", "vdd", "vss", "run", "vpark")}

    # sum: a met4 riser past the three blocks, a met4 bus to the array and up the lanes' left ends
    sum_x, lane_sum_x = RISERS["sum"], RISERS["lane_sum"]
    for y in ends["sum"]:
        wire(core, "sum", "met2", BLOCK_END - 0.5, y - 0.15, sum_x + 0.4, y + 0.15)
        via_stack(core, sum_x, y, "met4")
    wire(core, "sum", "met4", sum_x - 0.4, min(ends["sum"]) - 0.4, sum_x + 0.4, bus_y + 0.4)
    array_sum_x = PITCH + PLATE + CHANNEL / 2
    wire(core, "sum", "met4", sum_x - 0.4, bus_y - 0.4, array_sum_x + 0.3, bus_y + 0.4)
    wire(core, "sum", "met4", array_sum_x - 0.3, 4 * PITCH + PLATE, array_sum_x + 0.3, bus_y)
    for y in lane_ends["sum"]:
        wire(core, "sum", "met2", lane_sum_x - 0.4, y - 0.15, -0.5, y + 0.15)
        via_stack(core, lane_sum_x, y, "met4")
    wire(core, "sum", "met4", lane_sum_x - 0.4, bus_y, lane_sum_x + 0.4, max(lane_ends["sum"]) + 0.4)
    label(core, "met4", "sum", lane_sum_x, bus_y)

    # out: a met3 riser past the three blocks, met2 under the other risers to the array's bottom plates
    out_x = RISERS["out"]
    array_out_y = 2 * PITCH + 2.0
    if any(abs(y - array_out_y) < 1.0 for net in ends.values() for y in net):
        fail("core: a block's track meets the out wire to the array")
    for y in ends["out"]:
        wire(core, "out", "met2", BLOCK_END - 0.5, y - 0.15, out_x + 0.4, y + 0.15)
        via_stack(core, out_x, y, "met3")
    wire(core, "out", "met3", out_x - 0.4, min(ends["out"] + [array_out_y]) - 0.4, out_x + 0.4, max(ends["out"]) + 0.4)
    wire(core, "out", "met2", out_x - 0.4, array_out_y - 0.15, -0.6, array_out_y + 0.15)
    for x in (out_x, -1.0):
        via_stack(core, x, array_out_y, "met3")
    label(core, "met3", "out", out_x, array_out_y)

    # the other shared nets on met3 risers, met2 out to each block
    for net in ("vref", "ibias", "vdd", "vss", "ret", "run", "vpark"):
        x = RISERS[net]
        left = ends.get(net, [])
        right = lane_ends.get(net, [])
        for y in left:
            box(core, "met2", BLOCK_END - 0.5, y - 0.15, x + 0.4, y + 0.15)
            via_stack(core, x, y, "met3")
        for y in right:
            box(core, "met2", x - 0.4, y - 0.15, -0.5, y + 0.15)
            via_stack(core, x, y, "met3")
        box(core, "met3", x - 0.4, min(left + right) - 0.4, x + 0.4, max(left + right) + 0.4)
        if net in ("vdd", "vss", "ret", "run", "vpark"):
            label(core, "met3", net, x, max(left + right))

    # ports that stay on one block
    ports = [("vref", ota_x, ota_tracks["inp"]), ("ibias", ota_x, ota_tracks["ibias"])]
    for lane, y in enumerate(lane_y):
        ports += [(f"in{lane}", 0, lane_tracks["in"] + y), (f"sel{lane}", 0, lane_tracks["sel"] + y)]
    for net, x, y in ports:
        box(core, "met2", x - 1.0, y - 0.15, x - 0.4, y + 0.15)
        label(core, "met2", net, x - 0.7, y)
    trip_y = ends["trip"][0]
    box(core, "met2", BLOCK_END - 0.6, trip_y - 0.15, BLOCK_END, trip_y + 0.15)
    label(core, "met2", "trip", BLOCK_END - 0.3, trip_y)
    tbot_x = 2 * PITCH + PLATE + 1.2 + TBOT_WIDTH / 2
    box(core, "met3", tbot_x - 0.3, -2.0, tbot_x + 0.3, -1.4)
    label(core, "met3", "tbot", tbot_x, -1.7)
    return core



# channel

HOLD_X = 102.5
HOLD_PITCH = 34.0
ROW_TOP = -8.0
LEFT_EDGE = -238.0
TOP_EDGE = 154.5
# tracks beside the holds, from the array outwards, in between vss and bus
HOLD_RISERS = {"in": 83.2, "vss": 84.7, "bus": 86.2, "vdd": 87.7}
SELECT_RISERS = {f"{kind}{lane}": 89.2 + 1.5 * (2 * lane + (kind == "rd")) for lane in range(4) for kind in ("sh", "rd")}
BUFFER_RISERS = {"out": 89.2, "ibias": 90.7}
TEST_RISERS = {"vtest": 92.2, "tstep": 93.7}
BUFFER_END = 82.0
POWER_TOP = {"vdd": 150.5, "vss": 152.3}
POWER_BOTTOM = {"vdd": -4.0, "vss": -5.8}


def cell_ports(cell):
    """Label positions of a cell's own ports, by name."""
    ports = {}
    for layer, layer_index in label_index.items():
        for shape in cell.shapes(layer_index).each():
            if shape.is_text():
                ports[shape.text.string] = (layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return ports


def placed_ports(cell, x, y):
    return {net: (layer, round(x + px, 3), round(y + py, 3)) for net, (layer, px, py) in cell_ports(cell).items()}


def riser(cell, net, x, y1, y2, layer="met3"):
    wire(cell, net, layer, x - 0.4, min(y1, y2) - 0.4, x + 0.4, max(y1, y2) + 0.4)


def stub(cell, net, port, x):
    # met2 from a port's track end to a riser at x, and up to met3 there
    _, port_x, port_y = port
    wire(cell, net, "met2", min(port_x, x) - 0.4, port_y - 0.15, max(port_x, x) + 0.4, port_y + 0.15)
    via_stack(cell, x, port_y, "met3")


def power_tap(cell, net, x, y):
    # met3 up to a met4 power line
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def pin(cell, net, layer, x, y):
    box(cell, layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    label(cell, layer, net, x, y)


def draw_channel(cells):
    channel = layout.create_cell("channel")
    core = placed_ports(cells["integrator"], 0, 0)
    place(channel, cells["integrator"], 0, 0)

    # four holds stacked right of the array, their ports facing it
    hold_box = cells["sample_hold"].dbbox()
    holds = []
    for lane in range(4):
        y = snap(lane * HOLD_PITCH - hold_box.bottom)
        place(channel, cells["sample_hold"], HOLD_X, y)
        holds.append(placed_ports(cells["sample_hold"], HOLD_X, y))

    # bottom row: bias, test injector, buffer
    bias_box = cells["bias"].dbbox()
    bias_x, bias_y = snap(-22.0 - bias_box.right), snap(ROW_TOP - bias_box.top)
    place(channel, cells["bias"], bias_x, bias_y)
    bias = placed_ports(cells["bias"], bias_x, bias_y)
    injector_box = cells["test_injector"].dbbox()
    injector_x, injector_y = snap(51.0 - injector_box.right), snap(ROW_TOP - injector_box.top)
    place(channel, cells["test_injector"], injector_x, injector_y)
    injector = placed_ports(cells["test_injector"], injector_x, injector_y)
    row_bottom = min(bias_y + bias_box.bottom, injector_y + injector_box.bottom)
    ib_buf_y = snap(row_bottom - 1.5)

    # the buffer under the row, its ports facing the risers beside the holds
    buffer_box = cells["buffer_amp"].dbbox()
    buffer_x, buffer_y = snap(BUFFER_END - buffer_box.right), snap(row_bottom - 3.0 - buffer_box.top)
    place(channel, cells["buffer_amp"], buffer_x, buffer_y)
    buffer = placed_ports(cells["buffer_amp"], buffer_x, buffer_y)
    bottom = snap(buffer_y + buffer_box.bottom - 2.0)

    # integrator output: a tab on the array's right column, a riser past the holds' in ports
    tab_y = 2 * PITCH + PLATE / 2
    wire(channel, "out_int", "met3", 81.0, tab_y - 0.5, HOLD_RISERS["in"] + 0.4, tab_y + 0.5)
    for hold in holds:
        stub(channel, "out_int", hold["in"], HOLD_RISERS["in"])
    riser(channel, "out_int", HOLD_RISERS["in"], min(tab_y, holds[0]["in"][2]), holds[-1]["in"][2])

    # read bus down past the holds to the buffer's input
    for hold in holds:
        stub(channel, "bus", hold["bus"], HOLD_RISERS["bus"])
    stub(channel, "bus", buffer["inp"], HOLD_RISERS["bus"])
    riser(channel, "bus", HOLD_RISERS["bus"], buffer["inp"][2], holds[-1]["bus"][2])

    # hold controls up to the top edge
    for lane, hold in enumerate(holds):
        for kind in ("sh", "rd"):
            net = f"{kind}{lane}"
            x = SELECT_RISERS[net]
            stub(channel, net, hold[kind], x)
            riser(channel, net, x, hold[kind][2], TOP_EDGE - 0.4)
            pin(channel, net, "met3", x, TOP_EDGE - 0.5)

    # buffer output joined to its inverting input, down to the bottom edge
    stub(channel, "out", buffer["out"], BUFFER_RISERS["out"])
    stub(channel, "out", buffer["inn"], BUFFER_RISERS["out"])
    riser(channel, "out", BUFFER_RISERS["out"], bottom + 0.4, max(buffer["out"][2], buffer["inn"][2]))
    pin(channel, "out", "met3", BUFFER_RISERS["out"], bottom + 0.5)

    # bias currents: the OTA's through the core's ibias riser, the buffer's under the row
    ota_riser = RISERS["ibias"]
    ib_ota_x, ib_buf_x = -17.4, -18.6
    stub(channel, "ib_ota", bias["ib_ota"], ib_ota_x)
    riser(channel, "ib_ota", ib_ota_x, bias["ib_ota"][2], -2.6)
    wire(channel, "ib_ota", "met3", ib_ota_x - 0.4, -3.0, ota_riser + 0.4, -2.2)
    riser(channel, "ib_ota", ota_riser, -2.6, TRACK_ENDS["ota"][0]["ibias"])
    stub(channel, "ib_buf", bias["ib_buf"], ib_buf_x)
    riser(channel, "ib_buf", ib_buf_x, ib_buf_y, bias["ib_buf"][2])
    via_stack(channel, ib_buf_x, ib_buf_y, "met3")
    wire(channel, "ib_buf", "met2", ib_buf_x - 0.4, ib_buf_y - 0.15, BUFFER_RISERS["ibias"] + 0.4, ib_buf_y + 0.15)
    via_stack(channel, BUFFER_RISERS["ibias"], ib_buf_y, "met3")
    stub(channel, "ib_buf", buffer["ibias"], BUFFER_RISERS["ibias"])
    riser(channel, "ib_buf", BUFFER_RISERS["ibias"], ib_buf_y, buffer["ibias"][2])

    # test capacitor's bottom plate to the injector, test pins down to the bottom edge
    tbot_x = core["tbot"][1]
    tbot_riser = snap(injector["tbot"][1] + 1.0)
    wire(channel, "tbot", "met3", tbot_x - 0.3, -2.6, tbot_riser + 0.4, -2.0)
    stub(channel, "tbot", injector["tbot"], tbot_riser)
    riser(channel, "tbot", tbot_riser, injector["tbot"][2], -2.3)
    for net, x in TEST_RISERS.items():
        stub(channel, net, injector[net], x)
        riser(channel, net, x, bottom + 0.4, injector[net][2])
        pin(channel, net, "met3", x, bottom + 0.5)

    # supplies: met4 lines above the core and under it, met3 risers to every block
    top_power = {"vdd": (RISERS["vdd"], HOLD_RISERS["vdd"]), "vss": (RISERS["vss"], HOLD_RISERS["vss"])}
    for net, (core_x, hold_x) in top_power.items():
        y_top, y_bottom = POWER_TOP[net], POWER_BOTTOM[net]
        riser(channel, net, core_x, y_bottom, y_top)
        power_tap(channel, net, core_x, y_top)
        power_tap(channel, net, core_x, y_bottom)
        for hold in holds:
            stub(channel, net, hold[net], hold_x)
        stub(channel, net, buffer[net], hold_x)
        riser(channel, net, hold_x, buffer[net][2], y_top)
        power_tap(channel, net, hold_x, y_top)
        power_tap(channel, net, hold_x, y_bottom)
        box(channel, "met4", core_x - 0.6, y_top - 0.6, hold_x + 0.6, y_top + 0.6)
    block_power = {"vdd": [(bias, -21.0), (injector, injector["vdd"][1] + 2.2)],
                   "vss": [(bias, -19.8), (injector, injector["vss"][1] + 3.4)]}
    for net, taps in block_power.items():
        y = POWER_BOTTOM[net]
        for ports, x in taps:
            x = snap(x)
            stub(channel, net, ports[net], x)
            riser(channel, net, x, ports[net][2], y)
            power_tap(channel, net, x, y)
        box(channel, "met4", -21.6, y - 0.6, HOLD_RISERS[net] + 0.6, y + 0.6)
    label(channel, "met4", "vdd", RISERS["vdd"] + 2.0, POWER_TOP["vdd"])
    label(channel, "met4", "vss", RISERS["vss"] + 2.0, POWER_TOP["vss"])

    # core ports up to the top edge and out to the left edge
    for net, x in (("ret", RISERS["ret"]), ("vpark", RISERS["vpark"])):
        riser(channel, net, x, core[net][2], TOP_EDGE - 0.4)
        pin(channel, net, "met3", x, TOP_EDGE - 0.5)
    trip_x, trip_y = core["trip"][1], core["trip"][2]
    via_stack(channel, trip_x, trip_y, "met3")
    riser(channel, "trip", trip_x, trip_y, TOP_EDGE - 0.4)
    pin(channel, "trip", "met3", trip_x, TOP_EDGE - 0.5)
    for net in ["vref"] + [f"{kind}{lane}" for lane in range(4) for kind in ("in", "sel")]:
        _, x, y = core[net]
        wire(channel, net, "met2", LEFT_EDGE, y - 0.15, x - 0.3, y + 0.15)
        label(channel, "met2", net, LEFT_EDGE + 0.3, y)
    return channel


def write(cell, folder):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(folder, cell.name + ".gds"), options)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    cells = [
        draw_cap_array(),
        draw_mos_cell("lane_switch", LANE_SWITCH, LANE_SWITCH_TRACKS, LANE_SWITCH_PORTS, LANE_SWITCH_SIDES),
        draw_mos_cell("reset_switch", RESET_SWITCH, RESET_SWITCH_TRACKS, RESET_SWITCH_PORTS, RESET_SWITCH_SIDES),
        draw_mos_cell("overrange", OVERRANGE, OVERRANGE_TRACKS, OVERRANGE_PORTS, OVERRANGE_SIDES),
        draw_mos_cell("ota", OTA, OTA_TRACKS, OTA_PORTS),
        draw_mos_cell("sample_hold", SAMPLE_HOLD, SAMPLE_HOLD_TRACKS, SAMPLE_HOLD_PORTS, SAMPLE_HOLD_SIDES,
                      SAMPLE_HOLD_FOLDS),
        draw_mos_cell("bias", BIAS, BIAS_TRACKS, BIAS_PORTS, BIAS_SIDES),
        draw_mos_cell("test_injector", TEST_INJECTOR, TEST_INJECTOR_TRACKS, TEST_INJECTOR_PORTS, TEST_INJECTOR_SIDES),
    ]
    core = draw_core({cell.name: cell for cell in cells})
    cells.append(draw_buffer_amp())
    channel = draw_channel({cell.name: cell for cell in cells + [core]})
    for cell in cells + [core, channel]:
        write(cell, folder)
        box_um = cell.dbbox()
        print(f"{cell.name}: {box_um.width():.2f} x {box_um.height():.2f} um")
    for cell, net in (("integrator", "sum"), ("integrator", "out"), ("channel", "out_int"), ("channel", "bus"),
                      ("channel", "out"), ("channel", "tbot")):
        lengths = ROUTES[(cell, net)]
        text = ", ".join(f"{layer} {length:.1f}" for layer, length in sorted(lengths.items()))
        print(f"{cell} {net} route: {sum(lengths.values()):.1f} um ({text})")


if __name__ == "__main__":
    main()
