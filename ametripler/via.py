# Via-stack generator
import math

from .kit import Kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# rule keys a via: size, space, space in a large array, array count, lower and upper enclosure
VIA_RULES = {
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c1", "Mn_c1"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Mn_c1"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Mn_c1"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1", "Mn_c1"),
    "TopVia1": ("TV1_a", "TV1_b", "TV1_b", None, "TV1_c", "TV1_d"),
    "TopVia2": ("TV2_a", "TV2_b", "TV2_b", None, "TV2_c", "TV2_d"),
}

# rule keys a metal: width, area
METAL_RULES = {
    "Metal1": ("M1_a", "M1_d"),
    "Metal2": ("Mn_a", "Mn_d"),
    "Metal3": ("Mn_a", "Mn_d"),
    "Metal4": ("Mn_a", "Mn_d"),
    "Metal5": ("Mn_a", "Mn_d"),
    "TopMetal1": ("TM1_a", None),
    "TopMetal2": ("TM2_a", None),
}


class ViaError(ValueError):
    pass


def _grid_units(value_um, grid_dbu):
    return int(math.ceil(round(value_um * 1000) / grid_dbu - 1e-9)) * grid_dbu


class ViaRules:
    def __init__(self, kit=None):
        self.kit = kit or Kit()
        self.grid = int(round(self.kit.grid * 1000))

    def dbu(self, key):
        return _grid_units(self.kit.rule(key), self.grid)

    def via(self, name):
        size, space, array_space, array_count, lower, upper = VIA_RULES[name]
        count = int(self.kit.rule(array_count)) if array_count else None
        return {
            "size": self.dbu(size),
            "space": self.dbu(space),
            "array_space": self.dbu(array_space),
            "array_count": count,
            "enclosure": max(self.dbu(lower), self.dbu(upper)),
        }

    def metal(self, name):
        width, area = METAL_RULES[name]
        return {
            "width": self.dbu(width),
            "area": self.kit.rule(area) * 1e6 if area else 0.0,
        }


def via_array(length, size, space, enclosure):
    """Count and first offset of vias that fit along one edge, in dbu."""
    usable = length - 2 * enclosure
    if usable < size:
        return 0, 0
    count = (usable + space) // (size + space)
    span = count * size + (count - 1) * space
    return count, (length - span) // 2


def _snap_down(value, grid):
    return (value // grid) * grid


def via_stack(cell, layout, box_um, bottom="Metal1", top="Metal2", rules=None):
    """Draw metal from bottom to top over box_um (x1, y1, x2, y2) with via arrays between."""
    rules = rules or ViaRules()
    if bottom not in METALS or top not in METALS:
        raise ViaError(f"via stack from {bottom} to {top}: unknown metal")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ViaError(f"via stack from {bottom} to {top}: bottom must lie below top")

    x1, y1, x2, y2 = (int(round(value * 1000)) for value in box_um)
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    grid = rules.grid

    # grow each metal pad to its minimum area
    for name in METALS[low:high + 1]:
        metal = rules.metal(name)
        width, height = x2 - x1, y2 - y1
        if min(width, height) < metal["width"]:
            raise ViaError(f"via stack box is narrower than the {name} width rule")
        grow = 0
        while (width + 2 * grow) * (height + 2 * grow) < metal["area"]:
            grow += grid
        layer = layout.layer(*rules.kit.layer(name))
        cell.shapes(layer).insert(_box(layout, x1 - grow, y1 - grow, x2 + grow, y2 + grow))

    # fill each cut layer
    for name in VIAS[low:high]:
        via = rules.via(name)
        space = via["space"]
        columns, x_offset = via_array(x2 - x1, via["size"], space, via["enclosure"])
        rows, y_offset = via_array(y2 - y1, via["size"], space, via["enclosure"])
        if via["array_count"] and columns > via["array_count"] and rows > via["array_count"]:
            space = via["array_space"]
            columns, x_offset = via_array(x2 - x1, via["size"], space, via["enclosure"])
            rows, y_offset = via_array(y2 - y1, via["size"], space, via["enclosure"])
        if columns == 0 or rows == 0:
            raise ViaError(f"via stack box {box_um} holds no {name}")
        x_start = x1 + _snap_down(x_offset, grid)
        y_start = y1 + _snap_down(y_offset, grid)
        layer = layout.layer(*rules.kit.layer(name))
        pitch = via["size"] + space
        for column in range(columns):
            for row in range(rows):
                left = x_start + column * pitch
                bottom_edge = y_start + row * pitch
                cell.shapes(layer).insert(
                    _box(layout, left, bottom_edge, left + via["size"], bottom_edge + via["size"]))
    return columns, rows


def _box(layout, x1, y1, x2, y2):
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    scale = layout.dbu * 1000
    return pya.Box(int(round(x1 / scale)), int(round(y1 / scale)),
                   int(round(x2 / scale)), int(round(y2 / scale)))
