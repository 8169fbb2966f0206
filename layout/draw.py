import os
import sys
from dataclasses import dataclass, field

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

from blocks import BLOCKS

ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1, METAL3, VIA2, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (30, 0), (29, 0), (31, 0))
METAL5, TOPMETAL1 = (67, 0), (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# WIRING PITCHES (um)
WIRE = 0.30          # Metal2 drops, Metal3 tracks and spine lines
TRACK_PITCH = 0.70
SPINE_PITCH = 0.70
DEVICE_GAP = 1.60
CHANNEL_MARGIN = 0.80
RAIL_HEIGHT = 1.20


def um(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# DEVICES

@dataclass
class Pin:
    net: str
    x: float
    y: float          # where the vertical drop starts, on Metal2
    side: int         # +1 toward the channel above the device, -1 below


@dataclass
class Placed:
    name: str
    x0: float
    x1: float
    pins: list = field(default_factory=list)
    rail_strips: list = field(default_factory=list)   # (net, x0, x1, y) Metal1 strips to run to a rail


def shapes_of(cell, layer_index):
    found = set()
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.bbox().transformed(iterator.trans())
            found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        iterator.next()
    return sorted(found)


def mos(canvas, device, x, row_y, flip):
    """Places one MOS PCell with its gate bar, drain strap and source strips. flip mirrors a PMOS row,
    so that its gate and drain face the channel below and its source the channel above."""
    layout = canvas.layout
    kind, name, w, l, ng, drain, gate, source = device
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    strips = [box for box in shapes_of(pcell, layout.layer(*METAL1))]
    strips = sorted({(box[0], box[2]): box for box in strips}.values())
    fingers = sorted({(box[0], box[2]): box for box in shapes_of(pcell, layout.layer(*GATPOLY))}.values())
    active = shapes_of(pcell, layout.layer(*ACTIV))
    act_x0 = min(box[0] for box in active)
    act_x1 = max(box[2] for box in active)
    act_y0 = min(box[1] for box in active)
    act_y1 = max(box[3] for box in active)
    strip_y0 = min(box[1] for box in strips)
    strip_y1 = max(box[3] for box in strips)
    poly_y1 = max(box[3] for box in fingers)
    assert len(strips) == ng + 1 and len(fingers) == ng, (name, strips, fingers)

    sign = -1 if flip else 1
    offset_x = x - (act_x0 - 0.9)

    def place(local_x, local_y):
        return offset_x + local_x, row_y + sign * local_y

    def box(layer, x0, y0, x1, y1):
        gx0, gy0 = place(x0, y0)
        gx1, gy1 = place(x1, y1)
        canvas.box(layer, gx0, gy0, gx1, gy1)

    trans = db.Trans(0, flip, um(offset_x), um(row_y))
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), trans))

    # GATE BAR ABOVE THE ACTIVE, CONTACTED LEFT OF IT
    cont_y0 = max(act_y1 + 0.14, strip_y1 + 0.23)
    cont_y1 = cont_y0 + 0.16
    pad_x = act_x0 - 0.55
    for finger in fingers:
        box(GATPOLY, finger[0], poly_y1 - 0.02, finger[2], cont_y1 + 0.07)
    box(GATPOLY, pad_x - 0.15, cont_y0 - 0.07, fingers[-1][2], cont_y1 + 0.07)
    box(CONT, pad_x - 0.08, cont_y0, pad_x + 0.08, cont_y1)
    centre = (cont_y0 + cont_y1) / 2
    box(METAL1, pad_x - 0.18, centre - 0.18, pad_x + 0.18, centre + 0.18)
    gx, gy = place(pad_x, centre)
    canvas.via1(gx, gy)
    placed = Placed(name, offset_x + act_x0 - 1.0, offset_x + act_x1 + 0.3)
    placed.pins.append(Pin(gate, gx, gy, sign))

    # DRAIN STRAP ON METAL2 ACROSS THE ODD STRIPS
    mid = (act_y0 + act_y1) / 2 if (act_y1 - act_y0) < 1.0 else act_y0 + 0.6
    drains = strips[1::2]
    for strip in drains:
        cx = (strip[0] + strip[2]) / 2
        dx, dy = place(cx, mid)
        canvas.via1(dx, dy)
    if len(drains) > 1:
        x0 = (drains[0][0] + drains[0][2]) / 2
        x1 = (drains[-1][0] + drains[-1][2]) / 2
        box(METAL2, x0 - 0.15, mid - 0.15, x1 + 0.15, mid + 0.15)
    dx, dy = place((drains[0][0] + drains[0][2]) / 2, mid)
    placed.pins.append(Pin(drain, dx, dy, sign))

    # SOURCE STRIPS BELOW THE ACTIVE
    sources = strips[0::2]
    bar_y1 = strip_y0 - 0.22
    bar_y0 = bar_y1 - 0.30
    for strip in sources:
        box(METAL1, strip[0], bar_y0, strip[2], strip_y0 + 0.01)
    box(METAL1, sources[0][0], bar_y0, sources[-1][2], bar_y1)
    sx, sy = place((sources[0][0] + sources[0][2]) / 2, (bar_y0 + bar_y1) / 2)
    placed.rail_strips = [(source, *sorted((place(strip[0], 0)[0], place(strip[2], 0)[0])), sy) for strip in sources]
    placed.pins.append(Pin(source, sx, sy, -sign))
    placed.source_pin = placed.pins[-1]
    return placed, offset_x + act_x1 + 0.3


def resistor(canvas, device, x, row_y):
    """One resistor segment upright, its first terminal at the bottom pad and its second at the top."""
    layout = canvas.layout
    kind, name, w, l, first, second = device
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": 0})
    pads = shapes_of(pcell, layout.layer(*METAL1))
    pads = sorted({(box[1], box[3]): box for box in pads}.values(), key=lambda box: box[1])
    body = shapes_of(pcell, layout.layer(*GATPOLY))
    x_left = min(box[0] for box in body)
    offset_x = x - x_left + 0.4
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(offset_x), um(row_y))))
    placed = Placed(name, x, offset_x + max(box[2] for box in body) + 0.4)
    for pad, net, side in ((pads[0], first, -1), (pads[-1], second, 1)):
        cx = offset_x + (pad[0] + pad[2]) / 2
        cy = row_y + (pad[1] + pad[3]) / 2
        canvas.via1(cx, cy)
        placed.pins.append(Pin(net, cx, cy, side))
    return placed, placed.x1


# BLOCK

def is_resistor(kind, device):
    """Resistor segments fill a resistor row, and a MOS row may hold a few, told apart by their PCell's name."""
    return kind == "rrow" or device[0] in ("rppd", "rhigh")


def row_height(kind, devices):
    """Height of the tallest device of a row, source bar and gate bar included."""
    return max(device[3] + 1.4 if is_resistor(kind, device) else device[1] / device[3] + 1.6 for device in devices)


def put(canvas, kind, device, x, y0, y1):
    if is_resistor(kind, device):
        return resistor(canvas, device, x, y0 + 0.7)
    if kind == "prow":
        return mos(canvas, ("pmos", *device), x, y1 - 0.8, True)
    return mos(canvas, ("nmos", *device), x, y0 + 0.8, False)


def clear_position(layout, kind, device, x, row, pins_by_channel):
    """The first x from the given one at which none of the device's drops comes near a drop that the
    row on the other side of a channel already put there."""
    scratch = layout.create_cell("scratch")
    placed, _ = put(Canvas(layout, scratch), kind, device, 0.0, 0.0, 0.0)
    layout.delete_cell(scratch.cell_index())
    for step in range(400):
        shift = x + 0.1 * step
        clear = True
        for pin in placed.pins:
            target = row - 1 if pin.side > 0 else row + 1
            for other in pins_by_channel.get(target, []):
                # Drops of one net may share an x; otherwise they keep a full pitch, because
                # same-net drops that end on one track would leave a notch in Metal2.
                distance = abs(other.x - (pin.x + shift))
                if distance < WIRE + 0.3 and not (other.net == pin.net and distance < 0.005):
                    clear = False
        if clear:
            return shift
    raise SystemExit(f"no clear position for {device[1] if is_resistor(kind, device) else device[0]}")


def draw_block(layout, block):
    cell = layout.create_cell(block["name"])
    canvas = Canvas(layout, cell)
    bands = block["bands"]

    # ROWS, TOP DOWN
    # Each row's pins go to the channel bands beside it; the channel heights follow from the nets.
    rows, placed_rows = [], {}
    for index, band in enumerate(bands):
        if band[0] in ("prow", "nrow", "rrow"):
            rows.append(index)

    # First pass: place devices at y = 0 to learn the pins' nets per channel.
    def channel_nets(index):
        nets = []
        for row in rows:
            kind, devices = bands[row][0], bands[row][1]
            for device in devices:
                if is_resistor(kind, device):
                    pins = [(device[4], -1), (device[5], 1)]
                else:
                    sign = -1 if kind == "prow" else 1
                    pins = [(device[4], sign), (device[5], sign), (device[6], -sign)]
                for net, side in pins:
                    target = row - 1 if side > 0 else row + 1
                    if target == index and not rail_feeds(row, side, net):
                        nets.append(net)
        return list(dict.fromkeys(nets))

    def rail_feeds(row, side, net):
        beyond = row + 2 * (1 if side < 0 else -1)
        kind = bands[row][0]
        source_side = (kind == "nrow" and side < 0) or (kind == "prow" and side > 0)
        return source_side and 0 <= beyond < len(bands) and bands[beyond][0] == "rail" and bands[beyond][1] == net

    heights = []
    tracks = {}
    for index, band in enumerate(bands):
        if band[0] == "rail":
            heights.append(RAIL_HEIGHT)
        elif band[0] == "chan":
            nets = channel_nets(index)
            tracks[index] = nets
            heights.append(2 * CHANNEL_MARGIN + max(len(nets) - 1, 0) * block.get("track_pitch", TRACK_PITCH))
        else:
            heights.append(row_height(band[0], band[1]))

    # SPINE NETS: EVERY PORT, AND EVERY NET IN MORE THAN ONE CHANNEL OR ALSO ON A RAIL
    rail_nets = {band[1] for band in bands if band[0] == "rail"}
    seen = {}
    for nets in tracks.values():
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    labelled = block["ports"] + block.get("probes", [])
    spine_nets = [net for net in labelled if net not in rail_nets or net in seen]
    spine_nets += [net for net, count in seen.items() if net not in spine_nets and (count > 1 or net in rail_nets)]
    spine_x = {net: 0.6 + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    first_x = 0.6 + len(spine_nets) * SPINE_PITCH + 1.0

    top = sum(heights)
    edges, y = [], top
    for height in heights:
        edges.append((y - height, y))
        y -= height

    pins_by_channel = {index: [] for index in tracks}
    strips_to_rails = []
    width = first_x
    for index, band in enumerate(bands):
        if band[0] not in ("prow", "nrow", "rrow"):
            continue
        y0, y1 = edges[index]
        x = first_x
        gap = band[2].get("gap", DEVICE_GAP) if len(band) > 2 else DEVICE_GAP
        for device in band[1]:
            x = clear_position(layout, band[0], device, x, index, pins_by_channel)
            placed, x_end = put(canvas, band[0], device, x, y0, y1)
            for pin in placed.pins:
                target = index - 1 if pin.side > 0 else index + 1
                if band[0] != "rrow" and pin is getattr(placed, "source_pin", None) and rail_feeds(index, pin.side, pin.net):
                    rail = index + 2 * (1 if pin.side < 0 else -1)
                    strips_to_rails += [(strip, rail) for strip in placed.rail_strips]
                    continue
                if pin is getattr(placed, "source_pin", None):
                    canvas.via1(pin.x, pin.y)
                pins_by_channel[target].append(pin)
            x = x_end + gap
        width = max(width, x)

    # RAILS AND THEIR TAPS
    right = width + 0.4
    for index, band in enumerate(bands):
        if band[0] != "rail":
            continue
        y0, y1 = edges[index]
        canvas.box(METAL1, 0, y0 + 0.1, right, y1 - 0.1)
        tap = "ntap1" if band[2] == "ntap" else "ptap1"
        tap_cell = layout.create_cell(tap, "SG13_dev", {"w": f"{right - 0.6:.2f}u", "l": "1u"})
        cell.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(um(0.3), um(y0 + 0.1))))
        if band[1] in spine_x:
            canvas.via1(spine_x[band[1]], (y0 + y1) / 2)
        if band[1] in block["ports"]:
            canvas.label(METAL1, band[1], right / 2, (y0 + y1) / 2)
    for (net, x0, x1, y), rail in strips_to_rails:
        ry0, ry1 = edges[rail]
        if ry0 > y:
            canvas.box(METAL1, x0, y, x1, ry0 + 0.2)
        else:
            canvas.box(METAL1, x0, ry1 - 0.2, x1, y)

    # CHANNELS: ONE METAL3 TRACK A NET, METAL2 DROPS FROM THE PINS
    spine_span = {}
    for index, nets in tracks.items():
        y0, y1 = edges[index]
        track_y = {net: y1 - CHANNEL_MARGIN - n * block.get("track_pitch", TRACK_PITCH) for n, net in enumerate(nets)}
        drops = []
        for pin in pins_by_channel[index]:
            ty = track_y[pin.net]
            canvas.box(METAL2, pin.x - WIRE / 2, min(pin.y, ty) - WIRE / 2, pin.x + WIRE / 2, max(pin.y, ty) + WIRE / 2)
            canvas.via2(pin.x, ty)
            drops.append((pin.net, pin.x, min(pin.y, ty), max(pin.y, ty)))
        for a in range(len(drops)):
            for b in range(a + 1, len(drops)):
                net_a, xa, lo_a, hi_a = drops[a]
                net_b, xb, lo_b, hi_b = drops[b]
                if net_a != net_b and abs(xa - xb) < WIRE + 0.25 and lo_a < hi_b + 0.5 and lo_b < hi_a + 0.5:
                    raise SystemExit(f"{block['name']}: drops of {net_a} and {net_b} collide at x = {xa:.2f}")
        for net, ty in track_y.items():
            xs = [pin.x for pin in pins_by_channel[index] if pin.net == net]
            x0, x1 = min(xs), max(xs)
            if net in spine_x:
                x0 = spine_x[net]
                canvas.via2(x0, ty)
                spine_span.setdefault(net, []).append(ty)
            canvas.box(METAL3, x0 - WIRE / 2, ty - WIRE / 2, x1 + WIRE / 2, ty + WIRE / 2)

    # SPINE: ONE METAL2 LINE A NET, JOINING ITS TRACKS AND RAIL
    for net, x in spine_x.items():
        ys = list(spine_span.get(net, []))
        ys += [(edges[i][0] + edges[i][1]) / 2 for i, band in enumerate(bands) if band[0] == "rail" and band[1] == net]
        if not ys:
            raise SystemExit(f"{block['name']}: spine net {net} reaches nothing")
        y_low, y_high = min(ys), max(ys)
        canvas.box(METAL2, x - WIRE / 2, y_low - WIRE / 2, x + WIRE / 2, max(y_high, y_low + 1.0) + WIRE / 2)
        if net in labelled and net not in rail_nets:
            canvas.label(METAL2, net, x, y_low)

    # WELL OVER EVERY PMOS ROW AND ITS TAP
    for index, band in enumerate(bands):
        if band[0] == "rail" and band[2] == "ntap":
            low = min(edges[i][0] for i in range(index, len(bands)) if bands[i][0] == "prow" and i <= index + 2)
            canvas.box(NWELL, 0, low - 0.2, right, edges[index][1])
    return cell

# LOAD CAPACITOR BESIDE THE ROWS

def labelled_box(cell, layer, net, label_layer=None):
    """The widest shape on a layer of the top cell under the net's label."""
    text_index = cell.layout().layer(*LABEL[label_layer or layer])
    points = [shape.text.trans.disp for shape in cell.shapes(text_index).each() if shape.is_text()
              and shape.text.string == net]
    boxes = [shape.bbox() for shape in cell.shapes(cell.layout().layer(*layer)).each()
             if any(shape.bbox().contains(point) for point in points)]
    if not boxes:
        raise SystemExit(f"{cell.name}: no shape under the label {net}")
    box = max(boxes, key=lambda box: box.width())
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def via_stack(canvas, bottom, top, x, y):
    pcell = canvas.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                 "vn_columns": 2, "vn_rows": 2})
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(x), um(y))))


def draw_cap(layout, cell, cap):
    """A cap_cmim right of the drawn rows. Its top plate (TopMetal1) takes the Metal3 track of its first
    net through a via stack left of the bottom plate, and its bottom plate (Metal5) drops onto the rail
    of its second net, which is carried on under the capacitor."""
    canvas = Canvas(layout, cell)
    name, w, l, plus, minus = cap
    rail_x0, rail_y0, rail_x1, rail_y1 = labelled_box(cell, METAL1, minus)
    _, track_y0, track_x1, track_y1 = labelled_box(cell, METAL3, plus, METAL2)
    track_y = (track_y0 + track_y1) / 2
    mim_x = cell.dbbox().right + 3.0
    mim_y = rail_y1 + 1.0
    assert mim_y + 1.2 < track_y < mim_y + l - 1.2, (name, track_y)

    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(mim_x), um(mim_y))))

    # BOTTOM PLATE TO THE RAIL
    canvas.box(METAL1, rail_x1 - 0.2, rail_y0, mim_x + w + 0.6, rail_y1)
    canvas.box(METAL5, mim_x - 0.6, rail_y0, mim_x + w + 0.6, mim_y)
    for step in range(int(w // 4) + 1):
        via_stack(canvas, "Metal1", "Metal5", mim_x + 0.5 + 4 * step, (rail_y0 + rail_y1) / 2)

    # TOP PLATE TO THE TRACK
    stack_x = mim_x - 2.2
    canvas.box(METAL3, track_x1 - WIRE, track_y - WIRE / 2, stack_x, track_y + WIRE / 2)
    via_stack(canvas, "Metal3", "TopMetal1", stack_x, track_y)
    canvas.box(TOPMETAL1, stack_x - 0.82, track_y - 0.82, mim_x + 2.0, track_y + 0.82)


def picture(gds, png):
    """A small PNG of the drawn block, from its GDS, with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(kit + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 1200
    view.save_image(png, width, max(160, int(width * box.height() / box.width()) + 40))


def command_line():
    """The output folder, the picture folder (or None) and the cells named on the command line."""
    out, pictures, wanted = "build/gds", None, []
    arguments = iter(sys.argv[1:])
    for word in arguments:
        if word == "--out":
            out = next(arguments)
        elif word == "--png":
            pictures = next(arguments)
        else:
            wanted.append(word)
    os.makedirs(out, exist_ok=True)
    return out, pictures, wanted


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    out, pictures, wanted = command_line()
    for name in wanted or list(BLOCKS):
        layout = new_layout()
        cell = draw_block(layout, BLOCKS[name])
        if "cap" in BLOCKS[name]:
            draw_cap(layout, cell, BLOCKS[name]["cap"])
        if "finish" in BLOCKS[name]:
            BLOCKS[name]["finish"](layout, cell)
        layout.write(f"{out}/{name}.gds")
        print(f"{out}/{name}.gds")
        if pictures:
            picture(f"{out}/{name}.gds", f"{pictures}/layout_{name}.png")


if __name__ == "__main__":
    main()
