"""Predictions against simulation"""

import math

TOLERANCE = 0.20

# Gains in dB, compared as ratios in V/V, since 20 % of a figure in dB lets a factor of six pass
GAINS_DB = {"dc_gain_db"}


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Relative error of a prediction and whether it lies within the tolerance."""
    if not simulated:
        raise ValueError("the simulated figure is zero")
    error = (predicted - simulated) / abs(simulated)
    return error, abs(error) <= tolerance


def volts_per_volt(gain_db):
    return 10 ** (gain_db / 20)


def compare_figure(name, predicted, simulated, tolerance=TOLERANCE):
    """compare(), with a gain in dB taken as its ratio in V/V. A gain change over temperature is a difference in
    dB, and stays compared as one."""
    if name in GAINS_DB:
        if not (math.isfinite(predicted) and math.isfinite(simulated)):
            raise ValueError(f"{name}: a gain that is not a number cannot be compared")
        return compare(volts_per_volt(predicted), volts_per_volt(simulated), tolerance)
    return compare(predicted, simulated, tolerance)


def shown(name, value):
    """A figure as printed beside others, a gain in V/V with its dB beside it."""
    if name in GAINS_DB:
        return f"{volts_per_volt(value):.4g} V/V ({value:.2f} dB)"
    return f"{value:.2f}"
