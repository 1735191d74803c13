"""ngspice drops the body temperature coefficients of sky130_fd_pr__res_xhigh_po.

The model card gives the body tc1 = -1.47e-3 - 5e-7 * rs (rs = 2000 ohm/sq, so -2.47e-3/K) and tc2 = 2.7e-6/K^2
about 25 C, and the heads tc1 = -4.3e-4 and tc2 = -1.3e-5. Because the body's value depends on its own voltage,
ngspice makes it a behavioural resistor and applies no temperature coefficient to it. One segment of w = 1 um and
l = 14 um is simulated at -40, 27 and 125 C and held against two hand calculations: heads only (what ngspice
does) and heads with body (what the card asks for).
"""

import re
from pathlib import Path

import pytest

from kongmbias import ngspice
from kongmbias.kits import load_kit, model_library

TEMPERATURES = (-40, 27, 125)
RS, WIDTH, LENGTH = 2000.0, 1.0, 14.0
BODY_TC = (-1.47e-3 - 5e-7 * RS, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25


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


def hand(temperature, body_follows_card):
    """Body and two heads of the card's geometry: leff = l - 0.0592, weff = w - 0.056, head 188.2/(weff + 1.41)."""
    weff, leff = WIDTH - 0.056, LENGTH - 0.0592
    body, head = RS * leff / weff, 188.2 / (weff + 1.41)
    body_factor = factor(BODY_TC, temperature) if body_follows_card else 1.0
    return body * body_factor + 2 * head * factor(HEAD_TC, temperature)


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
