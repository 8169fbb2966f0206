import sys

import klayout.db as db

from draw import LABEL, METAL1, METAL2, METAL3, VIA1, WIRE, Canvas, picture, um

OUTPUTS = ["ISRC0", "ISRC1", "ISRC2", "ISRC3", "ISNK0", "ISNK1", "ISNK2", "ITAIL"]

# SPACING (um)
JUNCTION = 2.0       # start-up to core, room for the PBIAS pin line and the rail plates
TIER = 1.6           # core to bank, at least the 1.5 um between their buried n-layers (NBL.b)
LIFT = 3.5           # start-up above the core's bottom, for the EN and NBIAS links under it
EDGE = 2.0           # blocks to the macro's edge
PIN = 1.0            # pin depth from the edge
STRAP = 2.0          # east supply straps


class Block:
    """A drawn block in the macro, flipped top to bottom if asked, with the labelled ports of its own top
    cell."""

    def __init__(self, cell):
        self.cell, self.x, self.y, self.flip = cell, 0.0, 0.0, False
        self.labels = {}
        for layer, text_layer in LABEL.items():
            for shape in cell.shapes(cell.layout().layer(*text_layer)).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append((layer, shape.text.x / 1000, shape.text.y / 1000))

    def place(self, top, x, y, flip=False):
        self.x, self.y, self.flip = x, y, flip
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(0, flip, um(x), um(y))))
        box = self.cell.dbbox()
        self.left, self.right = box.left + x, box.right + x
        self.bottom, self.top = sorted(self.place_y(value) for value in (box.bottom, box.top))
        return self

    def place_y(self, y):
        return self.y - y if self.flip else self.y + y

    def under(self, layer, x, y):
        """The block's largest own box on a layer under a point."""
        point = db.Point(um(x), um(y))
        boxes = [shape.dbbox() for shape in self.cell.shapes(self.cell.layout().layer(*layer)).each()
                 if not shape.is_text() and shape.bbox().contains(point)]
        if not boxes:
            raise SystemExit(f"{self.cell.name}: nothing on {layer} under ({x}, {y})")
        return max(boxes, key=lambda box: box.area())

    def column(self, net):
        """A port's Metal2 column in the block's own coordinates: x, the y of its track, and the box."""
        (_, x, y), = [label for label in self.labels[net] if label[0] == METAL2]
        return x, y, self.under(METAL2, x, y)

    def spine(self, net):
        """A placed port's column: its x, the y of its track, and the column's lower and upper ends."""
        x, y, box = self.column(net)
        ends = sorted(self.place_y(value) for value in (box.bottom, box.top))
        return x + self.x, self.place_y(y), ends[0], ends[1]

    def rails(self, net):
        """(y0, y1) of each Metal1 rail of a supply."""
        found = []
        for _, x, y in self.labels[net]:
            box = self.under(METAL1, x, y)
            found.append(tuple(sorted(self.place_y(value) for value in (box.bottom, box.top))))
        return sorted(found)


def line(canvas, layer, x0, y0, x1, y1):
    """A straight wire of the standard width between two points on one axis."""
    half = WIRE / 2
    canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via1_array(canvas, x0, y0, x1, y1):
    columns, rows = int((x1 - x0 - 0.2) // 0.42) + 1, int((y1 - y0 - 0.2) // 0.42) + 1
    for column in range(columns):
        for row in range(rows):
            x = (x0 + x1) / 2 + (column - (columns - 1) / 2) * 0.42
            y = (y0 + y1) / 2 + (row - (rows - 1) / 2) * 0.42
            canvas.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(canvas, layer, net, x0, y0, x1, y1):
    """A port on a rectangle of its own at the edge, labelled over its whole shape. The wire that feeds
    it must be narrower and meet it from inside, so that Magic's LEF pin is the whole rectangle."""
    canvas.box(layer, x0, y0, x1, y1)
    canvas.box(LABEL[layer], x0, y0, x1, y1)
    canvas.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def draw_macro(layout):
    top = layout.create_cell("krill_bias")
    canvas = Canvas(layout, top)

    # PLACEMENT
    # The start-up sits left of the core with the EN and NBIAS links under it, and the bank lies above
    # both, flipped so that PBIAS reaches its column from below without passing the output tracks.
    startup = Block(layout.cell("krill_startup")).place(top, 0, LIFT)
    core = Block(layout.cell("krill_core")).place(top, startup.right + JUNCTION, 0)
    bank = Block(layout.cell("krill_bank"))
    bank.place(top, startup.spine("PBIAS")[0] - bank.column("PBIAS")[0], core.top + TIER + bank.cell.dbbox().top, flip=True)
    if abs(bank.spine("EN")[0] - startup.spine("EN")[0]) > 0.001:
        raise SystemExit("krill_bias: the bank's EN column does not line up with the start-up's")

    west = min(startup.left, bank.left) - EDGE
    south = min(startup.bottom, core.bottom) - EDGE
    north = bank.top + EDGE
    strap_vss = max(core.right, bank.right) + 1.0
    strap_vdd = strap_vss + STRAP + 1.5

    # EN: START-UP COLUMN DOWN TO THE PIN AND UP TO THE BANK, LINK UNDER THE START-UP TO THE CORE
    en_x, _, _, _ = startup.spine("EN")
    _, _, _, bank_en_top = bank.spine("EN")
    core_en_x, _, core_en_low, _ = core.spine("EN")
    en_y = startup.bottom - 1.7
    line(canvas, METAL2, en_x, south + PIN, en_x, bank_en_top - WIRE / 2)
    line(canvas, METAL3, en_x, en_y, core_en_x, en_y)
    line(canvas, METAL2, core_en_x, en_y, core_en_x, core_en_low + WIRE / 2)
    canvas.via2(en_x, en_y)
    canvas.via2(core_en_x, en_y)

    # NBIAS: START-UP INJECTOR TO THE CORE UNDER THE START-UP, CORE COLUMN DOWN TO THE PIN
    nbias_x, _, nbias_low, _ = startup.spine("NBIAS")
    core_nbias_x, _, core_nbias_low, _ = core.spine("NBIAS")
    nbias_y = startup.bottom - 1.0
    line(canvas, METAL2, nbias_x, nbias_y, nbias_x, nbias_low + WIRE / 2)
    line(canvas, METAL3, nbias_x, nbias_y, core_nbias_x, nbias_y)
    line(canvas, METAL2, core_nbias_x, south + PIN, core_nbias_x, core_nbias_low + WIRE / 2)
    canvas.via2(nbias_x, nbias_y)
    canvas.via2(core_nbias_x, nbias_y)

    # PBIAS: START-UP COLUMN UP TO THE BANK, LINK OVER THE START-UP TO THE CORE, PIN LINE IN THE JUNCTION
    pbias_x, _, pbias_low, _ = startup.spine("PBIAS")
    _, _, _, bank_pbias_top = bank.spine("PBIAS")
    core_pbias_x, _, _, core_pbias_high = core.spine("PBIAS")
    pbias_y = core_pbias_high + 0.95
    junction_x = startup.right + JUNCTION / 2
    line(canvas, METAL2, pbias_x, pbias_low + WIRE / 2, pbias_x, bank_pbias_top - WIRE / 2)
    line(canvas, METAL3, pbias_x, pbias_y, core_pbias_x, pbias_y)
    line(canvas, METAL2, core_pbias_x, core_pbias_high - WIRE / 2, core_pbias_x, pbias_y)
    line(canvas, METAL2, junction_x, south + PIN, junction_x, pbias_y)
    for x in (pbias_x, core_pbias_x, junction_x):
        canvas.via2(x, pbias_y)

    # ALIVE: ALONG ITS TRACK OUT OF THE START-UP, UP THE WEST SIDE TO THE PIN
    alive_x, alive_y, _, _ = startup.spine("ALIVE")
    alive_column = west + 1.0
    line(canvas, METAL3, alive_x, alive_y, alive_column, alive_y)
    line(canvas, METAL2, alive_column, alive_y, alive_column, north - PIN)
    canvas.via2(alive_column, alive_y)
    pin(canvas, METAL2, "ALIVE", alive_column - 0.5, north - PIN, alive_column + 0.5, north)

    # OUTPUTS: BANK COLUMNS STRAIGHT UP TO THE NORTH EDGE
    for net in OUTPUTS:
        x, _, low, _ = bank.spine(net)
        line(canvas, METAL2, x, low + WIRE / 2, x, north - PIN)
        pin(canvas, METAL2, net, x - 0.24, north - PIN, x + 0.24, north)

    # SOUTH PINS
    for net, x in (("EN", en_x), ("PBIAS", junction_x), ("NBIAS", core_nbias_x)):
        pin(canvas, METAL2, net, x - 0.5, south, x + 0.5, south + PIN)

    # RAILS
    # Metal1 plates in the junction join the start-up's rails to the core's, the core's VDD rail meets
    # the bank's across the tier, and the core's and bank's rails run east to one strap per supply.
    for net in ("VSS", "VDD"):
        rails = startup.rails(net) + core.rails(net)
        canvas.box(METAL1, startup.right, min(rail[0] for rail in rails), core.left, max(rail[1] for rail in rails))
    canvas.box(METAL1, core.left, core.rails("VDD")[-1][1], core.right, bank.rails("VDD")[0][0])
    for net, strap in (("VSS", strap_vss), ("VDD", strap_vdd)):
        rails = [(core.right, rail) for rail in core.rails(net)] + [(bank.right, rail) for rail in bank.rails(net)]
        for x, (y0, y1) in rails:
            canvas.box(METAL1, x, y0, strap + STRAP, y1)
            via1_array(canvas, strap, y0, strap + STRAP, y1)
        canvas.box(METAL2, strap, south + PIN, strap + STRAP, max(rail[1] for _, rail in rails))
        pin(canvas, METAL2, net, strap - 0.5, south, strap + STRAP + 0.5, south + PIN)
    return top


def main():
    out, pictures = "build/gds", None
    arguments = iter(sys.argv[1:])
    for word in arguments:
        if word == "--out":
            out = next(arguments)
        elif word == "--png":
            pictures = next(arguments)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # The blocks come from their own GDS, as draw.py wrote them. PCell variants of one name in two
    # files are different cells, so clashing names are renamed on reading.
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in ("krill_core", "krill_startup", "krill_bank"):
        layout.read(f"{out}/{name}.gds", options)
    draw_macro(layout)
    layout.write(f"{out}/krill_bias.gds")
    print(f"{out}/krill_bias.gds")
    if pictures:
        picture(f"{out}/krill_bias.gds", f"{pictures}/layout_krill_bias.png")


if __name__ == "__main__":
    main()
