"""Figures that the command benches compute from simulated samples."""

import math


class MeasureError(ValueError):
    """Samples that no figure can be taken from."""


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(f"no {what}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite {what}: {values}")
    return values


def box_drift_ppm(temps, volts):
    """Box-method drift: output spread over the mean output and the temperature span."""
    temps = _finite(temps, "temperatures")
    volts = _finite(volts, "outputs")
    if len(temps) != len(volts):
        raise MeasureError(f"{len(temps)} temperatures for {len(volts)} outputs")
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("temperatures span no range")
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise MeasureError(f"mean output {mean} V is not positive")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def spread(values):
    values = _finite(values, "values")
    return max(values) - min(values)


def worst_deviation(values, reference):
    """Largest |value - reference| and its index."""
    values = _finite(values, "values")
    reference = _finite([reference], "reference")[0]
    index = max(range(len(values)), key=lambda i: abs(values[i] - reference))
    return abs(values[index] - reference), index


def settle_time(times, values, reference, tolerance, start):
    """Time from start until every later sample stays within tolerance of the reference.

    Returns None when the last sample is still outside the tolerance.
    """
    times = _finite(times, "sample times")
    values = _finite(values, "samples")
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} sample times for {len(values)} samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("sample times do not increase")
    reference = _finite([reference], "reference")[0]

    settled_at = None
    for time, value in zip(times, values):
        if abs(value - reference) > tolerance:
            settled_at = None
        elif settled_at is None:
            settled_at = time
    if settled_at is None:
        return None
    return max(settled_at - start, 0.0)
