# SG13G2 kit facts
import contextlib
import json
import os
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import cached_property

KIT_NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return root


class Kit:
    def __init__(self, name=KIT_NAME):
        self.name = name
        self.root = os.path.join(pdk_root(), name)
        if not os.path.isdir(self.root):
            raise KitError(f"kit {name!r} is not installed under PDK_ROOT")
        if name != KIT_NAME:
            raise KitError(f"kit {name!r} is not supported; the generators draw for {KIT_NAME}")
        self.klayout_path = os.path.join(self.root, "libs.tech", "klayout")
        self.layer_properties = os.path.join(self.klayout_path, "tech", f"{TECHNOLOGY}.lyp")
        self.tech_params = os.path.join(
            self.klayout_path, "python", "sg13g2_pycell_lib", f"{TECHNOLOGY}_tech.json")
        self.magicrc = os.path.join(self.root, "libs.tech", "magic", f"{name}.magicrc")
        self.models = os.path.join(self.root, "libs.tech", "ngspice", "models")
        self.osdi = os.path.join(self.root, "libs.tech", "ngspice", "osdi")

    @contextlib.contextmanager
    def klayout_environment(self):
        # The kit's PCell library writes preprocessed modules under fixed names in the temporary
        # folder and removes them, so KLayout runs that start together race. Each run gets its own.
        with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
            yield dict(os.environ, KLAYOUT_PATH=self.klayout_path, TMPDIR=folder)

    @cached_property
    def layers(self):
        try:
            tree = ElementTree.parse(self.layer_properties)
        except (OSError, ElementTree.ParseError) as error:
            raise KitError(f"cannot read the kit's layer properties: {error}") from error
        table = {}
        for properties in tree.getroot().iter("properties"):
            name = properties.findtext("name")
            source = properties.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, datatype = source.split("@")[0].strip().split("/")
            table[name.strip()] = (int(layer), int(datatype))
        if not table:
            raise KitError("the kit's layer properties hold no layers")
        return table

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the kit's layer properties")
        return self.layers[key]

    @cached_property
    def rules(self):
        try:
            with open(self.tech_params) as handle:
                return json.load(handle)["techParams"]
        except (OSError, ValueError, KeyError) as error:
            raise KitError(f"cannot read the kit's rule values: {error}") from error

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"rule {key} is not in the kit's rule values")
        return float(self.rules[key])

    @property
    def grid(self):
        return self.rule("grid")
