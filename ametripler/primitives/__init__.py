# Primitive generators
import argparse
import copy
import math
import numbers


def seed(generator, sizes, required, size, overrides, error):
    """A library size's values with overrides, refused when a key is missing or unknown."""
    if size is not None and size not in sizes:
        raise error(f"{generator}: no size {size!r}; known: {', '.join(sizes)}")
    values = copy.deepcopy(sizes[size]) if size else {}
    if size:
        values["name"] = f"{generator}_{size}"
    values.update(overrides)
    missing = [key for key in required if key not in values]
    if missing:
        raise error(f"{generator}: missing parameter {', '.join(missing)}")
    unknown = sorted(set(values) - set(required))
    if unknown:
        raise error(f"{generator}: unknown parameter {', '.join(unknown)}")
    if not isinstance(values["name"], str) or not values["name"].isidentifier():
        raise error(f"{generator}: name must be an identifier, got {values['name']!r}")
    return values


def length(generator, key, value, step_um, error):
    """A positive length in um, in whole steps of step_um, rounded to the nanometre."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value <= 0:
        raise error(f"{generator}: {key} must be a positive length in um, got {value!r}")
    steps = value / step_um
    if abs(steps - round(steps)) > 1e-6:
        raise error(f"{generator}: {key} must be on the {step_um:g} um grid, got {value!r}")
    return round(float(value), 3)


def row_devices(order, names):
    """Each unit of a row order ("dabbad") with its own name and position."""
    count = {}
    listed = []
    for position, side in enumerate(order):
        count[side] = count.get(side, 0) + 1
        listed.append({"name": f"{names[side]}{count[side]}", "side": side, "position": position})
    return listed


def placed_devices(listed, grid):
    """Record entries of the placed units: origin and bounding box on the grid."""
    from ametripler.record import snap

    placed = []
    for device in listed:
        instance = device["instance"]
        box = instance.dbbox()
        placed.append({"name": device["name"], "side": device["side"],
                       "x_um": snap(instance.dtrans.disp.x, grid),
                       "y_um": snap(instance.dtrans.disp.y, grid),
                       "box_um": [snap(value, grid) for value in
                                  (box.left, box.bottom, box.right, box.top)]})
    return placed


def build(generator, values, build_dir, layout=True):
    from ametripler.draw import build as build_cells

    build_cells([(generator, values)], build_dir, layout)


def command_line(generator, description, sizes, parameters, options, arguments=None):
    """Draw one cell from a library size or own values, each option a parameter of the cell."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("size", nargs="?", choices=sorted(sizes))
    parser.add_argument("--build", default="build")
    parser.add_argument("--name")
    for key, settings in options.items():
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, **settings)
    parser.add_argument("--schematic-only", action="store_true")
    parsed = parser.parse_args(arguments)
    overrides = {key: getattr(parsed, key) for key in ["name", *options]
                 if getattr(parsed, key) is not None}
    try:
        build(generator, parameters(parsed.size, **overrides), parsed.build, not parsed.schematic_only)
    except (ValueError, RuntimeError) as error:
        parser.exit(1, f"{error}\n")
