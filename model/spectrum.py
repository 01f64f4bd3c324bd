"""Spectrum and SNDR of a coherent record"""

import math

import numpy as np


class SpectrumError(Exception):
    pass


def power_spectrum(samples):
    """Power of each bin, DC removed, no window, as the sfdr bench reads its record."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise SpectrumError(f"record of {count} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("non-finite sample")
    power = (np.abs(np.fft.rfft(samples - samples.mean())) / count) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def sndr_sfdr(samples, tone_bin):
    """SNDR in dB and SFDR in dBc of a coherent record with its tone in TONE_BIN."""
    power = power_spectrum(samples)
    if not 0 < tone_bin < power.size:
        raise SpectrumError(f"tone bin {tone_bin} outside 1 to {power.size - 1}")
    signal = power[tone_bin]
    if signal <= 0:
        raise SpectrumError("no signal in the tone's bin")
    rest = np.delete(power, [0, tone_bin])
    noise, spur = rest.sum(), rest.max()
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    return sndr, sfdr


def relative_db(samples, tone_bin, floor=1e-30):
    """Each bin's power against the tone, in dBc, with the frequency of each bin in cycles per record."""
    power = power_spectrum(samples)
    return np.arange(power.size), 10 * np.log10(np.maximum(power, floor) / power[tone_bin])
