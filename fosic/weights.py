"""Feedback weights as ratios of unit output devices."""

from fractions import Fraction

# Feedback weights are ratios n/m of unit output devices
LARGEST_UNITS = 8


class WeightError(ValueError):
    """A weight that unit devices cannot make."""


def ratios():
    """Every ratio n/m of unit devices with 1 <= n, m <= 8, once each, rising."""
    return sorted({Fraction(n, m) for n in range(1, LARGEST_UNITS + 1) for m in range(1, LARGEST_UNITS + 1)})


def units(weight):
    """Feedback and forward units (n, m) of a weight n/m in its lowest terms."""
    fraction = Fraction(weight).limit_denominator(LARGEST_UNITS)
    if fraction <= 0 or fraction.numerator > LARGEST_UNITS or fraction.denominator > LARGEST_UNITS \
            or abs(float(fraction) - float(weight)) > 1e-9:
        raise WeightError(f"the feedback weight {weight} is no ratio of at most {LARGEST_UNITS} unit devices")
    return fraction.numerator, fraction.denominator


def forward_units(weights):
    """Units of each OTA's forward copy; OTA n has no forward copy."""
    return [units(weight)[1] for weight in weights[:-1]] + [0]


def as_fractions(values):
    """Weights read back from a budget, as the ratios that they were."""
    return [Fraction(value).limit_denominator(LARGEST_UNITS) for value in values]
