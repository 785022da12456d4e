# Cell records read from the drawing
import math
import numbers

SIDES = ("left", "right", "bottom", "top")


class RecordError(ValueError):
    pass


def _grid_nm(grid_um):
    grid_nm = round(grid_um * 1000)
    if grid_nm <= 0 or abs(grid_nm - grid_um * 1000) > 1e-6:
        raise RecordError(f"grid {grid_um} um is not a whole number of nanometres")
    return grid_nm


def snap(value_um, grid_um):
    grid_nm = _grid_nm(grid_um)
    return round(value_um * 1000 / grid_nm) * grid_nm / 1000


def side_of(box, bounds, declared=None):
    """Side of bounds (left, bottom, right, top) that box lies nearest to.

    A pin equally near two sides (a bus end in a corner) takes the side that its generator
    declared, and is refused without one.
    """
    left, bottom, right, top = box
    distances = {
        "left": left - bounds[0],
        "right": bounds[2] - right,
        "bottom": bottom - bounds[1],
        "top": bounds[3] - top,
    }
    least = min(distances.values())
    nearest = [side for side in SIDES if distances[side] - least < 1e-6]
    if declared is not None:
        if declared not in nearest:
            raise RecordError(f"pin at {box} is declared on the {declared} side but lies nearest "
                              f"the {' and '.join(nearest)}")
        return declared
    if len(nearest) > 1:
        raise RecordError(f"pin at {box} lies as near the {' as the '.join(nearest)}; declare its side")
    return nearest[0]


def _pin_layers(kit):
    return [name[:-len(".pin")] for name in kit.layers if name.endswith(".pin")]


def pins(drawing, bounds):
    canvas = drawing.canvas
    grid = canvas.kit.grid
    found = []
    for metal in _pin_layers(canvas.kit):
        index = canvas.layout.find_layer(*canvas.kit.layer(metal, "pin"))
        if index is None:
            continue
        labels = canvas.texts(drawing.cell, metal, "pin")
        boxes = [shape.dbbox() for shape in drawing.cell.shapes(index).each()
                 if shape.is_box() or shape.is_polygon()]

        # pair each label with the pin shape under it
        used = set()
        for name, position in labels:
            under = [number for number, box in enumerate(boxes) if box.contains(position)]
            if not under:
                raise RecordError(f"{drawing.name}: pin label {name} on {metal} has no pin shape")
            box = boxes[under[0]]
            used.add(under[0])
            box_um = [snap(value, grid) for value in (box.left, box.bottom, box.right, box.top)]
            declared = drawing.pin_sides.get((name, metal, tuple(box_um)))
            try:
                side = side_of(box_um, bounds, declared)
            except RecordError as error:
                raise RecordError(f"{drawing.name}: pin {name} on {metal}: {error}") from error
            found.append({"name": name, "layer": metal, "box_um": box_um, "side": side})
        unlabelled = [boxes[number] for number in range(len(boxes)) if number not in used]
        if unlabelled:
            raise RecordError(f"{drawing.name}: pin shape on {metal} at {unlabelled[0]} has no label")
    return sorted(found, key=lambda pin: (pin["name"], SIDES.index(pin["side"]), pin["box_um"]))


def cell_record(drawing):
    bbox = drawing.cell.dbbox()
    if bbox.empty():
        raise RecordError(f"{drawing.name}: the cell is empty")
    grid = drawing.kit.grid
    bounds = [snap(value, grid) for value in (bbox.left, bbox.bottom, bbox.right, bbox.top)]
    return {"bbox_um": bounds, "pins": pins(drawing, bounds)}


def off_grid(record, grid_um, path="record"):
    """Every coordinate under a key ending in _um that is not a multiple of the grid.

    A mirror axis (axis_um) lies half way between two grid coordinates, so half a grid step
    is allowed there.
    """
    grid_nm = _grid_nm(grid_um)
    found = []

    def check(value, where, step_half_nm):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise RecordError(f"{where} is not a coordinate: {value!r}")
        half_nanometres = value * 2000
        if abs(half_nanometres - round(half_nanometres)) > 1e-6 or \
                round(half_nanometres) % step_half_nm:
            found.append((where, value))

    if isinstance(record, dict):
        for key, value in record.items():
            where = f"{path}.{key}"
            if key.endswith("_um"):
                step = grid_nm if key == "axis_um" else 2 * grid_nm
                for number, item in enumerate(value if isinstance(value, list) else [value]):
                    check(item, f"{where}[{number}]" if isinstance(value, list) else where, step)
            else:
                found += off_grid(value, grid_um, where)
    elif isinstance(record, list):
        for number, item in enumerate(record):
            found += off_grid(item, grid_um, f"{path}[{number}]")
    return found
