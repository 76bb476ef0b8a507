import importlib.util
import sys
import types
from pathlib import Path

import pytest

import santrimsar

SPEC = importlib.util.spec_from_file_location(
    "search_post", Path(__file__).resolve().parents[1] / "benches" / "search_post.py")
search_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(search_post)

STEPS = "fb=0.45,mid=0.40,lo=0.40,hi=0.40"
DRAWS = 12


BENCH_OUTPUT = """draws = 12
unfinished = 0
offset_fb_mv = 0.410
offset_lo_mv = 0.385
offset_mid_mv = 0.390
offset_hi_mv = 0.400
offset_searched_mv = 0.410
cycle1_searched_mv = 0.395
draws_beyond = 0
cal_clocks_mean = 150.0
cal_clocks_max = 150
"""


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def run(tmp_path, monkeypatch, capsys, noise):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = search_post.main(["--noise", noise, "--step", STEPS, "--draws", str(DRAWS)])
    assert status == 0
    return printed(capsys)


def deck(names=("fb", "mid", "lo", "hi"), noise_mv=1.0, step_mv=0.4):
    return {name: {"noise_mv": noise_mv, "gain": 3.0, "step_mv": step_mv} for name in names}


def use_deck(monkeypatch, tmp_path, deck_figures):
    noise = types.ModuleType("santrimsar.noise")
    noise.comparator_figures = lambda run_dir: deck_figures
    monkeypatch.setitem(sys.modules, "santrimsar.noise", noise)
    monkeypatch.setattr(santrimsar, "noise", noise, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


# known answers

def test_noiseless_search_ends_within_one_step(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "fb=0,mid=0,lo=0,hi=0")
    assert int(figures["draws"]) == DRAWS
    assert int(figures["unfinished"]) == 0
    assert float(figures["offset_fb_mv"]) <= 0.45
    for name in ("mid", "lo", "hi"):
        assert float(figures[f"offset_{name}_mv"]) <= 0.40
    assert float(figures["cycle1_searched_mv"]) <= 0.40
    assert int(figures["draws_beyond"]) == 0
    assert float(figures["noise_lo_mv"]) == 0.0
    assert float(figures["trim_step_fb_mv"]) == pytest.approx(0.45)


def test_large_noise_leaves_the_codes_off(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "fb=20,mid=20,lo=20,hi=20")
    assert float(figures["offset_searched_mv"]) > 3.0
    assert int(figures["draws_beyond"]) > 0


# figures of the noise deck

def test_figures_from_the_noise_deck(tmp_path, monkeypatch, capsys):
    deck_figures = deck(noise_mv=0.2, step_mv=0.5)
    deck_figures["hi"]["noise_mv"] = 0.3
    use_deck(monkeypatch, tmp_path, deck_figures)
    assert search_post.main(["--draws", "2"]) == 0
    figures = printed(capsys)
    assert float(figures["noise_hi_mv"]) == pytest.approx(0.3)
    assert float(figures["trim_step_mid_mv"]) == pytest.approx(0.5)


def test_comparator_missing_from_the_noise_deck_fails(tmp_path, monkeypatch, capsys):
    use_deck(monkeypatch, tmp_path, deck(names=("fb", "mid", "lo")))
    assert search_post.main(["--draws", "2"]) == 2
    assert "no comparator figures for hi" in capsys.readouterr().err


def test_step_missing_from_the_noise_deck_fails(tmp_path, monkeypatch, capsys):
    deck_figures = deck()
    del deck_figures["lo"]["step_mv"]
    use_deck(monkeypatch, tmp_path, deck_figures)
    assert search_post.main(["--noise", "fb=1,mid=1,lo=1,hi=1"]) == 2
    assert "step_mv" in capsys.readouterr().err


# bench output that must fail

def test_bench_output_reads():
    figures = search_post.read_figures(BENCH_OUTPUT, DRAWS)
    assert figures["offset_searched_mv"] == pytest.approx(0.41)
    assert figures["cal_clocks_max"] == 150


def test_missing_figure_fails():
    text = BENCH_OUTPUT.replace("offset_hi_mv = 0.400\n", "")
    with pytest.raises(search_post.RunError, match="no figure offset_hi_mv"):
        search_post.read_figures(text, DRAWS)


@pytest.mark.parametrize("value", ["nan", "0.4x", "inf"])
def test_unparsable_figure_fails(value):
    text = BENCH_OUTPUT.replace("offset_lo_mv = 0.385", f"offset_lo_mv = {value}")
    with pytest.raises(search_post.RunError, match="offset_lo_mv"):
        search_post.read_figures(text, DRAWS)


def test_unfinished_controller_fails():
    with pytest.raises(search_post.RunError, match="never raised CAL_DONE"):
        search_post.read_figures("draws = 12\nunfinished = 1\n", DRAWS)


def test_fewer_draws_fail():
    with pytest.raises(search_post.RunError, match="12 draws, not 20"):
        search_post.read_figures(BENCH_OUTPUT, 20)


# command lines and tools that must fail

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert search_post.main(["--noise", "fb=1,mid=1,lo=1,hi=1", "--step", STEPS]) == 2
    assert "iverilog not found" in capsys.readouterr().err


def test_comparator_missing_from_the_command_line_fails():
    with pytest.raises(SystemExit):
        search_post.main(["--noise", "fb=1,mid=1,lo=1", "--step", STEPS])


def test_negative_noise_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert search_post.main(["--noise", "fb=1,mid=-1,lo=1,hi=1", "--step", STEPS]) == 2
    assert "noise of mid" in capsys.readouterr().err
