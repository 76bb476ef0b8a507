#!/usr/bin/env python3
"""Held samples of both DACs at the first-bit latch, from benches/sample.sp.

Frame clock 0 starts at 10 ns and every 40 ns after. The first-bit comparator
decides on DAC A at the falling edge of frame clock 3 and on DAC B at that of
clock 7, and each DAC's cycle-1 latch on the bus follows one clock later.
The deck's input lies in bin 7 of the 16-sample record.
"""

import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

FRAME_NS = 40.0
LATCH_NS = {"a": 27.5, "b": 47.5}
BUS_LATCH_NS = {"a": 32.5, "b": 52.5}
EDGE_WINDOW_NS = 1.0
SIGNAL_BIN = 7
SAMPLES = 16
COLUMNS = ["time", "lck", "vcm", "fbp", "fbn", "topap", "topan", "topbp", "topbn", "busp", "busn"]


def read_waves(path):
    record = measure.read_record(path, columns=len(COLUMNS))
    waves = dict(zip(COLUMNS, record.T))
    waves["time"] = waves["time"] * 1e9
    return waves


def rising_edges(time, wave):
    """Times where a wave rises through the middle of its own swing."""
    level = (wave.max() + wave.min()) / 2
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def latch_instant(edges, nominal_ns):
    near = edges[np.abs(edges - nominal_ns) < EDGE_WINDOW_NS]
    if near.size != 1:
        raise measure.RecordError(f"{near.size} latch edges within {EDGE_WINDOW_NS} ns of {nominal_ns} ns")
    return near[0]


def held_samples(waves):
    """Per sample, in time order: the first-bit input, the held top plates and their common
    mode at the first-bit latch, and the bus common mode at the next latch."""
    time = waves["time"]
    last = SAMPLES // 2 * FRAME_NS + BUS_LATCH_NS["b"] + EDGE_WINDOW_NS
    if time[-1] < last:
        raise measure.RecordError(f"record ends at {time[-1]:.1f} ns, before {last:.1f} ns")
    edges = rising_edges(time, waves["lck"])

    def at(name, instant):
        return np.interp(instant, time, waves[name])

    rows = []
    for frame in range(1, SAMPLES // 2 + 1):
        for dac in ("a", "b"):
            latch = latch_instant(edges, frame * FRAME_NS + LATCH_NS[dac])
            bus_latch = latch_instant(edges, frame * FRAME_NS + BUS_LATCH_NS[dac])
            top_p, top_n = at(f"top{dac}p", latch), at(f"top{dac}n", latch)
            rows.append((
                at("fbp", latch) - at("fbn", latch),
                top_p - top_n,
                (top_p + top_n) / 2 - at("vcm", latch),
                (at("busp", bus_latch) + at("busn", bus_latch)) / 2 - at("vcm", bus_latch),
            ))
    return np.array(rows)


def figures(samples):
    """Printed figures of the held samples, by name."""
    first_bit, top, held_cm, bus_cm = samples.T
    return {
        "held_amplitude_v": np.sqrt(measure.power_spectrum(first_bit)[SIGNAL_BIN] * 2),
        "sfdr_dbc": measure.spectrum_figures(first_bit, SIGNAL_BIN).sfdr_dbc,
        "held_cm_mv": 1e3 * np.abs(held_cm).max(),
        "bus_cm_mv": 1e3 * np.abs(bus_cm).max(),
        "first_bit_error_mv": 1e3 * np.abs(first_bit - top).max(),
    }


DIGITS = {"held_amplitude_v": 5, "first_bit_error_mv": 4}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        samples = held_samples(read_waves(run / "held.txt"))
    except measure.RecordError as error:
        sys.exit(str(error))
    for name, value in figures(samples).items():
        print(f"{name} = {value:.{DIGITS.get(name, 2)}f}")


if __name__ == "__main__":
    main()
