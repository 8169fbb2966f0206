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


def rounds(devices, count, width, length):
    """Single fingers of several devices in rounds, every other round reversed, so that with an even
    count each device's fingers share one centroid."""
    units = []
    for index in range(count):
        order = devices if index % 2 == 0 else devices[::-1]
        for name, drain, gate, source in order:
            units.append((f"{name}_{index}", width, length, 1, drain, gate, source))
    return units


SINKS = [("MT0", "ITAIL"), ("MK0", "ISNK0"), ("MT1", "ITAIL"), ("MK1", "ISNK1"), ("MT2", "ITAIL"),
         ("MT3", "ITAIL"), ("MK2", "ISNK2"), ("MT4", "ITAIL"), ("MT5", "ITAIL")]

# The reference's two halves, one lower finger each, take the two middle places of the lower row.
LOWER = [(f"{name}B", f"{name}_MID", "NREF", "NFOOT") for name, _ in SINKS]
LOWER_ROW = [(f"{name}_a", 13, 4, 1, drain, gate, source) for name, drain, gate, source in LOWER]
LOWER_ROW += [("MRAB", 13, 4, 1, "MRA_MID", "NREF", "NFOOT"), ("MRBB", 13, 4, 1, "MRB_MID", "NREF", "NFOOT")]
LOWER_ROW += [(f"{name}_b", 13, 4, 1, drain, gate, source) for name, drain, gate, source in LOWER[::-1]]

UPPER_ROW = [(f"{name}T", 208, 1, 16, drain, "NREF", f"{name}_MID") for name, drain in SINKS[:4]]
UPPER_ROW += [("MRAT", 104, 1, 8, "NF", "NREF", "MRA_MID"), ("MRBT", 104, 1, 8, "NREF", "NREF", "MRB_MID")]
UPPER_ROW += [(f"{name}T", 208, 1, 16, drain, "NREF", f"{name}_MID") for name, drain in SINKS[4:]]

BANK = {
    "name": "krill_bank",
    "ports": ["VDD", "VSS", "EN", "PBIAS", "ISRC0", "ISRC1", "ISRC2", "ISRC3", "ISNK0", "ISNK1", "ISNK2", "ITAIL"],
    "bands": [
        ("rail", "VDD", "ntap"),
        ("chan",),
        ("prow", [
            ("MPDUMMY_L", 10, 2, 1, "VDD", "VDD", "VDD"),
            *rounds([("MF", "NF", "PBIAS", "VDD"), ("MS0", "ISRC0", "PBIAS", "VDD"), ("MS1", "ISRC1", "PBIAS", "VDD"),
                     ("MS2", "ISRC2", "PBIAS", "VDD"), ("MS3", "ISRC3", "PBIAS", "VDD")], 16, 10, 2),
            ("MPDUMMY_R", 10, 2, 1, "VDD", "VDD", "VDD"),
            ("MFC", 10, 1, 2, "NREF", "NREF", "NF"),
        ], {"gap": 0.3}),
        ("chan",),
        ("rail", "VSS", "ptap"),
        ("chan",),
        ("nrow", [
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
        ], {"gap": 0.6}),
        ("chan",),
        ("rail", "VSS", "ptap"),
    ],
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
