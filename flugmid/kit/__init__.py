"""Process kits known to flugmid."""

import importlib

from flugmid import FlugmidError

KITS = {"ihp-sg13g2": "flugmid.kit.ihp_sg13g2"}


def load_kit(name, where="kit"):
    """Return the module of a kit; where names the file and key for the error."""
    if not isinstance(name, str) or name not in KITS:
        known = ", ".join(sorted(KITS))
        raise FlugmidError(f"{where}: unknown kit {name!r} (known: {known})")
    return importlib.import_module(KITS[name])
