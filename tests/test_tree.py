"""The tree's finger counts and its choice of form, on stand-ins and on the tables in build/gmid."""

import math
from fractions import Fraction
from types import SimpleNamespace

import pytest

from kongmbias import gmid, mismatch, size, tree

# the general configuration's taps of each kind and the copies' current
RATIOS = (0.5, 0.5)
CURRENT = 2.5e-6
PLANNED_PCT = tree.TAP_TARGET_PCT * tree.PLANNED_SHARE


# the copies at a quarter of I1, so that the counts below are hand values
QUARTER = Fraction(1, 4)


@pytest.fixture(scope="module")
def coefficients(full_tables):
    mismatch.build_or_reuse(full_tables.kit, full_tables.folder, log=lambda line: None, jobs=2)
    return mismatch.load(full_tables.folder, full_tables.kit)


def clean(kit):
    return lambda device, width, length: size.clean(kit, device, width, length)


def one_size(tables, device, width, length):
    """The tables with one finger size of the device in their grid."""
    grid = SimpleNamespace(sizes={device: {"widths": (width,), "lengths": (length,)}})
    return SimpleNamespace(grid=grid, get=tables.get)


# finger counts: a tap array ends in a dummy, so its count is even; the copy may be odd

@pytest.mark.parametrize("p1, fingers", [(8, 2), (16, 4), (24, 6), (12, 3), (4, 1), (10, None), (2, None),
                                         (0, None)])
def test_copy_fingers_whole_and_not(p1, fingers):
    assert tree.copy_fingers(p1, QUARTER) == fingers


@pytest.mark.parametrize("ratio, reference, fingers", [
    (0.5, 1, 2),
    (0.5, 6, 12),
    (0.25, 4, 4),
    (0.25, 3, None),
    (0.3, 5, 6),
    (0.3, 4, None),
    (0.03125, 16, 2),
    (0.03125, 14, None),
    (0.5000001, 2, None),
])
def test_tap_fingers_even_and_not(ratio, reference, fingers):
    assert tree.tap_fingers(ratio, reference, QUARTER) == fingers


def test_tap_fingers_read_the_ratio_as_written():
    # 0.1 is no binary fraction, and its decimal text gives an even count where the float would not
    assert tree.tap_fingers(0.1, 5, QUARTER) == 2


@pytest.mark.parametrize("current, share", [
    (2e-6, Fraction(1, 4)),
    (10e-6, Fraction(1, 4)),
    (10.001e-6, Fraction(1, 8)),
    (20e-6, Fraction(1, 8)),
    (1e-3, Fraction(1, 16)),
])
def test_copy_share_keeps_the_copy_at_or_below_its_current(current, share):
    assert tree.copy_share(current) == share


def test_pair_pct_by_hand():
    # sqrt(2) * 10 * 5 mV over sqrt(4), in %
    assert tree.pair_pct(10.0, 5e-3, 4) == pytest.approx(3.5355339, rel=1e-7)
    assert tree.pair_pct(10.0, 5e-3, 16) == pytest.approx(tree.pair_pct(10.0, 5e-3, 4) / 2)


# the choice on stand-in tables

class Table:
    """A table whose every point has the gm/ID of its finger size."""

    def __init__(self, gm_id):
        self.gm_id = gm_id

    def vgs_for(self, current, width, length, temp, vds, vsb):
        return 0.5

    def point(self, width, length, temp, vgs, vds, vsb):
        return SimpleNamespace(gm=self.gm_id[(width, length)] * 1e-6, id=1e-6)


def stand_ins(widths, gm_id, sigma):
    """Tables and coefficients of nfet fingers 1 um long, the widths in the grid's order."""
    grid = SimpleNamespace(sizes={"nfet": {"widths": widths, "lengths": (1.0,)}})
    tables = SimpleNamespace(grid=grid, get=lambda device, corner: Table(gm_id))
    coefficients = SimpleNamespace(instance=lambda device, width, length: sigma[(width, length)])
    return tables, coefficients


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_choose_takes_the_least_area_in_either_order(widths):
    middle = sum(tree.GM_ID_WINDOW["nfet"]) / 2
    gm_id = {(1.0, 1.0): middle, (2.0, 1.0): middle}
    # the narrow finger matches worse and needs four reference fingers, the wide one holds the target with two
    sigma = {(1.0, 1.0): 0.015 / middle, (2.0, 1.0): 0.005 / middle}
    tables, coefficients = stand_ins(widths, gm_id, sigma)
    narrow = tree.Form("nfet", 1.0, 1.0, 4, (8, 8), middle, tree.pair_pct(middle, sigma[(1.0, 1.0)], 8))
    wide = tree.Form("nfet", 2.0, 1.0, 2, (4, 4), middle, tree.pair_pct(middle, sigma[(2.0, 1.0)], 4))
    assert tree.pair_pct(middle, sigma[(1.0, 1.0)], 4) > PLANNED_PCT > narrow.pair_pct
    assert wide.area < narrow.area

    form = tree.choose(tables, coefficients, None, "nfet", CURRENT, RATIOS, 10.0, QUARTER)
    assert (form.width, form.reference, form.taps) == (2.0, 2, (4, 4))
    assert form.pair_pct == pytest.approx(wide.pair_pct)


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
@pytest.mark.parametrize("factor, width", [(1.001, 1.0), (0.999, 2.0)])
def test_gm_id_just_past_the_window_leaves_a_form_out(widths, factor, width):
    low, high = tree.GM_ID_WINDOW["nfet"]
    # the wide finger is the cheaper, as above, with its gm/ID at the window's top
    middle = (low + high) / 2
    gm_id = {(1.0, 1.0): middle, (2.0, 1.0): high * factor}
    tables, coefficients = stand_ins(widths, gm_id, {(1.0, 1.0): 0.015 / middle, (2.0, 1.0): 0.005 / high})
    form = tree.choose(tables, coefficients, None, "nfet", CURRENT, RATIOS, 10.0, QUARTER)
    assert form.width == width


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_outside_the_window_the_nearest_gm_id_goes_in_either_order(widths):
    low, high = tree.GM_ID_WINDOW["nfet"]
    # the narrow finger is the cheaper, but lies 2 below the window and the wide one 1 above
    gm_id = {(1.0, 1.0): low - 2.0, (2.0, 1.0): high + 1.0}
    tables, coefficients = stand_ins(widths, gm_id, {(1.0, 1.0): 0.3e-3, (2.0, 1.0): 0.3e-3})
    form = tree.choose(tables, coefficients, None, "nfet", CURRENT, RATIOS, 10.0, QUARTER)
    assert form.width == 2.0


# the choice on the tables

def test_choose_gives_the_least_area_form_on_the_tables(full_tables, coefficients):
    kit = full_tables.kit
    for device in ("nfet", "pfet"):
        form = tree.choose(full_tables, coefficients, kit, device, CURRENT, RATIOS, 10.0, QUARTER, clean(kit))
        assert form.pair_pct < PLANNED_PCT
        assert form.taps == (2 * form.reference,) * 2
        low, high = tree.GM_ID_WINDOW[device]
        assert low <= form.gm_id <= high

        # gm/ID and tap against tap read again from the table and the coefficients
        table = full_tables.get(device, "tt")
        per_finger = CURRENT / form.reference
        vgs = table.vgs_for(per_finger, form.width, form.length, 27.0, tree.DRAIN_V, 0.0)
        point = table.point(form.width, form.length, 27.0, vgs, tree.DRAIN_V, 0.0)
        assert form.gm_id == pytest.approx(point.gm / point.id, rel=1e-9)
        sigma = coefficients.instance(device, form.width, form.length)
        expected = 100 * math.sqrt(2) * form.gm_id * sigma / math.sqrt(min(form.taps))
        assert form.pair_pct == pytest.approx(expected, rel=1e-9)

        # no finger size on its own gives a form of less area inside the window
        areas = []
        for width, length in gmid.sizes(full_tables.grid, device):
            try:
                alone = tree.choose(one_size(full_tables, device, width, length), coefficients, kit, device,
                                    CURRENT, RATIOS, 10.0, QUARTER, clean(kit))
            except tree.TreeError:
                continue
            if low <= alone.gm_id <= high:
                areas.append(alone.area)
        assert len(areas) > 1 and form.area == min(areas)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_limit_just_under_the_reference_s_sigma_moves_the_form(full_tables, coefficients, device):
    kit = full_tables.kit
    loose = tree.choose(full_tables, coefficients, kit, device, CURRENT, RATIOS, 10.0, QUARTER, clean(kit))
    limit = 0.99 * loose.reference_pct
    tight = tree.choose(full_tables, coefficients, kit, device, CURRENT, RATIOS, limit, QUARTER, clean(kit))
    assert tight.reference_pct <= limit < loose.reference_pct
    assert tight.area > loose.area
    assert tight.pair_pct < PLANNED_PCT


def test_a_tighter_reference_limit_raises_the_reference_count(full_tables, coefficients):
    # the PMOS reference of the general taps holds a tighter limit on more fingers
    kit = full_tables.kit
    loose = tree.choose(full_tables, coefficients, kit, "pfet", CURRENT, RATIOS, 10.0, QUARTER, clean(kit))
    tight = tree.choose(full_tables, coefficients, kit, "pfet", CURRENT, RATIOS, 0.99 * loose.reference_pct,
                        QUARTER, clean(kit))
    assert tight.reference > loose.reference
    assert tight.taps == (2 * tight.reference,) * 2


def test_a_reference_limit_that_no_form_holds_takes_the_least_reference_sigma(full_tables, coefficients):
    kit = full_tables.kit
    found = tree.choose(full_tables, coefficients, kit, "nfet", CURRENT, RATIOS, 0.0, QUARTER, clean(kit))
    limited = tree.choose(full_tables, coefficients, kit, "nfet", CURRENT, RATIOS, found.reference_pct, QUARTER,
                          clean(kit))
    assert found.reference_pct > 0.0
    assert limited.reference_pct == found.reference_pct


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_current_that_no_form_carries_fails(full_tables, coefficients, device):
    # 10 mA on 16 fingers lies past the gate range of every form of the tables
    kit = full_tables.kit
    with pytest.raises(tree.TreeError) as caught:
        tree.choose(full_tables, coefficients, kit, device, 10e-3, RATIOS, 10.0, QUARTER, clean(kit))
    assert str(caught.value).startswith(f"no {device} form of the tables holds tap against tap below 0.9 %")
