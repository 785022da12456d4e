# Bench deck renderer
import argparse
import os

from ametripler.primitives import mos_mirror

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def _mirrors():
    listed = []
    for size in mos_mirror.SIZES:
        values = mos_mirror.parameters(size)
        listed.append({"name": values["name"], "key": size, "type": values["type"],
                       "ratio": f"{mos_mirror.ratio(values):g}"})
    return listed


DEFAULTS = {
    "pair": {"cell": "hbt_pair_l", "current": "20u", "header": []},
    "mirror": {"mirrors": _mirrors(), "current": "20u", "shift": "0", "header": []},
}


def render(bench, **context):
    import jinja2

    values = dict(DEFAULTS.get(bench, {}))
    values.update(context)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(BENCHES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(f"{bench}.sp.j2").render(**values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="render a bench deck")
    parser.add_argument("bench", choices=sorted(DEFAULTS))
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write(render(options.bench))
    print(f"bench: wrote {options.out}", flush=True)


if __name__ == "__main__":
    main()
