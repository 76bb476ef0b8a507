#!/usr/bin/env python3
"""Figures of a convert run: code error, power, full scale, settling and reference thresholds."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

LATENCY_CLOCKS = (4.4, 6.0)
THRESHOLD_UNITS = {1: 32 * 2, 2: 8 * 2, 3: 4, 4: 1}


def column(record, names, name):
    if name not in names:
        raise measure.RecordError(f"the record has no column {name}")
    return record[:, names.index(name)]


def crossings(time, wave, level, rising):
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def read(path):
    text = Path(path)
    if not text.is_file():
        raise measure.RecordError(f"{path}: no such record")
    names = text.read_text().split("\n", 1)[0].split()
    return measure.read_record(path, columns=len(names)), names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock-ns", type=float, default=5.0)
    parser.add_argument("--samples", type=int, default=16)
    arguments = parser.parse_args()
    clock = arguments.clock_ns * 1e-9
    samples = arguments.samples
    latency = [clocks * clock for clocks in LATENCY_CLOCKS]

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    record, names = read(run / "convert.txt")

    def wave(name):
        return column(record, names, name)

    time = wave(names[0])
    half = vdd / 2

    # conversions after calibration
    done = crossings(time, wave("v(cal_done)"), half, True)
    if done.size == 0:
        raise SystemExit("error: calibration never finished (CAL_DONE stayed low)")
    sampling = np.sort(np.concatenate([crossings(time, wave("v(xcore.smpa)"), half, False),
                                       crossings(time, wave("v(xcore.smpb)"), half, False)]))
    valid = crossings(time, wave("v(dvalid)"), half, True)
    valid = valid[valid > done[0]]
    if valid.size < samples:
        raise SystemExit(f"error: {valid.size} codes after calibration, {samples} needed")
    valid = valid[:samples]

    bits = [wave(f"v(dout{bit})") for bit in range(9)]
    codes, instants = [], []
    differential = wave("v(inp)") - wave("v(inn)")
    for edge in valid:
        middle = edge + clock / 2
        codes.append(sum(int(np.interp(middle, time, bits[bit]) > half) << bit for bit in range(9)))
        window = sampling[(sampling > edge - latency[1]) & (sampling < edge - latency[0])]
        if window.size != 1:
            raise SystemExit(f"error: no single sampling instant for the code at {edge * 1e9:.1f} ns")
        instants.append(window[0])
    codes = np.array(codes)
    instants = np.array(instants)

    # codes against the input at the fitted aperture delay from the sampling-switch edge
    delay = measure.fit_aperture_delay(codes, instants, time, differential)
    inputs = np.interp(instants + delay, time, differential)
    figures = measure.code_error(codes, inputs)
    np.savetxt(run / "codes.csv", np.column_stack([inputs, codes]), fmt=["%.6e", "%d"], delimiter=",",
               header="input_v,code", comments="")

    # power over the conversion frames
    start, stop = instants[0], time[-1]
    inside = time >= start
    power = -(wave("v(vdd)") * wave("i(vdd_src)") + wave("v(refp_s)") * wave("i(vrefp_src)")
              + wave("v(refn_s)") * wave("i(vrefn_src)") + wave("v(vcm_s)") * wave("i(vcm_src)"))
    power_mw = np.trapezoid(power[inside], time[inside]) / (stop - start) * 1e3

    # reference thresholds at the latch edges of two conversions
    latches = crossings(time, wave("v(xcore.lck)"), half, True)
    # the first backend latch of the first sample's own conversion comes one clock and a half after sampling
    latches = latches[(latches > instants[0] + 0.8 * clock) & (latches < valid[-1])]
    reference = wave("v(xcore.rp)") - wave("v(xcore.rn)")
    thresholds = np.interp(latches[:8], time, reference)
    threshold_lsb = threshold_errors(thresholds)

    # settling at the backend latch instants, as the drift of the bus over the next 0.25 ns
    # One LSB at the bus is a 64th of the cycle-1 threshold, because the reference C-DAC copies its load.
    bus = wave("v(xcore.busp)") - wave("v(xcore.busn)")
    node_lsb = abs(thresholds[0]) / THRESHOLD_UNITS[1]
    drift = np.abs(np.interp(latches + 0.25e-9, time, bus) - np.interp(latches, time, bus))
    settling_lsb = float(drift.max() / node_lsb)

    print(f"codes = {' '.join(str(code) for code in codes)}")
    print(f"inputs_mv = {' '.join(f'{value * 1e3:.2f}' for value in inputs)}")
    print(f"thresholds_mv = {' '.join(f'{value * 1e3:.3f}' for value in thresholds)}")
    print(f"bus_lsb_mv = {node_lsb * 1e3:.4f}")
    print(f"aperture_delay_ns = {delay * 1e9:.3f}")
    print(f"code_error_lsb = {figures.worst_error_lsb:.3f}")
    print(f"full_scale_vppd = {figures.full_scale_vppd:.4f}")
    print(f"gain_error_pct = {figures.gain_error * 100:.3f}")
    print(f"offset_lsb = {figures.offset_lsb:.3f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"settling_error_lsb = {settling_lsb:.3f}")
    print(f"threshold_error_lsb = {threshold_lsb:.3f}")


def threshold_errors(thresholds):
    """Worst deviation (LSB of each cycle) of the thresholds from the 64:16:4:1 ratios.

    The cycle-1 threshold sets the scale, so a unit lost or erased in later cycles shows here.
    """
    if thresholds.size < 8:
        raise SystemExit(f"error: {thresholds.size} backend latch edges in two conversions, 8 needed")
    worst = 0.0
    for conversion in range(2):
        group = thresholds[conversion * 4:conversion * 4 + 4]
        scale = group[0] / THRESHOLD_UNITS[1]
        for cycle in range(2, 5):
            ideal = scale * THRESHOLD_UNITS[cycle]
            cycle_lsb = scale * 1.0
            worst = max(worst, abs(group[cycle - 1] - ideal) / cycle_lsb)
    return worst


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
