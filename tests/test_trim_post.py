import importlib.util
from pathlib import Path

import numpy as np
import pytest

from santrimsar.measure import RecordError

SPEC = importlib.util.spec_from_file_location(
    "trim_post", Path(__file__).resolve().parents[1] / "benches" / "trim_post.py")
trim_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_post)

VDD = 1.8
VCM = 0.9
STEP_NS = 0.05


def record_with_rounds(changes_ns, levels):
    """A latch clock rising at 2.6 ns into every 5 ns clock, the bit-6 codes rising at the given times,
    and node voltages that change from each clock to the next as levels(time_ns) gives them."""
    time_ns = np.arange(0.0, 200.0, STEP_NS)
    into = time_ns % 5.0
    record = {"time": time_ns * 1e-9,
              "lck": VDD * ((into >= 2.6) & (into < 5.0))}
    for name, change in changes_ns.items():
        record[name] = VDD * (time_ns >= change)
    for name, values in levels(time_ns).items():
        record[name] = values
    return record


def steady(time_ns):
    zero = np.full(time_ns.shape, VCM)
    return {"busp": zero.copy(), "busn": zero.copy(), "rp": zero.copy(), "rn": zero.copy(),
            "fbp": zero.copy(), "fbn": zero.copy()}


CHANGES = {"tzmid6": 41.5, "tchi6": 101.5, "tclo6": 161.5}


def test_tie_errors_at_the_latch_before_each_first_decision():
    def levels(time_ns):
        nodes = steady(time_ns)
        clock = np.floor(time_ns / 5.0)
        # the deciding latches sit in clocks 7, 19 and 31; the clocks beside them carry larger errors
        round2 = (clock >= 12) & (clock < 24)
        round3 = clock >= 24
        nodes["busp"] += np.where(clock == 7, 0.4e-3, np.where(clock < 12, 5e-3, 0.0))
        nodes["rp"] += np.where(round2, 0.15, 0.0)
        nodes["busp"] += np.where(round2, np.where(clock == 19, 0.15 + 0.25e-3, 0.15 + 2e-3), 0.0)
        nodes["rn"] += np.where(round3, 0.1, 0.0)
        nodes["busp"] += np.where(round3, np.where(clock == 31, 0.1 + 0.3e-3, 0.1 + 2e-3), 0.0)
        return nodes

    record = record_with_rounds(CHANGES, levels)
    instants = trim_post.first_decisions(record, VDD)
    assert instants[1] == pytest.approx(37.6e-9, abs=0.1e-9)
    assert instants[2] == pytest.approx(97.6e-9, abs=0.1e-9)
    assert instants[3] == pytest.approx(157.6e-9, abs=0.1e-9)
    errors = trim_post.tie_errors(record, VDD)
    assert errors[1] == pytest.approx(0.4e-3, abs=1e-6)
    assert errors[2] == pytest.approx(0.25e-3, abs=1e-6)
    assert errors[3] == pytest.approx(0.3e-3, abs=1e-6)


def test_round_one_takes_the_worst_input():
    def levels(time_ns):
        nodes = steady(time_ns)
        nodes["fbp"] += 0.7e-3
        nodes["rp"] += 0.2e-3
        return nodes

    assert trim_post.tie_errors(record_with_rounds(CHANGES, levels), VDD)[1] == pytest.approx(0.7e-3, abs=1e-6)

    def levels_swapped(time_ns):
        nodes = steady(time_ns)
        nodes["fbp"] += 0.2e-3
        nodes["rp"] += 0.7e-3
        return nodes

    assert trim_post.tie_errors(record_with_rounds(CHANGES, levels_swapped), VDD)[1] == pytest.approx(0.7e-3,
                                                                                                    abs=1e-6)


def test_crossed_round_adds_the_reference():
    def levels(time_ns):
        nodes = steady(time_ns)
        nodes["busp"] -= 0.05
        nodes["rp"] += 0.05
        return nodes

    errors = trim_post.tie_errors(record_with_rounds(CHANGES, levels), VDD)
    assert errors[2] == pytest.approx(0.1, abs=1e-6)
    assert errors[3] == pytest.approx(0.0, abs=1e-6)


def test_round_without_a_decision_fails():
    changes = dict(CHANGES)
    changes["tclo6"] = 500.0
    with pytest.raises(ValueError, match="round 3"):
        trim_post.first_decisions(record_with_rounds(changes, steady), VDD)


def test_missing_code_column_fails():
    record = record_with_rounds(CHANGES, steady)
    del record["tchi6"]
    with pytest.raises(RecordError, match="tchi6"):
        trim_post.tie_errors(record, VDD)
