#!/usr/bin/env python3
"""Offsets of the comparator bank from the trim bench: untrimmed, trim step, after the search, cycle-1 thresholds."""

import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

DECISION_DELAY = 2.0e-9
RAW_CODE = 128
COMPARATORS = ("fb", "lo", "mid", "hi")
ZERO_CODES = {"fb": "tzfb", "lo": "tzlo", "mid": "tzmid", "hi": "tzhi"}
CYCLE1_CODES = {"lo": "tclo", "hi": "tchi"}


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


def code_at(record, prefix, instants, vdd):
    time = record["time"]
    bits = [np.interp(instants, time, wave(record, f"{prefix}{bit}_b")) > vdd / 2 for bit in range(8)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def decisions(record, vdd):
    """Every latch instant with its inputs, codes, windows and the four held decisions."""
    time = record["time"]
    latches = rising(time, wave(record, "lck"), vdd / 2)
    latches = latches[latches < time[-1] - DECISION_DELAY]
    at = lambda name: np.interp(latches, time, wave(record, name))
    table = {
        "time": latches,
        "bus": at("busp") - at("busn"),
        "ref": at("rp") - at("rn"),
        "first": at("fbp") - at("fbn"),
        "cycle1": at("tsel") > vdd / 2,
        "raw": at("raw_window") > 0.5,
        "step": at("step_window") > 0.5,
        "done": at("cal_done") > vdd / 2,
    }
    for name in COMPARATORS:
        table[f"q_{name}"] = np.interp(latches + DECISION_DELAY, time, wave(record, f"q_{name}")) > vdd / 2
        table[f"zero_{name}"] = code_at(record, ZERO_CODES[name], latches, vdd)
    for name, prefix in CYCLE1_CODES.items():
        table[f"cycle1_{name}"] = code_at(record, prefix, latches, vdd)
    table["input_fb"] = table["first"]
    table["input_mid"] = table["bus"]
    table["input_hi"] = table["bus"] - table["ref"]
    table["input_lo"] = table["bus"] + table["ref"]
    return table


def threshold(inputs, positive):
    """Input of the step that best separates negative from positive decisions (a least-errors fit)."""
    if inputs.size < 4 or positive.all() or not positive.any():
        span = f"{inputs.min() * 1e3:.3f} to {inputs.max() * 1e3:.3f} mV" if inputs.size else "no input"
        raise ValueError(f"no decision change in {inputs.size} decisions ({span})")
    order = np.argsort(inputs)
    inputs, positive = inputs[order], positive[order]
    errors = [np.count_nonzero(positive[:cut]) + np.count_nonzero(~positive[cut:])
              for cut in range(1, inputs.size)]
    cut = int(np.argmin(errors)) + 1
    return (inputs[cut - 1] + inputs[cut]) / 2


def single_code(codes, label):
    values = np.unique(codes)
    if values.size != 1:
        raise ValueError(f"{label}: the code changed within its window ({', '.join(map(str, values))})")
    return int(values[0])


def thresholds(table, name, select, code_key, label):
    """The comparator's threshold over the selected latches, and the one code it held there."""
    if not select.any():
        raise ValueError(f"{label}: no latch in its window")
    code = single_code(table[code_key][select], label)
    try:
        value = threshold(table[f"input_{name}"][select], table[f"q_{name}"][select])
    except ValueError as error:
        raise ValueError(f"{label}: {error}") from None
    return value, code


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    record = load(run / "trim.txt")

    if wave(record, "cal_done")[-1] < vdd / 2:
        raise SystemExit("error: the trim search never finished (CAL_DONE stayed low)")
    cal_range = int(wave(record, "cal_range")[-1] > vdd / 2)
    table = decisions(record, vdd)

    # untrimmed offsets at code 128 and at the forced code, in the controller's wait
    raw, step, trimmed, codes = {}, {}, {}, {}
    for name in COMPARATORS:
        zero_code = table["raw"] & ~table["cycle1"]
        raw[name], code = thresholds(table, name, zero_code, f"zero_{name}", f"{name} untrimmed")
        if code != RAW_CODE:
            raise ValueError(f"{name} untrimmed: code {code}, expected {RAW_CODE}")
        forced = table["step"] & ~table["cycle1"]
        forced_offset, forced_code = thresholds(table, name, forced, f"zero_{name}", f"{name} forced code")
        if forced_code == RAW_CODE:
            raise ValueError(f"{name} forced code: the code stayed at {RAW_CODE}")
        step[name] = (forced_offset - raw[name]) / (forced_code - RAW_CODE)

    # residual offsets after the search, zero codes outside cycle 1
    for name in COMPARATORS:
        after = table["done"] & ~table["cycle1"] if name in CYCLE1_CODES else table["done"]
        trimmed[name], codes[name] = thresholds(table, name, after, f"zero_{name}", f"{name} trimmed")

    # cycle-1 thresholds of the outer comparators at their own codes
    cycle1 = {}
    for name in CYCLE1_CODES:
        during = table["done"] & table["cycle1"]
        cycle1[name], codes[f"{name}_cycle1"] = thresholds(
            table, name, during, f"cycle1_{name}", f"{name} cycle 1")

    steps = np.array([step[name] for name in COMPARATORS])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("trim steps of both signs: " + ", ".join(f"{s * 1e3:.4f}" for s in steps))

    for name in COMPARATORS:
        print(f"offset_{name}_untrimmed_mv = {raw[name] * 1e3:.3f}")
        print(f"offset_{name}_trimmed_mv = {trimmed[name] * 1e3:.3f}")
        print(f"trim_step_{name}_mv = {abs(step[name]) * 1e3:.4f}")
    for name in CYCLE1_CODES:
        print(f"threshold_{name}_cycle1_error_mv = {cycle1[name] * 1e3:.3f}")
    for label, code in codes.items():
        print(f"code_{label} = {code}")
    print(f"cal_range = {cal_range}")
    print(f"trim_step_mv = {np.abs(steps).max() * 1e3:.4f}")
    print(f"trim_range_mv = {np.abs(steps).min() * RAW_CODE * 1e3:.2f}")
    print(f"offset_untrimmed_mv = {max(abs(value) for value in raw.values()) * 1e3:.3f}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in trimmed.values()) * 1e3:.3f}")
    print(f"threshold_cycle1_error_mv = {max(abs(value) for value in cycle1.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
