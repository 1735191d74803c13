"""ngspice drops the body temperature coefficients of sky130_fd_pr__res_xhigh_po.

The model card gives the body tc1 = -1.47e-3 - 5e-7 * rs (rs = 2000 ohm/sq, so -2.47e-3/K) and tc2 = 2.7e-6/K^2
about 25 C, and the heads tc1 = -4.3e-4 and tc2 = -1.3e-5. Because the body's value depends on its own voltage,
ngspice makes it a behavioural resistor and applies no temperature coefficient to it. One segment of w = 1 um and
l = 14 um is simulated at -40, 27 and 125 C and held against two hand calculations: heads only (what ngspice
does) and heads with body (what the card asks for). The study's wrapper is held against the second at 125 C.
"""

import re
from pathlib import Path

import pytest

from kongmbias import ngspice, resistor
from kongmbias.kits import load_kit, model_library

TEMPERATURES = (-40, 27, 125)
RS, WIDTH, LENGTH = 2000.0, 1.0, 14.0
BODY_TC = (-1.47e-3 - 5e-7 * RS, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25
WRAPPER = Path(__file__).resolve().parents[1] / "study" / "xhigh_po_card_tc.spice"
# section of the kit's library and its sheet resistance
SHEETS = {"typical": ("tt", 2000.0), "res_high": ("hh", 2300.0)}
STRING_SEGMENT = (5.0, 6.98)


def resistances(tmp_path):
    kit = load_kit("sky130")
    deck = f"""* one xhigh_po segment
.lib {model_library(kit)} tt
V1 a 0 0.1
X1 a 0 0 {kit.DEVICES['xhigh_po']} w={WIDTH} l={LENGTH}
Rplain b 0 resbody_card r=29534
V2 b 0 0.1
.model resbody_card r tc1={BODY_TC[0]} tc2={BODY_TC[1]} tnom={TNOM}
.control
foreach temperature {' '.join(map(str, TEMPERATURES))}
  option temp=$temperature
  op
  let segment = -0.1 / i(v1)
  let plain = -0.1 / i(v2)
  echo "segment_ohm = $&segment"
  echo "plain_ohm = $&plain"
end
.endc
.end
"""
    found = ngspice.run(deck, tmp_path, "segment", expected=["segment_ohm", "plain_ohm"])
    return dict(zip(TEMPERATURES, found["segment_ohm"])), dict(zip(TEMPERATURES, found["plain_ohm"]))


def factor(tc, temperature):
    delta = temperature - TNOM
    return 1 + tc[0] * delta + tc[1] * delta * delta


def hand(temperature, body_follows_card, sheet=RS, width=WIDTH, length=LENGTH):
    """Body and two heads of the card's geometry: leff = l - 0.0592, weff = w - 0.056, head 188.2/(weff + 1.41).
    The body's tc1 follows the sheet resistance."""
    weff, leff = width - 0.056, length - 0.0592
    body, head = sheet * leff / weff, 188.2 / (weff + 1.41)
    body_tc = (-1.47e-3 - 5e-7 * sheet, BODY_TC[1])
    body_factor = factor(body_tc, temperature) if body_follows_card else 1.0
    return body * body_factor + 2 * head * factor(HEAD_TC, temperature)


def wrapped(tmp_path, section):
    """{temperature: (study wrapper, kit device)} resistance of the string's segment at 27 and 125 C, in ohm."""
    kit = load_kit("sky130")
    width, length = STRING_SEGMENT
    deck = f"""* one string segment, wrapped and plain
.lib {model_library(kit)} {section}
.include {WRAPPER}
V1 a 0 0.1
X1 a 0 0 study_res_xhigh_po w={width} l={length}
V2 b 0 0.1
X2 b 0 0 {kit.DEVICES['xhigh_po']} w={width} l={length}
.control
foreach temperature 27 125
  option temp=$temperature
  op
  let study = -0.1 / i(v1)
  let plain = -0.1 / i(v2)
  echo "study_ohm = $&study"
  echo "kit_ohm = $&plain"
end
.endc
.end
"""
    found = ngspice.run(deck, tmp_path, f"wrapped_{section}", expected=["study_ohm", "kit_ohm"])
    return dict(zip((27, 125), zip(found["study_ohm"], found["kit_ohm"])))


@pytest.fixture(scope="module")
def segments(tmp_path_factory):
    """{(library section, temperature): (study wrapper, kit device)} of the string's segment."""
    folder = tmp_path_factory.mktemp("segments")
    return {(section, temperature): pair for section, _ in SHEETS.values()
            for temperature, pair in wrapped(folder, section).items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return resistances(tmp_path_factory.mktemp("segment"))


def test_model_card_still_holds_the_coefficients():
    text = Path(model_library(load_kit("sky130"))).parent.joinpath("continuous", "models_resistors.spice").read_text()
    assert re.search(r"\.model resbody r tc1 = \{-1\.47e-3-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = 2\.7e-6 tnom = 25", text)
    assert re.search(r"\.model reshead r tc1 = -4\.3e-4 tc2 = -1\.3e-5 tnom = 25", text)


@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_segment_follows_the_heads_only(simulated, temperature):
    segment, _ = simulated
    assert segment[temperature] == pytest.approx(hand(temperature, body_follows_card=False), rel=2e-3)


def test_segment_misses_the_card(simulated):
    segment, _ = simulated
    cold, hot = (segment[t] / segment[27] for t in (-40, 125))
    card_cold, card_hot = (hand(t, True) / hand(27, True) for t in (-40, 125))
    assert card_cold == pytest.approx(1.17, abs=0.01) and card_hot == pytest.approx(0.78, abs=0.01)
    assert abs(cold - 1) < 2e-3 and abs(hot - 1) < 2e-3


def test_plain_resistor_takes_the_card(simulated):
    """A second simulation: the same coefficients on a plain resistor are applied."""
    _, plain = simulated
    for temperature in TEMPERATURES:
        assert plain[temperature] / plain[27] == pytest.approx(factor(BODY_TC, temperature) / factor(BODY_TC, 27), rel=1e-4)


@pytest.mark.parametrize("sheet", sorted(SHEETS))
def test_study_wrapper_follows_the_card_at_125_c(segments, sheet):
    section, rs = SHEETS[sheet]
    width, length = STRING_SEGMENT
    card = hand(125, True, rs, width, length)
    study, kit_model = segments[(section, 125)]
    assert card / hand(25, True, rs, width, length) == pytest.approx(0.78 if sheet == "typical" else 0.765, abs=0.005)
    assert study == pytest.approx(card, rel=0.01)
    # the kit's model keeps the body flat, about 27 % above the card
    assert kit_model / card > 1.2


def test_study_wrapper_is_missing_from_every_signed_off_netlist():
    root = WRAPPER.parents[1]
    signed_off = [*root.joinpath("views").rglob("*.spice"), *root.joinpath("views").rglob("*.sp")]
    assert signed_off
    assert not [path for path in signed_off if "study_res_xhigh_po" in path.read_text()]


def test_a_fixed_tc1_misses_the_card_at_res_high():
    """The card's tc1 at typical sheet resistance, used at res high, lies outside the 1 % that the wrapper keeps."""
    width, length = STRING_SEGMENT
    weff, leff = width - 0.056, length - 0.0592
    body, head = 2300.0 * leff / weff, 188.2 / (weff + 1.41)
    fixed = body * factor(BODY_TC, 125) + 2 * head * factor(HEAD_TC, 125)
    assert abs(fixed / hand(125, True, 2300.0, width, length) - 1) > 0.01


# the engine's factor on the table's resistance

def test_factor_of_the_res_corner_against_the_kit_model(segments):
    kit = load_kit("sky130")
    width, length = STRING_SEGMENT
    simulated = segments[("hh", 27)][1] / segments[("tt", 27)][1]
    assert resistor.factor(kit, width, length, "high", 27.0, "kit") == pytest.approx(simulated, rel=2e-3)
    assert resistor.factor(kit, width, length, "low", 27.0, "kit") == pytest.approx(2 - simulated, rel=2e-3)


@pytest.mark.parametrize("sheet", sorted(SHEETS))
def test_card_factor_against_the_study_wrapper(segments, sheet):
    kit = load_kit("sky130")
    width, length = STRING_SEGMENT
    section = SHEETS[sheet][0]
    corner = "typical" if sheet == "typical" else "high"
    expected = segments[(section, 125)][0] / segments[("tt", 125)][1]
    assert resistor.factor(kit, width, length, corner, 125.0, "card") == pytest.approx(expected, rel=2e-3)


def test_factor_of_an_unknown_corner_or_model_fails():
    kit = load_kit("sky130")
    with pytest.raises(resistor.ResistorError, match="no res corner"):
        resistor.factor(kit, 5.0, 6.98, "nominal")
    with pytest.raises(resistor.ResistorError, match="no resistor model"):
        resistor.factor(kit, 5.0, 6.98, "high", 27.0, "silicon")
    with pytest.raises(resistor.ResistorError, match="no body"):
        resistor.factor(kit, 0.05, 6.98)
