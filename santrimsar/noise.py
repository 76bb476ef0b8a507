import math
import os
from pathlib import Path

import numpy as np

from santrimsar.measure import RecordError, read_record

COMPARATORS = ("fb", "mid", "lo", "hi")
BAND_HZ = (1e3, 100e9)
CORNER_HZ = 1e9
BASE_CODE = 128
FORCED_CODE = 160


# records

def load(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    header = path.read_text().split("\n", 1)[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in {' '.join(header) or 'an empty header'}")
    record = read_record(path, columns=len(header))
    return {name: record[:, header.index(name)] for name in names}


# noise

def band(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """The points of a spectrum from low to high, which the sweep must cover."""
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise RecordError("a spectrum needs at least two points at rising frequencies")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise RecordError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    return frequency[inside], density[inside]


def noise_power(frequency, density):
    """Integral of the power spectral density density**2 (V**2/Hz) over frequency, in V**2."""
    power = float(np.trapezoid(density**2, frequency))
    if not power > 0:
        raise RecordError("the spectrum holds no noise power")
    return power


def input_noise_mv(output_power, gain):
    """Input-referred rms noise: the output rms divided by the gain magnitude, in mV."""
    return math.sqrt(output_power) / abs(gain) * 1e3


def share_above(frequency, density, corner=CORNER_HZ):
    """Fraction of the output noise power that lies above the corner frequency."""
    above = frequency >= corner
    if np.count_nonzero(above) < 2 or np.count_nonzero(~above) < 1:
        raise RecordError(f"the spectrum does not reach both sides of {corner:.3g} Hz")
    upper = frequency[above]
    if upper[0] > corner:
        upper = np.concatenate([[corner], upper])
    upper_density = np.interp(upper, frequency, density)
    return noise_power(upper, upper_density) / noise_power(frequency, density)


# gain and trim step

def low_frequency_gain(frequency, gain):
    """Gain at the lowest frequency of an ac sweep."""
    value = float(gain[np.argmin(frequency)])
    if value == 0:
        raise RecordError("the preamp has zero gain")
    return value


def zero_crossing(inputs, outputs):
    """Input at which the output crosses zero, interpolated between the two points beside it."""
    above = outputs > 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1:
        raise RecordError(f"the output crosses zero {changes.size} times in the sweep, not once")
    index = changes[0]
    x0, x1 = inputs[index], inputs[index + 1]
    y0, y1 = outputs[index], outputs[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def trim_step_mv(base_offset, forced_offset, codes=FORCED_CODE - BASE_CODE):
    """Offset shift per trim code between two codes, in mV."""
    step = abs(forced_offset - base_offset) / codes * 1e3
    if step == 0:
        raise RecordError("the trim code does not move the offset")
    return step


# bench

def comparator_figures(run_dir):
    """Noise, gain and trim step of each comparator of a run of the search bench.

    The noise is an estimate from a small-signal noise analysis at the calibration
    operating point, since the transient benches are noiseless.
    """
    run_dir = Path(run_dir)
    gains = load(run_dir / "gain.txt", ["frequency"] + [f"gain_{name}" for name in COMPARATORS])
    outputs = [f"out_{name}" for name in COMPARATORS]
    base = load(run_dir / f"sweep_{BASE_CODE}.txt", ["v-sweep"] + outputs)
    forced = load(run_dir / f"sweep_{FORCED_CODE}.txt", ["v-sweep"] + outputs)

    figures = {}
    for name in COMPARATORS:
        spectrum = load(run_dir / f"noise_{name}.txt", ["frequency", "onoise_spectrum"])
        frequency, density = band(spectrum["frequency"], spectrum["onoise_spectrum"])
        gain = low_frequency_gain(gains["frequency"], gains[f"gain_{name}"])
        base_offset = zero_crossing(base["v-sweep"], base[f"out_{name}"])
        forced_offset = zero_crossing(forced["v-sweep"], forced[f"out_{name}"])
        figures[name] = {
            "noise_mv": input_noise_mv(noise_power(frequency, density), gain),
            "gain": gain,
            "step_mv": trim_step_mv(base_offset, forced_offset),
            "offset_mv": base_offset * 1e3,
            "share_above_1ghz": share_above(frequency, density),
        }
    return figures


def main():
    figures = comparator_figures(os.environ.get("SIGNOFF_DIR", "."))
    for name, values in figures.items():
        print(f"noise_{name}_mv = {values['noise_mv']:.4f}")
        print(f"gain_{name} = {values['gain']:.4f}")
        print(f"trim_step_{name}_mv = {values['step_mv']:.4f}")
        print(f"offset_{name}_mv = {values['offset_mv']:.4f}")
        print(f"share_above_1ghz_{name} = {values['share_above_1ghz']:.4f}")


if __name__ == "__main__":
    main()
