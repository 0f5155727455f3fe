"""Tests of the spectrum figures on synthetic records with known answers."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spectrum  # noqa: E402

LENGTH = 2 ** 18
SIGNAL_BIN = spectrum.default_bin(LENGTH)
EDGE = spectrum.band_edge(LENGTH)
# In-band bins outside the DC lobe and the signal's lobe
NOISE_BINS = EDGE - spectrum.LOBE - (2 * spectrum.LOBE + 1)


def tone(amplitude, signal_bin, phase=0.0):
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * numpy.arange(LENGTH) / LENGTH + phase)


def white(in_band_dbfs, seed=1):
    """White noise whose power over the counted in-band bins is the given level relative to a full-scale sine."""
    power = spectrum.FULL_SCALE_POWER * 10 ** (in_band_dbfs / 10)
    sigma = math.sqrt(power * (LENGTH / 2) / NOISE_BINS)
    return numpy.random.default_rng(seed).normal(0.0, sigma, LENGTH)


def test_default_bin_keeps_the_second_and_third_harmonics_in_band():
    print("checking the test tone of 65536 and 262144 samples", flush=True)
    assert spectrum.default_bin(65536) == 61
    for length in (65536, LENGTH):
        chosen = spectrum.default_bin(length)
        assert chosen % 2 == 1
        assert 3 * chosen + spectrum.LOBE <= spectrum.band_edge(length)


def test_sine_in_known_noise_gives_known_sndr():
    print("sine at -6 dBFS in white noise of -90 dBFS in band", flush=True)
    figures = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(-90.0), SIGNAL_BIN)
    expected = 10 * math.log10(0.125 / (spectrum.FULL_SCALE_POWER * 1e-9))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["noise_dbfs"] == pytest.approx(-90.0, abs=0.5)


def test_harmonics_count_as_distortion_in_sndr_and_thd():
    print("sine with 3rd harmonic at -70 dBc and 2nd at -80 dBc in -100 dBFS noise", flush=True)
    y = (tone(0.5, SIGNAL_BIN) + tone(0.5 * 10 ** (-70 / 20), 3 * SIGNAL_BIN, 0.3)
         + tone(0.5 * 10 ** (-80 / 20), 2 * SIGNAL_BIN, 1.1) + white(-100.0))
    figures = spectrum.analyse(y, SIGNAL_BIN)
    distortion = 10 ** (-7.0) + 10 ** (-8.0)
    noise = spectrum.FULL_SCALE_POWER * 1e-10 / 0.125
    assert figures["thd_db"] == pytest.approx(10 * math.log10(distortion), abs=0.5)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(distortion + noise), abs=0.5)
    assert figures["harmonics_dbc"][3] == pytest.approx(-70.0, abs=0.5)
    assert figures["harmonics_dbc"][2] == pytest.approx(-80.0, abs=0.5)


def test_thd_is_not_read_from_the_noise_alone():
    print("sine in -80 dBFS noise with no harmonic: THD stays well below the noise in the lobes", flush=True)
    figures = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(-80.0), SIGNAL_BIN)
    lobe_noise = -80.0 + 6.02 + 10 * math.log10(3 * (2 * spectrum.LOBE + 1) / NOISE_BINS)
    assert figures["thd_db"] < lobe_noise - 3


def test_half_amplitude_reads_six_db_lower():
    print("signal level of a -6 dBFS and a -12 dBFS sine", flush=True)
    noise = white(-90.0)
    full = spectrum.analyse(tone(0.5, SIGNAL_BIN) + noise, SIGNAL_BIN)
    half = spectrum.analyse(tone(0.25, SIGNAL_BIN) + noise, SIGNAL_BIN)
    assert half["signal_dbfs"] - full["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert half["sndr_db"] - full["sndr_db"] == pytest.approx(-6.02, abs=0.05)


def test_dc_is_excluded():
    print("a DC offset leaves SNDR unchanged", flush=True)
    y = tone(0.5, SIGNAL_BIN) + white(-90.0)
    assert spectrum.analyse(y + 0.05, SIGNAL_BIN)["sndr_db"] == pytest.approx(
        spectrum.analyse(y, SIGNAL_BIN)["sndr_db"], abs=0.01)


def test_dynamic_range_of_known_noise():
    print("zero-input record of -95 dBFS in band", flush=True)
    noise = white(-95.0) * math.sqrt(NOISE_BINS / (EDGE - spectrum.LOBE))
    assert spectrum.dynamic_range(noise) == pytest.approx(95.0, abs=0.3)
    assert spectrum.dynamic_range(2 * noise) == pytest.approx(95.0 - 6.02, abs=0.3)


def test_noiseless_idle_record_gives_no_dynamic_range():
    print("an alternating zero-input record has no in-band noise", flush=True)
    with pytest.raises(ValueError, match="no in-band noise"):
        spectrum.dynamic_range(numpy.where(numpy.arange(LENGTH) % 2 == 0, 1.0, -1.0))


@pytest.mark.parametrize("record, signal_bin, message", [
    (numpy.full(LENGTH, numpy.nan), SIGNAL_BIN, "not finite"),
    (numpy.zeros(1000), SIGNAL_BIN, "at least"),
    (numpy.zeros((2, LENGTH // 2)), SIGNAL_BIN, "at least"),
    (tone(0.5, 3), 3, "not clear of DC"),
    (tone(0.5, EDGE), EDGE, "band edge"),
    (numpy.zeros(LENGTH), SIGNAL_BIN, "no signal"),
])
def test_bad_records_are_refused(record, signal_bin, message):
    print(f"refusing a record: {message}", flush=True)
    with pytest.raises(ValueError, match=message):
        spectrum.analyse(record, signal_bin)
