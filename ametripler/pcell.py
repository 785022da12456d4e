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
        values = {name: self._value(pcell, known[name], value) for name, value in values.items()}
        key = (pcell, tuple(sorted(values.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(pcell, PCELL_LIBRARY, dict(values))
            if cell is None:
                raise PCellError(f"PCell {pcell} could not be built from {values}")
            self._cells[key] = cell
        return self._cells[key]

    def _value(self, pcell, declaration, value):
        # Integer parameters (nr_r, Nx) go in as int, because the kit code compares them with
        # numbers and fails on a string. Every other parameter goes in as a string ("2u").
        name = declaration.name
        if declaration.type == self.pya.PCellParameterDeclaration.TypeInt:
            if isinstance(value, bool) or not isinstance(value, int):
                raise PCellError(f"PCell {pcell} parameter {name} must be an integer, got {value!r}")
            return value
        if not isinstance(value, str):
            raise PCellError(f"PCell {pcell} parameter {name} must be a string, got {value!r}")
        return value

    def place(self, parent, pcell, x_um, y_um, rotation_deg=0, **values):
        if type(rotation_deg) is not int or rotation_deg not in (0, 90, 180, 270):
            raise PCellError(f"PCell {pcell} rotation must be 0, 90, 180 or 270 degrees, "
                             f"got {rotation_deg!r}")
        cell = self.cell(pcell, **values)
        transform = self.pya.DTrans(rotation_deg // 90, False, self.pya.DVector(x_um, y_um))
        return parent.insert(self.pya.DCellInstArray(cell.cell_index(), transform))
