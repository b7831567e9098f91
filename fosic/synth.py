"""Coefficient matching of the FLF structure with output summation."""

import math
from dataclasses import dataclass

# Node k of the structure, with unit Gm and a capacitance tau_k:
#   tau_1 s V_1 = I_in - (F_1 V_1 + ... + F_n V_n)
#   tau_k s V_k = V_(k-1)                 for k = 2 to n
#   I_out       = beta_0 I_in + beta_1 V_1 + ... + beta_n V_n
# so that b_j = F_(n-j) tau_(n-j+1) ... tau_n with F_0 = F_n = 1, and
# V_k / I_in = (b_(n-k) / F_k) s^(n-k) / D(s).


class SynthesisError(ValueError):
    """A prototype that no FLF structure with positive time constants realises."""


@dataclass(frozen=True)
class Synthesis:
    denominator: tuple  # b_0 = 1 to b_n, s^0 first
    numerator: tuple  # a_0 to a_m, s^0 first, over the same b_0
    tau: tuple  # tau_1 to tau_n
    feedback: tuple  # F_1 to F_n
    beta: dict  # 0 for the input fed forward, k for OTA k's output copy

    @property
    def order(self):
        return len(self.tau)


def _power_name(power):
    return {0: "s^0", 1: "s"}.get(power, f"s^{power}")


def synthesise(denominator, numerator, feedback, normalised_at_hz=None):
    """tau, F and beta for N(s)/D(s); both polynomials from the highest power of s down.

    With normalised_at_hz, the polynomials are in s in rad/s, and s is divided by
    2 pi normalised_at_hz first."""
    order = len(denominator) - 1
    if order < 1:
        raise SynthesisError("the denominator must be of first order or higher")
    lowest_first = list(reversed([float(value) for value in denominator]))
    for power, value in enumerate(lowest_first):
        if not value > 0:
            raise SynthesisError(f"the {_power_name(power)} coefficient of the denominator is {value:g}; "
                                 "every coefficient must be positive for positive time constants")

    top = next((index for index, value in enumerate(numerator) if value != 0), None)
    if top is None:
        raise SynthesisError("the numerator is zero")
    numerator_lowest_first = list(reversed([float(value) for value in numerator[top:]]))
    if len(numerator_lowest_first) - 1 > order:
        raise SynthesisError(f"the numerator is of degree {len(numerator_lowest_first) - 1}, "
                             f"above the denominator's {order}")

    if len(feedback) != order:
        raise SynthesisError(f"{len(feedback)} feedback weights for a filter of order {order}; "
                             f"F_1 to F_{order} are needed")
    weights = [float(value) for value in feedback]
    for index, value in enumerate(weights, start=1):
        if not 0 < value < math.inf:
            raise SynthesisError(f"feedback weight F_{index} is {value:g}; it must be positive")
    if weights[-1] != 1:
        raise SynthesisError(f"feedback weight F_{order} is {weights[-1]:g}; the last one must be 1, "
                             "since it sets the constant term of D(s)")

    # normalise to b_0 = 1, and in frequency where asked
    scale = 2 * math.pi * normalised_at_hz if normalised_at_hz else 1.0
    b = [value * scale**power / lowest_first[0] for power, value in enumerate(lowest_first)]
    a = [value * scale**power / lowest_first[0] for power, value in enumerate(numerator_lowest_first)]

    # products P_j = tau_(n-j+1) ... tau_n = b_j / F_(n-j), with F_0 = 1
    weight = [1.0] + weights
    products = [b[j] / weight[order - j] for j in range(order + 1)]
    tau = tuple(products[order - k + 1] / products[order - k] for k in range(1, order + 1))

    beta = {}
    for power, value in enumerate(a):
        if value == 0:
            continue
        if power == order:
            # the input current fed forward gives a_n / b_n, and the rest of N(s) - beta_0 D(s)
            # below s^n falls to the nodes
            beta[0] = value / b[order]
        else:
            beta[order - power] = weights[order - power - 1] * value / b[power]
    if 0 in beta:
        for power in range(order):
            rest = (a[power] if power < len(a) else 0.0) - beta[0] * b[power]
            if rest == 0:
                beta.pop(order - power, None)
            else:
                beta[order - power] = weights[order - power - 1] * rest / b[power]

    return Synthesis(tuple(b), tuple(a), tau, tuple(weights), dict(sorted(beta.items())))


def from_design(design):
    """The synthesis of a design file's [prototype]."""
    prototype = design["prototype"]
    return synthesise(prototype["denominator"], prototype["numerator"], prototype["feedback"],
                      prototype.get("normalised_at_hz"))
