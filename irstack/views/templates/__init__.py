# ----------------------------------------------------------------------------
# __init__.py
# Template environment of the view writers
# ----------------------------------------------------------------------------

import os

import jinja2

FOLDER = os.path.dirname(os.path.abspath(__file__))


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(FOLDER),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
