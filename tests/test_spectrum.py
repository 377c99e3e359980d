# THD of synthetic held records

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))

import spectrum  # noqa: E402

CYCLES = 7
LENGTH = 64
AMPLITUDE = 1.4
MIDSCALE = 1.65
PHASE = 0.3

# Closed form and synthetic records are exact, so both methods must land this close
HAND_TOLERANCE_DB = 0.05


def record(cycles=CYCLES, harmonics=None, tones=None, noise=0.0, length=LENGTH, seed=1):
    """A sine with harmonics and other tones given in dBc, and white noise of a given RMS."""
    index = np.arange(length)
    angle = 2 * np.pi * cycles * index / length + PHASE
    samples = MIDSCALE + AMPLITUDE * np.sin(angle)
    for harmonic, level in (harmonics or {}).items():
        samples += AMPLITUDE * 10 ** (level / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    for bin_index, level in (tones or {}).items():
        samples += AMPLITUDE * 10 ** (level / 20) * np.cos(2 * np.pi * bin_index * index / length + 1.1)
    return samples + np.random.default_rng(seed).normal(0, noise, length)


# Folding of the harmonics

def test_harmonic_bins_of_7_in_64():
    bins = spectrum.harmonic_bins(CYCLES, LENGTH)
    print(f"7 cycles in 64 samples, harmonic bins: {bins}")
    assert bins == {2: 14, 3: 21, 4: 28, 5: 29, 6: 22, 7: 15, 8: 8, 9: 1}


@pytest.mark.parametrize("cycles, length, message", [
    (2, 9, "H9 of 2 cycles in 9 samples folds onto DC"),
    (3, 10, "H9 of 3 cycles in 10 samples folds onto the fundamental"),
    (3, 16, "H7 and H9 of 3 cycles in 16 samples fold onto the same bin 5"),
], ids=["dc", "fundamental", "shared"])
def test_folding_refused(cycles, length, message):
    samples = record(cycles=cycles, length=length)
    with pytest.raises(spectrum.SpectrumError, match=message) as caught:
        spectrum.thd_fft(samples, cycles, length)
    print(f"refused: {caught.value}")
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.thd_sine_fit(samples, cycles, length)


# Limit and picks

@pytest.mark.parametrize("level, passes", [(-60.1, True), (-59.9, False)], ids=["inside", "past"])
def test_third_harmonic_at_the_limit(level, passes):
    result = spectrum.thd_fft(record(harmonics={3: level}), CYCLES)
    fit = spectrum.thd_sine_fit(record(harmonics={3: level}), CYCLES)
    print(f"H3 at {level} dBc: FFT {result['thd_db']:.4f} dB, fit {fit['thd_db']:.4f} dB, "
          f"meets -60 dB: {spectrum.meets(result['thd_db'], -60)}")
    assert result["thd_db"] == pytest.approx(level, abs=1e-6)
    assert spectrum.meets(result["thd_db"], -60) is passes
    assert spectrum.meets(fit["thd_db"], -60) is passes


def test_limit_refuses_nan():
    with pytest.raises(spectrum.SpectrumError, match="not a finite number"):
        spectrum.meets(float("nan"))


@pytest.mark.parametrize("second, third, largest", [(-70, -65, 3), (-65, -70, 2)], ids=["h3_larger", "h2_larger"])
def test_largest_harmonic(second, third, largest):
    samples = record(harmonics={2: second, 3: third})
    result = spectrum.thd_fft(samples, CYCLES)
    fit = spectrum.thd_sine_fit(samples, CYCLES)
    print(f"H2 {second} dBc, H3 {third} dBc: FFT reads H2 {result['harmonics_dbc'][2]:.3f}, "
          f"H3 {result['harmonics_dbc'][3]:.3f}, largest H{result['largest_harmonic']}; fit largest H{fit['largest_harmonic']}")
    assert result["largest_harmonic"] == largest
    assert fit["largest_harmonic"] == largest
    assert result["harmonics_dbc"][2] == pytest.approx(second, abs=1e-6)
    assert result["harmonics_dbc"][3] == pytest.approx(third, abs=1e-6)
    expected = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert result["thd_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("fft_db, fit_db, agrees", [
    (-70.0, -70.99, True), (-70.99, -70.0, True), (-70.0, -71.01, False), (-71.01, -70.0, False),
], ids=["fit_lower_inside", "fft_lower_inside", "fit_lower_past", "fft_lower_past"])
def test_agreement_edges(fft_db, fit_db, agrees):
    assert spectrum.agree(fft_db, fit_db) is agrees


# Refused records

@pytest.mark.parametrize("cycles", [7.3, 6.7], ids=["above", "below"])
def test_non_coherent_refused(cycles):
    with pytest.raises(spectrum.SpectrumError, match="not coherent") as caught:
        spectrum.thd_fft(record(cycles=cycles), CYCLES)
    print(f"sine at {cycles} cycles refused: {caught.value}")


@pytest.mark.parametrize("offset, refused", [
    (1.2e-4, True), (-1.2e-4, True), (0.8e-4, False), (-0.8e-4, False),
], ids=["past_above", "past_below", "inside_above", "inside_below"])
def test_coherence_limit(offset, refused):
    samples = record(cycles=CYCLES + offset)
    if refused:
        with pytest.raises(spectrum.SpectrumError, match="not coherent") as caught:
            spectrum.thd_fft(samples, CYCLES)
        print(f"offset {offset:+.1e} cycles refused: {caught.value}")
    else:
        result = spectrum.thd_fft(samples, CYCLES)
        print(f"offset {offset:+.1e} cycles accepted, fitted {result['frequency_offset_cycles']:+.3e}")
        assert result["frequency_offset_cycles"] == pytest.approx(offset, abs=1e-7)


def test_noise_is_not_leakage():
    # noise far above the bins' leakage floor widens the allowance, a detuned sine is still refused
    noisy = spectrum.thd_fft(record(harmonics={2: -60}, noise=0.01), CYCLES)
    print(f"coherent record with 10 mV of noise: offset {noisy['frequency_offset_cycles']:+.2e} cycles, "
          f"SINAD {noisy['sinad_db']:.1f} dB")
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.thd_fft(record(cycles=7.3, noise=0.01), CYCLES)


def test_wrong_length_refused():
    with pytest.raises(spectrum.SpectrumError, match="63 samples, expected 64"):
        spectrum.thd_fft(record()[:63], CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="63 samples, expected 64"):
        spectrum.thd_sine_fit(record()[:63], CYCLES)


def test_other_length_by_parameter():
    result = spectrum.thd_fft(record(cycles=11, harmonics={3: -66}, length=128), 11, length=128)
    print(f"11 cycles in 128 samples, H3 -66 dBc: {result['thd_db']:.3f} dB")
    assert result["thd_db"] == pytest.approx(-66, abs=1e-6)


@pytest.mark.parametrize("cycles, message", [
    (8, "share the factor 8"), (0, "outside 1 to 31"), (32, "outside 1 to 31"), (7.0, "not an integer"),
], ids=["common_factor", "zero", "nyquist", "float"])
def test_bad_cycle_count_refused(cycles, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.thd_fft(record(), cycles)


def test_nan_refused():
    samples = record()
    samples[17] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="NaN or infinity at sample 17"):
        spectrum.thd_fft(samples, CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="NaN or infinity at sample 17"):
        spectrum.thd_sine_fit(samples, CYCLES)


def test_flat_record_refused():
    with pytest.raises(spectrum.SpectrumError, match="bin 7 is empty"):
        spectrum.thd_fft(np.full(LENGTH, MIDSCALE), CYCLES)


@pytest.mark.parametrize("cycles, message", [(9, "bin 7 is empty"), (7.6, "under half")], ids=["bin_9", "bin_8"])
def test_fundamental_in_another_bin_refused(cycles, message):
    with pytest.raises(spectrum.SpectrumError, match=message) as caught:
        spectrum.thd_fft(record(cycles=cycles), CYCLES)
    print(f"sine at {cycles} cycles refused: {caught.value}")


def test_fundamental_under_half_refused():
    samples = record(tones={5: 3})
    with pytest.raises(spectrum.SpectrumError, match="under half"):
        spectrum.thd_fft(samples, CYCLES)


# Hand figures

def test_cubic_transfer_matches_closed_form():
    # y = x + a3 x^3 on a sine of amplitude A: H3 / H1 = (a3 A^2 / 4) / (1 + 3 a3 A^2 / 4)
    amplitude, cubic = 1.4, 0.002
    sine = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + PHASE)
    samples = MIDSCALE + sine + cubic * sine**3
    ratio = (cubic * amplitude**2 / 4) / (1 + 3 * cubic * amplitude**2 / 4)
    expected = 20 * math.log10(ratio)
    fft = spectrum.thd_fft(samples, CYCLES)
    fit = spectrum.thd_sine_fit(samples, CYCLES)
    print(f"cubic a3 = {cubic}, A = {amplitude}: hand {expected:.4f} dB, FFT {fft['thd_db']:.4f} dB, "
          f"fit {fit['thd_db']:.4f} dB")
    assert abs(fft["thd_db"] - expected) <= HAND_TOLERANCE_DB
    assert abs(fit["thd_db"] - expected) <= HAND_TOLERANCE_DB
    assert fft["fundamental_amplitude"] == pytest.approx(amplitude * (1 + 3 * cubic * amplitude**2 / 4), rel=1e-9)


def test_amplitude_phase_offset_sinad_match_hand():
    # SINAD counts the non-harmonic tone at bin 5 with H2, the harmonics alone make the THD
    samples = record(harmonics={2: -50}, tones={5: -55})
    result = spectrum.thd_fft(samples, CYCLES)
    sinad = -10 * math.log10(10 ** (-50 / 10) + 10 ** (-55 / 10))
    print(f"amplitude {result['fundamental_amplitude']:.6f} V, phase {result['fundamental_phase']:.6f} rad, "
          f"offset {result['offset']:.6f} V, SINAD {result['sinad_db']:.4f} dB against {sinad:.4f} dB, "
          f"THD {result['thd_db']:.4f} dB")
    assert result["fundamental_amplitude"] == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result["fundamental_phase"] == pytest.approx(PHASE, abs=1e-9)
    assert result["offset"] == pytest.approx(MIDSCALE, abs=1e-9)
    assert result["sinad_db"] == pytest.approx(sinad, abs=1e-6)
    assert result["thd_db"] == pytest.approx(-50, abs=1e-6)


def test_fft_and_fit_agree_with_noise():
    samples = record(harmonics={2: -62, 3: -66}, noise=1e-4, seed=7)
    fft = spectrum.thd_fft(samples, CYCLES)
    fit = spectrum.thd_sine_fit(samples, CYCLES)
    print(f"H2 -62 dBc, H3 -66 dBc, 0.1 mV of noise: FFT {fft['thd_db']:.3f} dB, fit {fit['thd_db']:.3f} dB")
    assert spectrum.agree(fft["thd_db"], fit["thd_db"])
    assert fft["thd_db"] == pytest.approx(-60.54, abs=0.3)


# Sample files

def test_read_good_file():
    rows = spectrum.read_samples(CASES / "spectrum_good.txt")
    print(f"read {rows.shape[0]} rows: {rows.tolist()}")
    assert rows.shape == (3, 2)
    assert rows[1].tolist() == [2.99e-07, 3.06069718]


def test_missing_file(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no sample file"):
        spectrum.read_samples(tmp_path / "held.txt")


@pytest.mark.parametrize("case, message", [
    ("spectrum_empty.txt", "no samples"),
    ("spectrum_header_only.txt", "no samples"),
    ("spectrum_garbled.txt", "line 3 is not two numbers"),
    ("spectrum_nan.txt", "line 2 is not two numbers"),
    ("spectrum_three_columns.txt", "line 1 has 3 columns"),
], ids=["empty", "header_only", "garbled", "nan", "three_columns"])
def test_bad_file(case, message):
    with pytest.raises(spectrum.SpectrumError, match=message) as caught:
        spectrum.read_samples(CASES / case)
    print(f"{case}: {caught.value}")
