"""Tests of the derived closed forms against "The Beta Multiplier"."""

import math

import pytest
from sympy import Rational, log, simplify, solve, sqrt

from kongmbias import theory
from kongmbias.theory import (
    I1, I2, K, Kn1, Kn2, R, UT, VT, aspect_n1, aspect_n2, aspect_p1, aspect_p2, gm_n1, gm_n2, gm_p1, gm_p2, i1, i2,
    m, mu_cox_n, mu_cox_p, n, v, v1, v2,
)

# m = (W/L)p2/(W/L)p1 and Kn1/Kn2 = (W/L)n1/(W/L)n2
GEOMETRY = {m: aspect_p2 / aspect_p1, Kn2: Kn1 * aspect_n2 / aspect_n1}
GAMMA = (gm_n2 / gm_n1) / (gm_p2 / gm_p1)


def same(derived, expected):
    return simplify(derived - expected) == 0


def same_running(derived, expected):
    return simplify(theory.running_branch(derived - expected)) == 0


def residual(loop):
    return (loop.equation.lhs - loop.equation.rhs).subs(I1, loop.current)


# square law, first section

def test_device_gm_is_the_document_gm():
    overdrive, gm = theory.device_square_law()

    assert same(gm(I1, Kn1), Kn1 * overdrive(I1, Kn1))
    assert same(gm(I1, Kn1), sqrt(2 * Kn1 * I1))
    assert same(Kn1 / 2 * overdrive(I1, Kn1) ** 2, I1)


def test_loop_closes_on_the_running_branch():
    assert same_running(residual(theory.strong_inversion()), 0)


def test_solved_current_is_spurious_below_the_limit():
    """m = 1/2 and Kn1 = Kn2 give sqrt(m*K) < 1; the squared root then misses the loop by 2*R*I1."""
    loop = theory.strong_inversion()
    values = {m: Rational(1, 2), Kn1: Rational(1, 1000), Kn2: Rational(1, 1000), R: 10000, VT: Rational(1, 2)}

    missed = residual(loop).subs(values)

    assert same(missed, 2 * (R * loop.current).subs(values))
    assert missed.evalf() > 0


def test_drop_matches_the_document():
    loop = theory.strong_inversion()
    document = sqrt(2 * I1 / Kn1) * (sqrt(m * Kn1 / Kn2) - 1)

    assert same_running(loop.drop, document.subs(I1, loop.current))


def test_gm_is_the_square_law_gm():
    loop = theory.strong_inversion()
    assert same_running(loop.gm, sqrt(2 * Kn1 * loop.current))


def test_gm_matches_the_document():
    document = 2 / R * (sqrt((aspect_p2 / aspect_p1) / (aspect_n2 / aspect_n1)) - 1)
    assert same(theory.strong_inversion().gm.subs(GEOMETRY), document)


def test_gmr_depends_on_geometry_only():
    gmr = theory.strong_inversion().gmr

    assert same(gmr, 2 * (sqrt(m * K) - 1))
    assert gmr.free_symbols == {m, K}


# body effect of n1

def test_weak_inversion():
    loop = theory.weak_inversion()

    assert same(residual(loop).subs(aspect_n1, K * aspect_n2), 0)
    assert same(loop.drop, UT * log(m * K))
    assert same(loop.gm, loop.current / (n * UT))
    assert same(loop.gmr, log(m * K) / n)


def test_strong_inversion_with_body_effect():
    loop = theory.strong_inversion_body()

    assert same_running(residual(loop), 0)
    assert same_running(loop.drop, sqrt(2 * I1 / (n * Kn1)).subs(I1, loop.current) * (sqrt(m * Kn1 / Kn2) - 1))
    assert same(loop.gmr, 2 * (sqrt(m * K) - 1) / n)
    assert same(loop.gmr, theory.strong_inversion().gmr / n)


def test_slope_factor_one_gives_the_document():
    plain, body, weak = theory.strong_inversion(), theory.strong_inversion_body(), theory.weak_inversion()
    document = sqrt(2 * I1 / Kn1) * (sqrt(m * Kn1 / Kn2) - 1)

    for derived, expected in zip(body[1:], plain[1:]):
        assert same(derived.subs(n, 1), expected)
    assert same_running(body.drop.subs(n, 1), document.subs(I1, body.current.subs(n, 1)))
    assert same(body.gmr.subs(n, 1), 2 * (sqrt(m * K) - 1))
    assert same(weak.gm.subs(n, 1), weak.current / UT)


# zero-input-impedance stage, second and third sections

def test_balance_matches_the_document():
    stage = theory.zero_input_stage()

    assert same(stage.gamma, GAMMA)
    assert same(stage.balance.lhs - stage.balance.rhs, i1 * (1 - GAMMA) - gm_p1 * v)


def test_balance_holds_for_the_small_signal_solution():
    equations = [i1 - gm_n1 * v1, i1 - gm_p1 * (v - v2), i2 - gm_n2 * v1, i2 + gm_p2 * v2]
    (solution,) = solve(equations, [i1, i2, v1, v2], dict=True)
    balance = theory.zero_input_stage().balance

    assert same((balance.lhs - balance.rhs).subs(solution), 0)


def test_gm_ratios_match_the_document():
    stage = theory.zero_input_stage()

    assert same(stage.ratio_n, sqrt(aspect_n2 * I2 / (aspect_n1 * I1)))
    assert same(stage.ratio_p, sqrt(aspect_p2 * I2 / (aspect_p1 * I1)))


def test_input_resistance_matches_the_document():
    assert same(theory.zero_input_stage().input_resistance, (1 - GAMMA) / gm_p1)


def test_gamma_depends_on_geometry_only():
    document = sqrt((aspect_n2 / aspect_n1) / (aspect_p2 / aspect_p1))
    geometry = theory.zero_input_stage().gamma_geometry

    assert same(geometry, document)
    assert not geometry.free_symbols & {I1, I2, mu_cox_n, mu_cox_p}


# float helpers

def test_square_law_by_hand():
    """m = 0.5, K = 8, R = 10 kOhm and Kn1 = 2 mA/V^2 give sqrt(m*K) = 2, so gm_n1 = 2/R*(2 - 1) = 200 uS,
    I1 = gm_n1^2/(2*Kn1) = 4e-8/4e-3 = 10 uA and gm_n1*R = 2."""
    current, gm, gmr = theory.square_law(0.5, 8, 10e3, 2e-3)

    assert current == pytest.approx(10e-6, rel=1e-12)
    assert gm == pytest.approx(200e-6, rel=1e-12)
    assert gmr == pytest.approx(2.0, rel=1e-12)


def test_square_law_follows_the_derivation():
    loop = theory.strong_inversion()
    values = {m: Rational(7, 10), K: 3, R: 25000, Kn1: Rational(1, 2000)}
    exact = [expression.subs(Kn2, Kn1 / K).subs(values) for expression in (loop.current, loop.gm, loop.gmr)]

    found = theory.square_law(0.7, 3, 25e3, 5e-4)

    assert found == pytest.approx([float(value) for value in exact], rel=1e-12)


def test_weak_inversion_gmr():
    assert theory.weak_inversion_gmr(0.5, 8, 1.3) == pytest.approx(math.log(4) / 1.3, rel=1e-12)
    assert theory.weak_inversion_gmr(0.5, 8, 1.3) == pytest.approx(
        float(theory.weak_inversion().gmr.subs({m: Rational(1, 2), K: 8, n: Rational(13, 10)})), rel=1e-12)


def test_just_above_the_limit():
    _, _, gmr = theory.square_law(0.5, 2.0402, 10e3, 2e-3)

    assert gmr == pytest.approx(0.02, rel=1e-9)
    assert theory.weak_inversion_gmr(0.5, 2.0402, 1) == pytest.approx(math.log(1.0201), rel=1e-9)


def refused(call, *arguments, match):
    with pytest.raises(ValueError, match=match) as error:
        call(*arguments)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("mirror, ratio", [(0.5, 2.0), (0.5, 1.9), (0.25, 1.0)])
def test_no_running_state(mirror, ratio):
    refused(theory.square_law, mirror, ratio, 10e3, 2e-3, match="no running state")
    refused(theory.weak_inversion_gmr, mirror, ratio, 1.3, match="no running state")


@pytest.mark.parametrize("arguments, name", [
    ((0.5, 8, 0.0, 2e-3), "R"),
    ((0.5, 8, -10e3, 2e-3), "R"),
    ((0.5, 8, math.nan, 2e-3), "R"),
    ((0.5, 8, math.inf, 2e-3), "R"),
    ((0.5, 8, 10e3, 0.0), "Kn1"),
    ((0.5, 8, 10e3, -2e-3), "Kn1"),
    ((0.5, 8, 10e3, math.nan), "Kn1"),
    ((math.nan, 8, 10e3, 2e-3), "m"),
    ((0.5, -8, 10e3, 2e-3), "K"),
    ((0.5, "eight", 10e3, 2e-3), "K"),
])
def test_square_law_refuses_garbled_input(arguments, name):
    refused(theory.square_law, *arguments, match=f"^{name} must be")


@pytest.mark.parametrize("slope_factor", [0.0, -1.3, 0.99, math.nan])
def test_weak_inversion_gmr_refuses_a_bad_slope_factor(slope_factor):
    refused(theory.weak_inversion_gmr, 0.5, 8, slope_factor, match="^slope factor n|^n must be")
