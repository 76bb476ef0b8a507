#!/usr/bin/env python3
"""Offsets of the comparator bank from the trim bench: untrimmed, trim step, after the search, thresholds."""

import os
import sys
from pathlib import Path

import numpy as np

from santrimsar import measure

DECISION_DELAY = 2.0e-9
FORCED_STEPS = 32
COMPARATORS = ("fb", "lo", "mid", "hi")
ZERO_CODES = {"fb": "tzfb", "lo": "tzlo", "mid": "tzmid", "hi": "tzhi"}
CYCLE1_CODES = {"lo": "tclo", "hi": "tchi"}

# bus searches of the stimulus: comparator and what it measures
BUS_SEARCHES = {
    1: ("mid", "untrimmed"), 2: ("hi", "untrimmed"), 3: ("lo", "untrimmed"),
    4: ("mid", "forced"), 5: ("hi", "forced"), 6: ("lo", "forced"),
    7: ("hi", "cycle1"), 8: ("lo", "cycle1"), 9: ("hi", "cycle1_low"), 10: ("lo", "cycle1_low"),
    11: ("hi", "cycle2"), 12: ("lo", "cycle2"), 13: ("mid", "trimmed"), 14: ("mid", "trimmed_low"),
    15: ("hi", "cycle3"), 16: ("lo", "cycle3"), 17: ("hi", "trimmed"), 18: ("lo", "trimmed"),
    19: ("hi", "cycle4"), 20: ("lo", "cycle4"), 21: ("hi", "trimmed_low"), 22: ("lo", "trimmed_low"),
}
FIRST_SEARCHES = {1: "untrimmed", 2: "forced", 3: "trimmed", 4: "trimmed_low"}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise measure.RecordError(f"{path}: no such record")
    names = path.read_text().split("\n", 1)[0].split()
    record = measure.read_record(path, columns=len(names))
    return {name.removeprefix("v(").removesuffix(")"): record[:, index] for index, name in enumerate(names)}


def wave(record, name):
    if name not in record:
        raise measure.RecordError(f"the record has no column {name}")
    return record[name]


def rising(time, values, level):
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def latches(record, vdd):
    """Every latch instant with the comparator inputs, the searches that own it and the four decisions."""
    time = record["time"]
    instants = rising(time, wave(record, "lck"), vdd / 2)
    instants = instants[instants < time[-1] - DECISION_DELAY]

    def at(name, delay=0.0):
        return np.interp(instants + delay, time, wave(record, name))

    def number(prefix, bits):
        return sum((at(f"{prefix}{bit}") > vdd / 2).astype(int) << bit for bit in range(bits))

    bus = at("busp") - at("busn")
    reference = at("rp") - at("rn")
    table = {
        "mid": bus,
        "hi": bus - reference,
        "lo": bus + reference,
        "fb": at("fbp") - at("fbn"),
        "bus_search": number("bs", 5),
        "first_search": number("fs", 4),
    }
    for name in COMPARATORS:
        table[f"q_{name}"] = at(f"q_{name}", DECISION_DELAY) > vdd / 2
    return table


def search_thresholds(table):
    """Threshold (V) of every search, keyed by comparator and quantity."""
    found = {}
    searches = [(number, name, quantity, "bus_search") for number, (name, quantity) in BUS_SEARCHES.items()]
    searches += [(number, "fb", quantity, "first_search") for number, quantity in FIRST_SEARCHES.items()]
    for number, name, quantity, column in searches:
        owned = table[column] == number
        if not owned.any():
            raise ValueError(f"{name} {quantity}: the stimulus never ran this search")
        try:
            found[name, quantity] = measure.decision_threshold(table[name][owned], table[f"q_{name}"][owned])
        except ValueError as error:
            raise ValueError(f"{name} {quantity}: {error}") from None
    return found


def first_decisions(record, vdd):
    """Latch instant of the first decision of each calibration round.

    Bit 6 of a round's code is set when bit 7 is decided, so the deciding latch is the last one before
    the first rise of that bit: the middle comparator's zero code in round 1, the upper comparator's
    cycle-1 code in round 2 and the lower one's in round 3.
    """
    time = record["time"]
    instants = rising(time, wave(record, "lck"), vdd / 2)
    found = {}
    for round_number, bit in ((1, "tzmid6"), (2, "tchi6"), (3, "tclo6")):
        changes = rising(time, wave(record, bit), vdd / 2)
        if changes.size == 0:
            raise ValueError(f"round {round_number}: its code never took a decision")
        before = instants[instants < changes[0]]
        if before.size == 0:
            raise ValueError(f"round {round_number}: no latch before its first decision")
        found[round_number] = before[-1]
    return found


def tie_errors(record, vdd):
    """Input of the comparators that each round trims, at its first decision (V).

    Round 1 shorts every input to VCM. Rounds 2 and 3 tie the bus to the reference C-DAC, straight and
    crossed, so the upper comparator sees the bus minus the reference and the lower one their sum.
    """
    time = record["time"]

    def at(name, instant):
        return float(np.interp(instant, time, wave(record, name)))

    errors = {}
    for round_number, instant in first_decisions(record, vdd).items():
        bus = at("busp", instant) - at("busn", instant)
        reference = at("rp", instant) - at("rn", instant)
        first = at("fbp", instant) - at("fbn", instant)
        if round_number == 1:
            errors[round_number] = max(abs(bus), abs(reference), abs(first))
        elif round_number == 2:
            errors[round_number] = abs(bus - reference)
        else:
            errors[round_number] = abs(bus + reference)
    return errors


def final_codes(record, vdd):
    codes = {}
    for label, prefix in list(ZERO_CODES.items()) + [(f"{name}_cycle1", prefix) for name, prefix in CYCLE1_CODES.items()]:
        codes[label] = sum(int(wave(record, f"{prefix}{bit}")[-1] > vdd / 2) << bit for bit in range(8))
    return codes


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    record = load(run / "trim.txt")
    code_record = load(run / "codes.txt")

    if wave(code_record, "cal_done")[-1] < vdd / 2:
        raise SystemExit("error: the trim search never finished (CAL_DONE stayed low)")
    cal_range = int(wave(code_record, "cal_range")[-1] > vdd / 2)
    codes = final_codes(code_record, vdd)
    found = search_thresholds(latches(record, vdd))

    steps = {name: (found[name, "forced"] - found[name, "untrimmed"]) / FORCED_STEPS for name in COMPARATORS}
    if not (all(step > 0 for step in steps.values()) or all(step < 0 for step in steps.values())):
        raise ValueError("trim steps of both signs: " + ", ".join(f"{s * 1e3:.4f}" for s in steps.values()))

    residual = []
    for name in COMPARATORS:
        print(f"offset_{name}_untrimmed_mv = {found[name, 'untrimmed'] * 1e3:.3f}")
        print(f"trim_step_{name}_mv = {abs(steps[name]) * 1e3:.4f}")
        print(f"offset_{name}_trimmed_mv = {found[name, 'trimmed'] * 1e3:.3f}")
        print(f"offset_{name}_trimmed_low_mv = {found[name, 'trimmed_low'] * 1e3:.3f}")
        print(f"offset_{name}_shift_mv = {(found[name, 'trimmed_low'] - found[name, 'trimmed']) * 1e3:.3f}")
        residual += [found[name, "trimmed"], found[name, "trimmed_low"]]

    cycle1, later = [], []
    for name in CYCLE1_CODES:
        for quantity in ("cycle1", "cycle1_low", "cycle2", "cycle3", "cycle4"):
            print(f"threshold_{name}_{quantity}_error_mv = {found[name, quantity] * 1e3:.3f}")
        cycle1 += [found[name, "cycle1"], found[name, "cycle1_low"]]
        later += [found[name, quantity] for quantity in ("cycle2", "cycle3", "cycle4")]
        print(f"threshold_{name}_cycle1_shift_mv = {(found[name, 'cycle1_low'] - found[name, 'cycle1']) * 1e3:.3f}")

    ties = tie_errors(record, vdd)
    for round_number, error in ties.items():
        print(f"tie_error_round{round_number}_mv = {error * 1e3:.3f}")
    print(f"tie_error_mv = {max(ties.values()) * 1e3:.3f}")

    for label, code in codes.items():
        print(f"code_{label} = {code}")
    print(f"cal_range = {cal_range}")
    print(f"trim_step_mv = {max(abs(step) for step in steps.values()) * 1e3:.4f}")
    print(f"trim_range_mv = {min(abs(step) for step in steps.values()) * 128 * 1e3:.2f}")
    print(f"offset_untrimmed_mv = {max(abs(found[name, 'untrimmed']) for name in COMPARATORS) * 1e3:.3f}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in residual) * 1e3:.3f}")
    print(f"threshold_cycle1_error_mv = {max(abs(value) for value in cycle1) * 1e3:.3f}")
    print(f"threshold_error_mv = {max(abs(value) for value in later) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
