"""Predictions against simulation"""

TOLERANCE = 0.20


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Relative error of a prediction and whether it lies within the tolerance."""
    if not simulated:
        raise ValueError("the simulated figure is zero")
    error = (predicted - simulated) / abs(simulated)
    return error, abs(error) <= tolerance
