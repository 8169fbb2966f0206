"""Types out the trim ladder of krill_core.sch: R's fixed part, the six binary sections, their switches and
the switches' gate NORs. Every line it writes carries ladder=1, and a run replaces the lines of the
previous one, so the rest of the schematic stays hand-drawn."""
import re
import sys

KIND = "rppd"
UNIT = "w=1u l=8.365u"       # one quarter of 127/128 of the untrimmed R, so that code 27 is that R
SWITCH = "w=140u l=0.13u ng=16"
X0, Y0 = 3000, -600          # upper left corner of the ladder
PITCH_X, PITCH_Y = 60, 140
NOR_PITCH = 200

# Sections from SRC down to VSS: (name, units in parallel, units in series, upper net, lower net, bit).
SECTIONS = [
    ("F1", 1, "SRC", "RF1", None),
    ("F2", 1, "RF1", "RF2", None),
    ("F3", 1, "RF2", "RF3", None),
    ("F4", 8, "RF3", "RT0", None),
    ("B0", 32, "RT0", "RT1", 0),
    ("B1", 16, "RT1", "RT2", 1),
    ("B2", 8, "RT2", "RT3", 2),
    ("B3", 4, "RT3", "RT4", 3),
    ("B4", 2, "RT4", "RT5", 4),
    ("B5", 1, "RT5", "VSS", 5),
]


def lines():
    out = []
    label = 0

    def pin(x, y, net, flip=0):
        nonlocal label
        label += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=ltrim{label} lab={net} ladder=1}}")

    y = Y0
    for name, count, upper, lower, bit in SECTIONS:
        for index in range(count):
            x = X0 + PITCH_X * (index % 16)
            row_y = y + PITCH_Y * (index // 16)
            device = f"R{name}_{index}" if count > 1 else f"R{name}"
            out.append(f"C {{sg13g2_pr/{KIND}.sym}} {x} {row_y} 0 0 {{name={device} {UNIT} model={KIND} body=VSS "
                       f"spiceprefix=X b=0 m=1 ladder=1}}")
            pin(x, row_y - 30, upper)
            pin(x, row_y + 30, lower)
        if bit is None:
            what = "fixed part of R, one unit" if count == 1 else f"fixed part of R, {count} units in parallel"
        else:
            what = f"section of TRIM{bit}: " + ("one unit" if count == 1 else f"{count} units in parallel")
        rows = (count + 15) // 16
        out.append(f"T {{{what}}} {X0 + PITCH_X * 16} {y - 10} 0 0 0.2 0.2 {{ladder=1}}")

        # SWITCH AND GATE NOR
        if bit is not None:
            sx = X0 + PITCH_X * 16 + 400
            out.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {sx} {y} 0 0 {{name=MSW{bit} {SWITCH} m=1 "
                       f"model=sg13_lv_nmos spiceprefix=X ladder=1}}")
            pin(sx + 20, y - 30, upper, 1)
            pin(sx + 20, y + 30, lower, 1)
            pin(sx + 20, y, "VSS", 1)
            pin(sx - 20, y, f"TRIMB{bit}")
            for place, (device, kind, gate, top, bottom, body) in enumerate([
                    (f"MTPE{bit}", "pmos", "ENB", "VDD", f"TMID{bit}", "VDD"),
                    (f"MTP{bit}", "pmos", f"TRIM{bit}", f"TMID{bit}", f"TRIMB{bit}", "VDD"),
                    (f"MTN{bit}", "nmos", f"TRIM{bit}", f"TRIMB{bit}", "VSS", "VSS"),
                    (f"MTNE{bit}", "nmos", "ENB", f"TRIMB{bit}", "VSS", "VSS")]):
                ix = sx + 300 + NOR_PITCH * place
                size = "w=0.5u" if kind == "pmos" else "w=0.3u"
                out.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {ix} {y} 0 0 {{name={device} {size} l=0.13u ng=1 m=1 "
                           f"model=sg13_lv_{kind} spiceprefix=X ladder=1}}")
                pin(ix + 20, y - 30, top, 1)
                pin(ix + 20, y, body, 1)
                pin(ix + 20, y + 30, bottom, 1)
                pin(ix - 20, y, gate)
        y += PITCH_Y * max(rows, 1) + 40
    out.append(f"T {{trim switch: on when its TRIM bit is low, sized at ss, 1.08 V,\n"
               f"-40 and 105 C so that the two closed at code 27 add\n"
               f"under 0.2% of R; gate NORs are minimum}} {X0 + PITCH_X * 16 + 400} {Y0 - 120} 0 0 0.2 0.2 {{ladder=1}}")
    out.append(f"T {{Each gate is a NOR of TRIM and ENB, so that every switch is off\n"
               f"with EN low. A closed switch's gate leaks about 55 nA at ff, 105 C,\n"
               f"and the power-down current would otherwise depend on the code.}} {X0 + PITCH_X * 16 + 850} {Y0 - 120} 0 0 0.2 0.2 {{ladder=1}}")
    out.append(f"T {{trim ladder typed out by xschem/trim_ladder.py}} {X0} {Y0 - 120} 0 0 0.3 0.3 {{ladder=1}}")
    return out


def main(path):
    with open(path) as handle:
        text = handle.read()

    # Multi-line text objects carry ladder=1 on their last line only, so they go first, whole.
    text = re.sub(r"T \{[^{}]*\} [-\d. ]+\{ladder=1\}\n?", "", text)
    kept = [line for line in text.split("\n") if line and "ladder=1" not in line]
    with open(path, "w") as handle:
        handle.write("\n".join(kept + lines()) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
