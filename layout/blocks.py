# Rows of each drawn block, top down. A MOS is (name, total W, L, fingers, drain, gate, source) in um,
# a resistor segment is (PCell, name, W, L, bottom net, top net). Sizes follow the schematics.

STARTUP = {
    "name": "krill_startup",
    "ports": ["VDD", "VSS", "EN", "PBIAS", "NBIAS", "ALIVE"],
    "bands": [
        ("rail", "VDD", "ntap"),
        ("chan",),
        ("prow", [
            ("MS", 160, 2, 16, "SENSE", "PBIAS", "VDD"),
            ("MA1P", 0.5, 0.13, 1, "SENSEB", "SENSE", "VDD"),
            ("MA2P", 1, 0.13, 1, "ALIVE", "SENSEB", "VDD"),
            ("MEP", 0.5, 0.13, 1, "ENB", "EN", "VDD"),
            ("MK1", 2, 0.5, 1, "KICK", "ENB", "VDD"),
            ("MK2", 2, 0.5, 1, "NBIAS", "ALIVE", "KICK"),
        ]),
        ("chan",),
        ("nrow", [
            ("MD1", 0.15, 22, 1, "SENSE", "VDD", "VSS"),
            ("MH", 0.3, 0.13, 1, "HYST", "SENSEB", "VSS"),
            ("MA1N", 0.3, 0.13, 1, "SENSEB", "SENSE", "VSS"),
            ("MA2N", 0.5, 0.13, 1, "ALIVE", "SENSEB", "VSS"),
            ("MEN", 0.3, 0.13, 1, "ENB", "EN", "VSS"),
        ]),
        ("chan",),
        ("rail", "VSS", "ptap"),
        ("chan",),
        ("nrow", [
            ("MD2", 0.15, 50, 1, "SENSE", "VDD", "HYST"),
        ]),
        ("chan",),
        ("rail", "VSS", "ptap"),
    ],
}

BLOCKS = {"krill_startup": STARTUP}


def interleaved(first, second, count, width, length):
    """Single-finger units of two devices, alternating, so that both see the same surroundings."""
    units = []
    for index in range(count):
        for name, drain, gate, source in (first, second) if index % 2 == 0 else (second, first):
            units.append((f"{name}_{index}", width, length, 1, drain, gate, source))
    return units


# R from SRC down to VSS: the fixed part, then the trim sections from TRIM0 to TRIM5, each a group of one
# rppd unit in parallel (name, units, upper net, lower net). Every other group is turned over, so that each
# net between two groups has its pads on one side of the row only.
UNIT_KIND, UNIT_L = "rppd", 8.365
SECTIONS = [("RF1", 1, "SRC", "RF1"), ("RF2", 1, "RF1", "RF2"), ("RF3", 1, "RF2", "RF3"), ("RF4", 8, "RF3", "RT0"),
            ("RB0", 32, "RT0", "RT1"), ("RB1", 16, "RT1", "RT2"), ("RB2", 8, "RT2", "RT3"),
            ("RB3", 4, "RT3", "RT4"), ("RB4", 2, "RT4", "RT5"), ("RB5", 1, "RT5", "VSS")]

LADDER = [(UNIT_KIND, "RDUMMY_L", 1, UNIT_L, "VSS", "VSS")]
for index, (name, count, upper, lower) in enumerate(SECTIONS):
    bottom, top = (lower, upper) if index % 2 == 0 else (upper, lower)
    LADDER += [(UNIT_KIND, f"{name}_{unit}", 1, UNIT_L, bottom, top) for unit in range(count)]
LADDER.append((UNIT_KIND, "RDUMMY_R", 1, UNIT_L, "VSS", "VSS"))

# The switches share a channel with the ladder's lower pads and have no rail above them, since the one
# below keeps their 8.75 um fingers within reach of a tie. Their gate and drain drops stand 1.2 um apart,
# so the ladder's units are spaced 0.8 um apart to let both fit between two of its pads.
SWITCHES = [("MSW0", 140, 0.13, 16, "RT1", "TRIMB0", "RT0"), ("MSW1", 140, 0.13, 16, "RT1", "TRIMB1", "RT2"),
            ("MSW2", 140, 0.13, 16, "RT3", "TRIMB2", "RT2"), ("MSW3", 140, 0.13, 16, "RT3", "TRIMB3", "RT4"),
            ("MSW4", 140, 0.13, 16, "RT5", "TRIMB4", "RT4"), ("MSW5", 140, 0.13, 16, "RT5", "TRIMB5", "VSS")]

# Each switch gate is a NOR of its TRIM bit and ENB, so that EN low holds every switch off. A closed
# switch's gate leaks about 55 nA at ff, 105 C, and the power-down current would otherwise follow the
# code. The NMOS halves stand beside the switches, where that row has room. MTP's source is on TRIMB, so
# that TMID stays in one channel.
PULL_DOWNS = [device for bit in range(6) for device in (
    (f"MTN{bit}", 0.3, 0.13, 1, f"TRIMB{bit}", f"TRIM{bit}", "VSS"),
    (f"MTNE{bit}", 0.3, 0.13, 1, f"TRIMB{bit}", "ENB", "VSS"))]
PULL_UPS = [device for bit in range(6) for device in (
    (f"MTPE{bit}", 0.5, 0.13, 1, f"TMID{bit}", "ENB", "VDD"),
    (f"MTP{bit}", 0.5, 0.13, 1, f"TMID{bit}", f"TRIM{bit}", f"TRIMB{bit}"))]

CORE = {
    "name": "krill_core",
    "ports": ["VDD", "VSS", "EN", "PBIAS", "NBIAS", *[f"TRIM{bit}" for bit in range(6)]],
    "probes": ["SRC"],
    "bands": [
        ("rail", "VDD", "ntap"),
        ("chan",),
        ("prow", [
            ("MPU", 1, 0.13, 1, "PBIAS", "EN", "VDD"),
            *interleaved(("MP1", "DP1", "PBIAS", "VDD"), ("MP2", "PBIAS", "PBIAS", "VDD"), 16, 10, 2),
            ("MPC1", 128, 1, 32, "NBIAS", "VCP", "DP1"),
            ("MPB", 20, 2, 2, "VCN", "PBIAS", "VDD"),
            ("MPD", 0.7, 0.25, 1, "VCP", "VCP", "VDD"),
            ("MPUC", 1, 0.13, 1, "VCP", "EN", "VDD"),
            ("MIP", 0.5, 0.13, 1, "ENB", "EN", "VDD"),
            *PULL_UPS,
        ], {"gap": 0.3}),
        ("chan",),
        ("nrow", [
            ("MDUMMY_L", 14.3, 10, 2, "VSS", "VSS", "VSS"),
            ("M2A", 14.3, 10, 2, "D2", "NBIAS", "SRC"),
            ("M2B", 14.3, 10, 2, "D2", "NBIAS", "SRC"),
            ("M1", 14.3, 10, 2, "NBIAS", "NBIAS", "VSS"),
            ("M2C", 14.3, 10, 2, "D2", "NBIAS", "SRC"),
            ("M2D", 14.3, 10, 2, "D2", "NBIAS", "SRC"),
            ("MDUMMY_R", 14.3, 10, 2, "VSS", "VSS", "VSS"),
            ("MC2", 400, 1, 40, "PBIAS", "VCN", "D2"),
            ("MNB", 0.7, 2.5, 1, "VCN", "VCN", "SRC"),
            ("MNP", 5.7, 7.1, 1, "VCP", "NBIAS", "VSS"),
            ("MCS", 16, 0.5, 2, "NBIAS", "NBIAS", "VCN"),
            ("MND", 1, 0.13, 1, "NBIAS", "ENB", "VSS"),
            ("MNDC", 1, 0.13, 1, "VCN", "ENB", "VSS"),
            ("MIN", 0.3, 0.13, 1, "ENB", "EN", "VSS"),
        ]),
        ("chan",),
        ("rail", "VSS", "ptap"),
        ("chan",),
        ("rrow", LADDER, {"gap": 0.8}),
        ("chan",),
        ("nrow", SWITCHES + PULL_DOWNS),
        ("chan",),
        ("rail", "VSS", "ptap"),
    ],
}

BLOCKS["krill_core"] = CORE


def rounds(devices, count, width, length, fingers):
    """Units of several devices in rounds, every other round reversed, so that with an even count each
    device's units share one centroid. A device given as a pair takes its two halves in turn, first,
    second, second, first, so that each half keeps that centroid too."""
    units = []
    for index in range(count):
        order = devices if index % 2 == 0 else devices[::-1]
        for device in order:
            if isinstance(device[0], tuple):
                device = device[index % 4 in (1, 2)]
            name, drain, gate, source = device
            units.append((f"{name}_{index}", width * fingers, length, fingers, drain, gate, source))
    return units


# The four sources and the PMOS reference's two halves in eight rounds of two-finger units. The feeder MF
# stands apart at the row's start, so that PBIAS and NF have short tracks beside the outputs'.
PMOS_ROUND = [("MS0", "ISRC0", "PREF", "VDD"), ("MS1", "ISRC1", "PREF", "VDD"),
              (("MPRA", "PREF", "PREF", "VDD"), ("MPRB", "PCAS", "PREF", "VDD")),
              ("MS2", "ISRC2", "PREF", "VDD"), ("MS3", "ISRC3", "PREF", "VDD")]

SINKS = [("MT0", "ITAIL"), ("MK0", "ISNK0"), ("MT1", "ITAIL"), ("MK1", "ISNK1"), ("MT2", "ITAIL"),
         ("MT3", "ITAIL"), ("MK2", "ISNK2"), ("MT4", "ITAIL"), ("MT5", "ITAIL")]

# The reference's two halves, one lower finger each, take the two middle places of the lower row, and
# MKP's two lower fingers stand either side of them.
LOWER = [(f"{name}B", f"{name}_MID", "NGATE", "NFOOT") for name, _ in SINKS]
LOWER_ROW = [(f"{name}_a", 13, 4, 1, drain, gate, source) for name, drain, gate, source in LOWER]
LOWER_ROW += [("MKPB_a", 13, 4, 1, "MKP_MID", "NGATE", "NFOOT"), ("MRAB", 13, 4, 1, "MRA_MID", "NREF", "NFOOT"),
              ("MRBB", 13, 4, 1, "MRB_MID", "NREF", "NFOOT"), ("MKPB_b", 13, 4, 1, "MKP_MID", "NGATE", "NFOOT")]
LOWER_ROW += [(f"{name}_b", 13, 4, 1, drain, gate, source) for name, drain, gate, source in LOWER[::-1]]

UPPER_ROW = [(f"{name}T", 208, 1, 16, drain, "NGATE", f"{name}_MID") for name, drain in SINKS[:4]]
UPPER_ROW += [("MRAT", 104, 1, 8, "NF", "NREF", "MRA_MID"), ("MRBT", 104, 1, 8, "NREF", "NREF", "MRB_MID")]
UPPER_ROW += [(f"{name}T", 208, 1, 16, drain, "NGATE", f"{name}_MID") for name, drain in SINKS[4:]]

# RN from NREF to NGATE in two segments, their joint below the row.
FILTER = [("rppd", "RN0", 0.5, 13, "RN_MID", "NREF"), ("rppd", "RN1", 0.5, 13, "RN_MID", "NGATE")]

# DECOUPLING OVER THE BANK
# Each line's MIMs, left to right, share one bottom plate on Metal5, dropped onto the rails of its supply,
# and one top plate on TopMetal1, taken down to the line's Metal3 track through a via stack in the gap
# between the two groups. The bank's own wiring stays on Metal1 to Metal3, so the plates may cover it, and
# they run on past the rows' east end, still within the core's width below them in the macro.
METAL4 = (50, 0)
DECOUPLING = [("NGATE", "VSS", ["CN0", "CN1"], 48.2), ("PREF", "VDD", ["CP0", "CP1", "CP2", "CP3"], 62.3)]
MIM_HEIGHT = 79.5
MIM_SPACE = 0.6          # between the MIMs of one line, under one top plate
GROUP_GAP = 4.0          # between the lines, room for both via stacks
RAIL_STEP = 15.0


def decouple(layout, cell):
    """Draws the cap_cmim groups of DECOUPLING over the bank's rows."""
    # The layout script imports this module, so its helpers are taken at call time.
    import klayout.db as db
    from draw import LABEL, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, WIRE, Canvas, um

    canvas = Canvas(layout, cell)
    box = cell.dbbox()
    mim_y0 = box.bottom + 0.6
    mim_y1 = mim_y0 + MIM_HEIGHT
    assert mim_y1 <= box.top - 0.6, ("decoupling taller than the bank", mim_y1, box.top)
    first_device = min(instance.dbbox().left for instance in cell.each_inst()
                       if instance.cell.name in ("nmos", "pmos"))

    def stack(bottom, top, columns, x, y):
        pcell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                             "vn_columns": columns, "vn_rows": columns})
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(x), um(y))))

    def rails(net):
        text_layer = layout.layer(*LABEL[METAL1])
        points = [shape.text.trans.disp for shape in cell.shapes(text_layer).each() if shape.is_text()
                  and shape.text.string == net]
        return [shape.dbbox() for shape in cell.shapes(layout.layer(*METAL1)).each()
                if any(shape.bbox().contains(point) for point in points)]

    def tracks(net):
        """The net's Metal3 tracks, which start at its spine line."""
        text_layer = layout.layer(*LABEL[METAL2])
        spine_x = [shape.text.x / 1000 for shape in cell.shapes(text_layer).each() if shape.is_text()
                   and shape.text.string == net]
        assert len(spine_x) == 1, (net, "no spine label")
        return [shape.dbbox() for shape in cell.shapes(layout.layer(*METAL3)).each()
                if abs(shape.dbbox().left - (spine_x[0] - WIRE / 2)) < 0.001
                and shape.dbbox().height() < WIRE + 0.001]

    x = box.left + 0.6
    spans = []
    for plus, minus, names, width in DECOUPLING:
        group_x0 = x
        top_plates = db.DBox()
        for name in names:
            pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width}u", "l": f"{MIM_HEIGHT}u"})
            top_plates += pcell.dbbox_per_layer(layout.layer(*TOPMETAL1)).moved(x, mim_y0)
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(x), um(mim_y0))))
            x += width + MIM_SPACE
        group_x1 = x - MIM_SPACE
        spans.append((plus, minus, group_x0, group_x1, top_plates))
        x = group_x1 + GROUP_GAP

    for index, (plus, minus, x0, x1, top_plates) in enumerate(spans):
        # ONE PLATE EACH SIDE OVER THE WHOLE GROUP
        # The PCell's top plates sit closer to the MIM's edge than TopMetal1's spacing allows between
        # them, so one box joins them.
        canvas.box(METAL5, x0 - 0.6, mim_y0 - 0.6, x1 + 0.6, mim_y1 + 0.6)
        canvas.box(TOPMETAL1, top_plates.left, top_plates.bottom, top_plates.right, top_plates.top)

        # BOTTOM PLATE TO THE RAILS, CLEAR OF THE SPINE
        for rail in rails(minus):
            rail_x = max(x0, first_device) + 2.0
            while rail_x < x1 - 1.0:
                stack("Metal1", "Metal5", 2, rail_x, rail.center().y)
                rail_x += RAIL_STEP

        # TOP PLATE TO THE LINE'S TRACK IN THE GAP
        # A single via keeps the stack's Metal3 inside the track, between its neighbours, and its Metal4 is
        # widened to the layer's minimum area.
        stack_x = x1 + 1.6 if index == 0 else x0 - 1.6
        crossing = [track for track in tracks(plus) if track.left < stack_x - 1.0 and track.right > stack_x + 1.0]
        assert crossing, (plus, "no track crosses the gap")
        track_y = max(crossing, key=lambda track: track.width()).center().y
        stack("Metal3", "TopMetal1", 1, stack_x, track_y)
        canvas.box(METAL4, stack_x - 0.15, track_y - 0.3, stack_x + 0.15, track_y + 0.3)
        plate_edge = x1 - 2.0 if index == 0 else x0 + 2.0
        canvas.box(TOPMETAL1, stack_x - 0.82, track_y - 0.82, plate_edge, track_y + 0.82)


BANK = {
    "name": "krill_bank",
    "ports": ["VDD", "VSS", "EN", "PBIAS", "ISRC0", "ISRC1", "ISRC2", "ISRC3", "ISNK0", "ISNK1", "ISNK2", "ITAIL"],
    "probes": ["PREF", "NGATE"],
    "track_pitch": 0.53,
    "bands": [
        ("rail", "VDD", "ntap"),
        ("chan",),
        ("prow", [
            ("MPU", 1, 0.5, 1, "PREF", "EN", "VDD"),
            ("MPDUMMY_L", 10, 2, 1, "VDD", "VDD", "VDD"),
            ("MF", 160, 2, 16, "NF", "PBIAS", "VDD"),
            *rounds(PMOS_ROUND, 8, 10, 2, 2),
            ("MPDUMMY_R", 10, 2, 1, "VDD", "VDD", "VDD"),
            ("MFC", 10, 1, 2, "NREF", "NREF", "NF"),
        ], {"gap": 0.3}),
        ("chan",),
        ("rail", "VSS", "ptap"),
        ("chan",),
        ("nrow", [
            ("MKPC", 10, 1, 1, "PREF", "NF", "PCAS"),
            ("MKPT", 208, 1, 16, "PCAS", "NGATE", "MKP_MID"),
            ("MNDUMMY_TL", 13, 1, 1, "VSS", "VSS", "VSS"),
            *UPPER_ROW,
            ("MNDUMMY_TR", 13, 1, 1, "VSS", "VSS", "VSS"),
        ], {"gap": 0.6}),
        ("chan",),
        ("rail", "VSS", "ptap"),
        ("chan",),
        ("nrow", [
            ("MNDUMMY_BL", 13, 4, 1, "VSS", "VSS", "VSS"),
            *LOWER_ROW,
            ("MNDUMMY_BR", 13, 4, 1, "VSS", "VSS", "VSS"),
            ("MFOOT", 40, 0.13, 8, "NFOOT", "EN", "VSS"),
            *FILTER,
        ], {"gap": 0.6}),
        ("chan",),
        ("rail", "VSS", "ptap"),
    ],
    "finish": decouple,
}

BLOCKS["krill_bank"] = BANK


# The pair's devices are split into two equal units each, ABBA between dummies. The load's fingers
# alternate in pairs, so that M3 and M4 share one centroid. C1 stands beside the rows, its top plate on
# OUT and its bottom plate on VSS.
PAIR = [("M1_a", "MIRROR", "INP"), ("M2_a", "OUT", "INN"), ("M2_b", "OUT", "INN"), ("M1_b", "MIRROR", "INP")]

CLIENT = {
    "name": "krill_ota",
    "ports": ["VDD", "VSS", "INP", "INN", "OUT", "TAIL"],
    "bands": [
        ("rail", "VDD", "ntap"),
        ("chan",),
        ("prow", [
            ("MPDUMMY_L", 5, 1, 1, "VDD", "VDD", "VDD"),
            *interleaved(("M3", "MIRROR", "MIRROR", "VDD"), ("M4", "OUT", "MIRROR", "VDD"), 24, 5, 1),
            ("MPDUMMY_R", 5, 1, 1, "VDD", "VDD", "VDD"),
        ], {"gap": 0.3}),
        ("chan",),
        ("nrow", [
            ("MNDUMMY_L", 7.4, 2.9, 1, "VSS", "VSS", "VSS"),
            *[(name, 7.4, 2.9, 1, drain, gate, "TAIL") for name, drain, gate in PAIR],
            ("MNDUMMY_R", 7.4, 2.9, 1, "VSS", "VSS", "VSS"),
        ], {"gap": 0.6}),
        ("chan",),
        ("rail", "VSS", "ptap"),
    ],
    "cap": ("C1", 25.8, 25.8, "OUT", "VSS"),
    "track_pitch": 1.4,          # OUT and MIRROR run side by side over the whole load row
}

BLOCKS["krill_ota"] = CLIENT
