"""integrator1 layout"""

import math
import sys

import klayout.db as db

# Device sizes: total W, L and fingers, as in the schematics
MOS = {
    "tail": (960, 2, 16),
    "input": (120, 1, 24),
    "sink_bias": (240, 2, 10),
    "sink_cmfb": (36, 1, 6),
    "ncas": (120, 0.5, 10),
    "pcas": (300, 0.5, 10),
    "source": (300, 2, 10),
    "chop_gate": (5, 0.15, 1),
    "chop_fold": (24, 0.15, 2),
    "chop_source": (120, 0.15, 4),
    "cmfb_n": (1, 0.15, 1),
    "cmfb_p": (1, 0.35, 1),
    "vcmi": (5, 0.15, 1),
    "sum": (5, 0.15, 1),
    "refp": (2, 0.15, 1),
    "refn": (1, 0.15, 1),
    "dac": (2, 0.15, 1),
    "return": (1, 0.15, 1),
    "reset_p": (1, 0.15, 1),
    "reset_n": (0.5, 0.15, 1),
    "short_n": (2, 0.15, 1),
    "short_p": (2, 0.35, 1),
    "clear": (1, 0.15, 1),
    "hold_n": (1, 0.15, 1),
    "hold_p": (1, 0.35, 1),
    "bleed": (1, 0.35, 1),
    "boot_main": (4, 0.15, 1),
    "boot_charge": (2, 0.15, 1),
    "boot_ground": (2, 0.15, 1),
    "boot_cascode": (1, 0.15, 1),
    "boot_shield": (1, 0.15, 1),
    "boot_discharge": (1.5, 0.15, 1),
    "boot_input": (2, 0.15, 1),
    "boot_top": (0.5, 0.4, 1),
    "boot_release": (0.5, 0.15, 1),
    "boot_start": (0.5, 0.15, 1),
    "boot_follow": (0.5, 0.15, 1),
    "boot_late_p": (0.42, 0.5, 1),
    "boot_late_n": (0.5, 0.15, 1),
}

# MIM sizes, W and L
MIM = {
    "unit": (17.53, 17.53),
    "dac": (17.29, 17.29),
    "boost": (10, 10),
    "sense": (9.85, 9.85),
    "switched": (6.92, 6.92),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "met2_label": (69, 5),
}

# Channel and trunk pitches, and the drawing grid
TRACK = 0.8
TRUNK = 1.0
SLOT = 0.9
GRID = 0.005

# Rows with fingers taller than this get a body tap strip beside every device
TALL = 10

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# Channel of every drawn finger: device name and its box in um
gates = []


def nm(value):
    return int(round(value * 1000))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(cut, x, y0, y1, size, pitch):
    count = max(1, int((y1 - y0 - size) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cut, x, start + index * pitch, size)
    return start - size / 2, start + (count - 1) * pitch + size / 2


# MOSFET of nf fingers, gate contact on the left, source and drain straps upward
# A mirrored device is the same drawing flipped within its own extent, from x + 0.2 to
# the returned right edge, with its gate contact on the right.
def mosfet(x, y, size, drain, gate, source, name="", mirror=False):
    width, length, fingers = size
    finger = width / fingers
    pitch = length + 0.4
    left = x + 1.0
    right = left + fingers * pitch + 0.4
    centers = [left + 0.2 + column * pitch for column in range(fingers + 1)]
    # A DAC plate's drain is cut to the least length round its contact, because its
    # junction carries DAC charge that does not follow the MIM corner.
    if fingers == 1 and drain in DAC_PLATES:
        right = left + 0.4 + length + 0.285
        centers[1] = right - 0.145

    def flip(value):
        return x + 0.2 + right - value if mirror else value

    rect("diff", flip(left), y, flip(right), y + finger)
    pins = []
    for column, center in enumerate(centers):
        low, high = contacts("licon", flip(center), y + 0.04, y + finger - 0.04, 0.17, 0.5)
        contacts("mcon", flip(center), y + 0.04, y + finger - 0.04, 0.17, 0.5)
        rect("li", flip(center) - 0.115, low - 0.08, flip(center) + 0.115, high + 0.08)
        pins.append((flip(center), low - 0.06, source if column % 2 == 0 else drain))
    bar = y + finger + 0.3
    for index in range(fingers):
        gate_left, gate_right = sorted((flip(left + 0.4 + index * pitch), flip(left + 0.4 + index * pitch + length)))
        rect("poly", gate_left, y - 0.13, gate_right, bar + 0.33)
        gates.append((name, (gate_left, y, gate_right, y + finger)))
    rect("poly", flip(x + 0.22), bar, flip(left + fingers * pitch), bar + 0.33)
    square("licon", flip(x + 0.385), bar + 0.165, 0.17)
    square("npc", flip(x + 0.385), bar + 0.165, 0.37)
    square("li", flip(x + 0.385), bar + 0.165, 0.33)
    square("mcon", flip(x + 0.385), bar + 0.165, 0.17)
    pins.append((flip(x + 0.385), bar, gate))
    return right, pins


# Group of devices sharing one implant, well and body tap
# Devices of the amplifier rows hang from the row's top edge, so a short device's straps
# to the channel stay short.
# A mirrored device takes the mirror image of the usual place, gap first and its strip after,
# and a strip that would abut the one before it is shared. A lead adds space before a device,
# and one before the first device moves the whole group.
def group(x, y, kind, body, lvt, devices, row_width, hang=False, lead=None):
    pins = []
    lead = dict(lead or {})
    x += lead.pop(devices[0][0], 0.0)
    start = x
    strips = []
    tall = row_width > TALL
    end = x
    for name, size, drain, gate, source in devices:
        x += lead.get(name, 0.0)
        mirror = name in MIRRORED
        if mirror:
            x += 0.2
        elif tall and not (strips and abs(strips[-1] + 1.1 - x) < 1e-6):
            strips.append(x)
            x += 1.1
        low = y + row_width - finger_width(size) if hang else y
        end, device_pins = mosfet(x, low, MOS[size] if isinstance(size, str) else size, drain, gate, source, name,
                                  mirror)
        pins += device_pins
        x = end + (0.2 if mirror else 0.4)
        if mirror and tall:
            strips.append(x)
            x += 1.1
    tap_low = y + row_width + 1.3
    tap_high = tap_low + 0.5
    boundary = tap_low - 0.25
    device_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    if strips:
        if abs(strips[-1] + 1.1 - x) > 1e-6:
            strips.append(x)
        end = strips[-1] + 0.4
        for left, right in zip(strips, strips[1:]):
            rect(device_implant, left + 0.95, y - 0.3, right + 0.15, boundary)
        for left in strips:
            rect(tap_implant, left + 0.15, y - 0.3, left + 0.95, boundary)
            rect("tap", left + 0.3, y, left + 0.8, tap_low)
            low, _ = contacts("licon", left + 0.55, y + 0.1, tap_low - 0.3, 0.17, 0.5)
            rect("li", left + 0.385, low - 0.08, left + 0.715, tap_low + 0.2)
    else:
        rect(device_implant, start, y - 0.3, end + 0.3, boundary)
    rect(tap_implant, start, boundary, end + 1.4, tap_high + 0.3)
    rect("tap", start + 0.2, tap_low, end + 1.0, tap_high)
    rect("li", start + 0.2, tap_low + 0.085, end + 1.0, tap_high - 0.085)
    count = int((end + 0.6 - start - 0.5) / 0.5)
    for index in range(count):
        square("licon", start + 0.5 + index * 0.5, tap_low + 0.25, 0.17)
    square("mcon", end + 0.6, tap_low + 0.25, 0.17)
    pins.append((end + 0.6, tap_low + 0.1, body))
    if kind == "p":
        rect("nwell", start - 0.5, y - 0.6, end + 1.9, tap_high + 0.5)
    if lvt:
        rect("lvtn", start, y - 0.5, end + 0.3, y + row_width + 0.9)
    return end + 1.4, pins, tap_high


# MIM with both plate straps rising from its top edge
def mim(x, y, size, plate, bottom):
    width, length = size
    rect("met3", x, y, x + width + 1, y + length + 1)
    rect("capm", x + 0.5, y + 0.5, x + width + 0.5, y + length + 0.5)
    rect("met4", x + 0.5, y + 0.5, x + width + 0.5, y + length + 0.5)
    via_grid(x + 0.5, y + 0.5, width, length)
    rect("met3", x + 0.3, y + length + 1, x + 1.1, y + length + 2.0)
    square("via2", x + 0.7, y + length + 1.6, 0.2)
    rect("met2", x + 0.4, y + length + 1.3, x + 1.0, y + length + 2.6)
    square("via1", x + 0.7, y + length + 2.3, 0.15)
    right = x + width + 0.1
    rect("met4", right - 0.4, y + length, right + 0.4, y + length + 3.0)
    square("via3", right, y + length + 2.6, 0.2)
    rect("met3", right - 0.3, y + length + 2.3, right + 0.3, y + length + 3.4)
    square("via2", right, y + length + 3.1, 0.2)
    rect("met2", right - 0.3, y + length + 2.9, right + 0.3, y + length + 3.9)
    square("via1", right, y + length + 3.6, 0.15)
    pins = [(x + 0.7, y + length + 2.1, bottom), (right, y + length + 3.4, plate)]
    return x + width + 1, pins


def via_grid(x, y, width, length):
    columns = int((width - 1.0) / 1.0) + 1
    rows = int((length - 1.0) / 1.0) + 1
    for column in range(columns):
        for row in range(rows):
            square("via3", x + 0.6 + column * 1.0, y + 0.6 + row * 1.0, 0.2)


def half(size):
    width, length, fingers = MOS[size] if isinstance(size, str) else size
    if fingers % 2:
        raise ValueError(f"{size} has an odd finger count and cannot be halved")
    return (width / 2, length, fingers // 2)


def finger_width(size):
    width, _, fingers = MOS[size] if isinstance(size, str) else size
    return width / fingers


# Netlist of the drawn rows, as in the schematics
def bootswitch_n(name, inp, out, clk, clkb):
    gate, topp, bottom, upper, middle, control, late = (
        f"{name}_{net}" for net in ("gate", "top", "bottom", "upper", "middle", "control", "late"))
    return [
        (f"{name}_main", "boot_main", out, gate, inp),
        (f"{name}_ground", "boot_ground", bottom, late, "vss"),
        (f"{name}_late_n", "boot_late_n", late, clk, "vss"),
        (f"{name}_cascode", "boot_cascode", gate, topp, upper),
        (f"{name}_shield", "boot_shield", upper, "vdd", middle),
        (f"{name}_discharge", "boot_discharge", middle, clkb, "vss"),
        (f"{name}_input", "boot_input", inp, gate, bottom),
        (f"{name}_start", "boot_start", control, clk, bottom),
        (f"{name}_follow", "boot_follow", control, gate, bottom),
    ]


def bootswitch_top(name):
    gate, topp, control = (f"{name}_{net}" for net in ("gate", "top", "control"))
    return [
        (f"{name}_charge", "boot_charge", "vdd", gate, topp),
        (f"{name}_top", "boot_top", gate, control, topp),
    ]


SWITCHES = [("inputa", "vinp", "bottoma", "p1d", "p1db"),
            ("inputb", "vinn", "bottomb", "p1d", "p1db"),
            ("share", "bottoma", "bottomb", "p2d", "p2db")]

quad_top = [("inp_a", half("input"), "amp_foldn", "amp_gatep", "amp_tail"),
            ("inn_a", half("input"), "amp_foldp", "amp_gaten", "amp_tail")]
quad_bottom = [("inn_b", half("input"), "amp_foldp", "amp_gaten", "amp_tail"),
               ("inp_b", half("input"), "amp_foldn", "amp_gatep", "amp_tail")]



# Owner of a drawn part: sinkp_bias_1 and sinkp_bias_2 are halves of sinkp_bias
def owner(name):
    return name.rsplit("_", 1)[0]


# First halves of every pair's A side, then of its B side, and the second halves mirrored
# Each node's devices then sit together in two clusters, A B B A, and every pair keeps one
# centroid because the run reads the same from both ends.
def clustered(*pairs):
    halves = {}
    for first, second in pairs:
        for name, size, drain, gate, source in (first, second):
            halves[name] = [(f"{name}_{index}", half(size), drain, gate, source) for index in (1, 2)]
    sides = [[first[0] for first, _ in pairs], [second[0] for _, second in pairs][::-1]]
    run = [halves[name][0] for name in sides[0] + sides[1]]
    return run + [halves[name][1] for name in (sides[0] + sides[1])[::-1]]


# Chopper of four switches between the p and n nets of first and second, in row order
# The right pair is drawn mirrored, so it is the mirror image of the left pair with p and n
# exchanged.
def chopper(name, size, first, second, straight, crossed):
    (first_p, first_n), (second_p, second_n) = first, second
    return [
        (f"{name}pp", size, first_p, straight, second_p),
        (f"{name}pn", size, first_p, crossed, second_n),
        (f"{name}np", size, first_n, crossed, second_p),
        (f"{name}nn", size, first_n, straight, second_n),
    ]


# Run with a chopper placed on its axis
def centred(run, switches):
    middle = len(run) // 2
    return run[:middle] + switches + run[middle:]


source_chopper = chopper("top", "chop_source", ("amp_topp", "amp_topn"), ("amp_highp", "amp_highn"), "chop", "chopb")
pmos_vdd = [
    ("tail_a", half("tail"), "amp_tail", "vbp", "vdd"),
    *centred(clustered(
        (("topp", "source", "amp_topp", "vbp", "vdd"), ("topn", "source", "amp_topn", "vbp", "vdd")),
        (("pcasp", "pcas", "outp", "vbpc", "amp_highp"), ("pcasn", "pcas", "outn", "vbpc", "amp_highn"))),
        source_chopper),
    ("tail_b", half("tail"), "amp_tail", "vbp", "vdd"),
    ("resetp", "reset_p", "rstb", "rst", "vdd"),
]

pmos_lvt = [
    ("shortp", "short_p", "outp", "rstb", "outn"),
    ("holdp", "hold_p", "hold", "rstb", "cmfb"),
]
for side in ("p", "n"):
    pmos_lvt += [
        (f"pvocm{side}", "cmfb_p", f"amp_charge{side}", "p2b", "vocm"),
        (f"pvbn{side}", "cmfb_p", f"amp_discharge{side}", "p2b", "vbn"),
        (f"pout{side}", "cmfb_p", f"amp_charge{side}", "p1b", f"out{side}"),
        (f"pcmfb{side}", "cmfb_p", f"amp_discharge{side}", "p1b", "cmfb"),
    ]

pmos_release = []
for name, _, _, clk, _ in SWITCHES:
    pmos_release += [(f"{name}_release", "boot_release", f"{name}_control", clk, "vdd"),
                     (f"{name}_late_p", "boot_late_p", f"{name}_late", clk, "vdd")]

pmos_bleed = [("bleed", "bleed", "hold", "outp", "outp")]

fold_chopper = chopper("fold", "chop_fold", ("amp_foldp", "amp_foldn"), ("amp_lowp", "amp_lown"), "chopb", "chop")
nmos_main = centred(clustered(
    (("sinkp_bias", "sink_bias", "amp_foldp", "vbn", "vss"), ("sinkn_bias", "sink_bias", "amp_foldn", "vbn", "vss")),
    (("steerp", "sink_cmfb", "amp_foldp", "cmfb", "vss"), ("steern", "sink_cmfb", "amp_foldn", "cmfb", "vss")),
    (("ncasp", "ncas", "outp", "vbnc", "amp_lowp"), ("ncasn", "ncas", "outn", "vbnc", "amp_lown"))),
    fold_chopper)

# Matched groups of the amplifier: name, the two devices and their pattern
MATCHED = [
    ("input pair", "inp", "inn", "cross-coupled quad over two rows"),
    ("sinks", "sinkp_bias", "sinkn_bias", "ABBA, foldp halves at the ends of the NMOS run"),
    ("steered sinks", "steerp", "steern", "ABBA, beside their own sinks"),
    ("NMOS cascodes", "ncasp", "ncasn", "ABBA, where the foldp and foldn clusters meet"),
    ("PMOS sources", "topp", "topn", "ABBA, topp halves beside the tail halves"),
    ("PMOS cascodes", "pcasp", "pcasn", "ABBA, where the topp and topn clusters meet"),
]


# Area-weighted centroid of a device's drawn channels
def centroid(boxes, device):
    area = x = y = 0.0
    for name, (x0, y0, x1, y1) in boxes:
        if owner(name) != device:
            continue
        size = (x1 - x0) * (y1 - y0)
        area += size
        x += size * (x0 + x1) / 2
        y += size * (y0 + y1) / 2
    if area == 0:
        raise ValueError(f"no drawn gate belongs to {device}")
    return x / area, y / area


# Distance between the two sides' centroids, in um
def centroid_offset(boxes, first, second):
    (x0, y0), (x1, y1) = centroid(boxes, first), centroid(boxes, second)
    return ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5


# Vertical axis of a matched pair, through the mean of its two centroids
def axis(boxes, first, second):
    return (centroid(boxes, first)[0] + centroid(boxes, second)[0]) / 2


# Distance from one switch's centroid to the other's mirror image about the axis, in um
def mirror_offset(boxes, first, second, line):
    (x0, y0), (x1, y1) = centroid(boxes, first), centroid(boxes, second)
    return ((x0 + x1 - 2 * line) ** 2 + (y1 - y0) ** 2) ** 0.5


# Choppers: name, switch prefix and the matched pair whose axis they share
# Each chopper's straight pair (pp, nn) and crossed pair (pn, np) must be mirror images
# about that axis, so both sides of the amplifier see the same switch in either state.
CHOPPERS = [
    ("input chopper", "gate", ("inp", "inn")),
    ("folding-node chopper", "fold", ("sinkp_bias", "sinkn_bias")),
    ("source chopper", "top", ("topp", "topn")),
]


def chopper_pairs(prefix):
    return [("straight", f"{prefix}pp", f"{prefix}nn"), ("crossed", f"{prefix}pn", f"{prefix}np")]

# Switches on the summing nodes and DAC plates, in the row under the array
nmos_sample = [
    ("vcmia", "vcmi", "topa", "p1", "vcmi"),
    ("vcmib", "vcmi", "topb", "p1", "vcmi"),
    ("suma", "sum", "topa", "p2", "suma"),
    ("sumb", "sum", "topb", "p2", "sumb"),
]

# The input chopper sits beside the summing-node switches, straight over the quad's axis, so
# the summing nodes stay in the channel under the array and only the pair's gates run down.
gate_chopper = chopper("gate", "chop_gate", ("amp_gatep", "amp_gaten"), ("sumb", "suma"), "chopb", "chop")
MIRRORED = {name for switches in (gate_chopper, fold_chopper, source_chopper) for name, *_ in switches[2:]}

nmos_switch = [
    ("refn1", "refn", "dac1n", "p1", "vrefn"),
    ("refn2", "refn", "dac2p", "p1", "vrefn"),
    ("dpos1p", "dac", "dac1p", "dpos", "suma"),
    ("dneg1p", "dac", "dac1p", "dneg", "sumb"),
    ("dpos1n", "dac", "dac1n", "dpos", "sumb"),
    ("dneg1n", "dac", "dac1n", "dneg", "suma"),
    ("dpos2n", "dac", "dac2n", "dpos", "suma"),
    ("dneg2n", "dac", "dac2n", "dneg", "sumb"),
    ("dpos2p", "dac", "dac2p", "dpos", "sumb"),
    ("dneg2p", "dac", "dac2p", "dneg", "suma"),
]

nmos_lvt = [
    ("shortn", "short_n", "outp", "rst", "outn"),
    ("holdn", "hold_n", "hold", "rst", "cmfb"),
]
for side in ("p", "n"):
    nmos_lvt += [
        (f"nvocm{side}", "cmfb_n", f"amp_charge{side}", "p2", "vocm"),
        (f"nvbn{side}", "cmfb_n", f"amp_discharge{side}", "p2", "vbn"),
        (f"nout{side}", "cmfb_n", f"amp_charge{side}", "p1", f"out{side}"),
        (f"ncmfb{side}", "cmfb_n", f"amp_discharge{side}", "p1", "cmfb"),
    ]

nmos_switch += [
    ("returnvcmia", "return", "returna", "p1", "vcmi"),
    ("returnvcmib", "return", "returnb", "p1", "vcmi"),
    ("returnsuma", "return", "returna", "p2", "suma"),
    ("returnsumb", "return", "returnb", "p2", "sumb"),
    ("cleara", "clear", "suma", "rst", "vcmi"),
    ("clearb", "clear", "sumb", "rst", "vcmi"),
]
# Each vrefp switch has a well of its own, which keeps the other's gate strap from its plate
pmos_switch = [
    ("refp1", "refp", "dac1p", "p1b", "vrefp"),
    ("refp2", "refp", "dac2n", "p1b", "vrefp"),
]

nmos_small = [("resetn", "reset_n", "rstb", "rst", "vss")]
for switch in SWITCHES:
    nmos_small += bootswitch_n(*switch)

boost_mims = [(f"{name}_boost", "boost", f"{name}_top", f"{name}_bottom") for name, *_ in SWITCHES]
cmfb_mims = [("sensep", "sense", "outp", "cmfb"), ("sensen", "sense", "outn", "cmfb"),
             ("switchedp", "switched", "amp_chargep", "amp_dischargep"),
             ("switchedn", "switched", "amp_chargen", "amp_dischargen")]

# Rows from the bottom: kind, body, low threshold, devices
# Capacitors sit at the ends of the rows that hold their devices.
ROWS = [
    [("n", "vss", False, nmos_main), ("n", "vss", True, nmos_lvt), ("mim", None, False, boost_mims)],
    [("p", "amp_tail", True, quad_bottom), ("p", "vdd", True, pmos_lvt), ("p", "outp", True, pmos_bleed),
     ("p", "vdd", False, pmos_release)]
    + [("p", f"{name}_top", False, bootswitch_top(name)) for name, *_ in SWITCHES]
    + [("n", "vss", False, nmos_small)],
    [("p", "amp_tail", True, quad_top), ("p", "vdd", False, pmos_vdd), ("mim", None, False, cmfb_mims)],
    [("n", "vss", False, nmos_sample), ("n", "vss", False, gate_chopper), ("n", "vss", False, nmos_switch)]
    + [("p", "vdd", False, [device]) for device in pmos_switch],
]

# First switch of each chopper, with its prefix and the matched pair whose axis it takes
ON_AXIS = {f"{prefix}pp": (prefix, pair) for _, prefix, pair in CHOPPERS}


# Distance from a chopper's centre to its matched pair's axis, with the group drawn into a scratch cell
def axis_gap(prefix, pair, x, lead, *drawing):
    global top
    kept, count = top, len(gates)
    top = layout.create_cell("probe")
    group(x, *drawing, lead=lead)
    switches = [centroid(gates, f"{prefix}{kind}")[0] for kind in ("pp", "pn", "np", "nn")]
    gap = axis(gates, *pair) - sum(switches) / 4
    del gates[count:]
    layout.delete_cell(top.cell_index())
    top = kept
    return gap


# Space before a chopper's first switch that puts its centre on its matched pair's axis
# The gap is linear in the lead: with the pair elsewhere it closes by the lead, and with the
# pair's second halves after the chopper by half of it.
def lead_on_axis(x, *drawing):
    devices = drawing[4]
    names = [name for name, *_ in devices if name in ON_AXIS]
    if not names:
        return {}
    first = names[0]
    prefix, pair = ON_AXIS[first]
    gap = axis_gap(prefix, pair, x, {}, *drawing)
    slope = gap - axis_gap(prefix, pair, x, {first: 1.0}, *drawing)
    lead = round(gap / slope / GRID) * GRID
    if lead < 0:
        raise ValueError(f"the {prefix} chopper lies {-gap:.3f} um past its axis and cannot reach it")
    return {first: lead}


# Rows that hold the amplifier's sinks, cascodes, sources and upper quad half
AMPLIFIER_ROWS = (0, 2)

# Array of MIM units: columns left to right, rows bottom to top, plate and bottom nets
UNITS = {
    "A": ("suma", "outp"), "B": ("sumb", "outn"), "S": ("topa", "bottoma"), "T": ("topb", "bottomb"),
    "a": ("sumb", "outn"), "b": ("suma", "outp"), "s": ("topb", "bottomb"), "t": ("topa", "bottoma"),
    "1": ("dac1p", "dac1n"), "2": ("dac2p", "dac2n"), "r": ("returna", "vss"), "q": ("returnb", "vss"),
}
# Left half by rows from the bottom, the right half is the left one turned by 180 degrees with a and b swapped
LEFT_HALF = ["SBA", "TAB", "BAT", "ABS"]
CENTRE = "r12q"


def array_plan():
    plan = {}
    for row, text in enumerate(LEFT_HALF):
        for column, letter in enumerate(text):
            plan[(column, row)] = letter
            plan[(6 - column, 3 - row)] = letter.swapcase()
    for row, letter in enumerate(CENTRE):
        plan[(3, row)] = letter
    return plan


# Which gap each plate goes to: 0 is the left gap of the column, 1 the right one
def plate_sides(column, letter):
    if column < 3 or letter in "1r":
        return 0, 1
    return 1, 0


pins_by_channel = []
channel_tracks = []
row_mims = []
y = 0.0

# Nets whose coupling to each other slows the differential settling
PARTNER = {"suma": "sumb", "sumb": "suma", "outp": "outn", "outn": "outp", "topa": "topb", "topb": "topa",
           "amp_foldp": "amp_foldn", "amp_foldn": "amp_foldp", "amp_topp": "amp_topn", "amp_topn": "amp_topp",
           "amp_lowp": "amp_lown", "amp_lown": "amp_lowp", "amp_highp": "amp_highn", "amp_highn": "amp_highp",
           "amp_gatep": "amp_gaten", "amp_gaten": "amp_gatep"}

# The pair's gates change summing node at every chop edge, so a differential kick that is
# still on the gates or summing nodes at that edge moves to the other side each cycle and
# adds up to an offset. The gate tracks get an empty track on each side and their trunks
# keep the wider spacing. Under the array vcmi, which holds still, lies between sumb and the
# clocks, because p1 falls just before the chop edge: sumb beside p1 took 4 fF more of p1
# than suma did, which gave about 0.2 % of full scale of offset. rst closes the gates' group.
GUARDED = {"amp_gatep", "amp_gaten"}
QUIET = ["vcmi", "rst"]


# Track order of a channel, None for an empty track
# Each summing node sits beside its own output, whose coupling only adds to Ci, and two
# empty tracks keep the a side from the b side. The DAC plates take the highest tracks,
# far from both summing nodes, so that they couple to them alike.
# The plates precharged to vrefp swing about 0.95 V onto a summing node and those at vrefn
# hardly move, so every stray on the vrefp pair counts. That pair shares the top two tracks,
# because both plates go to the same summing node. Two empty tracks and vss keep it from
# the vrefn pair, whose coupling across the DAC counts twice, and vrefn keeps that pair
# from the clocks. Partner nets among the other tracks get an empty track between them.
FIRST = ["suma", "outp", "topa"]
SECOND = ["topb", "outn", "sumb"]
LAST = ["vrefn", "dac1n", "dac2p", "vss", None, None, "dac1p", "dac2n"]
DAC_PLATES = {"dac1p", "dac1n", "dac2p", "dac2n"}

# The shorted bottom plates of Cs move by -x/2 and +x/2 in phase 2, while each DAC plate sits on
# the summing node that the decision picks, so what they couple onto a DAC plate follows input
# times decision, and only the coupling that each bottom plate has alike to both decisions'
# plates cancels. Under the array the bottom plates therefore take the middle of the two tracks
# between the a and b groups, beside their own top plates and far from the DAC tracks, which
# their trunks cross alike, and their former tracks stay empty, so the return trunks keep
# their distance from the DAC plates.
BOTTOMS = ["bottoma", "bottomb"]


def channel_order(pins, extra=()):
    nets = []
    for _, _, net in sorted(pins):
        if net not in nets:
            nets.append(net)
    nets += [net for net in extra if net not in nets]
    first = [net for net in FIRST if net in nets]
    second = [net for net in SECOND if net in nets]
    last = [net for net in LAST if net is None or net in nets] if DAC_PLATES & set(nets) else []
    middle = [net for net in nets if net not in first + second + last]
    if "sumb" in second:
        guarded = [net for net in middle if net in GUARDED]
        quiet = [net for net in QUIET if net in middle]
        middle = quiet[:1] + guarded + quiet[1:] + [net for net in middle if net not in guarded + quiet]
    blanks = [None, None] if first and second else []
    if last and first and second and set(BOTTOMS) <= set(middle):
        middle = [None if net in BOTTOMS else net for net in middle]
        blanks = [BOTTOMS[0], None, BOTTOMS[1]]
    spaced = []
    for net in middle:
        if spaced and net is not None and PARTNER.get(spaced[-1]) == net:
            spaced.append(None)
        spaced.append(net)
    order = []
    for net in first + blanks + second + spaced + last:
        if order and None not in (order[-1], net) and GUARDED & {order[-1], net}:
            order.append(None)
        order.append(net)
    return order


def channel_height(order):
    return 0.5 + len(order) * TRACK + 0.5


plan = array_plan()
array_nets = {net for letter in plan.values() for net in UNITS[letter]}
channel_orders = []

# Draw the transistor rows
for number, row in enumerate(ROWS):
    row_width = max(finger_width(size) for kind, _, _, devices in row if kind != "mim" for _, size, *_ in devices)
    x = 0.0
    row_pins = []
    for kind, body, lvt, devices in row:
        if kind == "mim":
            continue
        drawing = (y, kind, body, lvt, devices, row_width, number in AMPLIFIER_ROWS)
        x, pins, tap_high = group(x, *drawing, lead=lead_on_axis(x, *drawing))
        row_pins += pins
        x += 3.0
    # capacitors just under the row's channel
    for kind, _, _, devices in row:
        if kind != "mim":
            continue
        for name, size, plate, bottom in devices:
            left = x
            x, pins = mim(x, tap_high - MIM[size][1] - 4.0, MIM[size], plate, bottom)
            row_pins += pins
            row_mims.append((left - 1.5, x + 1.5))
            x += 3.0
    base = tap_high + 0.8
    pins_by_channel.append(row_pins)
    channel_tracks.append(base)
    # the channel under the array collects every array net
    extra = sorted(array_nets) if row is ROWS[-1] else ()
    channel_orders.append(channel_order(row_pins, extra))
    y = base + channel_height(channel_orders[-1]) + 1.5

# Report the matched groups and the choppers from the drawn fingers
offsets = {}
for group_name, first, second, pattern in MATCHED:
    offsets[group_name] = centroid_offset(gates, first, second)
    print(f"{group_name}: {first} and {second}, {pattern}, centroids {offsets[group_name]:.3f} um apart")

chopper_offsets = {}
for chopper_name, prefix, pair in CHOPPERS:
    line = axis(gates, *pair)
    for kind, first, second in chopper_pairs(prefix):
        chopper_offsets[(chopper_name, kind)] = mirror_offset(gates, first, second, line)
        print(f"{chopper_name}, {kind} pair: {first} and {second} mirrored about the {pair[0]} and {pair[1]} axis "
              f"at x = {line:.3f} um, {chopper_offsets[(chopper_name, kind)]:.3f} um off")

# Draw the capacitor array
unit_width, unit_length = MIM["unit"]
plate_width = unit_width + 1.0


DAC_MARGIN = 0.15


# Top plate of a unit as left, low, right, high, from the unit's corner
# The smaller DAC plate is centred to the 5 nm grid.
def plate_box(letter, x, y):
    width, length = MIM["dac"] if letter in ("1", "2") else MIM["unit"]
    left = x + 0.5 + math.floor((unit_width - width) / 2 / GRID + 1e-6) * GRID
    low = y + 0.5 + math.floor((unit_length - length) / 2 / GRID + 1e-6) * GRID
    return left, low, left + width, low + length


# Bottom plate pad of a unit
# A DAC unit's pad keeps a narrow margin round its plate, which cuts the fringe across
# the unit and the pad's coupling to the substrate and to its neighbours.
def pad_box(letter, x, y):
    if letter not in ("1", "2"):
        return x, y, x + plate_width, y + unit_length + 1.0
    left, low, right, high = plate_box(letter, x, y)
    return left - DAC_MARGIN, low - DAC_MARGIN, right + DAC_MARGIN, high + DAC_MARGIN


# A grounded bottom plate is tied to the dummy beside it instead of running a trunk
# down its gap, and its slot is kept empty, so the gap keeps its width and the DAC
# plate trunks lose a grounded neighbour.
requests = {gap: [] for gap in range(8)}
for (column, row), letter in plan.items():
    plate, bottom = UNITS[letter]
    top_side, bottom_side = plate_sides(column, letter)
    requests[column + top_side].append(("met4", 1 - top_side, row, plate, (column, row)))
    if bottom == "vss":
        requests[column + bottom_side].append(("met3", 1 - bottom_side, row, None, ("empty", column)))
    else:
        requests[column + bottom_side].append(("met3", 1 - bottom_side, row, bottom, (column, row)))


# Grounded met4 trunk between a return capacitor's trunk and a DAC plate's
# The DAC plates swing every cycle and each return capacitor hands its coupled charge
# to one summing node, so neither return capacitor may run beside a DAC plate.
SHIELDED = {"returna", "returnb"}


def shielded(items):
    out = []
    for item in items:
        if out and {out[-1][3], item[3]} & SHIELDED and {out[-1][3], item[3]} & DAC_PLATES:
            shorter = min(out[-1], item, key=lambda entry: trunk_top(entry[0], entry[2], entry[3]))
            out.append(("met4", item[1], shorter[2], "vss", ("shield", shorter[0], shorter[3])))
        out.append(item)
    return out


# Height of a unit's tab in the gap above the row's base
# DAC plates leave low on either metal to keep their trunks short.
def tab_height(metal, net=None):
    return 3.0 if metal == "met3" or net in DAC_PLATES else unit_length - 2.0


def trunk_top(metal, row, net=None):
    return row * (unit_length + 2.0) + tab_height(metal, net) + 0.3


# Order of a gap side's trunks, lowest row nearest its unit
# A met4 DAC plate trunk goes outside the next row's met3 one, which its tab crosses on
# another metal, so the grounded shield beside the pair meets the met3 trunk only.
def side_order(items):
    chosen = sorted(items, key=lambda item: item[2])
    for index in range(len(chosen) - 1):
        first, second = chosen[index], chosen[index + 1]
        if (first[3] in DAC_PLATES and second[3] in DAC_PLATES and first[0] == "met4" and second[0] == "met3"
                and second[2] == first[2] + 1):
            chosen[index], chosen[index + 1] = second, first
    return chosen


# Grounded met3 trunk inside a gap side whose bottom plates face DAC plate trunks across the gap
# It is as high as the side's trunks, so it also keeps the outputs from the DAC plates.
def bottoms_shielded(chosen, facing):
    if not set(BOTTOMS) & {item[3] for item in chosen} or not DAC_PLATES & facing:
        return chosen
    row = max(item[2] for item in chosen)
    return chosen + [("met3", chosen[0][1], row, "vss", ("shield", "met3", None))]


# Slot positions of each side of a gap
# A slot is left empty between the trunks of partner nets, which would otherwise
# run side by side for up to four unit rows.
def gap_slots(items):
    sides = []
    for side in (0, 1):
        facing = {item[3] for item in items if item[1] != side}
        chosen = bottoms_shielded(shielded(side_order([item for item in items if item[1] == side])), facing)
        placed, position = [], 0
        for index, item in enumerate(chosen):
            if index and item[3] is not None and PARTNER.get(chosen[index - 1][3]) == item[3]:
                position += 1
            placed.append((position, item))
            position += 1
        sides.append(placed)
    if not sides[0] or not sides[1]:
        count = sum(len(placed) and placed[-1][0] + 1 for placed in sides)
        return sides, 2.4 + max(count - 1, 0) * SLOT
    ends = [placed[-1][1][3] for placed in sides]
    meet = None not in ends and PARTNER.get(ends[0]) == ends[1]
    return sides, 2.4 + (sides[0][-1][0] + sides[1][-1][0] + 1 + meet) * SLOT


gap_layout = {gap: gap_slots(items) for gap, items in requests.items()}
gap_width = {gap: width for gap, (_, width) in gap_layout.items()}
column_x = {-1: 0.0}
for column in range(8):
    column_x[column] = column_x[column - 1] + plate_width + gap_width[column]
array_bottom = y + 2.5
row_y = {row: array_bottom + 2.0 + (row + 1) * (unit_length + 2.0) for row in range(-1, 5)}

# Place the slots of each gap from its two sides, lowest row nearest its unit
array_trunks = []
for gap, items in requests.items():
    left_edge = column_x[gap - 1] + plate_width
    right_edge = column_x[gap]
    for side, placed in enumerate(gap_layout[gap][0]):
        for index, (metal, _, row, net, unit) in placed:
            slot = left_edge + 1.2 + index * SLOT if side == 0 else right_edge - 1.2 - index * SLOT
            base = row_y[row]
            if unit[0] == "empty":
                continue
            if unit[0] == "shield":
                rect(metal, slot - 0.2, array_bottom, slot + 0.2, base + tab_height(unit[1], unit[2]) + 0.3)
                if metal == "met4":
                    square("via3", slot, array_bottom + 0.2, 0.2)
                array_trunks.append((slot, net))
                continue
            tab = base + tab_height(metal, net)
            unit_x = column_x[unit[0]]
            box = (pad_box if metal == "met3" else plate_box)(plan[unit], unit_x, base)
            if side == 0:
                rect(metal, box[2], tab - 0.3, slot + 0.2, tab + 0.3)
            else:
                rect(metal, slot - 0.2, tab - 0.3, box[0], tab + 0.3)
            rect(metal, slot - 0.2, array_bottom, slot + 0.2, tab + 0.3)
            if metal == "met4":
                square("via3", slot, array_bottom + 0.2, 0.2)
            array_trunks.append((slot, net))

# Draw every unit, the dummies with their plates shorted
for column in range(-1, 8):
    for row in range(-1, 5):
        unit_x, unit_y = column_x[column], row_y[row]
        letter = plan.get((column, row), "")
        rect("met3", *pad_box(letter, unit_x, unit_y))
        left, low, right, high = plate_box(letter, unit_x, unit_y)
        rect("capm", left, low, right, high)
        rect("met4", left, low, right, high)
        via_grid(left, low, right - left, high - low)
        if (column, row) in plan:
            continue
        rect("met4", unit_x + 0.05, unit_y + 2.0, unit_x + 0.5, unit_y + 3.0)
        square("via3", unit_x + 0.25, unit_y + 2.5, 0.2)

# Tie the grounded bottom plates to the dummies above and below the array
for (column, row), letter in plan.items():
    if UNITS[letter][1] != "vss":
        continue
    if row not in (0, 3):
        raise ValueError(f"grounded unit {letter} at row {row} has no dummy beside it")
    unit_x = column_x[column]
    low, high = (row_y[0] - 1.5, row_y[0] + 0.5) if row == 0 else (row_y[4] - 1.5, row_y[4] + 0.5)
    rect("met3", unit_x + 7.0, low, unit_x + plate_width - 7.0, high)

# Tie the dummy ring together and to vss
ring_left, ring_right = column_x[-1], column_x[7] + plate_width
for column in (-1, 7):
    for row in range(-1, 4):
        unit_x = column_x[column]
        rect("met3", unit_x, row_y[row] + unit_length, unit_x + plate_width, row_y[row + 1] + 0.5)
for column in range(-1, 7):
    rect("met3", column_x[column] + plate_width - 0.5, row_y[4] + 8.0, column_x[column + 1] + 0.5, row_y[4] + 10.0)
bar = row_y[-1] - 1.2
for column in range(-1, 8):
    unit_x = column_x[column]
    rect("met3", unit_x + 2.0, bar - 0.4, unit_x + 4.0, row_y[-1] + 0.5)
    square("via2", unit_x + 3.0, bar, 0.2)
rect("met2", ring_left + 2.0, bar - 0.3, ring_right, bar + 0.3)
for slot, net in array_trunks:
    if net == "vss":
        rect("met3", slot - 0.2, array_bottom, slot + 0.2, bar + 0.3)
        square("via2", slot, bar, 0.2)

# Allocate trunks of nets that span channels
# Every array trunk stops in the channel under the array, and an array net that also
# has pins lower down gets one trunk of its own through the rows. Partner nets keep
# their trunks PARTNER_GAP apart.
PARTNER_GAP = 4.0
SIDE = {"suma": "a", "outp": "a", "topa": "a", "sumb": "b", "outn": "b", "topb": "b"}
DAC = {"dac1p", "dac1n", "dac2p", "dac2n"}


# Least distance between two trunks through the rows
def spacing(net, other):
    if PARTNER.get(net) == other:
        return PARTNER_GAP
    if net in SIDE and SIDE.get(other) == SIDE[net]:
        return TRUNK
    if {net, other} & (set(SIDE) | DAC | GUARDED):
        return 3.0
    return TRUNK


top_channel = len(pins_by_channel) - 1
trunks = [(slot, net, array_bottom + 0.5) for slot, net in array_trunks]
used = [slot for slot, _ in array_trunks]
net_channels = {}
for index, pins in enumerate(pins_by_channel):
    for pin_x, _, net in pins:
        net_channels.setdefault(net, set()).add(index)
for net in array_nets:
    net_channels.setdefault(net, set()).add(top_channel)
layout_right = column_x[7] + plate_width
for net, channels in sorted(net_channels.items()):
    if len(channels) < 2:
        continue
    xs = [pin_x for index in channels for pin_x, _, pin_net in pins_by_channel[index] if pin_net == net]
    centre = sum(xs) / len(xs)
    candidates = [2.0 + step * TRUNK for step in range(int((layout_right - 4.0) / TRUNK))]
    candidates = [c for c in candidates if all(abs(c - u) > TRUNK for u in used)
                  and all(abs(c - u) >= spacing(net, other) for u, other, upper in trunks if upper is None)
                  and all(not left <= c <= right for left, right in row_mims)]
    slot = min(candidates, key=lambda c: abs(c - centre))
    used.append(slot)
    trunks.append((slot, net, None))

# Lay the channel tracks, straps and vias
track_y = {}
for index, pins in enumerate(pins_by_channel):
    for order, net in enumerate(channel_orders[index]):
        if net is not None:
            track_y[(index, net)] = channel_tracks[index] + 0.5 + order * TRACK
    # Every summing-node strap rises to the higher of the two summing-node tracks, so a
    # DAC strap beside it couples to suma and sumb over the same length.
    summing = [track_y[(index, net)] for net in ("suma", "sumb") if (index, net) in track_y]
    for pin_x, pin_y, net in pins:
        level = track_y[(index, net)]
        strap = max(summing) if net in ("suma", "sumb") else level
        rect("met1", pin_x - 0.16, pin_y, pin_x + 0.16, strap + 0.2)
        square("via1", pin_x, level, 0.15)

# Pick the channels each trunk reaches
served = {}
for slot, net, upper in trunks:
    if upper is None:
        served[(slot, net)] = sorted(index for index, track_net in track_y if track_net == net)
    else:
        served[(slot, net)] = [top_channel]


def reached(index, net):
    return [slot for slot, trunk_net, _ in trunks if trunk_net == net and index in served[(slot, net)]]


for (index, net), level in track_y.items():
    xs = [pin_x for pin_x, _, pin_net in pins_by_channel[index] if pin_net == net]
    xs += reached(index, net)
    rect("met2", min(xs) - 0.3, level - 0.15, max(xs) + 0.3, level + 0.15)

for slot, net, upper in trunks:
    levels = [track_y[(index, net)] for index in served[(slot, net)]]
    if not levels:
        continue
    low = min(levels) - 0.25
    high = upper if upper is not None else max(levels) + 0.25
    rect("met3", slot - 0.2, low, slot + 0.2, high)
    for level in levels:
        square("via2", slot, level, 0.2)

# Label the ports on their tracks
PORTS = ("vinp vinn outp outn vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d "
         "p1b p1db p2b p2db chop chopb dpos dneg rst vdd vss").split()
for port in PORTS:
    index, level = min((index, level) for (index, net), level in track_y.items() if net == port)
    xs = [pin_x for pin_x, _, pin_net in pins_by_channel[index] if pin_net == port]
    xs += reached(index, port)
    top.shapes(layer["met2_label"]).insert(db.Text(port, db.Trans(db.Point(nm(min(xs)), nm(level)))))

box = top.bbox()
print(f"integrator1: {box.width() / 1000:.1f} um x {box.height() / 1000:.1f} um")
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds")
