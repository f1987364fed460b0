"""Writes the datasheet curves doc/ds_*.png from the runs of make datasheet."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.measure import MeasureError, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
LEAVES = ["ulutia_bias", "ulutia_input_stage", "ulutia_output_stage", "ulutia_feedback", "ulutia_clamp"]
NETLIST = "extracted leaves, reference schematic"
OFFSET_SAMPLES = 300
DPI = 100
MAX_BYTES = 200_000


class DataError(Exception):
    pass


class Run:
    """One run folder of signoff sim: its data file, its printed figures and its netlist."""

    def __init__(self, config, bench, folder):
        self.config = config
        self.bench = bench
        self.path = SIGNOFF / f"{config}.sim.{bench}" / "spec" / bench / folder
        if not self.path.is_dir():
            raise DataError(f"{self.path}: no such run folder")
        self._check_netlist()
        try:
            self.figures = read_figures(self.path / "run.log")
        except MeasureError as error:
            raise DataError(str(error)) from None

    def _check_netlist(self):
        # the caption says which leaves were extracted, so hold every run to it
        cells = self.path / "cells.spice"
        if not cells.is_file():
            raise DataError(f"{cells}: no such file")
        text = cells.read_text(errors="replace")
        used = [leaf for leaf in LEAVES if f".subckt {leaf} " in text]
        if not used:
            raise DataError(f"{cells}: none of the drawn leaves")
        for leaf in used:
            if f"* {leaf}, extracted by Magic" not in text:
                raise DataError(f"{cells}: {leaf} is not the extracted netlist")
        if "ulutia_reference, extracted" in text or ".subckt ulutia_reference " not in text:
            raise DataError(f"{cells}: ulutia_reference is not the schematic")

    def figure(self, name):
        if name not in self.figures:
            raise DataError(f"{self.path / 'run.log'}: no figure {name}")
        return self.figures[name]

    def table(self, name, columns):
        """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
        path = self.path / name
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        lines = path.read_text(errors="replace").splitlines()
        if not lines:
            raise DataError(f"{path}: file is empty")
        header = lines[0].split()
        if header[1:] != columns:
            raise DataError(f"{path}: columns {header[1:]}, expected {columns}")
        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(header):
                raise DataError(f"{path}: line {number}: {len(fields)} fields, "
                                f"expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}: line {number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}: line {number}: NaN or inf")
            rows.append(values)
        if len(rows) < 20:
            raise DataError(f"{path}: {len(rows)} points, too few for a curve")
        data = np.array(rows).T
        if np.any(np.diff(data[0]) <= 0):
            raise DataError(f"{path}: scale {header[0]} is not increasing")
        return {key: data[index] for index, key in enumerate(header)}

    def caption(self, corner):
        return f"signoff/{self.config}.toml, bench {self.bench}, {corner}, {NETLIST}"


def finish(fig, name, caption):
    fig.text(0.01, 0.005, caption, fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DataError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def log_axis(axis, xlabel, ylabel):
    axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)


def plot_zt():
    fig, axis = plt.subplots(figsize=(7.5, 4.8))
    colours = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
    for corner in CORNERS:
        run = Run("ulutia", "ac", corner)
        data = run.table("zt.txt", ["zt_high", "zt_low"])
        high, low = run.figure("bw_high_khz"), run.figure("bw_low_khz")
        label = f"{corner}: {high:.1f} kHz, {low:.0f} kHz"
        axis.loglog(data["frequency"], data["zt_high"], color=colours[corner], label=label)
        axis.loglog(data["frequency"], data["zt_low"], color=colours[corner], linestyle="--")
    log_axis(axis, "frequency (Hz)", "transimpedance (ohm)")
    axis.set_xlim(10, 1e8)
    axis.set_ylim(1e2, 3e6)
    axis.legend(title="-3 dB bandwidth, 1 Mohm (solid) and 100 kohm (dashed)", fontsize=8,
                title_fontsize=8, loc="lower left")
    axis.set_title("Transimpedance against frequency, 20 pF photodiode, 2 pF sampler")
    finish(fig, "ds_zt.png", f"signoff/ulutia.toml, bench ac, {', '.join(CORNERS)}, {NETLIST}")


def plot_loop():
    amp = Run("ulutia", "loop", "tt")
    channel = Run("ulutia", "tia_loop", "tt")
    amp_data = amp.table("loop.txt", ["lg_db", "lg_ph"])
    channel_data = channel.table("tia_loop.txt",
                                 ["lg_high_db", "lg_high_ph", "lg_low_db", "lg_low_ph"])
    curves = [
        (amp_data, "lg", "opamp, unity feedback, 2 pF",
         amp.figure("gbw_mhz") * 1e3, amp.figure("pm_deg")),
        (channel_data, "lg_high", "channel, 1 Mohm range",
         channel.figure("crossing_high_khz"), channel.figure("pm_high_deg")),
        (channel_data, "lg_low", "channel, 100 kohm range",
         channel.figure("crossing_low_khz"), channel.figure("pm_low_deg")),
    ]
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(7.5, 6.2), sharex=True)
    for (data, key, label, crossing_khz, margin), colour in zip(curves, ["k", "tab:blue", "tab:red"]):
        crossing = f"{crossing_khz / 1e3:.2f} MHz" if crossing_khz >= 1e3 else f"{crossing_khz:.0f} kHz"
        text = f"{label}: {crossing}, {margin:.1f} deg"
        magnitude.semilogx(data["frequency"], data[f"{key}_db"], color=colour, label=text)
        phase.semilogx(data["frequency"], data[f"{key}_ph"], color=colour)
        phase.plot(crossing_khz * 1e3, margin - 180, "o", color=colour, markersize=4)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    log_axis(magnitude, "", "loop gain (dB)")
    log_axis(phase, "frequency (Hz)", "phase (deg)")
    magnitude.set_ylim(-60, 90)
    phase.set_ylim(-270, 10)
    magnitude.legend(title="unity-gain crossing and phase margin", fontsize=8, title_fontsize=8)
    magnitude.set_title("Loop gain by Tian's method")
    finish(fig, "ds_loop.png", f"signoff/ulutia.toml, benches loop and tia_loop, tt, {NETLIST}")


def plot_noise():
    run = Run("ulutia", "noise", "tt")
    data = run.table("noise.txt", ["density_fa"])
    total = run.figure("in_rms_pa")
    fig, axis = plt.subplots(figsize=(7.5, 4.5))
    axis.loglog(data["frequency"], data["density_fa"], color="k")
    axis.axvspan(10, 30e3, color="tab:blue", alpha=0.1)
    axis.text(0.03, 0.06, f"{total:.1f} pA rms from 10 Hz to 30 kHz (shaded)",
              transform=axis.transAxes, fontsize=9)
    log_axis(axis, "frequency (Hz)", "input-referred current noise (fA/rtHz)")
    axis.set_title("Input-referred current noise density, 1 Mohm range")
    finish(fig, "ds_noise.png", run.caption("tt"))


def plot_pulse():
    step = Run("ulutia", "step", "tt")
    channel = Run("ulutia", "channel", "tt")
    pulses = step.table("step.txt", ["vo_high", "vo_low"])
    changes = channel.table("channel.txt", ["vo", "range_pin"])
    fig, (pulse, change) = plt.subplots(1, 2, figsize=(9, 4.2))
    time = pulses["time"] * 1e6
    shown = time <= 100
    pulse.plot(time[shown], pulses["vo_high"][shown], color="tab:blue",
               label=f"1 Mohm, 0.9 uA: {step.figure('zt_high_kohm'):.1f} kohm")
    pulse.plot(time[shown], pulses["vo_low"][shown], color="tab:red", linestyle="--",
               label=f"100 kohm, 9 uA: {step.figure('zt_low_kohm'):.2f} kohm")
    pulse.set_title("Full-scale pulse")
    pulse.legend(fontsize=8, loc="center right")
    time = changes["time"] * 1e6
    shown = time >= 376
    change.plot(time[shown], changes["vo"][shown], color="k", label="out - vref")
    change.plot(time[shown], changes["range_pin"][shown] / 10, color="0.6", linewidth=0.8,
                label="range_lo (V) / 10")
    change.set_title("Range change under 0.9 uA")
    change.text(0.42, 0.3, f"to 100 kohm: {channel.figure('range_settle_low_us'):.1f} us, "
                f"{channel.figure('range_dip_mv'):.1f} mV under\n"
                f"to 1 Mohm: {channel.figure('range_settle_high_us'):.1f} us\n(to 0.9 mV)",
                transform=change.transAxes, fontsize=8)
    change.legend(fontsize=8, loc="upper right")
    for axis in (pulse, change):
        axis.set_xlabel("time (us)")
        axis.set_ylabel("out - vref (V)")
        axis.set_ylim(-0.05, 1.05)
        axis.grid(True, alpha=0.3)
    finish(fig, "ds_pulse.png", "signoff/ulutia.toml, benches step and channel, tt, " + NETLIST)


def plot_sag():
    run = Run("ulutia", "sag", "tt")
    data = run.table("sag.txt", ["rail", "vo_high", "vo_low"])
    time = data["time"] * 1e6
    before = time < 20
    fig, (rail, swing, detail) = plt.subplots(3, 1, figsize=(7.5, 7.2), sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2, 2]})
    rail.plot(time, data["rail"], color="k")
    rail.set_ylabel("VDD (V)")
    rail.set_title("Rail sag from 1.98 V to 1.62 V in 1 us and back, full scale")
    figures = {"high": run.figure("error_high_pct"), "low": run.figure("error_low_pct")}
    for key, label, colour in (("high", "1 Mohm, 0.9 uA", "tab:blue"), ("low", "100 kohm, 9 uA", "tab:red")):
        level = data[f"vo_{key}"][before][-1]
        error = 100 * (data[f"vo_{key}"] - level) / 0.9
        swing.plot(time, error, color=colour, label=label)
        detail.plot(time, error, color=colour,
                    label=f"{label}: {figures[key]:.4f} % FS 20 us after an edge, at most")
    for read in (41, 81):
        detail.axvline(read, color="0.5", linestyle=":", linewidth=0.8)
    detail.axhspan(-0.1, 0.1, color="tab:green", alpha=0.1)
    detail.set_ylim(-0.2, 0.2)
    swing.set_ylabel("error (% FS)")
    detail.set_ylabel("error (% FS)")
    detail.set_xlabel("time (us)")
    swing.legend(fontsize=8)
    detail.legend(fontsize=8, title="0.1 % FS band shaded, read at 41 us and 81 us", title_fontsize=8)
    for axis in (rail, swing, detail):
        axis.grid(True, alpha=0.3)
    finish(fig, "ds_sag.png", run.caption("tt"))


def plot_linearity():
    run = Run("ulutia", "linearity", "tt_vdd_1.62")
    data = run.table("linearity.txt", ["vo", "error_pct"])
    fig, axis = plt.subplots(figsize=(7.5, 4.2))
    axis.plot(data["current"] * 1e6, data["error_pct"], color="k", marker=".")
    axis.set_xlabel("input current (uA)")
    axis.set_ylabel("deviation from the endpoint line (% FS)")
    axis.set_title(f"Linearity, 1 Mohm range, VDD {run.figure('vdd_v'):.2f} V: "
                   f"{run.figure('nonlinearity_pct'):.5f} % FS at most")
    axis.grid(True, alpha=0.3)
    finish(fig, "ds_linearity.png", run.caption("tt at VDD 1.62 V"))


def plot_offset():
    values = []
    for sample in range(1, OFFSET_SAMPLES + 1):
        run = Run("ulutia", "offset", f"tt_sample_{sample}")
        values.append(run.figure("offset_mv"))
    values = np.array(values)
    mean, sigma = values.mean(), values.std(ddof=1)
    fig, axis = plt.subplots(figsize=(7.5, 4.2))
    axis.hist(values, bins=30, color="tab:blue", alpha=0.7)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="k", linestyle="--", linewidth=0.8)
    axis.axvline(mean, color="k", linewidth=0.8)
    axis.set_xlabel("out - vref in the dark (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Output offset, {len(values)} mismatch samples: mean {mean:.2f} mV, "
                   f"sigma {sigma:.2f} mV, 3 sigma {mean - 3 * sigma:.2f} to {mean + 3 * sigma:.2f} mV",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    finish(fig, "ds_offset.png",
           f"signoff/ulutia.toml, bench offset, tt, samples 1 to {OFFSET_SAMPLES}, {NETLIST}")


def plot_psr():
    run = Run("ulutia", "psr", "tt")
    data = run.table("psr.txt", ["gain_high_db", "gain_low_db"])
    fig, axis = plt.subplots(figsize=(7.5, 4.5))
    axis.semilogx(data["frequency"], data["gain_high_db"], color="tab:blue",
                  label=f"1 Mohm: {run.figure('psr_high_1khz_db'):.1f} dB at 1 kHz, "
                        f"{run.figure('psr_high_db'):+.1f} dB at most")
    axis.semilogx(data["frequency"], data["gain_low_db"], color="tab:red",
                  label=f"100 kohm: {run.figure('psr_low_1khz_db'):.1f} dB at 1 kHz, "
                        f"{run.figure('psr_low_db'):+.1f} dB at most")
    log_axis(axis, "frequency (Hz)", "out - vref over supply (dB)")
    axis.set_xlim(1, 1e8)
    axis.legend(fontsize=8)
    axis.set_title("Supply to output, photodiode dark")
    finish(fig, "ds_psr.png", run.caption("tt"))


def plot_settle():
    run = Run("datasheet", "ds_settle", "tt")
    data = run.table("settle.txt", ["hold_high", "hold_low"])
    time = data["time"] * 1e6 - 10
    fig, (level, error) = plt.subplots(2, 1, figsize=(7.5, 6.2), sharex=True)
    for key, label, colour in (("high", "1 Mohm, 0.9 uA", "tab:blue"), ("low", "100 kohm, 9 uA", "tab:red")):
        hold = data[f"hold_{key}"]
        dark, final = hold[time < 0][-1], hold[-1]
        settle = run.figure(f"settle_{key}_us")
        level.plot(time, hold, color=colour, label=label)
        error.plot(time, 100 * (hold - final) / (final - dark), color=colour,
                   label=f"{label}: {settle:.1f} us to 0.1 %")
        error.axvline(settle, color=colour, linestyle=":", linewidth=0.8)
    error.axhspan(-0.1, 0.1, color="tab:green", alpha=0.15)
    error.set_ylim(-0.5, 0.5)
    error.set_xlim(-2, 40)
    level.set_ylabel("hold - vref (V)")
    error.set_ylabel("error (% of the step)")
    error.set_xlabel("time after the step (us)")
    level.set_title("Sampler hold capacitor (2 pF behind 200 ohm) after a full-scale step")
    level.legend(fontsize=8)
    error.legend(fontsize=8, title="0.1 % band shaded", title_fontsize=8)
    for axis in (level, error):
        axis.grid(True, alpha=0.3)
    finish(fig, "ds_settle.png", run.caption("tt"))


def main():
    try:
        for plot in (plot_zt, plot_loop, plot_noise, plot_pulse, plot_sag, plot_linearity,
                     plot_offset, plot_psr, plot_settle):
            plot()
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
