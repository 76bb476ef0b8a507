#!/usr/bin/env python3
"""Offsets of the comparator bank from the trim bench: untrimmed, after the search, and the trim step."""

import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

SEGMENTS = {"zero": (1400e-9, 2600e-9), "upper": (2600e-9, 3200e-9), "lower": (3200e-9, 3800e-9)}
RAW = (40e-9, 840e-9)
DECISION_DELAY = 2.0e-9
COMPARATORS = ("fb", "lo", "mid", "hi")
CODES = {"tzfb": "fb", "tzlo": "lo", "tzmid": "mid", "tzhi": "hi", "tclo": "lo cycle 1", "tchi": "hi cycle 1"}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise measure.RecordError(f"{path}: no such record")
    names = path.read_text().split("\n", 1)[0].split()
    record = measure.read_record(path, columns=len(names))
    return {name: record[:, index] for index, name in enumerate(names)}


def wave(record, name):
    for key in (f"v({name})", name):
        if key in record:
            return record[key]
    raise measure.RecordError(f"the record has no column {name}")


def rising(time, values, level):
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def decisions(record, vdd, window):
    """Every latch instant in the window with its bus and reference differentials and the four decisions."""
    time = record[next(iter(record))]
    latches = rising(time, wave(record, "lck"), vdd / 2)
    latches = latches[(latches > window[0]) & (latches < window[1] - DECISION_DELAY)]
    at = lambda name, instants: np.interp(instants, time, wave(record, name))
    table = {
        "bus": at("busp", latches) - at("busn", latches),
        "ref": at("rp", latches) - at("rn", latches),
        "cycle1": at("rsel1", latches) > vdd / 2,
        "cycle4": at("rsel4", latches) > vdd / 2,
    }
    for name in COMPARATORS:
        table[name] = at(f"q_{name}", latches + DECISION_DELAY) > vdd / 2
    return table


def threshold(inputs, positive):
    """Input of the step that best separates negative from positive decisions (a least-errors fit)."""
    if inputs.size < 4 or positive.all() or not positive.any():
        raise ValueError(f"no decision change in {inputs.size} decisions from "
                         f"{inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV")
    order = np.argsort(inputs)
    inputs, positive = inputs[order], positive[order]
    errors = [np.count_nonzero(positive[:cut]) + np.count_nonzero(~positive[cut:])
              for cut in range(1, inputs.size)]
    cut = int(np.argmin(errors)) + 1
    return (inputs[cut - 1] + inputs[cut]) / 2


def offsets(table, select_outer):
    """Input-referred thresholds of each comparator; the outer ones against the reference differential."""
    found = {}
    found["fb"] = threshold(table["bus"], table["fb"])
    found["mid"] = threshold(table["bus"], table["mid"])
    outer = select_outer(table)
    found["hi"] = threshold(table["bus"][outer] - table["ref"][outer], table["hi"][outer])
    found["lo"] = threshold(table["bus"][outer] + table["ref"][outer], table["lo"][outer])
    return found


def final_codes(record, vdd):
    codes = {}
    for prefix, label in CODES.items():
        bits = [wave(record, f"{prefix}{bit}")[-1] > vdd / 2 for bit in range(8)]
        codes[label] = sum(int(bit) << index for index, bit in enumerate(bits))
    return codes


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trimmed = load(run / "trimmed.txt")
    untrimmed = load(run / "untrimmed.txt")

    if wave(trimmed, "cal_done")[-1] < vdd / 2:
        raise SystemExit("error: the trim search never finished (CAL_DONE stayed low)")
    codes = final_codes(trimmed, vdd)
    cal_range = int(wave(trimmed, "cal_range")[-1] > vdd / 2)

    # residual offsets: zero codes in cycles 4 and every clock, cycle-1 codes at the thresholds
    zero = offsets(decisions(trimmed, vdd, SEGMENTS["zero"]), lambda table: table["cycle4"])
    upper = decisions(trimmed, vdd, SEGMENTS["upper"])
    lower = decisions(trimmed, vdd, SEGMENTS["lower"])
    cycle1 = {
        "hi": threshold(upper["bus"][upper["cycle1"]] - upper["ref"][upper["cycle1"]], upper["hi"][upper["cycle1"]]),
        "lo": threshold(lower["bus"][lower["cycle1"]] + lower["ref"][lower["cycle1"]], lower["lo"][lower["cycle1"]]),
    }

    # untrimmed offsets at code 128, and the mean trim step from the codes the search found
    raw = offsets(decisions(untrimmed, vdd, RAW), lambda table: np.ones(table["bus"].size, bool))
    steps = [abs(raw[name] - zero[name]) / abs(codes[name] - 128)
             for name in COMPARATORS if abs(codes[name] - 128) >= 8]
    if not steps:
        raise SystemExit("error: every code lies within 8 of mid-scale, so the step is not measured")
    step = float(np.median(steps))

    for name in COMPARATORS:
        print(f"offset_{name}_untrimmed_mv = {raw[name] * 1e3:.3f}")
        print(f"offset_{name}_trimmed_mv = {zero[name] * 1e3:.3f}")
    for name in ("hi", "lo"):
        print(f"threshold_{name}_cycle1_error_mv = {cycle1[name] * 1e3:.3f}")
    print("codes = " + " ".join(f"{label.replace(' ', '_')}:{code}" for label, code in codes.items()))
    print(f"cal_range = {cal_range}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_range_mv = {step * 128 * 1e3:.2f}")
    print(f"offset_untrimmed_mv = {max(abs(value) for value in raw.values()) * 1e3:.3f}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in zero.values()) * 1e3:.3f}")
    print(f"threshold_cycle1_error_mv = {max(abs(value) for value in cycle1.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
