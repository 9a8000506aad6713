"""Static and noise figures of a converter from its codes."""

import math

import numpy

LSB = 2.0 / 4096.0


class Failure(Exception):
    pass


def transition_levels(start, step, codes):
    """Code transition levels from a uniform sweep, by code density.

    Each code's width is its count times the step, so the level where code c begins is the
    start plus the widths of every lower code. The lowest and highest codes seen are cut by
    the ends of the sweep and give no level.
    """
    codes = numpy.asarray(codes, dtype=int)
    if codes.ndim != 1 or len(codes) < 3:
        raise Failure("too few conversions for transition levels")
    if not step > 0:
        raise Failure("the sweep step must be positive")
    lowest, highest = int(codes.min()), int(codes.max())
    if highest - lowest < 2:
        raise Failure("the sweep covers fewer than three codes")
    counts = numpy.bincount(codes - lowest, minlength=highest - lowest + 1)
    edges = start + step * numpy.cumsum(counts)
    levels = {}
    for code in range(lowest + 1, highest + 1):
        levels[code] = float(edges[code - 1 - lowest])
    return levels


def inl(levels):
    """INL of each transition in LSB against the least-squares line through the levels."""
    if len(levels) < 3:
        raise Failure("too few transition levels for a line")
    codes = numpy.array(sorted(levels), dtype=float)
    values = numpy.array([levels[int(code)] for code in codes])
    slope, intercept = numpy.polyfit(codes, values, 1)
    if not slope > 0:
        raise Failure("the transition levels do not rise with the code")
    errors = (values - (intercept + slope * codes)) / slope
    return {int(code): float(error) for code, error in zip(codes, errors)}


def worst(values):
    """Largest magnitude of a list of signed values."""
    values = list(values)
    if not values:
        raise Failure("nothing to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise Failure(f"not a finite value: {value}")
    return max(abs(value) for value in values)


def code_errors(inputs, codes):
    """Code minus the ideal 2048 u/Vref for each input."""
    inputs = numpy.asarray(inputs, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size == 0:
        raise Failure("inputs and codes do not pair up")
    return codes - 2048.0 * inputs


def noise_rms(estimates_lsb, vref):
    """Input-referred rms in uV from unrounded code estimates at one input."""
    estimates = numpy.asarray(estimates_lsb, dtype=float)
    if estimates.size < 10:
        raise Failure("too few conversions for a spread")
    if not numpy.all(numpy.isfinite(estimates)):
        raise Failure("an estimate is not finite")
    if not vref > 0:
        raise Failure("Vref must be positive")
    return float(numpy.std(estimates, ddof=1) * LSB * vref * 1e6)
