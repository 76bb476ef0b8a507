"""Spectrum and code-error figures of the converter's output records.

Code error follows the independently based gain and offset of IEEE Std 1241
(Standard for Terminology and Test Methods for Analog-to-Digital Converters):
a least-squares line takes codes to the sampled differential input, and each
code is then judged against the ideal 9-bit quantiser of the fitted input.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 9
CODES = 2**BITS
LSB_V = 3.125e-3
FULL_SCALE_VPPD = CODES * LSB_V


class RecordError(ValueError):
    """A record file that is missing, empty or unreadable."""


@dataclass(frozen=True)
class SpectrumFigures:
    signal_bin: int
    sndr_db: float
    sfdr_dbc: float
    enob: float


@dataclass(frozen=True)
class CodeFigures:
    worst_error_lsb: float
    full_scale_vppd: float
    gain_error: float
    offset_lsb: float


# records

def read_record(path, columns=None):
    """Numeric columns of an ngspice wrdata file, one row a line.

    A first line of names (wr_vecnames) is skipped. Every other line must hold
    the same number of finite numbers, and exactly columns of them if given.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if lines and not any(_is_number(field) for field in lines[0][1]):
        lines = lines[1:]
    if not lines:
        raise RecordError(f"{path}: empty record")

    width = columns or len(lines[0][1])
    rows = [_parse_row(path, number, fields, width) for number, fields in lines]
    return np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_row(path, number, fields, width):
    if len(fields) != width:
        raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {width}")
    try:
        row = [float(field) for field in fields]
    except ValueError:
        raise RecordError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in row):
        raise RecordError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
    return row


# spectrum

def coherent_cycles(length, fraction):
    """Odd cycle count near fraction * length, coprime with the record length."""
    cycles = max(1, int(round(fraction * length)))
    while math.gcd(cycles, length) != 1:
        cycles -= 1
    return cycles


def power_spectrum(record):
    """One-sided power of each bin of a coherent record, mean removed, no window."""
    samples = np.asarray(record, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("a spectrum needs a one-dimensional record of at least 8 samples")
    bins = np.fft.rfft(samples - samples.mean()) / samples.size
    power = 2 * np.abs(bins) ** 2
    power[0] = 0.0
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_figures(record, signal_bin=None):
    """SNDR, SFDR and ENOB of a coherently sampled sine.

    The signal is the strongest bin unless signal_bin is given. Every other bin
    but DC counts as noise and distortion.
    """
    power = power_spectrum(record)
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("the record holds no signal")

    others = np.delete(power, [0, signal_bin])
    noise = max(others.sum(), np.finfo(float).tiny)
    spur = max(others.max(), np.finfo(float).tiny)

    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / spur)
    return SpectrumFigures(signal_bin, sndr, sfdr, enob(sndr))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


# code error

def ideal_codes(volts):
    """The ideal 9-bit offset-binary quantiser of a differential input."""
    codes = np.floor(np.asarray(volts, dtype=float) / LSB_V + CODES / 2)
    return np.clip(codes, 0, CODES - 1).astype(int)


def fit_gain_offset(codes, volts):
    """Least-squares line from input (LSB) to code centre (LSB about mid-scale).

    An ideal converter gives gain 1 and offset 0.
    """
    codes = np.asarray(codes)
    inputs = np.asarray(volts, dtype=float) / LSB_V

    # the end codes also hold every over-range input, so they stay out of the fit
    inside = (codes > 0) & (codes < CODES - 1)
    if np.unique(inputs[inside]).size < 2:
        raise ValueError("a gain fit needs codes at more than one level inside the range")
    gain, offset = np.polyfit(inputs[inside], codes[inside] + 0.5 - CODES / 2, 1)
    return float(gain), float(offset)


def bin_errors(codes, levels):
    """Signed distance (LSB) of each fitted input level outside its code's bin.

    Code c holds the levels from c - 256 to c - 255 (LSB), the end codes
    reaching out to the rails. Inside its bin a code has no error. A positive
    error is a code above the ideal one. The distance exceeds k LSB exactly when
    the code is more than k codes from the ideal code of that level.
    """
    codes = np.asarray(codes, dtype=int)
    lower = np.where(codes == 0, -np.inf, codes - CODES / 2)
    upper = np.where(codes == CODES - 1, np.inf, codes - CODES / 2 + 1)
    below = np.clip(lower - levels, 0, None)
    above = np.clip(levels - upper, 0, None)
    return below - above


def code_error(codes, volts):
    """Worst code error, fitted full scale, gain error and offset of a record.

    codes are 9-bit codes and volts the differential input at each sampling
    instant. A negative fitted gain (a flipped sign) is an error.
    """
    codes = np.asarray(codes)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.ndim != 1 or codes.size < 2:
        raise ValueError("codes and inputs must be one-dimensional records of equal length")
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise ValueError("codes must be whole numbers from 0 to 511")

    gain, offset = fit_gain_offset(codes, volts)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:.3g} is not positive: the code sign is flipped")

    levels = gain * volts / LSB_V + offset
    worst = float(np.max(np.abs(bin_errors(codes, levels))))
    return CodeFigures(worst, float(FULL_SCALE_VPPD / gain), float(gain - 1), float(offset))


# aperture delay

def fit_aperture_delay(codes, instants, time, wave, span=1e-9, step=5e-12):
    """Delay (s) from the nominal sampling instants to the instants that the codes best fit.

    The input wave is read at instants + delay for each delay on a grid within
    +-span, and the delay with the least rms residual after the gain and offset
    fit is returned. A constant delay is the converter's aperture delay, which
    a sine fit takes up in its phase (IEEE Std 1241), so the code error is
    judged at that delay.
    """
    codes = np.asarray(codes)
    instants = np.asarray(instants, dtype=float)
    if codes.shape != instants.shape or codes.size < 3:
        raise ValueError("codes and instants must be records of equal length, at least three long")
    delays = np.arange(-span, span + step / 2, step)
    residuals = []
    for delay in delays:
        volts = np.interp(instants + delay, time, wave)
        gain, offset = fit_gain_offset(codes, volts)
        inside = (codes > 0) & (codes < CODES - 1)
        levels = gain * volts / LSB_V + offset
        residuals.append(np.sqrt(np.mean((codes[inside] + 0.5 - CODES / 2 - levels[inside]) ** 2)))
    best = int(np.argmin(residuals))
    if best in (0, delays.size - 1):
        raise ValueError(f"the best aperture delay lies at the edge of the +-{span * 1e9:.2g} ns search")
    return float(delays[best])


# comparator threshold

def decision_threshold(inputs, positive):
    """Input (V) at which a comparator's decisions change from negative to positive.

    The split of the sorted inputs with the fewest decisions on the wrong side
    is taken, and the threshold lies midway between the two inputs beside it.
    A record whose decisions never change has no threshold and is an error.
    """
    inputs = np.asarray(inputs, dtype=float)
    positive = np.asarray(positive, dtype=bool)
    if inputs.shape != positive.shape or inputs.ndim != 1:
        raise ValueError("inputs and decisions must be one-dimensional records of equal length")
    if inputs.size < 2 or positive.all() or not positive.any():
        span = f"{inputs.min() * 1e3:.3f} to {inputs.max() * 1e3:.3f} mV" if inputs.size else "no input"
        raise ValueError(f"no decision change in {inputs.size} decisions ({span})")

    order = np.argsort(inputs, kind="stable")
    inputs, positive = inputs[order], positive[order]
    wrong = [np.count_nonzero(positive[:cut]) + np.count_nonzero(~positive[cut:])
             for cut in range(1, inputs.size)]
    cut = int(np.argmin(wrong)) + 1
    return float((inputs[cut - 1] + inputs[cut]) / 2)
