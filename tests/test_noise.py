import math

import numpy as np
import pytest

from santrimsar import noise
from santrimsar.measure import RecordError

WHITE_DENSITY = 10e-9
GAIN = 2.0
BASE_OFFSET = 0.2e-3
FORCED_OFFSET = BASE_OFFSET + 32 * 0.4e-3


def write(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.fixture
def run_dir(tmp_path):
    frequency = np.logspace(3, 11, 161)
    for name in noise.COMPARATORS:
        write(tmp_path / f"noise_{name}.txt", ["frequency", "onoise_spectrum"],
              [frequency, np.full(frequency.size, WHITE_DENSITY)])
    gains = [f"gain_{name}" for name in noise.COMPARATORS]
    write(tmp_path / "gain.txt", ["frequency"] + gains, [[1e3, 1e4]] + [[GAIN, GAIN]] * 4)
    inputs = np.arange(-32e-3, 32.1e-3, 4e-3)
    outputs = [f"out_{name}" for name in noise.COMPARATORS]
    for code, offset in ((128, BASE_OFFSET), (160, FORCED_OFFSET)):
        write(tmp_path / f"sweep_{code}.txt", ["v-sweep"] + outputs, [inputs] + [2.5 * (inputs - offset)] * 4)
    return tmp_path


# noise

def test_white_noise_over_the_band():
    frequency = np.logspace(3, 11, 161)
    power = noise.noise_power(frequency, np.full(frequency.size, WHITE_DENSITY))
    expected_mv = WHITE_DENSITY * math.sqrt(100e9 - 1e3) / GAIN * 1e3
    assert expected_mv == pytest.approx(1.5811, abs=1e-4)
    assert noise.input_noise_mv(power, GAIN) == pytest.approx(expected_mv, rel=1e-6)
    assert noise.input_noise_mv(power, -GAIN) == pytest.approx(expected_mv, rel=1e-6)


def test_share_above_a_corner():
    frequency = np.logspace(3, 11, 161)
    share = noise.share_above(frequency, np.full(frequency.size, WHITE_DENSITY), 1e9)
    assert share == pytest.approx((100e9 - 1e9) / (100e9 - 1e3), rel=1e-6)


def test_spectrum_short_of_the_band():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(RecordError, match="spans"):
        noise.band(frequency, np.full(frequency.size, WHITE_DENSITY))


# trim step

def test_step_from_two_crossings():
    inputs = np.arange(-32e-3, 32.1e-3, 4e-3)
    base = noise.zero_crossing(inputs, 2.5 * (inputs - BASE_OFFSET))
    forced = noise.zero_crossing(inputs, 2.5 * (inputs - FORCED_OFFSET))
    assert base == pytest.approx(BASE_OFFSET, abs=1e-9)
    assert noise.trim_step_mv(base, forced) == pytest.approx(0.4, abs=1e-6)


def test_no_crossing():
    inputs = np.linspace(-1e-3, 1e-3, 5)
    with pytest.raises(RecordError, match="0 times"):
        noise.zero_crossing(inputs, inputs + 1.0)


# bench

def test_figures_of_a_run(run_dir):
    figures = noise.comparator_figures(run_dir)
    assert set(figures) == {"fb", "mid", "lo", "hi"}
    for values in figures.values():
        assert values["noise_mv"] == pytest.approx(1.5811, abs=1e-4)
        assert values["gain"] == GAIN
        assert values["step_mv"] == pytest.approx(0.4, abs=1e-6)


def test_missing_file(run_dir):
    (run_dir / "noise_lo.txt").unlink()
    with pytest.raises(RecordError, match="no such record"):
        noise.comparator_figures(run_dir)


def test_garbled_file(run_dir):
    (run_dir / "noise_hi.txt").write_text("frequency onoise_spectrum\n1e3 1e-8\n1.1e3 #1e-8\n")
    with pytest.raises(RecordError, match="not a number"):
        noise.comparator_figures(run_dir)


def test_empty_file(run_dir):
    (run_dir / "gain.txt").write_text("")
    with pytest.raises(RecordError):
        noise.comparator_figures(run_dir)


def test_missing_column(run_dir):
    write(run_dir / "sweep_160.txt", ["v-sweep", "out_fb"], [[-1e-3, 1e-3], [-1.0, 1.0]])
    with pytest.raises(RecordError, match="no column"):
        noise.comparator_figures(run_dir)


def test_nan_in_spectrum(run_dir):
    (run_dir / "noise_fb.txt").write_text("frequency onoise_spectrum\n1e3 nan\n1e11 1e-8\n")
    with pytest.raises(RecordError, match="non-finite"):
        noise.comparator_figures(run_dir)


def test_zero_gain(run_dir):
    names = ["frequency"] + [f"gain_{name}" for name in noise.COMPARATORS]
    write(run_dir / "gain.txt", names, [[1e3, 1e4], [GAIN, GAIN], [0.0, 0.0], [GAIN, GAIN], [GAIN, GAIN]])
    with pytest.raises(RecordError, match="zero gain"):
        noise.comparator_figures(run_dir)


def test_silent_spectrum(run_dir):
    frequency = np.logspace(3, 11, 161)
    write(run_dir / "noise_mid.txt", ["frequency", "onoise_spectrum"], [frequency, np.zeros(frequency.size)])
    with pytest.raises(RecordError, match="no noise"):
        noise.comparator_figures(run_dir)
