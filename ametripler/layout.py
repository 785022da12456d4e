# Drawing helpers on kit layers
from .kit import KIT_NAME
from .pcell import PCellDriver, _pya
from .via import ViaRules, via_stack


class LayoutError(RuntimeError):
    pass


class Canvas:
    def __init__(self, kit_name=KIT_NAME):
        self.pya = _pya()
        self.layout = self.pya.Layout()
        self.layout.dbu = 0.001
        self.driver = PCellDriver(self.layout, kit_name)
        self.kit = self.driver.kit
        self.via_rules = ViaRules(self.kit)

    def open(self, cell_name):
        if self.layout.has_cell(cell_name):
            raise LayoutError(f"cell {cell_name} is already drawn in this layout")
        return Drawing(self, self.layout.create_cell(cell_name))

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def region(self, cell, name, purpose="drawing"):
        index = self.layout.find_layer(*self.kit.layer(name, purpose))
        if index is None:
            return self.pya.Region()
        return self.pya.Region(cell.begin_shapes_rec(index))

    def texts(self, cell, name, purpose="drawing"):
        index = self.layout.find_layer(*self.kit.layer(name, purpose))
        found = []
        if index is None:
            return found
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.dtext.position()))
        return found

    def write(self, path, cell=None):
        options = self.pya.SaveLayoutOptions()
        options.format = "GDS2"
        if cell is not None:
            options.select_cell(cell.cell_index())
        self.layout.write(path, options)


class Drawing:
    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell
        self.pya = canvas.pya
        self.kit = canvas.kit
        self.via_rules = canvas.via_rules
        self.pin_sides = {}

    @property
    def name(self):
        return self.cell.name

    def layer(self, name, purpose="drawing"):
        return self.canvas.layer(name, purpose)

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name, purpose)).insert(box)
        return box

    def via(self, x1, y1, x2, y2, bottom="Metal1", top="Metal2"):
        return via_stack(self.cell, self.canvas.layout, (x1, y1, x2, y2), bottom, top,
                         self.via_rules)

    def pin(self, name, metal, x1, y1, x2, y2, side=None):
        from .record import snap

        self.box(metal, x1, y1, x2, y2)
        box = self.box(metal, x1, y1, x2, y2, purpose="pin")
        if side is not None:
            grid = self.kit.grid
            key = tuple(snap(value, grid) for value in (box.left, box.bottom, box.right, box.top))
            self.pin_sides[(name, metal, key)] = side
        text = self.pya.DText(name, self.pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layer(metal, "pin")).insert(text)
        self.cell.shapes(self.layer(metal, "text")).insert(text)

    def contact_row(self, x1, y1, x2, y2, horizontal):
        """One row of contacts, centred along the box and across it on the grid."""
        from .via import via_array

        rules = self.via_rules
        size = rules.dbu("Cnt_a")
        low, high = (x1, x2) if horizontal else (y1, y2)
        across = (y1 + y2) if horizontal else (x1 + x2)
        count, offset = via_array(round((high - low) * 1000), size, rules.dbu("Cnt_b"), 0)
        if count < 1:
            raise LayoutError(f"the box {x1}, {y1}, {x2}, {y2} um holds no contact")
        pitch = size + rules.dbu("Cnt_b")
        start = round(low * 1000) + offset // rules.grid * rules.grid
        middle = (round(across * 1000) // 2 - size // 2) // rules.grid * rules.grid
        for index in range(count):
            along = start + index * pitch
            first, second = (along, middle) if horizontal else (middle, along)
            self.box("Cont", first / 1000, second / 1000, (first + size) / 1000, (second + size) / 1000)
        return count

    def place(self, pcell, x_um, y_um, rotation_deg=0, **values):
        return self.canvas.driver.place(self.cell, pcell, x_um, y_um, rotation_deg, **values)

    def insert(self, child, x_um, y_um):
        transform = self.pya.DTrans(self.pya.DVector(x_um, y_um))
        return self.cell.insert(self.pya.DCellInstArray(child.cell_index(), transform))

    def region(self, name, purpose="drawing"):
        return self.canvas.region(self.cell, name, purpose)
