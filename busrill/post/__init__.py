# =============================================================================
# __init__.py : shared frame of the bench post scripts
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np


class PostError(Exception):
    pass


def figure(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise PostError(f"figure {name} is not finite")
    text = np.format_float_positional(value, precision=6, unique=False,
                                      fractional=False, trim="-")
    return f"{name} = {text}"


def _folder(arguments):
    if len(arguments) > 1:
        raise PostError("expected at most one argument, the raw file folder")
    if arguments:
        folder = arguments[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set and no folder was given")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such folder")
    return folder


def run(program, measure, arguments=None):
    """Print the lines of measure(folder), or one error line and exit 1."""
    arguments = sys.argv[1:] if arguments is None else arguments

    # Every figure is computed before any is printed, so a failure part way
    # through never leaves figures behind
    try:
        lines = measure(_folder(arguments))
    except Exception as error:
        text = " ".join(str(error).split()) or type(error).__name__
        print(f"{program}: error: {text}", file=sys.stderr)
        sys.exit(1)

    for line in lines:
        print(line)
