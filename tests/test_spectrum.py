# ==============================================================================
# test_spectrum.py  SNDR, SFDR and record checks of coherent sines
# ==============================================================================

import math

import numpy as np
import pytest

from driflash.spectrum import CoherenceError, RecordError, measure, measure_file, read_codes

SAMPLES = 4096
CYCLES  = 1987
LSB     = 25.0
TRIPS   = np.array([(k - 8) * LSB for k in range(1, 16)])


def quantized_sine(amplitude_mv, cycles=CYCLES, samples=SAMPLES, phase=math.pi / SAMPLES):
    """Ideal 4-bit codes of a sine: the number of trip points below each sample."""
    n = np.arange(samples)
    values = amplitude_mv * np.sin(2 * np.pi * cycles * n / samples + phase)
    return (values[:, None] > TRIPS[None, :]).sum(axis=1)


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_full_scale_4_bit_sine_is_near_ideal_sndr():
    # A 4-bit quantizer sits about 0.25 dB under 6.02 N + 1.76 dB, whose uniform error it only approximates.
    figures = measure(quantized_sine(8 * LSB), CYCLES, SAMPLES)

    assert figures.sndr_db == pytest.approx(6.02 * 4 + 1.76, abs=0.5)
    assert figures.sfdr_db > figures.sndr_db


def test_sine_with_white_noise_of_known_power():
    rng = np.random.default_rng(7)
    n = np.arange(SAMPLES)
    amplitude, sigma = 400.0, 3.0
    codes = np.round(512 + amplitude * np.sin(2 * np.pi * CYCLES * n / SAMPLES + 0.2)
                     + rng.normal(0.0, sigma, SAMPLES)).astype(int)

    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 + 1 / 12))
    assert measure(codes, CYCLES, SAMPLES, bits=10).sndr_db == pytest.approx(expected, abs=0.5)


def test_single_spur_sets_sfdr():
    n = np.arange(SAMPLES)
    spur_bin = 301
    codes = np.round(512 + 400 * np.sin(2 * np.pi * CYCLES * n / SAMPLES)
                     + 4 * np.sin(2 * np.pi * spur_bin * n / SAMPLES)).astype(int)

    figures = measure(codes, CYCLES, SAMPLES, bits=10)
    assert figures.spur_bin == spur_bin
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.5)


def test_wrong_bin_gives_no_sndr_of_the_sine():
    assert measure(quantized_sine(8 * LSB), CYCLES + 2, SAMPLES).sndr_db < 0.0


# ------------------------------------------------------------------------------
# Coherence
# ------------------------------------------------------------------------------

def test_sine_off_its_bin_is_rejected():
    n = np.arange(SAMPLES)
    values = 8 * LSB * np.sin(2 * np.pi * (CYCLES + 0.05) * n / SAMPLES + 0.3)
    codes = (values[:, None] > TRIPS[None, :]).sum(axis=1)

    with pytest.raises(CoherenceError, match="beside M"):
        measure(codes, CYCLES, SAMPLES)


def test_bin_sharing_a_factor_with_the_length_is_rejected():
    with pytest.raises(CoherenceError, match="share the factor 2"):
        measure(quantized_sine(8 * LSB, cycles=1986), 1986, SAMPLES)


def test_bin_whose_leakage_cannot_be_tested_is_rejected():
    # Bin 0 is DC and bin 2 holds the second harmonic of bin 1
    with pytest.raises(CoherenceError, match="cannot be tested"):
        measure(quantized_sine(8 * LSB, cycles=1), 1, SAMPLES)


@pytest.mark.parametrize("cycles", [0, SAMPLES // 2, SAMPLES])
def test_bin_outside_the_first_nyquist_zone_is_rejected(cycles):
    with pytest.raises(CoherenceError, match="outside"):
        measure(quantized_sine(8 * LSB), cycles, SAMPLES)


# ------------------------------------------------------------------------------
# Truncated and garbled records
# ------------------------------------------------------------------------------

def test_record_file_reads_back(tmp_path):
    codes = quantized_sine(7.5 * LSB)
    path = write_lines(tmp_path / "codes.txt", codes)

    assert np.array_equal(read_codes(path, SAMPLES), codes)
    assert measure_file(path, CYCLES, SAMPLES) == measure(codes, CYCLES, SAMPLES)


def test_truncated_record_is_rejected(tmp_path):
    path = write_lines(tmp_path / "codes.txt", quantized_sine(8 * LSB)[:-1])

    with pytest.raises(RecordError, match="4095 codes, expected 4096"):
        measure_file(path, CYCLES, SAMPLES)
    with pytest.raises(RecordError, match="4095 codes, expected 4096"):
        measure(quantized_sine(8 * LSB)[:-1], CYCLES, SAMPLES)


@pytest.mark.parametrize("bad, message", [("7.5", "not a code"), ("x", "not a code"), ("-1", "not a code"),
                                          ("16", "outside 0..15"), ("", "code is missing")])
def test_garbled_record_file_is_rejected(tmp_path, bad, message):
    lines = [str(code) for code in quantized_sine(8 * LSB)]
    lines[100] = bad
    path = write_lines(tmp_path / "codes.txt", lines)

    with pytest.raises(RecordError, match=message):
        measure_file(path, CYCLES, SAMPLES)


@pytest.mark.parametrize("bad", [7.5, 16, -1, True, "3"])
def test_garbled_record_is_rejected(bad):
    codes = list(quantized_sine(8 * LSB))
    codes[100] = bad

    with pytest.raises(RecordError, match="code 100"):
        measure(codes, CYCLES, SAMPLES)
