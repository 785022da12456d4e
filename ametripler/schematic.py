# Schematic writer
import os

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
