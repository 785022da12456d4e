# Drawing helpers on kit layers
from .kit import Kit
from .pcell import PCellDriver, _pya
from .via import ViaRules, via_stack


class Canvas:
    def __init__(self, cell_name, kit_name="ihp-sg13g2"):
        self.pya = _pya()
        self.layout = self.pya.Layout()
        self.layout.dbu = 0.001
        self.driver = PCellDriver(self.layout, kit_name)
        self.kit = self.driver.kit
        self.top = self.layout.create_cell(cell_name)
        self.via_rules = ViaRules(self.kit)
        self.pins = []

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def via(self, x1, y1, x2, y2, bottom="Metal1", top="Metal2"):
        return via_stack(self.top, self.layout, (x1, y1, x2, y2), bottom, top, self.via_rules)

    def pin(self, name, metal, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, purpose="pin")
        text = self.pya.DText(name, self.pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(metal, "pin")).insert(text)
        self.top.shapes(self.layer(metal, "text")).insert(text)
        self.pins.append({"name": name, "layer": metal, "box_um": [x1, y1, x2, y2]})

    def place(self, pcell, x_um, y_um, **values):
        return self.driver.place(self.top, pcell, x_um, y_um, **values)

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

    def write(self, path):
        options = self.pya.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(path, options)
