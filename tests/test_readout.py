"""The code and offset readout of transistor-level runs."""

import numpy as np
import pytest

from ctdsm import design
from ctdsm.readout import (ReadoutError, code_error_pct, end_run_max, ones_count, read_wrdata, sample_times,
                           state_corrected_mean)
from ctdsm.simulate import run

PERIOD = 50e-9


def thermometer_waveforms(codes, vdd=1.8, points=20):
    """Seven bit waveforms that hold each code for a period, with 1 ns edges after each clock edge."""
    time = np.concatenate([n * PERIOD + np.linspace(0, PERIOD, points, endpoint=False) for n in range(len(codes))])
    bits = np.zeros((7, time.size))
    for n, code in enumerate(codes):
        bits[:code, n * points:(n + 1) * points] = vdd
    return time, bits


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_codes_read_back(tmp_path):
    codes = [0, 7, 3, 4, 1, 6, 5, 2]
    time, bits = thermometer_waveforms(codes)
    write_wrdata(tmp_path / "codes.txt", time, bits)
    time, values = read_wrdata(tmp_path / "codes.txt", 7)
    found = ones_count(time, values, sample_times(0.0, PERIOD, len(codes)), 0.9)
    assert list(found) == codes


def test_code_error_sign_and_scale():
    assert code_error_pct([3, 4] * 50, 0.0) == pytest.approx(0.0)
    assert code_error_pct([5] * 10, 0.5) == pytest.approx((3 / 7 - 0.5) * 100)
    assert code_error_pct([2] * 10, -0.5) == pytest.approx((-3 / 7 + 0.5) * 100)


def test_end_runs():
    assert end_run_max([0, 0, 0, 3, 7, 7]) == 3
    assert end_run_max([7, 7, 3, 0, 0, 0]) == 3
    assert end_run_max([7, 0, 7, 0]) == 1
    assert end_run_max([1, 6, 3]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadoutError):
        read_wrdata(tmp_path / "absent.txt", 7)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("0 1 2\n3 4\n")
    with pytest.raises(ReadoutError):
        read_wrdata(tmp_path / "codes.txt", 7)


def test_wrong_column_count_fails(tmp_path):
    time, bits = thermometer_waveforms([1, 2, 3])
    write_wrdata(tmp_path / "codes.txt", time, bits[:5])
    with pytest.raises(ReadoutError):
        read_wrdata(tmp_path / "codes.txt", 7)


def test_short_run_fails():
    time, bits = thermometer_waveforms([1, 2, 3])
    with pytest.raises(ReadoutError):
        ones_count(time, bits, sample_times(0.0, PERIOD, 5), 0.9)


def test_state_correction_recovers_the_input():
    """Short windows of a model loop at DC: the corrected mean lands within 0.5 mV of the input,
    where the plain mean misses by up to 1.7 mV; a doubled or negated correction misses too."""
    loop = design.loop_of(0.86, 0.99, 0.02, 0.4)
    corrected, plain = [], []
    for dc in (0.013, -0.004, 0.0021, 0.031):
        for cycles in (100, 120):
            v, _, states, ones = run(loop, cycles + 21, dc=dc)
            window, x1 = slice(20, 20 + cycles), states[:, 1]
            corrected.append(state_corrected_mean(ones[window], x1[20], x1[20 + cycles], 1.0 / loop.c[0]) - dc)
            plain.append(np.mean(v[window]) - dc)
    assert np.max(np.abs(corrected)) < 5e-4
    assert np.sqrt(np.mean(np.square(corrected))) < 0.5 * np.sqrt(np.mean(np.square(plain)))


def test_state_correction_scale_and_sign():
    """A state rise of 0.1 V with charge_scale 2 over 10 cycles adds 0.02 to the mean output."""
    assert state_corrected_mean([4] * 10, 0.0, 0.1, 2.0) == pytest.approx(1 / 7 + 0.02)
    assert state_corrected_mean([4] * 10, 0.1, 0.0, 2.0) == pytest.approx(1 / 7 - 0.02)
    with pytest.raises(ReadoutError):
        state_corrected_mean([], 0.0, 0.1, 2.0)
