"""Noise of the sampled channel from .noise spectra: correlated double sampling and folding"""

import numpy as np

BOLTZMANN = 1.380649e-23
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def cds_weight(frequency, delay):
    """|H|^2 of the difference of two samples taken delay apart."""
    return 4.0 * np.sin(np.pi * np.asarray(frequency) * delay) ** 2


def folded(frequency, density, rate, band, delay=None):
    """One-sided PSD of the sampled sequence at the band's frequencies.

    frequency, density: a one-sided PSD (V^2/Hz) on an increasing grid, read log-log between points and
    taken as zero outside it. Every image f - k*rate within the grid adds to the sample at f.
    """
    frequency, density, band = (np.asarray(values, dtype=float) for values in (frequency, density, band))
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("a spectrum needs matching frequency and density vectors of two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the spectrum's frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum holds a negative or non-finite density")
    if np.any(band <= 0) or np.any(band >= rate / 2):
        raise ValueError("the band must lie between 0 and half the sample rate")
    top = frequency[-1]
    images = np.arange(-int(np.ceil(top / rate)) - 1, int(np.ceil(top / rate)) + 2)
    total = np.zeros_like(band)
    log_f, log_d = np.log(frequency), np.log(np.maximum(density, 1e-300))
    # each image band of width rate/2 is sampled on a grid fine enough for the CDS ripple
    for k in images:
        shifted = np.abs(band - k * rate)
        inside = (shifted >= frequency[0]) & (shifted <= top)
        if not np.any(inside):
            continue
        value = np.exp(np.interp(np.log(shifted[inside]), log_f, log_d))
        if delay is not None:
            value = value * cds_weight(shifted[inside], delay)
        total[inside] += value
    return total


def sampled_once(frequency, density, rate, band, delay):
    """One-sided PSD of single samples of this noise, with its part slower than delay left out.

    The slow part cancels against a sample taken delay earlier, which another term counts, so only
    the white variance of one sample remains: half the CDS-weighted fold.
    """
    return folded(frequency, density, rate, band, delay=delay) / 2


def autozero_weights(noise_gain, lead_gain, input_share, zero):
    """Weights of the noise samples that an auto-zeroed lead holds at the strobe.

    noise_gain: lead output per amplifier input while tracking; lead_gain: output per XP; input_share:
    XP per amplifier input; zero: the lead's zero b. Returns the output per virtual-ground voltage
    stored when the auto-zero opens, and the share of the last strobe's output noise that Cb's
    floating plate carries into this one.
    """
    if not (noise_gain > 0 and lead_gain > 0 and 0 <= input_share < 1 and 0 < zero < 1):
        raise ValueError("the lead's gains are positive, its input share and zero lie between 0 and 1")
    carried = zero * lead_gain * (1 - input_share)
    if carried >= noise_gain:
        raise ValueError("the carried charge exceeds the noise gain, so the lead's gains are inconsistent")
    return noise_gain - carried, carried / noise_gain


def white_equivalent(variance, rate):
    """One-sided PSD of a sampled white sequence whose samples have this variance."""
    if variance < 0 or rate <= 0:
        raise ValueError("a variance is not negative and a rate is positive")
    return variance / (rate / 2)


def band_rms_density(band, density):
    """The constant density that has the same power as this one over the band."""
    band, density = np.asarray(band, dtype=float), np.asarray(density, dtype=float)
    if band.size < 2 or band.shape != density.shape:
        raise ValueError("a band needs two or more points with their densities")
    return float(np.sqrt(_trapezoid(density, band) / (band[-1] - band[0])))


def integrated(frequency, density):
    """Total power of a one-sided PSD over its grid."""
    return float(_trapezoid(np.asarray(density, dtype=float), np.asarray(frequency, dtype=float)))
