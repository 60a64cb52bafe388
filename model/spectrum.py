# ==============================================================================
# spectrum.py : bitstream spectrum, tone, SNDR and notch figures
# ==============================================================================
import functools
import math
from dataclasses import dataclass

import numpy as np
import scipy.signal.windows

from model.ntf import CENTRE_HZ, CLOCK_HZ

MIN_CLOCKS = 64
TONE_BINS = 4             # main-lobe half width of the 4-term Blackman-Harris window
UNIT_TONE_POWER = 0.5     # a tone of amplitude 1 is 0 dBFS
SNDR_BANDWIDTH = 2e6
NOISE_HALF_WIDTH = 20e6
NOTCH_HALF_WIDTH = 5e6


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def bitstream(bits):
    """Bits as a float +-1 array.  0/1 and -1/+1 are taken, a mix of both is not."""
    values = np.asarray(bits)
    if values.ndim != 1:
        raise ValueError("bitstream must be a one-dimensional record")
    if values.size < MIN_CLOCKS:
        raise ValueError(f"bitstream holds {values.size} clocks, fewer than {MIN_CLOCKS}")
    if values.dtype == bool:
        values = values.astype(int)
    if not np.issubdtype(values.dtype, np.number) or np.issubdtype(values.dtype, np.complexfloating):
        raise ValueError("bitstream is not a real numeric record")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("bitstream holds a non-finite value")
    levels = set(np.unique(values).tolist())
    if levels <= {-1.0, 1.0}:
        return values
    if levels <= {0.0, 1.0}:
        return 2.0 * values - 1.0
    raise ValueError(f"bitstream levels {sorted(levels)[:5]} are neither 0/1 nor -1/+1")


def alias(frequency, clock_hz=CLOCK_HZ):
    """Frequency at which an input at `frequency` appears in the bitstream."""
    folded = math.fmod(abs(frequency), clock_hz)
    return min(folded, clock_hz - folded)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
@dataclass
class Spectrum:
    density: np.ndarray       # one-sided, full-scale units per Hz
    resolution: float         # Hz per bin
    clock_hz: float

    @property
    def frequency(self):
        return np.arange(self.density.size) * self.resolution

    def band(self, centre, half_width):
        """Bin indices within half_width of an input frequency, seen in the bitstream."""
        middle = alias(centre, self.clock_hz)
        low = middle - half_width
        high = middle + half_width
        if half_width <= 0.0 or low < 0.0 or high > self.clock_hz / 2:
            raise ValueError(f"band {centre:g} +- {half_width:g} Hz leaves the Nyquist band")
        bins = np.flatnonzero(np.abs(self.frequency - middle) <= half_width)
        if bins.size < 2 * TONE_BINS + 3:
            raise ValueError(f"band +-{half_width:g} Hz holds {bins.size} bins, too few "
                             f"beside a tone at {self.resolution:g} Hz per bin")
        return bins

    def tone_bins(self, bins, frequency=None):
        """Tone bin with its main lobe: the strongest of `bins`, or the one at `frequency`."""
        if frequency is None:
            peak = bins[np.argmax(self.density[bins])]
        else:
            peak = int(round(alias(frequency, self.clock_hz) / self.resolution))
            if peak not in bins:
                raise ValueError(f"tone at {frequency:g} Hz lies outside the band")
        low = max(peak - TONE_BINS, 0)
        high = min(peak + TONE_BINS, self.density.size - 1)
        return peak, np.arange(low, high + 1)

    def power(self, bins):
        return float(np.sum(self.density[bins]) * self.resolution)

    def noise_power(self, bins, excluded):
        """Power of `bins` less `excluded`, refilled at the mean density of the rest."""
        kept = np.setdiff1d(bins, excluded)
        return self.power(kept) * bins.size / kept.size


@functools.lru_cache(maxsize=8)
def _window(size):
    return scipy.signal.windows.blackmanharris(size, sym=False)


def spectrum(bits, clock_hz=CLOCK_HZ):
    """Blackman-Harris windowed spectrum of a +-1 bitstream."""
    values = bitstream(bits)
    window = _window(values.size)
    transform = np.fft.rfft(values * window)
    density = 2.0 * np.abs(transform) ** 2 / (clock_hz * np.sum(window ** 2))
    density[0] /= 2.0
    if values.size % 2 == 0:
        density[-1] /= 2.0
    return Spectrum(density, clock_hz / values.size, clock_hz)


def to_dbfs(power):
    return 10.0 * math.log10(power / UNIT_TONE_POWER)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def tone(bits, centre=CENTRE_HZ, half_width=SNDR_BANDWIDTH / 2, clock_hz=CLOCK_HZ, frequency=None):
    """Strongest tone within half_width of `centre`: (input frequency, dBFS).

    The frequency is given on the input side, in the same Nyquist zone as centre.
    With `frequency` given, the tone is taken there instead of at the peak.
    """
    found = spectrum(bits, clock_hz)
    bins = found.band(centre, half_width)
    peak, lobe = found.tone_bins(bins, frequency)
    lobe_density = found.density[lobe]
    seen = np.sum(lobe * lobe_density) / np.sum(lobe_density) * found.resolution
    offset = seen - alias(centre, clock_hz)
    mirrored = math.fmod(centre, clock_hz) > clock_hz / 2
    return centre - offset if mirrored else centre + offset, to_dbfs(found.power(lobe))


def sndr_db(bits, centre=CENTRE_HZ, bandwidth=SNDR_BANDWIDTH, clock_hz=CLOCK_HZ, frequency=None):
    """Tone power over everything else in `bandwidth` around centre."""
    found = spectrum(bits, clock_hz)
    bins = found.band(centre, bandwidth / 2)
    _, lobe = found.tone_bins(bins, frequency)
    return 10.0 * math.log10(found.power(lobe) / found.noise_power(bins, lobe))


def noise_dbfs(bits, centre=CENTRE_HZ, half_width=NOISE_HALF_WIDTH, clock_hz=CLOCK_HZ, frequency=None):
    """Noise and distortion within +-half_width of centre, tone removed, in dBFS."""
    found = spectrum(bits, clock_hz)
    bins = found.band(centre, half_width)
    _, lobe = found.tone_bins(bins, frequency)
    return to_dbfs(found.noise_power(bins, lobe))


def notch_db(bits, centre=CENTRE_HZ, half_width=NOTCH_HALF_WIDTH, clock_hz=CLOCK_HZ, frequency=None):
    """Mean density over the Nyquist band over the mean density near centre, in dB.

    Tone bins are left out of both means, and the DC lobe out of the Nyquist one.
    Positive means the noise near centre is below the average.
    """
    found = spectrum(bits, clock_hz)
    near = found.band(centre, half_width)
    _, lobe = found.tone_bins(near, frequency)
    quiet = np.setdiff1d(near, lobe)
    nyquist = np.setdiff1d(np.arange(TONE_BINS + 1, found.density.size), lobe)
    return 10.0 * math.log10(np.mean(found.density[nyquist]) / np.mean(found.density[quiet]))
