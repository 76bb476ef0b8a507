import importlib.util
from pathlib import Path

import numpy as np
import pytest

from santrimsar.measure import RecordError

SPEC = importlib.util.spec_from_file_location(
    "sample_post", Path(__file__).resolve().parents[1] / "benches" / "sample_post.py")
sample_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sample_post)

VCM = 0.9
VDD = 1.8
AMPLITUDE = 0.75
HD3_DBC = -65.0
STEP_NS = 0.05
LATCH_DELAY_NS = 2.8


def held_sequence():
    n = np.arange(sample_post.SAMPLES)
    phase = 2 * np.pi * sample_post.SIGNAL_BIN * n / sample_post.SAMPLES + 0.4
    return AMPLITUDE * np.sin(phase) + AMPLITUDE * 10 ** (HD3_DBC / 20) * np.sin(3 * phase)


def latch_clock(time, inverted=False):
    """High for half of each 5 ns clock, rising 2.8 ns into it with 0.1 ns edges."""
    into = (time - LATCH_DELAY_NS) % 5.0
    wave = np.clip(into / 0.1, 0, 1) - np.clip((into - 2.5) / 0.1, 0, 1)
    return VDD * (1 - wave if inverted else wave)


def write_record(path, held=None, top_error=None, held_cm=None, bus_cm=None, end_ns=None, inverted=False):
    """A record whose nodes hold the given values around each latch of the bench and other values
    elsewhere, so that a sample taken at the wrong instant reads wrong."""
    count = sample_post.SAMPLES
    held = held_sequence() if held is None else held
    top_error = np.zeros(count) if top_error is None else top_error
    held_cm = np.zeros(count) if held_cm is None else held_cm
    bus_cm = np.zeros(count) if bus_cm is None else bus_cm
    end_ns = count // 2 * sample_post.FRAME_NS + 60.0 if end_ns is None else end_ns

    time = np.arange(0, end_ns + STEP_NS / 2, STEP_NS)
    waves = {name: np.full(time.size, VCM) for name in sample_post.COLUMNS[2:]}
    waves["fbp"] = waves["fbp"] + 0.3
    waves["topap"] = waves["topap"] - 0.2
    waves["topbp"] = waves["topbp"] + 0.1
    waves["busp"] = waves["busp"] + 0.05
    for index in range(count):
        frame, dac = 1 + index // 2, "ab"[index % 2]
        latch = frame * sample_post.FRAME_NS + sample_post.LATCH_NS[dac] + LATCH_DELAY_NS - 2.5
        bus_latch = frame * sample_post.FRAME_NS + sample_post.BUS_LATCH_NS[dac] + LATCH_DELAY_NS - 2.5
        near = np.abs(time - latch) < 0.5
        top = held[index] - top_error[index]
        waves[f"top{dac}p"][near] = VCM + held_cm[index] + top / 2
        waves[f"top{dac}n"][near] = VCM + held_cm[index] - top / 2
        waves["fbp"][near] = VCM + held[index] / 2
        waves["fbn"][near] = VCM - held[index] / 2
        near_bus = np.abs(time - bus_latch) < 0.5
        waves["busp"][near_bus] = VCM + bus_cm[index] + 0.02
        waves["busn"][near_bus] = VCM + bus_cm[index] - 0.02

    columns = [time * 1e-9, latch_clock(time, inverted)] + [waves[name] for name in sample_post.COLUMNS[2:]]
    header = " ".join(f"v({name})" for name in sample_post.COLUMNS[1:])
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header="time " + header, comments="")
    return path


def figures_of(path):
    return sample_post.figures(sample_post.held_samples(sample_post.read_waves(path)))


# known answers

def test_known_record_figures(tmp_path):
    count = sample_post.SAMPLES
    top_error = np.zeros(count)
    top_error[5] = 0.12e-3
    held_cm = np.full(count, 1e-3)
    held_cm[9] = -4e-3
    bus_cm = np.full(count, -2e-3)
    bus_cm[12] = 6e-3
    path = write_record(tmp_path / "held.txt", top_error=top_error, held_cm=held_cm, bus_cm=bus_cm)

    figures = figures_of(path)
    assert figures["held_amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-6)
    assert figures["sfdr_dbc"] == pytest.approx(-HD3_DBC, abs=0.01)
    assert figures["held_cm_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["bus_cm_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["first_bit_error_mv"] == pytest.approx(0.12, abs=1e-6)


def test_samples_in_time_order_with_their_sign(tmp_path):
    held = held_sequence()
    samples = sample_post.held_samples(sample_post.read_waves(write_record(tmp_path / "held.txt")))
    assert samples.shape == (sample_post.SAMPLES, 4)
    assert samples[:, 0] == pytest.approx(held, abs=1e-9)
    assert samples[:, 1] == pytest.approx(held, abs=1e-9)


def test_low_harmonics_fold_clear_of_the_signal():
    for order in range(2, 7):
        folded = order * sample_post.SIGNAL_BIN % sample_post.SAMPLES
        folded = min(folded, sample_post.SAMPLES - folded)
        assert folded not in (0, sample_post.SIGNAL_BIN)


# worst picks

@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_worst_common_mode_either_order(tmp_path, first, second):
    held_cm = np.zeros(sample_post.SAMPLES)
    held_cm[0], held_cm[-1] = first, second
    bus_cm = held_cm[::-1].copy()
    figures = figures_of(write_record(tmp_path / "held.txt", held_cm=held_cm, bus_cm=bus_cm))
    assert figures["held_cm_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["bus_cm_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.1e-3, -0.25e-3), (-0.25e-3, 0.1e-3)])
def test_worst_first_bit_error_either_order(tmp_path, first, second):
    top_error = np.zeros(sample_post.SAMPLES)
    top_error[0], top_error[-1] = first, second
    figures = figures_of(write_record(tmp_path / "held.txt", top_error=top_error))
    assert figures["first_bit_error_mv"] == pytest.approx(0.25, abs=1e-6)


# records that must fail

def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        sample_post.read_waves(tmp_path / "held.txt")


def test_missing_record_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        sample_post.main()
    assert "no such record" in str(stop.value.code)


def test_record_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("time v(lck)\n0.0 0.0\n1e-9 1.8\n")
    with pytest.raises(RecordError, match="2 columns, expected 11"):
        sample_post.read_waves(path)


def test_garbled_number_fails(tmp_path):
    path = write_record(tmp_path / "held.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        sample_post.read_waves(path)


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "held.txt", end_ns=300.0)
    with pytest.raises(RecordError, match="record ends at 300.0 ns"):
        figures_of(path)


def test_inverted_latch_clock_fails(tmp_path):
    path = write_record(tmp_path / "held.txt", inverted=True)
    with pytest.raises(RecordError, match="0 latch edges"):
        figures_of(path)

