# SG13_dev PCell driver
from .kit import Kit, KitError, PCELL_LIBRARY, TECHNOLOGY


class PCellError(RuntimeError):
    pass


def _pya():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


class PCellDriver:
    def __init__(self, layout, kit_name="ihp-sg13g2"):
        try:
            self.kit = Kit(kit_name)
        except KitError as error:
            raise PCellError(str(error)) from error
        self.pya = _pya()
        self.layout = layout
        if layout.technology_name != TECHNOLOGY:
            layout.technology_name = TECHNOLOGY
        self.library = self.pya.Library.library_by_name(PCELL_LIBRARY, TECHNOLOGY)
        if self.library is None:
            raise PCellError(
                f"PCell library {PCELL_LIBRARY} is not loaded; run under 'klayout -zz -r' "
                "with KLAYOUT_PATH at the kit's klayout folder")
        self._cells = {}

    def parameters(self, pcell):
        declaration = self.library.layout().pcell_declaration(pcell)
        if declaration is None:
            raise PCellError(f"{PCELL_LIBRARY} has no PCell {pcell!r}")
        return {parameter.name: parameter for parameter in declaration.get_parameters()}

    def cell(self, pcell, **values):
        known = self.parameters(pcell)
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise PCellError(f"PCell {pcell} has no parameter {', '.join(unknown)}")
        for name, value in values.items():
            if not isinstance(value, str):
                raise PCellError(f"PCell {pcell} parameter {name} must be a string, got {value!r}")
        key = (pcell, tuple(sorted(values.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(pcell, PCELL_LIBRARY, dict(values))
            if cell is None:
                raise PCellError(f"PCell {pcell} could not be built from {values}")
            self._cells[key] = cell
        return self._cells[key]

    def place(self, parent, pcell, x_um, y_um, **values):
        cell = self.cell(pcell, **values)
        transform = self.pya.DTrans(self.pya.DVector(x_um, y_um))
        return parent.insert(self.pya.DCellInstArray(cell.cell_index(), transform))
