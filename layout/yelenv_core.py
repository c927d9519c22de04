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
COMPARATOR_PAIR_FINGER = 2.0  # XM1 and XM2, two fingers each, ABBA
COMPARATOR_PAIR_L = 2.0
COMPARATOR_TAIL_UNITS = 10
COMPARATOR_TAIL_W = 10.0
COMPARATOR_TAIL_L = 2.0
COMPARATOR_LOAD_W = 0.5
COMPARATOR_LOAD_L = 2.0
DIODE_UNITS = 4             # load units per side
CROSS_UNITS = 5
HYSTERESIS_UNITS = 2
OUTPUT_UNITS = 2
LOAD_COLUMNS = 7            # load units per side in one row
GATE_SWITCH_W = 0.42
COMPARATOR_CLAMP_W = 1.0
OUTPUT_MIRROR_W = 1.0
OUTPUT_MIRROR_L = 1.0
COMPARATOR_INVERTER_N_W = 0.42
COMPARATOR_INVERTER_P_W = 0.84
COMPARATOR_LOGIC_L = 0.15

# trim DAC
BITS = 5
UNIT_W = 1.65
UNIT_L = 2.0
ARRAY_ROWS = 4              # ARRAY_ROWS * ARRAY_COLUMNS == 2 ** BITS, half-LSB unit included
ARRAY_COLUMNS = 8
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


def mos(kind, w, l, fingers=1):
    return _cached(_name(kind, "w", w, "l", l, "f", fingers), lambda cell: _draw_mos(cell, kind, w, l, fingers))


def _draw_mos(cell, kind, w, l, fingers):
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
    for x in centres:
        rect(cell, "poly", x - l / 2, y0 - 0.13, x + l / 2, contact + 0.25)
        rect(cell, "licon", x - 0.085, contact, x + 0.085, contact + 0.17)
        rect(cell, "mcon", x - 0.085, contact, x + 0.085, contact + 0.17)
    rect(cell, "poly", min(centres[0] - l / 2, centres[0] - 0.135), contact - 0.08,
         max(centres[-1] + l / 2, centres[-1] + 0.135), contact + 0.25)
    rect(cell, "npc", centres[0] - 0.185, contact - 0.1, centres[-1] + 0.185, contact + 0.27)
    reach = 0.25 if fingers == 1 else 0.165
    rect(cell, "li", centres[0] - reach, contact, centres[-1] + reach, contact + 0.17)
    reach = 0.23 if fingers == 1 else 0.145
    pins = {"g": (snap(centres[0] - reach), snap(contact - 0.03), snap(centres[-1] + reach), snap(contact + 0.2))}
    rect(cell, "met1", *pins["g"])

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


def nfet(w, l, fingers=1):
    return mos("nfet", w, l, fingers)


def pfet(w, l, fingers=1):
    return mos("pfet", w, l, fingers)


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
              + [(diode, "IREF:mirror", ["rail", "NBS:top", "rail"]), dummy,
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
    for level, name in enumerate(["VAV:top", "NB:top", "CALB_DET:top", "VO:top", "CALB_AMP:top",
                                  "ENB_AMP:top", "NBS:top", "ENB_REF:top"]):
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
COMPARATOR_PINS = ["VDD", "VSS", "VAV", "VO", "NB", "CAL", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "DOUTA"]


def outline(device):
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    return snap(x0), snap(y0), snap(x1), snap(y1)


def device_has(device, layer):
    return bool(device.cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def middle(pin):
    return snap((pin[0] + pin[2]) / 2)


class Row:
    """Devices side by side with every gate bar on one side; an item is (device, gate net, strip nets)."""

    def __init__(self, core, left=(), right=(), gates_up=True):
        self.core = list(core)
        self.left = list(left)
        self.right = list(right)
        self.gates_up = gates_up
        self.items = self.left + self.core + self.right

    @staticmethod
    def length(items):
        return sum(outline(item[0])[2] - outline(item[0])[0] for item in items) + GAP * max(len(items) - 1, 0)

    def span(self):
        sides = [self.length(side) + GAP for side in (self.left, self.right) if side]
        return self.length(self.core) + 2 * max(sides + [0])

    def height(self):
        return max(outline(item[0])[3] - outline(item[0])[1] for item in self.items)

    def starts(self, axis):
        # the core is centred on the axis, so mirrored cores stay mirrored
        x = axis - self.length(self.core) / 2 - (self.length(self.left) + GAP if self.left else 0)
        starts = []
        for item in self.items:
            starts.append(snap(x))
            x += outline(item[0])[2] - outline(item[0])[0] + GAP
        return starts

    def pins(self, axis):
        """(net, x, side) of every gate and strip; side is +1 for up and -1 for down."""
        up = 1 if self.gates_up else -1
        found = []
        for item, x in zip(self.items, self.starts(axis)):
            device, gate, nets = item
            dx = x - outline(device)[0]
            if gate not in (None, "TIE"):
                found.append((gate, snap(middle(device.pins["g"]) + dx), up))
            for index, net in enumerate(nets):
                if net is not None:
                    found.append((net, snap(middle(device.pins[f"sd{index}"]) + dx), -up))
        return found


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
    sequence = ["VSS", Row(full, gates_up=True)]
    for r, core in enumerate(array):
        gates_up = r % 2 == 1
        if gates_up:
            sequence.append("VSS")
        sequence.append(Row(core, gates_up=gates_up))
    sequence += [Row(full, gates_up=ARRAY_ROWS % 2 == 1), "VSS"]

    # tail under the pair, the comparator's mirror and the inverters beside it
    mirror = nfet(OUTPUT_MIRROR_W, OUTPUT_MIRROR_L)
    inverters = [(mirror, "ON", ["VSS", "ON"]), (mirror, "ON", ["VSS", "O1"]), (n_logic, "CAL", ["VSS", "CALB_C"]),
                 (n_logic, "O1", ["VSS", "O2"]), (n_logic, "O2", ["VSS", "DOUTA"])]
    inverters += [(n_logic, f"TRIM{bit}", ["VSS", f"TRIM{bit}B"]) for bit in range(BITS)]
    inverters.append((n_logic, "CAL", ["VSS", "CALB_D"]))
    half = (len(inverters) + 1) // 2
    tail = nfet(COMPARATOR_TAIL_W, COMPARATOR_TAIL_L, COMPARATOR_TAIL_UNITS)
    strips = ["VSS" if i % 2 == 0 else "TAIL" for i in range(COMPARATOR_TAIL_UNITS + 1)]
    sequence += [Row([(tail, "NB", strips)], inverters[:half], inverters[half:], gates_up=True), "VSS"]

    # input pair ABBA between the mirrored switches and clamps, the DAC's steering switches outside
    pair = nfet(COMPARATOR_PAIR_FINGER, COMPARATOR_PAIR_L)
    switch = nfet(GATE_SWITCH_W, COMPARATOR_LOGIC_L)
    clamp = nfet(COMPARATOR_CLAMP_W, COMPARATOR_LOGIC_L)
    core = [(switch, "CAL", ["NL", "GL"]), (switch, "CALB_C", ["NR", "GL"]), (clamp, "NL", ["NR", "NL"]),
            (pair, "VAV", ["TAIL", "NL"]), (pair, "VO", ["TAIL", "NR"]),
            (pair, "VO", ["NR", "TAIL"]), (pair, "VAV", ["NL", "TAIL"]),
            (clamp, "NR", ["NR", "NL"]), (switch, "CALB_C", ["GR", "NL"]), (switch, "CAL", ["GR", "NR"])]
    steer = nfet(STEER_W, STEER_L)
    switches = []
    for bit in range(BITS):
        switches += [(steer, f"TRIM{bit}", ["NL", f"C{bit}"]), (steer, f"TRIM{bit}B", [f"C{bit}", "NR"])]
    switches += [(steer, "CAL", ["NR", "CC"]), (steer, "CALB_D", ["CC", "VDD"])]
    half = len(switches) // 2
    sequence.append(Row(core, switches[:half], switches[half:], gates_up=True))

    # load units, counted from the centre out, the right side mirroring the left
    load = pfet(COMPARATOR_LOAD_W, COMPARATOR_LOAD_L)
    kinds = ["diode"] * DIODE_UNITS + ["cross"] * CROSS_UNITS + ["hysteresis"] * HYSTERESIS_UNITS \
        + ["output"] * OUTPUT_UNITS
    left_unit = {"diode": ("NL", "NL"), "cross": ("NR", "NL"), "hysteresis": ("GL", "NL"), "output": ("NL", "O1")}
    right_unit = {"diode": ("NR", "NR"), "cross": ("NL", "NR"), "hysteresis": ("GR", "NR"), "output": ("NR", "ON")}
    p_inverters = [[(p_logic, "CAL", ["VDD", "CALB_C"]), (p_logic, "O1", ["VDD", "O2"])],
                   [(p_logic, "O2", ["VDD", "DOUTA"])],
                   [(p_logic, f"TRIM{bit}", ["VDD", f"TRIM{bit}B"]) for bit in range(3)],
                   [(p_logic, f"TRIM{bit}", ["VDD", f"TRIM{bit}B"]) for bit in range(3, BITS)]
                   + [(p_logic, "CAL", ["VDD", "CALB_D"])]]
    for index, start in enumerate(range(0, len(kinds), LOAD_COLUMNS)):
        chunk = kinds[start:start + LOAD_COLUMNS]
        left = [(load, left_unit[k][0], ["VDD", left_unit[k][1]]) for k in reversed(chunk)]
        right = [(load, right_unit[k][0], [right_unit[k][1], "VDD"]) for k in chunk]
        extra = p_inverters[2 * index:2 * index + 2] if index < 2 else [[], []]
        if index % 2 == 1:
            sequence.append("VDD")
        sequence.append(Row(left + right, *extra, gates_up=index % 2 == 1))
    return sequence


class ComparatorPart:
    def __init__(self, name, sequence):
        self.cell = gdstk.Cell(name)
        self.sequence = sequence
        self.width = snap(max(item.span() for item in sequence if isinstance(item, Row)) + 2 * EDGE)
        self.axis = snap(self.width / 2)
        self.spine = {"VSS": snap(SPINE / 2), "VDD": snap(self.width - SPINE / 2)}
        self.rails = []
        self.waiting = []

    def channels(self):
        """Each row's lower and upper channel, with the rail beside it if any."""
        found = []
        for index, item in enumerate(self.sequence):
            if not isinstance(item, Row):
                continue
            below = self.sequence[index - 1] if index > 0 else None
            above = self.sequence[index + 1] if index + 1 < len(self.sequence) else None
            pins = item.pins(self.axis)
            for side, neighbour in ((-1, below), (1, above)):
                rail = neighbour if isinstance(neighbour, str) else None
                stubs = [(net, x) for net, x, s in pins if s == side]
                found.append(types.SimpleNamespace(row=item, side=side, rail=rail, stubs=stubs,
                                                   nets=sorted({n for n, _ in stubs if n != rail})))
        return found

    def trunks(self, channels):
        """x of a met3 trunk for every net in two channels or more, and for every external one."""
        seen = {}
        for channel in channels:
            for net in channel.nets:
                seen.setdefault(net, [[], 0])
                seen[net][0] += [x for n, x in channel.stubs if n == net]
                seen[net][1] += 1
        wanted = []
        for net, (xs, count) in seen.items():
            if net in self.spine:
                continue
            if count > 1 or net in COMPARATOR_PINS:
                wanted.append((sum(xs) / len(xs), net))
            elif len(xs) < 2:
                raise ValueError(f"net {net} has one pin and no trunk")

        # near the mean of each net's pins, pushed apart to the trunk pitch
        wanted.sort()
        low, high = EDGE + TRUNK, self.width - EDGE - TRUNK
        xs = []
        for desired, _ in wanted:
            xs.append(max(desired, low, xs[-1] + TRUNK_PITCH if xs else low))
        for i in reversed(range(len(xs))):
            xs[i] = min(xs[i], high if i == len(xs) - 1 else xs[i + 1] - TRUNK_PITCH)
        if xs and xs[0] < low - 1e-9:
            raise ValueError(f"{len(xs)} trunks do not fit in {self.width} um")
        return {net: snap(x) for (_, net), x in zip(wanted, xs)}

    def assign(self, channel, trunks):
        """Pack the channel's nets on tracks, left edge first; track 0 lies next to the row."""
        spans = []
        for net in channel.nets:
            xs = [x for n, x in channel.stubs if n == net]
            if net in trunks:
                xs.append(trunks[net])
            if net in self.spine:
                xs.append(self.spine[net])
            spans.append((min(xs) - REACH, max(xs) + REACH, net))
        ends = []
        channel.track = {}
        channel.span = {}
        for x0, x1, net in sorted(spans):
            for index, end in enumerate(ends):
                if end + SPACE <= x0:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = x1
            channel.track[net] = index
            channel.span[net] = (x0, x1)
        channel.count = len(ends)
        channel.height = 2 * CLEAR + COMPARATOR_TRACK + (channel.count - 1) * COMPARATOR_PITCH if channel.count else EMPTY

    def draw(self):
        cell = self.cell
        channels = self.channels()
        trunks = self.trunks(channels)
        for channel in channels:
            self.assign(channel, trunks)
        sides = {(id(c.row), c.side): c for c in channels}

        y = 0.0
        wells = []
        for item in self.sequence:
            if isinstance(item, str):
                y = self.rail(item, y)
                continue
            lower, upper = sides[id(item), -1], sides[id(item), 1]
            self.lay_tracks(lower, y)
            y = snap(y + lower.height)
            self.lay_tracks(upper, snap(y + item.height()))
            self.lay_row(item, y, lower, upper)
            if any(device_has(i[0], "nwell") for i in item.items):
                wells.append((y, snap(y + item.height())))
            y = snap(y + item.height() + upper.height)
        height = snap(y + PIN_BAND)

        # met2 tracks, met3 trunks, pins on the top edge
        pins = {net: [] for net in COMPARATOR_PINS}
        levels = {}
        for channel in channels:
            for net, index in channel.track.items():
                ty = channel.y[index]
                x0, x1 = channel.span[net]
                rect(cell, "met2", x0, ty - COMPARATOR_TRACK / 2, x1, ty + COMPARATOR_TRACK / 2)
                if net in trunks:
                    via(cell, trunks[net], ty, "met2", "met3")
                    levels.setdefault(net, []).append(ty)
                if net in self.spine:
                    via(cell, self.spine[net], ty, "met1", "met2")
        for net, x in trunks.items():
            ys = levels[net]
            top = max(ys) + 0.2
            if net in COMPARATOR_PINS:
                top = height
                via(cell, x, snap(height - PIN_BAND / 2), "met2", "met3")
                pins[net].append((snap(x - 0.2), snap(height - PIN_BAND + 0.1), snap(x + 0.2), height))
                rect(cell, "met2", *pins[net][-1])
            rect(cell, "met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, top)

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

        # one nwell over the pfet comparator_rows and the rails between them
        if wells:
            rect(cell, "nwell", EDGE - 0.6, min(w[0] for w in wells), self.width, max(w[1] for w in wells))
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
        for item, x in zip(row.items, row.starts(self.axis)):
            device, gate, nets = item
            x0, y0, x1, y1 = outline(device)
            if row.gates_up:
                pins = place(self.cell, device, x - x0, y - y0)
            else:
                pins = place(self.cell, device, x - x0, y + y1, x_reflection=True)
            pins = {name: box(pin) for name, pin in pins.items()}
            bar = pins["g"]
            if gate == "TIE":
                self.tie(pins, bar, len(nets))
            elif gate is not None:
                self.stub(bar, gate, upper if row.gates_up else lower, 0.23)
            for index, net in enumerate(nets):
                if net is not None:
                    strip = pins[f"sd{index}"]
                    self.stub(strip, net, lower if row.gates_up else upper, strip[2] - strip[0])

    def stub(self, pin, net, channel, width):
        """met1 from a pin across its channel to its track, or on to the rail beyond."""
        x = middle(pin)
        up = channel.side > 0
        start = pin[3] - 0.05 if up else pin[1] + 0.05
        if net == channel.rail:
            if up:
                self.waiting.append((x, width, start))
            else:
                rail = self.rails[-1][1]
                rect(self.cell, "met1", x - width / 2, rail[3] - 0.1, x + width / 2, start)
            return
        ty = channel.y[channel.track[net]]
        rect(self.cell, "met1", x - width / 2, min(start, ty), x + width / 2, max(start, ty))
        via(self.cell, x, ty, "met1", "met2")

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
    return ComparatorPart("yelenv_cmpdac", comparator_rows()).draw()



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
    nets = sorted({net for net, _, _ in up} | {net for net, _ in bottom}, key=lambda net: (net not in ("VSS", "VDD"), net))
    track = {net: snap(channel + 1.0 + i * CHANNEL_PITCH) for i, net in enumerate(nets)}
    base = snap(channel + 1.0 + len(nets) * CHANNEL_PITCH + 0.6)
    place(top, detector, shift, base)
    down = [(net, snap(x + shift), base + 0.25) for net, x in bottom]
    reach = {net: [] for net in nets}
    for net, x, y in up + down:
        rect(top, "met2", x - COLUMN / 2, min(y, track[net] - 0.165), x + COLUMN / 2, max(y, track[net] + 0.165))
        via(top, x, track[net], "met1", "met2")
        reach[net].append(x)
    for net, xs in reach.items():
        start = 0.0 if net in PORTS else min(xs) - 0.15
        rect(top, "met1", start, track[net] - CHANNEL_TRACK / 2, max(xs) + 0.15, track[net] + CHANNEL_TRACK / 2)
        if net in PORTS:
            label(top, net, "met1", 0.2, track[net])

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
