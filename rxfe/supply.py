import numpy as np

from rxfe.measure import MeasureError


def impedance_figures(frequency, impedance, spots):
    """Peak magnitude, its frequency, and the magnitude at each spot frequency.

    The spots must lie inside the sweep; they are read by interpolation on a
    logarithmic frequency axis.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if frequency.size < 3 or frequency.shape != magnitude.shape:
        raise MeasureError("an impedance sweep needs at least 3 points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep frequency must rise")
    peak = int(np.argmax(magnitude))
    at = {}
    for spot in spots:
        if not frequency[0] <= spot <= frequency[-1]:
            raise MeasureError(f"{spot:g} Hz lies outside the sweep")
        at[spot] = float(np.interp(np.log(spot), np.log(frequency), magnitude))
    return float(magnitude[peak]), float(frequency[peak]), at
