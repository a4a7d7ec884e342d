"""The sky130A PDK under $PDK_ROOT."""
import os
from pathlib import Path

NAME = "sky130A"


class KitError(RuntimeError):
    """The kit files are missing or not what LACON expects."""


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk_root) / NAME


def path(*parts):
    """A file or folder of the kit, which must exist."""
    found = root().joinpath(*parts)
    if not found.exists():
        raise KitError(f"no {found}")
    return found
