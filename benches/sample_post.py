#!/usr/bin/env python3
"""Coherent spectrum of the held samples of both DACs, from benches/sample.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

FRAME_NS = 40.0
HELD_NS = {"a": 16.0, "b": 36.0}
SIGNAL_BIN = 31
SAMPLES = 64


def held_samples(path):
    record = measure.read_record(path, columns=4)
    time_ns = record[:, 0] * 1e9
    held_a, held_b = record[:, 1], record[:, 3]
    if time_ns[-1] < SAMPLES // 2 * FRAME_NS + HELD_NS["b"]:
        raise measure.RecordError(f"{path}: record ends at {time_ns[-1]:.1f} ns")

    samples = []
    for frame in range(1, SAMPLES // 2 + 1):
        start = frame * FRAME_NS
        samples.append(np.interp(start + HELD_NS["a"], time_ns, held_a))
        samples.append(np.interp(start + HELD_NS["b"], time_ns, held_b))
    return np.array(samples)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        samples = held_samples(run / "held.txt")
    except measure.RecordError as error:
        sys.exit(str(error))

    figures = measure.spectrum_figures(samples, SIGNAL_BIN)
    amplitude = np.sqrt(measure.power_spectrum(samples)[SIGNAL_BIN] * 2)
    print(f"held_amplitude_v = {amplitude:.5f}")
    print(f"sfdr_dbc = {figures.sfdr_dbc:.2f}")


if __name__ == "__main__":
    main()
