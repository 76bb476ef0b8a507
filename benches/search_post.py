#!/usr/bin/env python3
"""Residual offsets that the trim search leaves under comparator noise, over drawn converters in Icarus Verilog."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "santrimsar_ctrl.sv"
SOURCES = [ROOT / "tests" / "logic" / "converter_model.sv", ROOT / "benches" / "search_noise.sv"]
TOP = "search_noise"
COMPARATORS = ("fb", "mid", "lo", "hi")

FIGURES = ["offset_fb_mv", "offset_mid_mv", "offset_lo_mv", "offset_hi_mv", "offset_searched_mv",
           "cycle1_searched_mv", "draws_beyond", "cal_clocks_mean", "cal_clocks_max", "draws", "unfinished"]
COUNTS = {"draws_beyond", "cal_clocks_max", "draws", "unfinished"}
DIGITS = {"cal_clocks_mean": 1}


class RunError(RuntimeError):
    pass


def per_comparator(text):
    """'fb=0.81,mid=0.78,lo=1.32,hi=1.32' as a dict of the four comparators."""
    values = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        name = name.strip()
        if name not in COMPARATORS:
            raise argparse.ArgumentTypeError(f"unknown comparator '{name}' in '{text}'")
        if name in values:
            raise argparse.ArgumentTypeError(f"{name} given twice in '{text}'")
        try:
            values[name] = float(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name}: '{value}' is not a number") from None
    missing = [name for name in COMPARATORS if name not in values]
    if missing:
        raise argparse.ArgumentTypeError(f"no {', '.join(missing)} in '{text}'")
    return values


def deck_figures(run_dir):
    """Noise and trim step of each comparator from the noise deck's run folder."""
    try:
        from santrimsar import noise
    except ImportError as error:
        raise RunError(f"santrimsar.noise cannot be loaded ({error}); give --noise and --step") from None
    try:
        found = noise.comparator_figures(run_dir)
    except (OSError, ValueError, KeyError) as error:
        raise RunError(f"{run_dir}: no comparator figures ({error})") from None
    missing = [name for name in COMPARATORS if name not in found]
    if missing:
        raise RunError(f"{run_dir}: no comparator figures for {', '.join(missing)}")
    try:
        return ({name: float(found[name]["noise_mv"]) for name in COMPARATORS},
                {name: float(found[name]["step_mv"]) for name in COMPARATORS})
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"{run_dir}: comparator figures incomplete ({error})") from None


def check_levels(noise, steps):
    for name in COMPARATORS:
        if not math.isfinite(noise[name]) or noise[name] < 0.0:
            raise RunError(f"noise of {name} is {noise[name]} mV")
        if not math.isfinite(steps[name]) or steps[name] <= 0.0:
            raise RunError(f"trim step of {name} is {steps[name]} mV")


def parameters(noise, steps, draws, seed, sigma_mv):
    values = {"DRAWS": str(draws), "SEED": str(seed), "OFFSET_SIGMA_MV": f"{sigma_mv:.6f}"}
    for name in COMPARATORS:
        values[f"NOISE_{name.upper()}_MV"] = f"{noise[name]:.6f}"
        values[f"TRIM_STEP_{name.upper()}_MV"] = f"{steps[name]:.6f}"
    return [f"-P{TOP}.{key}={value}" for key, value in values.items()]


def simulate(workdir, controller, options):
    image = workdir / "search.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + options
                           + [str(controller)] + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    (workdir / "search_build.log").write_text(build.stdout + build.stderr)

    # iverilog reports a bad -P value as an error and still exits 0
    if build.returncode != 0 or "error:" in build.stderr:
        raise RunError(f"iverilog failed\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / "search.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"vvp exited with {run.returncode}\n{run.stdout}{run.stderr}")
    return run.stdout


def read_figures(text, draws):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    for name in ("draws", "unfinished"):
        if name not in found:
            raise RunError(f"no figure {name} in the bench output\n{text}")
    if found["unfinished"] != "0":
        raise RunError(f"{found['unfinished']} of {found['draws']} controllers never raised CAL_DONE\n{text}")

    figures = {}
    for name in FIGURES:
        if name not in found:
            raise RunError(f"no figure {name} in the bench output\n{text}")
        try:
            value = int(found[name]) if name in COUNTS else float(found[name])
        except ValueError:
            raise RunError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {found[name]}")
        figures[name] = value
    if figures["draws"] != draws:
        raise RunError(f"the bench ran {figures['draws']} draws, not {draws}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--noise", type=per_comparator, metavar="fb=MV,mid=MV,lo=MV,hi=MV",
                        help="input-referred comparator noise, mV rms: estimates from a .noise analysis "
                             "(default: the noise deck's figures in the run folder)")
    parser.add_argument("--step", type=per_comparator, metavar="fb=MV,mid=MV,lo=MV,hi=MV",
                        help="trim step of each comparator, mV a code (default: the noise deck's figures)")
    parser.add_argument("--draws", type=int, default=100, help="drawn converters (default 100)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first draw (default 1)")
    parser.add_argument("--offset-sigma", type=float, default=5.0, metavar="MV",
                        help="sigma of every drawn offset, mV (default 5)")
    parser.add_argument("--controller", type=Path, default=CONTROLLER,
                        help="controller source (default rtl/santrimsar_ctrl.sv)")
    arguments = parser.parse_args(argv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 2

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "search")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.draws < 1:
            raise RunError(f"{arguments.draws} draws")
        if not arguments.controller.is_file():
            raise RunError(f"{arguments.controller}: no such controller source")
        noise, steps = arguments.noise, arguments.step
        if noise is None or steps is None:
            deck_noise, deck_steps = deck_figures(workdir)
            noise = noise or deck_noise
            steps = steps or deck_steps
        check_levels(noise, steps)
        options = parameters(noise, steps, arguments.draws, arguments.seed, arguments.offset_sigma)
        figures = read_figures(simulate(workdir, arguments.controller.resolve(), options), arguments.draws)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.{DIGITS.get(name, 3)}f}" if isinstance(value, float) else f"{name} = {value}")
    for name in COMPARATORS:
        print(f"noise_{name}_mv = {noise[name]:.3f}")
    for name in COMPARATORS:
        print(f"trim_step_{name}_mv = {steps[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
