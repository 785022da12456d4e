# Cell runner
import argparse
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class DrawError(RuntimeError):
    pass


def outputs(build_dir, name):
    return {
        "schematic": os.path.join(build_dir, "spice", f"{name}.spice"),
        "layout": os.path.join(build_dir, "gds", f"{name}.gds"),
        "record": os.path.join(build_dir, "sidecar", f"{name}.json"),
    }


def _jobs(jobs):
    from ametripler.library import generator

    checked = []
    for generator_name, values in jobs:
        module = generator(generator_name)
        values = module.parameters(**values)
        checked.append((generator_name, values))
    names = [values["name"] for _, values in checked]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DrawError(f"cell {', '.join(repeated)} is asked for twice")
    return checked


def write_schematics(jobs, build_dir):
    from ametripler.library import generator

    for generator_name, values in jobs:
        name, text = generator(generator_name).schematic(values)
        path = outputs(build_dir, name)["schematic"]
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"draw: wrote {path}", flush=True)


def draw_layouts(jobs, build_dir, kit_name):
    from ametripler.kit import Kit, KitError

    try:
        kit = Kit(kit_name)
    except KitError as error:
        raise DrawError(str(error)) from error
    build_dir = os.path.abspath(build_dir)

    # clear old outputs so that a failed run leaves nothing behind
    for _, values in jobs:
        for kind in ("layout", "record"):
            path = outputs(build_dir, values["name"])[kind]
            os.makedirs(os.path.dirname(path), exist_ok=True)
            if os.path.exists(path):
                os.remove(path)

    request = os.path.join(build_dir, "draw", "request.json")
    os.makedirs(os.path.dirname(request), exist_ok=True)
    with open(request, "w") as handle:
        json.dump({"kit": kit_name, "build": build_dir, "jobs": jobs}, handle, indent=1)

    # draw every cell in one KLayout run
    print(f"draw: drawing {len(jobs)} cells in one KLayout run", flush=True)
    command = ["klayout", "-zz", "-r", os.path.abspath(__file__), "-rd", f"request={request}"]
    try:
        with kit.klayout_environment() as environment:
            result = subprocess.run(command, env=environment)
    except OSError as error:
        raise DrawError(f"cannot start KLayout: {error}") from error
    missing = []
    for _, values in jobs:
        files = outputs(build_dir, values["name"])
        missing += [files[kind] for kind in ("layout", "record") if not os.path.exists(files[kind])]
    if result.returncode != 0 or missing:
        raise DrawError(f"KLayout ended with status {result.returncode}; "
                        f"missing {', '.join(missing) or 'nothing'}")


def build(jobs, build_dir="build", layout=True, kit_name="ihp-sg13g2"):
    """Write the schematic, layout and record of each (generator, values) job."""
    jobs = _jobs(jobs)
    write_schematics(jobs, build_dir)
    if layout:
        draw_layouts(jobs, build_dir, kit_name)


# inside KLayout
def _draw_request(path):
    from ametripler.layout import Canvas
    from ametripler.library import generator

    with open(path) as handle:
        request = json.load(handle)
    canvas = Canvas(request["kit"])
    drawn = []
    for generator_name, values in request["jobs"]:
        cell, record = generator(generator_name).draw(canvas, values)
        drawn.append((cell, record))
        print(f"draw: drew {cell.name}", flush=True)

    # write each cell with its subcells, then its record
    for cell, record in drawn:
        files = outputs(request["build"], cell.name)
        canvas.write(files["layout"], cell)
        with open(files["record"], "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")
        print(f"draw: wrote {files['layout']} and {files['record']}", flush=True)


def main(arguments=None):
    from ametripler.library import LibraryError, cells, resolve

    parser = argparse.ArgumentParser(description="draw library cells in one KLayout run")
    parser.add_argument("cells", nargs="*", help="library cells, such as hbt_pair_s")
    parser.add_argument("--library", action="store_true", help="every cell of the library")
    parser.add_argument("--list", action="store_true", help="print the library's cells and stop")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--schematic-only", action="store_true")
    options = parser.parse_args(arguments)
    if options.list:
        print(" ".join(cells()))
        return
    names = cells() if options.library else options.cells
    if not names:
        parser.error("name at least one cell, or --library")
    try:
        build([resolve(name) for name in names], options.build, not options.schematic_only,
              options.kit)
    except (LibraryError, DrawError, ValueError, RuntimeError) as error:
        parser.exit(1, f"draw: {error}\n")


if __name__ == "__main__":
    if "request" in globals():
        sys.path.insert(0, ROOT)
        _draw_request(globals()["request"])
    else:
        main()
