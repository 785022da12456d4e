# Primitive library cells
import importlib

GENERATORS = {
    "hbt_pair": "ametripler.primitives.hbt_pair",
    "mos_mirror": "ametripler.primitives.mos_mirror",
    "guard_ring": "ametripler.primitives.guard_ring",
    "transformer": "ametripler.primitives.transformer",
    "diff_route": "ametripler.primitives.diff_route",
}


class LibraryError(ValueError):
    pass


def generator(name):
    if name not in GENERATORS:
        raise LibraryError(f"no generator named {name!r}; known: {', '.join(sorted(GENERATORS))}")
    return importlib.import_module(GENERATORS[name])


def cells():
    listed = []
    for name in GENERATORS:
        module = generator(name)
        listed += [f"{name}_{size}" for size in module.SIZES]
    return listed


def resolve(cell):
    """Generator name and parameter values of a library cell such as hbt_pair_s."""
    for name in GENERATORS:
        prefix = f"{name}_"
        if cell.startswith(prefix):
            module = generator(name)
            size = cell[len(prefix):]
            if size in module.SIZES:
                return name, module.parameters(size)
    raise LibraryError(f"{cell!r} is not a cell of the library; known: {', '.join(cells())}")
