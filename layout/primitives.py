"""Drawing primitives for the gdstk layout scripts on sky130A; they know no cell."""

import datetime

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "capm": (89, 44), "hvtp": (78, 44), "lvtn": (125, 44),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
        "met5": (72, 16)}

# sheet (ohm/sq) and cut (ohm) resistances of the kit's Magic extraction rules at 27 C
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# metal's rise from 27 C to 125 C (about 3.3e-3 per kelvin)
METAL_HOT = 1.32

# cut size, cut space, margin to the enclosing metals
VIAS = {
    "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.09), "via2": (0.2, 0.2, 0.09),
    "via3": (0.2, 0.2, 0.1), "via4": (0.8, 0.8, 0.32),
}


def snap(value):
    return round(value / GRID) * GRID


def cut_count(via, width, height):
    size, space, margin = VIAS[via]
    per = lambda d: int((d - 2 * margin - size) / (size + space) + 1e-9) + 1
    return per(width) * per(height)


def segment_ohm(layer, length, width):
    return SHEET[layer] * length / width


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))

    def cuts(self, via, x0, y0, x1, y1, margin=None):
        size, space, default = VIAS[via]
        margin = default if margin is None else margin
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = int((x1 - x0 - 2 * margin - size) / (size + space) + 1e-6) + 1
        rows = int((y1 - y0 - 2 * margin - size) / (size + space) + 1e-6) + 1
        if min(x1 - x0, y1 - y0) < size + 2 * margin - 1e-9:
            raise ValueError(f"no room for {via} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = snap((x0 + x1 - span_x) / 2)
        bottom = snap((y0 + y1 - span_y) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(via, x, y, x + size, y + size)
        return columns * rows

    def text(self, layer, name, x, y):
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=5))

    def pin(self, layer, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *PINS[layer]))
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PINS[layer][0],
                                  texttype=PINS[layer][1]))

    def write(self, path):
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        # a fixed time stamp keeps the file identical from run to run
        library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))


def finger_row(lay, x0, y0, width, gates, nets, strip=0.36):
    """MOS fingers in one diffusion from (x0, y0): gate lengths left to right and the net of each
    strip between them (None for an uncontacted series node). Contacted strips get licon, li,
    mcon and a met1 strip over the diffusion. Returns the strip centres, the gate spans and the
    row's length."""
    if len(nets) != len(gates) + 1:
        raise ValueError("a finger row needs one strip more than it has gates")
    length = (len(gates) + 1) * strip + sum(gates)
    lay.rect("diff", x0, y0, x0 + length, y0 + width)
    centres, spans = [], []
    x = x0
    for index, net in enumerate(nets):
        centre = snap(x + strip / 2)
        centres.append(centre)
        if net is not None:
            for via, pitch, margin in (("licon", 0.34, 0.08), ("mcon", 0.36, 0.06)):
                count = int((width - 2 * margin - 0.17) / pitch + 1e-6) + 1
                bottom = snap(y0 + (width - (count - 1) * pitch - 0.17) / 2)
                for k in range(count):
                    y = bottom + k * pitch
                    lay.rect(via, centre - 0.085, y, centre + 0.085, y + 0.17)
            lay.rect("li", centre - 0.085, y0, centre + 0.085, y0 + width)
            lay.rect("met1", centre - 0.13, y0, centre + 0.13, y0 + width)
        x += strip
        if index < len(gates):
            spans.append((snap(x), snap(x + gates[index])))
            lay.rect("poly", x, y0 - 0.13, x + gates[index], y0 + width + 0.13)
            x += gates[index]
    return centres, spans, length


def tap_rail(lay, implant, x0, x1, yc, height=0.48):
    """Substrate or well tie under a met1 rail centred on yc: tap, its implant, licon, li and mcon."""
    tap = height - 0.08
    lay.rect("tap", x0, yc - tap / 2, x1, yc + tap / 2)
    lay.rect(implant, x0 - 0.125, yc - tap / 2 - 0.125, x1 + 0.125, yc + tap / 2 + 0.125)
    lay.rect("li", x0, yc - 0.085 - 0.08, x1, yc + 0.085 + 0.08)
    for via, pitch, margin in (("licon", 0.34, 0.12), ("mcon", 0.36, 0.06)):
        count = int((x1 - x0 - 2 * margin - 0.17) / pitch + 1e-6) + 1
        left = snap((x0 + x1 - (count - 1) * pitch - 0.17) / 2)
        for k in range(count):
            x = left + k * pitch
            lay.rect(via, x, yc - 0.085, x + 0.17, yc + 0.085)
    lay.rect("met1", x0, yc - height / 2, x1, yc + height / 2)


def poly_contact(lay, xc, yc, gate=0.15):
    """Poly pad on a gate column with licon, li and mcon; the caller draws met1 and NPC."""
    half = max(gate, 0.27) / 2
    lay.rect("poly", xc - half, yc - 0.165, xc + half, yc + 0.165)
    lay.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    lay.rect("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
    lay.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)


# res_high_po unit of the ladder and of the bias's replica: 5.73 um wide, heads of 2.08 um
RES_UNIT_W = 5.73
RES_UNIT_HEAD = 2.08


def res_unit(lay, xc, length):
    """A res_high_po unit standing on y = 0, body up to length, contacted up to met2 at both heads.

    Returns the resistance of one head's cuts from li to met2."""
    half = RES_UNIT_W / 2
    lay.rect("poly", xc - half, -RES_UNIT_HEAD, xc + half, length + RES_UNIT_HEAD)
    lay.rect("polyres", xc - half, 0, xc + half, length)
    for y0, y1 in ((length, length + RES_UNIT_HEAD), (-RES_UNIT_HEAD, 0)):
        body_edge = length if y0 == length else 0
        sign = 1 if y0 == length else -1
        for i in range(8):
            x = xc - 2.58 + 0.71 * i
            lay.rect("licon", x, body_edge, x + 0.19, body_edge + sign * 2.0)
        lay.rect("li", xc - half, body_edge - sign * 0.08, xc + half, body_edge + sign * RES_UNIT_HEAD)
        for i in range(16):
            for j in range(6):
                x = xc - 2.785 + 0.36 * i
                y = body_edge + sign * (0.01 + 0.36 * j)
                lay.rect("mcon", x, y, x + 0.17, y + sign * 0.17)
        lay.rect("met1", xc - 2.845, body_edge - sign * 0.025, xc + 2.845, body_edge + sign * 2.02)
        via1 = lay.cuts("via1", xc - 2.7, body_edge + sign * 0.1, xc + 2.7, body_edge + sign * 1.95)
        lay.rect("met2", xc - 2.8, body_edge + sign * 0.05, xc + 2.8, body_edge + sign * 2.0)
    return CUT["mcon"] / 96 + CUT["via1"] / via1
