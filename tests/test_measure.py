import math

import numpy as np
import pytest

from santrimsar import measure
from santrimsar.measure import LSB_V, RecordError


def sine(length, cycles, amplitude_lsb, phase=0.3):
    t = np.arange(length)
    return amplitude_lsb * LSB_V * np.sin(2 * np.pi * cycles * t / length + phase)


@pytest.fixture
def near_nyquist():
    cycles = measure.coherent_cycles(4096, 0.47)
    volts = sine(4096, cycles, 255.5)
    return cycles, volts, measure.ideal_codes(volts)


@pytest.fixture
def slow_sine():
    volts = sine(32, measure.coherent_cycles(32, 0.1), 250)
    return volts, measure.ideal_codes(volts)


# ideal quantiser

def test_ideal_codes_are_offset_binary():
    volts = [-1.0, -0.8, -0.5 * LSB_V, 0.0, 0.5 * LSB_V, 0.8 - 0.5 * LSB_V, 1.0]
    assert list(measure.ideal_codes(volts)) == [0, 0, 255, 256, 256, 511, 511]


def test_ideal_quantiser_spectrum(near_nyquist):
    cycles, _, codes = near_nyquist
    figures = measure.spectrum_figures(codes)
    expected_sndr = 10 * math.log10(6 * 255.5**2)
    assert figures.signal_bin == cycles
    assert figures.sndr_db == pytest.approx(expected_sndr, abs=0.15)
    assert figures.enob == pytest.approx(9.0, abs=0.03)


def test_ideal_quantiser_code_error(near_nyquist):
    _, volts, codes = near_nyquist
    figures = measure.code_error(codes, volts)
    assert figures.worst_error_lsb < 0.01
    assert figures.full_scale_vppd == pytest.approx(1.6, abs=1e-3)
    assert abs(figures.gain_error) < 1e-3
    assert abs(figures.offset_lsb) < 0.01


def test_ideal_short_record(slow_sine):
    volts, codes = slow_sine
    assert measure.code_error(codes, volts).worst_error_lsb < 0.05


# gross errors

def test_half_amplitude_is_caught(near_nyquist):
    cycles, volts, codes = near_nyquist
    halved = measure.ideal_codes(volts / 2)
    figures = measure.code_error(halved, volts)
    assert figures.full_scale_vppd == pytest.approx(3.2, rel=0.01)
    assert figures.gain_error == pytest.approx(-0.5, abs=0.01)
    drop = measure.spectrum_figures(codes).sndr_db - measure.spectrum_figures(halved).sndr_db
    assert drop == pytest.approx(6.0, abs=0.5)


def test_known_offset_is_reported(slow_sine):
    volts, _ = slow_sine
    shifted = measure.ideal_codes(volts + 3 * LSB_V)
    figures = measure.code_error(shifted, volts)
    assert figures.offset_lsb == pytest.approx(3.0, abs=0.1)
    assert figures.worst_error_lsb < 0.1


def test_swapped_edge_is_caught(slow_sine):
    volts, codes = slow_sine
    late = np.roll(codes, 1)
    assert measure.code_error(late, volts).worst_error_lsb > 10


def test_flipped_sign_is_caught(slow_sine):
    volts, _ = slow_sine
    with pytest.raises(ValueError, match="flipped"):
        measure.code_error(measure.ideal_codes(-volts), volts)


def test_code_out_of_range_is_refused(slow_sine):
    volts, codes = slow_sine
    codes = codes.copy()
    codes[3] = 512
    with pytest.raises(ValueError, match="0 to 511"):
        measure.code_error(codes, volts)


# worst picks

@pytest.mark.parametrize("first, second", [(1, -2), (-2, 1)])
def test_worst_code_error_either_order(first, second):
    levels = np.linspace(-200, 200, 401) + 0.5
    volts = levels * LSB_V
    codes = measure.ideal_codes(volts)
    codes[100] += first
    codes[300] += second

    # at a bin centre a code one off lies half a bin outside, two off one and a half
    figures = measure.code_error(codes, volts)
    assert figures.worst_error_lsb == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("small, large", [(101, 203), (203, 101)])
def test_larger_spur_sets_sfdr(small, large):
    t = np.arange(1024)
    record = (np.sin(2 * np.pi * 37 * t / 1024)
              + 1e-3 * np.sin(2 * np.pi * small * t / 1024)
              + 3e-3 * np.sin(2 * np.pi * large * t / 1024))
    figures = measure.spectrum_figures(record)
    assert figures.signal_bin == 37
    assert figures.sfdr_dbc == pytest.approx(20 * math.log10(1 / 3e-3), abs=0.01)
    assert figures.sndr_db == pytest.approx(50.0, abs=0.01)


def test_coherent_cycles_are_coprime():
    assert measure.coherent_cycles(4096, 0.47) == 1925
    assert math.gcd(measure.coherent_cycles(64, 0.47), 64) == 1


# records

def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(inp)\n 0.0 1.5e-3\n 2.0e-8 -4.0e-3\n\n")
    record = measure.read_record(path)
    assert record.shape == (2, 2)
    assert record[1, 1] == pytest.approx(-4.0e-3)


def test_record_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.0 1.0 2.0\n")
    with pytest.raises(RecordError, match="3 columns, expected 4"):
        measure.read_record(path, columns=4)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        measure.read_record(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(RecordError, match="empty"):
        measure.read_record(path)


@pytest.mark.parametrize("line, reason", [
    ("2.0e-8 0.1x", "not a number"),
    ("2.0e-8", "columns"),
    ("2.0e-8 nan", "non-finite"),
])
def test_garbled_line_fails(tmp_path, line, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(f"0.0 1.0\n{line}\n4.0e-8 1.0\n")
    with pytest.raises(RecordError, match=f":2: .*{reason}"):
        measure.read_record(path)


# aperture delay

@pytest.mark.parametrize("delay", [0.3e-9, -0.2e-9])
def test_aperture_delay_is_recovered(delay):
    time = np.linspace(0, 1400e-9, 140001)
    wave = 240 * LSB_V * np.sin(2 * np.pi * 3.1e6 * time + 0.3)
    instants = 20e-9 + 20e-9 * np.arange(64)
    codes = measure.ideal_codes(np.interp(instants + delay, time, wave))
    found = measure.fit_aperture_delay(codes, instants, time, wave)
    assert found == pytest.approx(delay, abs=0.08e-9)


def test_aperture_delay_outside_the_search_fails():
    time = np.linspace(0, 400e-9, 40001)
    wave = 240 * LSB_V * np.sin(2 * np.pi * 3.125e6 * time + 0.3)
    instants = 20e-9 + 20e-9 * np.arange(16)
    codes = measure.ideal_codes(np.interp(instants + 3e-9, time, wave))
    with pytest.raises(ValueError, match="edge"):
        measure.fit_aperture_delay(codes, instants, time, wave)


# comparator threshold

def test_threshold_of_a_successive_approximation():
    threshold = 1.37e-3
    level, step, inputs, decisions = 0.0, 1.6e-3, [], []
    for _ in range(6):
        inputs.append(level)
        decisions.append(level > threshold)
        level += -step if decisions[-1] else step
        step /= 2
    found = measure.decision_threshold(inputs, decisions)
    assert found == pytest.approx(threshold, abs=0.05e-3)


def test_threshold_takes_the_sign_of_the_decisions():
    inputs = [-2e-3, -1e-3, 1e-3, 2e-3]
    assert measure.decision_threshold(inputs, [False, False, True, True]) == pytest.approx(0.0)
    assert measure.decision_threshold(inputs, [False, True, True, True]) == pytest.approx(-1.5e-3)
    assert measure.decision_threshold(inputs[::-1], [True, True, True, False]) == pytest.approx(-1.5e-3)


def test_threshold_outvotes_a_stray_decision():
    inputs = [-3e-3, -2e-3, -1e-3, 0.5e-3, 1e-3, 2e-3, 3e-3]
    decisions = [False, True, False, False, True, True, True]
    assert measure.decision_threshold(inputs, decisions) == pytest.approx(0.75e-3)


def test_threshold_without_a_change_fails():
    with pytest.raises(ValueError, match="no decision change"):
        measure.decision_threshold([1e-3, 2e-3, 3e-3], [True, True, True])
    with pytest.raises(ValueError, match="no decision change"):
        measure.decision_threshold([], [])
    with pytest.raises(ValueError):
        measure.decision_threshold([1e-3, 2e-3], [True])
