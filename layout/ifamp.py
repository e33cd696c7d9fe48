# ==============================================================================
# ifamp.py             IF amplifier layout on raw SKY130 layers
# ==============================================================================

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20), "licon": (66, 44),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20),
    "npc":   (95, 20), "rpm":   (86, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

CONTACT      = 0.17    # licon and mcon
SD_WIDTH     = 0.29    # diffusion column holding one licon row
UNIT_GAP     = 0.60    # diffusion to diffusion between units
BAR_TOP      = -0.30   # gate bar, below the diffusion
BAR_HEIGHT   = 0.33
COLUMN_METAL = 0.23
STRAP        = 0.30
TRACK        = 0.30
HEAD         = 2.08    # res_high_po contact head beyond poly_res
LOAD_PITCH   = 3.0
SLOT         = (0.19, 2.00)
MIM_VIA_PITCH = 5.0
MIM_HEIGHT   = 400.0

# Cut size and the pad drawn on each side of it
CUTS = {
    "mcon": (0.17, "li", 0.33, "met1", 0.32),
    "via1": (0.15, "met1", 0.32, "met2", 0.40),
    "via2": (0.20, "met2", 0.40, "met3", 0.50),
    "via3": (0.20, "met3", 0.50, "met4", 0.50),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ifamp")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return int(round(value / 0.005)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    x, y, half = grid(x), grid(y), grid(size / 2)
    top.shapes(index[layer]).insert(db.Box(x - half, y - half, x + half, y + half))


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, grid(x), grid(y)))


def cut(name, x, y):
    size, lower, lower_pad, upper, upper_pad = CUTS[name]
    square(name, x, y, size)
    square(lower, x, y, lower_pad)
    square(upper, x, y, upper_pad)


def via_stack(x, y, bottom, top_layer):
    for level in STACK[STACK.index(bottom):STACK.index(top_layer)]:
        cut(CUT_ABOVE[level], x, y)


def vertical(x, y1, y2, width=STRAP):
    rect("met1", x - width / 2, y1, x + width / 2, y2)


def horizontal(y, x1, x2, width=TRACK):
    rect("met2", x1, y - width / 2, x2, y + width / 2)


def strap(x, y_from, y_track, width=STRAP):
    """met1 from a device terminal to a met2 track, with the via"""
    vertical(x, y_from, y_track, width)
    cut("via1", x, y_track)


def path(points, width=STRAP):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect("met1", min(x1, x2) - half, min(y1, y2) - half,
             max(x1, x2) + half, max(y1, y2) + half)


def contact_column(y1, y2, pitch):
    count = max(1, int((y2 - y1 - CONTACT) / pitch) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


def mos_unit(x, finger_w, length, fingers, dummy=False):
    """nfet fingers on one island, source columns even, gate contact under column 0"""
    width = (fingers + 1) * SD_WIDTH + fingers * length
    rect("diff", x, 0, x + width, finger_w)
    columns = [x + SD_WIDTH / 2 + i * (SD_WIDTH + length) for i in range(fingers + 1)]

    for i in range(fingers):
        gate_x = x + SD_WIDTH + i * (SD_WIDTH + length)
        rect("poly", gate_x, BAR_TOP - BAR_HEIGHT, gate_x + length, finger_w + 0.13)
    rect("poly", x, BAR_TOP - BAR_HEIGHT, x + width - SD_WIDTH, BAR_TOP)

    # Diffusion columns
    licons = contact_column(0.06, finger_w - 0.06, 0.34)
    mcons = contact_column(0.06, finger_w - 0.06, 0.36)
    li_bottom = min(licons[0] - 0.165, mcons[0] - 0.085)
    li_top = max(licons[-1] + 0.165, mcons[-1] + 0.085)
    for column in columns:
        for y in licons:
            square("licon", column, y, CONTACT)
        rect("li", column - 0.085, li_bottom, column + 0.085, li_top)
        if not dummy:
            for y in mcons:
                square("mcon", column, y, CONTACT)
            rect("met1", column - COLUMN_METAL / 2, mcons[0] - 0.145,
                 column + COLUMN_METAL / 2, mcons[-1] + 0.145)

    # Gate contact
    pad_y = BAR_TOP - BAR_HEIGHT / 2
    square("licon", columns[0], pad_y, CONTACT)
    square("npc", columns[0], pad_y, CONTACT + 0.2)
    square("li", columns[0], pad_y, 0.33)
    if dummy:
        rect("li", x - 0.02, BAR_TOP - BAR_HEIGHT, x + width + 0.02, li_top)
    else:
        cut("mcon", columns[0], pad_y)

    return {"x": x, "width": width, "columns": columns, "gate": (columns[0], pad_y),
            "top": mcons[-1] + 0.145, "bottom": mcons[0] - 0.145}


def substrate_tap(x, y1, y2):
    rect("tap", x, y1, x + SD_WIDTH, y2)
    rect("psdm", x - 0.125, y1 - 0.125, x + SD_WIDTH + 0.125, y2 + 0.125)
    center = x + SD_WIDTH / 2
    licons = contact_column(y1 + 0.12, y2 - 0.12, 0.34)
    mcons = contact_column(y1 + 0.12, y2 - 0.12, 0.36)
    for y in licons:
        square("licon", center, y, CONTACT)
    rect("li", center - 0.085, min(licons[0] - 0.165, mcons[0] - 0.085),
         center + 0.085, max(licons[-1] + 0.165, mcons[-1] + 0.085))
    for y in mcons:
        square("mcon", center, y, CONTACT)
    rect("met1", center - COLUMN_METAL / 2, mcons[0] - 0.145,
         center + COLUMN_METAL / 2, mcons[-1] + 0.145)
    return center


def tap_strip(x1, x2, y):
    """ptap along the top of a row between two tap columns, keeps every device near a tap"""
    rect("tap", x1, y, x2, y + SD_WIDTH)
    rect("psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + SD_WIDTH + 0.125)
    center = y + SD_WIDTH / 2
    inner = (x1 + SD_WIDTH + 0.3, x2 - SD_WIDTH - 0.3)
    count = int((inner[1] - inner[0] - CONTACT) / 0.68) + 1
    start = (inner[0] + inner[1]) / 2 - (count - 1) * 0.34
    for i in range(count):
        square("licon", start + i * 0.68, center, CONTACT)
    rect("li", x1 + 0.06, center - 0.085, x2 - 0.06, center + 0.085)


def resistor(x, y, width, length, horizontal_body=False, metal=(True, True)):
    """res_high_po from (x, y) along +y (or +x); returns both head pads, met1 on those in metal"""
    def put(layer, u1, v1, u2, v2):
        if horizontal_body:
            rect(layer, x + v1, y + u1, x + v2, y + u2)
        else:
            rect(layer, x + u1, y + v1, x + u2, y + v2)

    total = length + 2 * HEAD
    put("poly", 0, 0, width, total)
    put("polyres", 0, HEAD, width, HEAD + length)
    margin = max(0.2, (1.4 - width) / 2)
    put("rpm", -margin, -0.2, width + margin, total + 0.2)
    put("psdm", -margin, -0.2, width + margin, total + 0.2)
    put("npc", -0.1, -0.1, width + 0.1, total + 0.1)

    center = width / 2
    pads = []
    # Each slot ends at the poly_res edge, 0.08 from the far end of its head
    for start, with_metal in zip((0.08, HEAD + length), metal):
        put("licon", center - SLOT[0] / 2, start, center + SLOT[0] / 2, start + SLOT[1])
        put("li", center - 0.175, start - 0.08, center + 0.175, start + SLOT[1] + 0.08)
        if with_metal:
            put("met1", center - 0.16, start + 0.12, center + 0.16, start + SLOT[1] - 0.12)
            for v in (0.42, 1.0, 1.58):
                put("mcon", center - 0.085, start + v - 0.085, center + 0.085, start + v + 0.085)
        middle = start + 1.0
        pads.append((x + middle, y + center) if horizontal_body else (x + center, y + middle))
    return pads


def mim_shape(area, width):
    """plate sides for an area, the width of its stage but at most MIM_HEIGHT tall"""
    width = round(max(width, area / MIM_HEIGHT), 2)
    return width, round(area / width / 0.005) * 0.005


def mim(x, y, width, length):
    """cap_mim_m3_1 with its capm corner at (x, y); returns top and bottom met1 points"""
    rect("capm", x, y, x + width, y + length)
    rect("met3", x - 0.5, y - 2.5, x + width + 0.5, y + length + 0.5)
    rect("met4", x, y, x + width, y + length)

    columns = max(1, int((width - 2) / MIM_VIA_PITCH) + 1)
    rows = max(1, int((length - 2) / MIM_VIA_PITCH) + 1)
    for i in range(columns):
        for j in range(rows):
            square("via3", x + width / 2 + (i - (columns - 1) / 2) * MIM_VIA_PITCH,
                   y + length / 2 + (j - (rows - 1) / 2) * MIM_VIA_PITCH, 0.2)

    # Top plate leaves on met4 to its own met3 landing, clear of the bottom plate
    rect("met4", x - 3.25, y + 0.5, x + 1.0, y + 1.5)
    via_stack(x - 3, y + 1, "met1", "met4")
    via_stack(x + 1, y - 1.5, "met1", "met3")
    return (x - 3, y + 1), (x + 1, y - 1.5)


def load_group(x, top, length, tracks):
    """both loads of a stage as series halves in A B B A, vdd and outputs at the top heads"""
    bottom = top - length / 2 - 2 * HEAD
    heads = []
    for position, side in enumerate("ABBA"):
        heads.append(resistor(x + position * LOAD_PITCH, bottom, 1.0, length / 2,
                              metal=(side == "A", True)))

    # The inner bottom heads carry li only, so the outer halves' met1 link can cross them.
    path([heads[0][0], heads[3][0]])
    (x1, y), (x2, _) = heads[1][0], heads[2][0]
    rect("li", x1, y - 1.0, x2, y + 1.0)

    # Left halves to vdd, right halves to the outputs
    path([heads[0][1], heads[1][1]])
    path([heads[0][1], (x - 1.5, heads[0][1][1]), (x - 1.5, Y["vdd"])])
    cut("via1", x - 1.5, Y["vdd"])
    strap(heads[3][1][0], heads[3][1][1], Y[tracks[1]])
    strap(heads[2][1][0], heads[2][1][1], Y[tracks[0]])
    return x + 3 * LOAD_PITCH + 1.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

ROW_HEIGHT = 7.5
Y = {
    "vss":   ROW_HEIGHT + 3.6,
    "src_n": ROW_HEIGHT + 2.4,
    "src_p": ROW_HEIGHT + 1.4,
    "T1":    -2.0,
    "T2":    -4.0,
    "T3":    -6.5,
    "T4":    -8.5,
    "nb_if": -11.0,
}
MIM_Y = Y["vss"] + 4.0
LOAD_TOP = -12.5

# Sizes from circuits/ifamp.spice
#   pair: finger width, length, fingers per unit, units per side
#   tail: finger width, length, fingers
STAGES = [
    {"pair": (5.0, 0.5, 2, 10), "tail": (6.6, 1.0, 1), "load": 17.0, "cs": 200, "cl": 4},
    {"pair": (1.25, 0.3, 1, 2), "tail": (3.0, 1.0, 1), "load": 32.0, "cs": 110, "cl": 3},
    {"pair": (1.25, 0.3, 1, 2), "tail": (3.0, 1.0, 1), "load": 32.0, "cs": 110, "cl": 3},
    {"pair": (1.25, 0.3, 1, 2), "tail": (3.0, 1.0, 1), "load": 32.0, "cs": 110, "cl": 3},
    {"pair": (2.5, 0.3, 1, 2), "tail": (4.0, 1.0, 2), "load": 23.7, "cs": 173, "cl": 4},
]
INPUT_CAP = 71
BIAS_RESISTOR = (0.5, 100.0)
Y["vdd"] = LOAD_TOP - max(sizes["load"] for sizes in STAGES) / 2 - 2 * HEAD - 2.0

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------


def row(x, pattern, finger_w, length, fingers):
    """dummy, units in pattern order, dummy; returns units and the end x"""
    units = []
    for name in ["D"] + list(pattern) + ["D"]:
        unit = mos_unit(x, finger_w, length, fingers, dummy=(name == "D"))
        unit["side"] = name
        units.append(unit)
        x += unit["width"] + UNIT_GAP
    rect("nsdm", units[0]["x"] - 0.125, -0.125, x - UNIT_GAP + 0.125, finger_w + 0.125)
    return units, x - UNIT_GAP


def tie_dummies(units, tap_left, tap_right):
    for unit, tap_x in ((units[0], tap_left), (units[-1], tap_right)):
        rect("li", min(unit["x"], tap_x), BAR_TOP - BAR_HEIGHT,
             max(unit["x"] + unit["width"], tap_x), BAR_TOP)


def stage(xs, sizes, in_tracks, out_tracks):
    pair_w, pair_l, pair_nf, per_side = sizes["pair"]
    tail_w, tail_l, tail_nf = sizes["tail"]
    tap_bottom, tap_top = BAR_TOP - BAR_HEIGHT, ROW_HEIGHT
    gate_track = {"A": in_tracks[0], "B": in_tracks[1]}
    drain_track = {"A": out_tracks[1], "B": out_tracks[0]}
    source_track = {"A": "src_p", "B": "src_n"}

    # Pair, ABBA with dummies
    band = xs + 8
    taps = [band]
    x = band + SD_WIDTH + UNIT_GAP
    pattern = "ABBA" * (per_side // 2)
    pair, x = row(x, pattern, pair_w, pair_l, pair_nf)
    taps.append(x + UNIT_GAP)
    tie_dummies(pair, taps[0] + SD_WIDTH / 2, taps[1] + SD_WIDTH / 2)

    # Tail halves beside the pair
    x = taps[1] + SD_WIDTH + UNIT_GAP
    tail, x = row(x, "AB", tail_w, tail_l, tail_nf)
    taps.append(x + UNIT_GAP)
    tie_dummies(tail, taps[1] + SD_WIDTH / 2, taps[2] + SD_WIDTH / 2)

    tap_strip(taps[0], taps[1] + SD_WIDTH, pair_w + 0.6)
    tap_strip(taps[1], taps[2] + SD_WIDTH, tail_w + 0.6)
    for tap_x in taps:
        center = substrate_tap(tap_x, tap_bottom, tap_top)
        strap(center, tap_top - 0.5, Y["vss"], COLUMN_METAL)
    band_end = taps[2] + SD_WIDTH

    # Pair wiring
    for unit in pair[1:-1]:
        side = unit["side"]
        gate_x, gate_y = unit["gate"]
        strap(gate_x, gate_y, Y[gate_track[side]], COLUMN_METAL)
        for i, column in enumerate(unit["columns"]):
            if i % 2:
                strap(column, unit["bottom"], Y[drain_track[side]], COLUMN_METAL)
            else:
                strap(column, unit["top"], Y[source_track[side]], COLUMN_METAL)

    # Tail wiring
    for unit in tail[1:-1]:
        side = unit["side"]
        gate_x, gate_y = unit["gate"]
        strap(gate_x, gate_y, Y["nb_if"], COLUMN_METAL)
        for i, column in enumerate(unit["columns"]):
            if i % 2:
                strap(column, unit["top"], Y[source_track[side]], COLUMN_METAL)
            else:
                strap(column, unit["top"], Y["vss"], COLUMN_METAL)

    # Load capacitor, out_p on the top plate
    block = band_end + 3
    size = sizes["cl"]
    top_plate, bottom_plate = mim(block + 3, LOAD_TOP - 1 - size, size, size)
    strap(top_plate[0], top_plate[1], Y[out_tracks[0]])
    strap(bottom_plate[0], bottom_plate[1], Y[out_tracks[1]])

    # Load resistors, common centroid
    load_x = block + 3 + size + 4
    end = load_group(load_x, LOAD_TOP, sizes["load"], out_tracks) + 2.5

    # Split-tail capacitor, src_p on the top plate
    width, height = mim_shape(sizes["cs"] ** 2, end - xs - 6)
    top_plate, bottom_plate = mim(xs + 5, MIM_Y, width, height)
    strap(top_plate[0], top_plate[1], Y["src_p"])
    strap(bottom_plate[0], bottom_plate[1], Y["src_n"])
    for name in ("src_p", "src_n"):
        horizontal(Y[name], xs + 1.5, band_end)

    return {"band": (band, band_end), "end": max(end, xs + 6 + width)}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------


def build():
    # Input coupling, stacked
    cap_x = 5
    width, height = mim_shape(INPUT_CAP ** 2, 40)
    if_p, in_p = mim(cap_x, MIM_Y, width, height)
    if_n, in_n = mim(cap_x + 2, MIM_Y + height + 8, width, height)
    strap(in_p[0], in_p[1], Y["T3"])
    strap(in_n[0], in_n[1], Y["T4"])
    label("met1", *if_p, "if_p")
    label("met1", *if_n, "if_n")

    # Bias resistors to vcm, under the load resistors
    bias_width, bias_length = BIAS_RESISTOR
    ends = []
    for number, (x, track) in enumerate(((20, "T3"), (23, "T4"))):
        y = Y["vdd"] - 4 - 3 * number
        near, far = resistor(x, y, bias_width, bias_length, horizontal_body=True)
        path([near, (near[0], Y[track])])
        cut("via1", near[0], Y[track])
        ends.append(far)
    path([ends[0], (ends[1][0], ends[0][1]), ends[1]])
    label("met1", ends[1][0], ends[0][1], "vcm")

    # Stages, input and output tracks alternate
    xs = cap_x + 2 + width + 5
    # Stage 1 has the most drain straps, so its outputs take the tracks nearest the row
    previous = {"x": 2.0, "tracks": ("T3", "T4")}
    for sizes in STAGES:
        in_tracks = previous["tracks"]
        out_tracks = ("T3", "T4") if in_tracks == ("T1", "T2") else ("T1", "T2")
        result = stage(xs, sizes, in_tracks, out_tracks)
        for track in in_tracks:
            horizontal(Y[track], previous["x"], result["band"][1])
        previous = {"x": result["band"][0] - 1, "tracks": out_tracks}
        xs = result["end"]

    right = xs + 2
    for track, name in zip(previous["tracks"], ("out_p", "out_n")):
        horizontal(Y[track], previous["x"], right)
        label("met2", right - 1, Y[track], name)

    # Global rails
    horizontal(Y["vss"], 0, right, 0.8)
    horizontal(Y["nb_if"], 0, right)
    horizontal(Y["vdd"], 0, right, 0.8)
    label("met2", 1, Y["vss"], "vss")
    label("met2", 1, Y["nb_if"], "nb_if")
    label("met2", 1, Y["vdd"], "vdd")


if __name__ == "__main__":
    build()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ifamp.gds")
