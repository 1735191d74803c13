"""Process kits: one module a kit, each with the same names."""

import importlib
import os
from pathlib import Path


class KitError(Exception):
    pass


def load_kit(name):
    """The kit module, once its PDK is installed under PDK_ROOT."""
    try:
        kit = importlib.import_module(f"kongmbias.kits.{name}")
    except ModuleNotFoundError:
        raise KitError(f"kit {name} is not installed: kon-gmbias has no module for it") from None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not (Path(root) / kit.PDK).is_dir():
        raise KitError(f"kit {name} is not installed: {Path(root) / kit.PDK} does not exist")
    return kit


def model_library(kit):
    return Path(os.environ["PDK_ROOT"]) / kit.MODEL_LIBRARY
