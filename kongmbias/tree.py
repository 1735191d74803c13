"""Sizes of the distribution tree, by rules on the gm/ID tables and the kit's mismatch coefficients.

A copy of p1 carries a share of I1 into the pbias taps' NMOS reference, and an NMOS copy of that reference carries
the same current into the nbias taps' PMOS reference. Each reference and the tap mirrors of its kind share one
finger form and current density in strong inversion. Of the table's forms we take the one of least drawn area whose
tap against tap, the square root of two times gm/ID times a tap mirror's threshold sigma, stays below the target,
and whose reference, an error common to every tap of its kind, stays below a limit that the engine sets.
"""

import math
from dataclasses import dataclass
from fractions import Fraction

from kongmbias import gmid
from kongmbias.gmid import TableError

# The copies carry the largest of these shares of the spec's I1 that keeps them at or below COPY_CURRENT_A. Near
# that current the NMOS reference reaches strong inversion in the tables' longest form with its own sigma below
# 0.7 %; an eighth of 10 uA did not. A 2 uA block with copies at the whole of I1 left its NMOS reference 23 mV
# out of saturation at ff, 125 C and 1.62 V, so no share exceeds a quarter.
COPY_SHARES = (Fraction(1, 4), Fraction(1, 8), Fraction(1, 16))
COPY_CURRENT_A = 2.5e-6
# gm/ID of the references and tap mirrors at tt and 27 C: strong inversion, short of a saturation voltage that the
# cascodes cannot leave room for at 1.62 V. The PMOS reference's gate voltage stacks over the nbias copy and its
# cascode, which at sf, 125 C and 1.62 V kept 30 mV at a gm/ID of 11.3.
GM_ID_WINDOW = {"nfet": (9.0, 14.0), "pfet": (12.5, 18.0)}
# the longest-channel forms match best; below this length the tables' forms sit too close to weak inversion
LEAST_LENGTH = {"nfet": 1.0, "pfet": 1.0}
MOST_REFERENCE_FINGERS = 16
# tap against tap, in %, the prediction's target, and the share of it that the rule plans for; the cascodes and
# receivers add a little, which the prediction then holds
TAP_TARGET_PCT = 1.0
PLANNED_SHARE = 0.9
# width and length that a drawn finger adds to its gate, in um
FINGER_MARGIN = (1.0, 0.6)
# drain voltage of a reference at which its gm/ID is read
DRAIN_V = 0.3
TYPICAL = ("tt", 27.0)


class TreeError(Exception):
    """No form of the tables meets the rule; names the device."""


@dataclass(frozen=True)
class Form:
    """One kind's finger form: the reference's fingers and each tap mirror's, and the figures of the rule."""

    device: str
    width: float
    length: float
    reference: int
    taps: tuple
    gm_id: float
    pair_pct: float
    reference_pct: float = 0.0

    @property
    def area(self):
        """Drawn area of the reference, its taps and, for the NMOS reference, the nbias copy, which repeats it. A
        finger's contacts and gate strap add FINGER_MARGIN to its length and width, so narrow and long fingers cost
        more than their gate."""
        copies = 2 if self.device == "nfet" else 1
        fingers = copies * self.reference + sum(self.taps)
        return (self.width + FINGER_MARGIN[0]) * (self.length + FINGER_MARGIN[1]) * fingers


def even(count):
    """A whole, even and positive count as an int, or None. Every matched array ends in a dummy that shares its
    outer source, so its count of fingers is even."""
    return int(count) if count.denominator == 1 and count > 0 and count.numerator % 2 == 0 else None


def copy_share(current):
    """The copies' share of I1 for a reference current of current A."""
    return next((share for share in COPY_SHARES if share * current <= COPY_CURRENT_A * (1 + 1e-9)), COPY_SHARES[-1])


def copy_fingers(p1, share):
    """The copy's fingers of p1's form at a share of I1, or None where p1's count gives no whole share. An odd count
    is drawn without dummies, since a dummy shares only an even array's outer source."""
    count = share * p1
    return int(count) if count.denominator == 1 and count > 0 else None


def tap_fingers(ratio, reference, share):
    """A tap mirror's fingers for a tap of ratio on a reference of so many fingers that carries a share of I1, or
    None where no even count gives the ratio."""
    return even(Fraction(repr(ratio)) / share * reference)


def pair_pct(gm_id, sigma_v, fingers):
    """Tap against tap in %: two mirrors of so many fingers, each one's threshold sigma per finger sigma_v."""
    return 100.0 * math.sqrt(2.0) * gm_id * sigma_v / math.sqrt(fingers)


def choose(tables, coefficients, kit, device, current, ratios, reference_limit, share, clean=None):
    """The Form of least drawn area for the taps of one kind, ratios being theirs and current the reference's, which
    carries share of I1, with the reference's own sigma, gm/ID times its threshold sigma, at most reference_limit in
    %. Ties go to fewer reference fingers, then the narrower form."""
    table = tables.get(device, TYPICAL[0])
    found = []
    for width, length in gmid.sizes(tables.grid, device):
        if length < LEAST_LENGTH[device] or (clean and not clean(device, width, length)):
            continue
        sigma = coefficients.instance(device, width, length)
        for reference in range(2, MOST_REFERENCE_FINGERS + 1, 2):
            taps = tuple(tap_fingers(ratio, reference, share) for ratio in ratios)
            if None in taps:
                continue
            try:
                per_finger = current / reference
                vgs = table.vgs_for(per_finger, width, length, TYPICAL[1], DRAIN_V, 0.0)
                point = table.point(width, length, TYPICAL[1], vgs, DRAIN_V, 0.0)
            except TableError:
                continue
            gm_id = point.gm / point.id
            pair = pair_pct(gm_id, sigma, min(taps)) if taps else 0.0
            own = pair_pct(gm_id, sigma, reference) / math.sqrt(2.0)
            if pair > TAP_TARGET_PCT * PLANNED_SHARE:
                continue
            found.append(Form(device, width, length, reference, taps, gm_id, pair, own))
    if not found:
        raise TreeError(f"no {device} form of the tables holds tap against tap below "
                        f"{TAP_TARGET_PCT * PLANNED_SHARE:g} % at {current * 1e6:.3g} uA")
    return pick(found, device, reference_limit)


def pick(found, device, reference_limit):
    """The Form of least drawn area inside the gm/ID window whose reference holds its limit. Where none holds the
    limit, the least sigma of the reference inside the window goes, and where no form lies inside the window at
    this current, the strongest inversion; the prediction then judges the tree."""
    low, high = GM_ID_WINDOW[device]
    inside = [form for form in found if low <= form.gm_id <= high]
    within = [form for form in inside if form.reference_pct <= reference_limit]
    if within:
        return min(within, key=lambda form: (form.area, form.reference, form.width))
    if inside:
        return min(inside, key=lambda form: (form.reference_pct, form.area, form.reference, form.width))
    return min(found, key=lambda form: (abs(form.gm_id - low) if form.gm_id < low else form.gm_id - high, form.area,
                                        form.reference, form.width))
