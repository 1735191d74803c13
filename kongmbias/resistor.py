"""The string's resistance at the kit's res corners and with the model card's temperature coefficients.

Each is a factor on the resistance that ngspice gives the kit's model at typical sheet resistance and the same
temperature, which is what the gm/ID table of xhigh_po holds. A res corner moves the sheet resistance of the body
and scales the heads, and the card's coefficients scale the body about 25 C. The heads keep the coefficients that
the table holds, since ngspice applies those.
"""

MODELS = ("kit", "card")
CORNERS = ("typical", "high", "low")


class ResistorError(Exception):
    pass


def parts(kit, width, length, sheet):
    """(body, both heads) of one segment in ohm."""
    weff, leff = width - kit.RESISTOR_WIDTH_BIAS, length - kit.RESISTOR_LENGTH_BIAS
    if weff <= 0 or leff <= 0:
        raise ResistorError(f"a {width:g} x {length:g} um segment has no body")
    head, head_width = kit.RESISTOR_HEAD
    return sheet * leff / weff, 2 * head / (weff + head_width)


def sheet(kit, corner):
    if corner not in kit.RESISTOR_SHEET_CORNERS:
        raise ResistorError(f"no res corner '{corner}' in {kit.NAME}")
    return kit.RESISTOR_SHEET + kit.RESISTOR_SHEET_CORNERS[corner]


def body_factor(kit, corner, temp):
    """The card's factor on the body at temp against tnom; its tc1 follows the corner's sheet resistance."""
    first, per_sheet, second = kit.RESISTOR_BODY_TC
    delta = temp - kit.RESISTOR_TNOM
    return 1 + (first + per_sheet * sheet(kit, corner)) * delta + second * delta * delta


def factor(kit, width, length, corner="typical", temp=27.0, model="kit"):
    """The segment's resistance over that of the kit's model at typical sheet resistance and temp."""
    if model not in MODELS:
        raise ResistorError(f"no resistor model '{model}'; the models are {', '.join(MODELS)}")
    typical_body, heads = parts(kit, width, length, kit.RESISTOR_SHEET)
    body, _ = parts(kit, width, length, sheet(kit, corner))
    if model == "card":
        body *= body_factor(kit, corner, temp)
    return (body + heads * kit.RESISTOR_HEAD_CORNERS[corner]) / (typical_body + heads)
