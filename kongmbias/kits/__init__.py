"""Process kits: one module a kit, each with the same names."""

import importlib
import os
from pathlib import Path


class KitError(Exception):
    pass


class Rules:
    """A kit module whose missing name fails with one line, where a drawing would otherwise read nothing."""

    def __init__(self, module):
        self._module = module

    def __getattr__(self, name):
        try:
            return getattr(self._module, name)
        except AttributeError:
            raise KitError(f"kit {self._module.NAME} lacks {name}, which kon-gmbias needs") from None


def load_kit(name):
    """The kit's rules, once its PDK is installed under PDK_ROOT."""
    try:
        kit = importlib.import_module(f"kongmbias.kits.{name}")
    except ModuleNotFoundError:
        raise KitError(f"kit {name} is not installed: kon-gmbias has no module for it") from None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not (Path(root) / kit.PDK).is_dir():
        raise KitError(f"kit {name} is not installed: {Path(root) / kit.PDK} does not exist")
    return Rules(kit)


def model_library(kit):
    return Path(os.environ["PDK_ROOT"]) / kit.MODEL_LIBRARY


def library_section(library, corner):
    """The lines of the corner's section of a model library, as written."""
    library = Path(library)
    try:
        lines = library.read_text(errors="replace").splitlines()
    except OSError as error:
        raise KitError(f"{library}: cannot read the model library ({error.strerror})") from None
    section, inside = [], False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == corner:
            inside = True
        elif len(words) >= 2 and words[0].lower() == ".endl" and words[1] == corner:
            break
        elif inside:
            section.append(line)
    if not section:
        raise KitError(f"{library}: no section for corner {corner}")
    return section
