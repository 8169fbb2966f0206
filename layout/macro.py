import klayout.db as db

from draw import LABEL, METAL1, METAL2, METAL3, VIA1, WIRE, Canvas, command_line, new_layout, picture, um

OUTPUTS = ["ISRC0", "ISRC1", "ISRC2", "ISRC3", "ISNK0", "ISNK1", "ISNK2", "ITAIL"]
TRIMS = [f"TRIM{bit}" for bit in range(6)]

# SPACING (um)
JUNCTION = 2.0       # start-up to core, room for three link columns and the rail plates
TIER = 1.6           # core to bank, at least the 1.5 um between their buried n-layers (NBL.b)
ASIDE = 1.0          # west column to the start-up
EDGE = 2.0           # blocks to the macro's south edge
PIN = 1.0            # pin depth from the edge
STRAP = 3.0          # east supply straps
PIN_PITCH = 1.44     # north output pins, three Metal2 tracks
STEP = 0.7           # output fan-out levels


class Block:
    """A drawn block in the macro, flipped top to bottom or mirrored left to right if asked, with the
    labelled ports of its own top cell."""

    def __init__(self, cell):
        self.cell, self.x, self.y, self.flip, self.mirror = cell, 0.0, 0.0, False, False
        self.labels = {}
        for layer, text_layer in LABEL.items():
            for shape in cell.shapes(cell.layout().layer(*text_layer)).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append((layer, shape.text.x / 1000, shape.text.y / 1000))

    def place(self, top, x, y, flip=False, mirror=False):
        """Puts the cell's origin at (x, y). A mirrored block therefore ends at x."""
        self.x, self.y, self.flip, self.mirror = x, y, flip, mirror
        # KLayout mirrors about the x axis only, so a block mirrored left to right is also turned by 180
        # degrees, and one both flipped and mirrored is only turned.
        rotation = 2 if mirror else 0
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(rotation, flip != mirror, um(x), um(y))))
        box = self.cell.dbbox()
        self.left, self.right = sorted(self.place_x(value) for value in (box.left, box.right))
        self.bottom, self.top = sorted(self.place_y(value) for value in (box.bottom, box.top))
        return self

    def place_x(self, x):
        return self.x - x if self.mirror else self.x + x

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
        return self.place_x(x), self.place_y(y), ends[0], ends[1]

    def rail_end(self, net):
        """The east end of a supply's Metal1 rails, which may stop short of the block's edge."""
        ends = []
        for _, x, y in self.labels[net]:
            box = self.under(METAL1, x, y)
            ends.append(max(self.place_x(value) for value in (box.left, box.right)))
        return min(ends)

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


def link(canvas, start, end, column_x):
    """Metal3 from a port's track out to a Metal2 column in the junction, up or down it, and Metal3 on
    to the other port's track."""
    (x0, y0), (x1, y1) = start, end
    line(canvas, METAL3, x0, y0, column_x, y0)
    line(canvas, METAL2, column_x, y0, column_x, y1)
    line(canvas, METAL3, column_x, y1, x1, y1)
    canvas.via2(column_x, y0)
    canvas.via2(column_x, y1)


def draw_macro(layout):
    top = layout.create_cell("krill_bias")
    canvas = Canvas(layout, top)

    # PLACEMENT
    # The bank lies flipped along the top, so that PBIAS reaches its column from below without passing
    # the output tracks. The start-up is mirrored west of the core, its ports facing the core's across
    # the junction and its VDD rail in line with the core's, and EN and ALIVE use a column west of it.
    bank = Block(layout.cell("krill_bank"))
    en_x = bank.column("EN")[0]
    startup = Block(layout.cell("krill_startup"))
    core = Block(layout.cell("krill_core"))
    startup_right = en_x + ASIDE + startup.cell.dbbox().width()
    lift = core.rails("VDD")[-1][1] - startup.rails("VDD")[-1][1]
    startup.place(top, startup_right, lift, mirror=True)
    core.place(top, startup.right + JUNCTION, 0)
    bank.place(top, 0, core.top + TIER + bank.cell.dbbox().top, flip=True)

    trim_low = core.bottom - 0.8 - (len(TRIMS) - 1) * STEP
    south = min(startup.bottom, trim_low - 0.5) - EDGE
    fan_low = bank.top + 0.8
    fan_high = fan_low + (len(OUTPUTS) - 2) * STEP
    north = fan_high + 0.5 + PIN
    strap_vss = max(core.right, bank.right) + 1.0
    strap_vdd = strap_vss + STRAP + 1.5

    # JUNCTION LINKS: NBIAS, PBIAS AND EN, WEST TO EAST
    startup_nbias = startup.spine("NBIAS")
    startup_pbias = startup.spine("PBIAS")
    startup_en = startup.spine("EN")
    core_nbias = core.spine("NBIAS")
    core_pbias = core.spine("PBIAS")
    core_en = core.spine("EN")
    nbias_column = startup.right + 0.3
    pbias_column = nbias_column + 0.7
    en_column = pbias_column + 0.7
    link(canvas, startup_nbias[:2], core_nbias[:2], nbias_column)
    link(canvas, startup_pbias[:2], core_pbias[:2], pbias_column)
    link(canvas, startup_en[:2], core_en[:2], en_column)

    # PBIAS: JUNCTION COLUMN DOWN TO THE PIN, WEST ALONG THE TIER TO THE BANK'S COLUMN
    tier_y = core.top + TIER / 2
    bank_pbias_x, _, _, bank_pbias_top = bank.spine("PBIAS")
    line(canvas, METAL2, pbias_column, south + PIN, pbias_column, tier_y)
    line(canvas, METAL3, pbias_column, tier_y, bank_pbias_x, tier_y)
    line(canvas, METAL2, bank_pbias_x, tier_y, bank_pbias_x, bank_pbias_top - WIRE / 2)
    canvas.via2(pbias_column, tier_y)
    canvas.via2(bank_pbias_x, tier_y)

    # NBIAS: CORE COLUMN DOWN TO THE PIN
    line(canvas, METAL2, core_nbias[0], south + PIN, core_nbias[0], core_nbias[2] + WIRE / 2)

    # EN: WEST COLUMN FROM THE PIN TO THE BANK, UNDER THE START-UP TO ITS OWN COLUMN
    _, _, _, bank_en_top = bank.spine("EN")
    en_y = startup.bottom - 1.7
    line(canvas, METAL2, en_x, south + PIN, en_x, bank_en_top - WIRE / 2)
    line(canvas, METAL3, en_x, en_y, startup_en[0], en_y)
    line(canvas, METAL2, startup_en[0], en_y, startup_en[0], startup_en[2] + WIRE / 2)
    canvas.via2(en_x, en_y)
    canvas.via2(startup_en[0], en_y)

    # ALIVE: DOWN ITS OWN COLUMN, UNDER THE START-UP, UP THE WEST SIDE
    # ALIVE leaves by its column rather than its track, which would cross the injector's NBIAS drop.
    alive_x, _, alive_low, _ = startup.spine("ALIVE")
    alive_y = startup.bottom - 1.0
    alive_column = bank.left - 1.0
    line(canvas, METAL2, alive_x, alive_y, alive_x, alive_low + WIRE / 2)
    line(canvas, METAL3, alive_x, alive_y, alive_column, alive_y)
    line(canvas, METAL2, alive_column, alive_y, alive_column, north - PIN)
    canvas.via2(alive_x, alive_y)
    canvas.via2(alive_column, alive_y)
    pin(canvas, METAL2, "ALIVE", alive_column - 0.5, north - PIN, alive_column + 0.5, north)

    # OUTPUTS: BANK COLUMNS UP, FANNED OUT ABOVE THE BANK TO THE PIN PITCH
    # Each output steps east on its own level, the last one lowest, so no step crosses another column.
    columns = sorted(bank.spine(net)[::2] + (net,) for net in OUTPUTS)
    for index, (x, low, net) in enumerate(columns):
        pin_x = columns[0][0] + index * PIN_PITCH
        step_y = fan_low + (len(columns) - 1 - index) * STEP
        line(canvas, METAL2, x, low + WIRE / 2, x, step_y)
        if index:
            line(canvas, METAL3, x, step_y, pin_x, step_y)
            canvas.via2(x, step_y)
            canvas.via2(pin_x, step_y)
        line(canvas, METAL2, pin_x, step_y, pin_x, north - PIN)
        pin(canvas, METAL2, net, pin_x - 0.24, north - PIN, pin_x + 0.24, north)

    # TRIM: CORE COLUMNS DOWN PAST THE CORE, FANNED OUT EAST TO THE PIN PITCH
    # The columns sit at the spine pitch east of NBIAS's. Each steps east on its own level, TRIM0 lowest,
    # so that no pin's drop meets a column still coming down.
    nbias_x = core_nbias[0]
    for index, net in enumerate(TRIMS):
        x, _, low, _ = core.spine(net)
        pin_x = nbias_x + (index + 1) * PIN_PITCH
        step_y = trim_low + index * STEP
        line(canvas, METAL2, x, step_y, x, low + WIRE / 2)
        line(canvas, METAL3, x, step_y, pin_x, step_y)
        canvas.via2(x, step_y)
        canvas.via2(pin_x, step_y)
        line(canvas, METAL2, pin_x, south + PIN, pin_x, step_y)
        pin(canvas, METAL2, net, pin_x - 0.24, south, pin_x + 0.24, south + PIN)

    # SOUTH PINS
    for net, x in (("EN", en_x), ("PBIAS", pbias_column), ("NBIAS", core_nbias[0])):
        pin(canvas, METAL2, net, x - 0.5, south, x + 0.5, south + PIN)

    # RAILS
    # Metal1 plates in the junction join the start-up's rails to the core's, the core's VDD rail meets
    # the bank's across the tier, and the core's and bank's rails run east to one strap per supply.
    for net in ("VSS", "VDD"):
        rails = startup.rails(net) + core.rails(net)
        canvas.box(METAL1, startup.right, min(rail[0] for rail in rails), core.left, max(rail[1] for rail in rails))
    canvas.box(METAL1, core.left, core.rails("VDD")[-1][1], core.right, bank.rails("VDD")[0][0])
    for net, strap in (("VSS", strap_vss), ("VDD", strap_vdd)):
        rails = [(block.rail_end(net), rail) for block in (core, bank) for rail in block.rails(net)]
        for x, (y0, y1) in rails:
            canvas.box(METAL1, x, y0, strap + STRAP, y1)
            via1_array(canvas, strap, y0, strap + STRAP, y1)
        canvas.box(METAL2, strap, south + PIN, strap + STRAP, max(rail[1] for _, rail in rails))
        pin(canvas, METAL2, net, strap - 0.5, south, strap + STRAP + 0.5, south + PIN)
    return top


def main():
    out, pictures, _ = command_line()
    layout = new_layout()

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
