"""Blocks that flugmid can generate, one package each."""

import importlib
import re

from flugmid import FlugmidError


def load_block(name, where="cell"):
    """Return the package of a block; where names the file and key for the error."""
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise FlugmidError(f"{where}: {name!r} is not a block name")
    module = f"{__name__}.{name}"
    try:
        return importlib.import_module(module)
    except ModuleNotFoundError as error:
        if error.name != module:
            raise
        raise FlugmidError(f"{where}: no block {name!r} in flugmid/blocks") from None
