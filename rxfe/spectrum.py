import numpy as np

GRID_HZ = 10e6


class SpectrumError(Exception):
    pass


class Spectrum:
    """Single-sided spectrum of a window that holds whole periods of the grid."""

    def __init__(self, time, signal, start, stop):
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
        if time.shape != signal.shape or time.size < 16:
            raise SpectrumError("time and signal must be equal arrays of at least 16 points")
        if np.any(np.diff(time) < 0):
            raise SpectrumError("time must not run backwards")
        if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
            raise SpectrumError(
                f"window {start:g} to {stop:g} s lies outside the record "
                f"{time[0]:g} to {time[-1]:g} s")
        self.length = stop - start
        cycles = self.length * GRID_HZ
        if abs(cycles - round(cycles)) > 1e-6:
            raise SpectrumError(
                f"window of {self.length:g} s is no whole number of {1 / GRID_HZ:g} s periods")

        inside = (time >= start) & (time <= stop)
        step = np.median(np.diff(time[inside])) if inside.sum() > 2 else np.diff(time).min()
        count = int(round(self.length / step))
        count += count % 2
        count = max(count, 64)
        grid = start + np.arange(count) * (self.length / count)
        samples = np.interp(grid, time, signal)
        self.rate = count / self.length
        self.values = np.fft.rfft(samples) / count
        self.values[1:] *= 2
        self.frequencies = np.arange(self.values.size) / self.length

    def bin(self, frequency):
        if not frequency >= 0:
            raise SpectrumError(f"{frequency:g} Hz is no frequency of a single-sided spectrum")
        position = frequency * self.length
        index = int(round(position))
        if abs(position - index) > 1e-6:
            raise SpectrumError(f"{frequency:g} Hz is not on the coherent grid")
        if index >= self.values.size:
            raise SpectrumError(f"{frequency:g} Hz lies above half the sample rate")
        return index

    def amplitude(self, frequency):
        return abs(self.values[self.bin(frequency)])

    def phasor(self, frequency):
        return self.values[self.bin(frequency)]

    def band_peak(self, low, high=None):
        """Peak in time of the part of the signal between low and high."""
        if not low >= 0 or (high is not None and not high >= low):
            raise SpectrumError(f"no band from {low} to {high} Hz")
        kept = self.frequencies >= low
        if high is not None:
            kept &= self.frequencies <= high
        values = np.where(kept, self.values, 0)
        values[1:] /= 2
        wave = np.fft.irfft(values * (2 * self.values.size - 2), 2 * self.values.size - 2)
        return float(np.max(np.abs(wave)))


def last_window(time, periods=1):
    """Start and stop of the last whole grid periods of a record."""
    stop = float(time[-1])
    return stop - periods / GRID_HZ, stop
