import numpy as np

from rxfe.measure import MeasureError


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point.

    voltage_ratio is -v(amplifier side) / v(load side) with a series voltage
    source injected, current_ratio the current into the amplifier's side over
    the current into the load's side with a shunt current injected. The
    combination is exact when neither side is a pure source, which a break at
    the bleed gates is not.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError("the two injections hold different or no points")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("an injection ratio is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Phase margin in degrees, the unity-gain frequency and the loop gain at the lowest frequency.

    The phase is followed from the lowest frequency, where a negative feedback
    loop's gain is real and positive. A loop gain that stays below unity has
    no crossing and reads 180 degrees, with no unity frequency; one still at or
    above unity at the top of the sweep is undecided and refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise MeasureError("the sweep and the loop gain differ in length or are too short")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain or its frequencies are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and rising")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at a point of the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = float(magnitude[0])
    if start >= 1 and abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: "
                           f"not negative feedback at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at "
                           f"{frequency[-1]:g} Hz: the sweep stops before unity")

    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        return 180.0, None, start
    margins = []
    for index in crossings:
        decibels = 20 * np.log10(magnitude[index:index + 2])
        logs = np.log10(frequency[index:index + 2])
        share = decibels[0] / (decibels[0] - decibels[1])
        unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, unity))
    margin, unity = min(margins)
    return float(margin), float(unity), start
