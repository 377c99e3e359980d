# THD post script of the thd bench

"""Read the held samples that the THD deck wrote and print the THD, SINAD and sine-fit figures.

Sign-off runs this after each run of the deck (build/spice/thd_tb.spice), in the project's root,
with SIGNOFF_DIR set to the run folder, where the deck wrote held.txt: a header and one row per
held sample, the time it was read and v(vout). --samples reads another file. The spectrum itself
is analysis/spectrum.py; this script checks the file and prints one figure a line:

    thd_db        harmonics 2 to 9 over the fundamental, by FFT of the coherent record
    sinad_db      the fundamental over every other bin except DC
    fit_thd_db    THD of a least-squares sine fit with free frequency
    fit_delta_db  the two THD figures apart, which the project holds within 1 dB
    hN_dbc        each harmonic 2 to 9 by FFT

A missing, garbled, short or long file, samples not one clock period apart, or a record that is
not coherent ends with a non-zero exit and a one-line reason.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import spectrum  # noqa: E402
from spectrum import HARMONICS, RECORD_LENGTH, SpectrumError  # noqa: E402

HELD_FILE = "held.txt"
CYCLES = 7
PERIOD_S = 100e-9
# The deck reads the samples at fixed times, so their spacing is the period to rounding
SPACING_TOLERANCE_S = 1e-12


def sample_path(samples=None):
    """The file given, else held.txt in the sign-off run folder."""
    if samples:
        return Path(samples)
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise SpectrumError("SIGNOFF_DIR is not set and no --samples file was given")
    return Path(folder) / HELD_FILE


def read_record(path, length=RECORD_LENGTH, period=PERIOD_S):
    """The held values of a file of length rows, read one period apart."""
    rows = spectrum.read_samples(path)
    if rows.shape[0] != length:
        raise SpectrumError(f"{path}: {rows.shape[0]} samples, expected {length}")
    steps = np.diff(rows[:, 0])
    off = np.flatnonzero(np.abs(steps - period) > SPACING_TOLERANCE_S)
    if off.size:
        first = off[0]
        raise SpectrumError(f"{path}: samples {first + 1} and {first + 2} are {steps[first] * 1e9:.6g} ns apart, "
                            f"expected {period * 1e9:.6g} ns")
    return rows[:, 1]


def figures(record, cycles=CYCLES, length=RECORD_LENGTH):
    """THD, SINAD, sine-fit THD, their difference and the harmonic levels, as (name, value) pairs."""
    fft = spectrum.thd_fft(record, cycles, length)
    fit = spectrum.thd_sine_fit(record, cycles, length)
    pairs = [
        ("thd_db", fft["thd_db"]),
        ("sinad_db", fft["sinad_db"]),
        ("fit_thd_db", fit["thd_db"]),
        ("fit_delta_db", abs(fft["thd_db"] - fit["thd_db"])),
    ]
    pairs += [(f"h{harmonic}_dbc", fft["harmonics_dbc"][harmonic]) for harmonic in HARMONICS]
    pairs += [("largest_harmonic", fft["largest_harmonic"]), ("fundamental_v", fft["fundamental_amplitude"])]
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD, SINAD and sine-fit THD of the held samples of the THD deck")
    parser.add_argument("--samples", help=f"sample file (default: $SIGNOFF_DIR/{HELD_FILE})")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles in the record")
    parser.add_argument("--length", type=int, default=RECORD_LENGTH, help="samples in the record")
    parser.add_argument("--period", type=float, default=PERIOD_S, help="time between samples in s")
    options = parser.parse_args(argv)
    try:
        path = sample_path(options.samples)
        record = read_record(path, options.length, options.period)
        pairs = figures(record, options.cycles, options.length)
    except SpectrumError as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    print(f"# {path}")
    for name, value in pairs:
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
