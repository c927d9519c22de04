"""Layout of yelenv_core for SKY130, drawn with gdstk."""
import math
import sys
import types

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "polyres": (66, 13), "rpm": (86, 20),
}
PIN = 16
LABEL = 5
GRID = 0.005
METALS = ["li", "met1", "met2", "met3", "met4"]

# Device sizes, as in the schematics

# passives
RM_LENGTH = 432             # XRM body, w = 0.35
RM_LEGS = 12
CM_UNITS = 3                # XCM1.., w = l = CM_SIDE each
CM_SIDE = 27
CC_SIDE = 44.7              # XCC

# envelope detector
DETECTOR_FINGER = 5.0       # M1 and M2, two fingers each
DETECTOR_L = 0.5
MIRROR_FINGER = 5.0         # every finger of M3, XMR and XMP
MIRROR_L = 0.5
M3_UNITS = 10
M3_FINGERS = 3
COPY_FINGERS = 5            # XMP
SHORT_W = 6.0               # XTN and XTP
SHORT_FINGERS = 2
SHORT_L = 0.15
DETECTOR_INVERTER_N_W = 0.42
DETECTOR_INVERTER_P_W = 0.84
DETECTOR_LOGIC_L = 0.15

# error amplifier
AMP_PAIR_UNITS = 4          # units of each input device, ABBA
AMP_PAIR_FINGERS = 4
AMP_PAIR_FINGER = 12.5
AMP_PAIR_L = 0.5
AMP_TAIL_FINGER = 4.0       # XMT has one finger, XMB BOOST_FINGERS
AMP_TAIL_L = 0.5
BOOST_FINGERS = 7
SWITCH_W = 2.0              # XMTS and XMBS
AMP_LOAD_W = 2.0            # XN1 and XN2
AMP_LOAD_L = 4.0
OFF_CLAMP_W = 0.42          # XNC and XMNC

# reference
NB_FINGER = 5.0             # XMN
NB_FINGERS = 2
NB_L = 2.0
NBS_SWITCH_W = 1.0          # XMPS

# comparator
COMPARATOR_PAIR_FINGER = 2.0  # XM1 and XM2, two fingers each, side by side
COMPARATOR_PAIR_L = 1.0
COMPARATOR_TAIL_UNITS = 10
COMPARATOR_TAIL_W = 10.0
COMPARATOR_TAIL_L = 2.0
TAIL_SWITCH_W = 1.0         # XMTS
COMPARATOR_LOAD_W = 0.5
COMPARATOR_LOAD_L = 3.5
DIODE_UNITS = 4             # load units per side
CROSS_UNITS = 5
HYSTERESIS_UNITS = 2
OUTPUT_UNITS = 4            # XMOL and XMOR, fingers of OUTPUT_W x OUTPUT_L each
OUTPUT_W = 0.5
OUTPUT_L = 3.5
GATE_SWITCH_W = 0.42
COMPARATOR_CLAMP_W = 1.0
OUTPUT_MIRROR_W = 2.0
OUTPUT_MIRROR_L = 4.0
COMPARATOR_INVERTER_N_W = 0.42
COMPARATOR_INVERTER_P_W = 0.84
COMPARATOR_LOGIC_L = 0.15

# trim DAC
BITS = 5
UNIT_W = 1.65
UNIT_L = 4.0
# Eight rows of four: a row of eight units at L = 4 would be wider than the load rows.
ARRAY_ROWS = 8              # ARRAY_ROWS * ARRAY_COLUMNS == 2 ** BITS, half-LSB unit included
ARRAY_COLUMNS = 4
STEER_W = 0.42
STEER_L = 0.5


# Drawing helpers

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def wire(cell, layer, points, width):
    half = width / 2
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        rect(cell, layer, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)


def label(cell, text, layer, x, y):
    number = LAYERS[layer][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL))


class Device:
    def __init__(self, cell, size, pins):
        self.cell = cell
        self.size = (snap(size[0]), snap(size[1]))
        self.pins = pins


_devices = {}


def _cached(name, draw):
    if name not in _devices:
        cell = gdstk.Cell(name)
        size, pins = draw(cell)
        _devices[name] = Device(cell, size, pins)
    return _devices[name]


def _name(*parts):
    return "_".join(str(part) for part in parts).replace(".", "p")


def _row(start, stop, size, pitch):
    """Cuts of one size at one pitch, centred in [start, stop]; at least one."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop - (count - 1) * pitch - size) / 2)
    return [snap(first + i * pitch) for i in range(count)]


# Transistors

SD = 0.29                   # source/drain strip between gates
BARE_BAR = (0.075, 0.225)   # a bar without contacts: its bottom and top above the diffusion


def mos(kind, w, l, fingers=1, contacts=True, split=False):
    """Without contacts, the fingers' poly bar has no contact of its own: whoever places the device
    draws one where its net leaves (gate_contact), and pins["g"] is the poly bar. Split, each finger
    is a device of its own with its own gate contact, pins["g0"].., sharing the strips between them."""
    name = _name(kind, "w", w, "l", l, "f", fingers) + ("" if contacts else "_bare") + ("_split" if split else "")
    device = _cached(name, lambda cell: _draw_mos(cell, kind, w, l, fingers, contacts, split))
    device.contacts = contacts
    return device


def _draw_mos(cell, kind, w, l, fingers, contacts=True, split=False):
    pfet = kind == "pfet"
    edge = 0.2 if pfet else 0.135
    pitch = l + SD
    length = fingers * pitch + SD
    x0, y0 = edge, 0.235
    x1, y1 = x0 + length, y0 + w
    rect(cell, "diff", x0, y0, x1, y1)

    # gate contacts in one row, licon.9 keeps them 0.11 clear of psdm
    contact = y1 + (0.235 if pfet else 0.19)
    centres = [x0 + SD + i * pitch + l / 2 for i in range(fingers)]
    # A bare bar is a thin strip 0.075 clear of the diffusion (poly.4); gate_contact adds a tab.
    top = contact + 0.25 if contacts else y1 + BARE_BAR[1]
    for x in centres:
        rect(cell, "poly", x - l / 2, y0 - 0.13, x + l / 2, top)
        if contacts:
            rect(cell, "licon", x - 0.085, contact, x + 0.085, contact + 0.17)
            rect(cell, "mcon", x - 0.085, contact, x + 0.085, contact + 0.17)
    bar = (snap(min(centres[0] - l / 2, centres[0] - 0.135)), snap(contact - 0.08 if contacts else y1 + BARE_BAR[0]),
           snap(max(centres[-1] + l / 2, centres[-1] + 0.135)), snap(top))
    if split:
        # each finger keeps its own head, contact and pad, as a single-finger device has; li pads
        # 0.5 wide at the finger pitch need l of 0.38 or more
        assert contacts and l >= 0.38
        pins = {}
        for i, x in enumerate(centres):
            rect(cell, "npc", x - 0.185, contact - 0.1, x + 0.185, contact + 0.27)
            rect(cell, "li", x - 0.25, contact, x + 0.25, contact + 0.17)
            pins[f"g{i}"] = (snap(x - 0.23), snap(contact - 0.03), snap(x + 0.23), snap(contact + 0.2))
            rect(cell, "met1", *pins[f"g{i}"])
        pins["g"] = (pins["g0"][0], pins["g0"][1], pins[f"g{fingers - 1}"][2], pins["g0"][3])
    elif contacts:
        rect(cell, "poly", *bar)
        rect(cell, "npc", centres[0] - 0.185, contact - 0.1, centres[-1] + 0.185, contact + 0.27)
        reach = 0.25 if fingers == 1 else 0.165
        rect(cell, "li", centres[0] - reach, contact, centres[-1] + reach, contact + 0.17)
        reach = 0.23 if fingers == 1 else 0.145
        pins = {"g": (snap(centres[0] - reach), snap(contact - 0.03), snap(centres[-1] + reach), snap(contact + 0.2))}
        rect(cell, "met1", *pins["g"])
    else:
        rect(cell, "poly", *bar)
        pins = {"g": bar, "gc": (bar[0], snap(contact), bar[2], snap(contact + 0.17)), "gb": bar}

    # source/drain strips, li held 0.17 below the gate li
    licons = _row(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    li_top = licons[-1] + 0.25
    li_bottom = min(licons[0] - 0.08, li_top - 0.35)
    mcons = _row(max(li_bottom, y0 + 0.06), min(li_top, y1 - 0.06), 0.17, 0.36)
    for i in range(fingers + 1):
        x = x0 + i * pitch + SD / 2
        for y in licons:
            rect(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
        rect(cell, "li", x - 0.085, li_bottom, x + 0.085, li_top)
        for y in mcons:
            rect(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
        pins[f"sd{i}"] = (snap(x - 0.115), snap(y0), snap(x + 0.115), snap(y1))
        rect(cell, "met1", *pins[f"sd{i}"])

    # implants and well fill the box, so devices of one kind can abut
    # Poly stays 0.105 inside the box at both ends, so stacked rows keep poly.2.
    width = length + 2 * edge
    height = contact + 0.355
    if pfet:
        rect(cell, "nwell", 0, 0, width, height)
        rect(cell, "psdm", 0, 0, width, y1 + 0.125)
    else:
        rect(cell, "nsdm", 0, 0, width, height)
    return (width, height), pins


def nfet(w, l, fingers=1, contacts=True, split=False):
    return mos("nfet", w, l, fingers, contacts, split)


def pfet(w, l, fingers=1, contacts=True, split=False):
    return mos("pfet", w, l, fingers, contacts, split)


def gate_contact(cell, band, x, bar):
    """A contact from a bare poly bar to a met1 pad at x, on a poly tab out of the bar; band is the
    licon row, bar the poly bar (both placed, so either may lie above the other). Returns the pad."""
    y0, y1 = band[1], band[3]
    rect(cell, "poly", x - 0.165, min(y0 - 0.08, bar[1]), x + 0.165, max(y1 + 0.08, bar[3]))
    rect(cell, "licon", x - 0.085, y0, x + 0.085, y1)
    rect(cell, "mcon", x - 0.085, y0, x + 0.085, y1)
    rect(cell, "npc", x - 0.185, y0 - 0.1, x + 0.185, y1 + 0.1)
    rect(cell, "li", x - 0.25, y0, x + 0.25, y1)
    pad = (snap(x - 0.23), snap(y0 - 0.03), snap(x + 0.23), snap(y1 + 0.03))
    rect(cell, "met1", *pad)
    return pad


def box(pin):
    x0, y0, x1, y1 = pin
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# Taps

def tap_row(kind, length):
    return _cached(_name("tap", kind, length), lambda cell: _draw_tap(cell, kind, length))


def _draw_tap(cell, kind, length):
    edge = 0.215 if kind == "n" else 0.135  # nwell.1 wants the n row 0.84 tall
    x0, x1 = edge, length - edge
    y0, y1 = edge, edge + 0.41
    rect(cell, "tap", x0, y0, x1, y1)
    licons = _row(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for x in licons:
        rect(cell, "licon", x, y0 + 0.12, x + 0.17, y0 + 0.29)
    rect(cell, "li", licons[0] - 0.08, y0 + 0.12, licons[-1] + 0.25, y0 + 0.29)
    for x in _row(max(licons[0] - 0.08, x0 + 0.06), min(licons[-1] + 0.25, x1 - 0.06), 0.17, 0.36):
        rect(cell, "mcon", x, y0 + 0.12, x + 0.17, y0 + 0.29)
    pins = {"rail": (snap(x0), snap(y0), snap(x1), snap(y1))}
    rect(cell, "met1", *pins["rail"])
    height = y1 + edge
    if kind == "n":
        rect(cell, "nwell", 0, 0, length, height)
    rect(cell, "nsdm" if kind == "n" else "psdm", 0, 0, length, height)
    return (length, height), pins


# res_high_po leg

RES_HEAD = 2.08             # licon 2.0 long from the body, poly 0.08 past it


def res_leg(w, l):
    return _cached(_name("res", "w", w, "l", l), lambda cell: _draw_res(cell, w, l))


def _draw_res(cell, w, l):
    width = snap(w + 0.92)
    centre = width / 2
    bottom = 0.2
    body = bottom + RES_HEAD
    top = body + l + RES_HEAD
    rect(cell, "poly", centre - w / 2, bottom, centre + w / 2, top)
    rect(cell, "polyres", centre - w / 2, body, centre + w / 2, body + l)
    rect(cell, "psdm", centre - w / 2 - 0.11, bottom - 0.11, centre + w / 2 + 0.11, top + 0.11)
    rect(cell, "npc", centre - w / 2 - 0.095, bottom - 0.095, centre + w / 2 + 0.095, top + 0.095)
    rect(cell, "rpm", 0, 0, width, top + 0.2)
    pins = {}
    for name, middle in (("a", body - 1.0), ("b", body + l + 1.0)):
        rect(cell, "licon", centre - w / 2 + 0.08, middle - 1.0, centre + w / 2 - 0.08, middle + 1.0)
        rect(cell, "li", centre - w / 2, middle - 1.08, centre + w / 2, middle + 1.08)
        for y in _row(middle - 1.0, middle + 1.0, 0.17, 0.36):
            rect(cell, "mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        pins[name] = (snap(centre - 0.145), snap(middle - 1.045), snap(centre + 0.145), snap(middle + 1.045))
        rect(cell, "met1", *pins[name])
    return (width, top + 0.2), pins


# cap_mim_m3_1

MIM_FOOT = 2.2              # bottom plate reaches past capm on the bottom side for its via2 row
MIM_HEAD = 2.6              # top plate lead and its met3 island above capm


def mim(w, l):
    return _cached(_name("mim", "w", w, "l", l), lambda cell: _draw_mim(cell, w, l))


def _draw_mim(cell, w, l):
    x0, y0 = 0.2, MIM_FOOT
    x1, y1 = x0 + w, y0 + l
    rect(cell, "capm", x0, y0, x1, y1)
    rect(cell, "met3", 0, 0, x1 + 0.2, y1 + 0.2)
    rect(cell, "met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    middle_x, middle_y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    span = min(1.0, min(w, l) / 2 - 0.4)
    for x in _row(middle_x - span, middle_x + span, 0.2, 0.4):
        for y in _row(middle_y - span, middle_y + span, 0.2, 0.4):
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)

    # bottom plate to met2 below capm
    for x in _row(x0 + 0.1, x1 - 0.1, 0.2, 1.0):
        rect(cell, "via2", x, y0 - 1.8, x + 0.2, y0 - 1.6)
    pins = {"bot": (snap(x0), snap(y0 - 1.885), snap(x1), snap(y0 - 1.515))}
    rect(cell, "met2", *pins["bot"])

    # top plate to a met3 island 1.4 clear of the bottom plate, then to met2
    rect(cell, "met4", middle_x - 0.5, y1 - 0.5, middle_x + 0.5, y1 + MIM_HEAD)
    island = y1 + 1.6
    rect(cell, "met3", middle_x - 0.5, island, middle_x + 0.5, y1 + MIM_HEAD)
    centre = island + 0.5
    rect(cell, "via3", middle_x - 0.1, centre - 0.1, middle_x + 0.1, centre + 0.1)
    rect(cell, "via2", middle_x - 0.1, centre - 0.1, middle_x + 0.1, centre + 0.1)
    pins["top"] = (snap(middle_x - 0.3), snap(centre - 0.3), snap(middle_x + 0.3), snap(centre + 0.3))
    rect(cell, "met2", *pins["top"])
    return (x1 + 0.2, y1 + MIM_HEAD), pins


# Placement and vias

def _moved(box, x, y, rotation, x_reflection):
    cos, sin = round(math.cos(rotation)), round(math.sin(rotation))
    points = []
    for px, py in ((box[0], box[1]), (box[2], box[3])):
        if x_reflection:
            py = -py
        points.append((px * cos - py * sin + x, px * sin + py * cos + y))
    (ax, ay), (bx, by) = points
    return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))


def place(parent, device, x, y, rotation=0, x_reflection=False):
    """Rotation in radians, a multiple of pi/2, applied after the reflection as in gdstk."""
    parent.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))
    pins = {}
    for name, value in device.pins.items():
        if isinstance(value[0], (int, float)):
            pins[name] = _moved(value, x, y, rotation, x_reflection)
        else:
            pins[name] = [_moved(box, x, y, rotation, x_reflection) for box in value]
    return pins


# cut, size, and the pad (width, height) it needs on the metal below and above
_CUTS = {
    "li": ("mcon", 0.17, (0.17, 0.35), (0.26, 0.33)),
    "met1": ("via", 0.15, (0.26, 0.33), (0.26, 0.33)),
    "met2": ("via2", 0.2, (0.28, 0.37), (0.5, 0.5)),
    "met3": ("via3", 0.2, (0.5, 0.5), (0.5, 0.5)),
}


def via(cell, x, y, bottom, top):
    """Pads are taller than wide, so vias on neighbouring strips can sit side by side."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {layer: (0.0, 0.0) for layer in layers}
    for lower, upper in zip(layers, layers[1:]):
        cut, size, below, above = _CUTS[lower]
        half = size / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        pads[lower] = tuple(map(max, pads[lower], below))
        pads[upper] = tuple(map(max, pads[upper], above))
    for layer, (width, height) in pads.items():
        rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# Passives

MIM_GAP = 1.2               # between bottom plates (capm.2b)


def centre(box):
    return (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))


def draw_rm():
    """Straight legs side by side, joined in met1 at alternate ends; both ends at the bottom."""
    leg = res_leg(0.35, snap(RM_LENGTH / RM_LEGS))
    cell = gdstk.Cell("rm")
    heads = [place(cell, leg, i * leg.size[0], 0) for i in range(RM_LEGS)]
    for i in range(RM_LEGS - 1):
        end = "b" if i % 2 == 0 else "a"
        wire(cell, "met1", [centre(heads[i][end]), centre(heads[i + 1][end])], 0.3)
    return Device(cell, (RM_LEGS * leg.size[0], leg.size[1]), {"VO": heads[0]["a"], "VAV": heads[-1]["a"]})


def draw_cm():
    """Units stacked and turned, so the top plates (VAV) line up on the left and the bottoms (VDD) on the right."""
    unit = mim(CM_SIDE, CM_SIDE)
    cell = gdstk.Cell("cm")
    width, pitch = unit.size[1], unit.size[0] + MIM_GAP
    pins = [place(cell, unit, width, i * pitch, rotation=math.pi / 2) for i in range(CM_UNITS)]
    x = centre(pins[0]["top"])[0]
    top = (snap(x - 0.3), pins[0]["top"][1], snap(x + 0.3), pins[-1]["top"][3])
    bottom = (pins[0]["bot"][0], pins[0]["bot"][1], pins[0]["bot"][2], pins[-1]["bot"][3])
    rect(cell, "met2", *top)
    rect(cell, "met2", *bottom)
    return Device(cell, (width, CM_UNITS * pitch - MIM_GAP), {"VAV": top, "VDD": bottom})


def draw_cc():
    """One plate with both leads on the right, so it can lie over the detector, whose met2 it must not meet."""
    cell = gdstk.Cell("cc")
    side = CC_SIDE
    edge = side + 0.4
    rect(cell, "capm", 0.2, 0.2, side + 0.2, side + 0.2)
    rect(cell, "met3", 0, 0, edge, edge)
    rect(cell, "met4", 0.395, 0.395, side + 0.005, side + 0.005)
    middle = snap(edge / 2)
    for x in _row(middle - 1.0, middle + 1.0, 0.2, 0.4):
        for y in _row(middle - 1.0, middle + 1.0, 0.2, 0.4):
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)

    # bottom plate (VSS) by a met3 tab at the lower corner
    rect(cell, "met3", edge, 0, edge + 1.4, 1.0)
    rect(cell, "via2", edge + 0.6, 0.4, edge + 0.8, 0.6)
    pins = {"VSS": (snap(edge + 0.4), 0.2, snap(edge + 1.0), 0.8)}

    # top plate (VB) by a met4 lead to a met3 island 1.4 clear of the plate
    top = edge - 0.7
    rect(cell, "met4", side - 0.5, top - 0.5, edge + 2.4, top + 0.5)
    rect(cell, "met3", edge + 1.4, top - 0.5, edge + 2.4, top + 0.5)
    rect(cell, "via3", edge + 1.8, top - 0.1, edge + 2.0, top + 0.1)
    rect(cell, "via2", edge + 1.8, top - 0.1, edge + 2.0, top + 0.1)
    pins["VB"] = (snap(edge + 1.6), snap(top - 0.3), snap(edge + 2.2), snap(top + 0.3))
    for box in pins.values():
        rect(cell, "met2", *box)
    return Device(cell, (edge + 2.4, edge), pins)


# Detector, error amplifier and reference

DETECTOR_PITCH = 0.5        # met2 tracks
DETECTOR_TRACK = 0.26
RISER = 0.26                # met2 risers in the column
RISER_PITCH = 0.5
MARGIN = 0.7                # tap to diffusion
DETECTOR_PINS = ["VDD", "VSS", "GNDRF", "G1", "G2", "VO", "VAV", "VB", "IREF", "EN", "CAL", "NB"]


def extent(device, layer):
    boxes = [p.bounding_box() for p in device.cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def height(device):
    diffusion = extent(device, "diff")
    return diffusion[3] - diffusion[1]


def bar_reach(device):
    diffusion = extent(device, "diff")
    bar = box(device.pins["g"])
    return max(bar[3] - diffusion[3], diffusion[1] - bar[1])


class DetectorPart:
    """Rows of abutting devices, joined by horizontal met2 tracks and a column of met2 risers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.rails = []
        self.rows = []

    # a track is named "NET" or "NET:place"
    def track(self, name, y, to="column"):
        self.tracks[name] = types.SimpleNamespace(net=name.split(":")[0], y=snap(y), xs=[], to=to)

    def channel(self, top, names):
        for index, name in enumerate(names):
            self.track(name, top - index * DETECTOR_PITCH)
        return top - (len(names) - 1) * DETECTOR_PITCH

    def row(self, specs, x, gate_edge, gate_up, rail=None):
        placed = []
        for device, gate, strips in specs:
            diffusion = extent(device, "diff")
            bar = box(device.pins["g"])
            reflect = ((bar[1] + bar[3]) > (diffusion[1] + diffusion[3])) != gate_up
            if reflect:
                origin = gate_edge + (diffusion[1] if gate_up else diffusion[3])
            else:
                origin = gate_edge - (diffusion[3] if gate_up else diffusion[1])
            pins = place(self.cell, device, x, origin, x_reflection=reflect)
            placed.append(({key: box(value) for key, value in pins.items()}, gate, strips, gate_up, rail))
            x += device.size[0]
        self.rows.append(placed)
        return x

    def drop(self, pin, x, y, gate_up, from_gate):
        """met1 from a strip or gate bar to a track, away from the gate side, and a via up."""
        x0, y0, x1, y1 = pin
        toward_gate = y > y1 - 0.13 if gate_up else y < y0 + 0.13
        if toward_gate != from_gate and not y0 + 0.13 <= y <= y1 - 0.13:
            raise ValueError(f"a met1 drop to {y} would pass a gate bar")
        rect(self.cell, "met1", x - 0.115, min(y - 0.13, y0), x + 0.115, max(y + 0.13, y1))
        via(self.cell, x, y, "met1", "met2")

    def wire_rows(self):
        for placed in self.rows:
            for pins, gate, strips, gate_up, rail in placed:
                bar = pins["g"]
                middle = snap((bar[0] + bar[2]) / 2)
                if gate:
                    self.drop(bar, middle, self.tracks[gate].y, gate_up, True)
                    self.tracks[gate].xs.append(middle)
                for index, actions in enumerate(strips):
                    strip = pins[f"sd{index}"]
                    for action in actions.split("+"):
                        self.connect(strip, bar, middle, action, gate_up, rail)

    def connect(self, strip, bar, middle, action, gate_up, rail):
        if action == "rail":
            if gate_up:
                rect(self.cell, "met1", strip[0], rail[1], strip[2], strip[3])
            else:
                rect(self.cell, "met1", strip[0], strip[1], strip[2], rail[3])
        elif action == "gate":
            x0 = min(strip[0], middle - 0.115)
            x1 = max(strip[2], middle + 0.115)
            if gate_up:
                rect(self.cell, "met1", x0, strip[3] - 0.1, x1, bar[3])
            else:
                rect(self.cell, "met1", x0, bar[1], x1, strip[1] + 0.1)
        else:
            x = snap((strip[0] + strip[2]) / 2)
            self.drop(strip, x, self.tracks[action].y, gate_up, False)
            self.tracks[action].xs.append(x)

    def tap(self, kind, length, top):
        device = tap_row(kind, length)
        tap = extent(device, "tap")
        rail = box(place(self.cell, device, -tap[0] - 0.5, top - tap[3])["rail"])
        self.rails.append(("VDD" if kind == "n" else "VSS", rail))
        return rail, top - (tap[3] - tap[1])


def alternate(fingers, even, odd):
    return [even if i % 2 == 0 else odd for i in range(fingers + 1)]


def draw_detector(lib=None):
    part = DetectorPart("yelenv_det")
    short_w = SHORT_W / SHORT_FINGERS

    # M3 units around the reference diode, XMP, dummies, then the pfet switches and inverters
    m3 = (pfet(MIRROR_FINGER, MIRROR_L, M3_FINGERS), "VAV:upper", alternate(M3_FINGERS, "rail", "VO:top"))
    dummy = (pfet(MIRROR_FINGER, MIRROR_L), None, ["rail+gate", "rail+gate"])
    diode = pfet(MIRROR_FINGER, MIRROR_L, 2)
    half = [m3] * (M3_UNITS // 2)
    mirror = ([dummy] + half + [(diode, "IREF:mirror", ["rail", "gate", "rail"])] + half
              + [(pfet(MIRROR_FINGER, MIRROR_L, COPY_FINGERS), "IREF:mirror", alternate(COPY_FINGERS, "rail", "NBS:top")),
                 dummy,
                 (pfet(short_w, SHORT_L, SHORT_FINGERS), "CALB_DET:upper", alternate(SHORT_FINGERS, "VAV:top", "VO:top")),
                 (pfet(NBS_SWITCH_W, DETECTOR_LOGIC_L), "ENB_REF:upper", ["NBS:top", "NB:top"]),
                 (pfet(DETECTOR_INVERTER_P_W, DETECTOR_LOGIC_L), "CAL:upper", ["rail", "CALB_DET:top"]),
                 (pfet(DETECTOR_INVERTER_P_W, DETECTOR_LOGIC_L), "CAL:upper", ["rail", "CALB_AMP:top"]),
                 (pfet(DETECTOR_INVERTER_P_W, DETECTOR_LOGIC_L), "EN:upper", ["rail", "ENB_AMP:top"]),
                 (pfet(DETECTOR_INVERTER_P_W, DETECTOR_LOGIC_L), "EN:upper", ["rail", "ENB_REF:top"])])

    # input pair in ABBA units, the tail devices and their switches at the ends
    unit = pfet(AMP_PAIR_FINGER, AMP_PAIR_L, AMP_PAIR_FINGERS)
    pair = [(unit, "VAV:upper", alternate(AMP_PAIR_FINGERS, "TAIL", "DA:pair")) if side == "A" else
            (unit, "IREF:pair", alternate(AMP_PAIR_FINGERS, "TAIL", "VB:pair"))
            for side in "ABBA" * (AMP_PAIR_UNITS // 2)]
    amplifier = ([(pfet(SWITCH_W, DETECTOR_LOGIC_L), "ENB_AMP:upper", ["rail", "TS"]),
                  (pfet(AMP_TAIL_FINGER, AMP_TAIL_L), "IREF:pair", ["TS", "TAIL"])]
                 + pair
                 + [(pfet(AMP_TAIL_FINGER, AMP_TAIL_L, BOOST_FINGERS), "IREF:pair", alternate(BOOST_FINGERS, "TAIL", "BS")),
                    (pfet(SWITCH_W, DETECTOR_LOGIC_L), "CALB_AMP:upper", ["BS", "rail"])])

    # M1 and M2 ABBA, amplifier load, NB diode, nfet switches and inverters
    m1 = (nfet(DETECTOR_FINGER, DETECTOR_L), "G1", ["GNDRF", "VO:bottom"])
    m2 = (nfet(DETECTOR_FINGER, DETECTOR_L), "G2", ["GNDRF", "VO:bottom"])
    nrow = [m1, m2, m2, m1,
            (nfet(AMP_LOAD_W, AMP_LOAD_L), "DA:lower", ["rail", "gate"]),
            (nfet(AMP_LOAD_W, AMP_LOAD_L), "DA:lower", ["rail", "VB:bottom"]),
            (nfet(NB_FINGER, NB_L, NB_FINGERS), "NB:lower", alternate(NB_FINGERS, "rail", "gate")),
            (nfet(short_w, SHORT_L, SHORT_FINGERS), "CAL:lower", alternate(SHORT_FINGERS, "VAV:bottom", "VO:bottom")),
            (nfet(OFF_CLAMP_W, DETECTOR_LOGIC_L), "ENB_AMP:lower", ["rail", "VB:bottom"]),
            (nfet(OFF_CLAMP_W, DETECTOR_LOGIC_L), "ENB_REF:lower", ["rail", "NB:bottom"]),
            (nfet(DETECTOR_INVERTER_N_W, DETECTOR_LOGIC_L), "CAL:lower", ["rail", "CALB_DET:bottom"]),
            (nfet(DETECTOR_INVERTER_N_W, DETECTOR_LOGIC_L), "CAL:lower", ["rail", "CALB_AMP:bottom"]),
            (nfet(DETECTOR_INVERTER_N_W, DETECTOR_LOGIC_L), "EN:lower", ["rail", "ENB_AMP:bottom"]),
            (nfet(DETECTOR_INVERTER_N_W, DETECTOR_LOGIC_L), "EN:lower", ["rail", "ENB_REF:bottom"])]

    taps = max(sum(spec[0].size[0] for spec in row) for row in (mirror, amplifier, nrow)) + 1.0

    # n-tap, then the mirror row with its gates down
    vdd_top, y = part.tap("n", taps, 0.0)
    mirror_gate = y - MARGIN - max(height(spec[0]) for spec in mirror)
    # VO on the outermost level, beside a static net, not between the CALB tracks
    for level, name in enumerate(["VAV:top", "NB:top", "CALB_DET:top", "CALB_AMP:top",
                                  "ENB_AMP:top", "NBS:top", "ENB_REF:top", "VO:top"]):
        part.track(name, mirror_gate + 0.5 + level * DETECTOR_PITCH)
    part.row(mirror, 0.0, mirror_gate, False, vdd_top)

    # gates of both pfet rows
    y = part.channel(mirror_gate - max(bar_reach(spec[0]) for spec in mirror) - 0.35,
                     ["CALB_DET:upper", "ENB_REF:upper", "CAL:upper", "EN:upper", "IREF:mirror",
                      "VAV:upper", "IREF:pair", "ENB_AMP:upper", "CALB_AMP:upper"])

    # pair row with its gates up, n-tap below, one nwell over both rows
    pair_gate = y - 0.35 - max(bar_reach(spec[0]) for spec in amplifier)
    part.track("TAIL", pair_gate - 1.0, None)
    part.track("TS", pair_gate - 2.0, None)
    part.track("BS", pair_gate - 2.0, None)
    part.track("DA:pair", pair_gate - 5.0)
    part.track("VB:pair", pair_gate - 7.0)
    vdd_middle, y = part.tap("n", taps, pair_gate - max(height(spec[0]) for spec in amplifier) - MARGIN)
    part.row(amplifier, 0.0, pair_gate, True, vdd_middle)
    rect(part.cell, "nwell", -0.5, y, taps - 0.5, 0.0)

    # substrate tap, then the nfet row with its gates down
    vss_middle, y = part.tap("p", taps, y - 0.8)
    n_gate = y - MARGIN - max(height(spec[0]) for spec in nrow)
    for level, name in enumerate(["VAV:bottom", "VB:bottom", "NB:bottom", "CALB_DET:bottom", "CALB_AMP:bottom",
                                  "ENB_AMP:bottom", "ENB_REF:bottom", "VO:bottom"]):
        part.track(name, n_gate + 0.5 + level * DETECTOR_PITCH)
    part.track("GNDRF", n_gate + 2.5, "left")
    part.row(nrow, 0.0, n_gate, False, vss_middle)
    part.channel(n_gate - max(bar_reach(spec[0]) for spec in nrow) - 0.35,
                 ["G1", "G2", "DA:lower", "NB:lower", "CAL:lower", "EN:lower", "ENB_AMP:lower", "ENB_REF:lower"])
    part.tracks["G1"].to = "left"
    part.tracks["G2"].to = "left"

    part.wire_rows()
    return finish_detector(part, taps)


def finish_detector(part, taps):
    cell = part.cell
    (left, bottom), (right, _) = cell.bounding_box()
    left, bottom = snap(left), snap(bottom)
    column = snap(max(right, taps) + 0.6)

    # column: met2 risers, met1 rungs
    nets = []
    for track in part.tracks.values():
        if track.to == "column" and track.net not in nets:
            nets.append(track.net)
    nets += [net for net in ("VDD", "VSS") if net not in nets]
    # VO's riser outermost, past the supplies, so no CAL or CALB riser runs beside it
    nets = [net for net in nets if net != "VO"] + ["VO"]
    riser = {net: snap(column + 0.6 + i * RISER_PITCH) for i, net in enumerate(nets)}
    spans = {net: [] for net in nets}
    pins = {net: [] for net in DETECTOR_PINS}
    for name, track in part.tracks.items():
        if not track.xs:
            raise ValueError(f"track {name} joins nothing")
        x0 = min(track.xs) - 0.16
        x1 = max(track.xs) + 0.16
        if track.to == "column":
            x1 = column + 0.16
            via(cell, column, track.y, "met1", "met2")
            rect(cell, "met1", column, track.y - 0.13, riser[track.net], track.y + 0.13)
            via(cell, riser[track.net], track.y, "met1", "met2")
            spans[track.net].append(track.y)
        elif track.to == "left":
            x0 = left
            pins[track.net].append((left, track.y - DETECTOR_TRACK / 2, left + 0.5, track.y + DETECTOR_TRACK / 2))
        rect(cell, "met2", x0, track.y - DETECTOR_TRACK / 2, x1, track.y + DETECTOR_TRACK / 2)
    for net, rail in part.rails:
        middle = snap((rail[1] + rail[3]) / 2)
        rect(cell, "met1", left, rail[1], riser[net], rail[3])
        via(cell, riser[net], middle, "met1", "met2")
        spans[net].append(middle)

    # Rungs closer than this would bring their via pads under the met1 spacing.
    rungs = sorted(y for ys in spans.values() for y in ys)
    for lower, upper in zip(rungs, rungs[1:]):
        if upper - lower < 0.48:
            raise ValueError(f"column rungs at {lower} and {upper} are too close")

    # external risers run down to the bottom edge
    for net, ys in spans.items():
        x = riser[net]
        low = bottom if net in DETECTOR_PINS else min(ys) - 0.13
        rect(cell, "met2", x - RISER / 2, low, x + RISER / 2, max(ys) + 0.13)
        if net in DETECTOR_PINS:
            pins[net].append((x - RISER / 2, bottom, x + RISER / 2, bottom + 0.5))
    for net, rail in part.rails:
        pins[net].append((left, rail[1], left + 0.5, rail[3]))

    # origin at the lower left corner
    (left, bottom), (right, top) = cell.bounding_box()
    dx, dy = -snap(left), -snap(bottom)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    pins = {net: [(snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)) for x0, y0, x1, y1 in rects]
            for net, rects in pins.items()}
    return types.SimpleNamespace(cell=cell, size=(snap(right - left), snap(top - bottom)), pins=pins)



# Comparator and trim DAC

# geometry
GAP = 0.4                   # device outlines, above the implant spacing of 0.38
EDGE = 1.5                  # part edge to the nearest device
SPINE = 0.5                 # VSS on the left edge, VDD on the right
CLEAR = 0.45                # channel edge to track edge
EMPTY = 0.4                 # height of a channel without tracks
COMPARATOR_PITCH = 0.6      # met2 tracks
COMPARATOR_TRACK = 0.38     # covers the tallest via pad
REACH = 0.25                # track end past its last via
SPACE = 0.3                 # two tracks in line
TRUNK_PITCH = 0.9           # met3 trunks
TRUNK = 0.5                 # covers the via2 pad
PIN_BAND = 1.0
PIN_ROOM = 6.0              # added on the left, where the trunks of VAV, NB, TRIM and CAL pass the core
COMPARATOR_PINS = ["VDD", "VSS", "VAV", "VO", "NB", "CAL", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "DOUTA"]
CORE_ROWS = ("SW", "PAIR", "P1", "P2")  # rows whose channels hold NL and NR
FAST = ("NL", "NR", "GL", "GR")         # the first stage's nodes, which no other trunk crosses
# trunks that keep this many pitches from other nets' trunks; the unit currents C0..C4 and CC
# follow NL or NR through their switches below about 1 V, so they keep apart too
SENSITIVE = {"O1": 2, "ON": 2, "VO": 4, "C0": 3, "C1": 3, "C2": 3, "C3": 3, "C4": 3, "CC": 3}
LOCAL = "@"                 # a strip joined to its own gate bar, or "@k": a gate joined to strip k
ALL = "*"                   # a planned trunk that joins every channel of its net
STUB = 0.23                 # met1 stub from a gate bar


def outline(device):
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    return snap(x0), snap(y0), snap(x1), snap(y1)


def device_has(device, layer):
    return bool(device.cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def middle(pin):
    return snap((pin[0] + pin[2]) / 2)


class Row:
    """Devices side by side with every gate bar on one side; an item is (device, gate, strip nets).

    The gate is a net, None, "TIE" (a dummy), LOCAL + "k" (the bar joined to strip k, so a diode
    reaches its net through the strip alone), (net, x): the stub leaves the bar at x from the axis
    instead of its middle, or a list of nets, one a finger of a split device. A strip net LOCAL joins
    the strip to the device's own bar. The core is centred on the axis, moved by offset; side items
    stand side_gap apart, or a full gap before the items in spaced.
    """

    def __init__(self, core, left=(), right=(), gates_up=True, name=None, offset=0.0, gap=GAP, side_gap=None,
                 spaced=()):
        self.core = list(core)
        self.left = list(left)
        self.right = list(right)
        self.gates_up = gates_up
        self.name = name
        self.offset = offset
        self.gap = gap
        self.side_gap = gap if side_gap is None else side_gap
        self.items = self.left + self.core + self.right
        self.spaced = {id(item) for item in spaced}     # side items with a full gap before them

    def length(self, items, gap=None):
        gap = self.gap if gap is None else gap
        extra = sum(self.gap - gap for item in items[1:] if id(item) in self.spaced)
        return sum(outline(item[0])[2] - outline(item[0])[0] for item in items) + gap * max(len(items) - 1, 0) + extra

    def span(self):
        sides = [self.length(side, self.side_gap) + self.gap for side in (self.left, self.right) if side]
        return self.length(self.core) + 2 * max(sides + [0]) + 2 * abs(self.offset)

    def height(self):
        return max(outline(item[0])[3] - outline(item[0])[1] for item in self.items)

    def starts(self, axis):
        # the core is centred on the axis, so mirrored cores stay mirrored
        x = axis + self.offset - self.length(self.core) / 2
        x -= self.length(self.left, self.side_gap) + self.gap if self.left else 0
        starts = []
        for index, item in enumerate(self.items):
            starts.append(snap(x))
            following = self.items[index + 1] if index + 1 < len(self.items) else None
            inside = index < len(self.left) - 1 or index >= len(self.left) + len(self.core)
            spaced = following is not None and id(following) in self.spaced
            x += outline(item[0])[2] - outline(item[0])[0] + (self.side_gap if inside and not spaced else self.gap)
        return starts

    @staticmethod
    def stub_x(bar, gate, axis):
        return snap(axis + gate[1]) if isinstance(gate, tuple) else middle(bar)

    @staticmethod
    def gate_net(gate):
        if isinstance(gate, list):
            return None
        if isinstance(gate, tuple):
            return gate[0]
        if gate in (None, "TIE") or gate.startswith(LOCAL):
            return None
        return gate

    def pins(self, axis):
        """(net, x, side) of every gate and strip that meets a channel; side is +1 for up and -1 for down."""
        up = 1 if self.gates_up else -1
        found = []
        for item, x in zip(self.items, self.starts(axis)):
            device, gate, nets = item
            dx = x - outline(device)[0]
            net = self.gate_net(gate)
            if net:
                bar = [v + dx if i % 2 == 0 else v for i, v in enumerate(device.pins["g"])]
                found.append((net, self.stub_x(bar, gate, axis), up))
            if isinstance(gate, list):
                found += [(g, snap(middle(device.pins[f"g{i}"]) + dx), up) for i, g in enumerate(gate)]
            for index, strip in enumerate(nets):
                if strip is not None and strip != LOCAL:
                    found.append((strip, snap(middle(device.pins[f"sd{index}"]) + dx), -up))
        return found

    def xs(self, net, side, axis=0.0):
        """x of the pins of a net on one side (+1 up, -1 down)."""
        return sorted(x for n, x, s in self.pins(axis) if n == net and s == side)


def dac_map():
    """Bit of every array position: point-symmetric pairs dealt by weight along a serpentine."""
    assert ARRAY_ROWS * ARRAY_COLUMNS == 2 ** BITS and ARRAY_ROWS % 2 == 0
    order = []
    for r in range(ARRAY_ROWS // 2):
        columns = range(ARRAY_COLUMNS) if r % 2 == 0 else reversed(range(ARRAY_COLUMNS))
        order += [(r, c) for c in columns]
    nets = {}
    for slot, (r, c) in enumerate(order, start=1):
        mate = (ARRAY_ROWS - 1 - r, ARRAY_COLUMNS - 1 - c)
        bit = BITS - (slot & -slot).bit_length()
        nets[r, c], nets[mate] = ("C0", "CC") if bit == 0 else (f"C{bit}", f"C{bit}")
    return nets


def comparator_rows():
    """The rows from the bottom up, the planned met3 trunks, and the nets split in a channel.

    NL and NR are the first stage's load nodes, whose capacitance sets the comparator's delay. Each
    keeps to one half of the core, NL left and NR right, with a trunk near the middle, and they meet
    only where the circuit crosses them. The load units of one gate net are the fingers of one
    device, so a gate net is one bar and a drain net a few strips. The DAC's steering switches sit
    in the switch row beside the gate switches, NL's on the left and NR's on the right, across one
    channel from the input pair, and only the unit currents C0..C4 and CC run down to the array. No
    other trunk crosses the core, and VO and VAV reach the pair's gates from the two sides by a
    channel of their own under a VSS rail. The output stage sits on top, the logic below.
    """
    n_logic = nfet(COMPARATOR_INVERTER_N_W, COMPARATOR_LOGIC_L)
    p_logic = pfet(COMPARATOR_INVERTER_P_W, COMPARATOR_LOGIC_L)

    # DAC array, a ring of dummies around it
    # Every terminal of a dummy is VSS, so LVS drops it as a shorted device.
    unit = nfet(UNIT_W, UNIT_L, 2)
    dummy = (unit, "TIE", ["VSS", "VSS", "VSS"])
    nets = dac_map()
    full = [dummy] * (ARRAY_COLUMNS + 2)
    # The units of a bit of two or more share their middle node: equal stacks in parallel hold
    # their middle nodes at one voltage, and LVS and the simulation then see one device a bit.
    def middle_net(net):
        return None if net in ("C0", "CC") else "K" + net[1:]

    array = [[dummy] + [(unit, "NB", [nets[r, c], middle_net(nets[r, c]), "VSS"]) for c in range(ARRAY_COLUMNS)]
             + [dummy] for r in range(ARRAY_ROWS)]
    sequence = ["VSS", Row(full, gates_up=True, name="DUMMY0")]
    for r, core in enumerate(array):
        gates_up = r % 2 == 1
        if gates_up:
            sequence.append("VSS")
        sequence.append(Row(core, gates_up=gates_up, name=f"ARRAY{r}"))
    sequence += [Row(full, gates_up=ARRAY_ROWS % 2 == 1, name="DUMMY1"), "VSS"]

    # tail, with the control inverters' nfets on the left and their pfets in the row above, so
    # that the control nets stay under the core and on VO's far side
    # The inverters' nfets keep the pitch of their pfets, so each pfet's gate lies over its nfet's.
    # A VSS rail above the tail keeps its top within LU.2's reach of a substrate tap.
    # XMT9, the unit switched off during CAL, is the tail's first finger with its drain on an outer
    # strip of its own (TS); its switch XMTS stands between it and the CALB_C inverter.
    tail = nfet(COMPARATOR_TAIL_W, COMPARATOR_TAIL_L, COMPARATOR_TAIL_UNITS)
    strips = ["TS"] + ["VSS" if i % 2 else "TAIL" for i in range(1, COMPARATOR_TAIL_UNITS + 1)]
    controls = [(f"TRIM{bit}", f"TRIM{bit}B") for bit in reversed(range(BITS))] + [("CAL", "CALB_D"), ("CAL", "CALB_C")]
    n_left = [(n_logic, a, ["VSS", b]) for a, b in controls]
    tail_switch = (nfet(TAIL_SWITCH_W, COMPARATOR_LOGIC_L), "CALB_C", ["TAIL", "TS"])
    pitch = outline(p_logic)[2] - outline(n_logic)[2] + GAP
    tails = Row([(tail, "NB", strips)], n_left + [tail_switch], [], gates_up=True, name="TAIL", side_gap=pitch,
                spaced=[tail_switch])
    starts = tails.starts(0.0)
    shift = middle(n_logic.pins["g"]) - middle(p_logic.pins["g"])
    logic = Row([], [(p_logic, a, [b, "VDD"]) for a, b in controls], gates_up=False, name="LOGIC")
    logic.fixed = [snap(x + shift) for x in starts[:len(controls)]]
    sequence += [tails, "VSS", logic, "VDD"]

    # switches, gates down: the hysteresis gate switches in the middle, each pair with NL on its
    # left and NR on its right, the steering switches outside them, abutted
    # Left to right: the NL strips of XMGRX, XMGLD and XMCR, then XMCR's, XMGRD's and XMGLX's NR
    # strips, so no stub of one of NL and NR crosses the other's track in the shared channel.
    switch = nfet(GATE_SWITCH_W, COMPARATOR_LOGIC_L)
    steer = nfet(STEER_W, STEER_L)
    clamp = nfet(COMPARATOR_CLAMP_W, COMPARATOR_LOGIC_L)
    bridges = [(switch, "CALB_C", ["NL", "GR"]), (switch, "CAL", ["NL", "GL"]), (clamp, LOCAL + "1", ["NL", "NR"]),
               (switch, "CAL", ["GR", "NR"]), (switch, "CALB_C", ["GL", "NR"])]
    # The steering switches of bits 1 and 2, and of 3 and 4, are the two fingers of one diffusion
    # about their shared drain, and bit 0's stands alone next to the gate switches; XMSCN and XMSCV
    # share CC at the right end, by the VDD spine, a gap clear of C4. The others abut unit current to
    # unit current, so NL and NR face only their own devices' unit currents.
    assert BITS % 2 == 1
    pair_of = nfet(STEER_W, STEER_L, 2, split=True)
    steer_left, steer_right = [(steer, "TRIM0", ["C0", "NL"])], [(steer, "TRIM0B", ["NR", "C0"])]
    for bit in range(1, BITS, 2):
        a, b = f"C{bit}", f"C{bit + 1}"
        steer_left.insert(0, (pair_of, [f"TRIM{bit + 1}", f"TRIM{bit}"], [b, "NL", a]))
        steer_right.append((pair_of, [f"TRIM{bit}B", f"TRIM{bit + 1}B"], [a, "NR", b]))
    switched = (pair_of, ["CAL", "CALB_D"], ["NR", "CC", "VDD"])
    steer_right.append(switched)
    # XMCR stands a little right of XMCL above it, so that its NR stub clears XMCL's NL stub
    # (NL's track lies under NR's in the shared channel).
    switches = Row(bridges, steer_left, steer_right, gates_up=False, name="SW", side_gap=0.0, offset=0.05,
                   spaced=[switched])

    # input pair, gates up, facing the switches across one channel: each side two fingers about
    # its drain, NL left and NR right, the other clamp between them
    # The pair is side by side rather than ABBA: its offset is trimmed, and ABBA would take NL's
    # track across NR's drain.
    pair = nfet(COMPARATOR_PAIR_FINGER, COMPARATOR_PAIR_L, 2, contacts=False)
    pairs = Row([(pair, "VAV", ["TAIL", "NL", "TAIL"]), (clamp, LOCAL + "0", ["NL", "NR"]),
                 (pair, "VO", ["TAIL", "NR", "TAIL"])], gates_up=True, name="PAIR")
    # the gates leave at the outer ends, so VAV and VO keep clear of NL's and NR's trunks
    starts, bar = pairs.starts(0.0), pair.pins["g"]
    vav = snap(starts[0] - outline(pair)[0] + bar[0] + 0.165)
    vo = snap(starts[2] - outline(pair)[0] + bar[2] - 0.165)
    pairs.items[0] = (pair, ("VAV", vav), pairs.items[0][2])
    pairs.items[2] = (pair, ("VO", vo), pairs.items[2][2])

    # load units, the units of one gate net as fingers of one device
    # P1, gates down: the NL-gated units (output pfets, diodes, cross-coupled), then NR's hysteresis
    # units. P2, gates up, its mirror image: NL's hysteresis units, then the NR-gated units. So NR's
    # drains meet P1's upper channel only and NL's P2's lower one, across a VDD rail.
    # The bars are bare poly with one contact where the net leaves, or over a diode's drain.
    # The output pfets are more fingers of the same device while they have the load units' size.
    assert DIODE_UNITS % 2 == 0 and OUTPUT_UNITS % 2 == 0
    merged = (OUTPUT_W, OUTPUT_L) == (COMPARATOR_LOAD_W, COMPARATOR_LOAD_L)
    fingers = DIODE_UNITS + CROSS_UNITS + (OUTPUT_UNITS if merged else 0)
    load = pfet(COMPARATOR_LOAD_W, COMPARATOR_LOAD_L, fingers, contacts=False)
    hysteresis = pfet(COMPARATOR_LOAD_W, COMPARATOR_LOAD_L, HYSTERESIS_UNITS, contacts=False)
    output = pfet(OUTPUT_W, OUTPUT_L, OUTPUT_UNITS, contacts=False)

    def strips(drain, out):
        head = alternate(OUTPUT_UNITS, "VDD", out)[:-1] if merged else []
        return head + [LOCAL if i % 2 else "VDD" for i in range(DIODE_UNITS)] + alternate(CROSS_UNITS, "VDD", drain)

    p1 = [(load, "NL", strips("NR", "O1")), (hysteresis, "GR", alternate(HYSTERESIS_UNITS, "VDD", "NR"))]
    p2 = [(hysteresis, "GL", alternate(HYSTERESIS_UNITS, "VDD", "NL")), (load, "NR", strips("NL", "ON")[::-1])]
    if not merged:
        p1.insert(0, (output, "NL", alternate(OUTPUT_UNITS, "VDD", "O1")))
        p2.append((output, "NR", alternate(OUTPUT_UNITS, "VDD", "ON")))
    # the output inverters' pfets at P2's outer end, beside O1
    p1 = Row(p1, gates_up=False, name="P1")
    p2 = Row(p2, [(p_logic, "O2", ["DOUTA", "VDD"]), (p_logic, "O1", ["O2", "VDD"])], gates_up=True, name="P2")

    # output stage on top, above its own VSS rail: the inverters' nfets and the mirror, O1's on
    # the left by O1's trunk; ON crosses over to the mirror in this row's gate channel, far from
    # the first stage
    mirror = nfet(OUTPUT_MIRROR_W, OUTPUT_MIRROR_L)
    out = Row([], [(n_logic, "O2", ["VSS", "DOUTA"]), (n_logic, "O1", ["VSS", "O2"]),
                   (mirror, "ON", ["VSS", "O1"]), (mirror, "ON", ["VSS", LOCAL])], gates_up=True, name="OUT")
    x = p2.starts(0.0)[0]
    out.fixed = []
    for item in out.items:
        out.fixed.append(snap(x))
        x += outline(item[0])[2] - outline(item[0])[0] + GAP
    sequence += [switches, pairs, "VSS", p1, "VDD", p2, "VSS", out]

    # trunks: NL's and NR's apart, each at a diode's contact inside its drain track in the other
    # load row; GL between them, where neither load row has a drain track; GR by its switches
    def diode(row, drains):
        """x of the load's diode contact over the span of the drains, nearest the axis."""
        index = [item[0] for item in row.items].index(load)
        origin = row.starts(0.0)[index] - outline(load)[0]
        xs = [snap(origin + middle(load.pins[f"sd{i}"])) for i, net in enumerate(row.items[index][2]) if net == LOCAL]
        return min((x for x in xs if drains[0] <= x <= drains[-1]), key=abs)

    nl, nr = diode(p1, p2.xs("NL", -1)), diode(p2, p1.xs("NR", 1))
    plan = {
        "NL": [(nl, [("SW", "strip"), ("P1", "gate"), ("P2", "strip")])],
        "NR": [(nr, [("SW", "strip"), ("P1", "strip"), ("P2", "gate")])],
        "GL": [(("near", 0.0), ALL)],
        "GR": [(("near", switches.xs("GR", 1)[0]), ALL)],
        # the output stage's trunks by their pins, then the pins from the core outwards: VO alone on
        # the right, and on the left VAV, NB, the code and CAL last, so that no control riser meets
        # VO's track above the part and CAL keeps off NB
        **{net: [(("near", p2.xs(net, 1)[0]), ALL)] for net in ("O1", "O2")},
        "DOUTA": [(("near", p2.xs("DOUTA", -1)[0]), ALL)],
        "VAV": [(("side", -1), ALL)],
        "VO": [(("side", 1), ALL)],
        **{net: [(("side", -1), ALL)] for net in ["NB"] + [f"TRIM{bit}" for bit in range(BITS)] + ["CAL"]},
        "ON": [(("near", p2.xs("ON", -1)[0]), ALL)],
        "TAIL": [(("near", 0.0), ALL)],
    }
    # the load bars' gate stubs at the trunks, the hysteresis bars' at their ends next to the load
    for row, net, x in ((p1, "NL", nl), (p2, "NR", nr)):
        index = next(i for i, item in enumerate(row.items) if item[0] is load)
        row.items[index] = (load, (net, x), row.items[index][2])
    bar = hysteresis.pins["g"]
    for row, net, end in ((p1, "GR", bar[0] + 0.165), (p2, "GL", bar[2] - 0.165)):
        index = next(i for i, item in enumerate(row.items) if item[0] is hysteresis)
        x = snap(row.starts(0.0)[index] - outline(hysteresis)[0] + end)
        row.items[index] = (hysteresis, (net, x), row.items[index][2])

    # each unit current leaves both steering switches of its bit by a trunk of its own, down to the
    # array, whose tracks join the two; in the switches' channel it has two short tracks
    split = {}
    for bit in range(BITS):
        net = f"C{bit}"
        xs = switches.xs(net, 1)
        plan[net] = [(("near", xs[0]), ALL), (("near", xs[-1]), ALL)]
        split[net] = [("SW", "strip")]
    plan["CC"] = [(("near", sum(switches.xs("CC", 1)) / 2), ALL)]
    return sequence, plan, split


class ComparatorPart:
    def __init__(self, name, sequence, plan=None, split=None):
        self.cell = gdstk.Cell(name)
        self.sequence = sequence
        self.plan = plan or {}
        self.split = split or {}
        widest = max(self.span(item) for item in sequence if isinstance(item, Row))
        self.width = snap(widest + 2 * EDGE + PIN_ROOM)
        self.axis = snap(widest / 2 + EDGE + PIN_ROOM)
        self.spine = {"VSS": snap(SPINE / 2), "VDD": snap(self.width - SPINE / 2)}
        self.rails = []
        self.waiting = []
        self.landed = {}

    @staticmethod
    def span(row):
        """Width of a row; a row with fixed starts (x of each item from the axis) keeps them."""
        if hasattr(row, "fixed"):
            ends = [x + outline(item[0])[2] - outline(item[0])[0] for x, item in zip(row.fixed, row.items)]
            return 2 * max(max(ends), -min(row.fixed))
        return row.span()

    @staticmethod
    def starts(row, axis):
        if hasattr(row, "fixed"):
            return [snap(axis + x) for x in row.fixed]
        return row.starts(axis)

    def row_pins(self, row):
        if not hasattr(row, "fixed"):
            return row.pins(self.axis)
        shifted = Row(row.items, gates_up=row.gates_up, gap=row.gap)
        shifted.starts = lambda axis: self.starts(row, axis)
        return shifted.pins(self.axis)

    def channels(self):
        """The channels bottom up: each row's lower and upper one, with the rail beside it if any.
        Two rows with no rail between them share one channel."""
        found, above_of = [], {}
        for index, item in enumerate(self.sequence):
            if not isinstance(item, Row):
                continue
            below = self.sequence[index - 1] if index > 0 else None
            above = self.sequence[index + 1] if index + 1 < len(self.sequence) else None
            pins = self.row_pins(item)
            for side, neighbour in ((-1, below), (1, above)):
                stubs = [(net, x) for net, x, s in pins if s == side]
                kind = "gate" if (side > 0) == item.gates_up else "strip"
                if side < 0 and isinstance(neighbour, Row):
                    channel = above_of[id(neighbour)]
                    channel.below = list(channel.stubs)
                    channel.above = list(stubs)
                    channel.stubs += stubs
                    channel.upper = {net for net, _ in stubs}
                    channel.keys.add((item.name, kind))
                else:
                    rail = neighbour if isinstance(neighbour, str) else None
                    channel = types.SimpleNamespace(side=1 if isinstance(neighbour, Row) else side, rail=rail,
                                                    stubs=stubs, level=len(found), keys={(item.name, kind)},
                                                    lower={net for net, _ in stubs}, upper=set())
                    found.append(channel)
                if side > 0:
                    above_of[id(item)] = item.upper_channel = channel
                else:
                    item.lower_channel = channel
        for channel in found:
            channel.nets = sorted({n for n, _ in channel.stubs if n != channel.rail})
        return found

    def trunks(self, channels):
        """Every met3 trunk: (net, x, levels of the channels it joins, whether it runs up to the pins).

        A net gets the trunks of its plan, or else one trunk near the mean of its pins if it is in two
        channels or more or is a pin of the part. A trunk that passes a core row keeps out of the span
        of the FAST nets in every core channel it passes, and trunks whose spans meet keep TRUNK_PITCH.
        """
        top = len(channels)
        seen = {}
        for channel in channels:
            for net in channel.nets:
                seen.setdefault(net, [[], []])
                seen[net][0] += [x for n, x in channel.stubs if n == net]
                seen[net][1].append(channel.level)
        keys = {key: channel.level for channel in channels for key in channel.keys if key[0]}
        low, high = EDGE + TRUNK, self.width - EDGE - TRUNK
        placed, auto = [], []
        for net, spans in self.plan.items():
            if net not in seen:
                raise ValueError(f"planned net {net} meets no channel")
            covered = set()
            for index, (dx, joined) in enumerate(spans):
                levels = sorted(set(seen[net][1])) if joined == ALL else sorted({keys[key] for key in joined})
                if joined != ALL:
                    missing = [key for key in joined if keys[key] not in seen[net][1]]
                    if missing:
                        raise ValueError(f"planned trunk of {net} joins {missing}, where {net} has no pin")
                covered.update(levels)
                pin = index == 0 and net in COMPARATOR_PINS
                if isinstance(dx, tuple):
                    auto.append((dx, net, levels, pin))
                else:
                    placed.append((net, snap(self.axis + dx), levels, pin))
            if set(seen[net][1]) - covered:
                raise ValueError(f"net {net} has pins in channels that no planned trunk joins")

        for net, (xs, levels) in seen.items():
            if net in self.spine or net in self.plan:
                continue
            pin = net in COMPARATOR_PINS
            if len(set(levels)) > 1 or pin:
                auto.append((("mean", sum(xs) / len(xs) - self.axis), net, sorted(set(levels)), pin))
            elif len(xs) < 2:
                raise ValueError(f"net {net} has one pin and no trunk")

        # the FAST nets' spans in each channel, from their pins and planned trunks
        fast = {}
        for channel in channels:
            for net in FAST:
                xs = [x for n, x in channel.stubs if n == net]
                xs += [x for n, x, levels, _ in placed if n == net and channel.level in levels]
                if xs:
                    fast.setdefault(channel.level, []).append((min(xs) - REACH, max(xs) + REACH))

        order = {"near": 0, "side": 1, "mean": 2}
        auto.sort(key=lambda item: (order[item[0][0]], item[0][0] == "mean" and item[1] not in SENSITIVE,
                                    item[0][1] if item[0][0] != "side" else 0))
        for (kind, where), net, levels, pin in auto:
            reach = (levels[0], top if pin else levels[-1])
            blocked = [] if net in FAST else [span for level, spans in fast.items()
                                                if reach[0] < level < reach[1] and level not in levels for span in spans]
            if kind == "side":
                edge = max([b for _, b in blocked] + [self.axis]) if where > 0 else min([a for a, _ in blocked] + [self.axis])
                x = self.free(edge, reach, placed, low, high, blocked, net, where)
            else:
                x = self.free(self.axis + where, reach, placed, low, high, blocked, net)
            placed.append((net, x, levels, pin))
            if net in FAST:
                for channel in channels:
                    if channel.level in levels:
                        xs = [p for n, p in channel.stubs if n == net] + [x]
                        fast.setdefault(channel.level, []).append((min(xs) - REACH, max(xs) + REACH))
        return placed

    def free(self, desired, reach, placed, low, high, blocked, net, side=0):
        """The free x nearest the desired one, off the blocked spans, on one side of the desired x if
        side is not 0. Trunks of SENSITIVE nets keep more than the pitch from other nets' trunks."""
        margin = TRUNK / 2 + SPACE

        def clear(x):
            if not low - 1e-9 <= x <= high + 1e-9:
                return False
            if any(a - margin < x < b + margin for a, b in blocked):
                return False
            if side and (x - desired) * side < -1e-9:
                return False
            for other_net, other, levels, pin in placed:
                span = (levels[0], len(self.sequence) * 2 if pin else levels[-1])
                pitch = TRUNK_PITCH * max(SENSITIVE.get(net, 1), SENSITIVE.get(other_net, 1)) if net != other_net else 0
                if span[0] <= reach[1] and reach[0] <= span[1] and abs(other - x) < pitch - 1e-9:
                    return False
            return True

        for step in range(int(self.width / GRID) + 1):
            for x in (desired + step * GRID, desired - step * GRID):
                if clear(snap(x)):
                    return snap(x)
        raise ValueError(f"no room for a trunk of {net} near {desired}")

    def assign(self, channel, trunks):
        """Pack the channel's nets on tracks, left edge first; track 0 lies next to the row."""
        spans = []
        for net in channel.nets:
            xs = [x for n, x in channel.stubs if n == net]
            joined = [x for other, x, levels, _ in trunks if other == net and channel.level in levels]
            if net in self.spine:
                xs.append(self.spine[net])
            if channel.keys & set(self.split.get(net, [])):
                # one track for each trunk, from its nearest pins
                groups = {x: [x] for x in joined}
                for x in xs:
                    groups[min(joined, key=lambda t: abs(t - x))].append(x)
                for index, (x, members) in enumerate(sorted(groups.items())):
                    spans.append((min(members) - REACH, max(members) + REACH, (net, index), [x]))
            else:
                spans.append((min(xs + joined) - REACH, max(xs + joined) + REACH, (net, 0), joined))
        # In a channel between two rows, the nets of the lower row alone take the lowest tracks and
        # those of the upper row alone the highest, so that no stub from one row meets one from the
        # other; nets of both rows lie between them.
        def band(net):
            if not channel.upper:
                return 0
            return 0 if net not in channel.upper else 2 if net not in channel.lower else 1

        channel.track = {}
        channel.span = {}
        channel.vias = {}
        count = 0
        for level in (0, 1, 2):
            ends = []
            for x0, x1, key, joined in sorted(span for span in spans if band(span[2][0]) == level):
                for index, end in enumerate(ends):
                    if end + SPACE <= x0:
                        break
                else:
                    index = len(ends)
                    ends.append(None)
                ends[index] = x1
                channel.track[key] = count + index
                channel.span[key] = (x0, x1)
                channel.vias[key] = joined
            count += len(ends)
        channel.count = count

        # a stub up from the lower row and one down from the upper row, of different nets, may
        # share an x only if the first one's track lies below the second one's
        if channel.upper:
            def track(net, x):
                return next(channel.track[key] for key in channel.track
                            if key[0] == net and channel.span[key][0] <= x <= channel.span[key][1])
            for net, x in channel.below:
                for other, x2 in channel.above:
                    if net != other and abs(x - x2) < 0.45 and track(net, x) >= track(other, x2):
                        raise ValueError(f"stubs of {net} at {x} and {other} at {x2} meet in a shared channel")
        channel.height = 2 * CLEAR + COMPARATOR_TRACK + (channel.count - 1) * COMPARATOR_PITCH if channel.count else EMPTY

    def draw(self):
        cell = self.cell
        channels = self.channels()
        trunks = self.trunks(channels)
        for channel in channels:
            self.assign(channel, trunks)

        y = 0.0
        wells, group = [], None
        for item in self.sequence:
            if isinstance(item, str):
                y = self.rail(item, y)
                if item == "VDD" and group:
                    group[1] = y
                else:
                    group = None
                continue
            lower, upper = item.lower_channel, item.upper_channel
            if not hasattr(lower, "y"):
                self.lay_tracks(lower, y)
                y = snap(y + lower.height)
            self.lay_tracks(upper, snap(y + item.height()))
            self.lay_row(item, y, lower, upper)
            if any(device_has(i[0], "nwell") for i in item.items):
                if group is None:
                    group = [y, None]
                    wells.append(group)
                group[1] = snap(y + item.height())
            else:
                group = None
            y = snap(y + item.height() + upper.height)
        height = snap(y + PIN_BAND)

        # met2 tracks, met3 trunks, pins on the top edge
        pins = {net: [] for net in COMPARATOR_PINS}
        for channel in channels:
            for key, index in channel.track.items():
                ty = channel.y[index]
                x0, x1 = channel.span[key]
                rect(cell, "met2", x0, ty - COMPARATOR_TRACK / 2, x1, ty + COMPARATOR_TRACK / 2)
                for x in channel.vias[key]:
                    via(cell, x, ty, "met2", "met3")
                if key[0] in self.spine and x0 <= self.spine[key[0]] <= x1:
                    via(cell, self.spine[key[0]], ty, "met1", "met2")
        ys = {channel.level: channel for channel in channels}
        for net, x, levels, pin in trunks:
            tys = [ys[level].y[ys[level].track[key]] for level in levels
                   for key in ys[level].track if key[0] == net and x in ys[level].vias[key]]
            top = max(tys) + 0.2
            if pin:
                top = height
                via(cell, x, snap(height - PIN_BAND / 2), "met2", "met3")
                pins[net].append((snap(x - 0.2), snap(height - PIN_BAND + 0.1), snap(x + 0.2), height))
                rect(cell, "met2", *pins[net][-1])
            rect(cell, "met3", x - TRUNK / 2, min(tys) - 0.2, x + TRUNK / 2, top)

        # supply spines
        for net, x in self.spine.items():
            spine = (snap(x - SPINE / 2), 0.0, snap(x + SPINE / 2), height)
            rect(cell, "met1", *spine)
            pins[net].append(spine)
        for net, (x0, y0, x1, y1) in self.rails:
            if net == "VSS":
                rect(cell, "met1", 0.0, y0, x0 + 0.3, y1)
            else:
                rect(cell, "met1", x1 - 0.3, y0, self.width, y1)

        # one nwell over each run of pfet rows and the n-tap rails among and above them
        for bottom, top in wells:
            rect(cell, "nwell", EDGE - 0.6, bottom, self.width, top)
        return types.SimpleNamespace(cell=cell, size=(self.width, height), pins=pins)

    def rail(self, net, y):
        device = tap_row("p" if net == "VSS" else "n", self.width - 1.0)
        x0, y0, x1, y1 = outline(device)
        start = 0.0 if net == "VSS" else 1.0
        rail = box(place(self.cell, device, start - x0, y - y0)["rail"])
        self.rails.append((net, rail))

        # strips from the row below that waited for this rail
        for x, width, start_y in self.waiting:
            rect(self.cell, "met1", x - width / 2, start_y, x + width / 2, rail[1] + 0.1)
        self.waiting = []
        return snap(y + y1 - y0)

    def lay_tracks(self, channel, bottom):
        # track 0 next to the row
        channel.bottom = bottom
        channel.y = []
        for index in range(channel.count):
            offset = CLEAR + COMPARATOR_TRACK / 2 + index * COMPARATOR_PITCH
            channel.y.append(snap(bottom + channel.height - offset if channel.side < 0 else bottom + offset))

    def lay_row(self, row, y, lower, upper):
        for item, x in zip(row.items, self.starts(row, self.axis)):
            device, gate, nets = item
            x0, y0, x1, y1 = outline(device)
            if row.gates_up:
                pins = place(self.cell, device, x - x0, y - y0)
            else:
                pins = place(self.cell, device, x - x0, y + y1, x_reflection=True)
            pins = {name: box(pin) for name, pin in pins.items()}
            bar = pins["g"]
            net = Row.gate_net(gate)
            if isinstance(gate, list):
                for index, finger in enumerate(gate):
                    self.stub(pins[f"g{index}"], finger, upper if row.gates_up else lower, STUB, row.gates_up)
            elif gate == "TIE":
                self.tie(pins, bar, len(nets))
            elif isinstance(gate, str) and gate.startswith(LOCAL):
                self.local(pins[f"sd{int(gate[len(LOCAL):])}"], bar, pins)
            elif net:
                x = Row.stub_x(bar, gate, self.axis)
                if not (bar[0] <= x - STUB / 2 and x + STUB / 2 <= bar[2]):
                    raise ValueError(f"the stub of {net} at {x} is off its bar")
                pad = bar if device.contacts else gate_contact(self.cell, pins["gc"], x, pins["gb"])
                stub = (snap(x - STUB / 2), pad[1], snap(x + STUB / 2), pad[3])
                self.stub(stub, net, upper if row.gates_up else lower, STUB, row.gates_up)
            for index, strip_net in enumerate(nets):
                if strip_net == LOCAL:
                    self.local(pins[f"sd{index}"], bar, pins)
                elif strip_net is not None:
                    strip = pins[f"sd{index}"]
                    self.stub(strip, strip_net, lower if row.gates_up else upper, strip[2] - strip[0], not row.gates_up)

    def local(self, strip, bar, pins):
        """met1 from a strip to its own gate bar: straight up or down where the strip lies under
        the bar, else across to the bar's middle as well. A bare bar gets a contact over the strip."""
        if "gc" in pins:
            bar = gate_contact(self.cell, pins["gc"], middle(strip), pins["gb"])
        x0, x1 = strip[0], strip[2]
        if min(x1, bar[2]) - max(x0, bar[0]) < 0.1:
            x0 = min(x0, middle(bar) - 0.115)
            x1 = max(x1, middle(bar) + 0.115)
        if bar[1] > strip[3]:
            rect(self.cell, "met1", x0, strip[3] - 0.1, x1, bar[3])
        else:
            rect(self.cell, "met1", x0, bar[1], x1, strip[1] + 0.1)

    def stub(self, pin, net, channel, width, up):
        """met1 from a pin across its channel to its track, or on to the rail beyond."""
        x = middle(pin)
        start = pin[3] - 0.05 if up else pin[1] + 0.05
        if net == channel.rail:
            if up:
                self.waiting.append((x, width, start))
            else:
                rail = self.rails[-1][1]
                rect(self.cell, "met1", x - width / 2, rail[3] - 0.1, x + width / 2, start)
            return
        key = next(key for key in channel.track if key[0] == net and channel.span[key][0] <= x <= channel.span[key][1])
        ty = channel.y[channel.track[key]]
        rect(self.cell, "met1", x - width / 2, min(start, ty), x + width / 2, max(start, ty))
        # stubs of one net that land close together on a track share their pads and, if closer than
        # the via spacing, their via
        near = [other for other in self.landed.setdefault(ty, []) if abs(other - x) < 0.45]
        for other in near:
            rect(self.cell, "met1", min(x, other) - 0.13, ty - 0.165, max(x, other) + 0.13, ty + 0.165)
        if all(abs(other - x) >= 0.32 for other in near):
            via(self.cell, x, ty, "met1", "met2")
            self.landed[ty].append(x)

    def tie(self, pins, bar, count):
        # dummy gate joined to the strip under its bar
        for index in range(count):
            strip = pins[f"sd{index}"]
            if bar[0] <= strip[0] and strip[2] <= bar[2]:
                if bar[1] > strip[3]:
                    rect(self.cell, "met1", strip[0], strip[3] - 0.05, strip[2], bar[1] + 0.05)
                else:
                    rect(self.cell, "met1", strip[0], bar[3] - 0.05, strip[2], strip[1] + 0.05)
                return
        raise ValueError("no strip under the gate bar of a dummy")


def draw_comparator(lib=None):
    sequence, plan, split = comparator_rows()
    return ComparatorPart("yelenv_cmpdac", sequence, plan, split).draw()



# Floorplan

PORTS = ["VDD", "VSS", "GNDRF", "G1", "G2", "VB", "VO", "VAV", "IREF", "EN", "CAL",
         "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "DOUTA"]
CHANNEL_TRACK = 0.3         # met1 channel tracks
CHANNEL_PITCH = 0.7
COLUMN = 0.3                # met2 risers into the channel
COLUMN_SPACE = 0.8          # between risers of different nets


def _boxes(value):
    return [value] if isinstance(value[0], (int, float)) else list(value)


def _offset(fixed, moving, lowest=0.0):
    """Smallest shift of the moving risers that keeps every pair of different nets apart."""
    shift = lowest
    while any(net != other and abs(x + shift - y) < COLUMN_SPACE for net, x in moving for other, y in fixed):
        shift = snap(shift + 0.05)
    return shift


def draw_core(lib=None):
    comparator, detector = draw_comparator(lib), draw_detector(lib)
    rm, cm, cc = draw_rm(), draw_cm(), draw_cc()
    top = gdstk.Cell("yelenv_core")

    # comparator at the origin, its pins on its top edge
    channel = comparator.size[1]
    pins = place(top, comparator, 0, 0)
    up = []
    for net, value in pins.items():
        for box in _boxes(value):
            if box[1] <= 0 and box[3] >= channel:
                x = centre(box)[0]
                via(top, x, channel - 0.4, "met1", "met2")
                up.append((net, x, channel - 0.565))
            elif box[3] >= channel:
                up.append((net, centre(box)[0], box[1]))

    # detector above the channel, shifted until its risers clear the comparator's
    bottom = [(net, centre(box)[0]) for net, value in detector.pins.items() for box in _boxes(value) if box[1] <= 0]
    shift = _offset([(net, x) for net, x, _ in up], bottom)

    # CC over the channel and the detector, its leads just past the detector's right edge
    cc_x = snap(shift + detector.size[0] + 0.3 - cc.pins["VSS"][0])
    cc_pins = place(top, cc, cc_x, channel + 1.3)

    # CM over RM to the right, RM's ends at its top just below the channel
    right = snap(max(comparator.size[0] + 2.0, cc_x + cc.size[0] + MIM_GAP))
    cm_pins = place(top, cm, right, 0)
    rm_pins = place(top, rm, right + 4.0 + rm.size[0], min(cm.size[1], channel) - 1.0, rotation=math.pi)
    vav_x = centre(cm_pins["VAV"])[0]
    end = centre(rm_pins["VAV"])
    line = cm_pins["VAV"]
    wire(top, "met1", [end, (vav_x, end[1])], 0.3)
    via(top, vav_x, end[1], "met1", "met2")
    rect(top, "met2", vav_x - 0.3, min(end[1] - 0.2, line[1]), vav_x + 0.3, max(end[1] + 0.2, line[3]))
    vo = centre(rm_pins["VO"])
    via(top, *vo, "met1", "met2")
    passive = [("VAV", vav_x, max(end[1], line[3])), ("VDD", centre(cm_pins["VDD"])[0], cm_pins["VDD"][3]),
               ("VO", *vo), ("VB", *centre(cc_pins["VB"])), ("VSS", *centre(cc_pins["VSS"]))]
    up += passive

    # one met1 track per net, met2 risers from both sides
    # VO's track lies lowest after the supplies, where the detector's risers, which come down to
    # the tracks above it, do not cross it, and only the comparator's VO pin and the passives on the
    # right reach it from below; VB, quiet, lies next to it.
    first = ["VDD", "VSS", "VO", "VB"]
    nets = sorted({net for net, _, _ in up} | {net for net, _ in bottom},
                  key=lambda net: (first.index(net) if net in first else len(first), net))
    track = {net: snap(channel + 1.0 + i * CHANNEL_PITCH) for i, net in enumerate(nets)}
    base = snap(channel + 1.0 + len(nets) * CHANNEL_PITCH + 0.6)
    place(top, detector, shift, base)
    down = [(net, snap(x + shift), base + 0.25) for net, x in bottom]
    reach = {net: [] for net in nets}
    for net, x, y in up + down:
        rect(top, "met2", x - COLUMN / 2, min(y, track[net] - 0.165), x + COLUMN / 2, max(y, track[net] + 0.165))
        via(top, x, track[net], "met1", "met2")
        reach[net].append(x)
    # Port tracks start at the left edge, where their labels are, except VO's, which spans its risers
    # only and is labelled at its left end.
    for net, xs in reach.items():
        start = 0.0 if net in PORTS and net != "VO" else min(xs) - 0.15
        rect(top, "met1", start, track[net] - CHANNEL_TRACK / 2, max(xs) + 0.15, track[net] + CHANNEL_TRACK / 2)
        if net in PORTS:
            label(top, net, "met1", start + 0.2, track[net])

    # ports at the detector's left edge
    for net, value in detector.pins.items():
        for box in _boxes(value):
            if net in PORTS and net not in track and box[0] <= 0:
                label(top, net, "met2", shift + 0.2, base + centre(box)[1])
    return top


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_core(library)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"yelenv_core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {sys.argv[0]} OUTPUT.gds")
    main(sys.argv[1])
