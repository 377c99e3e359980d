# Spectrum of a held record

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

RECORD_LENGTH = 64
HARMONICS = tuple(range(2, 10))

# A coherent record's fitted fundamental lies within this many cycles per record of its
# bin. At 1e-4 cycles the leakage into the harmonic bins stays below -79 dBc.
OFFSET_LIMIT_CYCLES = 1e-4
OFFSET_SIGMAS = 4
FINE_SPAN_CYCLES = 0.05

AGREEMENT_DB = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpectrumError(ValueError):
    pass


# Record checks

def check_record(samples, cycles, length=RECORD_LENGTH):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not a sequence of numbers ({error})") from None
    if record.ndim != 1:
        raise SpectrumError(f"record has shape {record.shape}, expected one row of samples")
    if record.size != length:
        raise SpectrumError(f"record has {record.size} samples, expected {length}")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise SpectrumError(f"record holds NaN or infinity at sample {bad[0]} ({bad.size} in all)")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"cycle count {cycles!r} is not an integer")
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples is outside 1 to {(length - 1) // 2}")
    common = math.gcd(int(cycles), length)
    if common != 1:
        raise SpectrumError(f"{cycles} cycles in {length} samples is not coherent: they share the factor "
                            f"{common}, so only {length // common} distinct phases are sampled")
    return record


def harmonic_bins(cycles, length=RECORD_LENGTH):
    """Bin of each harmonic after folding into the first Nyquist zone.

    With cycles coprime to the length, harmonic h can land on DC only if the length divides h,
    and on the fundamental only if it divides h - 1 or h + 1, and two harmonics share a bin only
    if it divides their sum or difference. None of this happens for 2 to 9 in 64 samples, where
    7 cycles put H8 next to the fundamental (bin 8) and H9 next to DC (bin 1). Any such case is
    refused, because its level cannot be told apart from the fundamental, the offset or another
    harmonic.
    """
    bins = {}
    for harmonic in HARMONICS:
        folded = harmonic * cycles % length
        bins[harmonic] = min(folded, length - folded)

    # refuse a harmonic on DC, on the fundamental, then two on one bin
    for harmonic, folded in bins.items():
        if folded == 0:
            raise SpectrumError(f"H{harmonic} of {cycles} cycles in {length} samples folds onto DC")
    for harmonic, folded in bins.items():
        if folded == cycles:
            raise SpectrumError(f"H{harmonic} of {cycles} cycles in {length} samples folds onto the fundamental")
    for harmonic, folded in bins.items():
        shared = [other for other in bins if other < harmonic and bins[other] == folded]
        if shared:
            raise SpectrumError(f"H{shared[0]} and H{harmonic} of {cycles} cycles in {length} samples "
                                f"fold onto the same bin {folded}")
    return bins


def bin_powers(record):
    """Power of each bin of the first Nyquist zone, a full-scale sine of amplitude A giving A**2 / 2."""
    length = record.size
    spectrum = np.fft.rfft(record)
    powers = 2 * np.abs(spectrum) ** 2 / length**2
    powers[0] /= 2
    if length % 2 == 0:
        powers[-1] /= 2
    return spectrum, powers


# Coherence

def projected_residual(record, frequency, harmonics):
    """Residual after the best offset and harmonics 1 to harmonics at one frequency."""
    phase = 2 * np.pi * frequency * np.arange(record.size) / record.size
    columns = [np.ones(record.size)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return record - basis @ coefficients


def fit_frequency(record, centre, half_width, harmonics):
    """Least-squares frequency in cycles per record within half_width of centre, and its standard error."""

    # start from the best of a grid
    grid = centre + np.linspace(-half_width, half_width, 101)
    costs = [np.sum(projected_residual(record, frequency, harmonics) ** 2) for frequency in grid]
    start = grid[int(np.argmin(costs))]

    # refine, and take the error from the curvature
    result = least_squares(lambda x: projected_residual(record, x[0], harmonics), [start],
                           bounds=([centre - half_width], [centre + half_width]), jac="3-point",
                           x_scale=[1e-3], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    freedom = record.size - (2 * harmonics + 2)
    curvature = float(result.jac[:, 0] @ result.jac[:, 0])
    error = math.sqrt(2 * result.cost / freedom / curvature) if curvature > 0 else math.inf
    return float(result.x[0]), error


def fundamental_offset(record, cycles):
    """Fitted fundamental frequency minus its bin, in cycles per record, and its standard error.

    The fundamental is first located alone within half a bin. The fine fit carries harmonics 2
    to 9 as well, so that a distorted but coherent record does not pull the frequency off its
    bin, and stays within 0.05 cycles, because at 1/h cycles off the bin harmonic h aliases onto
    the neighbouring bin and the fit would trade the fundamental for it.
    """
    coarse, error = fit_frequency(record, cycles, 0.5, 1)
    if abs(coarse - cycles) > FINE_SPAN_CYCLES:
        return coarse - cycles, error
    fine, error = fit_frequency(record, cycles, FINE_SPAN_CYCLES, max(HARMONICS))
    return fine - cycles, error


def check_coherent(record, cycles, powers):
    """Refuse a record without a fundamental at bin cycles.

    The fundamental must hold at least half of the power outside DC, and the fitted frequency
    must lie within 1e-4 cycles per record of the bin, or within four standard errors where
    noise makes the fit less certain than that. Spurs and noise elsewhere are not refused.
    """
    alternating = powers[1:].sum()
    if not powers[cycles] > 1e-18 * np.mean(record**2):
        raise SpectrumError(f"bin {cycles} is empty: the record holds no sine at {cycles} cycles")
    if not powers[cycles] >= alternating / 2:
        raise SpectrumError(f"bin {cycles} holds {100 * powers[cycles] / max(alternating, 1e-300):.1f} % of "
                            f"the power outside DC, under half: no fundamental at {cycles} cycles")
    offset, error = fundamental_offset(record, cycles)
    allowed = max(OFFSET_LIMIT_CYCLES, OFFSET_SIGMAS * error)
    if abs(offset) > allowed:
        raise SpectrumError(f"fundamental fitted at {cycles + offset:.6f} cycles, {offset:+.2e} from bin {cycles} "
                            f"(allowed {allowed:.1e}): the record is not coherent")
    return offset


# THD by FFT

def level_db(ratio):
    """A power ratio in dB, with an empty bin floored at -3000 dB rather than minus infinity."""
    return 10 * math.log10(max(ratio, 1e-300))


def thd_fft(samples, cycles, length=RECORD_LENGTH):
    """THD of harmonics 2 to 9, SINAD and the harmonic levels of a coherent record."""
    record = check_record(samples, cycles, length)
    bins = harmonic_bins(cycles, length)
    spectrum, powers = bin_powers(record)
    offset = check_coherent(record, cycles, powers)

    # harmonic and fundamental levels
    fundamental = powers[cycles]
    levels = {harmonic: level_db(powers[folded] / fundamental) for harmonic, folded in bins.items()}
    distortion = sum(powers[folded] for folded in bins.values())
    rest = powers[1:].sum() - fundamental
    largest = max(levels, key=levels.get)

    return {
        "thd_db": level_db(distortion / fundamental),
        "sinad_db": -level_db(rest / fundamental),
        "fundamental_amplitude": math.sqrt(2 * fundamental),
        "fundamental_phase": float(np.angle(spectrum[cycles]) + np.pi / 2) % (2 * np.pi),
        "offset": float(spectrum[0].real / length),
        "harmonics_dbc": levels,
        "harmonic_bins": bins,
        "largest_harmonic": largest,
        "frequency_offset_cycles": offset,
    }


# THD by sine fit

def thd_sine_fit(samples, cycles, length=RECORD_LENGTH):
    """THD from a sine fitted with free frequency, then harmonics 2 to 9 fitted at that frequency."""
    record = check_record(samples, cycles, length)
    index = np.arange(length)

    # refuse the same folded harmonics as the FFT
    harmonic_bins(cycles, length)

    # start from the fundamental's bin
    spectrum = np.fft.rfft(record)
    start = [float(cycles), 2 * abs(spectrum[cycles]) / length, float(np.angle(spectrum[cycles])) + np.pi / 2,
             float(record.mean())]

    # fit frequency, amplitude, phase and offset
    def residual(x):
        frequency, amplitude, phase, offset = x
        return record - offset - amplitude * np.sin(2 * np.pi * frequency * index / length + phase)

    fit = least_squares(residual, start, x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    frequency = fit.x[0]
    if abs(frequency - cycles) > 0.5:
        raise SpectrumError(f"sine fit converged to {frequency:.4f} cycles, not near {cycles}")

    # fit offset, fundamental and harmonics at that frequency
    phase = 2 * np.pi * frequency * index / length
    columns = [np.ones(length)]
    for harmonic in (1,) + HARMONICS:
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    fundamental = amplitudes[0]
    levels = {harmonic: level_db((amplitude / fundamental) ** 2)
              for harmonic, amplitude in zip(HARMONICS, amplitudes[1:])}

    return {
        "thd_db": level_db(float(np.sum(amplitudes[1:] ** 2)) / fundamental**2),
        "fundamental_amplitude": float(fundamental),
        "frequency_cycles": float(frequency),
        "offset": float(coefficients[0]),
        "harmonics_dbc": levels,
        "largest_harmonic": max(levels, key=levels.get),
    }


# Limits

def meets(thd_db, limit_db=-60.0):
    if not math.isfinite(thd_db):
        raise SpectrumError(f"THD {thd_db} is not a finite number")
    return thd_db <= limit_db


def agree(fft_db, fit_db, tolerance_db=AGREEMENT_DB):
    for name, value in (("FFT", fft_db), ("sine-fit", fit_db)):
        if not math.isfinite(value):
            raise SpectrumError(f"{name} THD {value} is not a finite number")
    return abs(fft_db - fit_db) <= tolerance_db


# Sample files

def read_samples(path):
    """Rows of (time, value) from a two-column text file, with an optional header of two names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpectrumError(f"no sample file: {path}") from None
    except OSError as error:
        raise SpectrumError(f"sample file unreadable: {path} ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if lines and len(lines[0][1]) == 2 and not any(re.fullmatch(NUMBER, word) for word in lines[0][1]):
        lines = lines[1:]
    if not lines:
        raise SpectrumError(f"{path}: no samples")
    for number, words in lines:
        if len(words) != 2:
            raise SpectrumError(f"{path}: line {number} has {len(words)} columns, expected time and value")
        if not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpectrumError(f"{path}: line {number} is not two numbers: {' '.join(words)}")
    return np.array([words for _, words in lines], dtype=float)
