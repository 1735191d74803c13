import copy
from pathlib import Path

import pytest

import small_tables
from kongmbias import design_file, gmid
from kongmbias.kits import load_kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """gm/ID tables at tt on the small grid, built once for each test module that asks."""
    return small_tables.build(tmp_path_factory)


@pytest.fixture(scope="session")
def general():
    """The committed general design, loaded once for the session as a Design.

    Every test shares its one dictionary, so a test that changes the design works on copy.deepcopy(general.data)
    and loads that with design_file.loaded. We compare the dictionary with a copy at the end of the session, and a
    test that changed it anyway shows up as an error there.
    """
    design = design_file.load(ROOT / "views" / "general" / "design.json")
    kept = copy.deepcopy(design.data)
    yield design
    assert design.data == kept, "a test changed the shared general design; change a deep copy of it instead"


@pytest.fixture(scope="session")
def full_tables():
    """The gm/ID tables of every device and corner in build/gmid, built there first if they are missing or stale."""
    kit = load_kit("sky130")
    gmid.build_all(kit, ROOT / "build" / "gmid", log=lambda line: None)
    return gmid.Tables(ROOT / "build" / "gmid", kit)
