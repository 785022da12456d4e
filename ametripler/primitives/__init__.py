# Primitive generators
import argparse
import copy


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
