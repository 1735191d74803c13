"""Closed forms of the beta multiplier, derived with sympy from the equal gate voltages of n1 and n2.

The square law gives the loop of "The Beta Multiplier" (first section), and the EKV forms, referred to the body,
add the body effect of n1, whose source sits on R. The small-signal equations of the zero-input-impedance stage give
its input resistance and Gamma (second and third sections). A running state exists only where sqrt(m*K) > 1, and
the float helpers refuse any other input.
"""

import math
from functools import cache
from typing import NamedTuple

from sympy import Eq, Lambda, Symbol, diff, exp, expand, expand_log, factor, lambdify, simplify, solve, sqrt, symbols

# loop symbols
I1, R, m, K, n, UT, I0 = symbols("I1 R m K n U_T I_0", positive=True)
Kn1, Kn2 = symbols("K_n1 K_n2", positive=True)
VT = Symbol("V_T", positive=True)
VG, VS = symbols("V_G V_S", real=True)
aspect_n1, aspect_n2, aspect_p1, aspect_p2 = symbols("(W/L)_n1 (W/L)_n2 (W/L)_p1 (W/L)_p2", positive=True)
excess = Symbol("excess", positive=True)

# small-signal symbols
v, v1, v2, i1, i2 = symbols("v v1 v2 i1 i2", real=True)
gm_n1, gm_n2, gm_p1, gm_p2 = symbols("g_mn1 g_mn2 g_mp1 g_mp2", positive=True)
I2, mu_cox_n, mu_cox_p = symbols("I2 mu_n*C_ox mu_p*C_ox", positive=True)


class Loop(NamedTuple):
    """Equal gate voltages of n1 and n2, and the I1, R*I1, gm_n1 and gm_n1*R that close them."""

    equation: Eq
    current: object
    drop: object
    gm: object
    gmr: object


class Stage(NamedTuple):
    """i1*(1 - Gamma) = g_mp1*v, the gm ratios of each pair, r_in, and Gamma in gm and in geometry."""

    balance: Eq
    ratio_n: object
    ratio_p: object
    input_resistance: object
    gamma: object
    gamma_geometry: object


def running_branch(expression):
    """Writes sqrt(m*Kn1/Kn2) as 1 + excess with excess > 0, so that sympy may take the square roots of the loop."""
    return expression.subs(K, Kn1 / Kn2).subs(m, (1 + excess) ** 2 * Kn2 / Kn1)


def _on_branch(expression):
    return factor(running_branch(expression)).subs(excess, sqrt(m * Kn1 / Kn2) - 1)


@cache
def device_square_law():
    """Overdrive and gate transconductance of I = (gain/2)*x**2 with x = V_G - V_T, as functions of (I, gain)."""
    current, gain, overdrive = symbols("I gain x", positive=True)

    (root,) = solve(Eq(current, gain / 2 * overdrive**2), overdrive)
    slope = diff(gain / 2 * (VG - VT) ** 2, VG).subs(VG, VT + root)

    return Lambda((current, gain), root), Lambda((current, gain), slope)


@cache
def strong_inversion():
    overdrive, slope = device_square_law()

    equation = Eq(VT + overdrive(I1, Kn1) + R * I1, VT + overdrive(m * I1, Kn2))
    # I1 > 0 drops the zero-current state. solve squares sqrt(I1), so its root closes the loop only where
    # sqrt(m*K) > 1; below that it is spurious, and the float helpers refuse it.
    (current,) = solve(equation, I1)

    gm = _on_branch(slope(I1, Kn1).subs(I1, current))
    return Loop(equation, current, expand(R * current), gm, factor((gm * R).subs(Kn2, Kn1 / K)))


@cache
def strong_inversion_body():
    """EKV strong inversion, I = (Kn/(2n))*(V_G - V_T0 - n*V_S)**2, which is the square law in V_G - n*V_S with
    gain Kn/n; V_T stands for V_T0."""
    overdrive, _ = device_square_law()
    law = Kn1 / (2 * n) * (VG - VT - n * VS) ** 2

    gate_n1 = VT + n * R * I1 + overdrive(I1, Kn1 / n)
    gate_n2 = VT + overdrive(m * I1, Kn2 / n)
    equation = Eq(gate_n1, gate_n2)
    (current,) = solve(equation, I1)

    gm = diff(law, VG).subs(VS, R * I1).subs(VG, gate_n1)
    gm = _on_branch(gm.subs(I1, current))
    return Loop(equation, current, expand(R * current), gm, factor((gm * R).subs(Kn2, Kn1 / K)))


@cache
def weak_inversion():
    """EKV weak inversion, I = I_0*(W/L)*exp((V_G - V_T0 - n*V_S)/(n*U_T)), with V_T for V_T0."""

    def law(aspect, source):
        return I0 * aspect * exp((VG - VT - n * source) / (n * UT))

    (gate_n1,) = solve(Eq(I1, law(aspect_n1, R * I1)), VG)
    (gate_n2,) = solve(Eq(m * I1, law(aspect_n2, 0)), VG)
    equation = Eq(expand(expand_log(gate_n1)), expand(expand_log(gate_n2)))
    # The root turns negative below m*K = 1, where the loop has no running state.
    (current,) = solve(equation, I1)
    current = factor(expand_log(current.subs(aspect_n1, K * aspect_n2)))

    gm = simplify(diff(law(aspect_n1, VS), VG) / law(aspect_n1, VS)) * current
    return Loop(equation, current, R * current, gm, gm * R)


@cache
def zero_input_stage():
    """Small-signal loop of the zero-input-impedance stage, and Gamma under the square law."""
    _, slope = device_square_law()

    collected = solve([Eq(i1, gm_n1 * v1), Eq(i2, gm_n2 * v1), Eq(i2, -gm_p2 * v2)], [v1, v2, i2], dict=True)[0]
    loop = Eq(i1, gm_p1 * (v - v2)).subs(collected)
    residual = expand(loop.lhs - loop.rhs)
    gamma = 1 - residual.coeff(i1)
    balance = Eq(i1 * (1 - gamma), gm_p1 * v)

    (current,) = solve(balance, i1)
    input_resistance = simplify(v / current)

    devices = {gm_n1: slope(I1, mu_cox_n * aspect_n1), gm_n2: slope(I2, mu_cox_n * aspect_n2),
               gm_p1: slope(I1, mu_cox_p * aspect_p1), gm_p2: slope(I2, mu_cox_p * aspect_p2)}
    ratio_n, ratio_p = simplify((gm_n2 / gm_n1).subs(devices)), simplify((gm_p2 / gm_p1).subs(devices))
    return Stage(balance, ratio_n, ratio_p, input_resistance, gamma, simplify(gamma.subs(devices)))


# float helpers

@cache
def _square_law_numbers():
    loop = strong_inversion()
    values = [expression.subs(Kn2, Kn1 / K) for expression in (loop.current, loop.gm, loop.gmr)]
    return lambdify((m, K, R, Kn1), values, "math")


@cache
def _weak_inversion_gmr():
    return lambdify((m, K, n), weak_inversion().gmr, "math")


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a finite number above zero, got {value!r}")
    return number


def _running(mirror, ratio):
    mirror, ratio = _positive("m", mirror), _positive("K", ratio)
    if mirror * ratio <= 1:
        raise ValueError(f"m*K = {mirror * ratio:g} gives no running state; the loop needs m*K above 1")
    return mirror, ratio


def square_law(m, k, r_ohm, kp_n1):
    """I1 in A, gm_n1 in S and gm_n1*R of the square law without body effect; kp_n1 is Kn1 of the whole n1 in
    A/V^2."""
    mirror, ratio = _running(m, k)
    current, gm, gmr = _square_law_numbers()(mirror, ratio, _positive("R", r_ohm), _positive("Kn1", kp_n1))
    return float(current), float(gm), float(gmr)


def weak_inversion_gmr(m, k, n):
    mirror, ratio = _running(m, k)
    slope_factor = _positive("n", n)
    if slope_factor < 1:
        raise ValueError(f"slope factor n must be 1 or more, got {n!r}")
    return float(_weak_inversion_gmr()(mirror, ratio, slope_factor))
