# THD post script of the thd bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "fft.py"

from test_spectrum import AMPLITUDE, CYCLES, LENGTH, MIDSCALE, PHASE, record  # noqa: E402

PERIOD_S = 100e-9
FIRST_READ_S = 249.9e-9

# The script prints six decimals
PRINT_TOLERANCE_DB = 1e-5


def write_held(path, samples, period=PERIOD_S):
    """A sample file as the deck writes it: wrdata's header and one row of time and value a sample."""
    times = FIRST_READ_S + period * np.arange(len(samples))
    rows = [" sample_time       held             "]
    rows += [f" {time:.10e}  {value:.10e} " for time, value in zip(times, samples)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run_fft(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    print(result.stdout)
    print(result.stderr)
    return result


def printed(result):
    """The 'name = value' lines of a run that passed."""
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def refused(result, reason):
    """A run that failed with one line naming the reason, and printed no figure."""
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("fft: "), result.stderr
    assert re.search(reason, lines[0]), lines[0]


# Figures

@pytest.mark.parametrize("level, meets", [(-60.1, True), (-59.9, False)], ids=["inside", "past"])
def test_third_harmonic_at_the_limit(tmp_path, level, meets):
    figures = printed(run_fft("--samples", write_held(tmp_path / "held.txt", record(harmonics={3: level}))))
    assert figures["thd_db"] == pytest.approx(level, abs=PRINT_TOLERANCE_DB)
    assert figures["h3_dbc"] == pytest.approx(level, abs=PRINT_TOLERANCE_DB)
    assert (figures["thd_db"] <= -60) is meets
    assert (figures["fit_thd_db"] <= -60) is meets
    assert figures["fit_delta_db"] <= 0.01


@pytest.mark.parametrize("second, third", [(-70, -64), (-64, -70)], ids=["h3_larger", "h2_larger"])
def test_unequal_harmonics(tmp_path, second, third):
    figures = printed(run_fft("--samples", write_held(tmp_path / "held.txt", record(harmonics={2: second, 3: third}))))
    assert figures["h2_dbc"] == pytest.approx(second, abs=PRINT_TOLERANCE_DB)
    assert figures["h3_dbc"] == pytest.approx(third, abs=PRINT_TOLERANCE_DB)
    assert figures["largest_harmonic"] == (2 if second > third else 3)
    expected = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert figures["thd_db"] == pytest.approx(expected, abs=PRINT_TOLERANCE_DB)
    for harmonic in range(4, 10):
        assert figures[f"h{harmonic}_dbc"] < -200


def test_cubic_transfer_by_hand(tmp_path):
    # y = x + a x^3 with x = A sin(wt): x^3 = (3/4) A^3 sin(wt) - (1/4) A^3 sin(3wt), so
    # H1 = A + (3/4) a A^3 and H3 = -(1/4) a A^3. For A = 1.4 V and a = -0.01 1/V^2:
    # H1 = 1.4 - 0.75 * 0.01 * 2.744 = 1.37942 V, H3 = 0.25 * 0.01 * 2.744 = 0.00686 V,
    # THD = 20 log10(0.00686 / 1.37942) = 20 log10(0.0049731) = -46.0674 dB
    amplitude, cubic = 1.4, -0.01
    h1 = amplitude + 0.75 * cubic * amplitude**3
    h3 = 0.25 * abs(cubic) * amplitude**3
    assert h1 == pytest.approx(1.37942, abs=1e-9) and h3 == pytest.approx(0.00686, abs=1e-9)
    hand_db = 20 * math.log10(h3 / h1)
    assert hand_db == pytest.approx(-46.0674, abs=1e-4)
    x = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + PHASE)
    figures = printed(run_fft("--samples", write_held(tmp_path / "held.txt", MIDSCALE + x + cubic * x**3)))
    assert figures["thd_db"] == pytest.approx(hand_db, abs=1e-4)
    # The fit takes its frequency from the fundamental alone, which H3 pulls 2e-4 cycles off the
    # bin, so it reads 0.034 dB low here; test_spectrum allows 0.05 dB for the same reason
    assert figures["fit_thd_db"] == pytest.approx(hand_db, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(hand_db, abs=1e-4)
    assert figures["fundamental_v"] == pytest.approx(h1, abs=1e-6)


def test_sinad_with_white_noise_by_hand(tmp_path):
    # Fixed-seed white noise of 1 mV RMS on a clean sine. By hand, in the time domain: fit the
    # offset and a sine at the input frequency (DC and the fundamental's bin, 3 of the 64 degrees
    # of freedom); the fitted sine is the fundamental and what is left is the noise SINAD counts.
    sigma = 1e-3
    samples = record() + np.random.default_rng(5).normal(0, sigma, LENGTH)
    angle = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH
    basis = np.column_stack([np.ones(LENGTH), np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    rest = samples - basis @ coefficients
    hand_db = 10 * math.log10((coefficients[1] ** 2 + coefficients[2] ** 2) / 2 / np.mean(rest**2))
    expected_db = 10 * math.log10((AMPLITUDE**2 / 2) / (sigma**2 * (LENGTH - 3) / LENGTH))
    print(f"SINAD by hand {hand_db:.4f} dB, expected for 1 mV RMS {expected_db:.4f} dB")
    figures = printed(run_fft("--samples", write_held(tmp_path / "held.txt", samples)))
    assert figures["sinad_db"] == pytest.approx(hand_db, abs=1e-4)
    # 61 degrees of freedom scatter the noise power by about 18 %, under 1 dB
    assert abs(hand_db - expected_db) < 1.0


def test_reads_the_run_folder(tmp_path):
    write_held(tmp_path / "held.txt", record(harmonics={2: -66}))
    figures = printed(run_fft(folder=tmp_path))
    assert figures["thd_db"] == pytest.approx(-66, abs=PRINT_TOLERANCE_DB)


def test_deck_output_read():
    # held.txt as ngspice wrote it (wrdata) in a run of the deck at tt, reltol 1e-4 and 0.5 ns, of
    # the block as drawn with the two-step turn-off; the figures are that run's
    figures = printed(run_fft("--samples", CASES / "fft_held_tt.txt"))
    assert figures["thd_db"] == pytest.approx(-54.321, abs=1e-3)
    assert figures["h2_dbc"] == pytest.approx(-61.081, abs=1e-3)
    assert figures["h3_dbc"] == pytest.approx(-56.153, abs=1e-3)
    assert figures["fit_delta_db"] < 0.01
    assert figures["fundamental_v"] == pytest.approx(AMPLITUDE, rel=0.01)


# Refused files and records

def test_non_coherent_record_refused(tmp_path):
    refused(run_fft("--samples", write_held(tmp_path / "held.txt", record(cycles=7.3))), "not coherent")


@pytest.mark.parametrize("length", [63, 65], ids=["short", "long"])
def test_wrong_length_refused(tmp_path, length):
    samples = record(length=length) if length < LENGTH else np.append(record(), MIDSCALE)
    refused(run_fft("--samples", write_held(tmp_path / "held.txt", samples)), f"{length} samples, expected 64")


@pytest.mark.parametrize("period, reason", [(100.002e-9, "are 100.002 ns apart"), (99.998e-9, "are 99.998 ns apart")],
                         ids=["longer", "shorter"])
def test_uneven_times_refused(tmp_path, period, reason):
    refused(run_fft("--samples", write_held(tmp_path / "held.txt", record(), period=period)), reason)


def test_missing_file_fails(tmp_path):
    refused(run_fft("--samples", tmp_path / "held.txt"), "no sample file")
    refused(run_fft(folder=tmp_path), "no sample file")


def test_garbled_file_fails():
    refused(run_fft("--samples", CASES / "spectrum_garbled.txt"), "line 3 is not two numbers")


def test_without_run_folder_fails():
    refused(run_fft(), "SIGNOFF_DIR is not set")
