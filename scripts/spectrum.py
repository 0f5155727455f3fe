"""Spectrum figures of the cancelled output y."""

import math
from pathlib import Path

import numpy

OSR = 128
# 4-term Blackman-Harris, -92 dB sidelobes, in its periodic form for a coherent record
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
# Main-lobe half-width of that window, in bins
LOBE = 4
HARMONICS = range(2, 10)
# Power of a full-scale sine, y being +-1 at +-FS
FULL_SCALE_POWER = 0.5
SHORTEST = 16384


def window(length):
    phase = 2 * numpy.pi * numpy.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * numpy.cos(phase) + a2 * numpy.cos(2 * phase) - a3 * numpy.cos(3 * phase)


def band_edge(length, osr=OSR):
    """Highest bin within the band, fs / (2 OSR)."""
    return length // (2 * osr)


def default_bin(length, osr=OSR):
    """Odd bin near a quarter of the band, so that the 2nd, 3rd and 4th harmonics stay in band.

    With 65536 samples this is bin 61 (953 Hz precise, 3.81 kHz fast), its harmonics in bins 122, 183 and 244
    of a band that ends at bin 256 in either mode."""
    chosen = 2 * round((0.24 * band_edge(length, osr) - 1) / 2) + 1
    return max(chosen, 2 * LOBE + 1)


def power_spectrum(y):
    """One-sided windowed power spectrum, scaled so that a tone's main lobe sums to its mean power."""
    y = numpy.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < SHORTEST:
        raise ValueError(f"a record of at least {SHORTEST} samples is needed, got shape {y.shape}")
    if not numpy.all(numpy.isfinite(y)):
        raise ValueError("the record holds a value that is not finite")
    weights = window(y.size)
    power = 2 * numpy.abs(numpy.fft.rfft(y * weights)) ** 2 / (y.size * numpy.sum(weights ** 2))
    power[0] /= 2
    return power


def folded(index, length):
    index %= length
    return min(index, length - index)


def lobe(centre):
    return numpy.arange(centre - LOBE, centre + LOBE + 1)


def analyse(y, signal_bin, osr=OSR):
    """SNDR, THD and levels of a coherent sine record.

    The band runs from the first bin clear of the DC lobe to fs / (2 OSR). Noise and distortion are every
    in-band bin outside the signal's lobe, so harmonics count against SNDR."""
    power = power_spectrum(y)
    length = len(y)
    edge = band_edge(length, osr)
    if signal_bin - LOBE <= LOBE or signal_bin + LOBE > edge:
        raise ValueError(f"signal bin {signal_bin} is not clear of DC and of the band edge at bin {edge}")

    # Split the band into signal, harmonics and the rest
    band = numpy.zeros(power.size, dtype=bool)
    band[LOBE + 1:edge + 1] = True
    signal = numpy.zeros_like(band)
    signal[lobe(signal_bin)] = True
    harmonic = numpy.zeros_like(band)
    centres = {}
    for order in HARMONICS:
        centre = folded(order * signal_bin, length)
        if LOBE < centre - LOBE and centre + LOBE <= edge and not numpy.any((signal | harmonic)[lobe(centre)]):
            harmonic[lobe(centre)] = True
            centres[order] = centre

    signal_power = float(numpy.sum(power[signal]))
    rest = float(numpy.sum(power[band & ~signal]))
    if signal_power <= 0 or rest <= 0:
        raise ValueError("the record has no signal, or no noise and distortion in band, to compare")
    harmonics = {order: harmonic_power(power, centre, band & ~signal & ~harmonic) for order, centre in centres.items()}
    distortion = sum(harmonics.values())
    return {"sndr_db": 10 * math.log10(signal_power / rest),
            "thd_db": 10 * math.log10(distortion / signal_power) if harmonics else math.nan,
            "signal_dbfs": 10 * math.log10(signal_power / FULL_SCALE_POWER),
            "noise_dbfs": 10 * math.log10(rest / FULL_SCALE_POWER),
            "harmonics_in_band": list(centres),
            "harmonics_dbc": {order: 10 * math.log10(value / signal_power) for order, value in harmonics.items()}}


def harmonic_power(power, centre, noise_bins, nearest=16):
    """Power of one harmonic above the noise in its lobe, the noise density taken from the nearest noise bins.

    The shaped noise near the band edge would otherwise read as distortion. A harmonic that does not rise
    above the noise counts as the spread of that noise estimate, 1 / sqrt(lobe width) of it, so THD then
    reads as a bound."""
    lobe_power = float(numpy.sum(power[lobe(centre)]))
    candidates = numpy.nonzero(noise_bins)[0]
    if candidates.size < nearest:
        raise ValueError(f"too few noise bins in band to judge the harmonic in bin {centre}")
    beside = candidates[numpy.argsort(numpy.abs(candidates - centre), kind="stable")[:nearest]]
    noise = float(numpy.mean(power[beside])) * (2 * LOBE + 1)
    return max(lobe_power - noise, noise / math.sqrt(2 * LOBE + 1))


def dynamic_range(y, osr=OSR):
    """Full-scale sine power against the in-band power of a zero-input record, idle tones included."""
    power = power_spectrum(y)
    noise = float(numpy.sum(power[LOBE + 1:band_edge(len(y), osr) + 1]))
    # A noiseless model at exactly zero input settles into an idle pattern whose tones all lie out of band.
    if noise <= FULL_SCALE_POWER * 1e-15:
        raise ValueError("the zero-input record has no in-band noise, as a model without noise or offset gives")
    return 10 * math.log10(FULL_SCALE_POWER / noise)


def plot(y, path, title, clock_hz, figures=None, osr=OSR):
    """Spectrum of y in dBFS against frequency, with the band edge marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    y = numpy.asarray(y, dtype=float)
    weights = window(y.size)
    # Scale the peak bin of a full-scale sine to 0 dBFS, so noise reads per 2.0 bins of noise bandwidth.
    level = 4 * numpy.abs(numpy.fft.rfft(y * weights)) ** 2 / numpy.sum(weights) ** 2
    frequency = numpy.arange(level.size) * clock_hz / y.size
    figure, axes = pyplot.subplots(figsize=(9, 5))
    axes.semilogx(frequency[1:], 10 * numpy.log10(numpy.maximum(level[1:], 1e-20)), linewidth=0.6)
    axes.axvline(clock_hz / (2 * osr), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Blackman-Harris, peak-scaled)")
    axes.set_ylim(-180, 10)
    axes.grid(True, which="both", linewidth=0.3)
    if figures:
        title += f"\nSNDR {figures['sndr_db']:.1f} dB, THD {figures['thd_db']:.1f} dB"
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
