"""The Jinja2 environment that renders every netlist and deck."""

import jinja2


def environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("mouse_tuner", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, **values):
    return environment().get_template(template).render(**values)


def spice_number(value):
    """A number as SPICE reads it, without float noise (2.5000000000000004 -> 2.5)."""
    return f"{value:.6g}"
