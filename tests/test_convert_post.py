import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "convert_post", Path(__file__).resolve().parents[1] / "benches" / "convert_post.py")
convert_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(convert_post)

CLOCK = 5e-9
UNIT = 2.3e-3


def conversions(offsets):
    """Latches 2.8 ns into every clock and a reference that holds each cycle's threshold through its
    clock, for conversions sampled every 20 ns. offsets[k] gives the error of cycles 2 to 4 of conversion k."""
    instants = np.arange(len(offsets)) * 4 * CLOCK + 10e-9
    latches = np.arange(0, len(offsets) * 4 + 8) * CLOCK + 2.8e-9
    time = np.arange(0.0, latches[-1] + CLOCK, 0.05e-9)
    reference = np.zeros_like(time)
    for instant, errors in zip(instants, offsets):
        start = instant + CLOCK
        for cycle, units in enumerate((64, 16, 4, 1)):
            error = 0.0 if cycle == 0 else errors[cycle - 1]
            clock_start = np.round(start / CLOCK) * CLOCK + cycle * CLOCK
            inside = (time >= clock_start) & (time < clock_start + CLOCK)
            reference[inside] = units * UNIT + error
    owner = np.arange(len(offsets)) % 2 == 0
    return latches, instants, owner, time, reference


def test_offsets_of_each_dac():
    latches, instants, owner, time, reference = conversions([(0.3e-3,) * 3, (-0.2e-3,) * 3] * 2)
    offsets = convert_post.reference_offsets(latches, instants, owner, time, reference, CLOCK)
    assert offsets["a"] == pytest.approx(0.3e-3, abs=1e-7)
    assert offsets["b"] == pytest.approx(-0.2e-3, abs=1e-7)


@pytest.mark.parametrize("errors", [(0.1e-3, -0.5e-3, 0.1e-3), (-0.5e-3, 0.1e-3, 0.1e-3)])
def test_worst_cycle_either_order(errors):
    latches, instants, owner, time, reference = conversions([errors, (0.0, 0.0, 0.0)])
    offsets = convert_post.reference_offsets(latches, instants, owner, time, reference, CLOCK)
    assert offsets["a"] == pytest.approx(-0.5e-3, abs=1e-7)
    assert offsets["b"] == pytest.approx(0.0, abs=1e-7)


def test_dac_without_a_whole_conversion_fails():
    latches, instants, owner, time, reference = conversions([(0.0, 0.0, 0.0)] * 2)
    with pytest.raises(SystemExit, match="DAC B"):
        convert_post.reference_offsets(latches, instants, np.ones_like(owner), time, reference, CLOCK)
