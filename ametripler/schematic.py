# Schematic writer
import os
import re

TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "templates")


class SchematicError(ValueError):
    pass


def render(template, parameters, required):
    import jinja2

    missing = [key for key in required if key not in parameters]
    if missing:
        raise SchematicError(f"{template}: missing parameter {', '.join(missing)}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template).render(**parameters)
    except jinja2.UndefinedError as error:
        raise SchematicError(f"{template}: {error}") from error


class Netlist:
    """Subcircuits of a block, each kept once whatever the number of cells that use it."""

    def __init__(self):
        self.subcircuits = {}

    def add(self, name, text):
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
            raise SchematicError(f"the text given for {name} holds no .subckt {name}")
        known = self.subcircuits.get(name)
        if known is not None and known != text:
            raise SchematicError(f"two different subcircuits are named {name}")
        self.subcircuits[name] = text
        return name

    def text(self):
        return "\n".join(self.subcircuits[name].rstrip("\n") for name in self.subcircuits) + "\n"
