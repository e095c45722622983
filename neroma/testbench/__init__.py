from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(name, **values):
    return TEMPLATES.get_template(name).render(**values)
