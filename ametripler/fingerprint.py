# Per-layer geometry fingerprints
import hashlib
import os


class FingerprintError(ValueError):
    pass


def _db():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


def read(path, cell_name=None):
    """Layout and cell of a GDS file; the top cell unless a name is given."""
    pya = _db()
    if not os.path.isfile(path):
        raise FingerprintError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FingerprintError(f"{path}: cannot be read as a layout: {error}") from error
    if cell_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise FingerprintError(f"{path}: expected one top cell, found {len(tops)}")
        return layout, layout.cell(tops[0])
    cell = layout.cell(cell_name)
    if cell is None:
        raise FingerprintError(f"{path}: no cell {cell_name}")
    return layout, cell


def fingerprint(layout, cell):
    """Shape count, merged area, bounding box and a digest of each layer, flattened."""
    pya = _db()
    dbu = layout.dbu
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = 0
        texts = []
        for found in cell.begin_shapes_rec(index).each():
            count += 1
            shape = found.shape()
            if shape.is_text():
                text = shape.text.transformed(found.trans())
                texts.append(f"{text.string}@{text.x},{text.y}")
        if count == 0:
            continue
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        polygons = sorted(str(polygon) for polygon in region.each())
        digest = hashlib.sha1("\n".join(polygons + sorted(texts)).encode()).hexdigest()
        box = region.bbox()
        bbox = [] if box.empty() else [round(value * dbu, 3) for value in
                                       (box.left, box.bottom, box.right, box.top)]
        layers[f"{info.layer}/{info.datatype}"] = {
            "shapes": count,
            "area_um2": round(region.area() * dbu * dbu, 6),
            "bbox_um": bbox,
            "digest": digest,
        }
    if not layers:
        raise FingerprintError(f"cell {cell.name} holds no shapes")
    return layers


def compare(expected, drawn):
    """Differences between two fingerprints, one line each."""
    differences = []
    for layer in sorted(set(expected) | set(drawn)):
        if layer not in drawn:
            differences.append(f"layer {layer} is missing")
            continue
        if layer not in expected:
            differences.append(f"layer {layer} is new")
            continue
        for key in ("shapes", "area_um2", "bbox_um", "digest"):
            if expected[layer].get(key) != drawn[layer].get(key):
                differences.append(f"layer {layer} {key}: {expected[layer].get(key)} "
                                   f"became {drawn[layer].get(key)}")
    return differences
