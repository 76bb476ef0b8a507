#!/usr/bin/env python3
"""Figures of a convert run: code error, power, full scale, common modes, settling and reference thresholds."""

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
    parser.add_argument("--transitions", type=int, default=0)
    arguments = parser.parse_args()
    clock = arguments.clock_ns * 1e-9
    samples = arguments.samples
    transitions = arguments.transitions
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
    if valid.size < samples + transitions:
        raise SystemExit(f"error: {valid.size} codes after calibration, {samples + transitions} needed")
    valid = valid[:samples + transitions]

    bits = [wave(f"v(dout{bit})") for bit in range(9)]
    codes, instants = [], []
    # the board's side of the 25 ohm input resistors, so the sampling switch's own glitch stays out of the input
    differential = wave("v(inp_s)") - wave("v(inn_s)")
    for edge in valid:
        middle = edge + clock / 2
        codes.append(sum(int(np.interp(middle, time, bits[bit]) > half) << bit for bit in range(9)))
        window = sampling[(sampling > edge - latency[1]) & (sampling < edge - latency[0])]
        if window.size != 1:
            raise SystemExit(f"error: no single sampling instant for the code at {edge * 1e9:.1f} ns")
        instants.append(window[0])
    codes = np.array(codes)
    instants = np.array(instants)

    # sine codes against the input at the fitted aperture delay from the sampling-switch edge
    delay = measure.fit_aperture_delay(codes[:samples], instants[:samples], time, differential)
    inputs = np.interp(instants + delay, time, differential)
    figures = measure.code_error(codes[:samples], inputs[:samples])
    np.savetxt(run / "codes.csv", np.column_stack([inputs, codes]), fmt=["%.6e", "%d"], delimiter=",",
               header="input_v,code", comments="")

    # held levels beside the transitions, judged on the sine's gain and offset
    transition_lsb = 0.0
    if transitions:
        held = instants[samples:]
        drift = np.abs(np.interp(held, time, differential) - np.interp(held - 3e-9, time, differential))
        if drift.max() > 0.05 * measure.LSB_V:
            raise SystemExit(f"error: a transition level moved by {drift.max() * 1e3:.3f} mV while it was tracked")
        gain, offset = measure.fit_gain_offset(codes[:samples], inputs[:samples])
        levels = gain * inputs[samples:] / measure.LSB_V + offset
        transition_lsb = float(np.max(np.abs(measure.bin_errors(codes[samples:], levels))))

    # power over the conversion frames
    start, stop = instants[0], time[-1]
    inside = time >= start
    power = -(wave("v(vdd)") * wave("i(vdd_src)") + wave("v(refp_s)") * wave("i(vrefp_src)")
              + wave("v(refn_s)") * wave("i(vrefn_src)") + wave("v(vcm_s)") * wave("i(vcm_src)"))
    power_mw = np.trapezoid(power[inside], time[inside]) / (stop - start) * 1e3

    # reference thresholds at the latch edges of two conversions
    latches_all = crossings(time, wave("v(xcore.lck)"), half, True)
    latches = latches_all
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

    # held and bus common modes, and the first-bit input against the held top plate at its latch
    vcm = wave("v(vcm_s)")
    owner = np.array([np.any(np.abs(crossings(time, wave("v(xcore.smpa)"), half, False) - instant) < 1e-12)
                      for instant in instants])
    first_latches = np.array([latches_after(latches_all, instant) for instant in instants])
    held_cm, first_error = [], []
    for instant, latch, dac_a in zip(instants, first_latches, owner):
        plate = "a" if dac_a else "b"
        top_p = np.interp(latch, time, wave(f"v(xcore.xfront.top{plate}p)"))
        top_n = np.interp(latch, time, wave(f"v(xcore.xfront.top{plate}n)"))
        held_cm.append((top_p + top_n) / 2 - np.interp(latch, time, vcm))
        first = np.interp(latch, time, wave("v(xcore.fbp)")) - np.interp(latch, time, wave("v(xcore.fbn)"))
        first_error.append(first - (top_p - top_n))
    backend = latches_all[(latches_all > instants[0] + clock) & (latches_all < valid[-1])]
    backend = backend[~np.isin(backend, first_latches)]
    bus_cm = (np.interp(backend, time, wave("v(xcore.busp)")) + np.interp(backend, time, wave("v(xcore.busn)"))) / 2
    bus_cm -= np.interp(backend, time, vcm)

    # reference threshold at each cycle-1 latch, and how far it still had to settle
    cycle1 = np.array([latches_after(latches_all, instant + clock) for instant in instants])
    cycle1_threshold = np.interp(cycle1, time, reference)
    reference_drift = np.abs(np.interp(cycle1 + 2e-9, time, reference) - cycle1_threshold)
    reference_lsb = float(reference_drift.max() / node_lsb)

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
    print(f"transition_error_lsb = {transition_lsb:.3f}")
    print(f"held_cm_mv = {np.max(np.abs(held_cm)) * 1e3:.2f}")
    print(f"bus_cm_mv = {np.max(np.abs(bus_cm)) * 1e3:.2f}")
    print(f"first_bit_error_mv = {np.max(np.abs(first_error)) * 1e3:.3f}")
    print(f"reference_cycle1_mv = {np.mean(cycle1_threshold) * 1e3:.3f}")
    for label, offset in reference_offsets(latches_all, instants, owner, time, reference, clock).items():
        print(f"reference_offset_{label}_mv = {offset * 1e3:.3f}")
    print(f"reference_settling_lsb = {reference_lsb:.3f}")


def latches_after(latches, instant):
    """The first latch instant after the given time."""
    later = latches[latches > instant]
    if later.size == 0:
        raise SystemExit(f"error: no latch after {instant * 1e9:.1f} ns")
    return later[0]


def reference_offsets(latches, instants, owner, time, reference, clock):
    """Offset of the reference thresholds in cycles 2 to 4, for the conversions of each DAC (V).

    Each later threshold is judged against the cycle-1 threshold of the same conversion scaled by the
    unit ratio, so the unit mismatch of the reference C-DAC stays in and a common offset stands out. The
    worst cycle of each DAC's mean is given.
    """
    offsets = {}
    for label, mine in (("a", owner), ("b", ~owner)):
        errors = []
        for instant in instants[mine]:
            later = latches[latches > instant + clock]
            if later.size < 4:
                continue
            thresholds = np.interp(later[:4], time, reference)
            unit = thresholds[0] / THRESHOLD_UNITS[1]
            errors.append([thresholds[cycle - 1] - unit * THRESHOLD_UNITS[cycle] for cycle in (2, 3, 4)])
        if not errors:
            raise SystemExit(f"error: no whole conversion of DAC {label.upper()} in the record")
        mean = np.mean(errors, axis=0)
        offsets[label] = float(mean[np.argmax(np.abs(mean))])
    return offsets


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
