import pytest

import small_tables


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """gm/ID tables at tt on the small grid, built once for each test module that asks."""
    return small_tables.build(tmp_path_factory)
