"""Long records on the fitted channel model, and a short pulse train on model and transistors.

Run by `make records`, which writes doc/records.md.
"""

import argparse
import math
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from model.measure import MeasureError, read_figures, run_deck
from model.substitute import on_model

ROOT = Path(__file__).resolve().parents[1]

BUILD = ROOT / "build/records"
FULL_SCALE = {"high": 0.9e-6, "low": 9e-6}
NOMINAL = {"high": 1e6, "low": 100e3}
SHARE = {"red": 0.5, "infrared": 0.7, "ambient": 0.1}
PULSE_DEPTH = {"red": 0.02, "infrared": 0.03, "ambient": 0.0}
HEART_RATE = 1.2
PHASE = 100e-6
EDGE = 100e-9
SAG = 0.10
SAG_EDGE = 1e-6
SAMPLE_BEFORE_END = 2e-6


def train(frames, period, length):
    """Phases of alternating-range frames: (start, range, phase, current, sample time)."""
    phases = []
    for index in range(frames):
        frame = index * period
        band = "high" if index % 2 == 0 else "low"
        for share, name in zip((0.1, 0.4, 0.7), ("red", "infrared", "ambient")):
            start = frame + share * length
            current = (FULL_SCALE[band] * SHARE[name]
                       * (1 + PULSE_DEPTH[name] * math.sin(2 * math.pi * HEART_RATE * start)))
            phases.append((start, band, name, current, start + PHASE - SAMPLE_BEFORE_END))
    return phases


def pwl(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def deck(title, phases, period, frames, vdd):
    current, supply, select = [(0, 0)], [(0, vdd)], [(0, 0)]
    for index in range(1, frames):
        frame = index * period
        select += [(frame, select[-1][1]), (frame + 2e-9, vdd if index % 2 else 0.0)]
    for start, _, name, amps, sample in phases:
        current += [(start, 0), (start + EDGE, amps), (sample, amps),
                    (start + PHASE, amps), (start + PHASE + EDGE, 0)]
        if name != "ambient":
            supply += [(start, vdd), (start + SAG_EDGE, (1 - SAG) * vdd),
                       (start + PHASE, (1 - SAG) * vdd), (start + PHASE + SAG_EDGE, vdd)]
    stop = frames * period
    measures = []
    for k, (*_, sample) in enumerate(phases):
        measures += [f"meas tran hold{k} find v(xs.hold) at = {sample:.9g}",
                     f"meas tran vref{k} find v(vref) at = {sample:.9g}"]
    return "\n".join([
        f"* {title}",
        "",
        ".option num_threads=1",
        ".include $ROOT/design/ulutia_amp.spice",
        ".include $ROOT/design/ulutia.spice",
        ".include $ROOT/benches/fixture.spice",
        "",
        "xdut vdd vss ibias pd out vref range_lo ulutia",
        "xpd pd vss bench_photodiode",
        "xs out vss bench_sampler",
        f"vrange rsrc vss pwl({pwl(select + [(stop, select[-1][1])])})",
        "rrange rsrc range_lo 1k",
        f"iin pd vss pwl({pwl(current + [(stop, 0)])})",
        "",
        ".control",
        f"alter @vsup[pwl] = [ {pwl(supply + [(stop, vdd)])} ]",
        f"tran 100n {stop:.9g} 0 10u",
        *measures,
        f"let phases = {len(phases)}",
        "print phases",
        ".endc",
        ".end",
    ]) + "\n"


def errors(phases, figures):
    """Sampled out - vref against I R, in percent of full scale, by range and phase."""
    table = {}
    for k, (_, band, name, amps, _) in enumerate(phases):
        for key in (f"hold{k}", f"vref{k}"):
            if key not in figures:
                raise MeasureError(f"sample {key} was not measured")
        value = figures[f"hold{k}"] - figures[f"vref{k}"]
        error = 100 * (value - amps * NOMINAL[band]) / (FULL_SCALE[band] * NOMINAL[band])
        table.setdefault((band, name), []).append(error)
    return table


def signoff_sim(*args):
    result = subprocess.run(["signoff", "sim", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim {' '.join(args)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def fitted_model(corner, at=None):
    """Fit the model through the model bench, and keep its parameters and compiled model."""
    args = ["signoff/ulutia.toml", "model", "--corner", corner] + (["--at", at] if at else [])
    signoff_sim(*args)
    folder = corner + (f"_{at.replace('=', '_')}" if at else "")
    run = ROOT / "build/signoff/ulutia.sim.model/spec/model" / folder
    keep = BUILD / f"model_{folder}"
    keep.mkdir(parents=True, exist_ok=True)
    for name in ("params.spice", "params.json", "ulutia_tia.osdi", "header.spice"):
        if not (run / name).is_file():
            raise MeasureError(f"{run / name}: missing after the model bench")
        shutil.copy(run / name, keep / name)
    return keep


def run_model(name, text, model):
    """Run a transistor deck on the fitted model in its own folder; return the figures."""
    work = BUILD / name
    work.mkdir(parents=True, exist_ok=True)
    header = [line for line in (model / "header.spice").read_text().splitlines()
              if line.startswith((".temp", ".param vdd"))]
    title, _, body = on_model(text, card=str(model / "params.spice"),
                              osdi=str(model / "ulutia_tia.osdi")).partition("\n")
    text = "\n".join([title, *header, body.replace("$ROOT", str(ROOT))])
    return read_figures(run_deck(work, name, text))


def vdd_of(model):
    for line in (model / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise MeasureError(f"{model / 'header.spice'}: no .param vdd")


def summary(table):
    rows = ["| Range | Phase | Samples | Mean error | Worst error |", "|---|---|---|---|---|"]
    for (band, name), values in sorted(table.items()):
        worst = max(values, key=abs)
        rows.append(f"| {band} | {name} | {len(values)} | {np.mean(values):+.4f} %FS | "
                    f"{worst:+.4f} %FS |")
    return rows


def pulse_train():
    model = fitted_model("tt")
    frames, period, length = 10, 0.2, 10e-3
    phases = train(frames, period, length)
    figures = run_model("pulse_train", deck("ulutia pulse-oximetry train", phases, period,
                                              frames, vdd_of(model)), model)
    return [
        "## Pulse train",
        "",
        f"Ten frames of 10 ms at five frames a second, 2 s in all, alternating between the ranges "
        f"at each frame. Each frame holds a red, an infrared and an ambient phase of 100 µs at "
        f"0.5, 0.7 and 0.1 of full scale, with a 2% and 3% pulse at {HEART_RATE} Hz on red and "
        f"infrared. The rail sags by 10% in 1 µs at each LED pulse and comes back at its end. "
        f"The sampler's hold capacitor is read 2 µs before the end of each phase, and out - vref "
        f"is compared with I·R for R = 1 MΩ and 100 kΩ. The photodiode's 1 GΩ shunt draws "
        f"about 0.4 nA at vref, which reads +0.044 %FS in the 1 MΩ range.",
        "",
        "Command `make records`, corner tt, parameters from `signoff sim signoff/ulutia.toml "
        "model --corner tt` (extracted leaves, reference schematic).",
        "",
        *summary(errors(phases, figures)),
    ]


def linearity():
    model = fitted_model("tt", "vdd=1.62")
    lines = [
        "## Linearity",
        "",
        "The model at 1.62 V with the input swept in 901 steps from zero to full scale. The "
        "error is the deviation of out - vref from its least-squares line, in percent of "
        "full scale. The model's opamp keeps its gain up to its smooth output limits, so this "
        "record shows only how far those limits reach into the range. The transistors' own "
        "figure is the `linearity` row of `signoff run signoff/ulutia.toml`.",
        "",
        "Command `make records`, corner tt at 1.62 V, parameters from `signoff sim "
        "signoff/ulutia.toml model --corner tt --at vdd=1.62` (extracted leaves, reference "
        "schematic).",
        "",
        "| Range | Full scale | Gain | Worst deviation from a line |",
        "|---|---|---|---|",
    ]
    for band, level in (("high", "0"), ("low", "{vdd}")):
        amps = FULL_SCALE[band]
        text = "\n".join([
            "* ulutia linearity on the model",
            ".option num_threads=1",
            ".include $ROOT/design/ulutia_amp.spice",
            ".include $ROOT/design/ulutia.spice",
            ".include $ROOT/benches/fixture.spice",
            "xdut vdd vss ibias pd out vref range_lo ulutia",
            "xpd pd vss bench_photodiode",
            f"vrange range_lo vss {level}",
            "iin pd vss dc 0",
            ".control",
            "set filetype=ascii",
            f"dc iin 0 {amps:.9g} {amps / 900:.9g}",
            "wrdata sweep.txt v(out) v(vref)",
            "let points = length(v(out))",
            "print points",
            ".endc",
            ".end",
        ]) + "\n"
        figures = run_model(f"linearity_{band}", text, model)
        if figures.get("points") != 901:
            raise MeasureError(f"linearity {band}: {figures.get('points')} points, expected 901")
        data = np.loadtxt(BUILD / f"linearity_{band}/sweep.txt")
        current, out, vref = data[:, 0], data[:, 1], data[:, 3]
        slope, offset = np.polyfit(current, out - vref, 1)
        deviation = (out - vref) - (slope * current + offset)
        worst = 100 * np.max(np.abs(deviation)) / (slope * amps)
        lines.append(f"| {band} | {amps * 1e6:g} µA | {slope / 1e3:.2f} kΩ | {worst:.2e} %FS |")
    return lines


def short_train():
    frames, period, length = 2, 1.1e-3, 1.1e-3
    phases = train(frames, period, length)
    BUILD.mkdir(parents=True, exist_ok=True)
    model = fitted_model("tt")
    text = deck("ulutia short pulse train", phases, period, frames, vdd_of(model))
    (BUILD / "short_train.sp").write_text(text)
    signoff_sim("sweeps/records.toml", "short_train", "--corner", "tt")
    log = ROOT / "build/signoff/records.sim.short_train/spec/short_train/tt/run.log"
    transistors = errors(phases, read_figures(log))
    on_model_errors = errors(phases, run_model("short_train", text, model))
    lines = [
        "## Model against transistors",
        "",
        "Two frames of 1.1 ms, one in each range, with the same phases, levels and sag as the "
        "pulse train, run on the transistors (extracted leaves, reference schematic) and on "
        "the model fitted at the same corner.",
        "",
        "Command `make records`, corner tt: `signoff sim sweeps/records.toml short_train "
        "--corner tt` for the transistors, the model from `signoff sim signoff/ulutia.toml model "
        "--corner tt`.",
        "",
        "| Range | Phase | Transistors | Model | Difference |",
        "|---|---|---|---|---|",
    ]
    for key in sorted(transistors):
        for t, m in zip(transistors[key], on_model_errors[key]):
            lines.append(f"| {key[0]} | {key[1]} | {t:+.4f} %FS | {m:+.4f} %FS | "
                         f"{m - t:+.4f} %FS |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(ROOT / "doc/records.md"))
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)

    document = ["# Long records", "",
                "Written by `model/records.py` (`make records`). Errors are in percent of the "
                "range's full scale (0.9 V).", ""]
    failed = []
    for record in (pulse_train, linearity, short_train):
        try:
            document += record() + [""]
        except (MeasureError, OSError, ValueError) as error:
            failed.append(record.__name__)
            document += [f"## {record.__name__.replace('_', ' ').capitalize()}", "",
                         f"Failed: {error}", ""]
            traceback.print_exc()
    Path(args.output).write_text("\n".join(document))
    if failed:
        print(f"records failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
