"""Spectrum and SNDR of a coherent record"""

import numpy as np

from .blocks import measure

# the model's records are read exactly as the sfdr bench reads the transistors'
SpectrumError = measure.MeasureError


def checked(samples):
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("non-finite sample")
    return samples


def power_spectrum(samples):
    """Power of each bin, DC removed, no window."""
    return measure.spectrum(checked(samples))


def sndr_sfdr(samples, tone_bin):
    """SNDR in dB and SFDR in dBc of a coherent record with its tone in TONE_BIN."""
    samples = checked(samples)
    if not 0 < tone_bin < samples.size // 2 + 1:
        raise SpectrumError(f"tone bin {tone_bin} outside 1 to {samples.size // 2}")
    sfdr, sndr = measure.sfdr_sndr(samples, tone_bin)
    return sndr, sfdr


def relative_db(samples, tone_bin, floor=1e-30):
    """Each bin's power against the tone, in dBc, with the frequency of each bin in cycles per record."""
    power = power_spectrum(samples)
    return np.arange(power.size), 10 * np.log10(np.maximum(power, floor) / power[tone_bin])
