"""Fit the channel model at the corner that signoff sets, and compare it with the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model.measure import MeasureError, fit_admittance, fit_poles, read_figures, read_raw, run_deck
from model.substitute import on_model

ROOT = Path(__file__).resolve().parents[1]

BIAS_CURRENT = 5e-6       # the fixture's bias sink
HALF_SCALE = 0.45e-6      # the opamp deck's input current
FEEDBACK_TEST = 1e6       # the opamp deck's rf


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


RUN = HEADER = NETLIST = None


def simulate(name, deck, transistors=True, params=""):
    """Run one deck in the run folder and return its printed figures."""
    title, _, body = deck.partition("\n")
    head = [title]
    if transistors:
        head += [f".include {HEADER}", f".include {NETLIST}"]
    else:
        head += [line for line in HEADER.read_text().splitlines()
                 if line.startswith((".temp", ".param vdd", ".option seed"))]
    if params:
        head.append(params)
    text = "\n".join(head) + "\n" + body.replace("$ROOT", str(ROOT))
    return read_figures(run_deck(RUN, name, text))


def need(figures, name, deck):
    if name not in figures:
        raise MeasureError(f"{deck}: no figure {name!r} printed")
    return figures[name]


def plots(path, count):
    found = read_raw(path)
    if len(found) != count:
        raise MeasureError(f"{path}: {len(found)} plots, expected {count}")
    return found


def wire_estimates():
    """Capacitance of the estimated wires in ulutia, by net."""
    wires = {}
    for line in (ROOT / "design/ulutia.spice").read_text().splitlines():
        m = re.fullmatch(r"cw\d+\s+(\w+)\s+vss\s+([\d.]+)f", line.strip())
        if m:
            wires[m.group(1)] = float(m.group(2)) * 1e-15
    for net in ("oa", "pd", "out"):
        if net not in wires:
            raise MeasureError(f"design/ulutia.spice: no wire estimate on {net}")
    return wires


def fit_reference():
    figures = simulate("reference", (ROOT / "benches/model/reference.sp").read_text())
    (ac,) = plots(RUN / "reference_ac.raw", 1)
    f = ac.vectors["frequency"]
    g, c = fit_admittance(f, 1 / ac.vectors["v(vref)"], fmax=1e6)
    return {"kref": need(figures, "ratio", "reference.sp"), "rref": 1 / g, "cref": c}


def fit_feedback():
    figures = simulate("feedback", (ROOT / "benches/model/feedback.sp").read_text())
    high_oa, high_inn, low_oa, low_inn = plots(RUN / "feedback_ac.raw", 4)
    f = high_oa.vectors["frequency"]

    def admittances(drive_oa, drive_inn):
        series = drive_oa.vectors["i(vinn)"]
        at_inn = -(drive_inn.vectors["i(vinn)"] + series)
        at_oa = -(drive_oa.vectors["i(voa)"] + drive_inn.vectors["i(voa)"])
        return series, at_inn, at_oa

    series_high, inn_high, oa_high = admittances(high_oa, high_inn)
    series_low, inn_low, oa_low = admittances(low_oa, low_inn)
    # the fits stop where the resistor body's distributed delay starts to show: the series
    # admittance near three times the closed-loop bandwidth, the shunt ones at 30 kHz
    g1, cf1 = fit_admittance(f, series_high, fmax=300e3)
    g2, cf2 = fit_admittance(f, series_low - series_high, fmax=1e6)
    c_inn_high, c_inn_low, c_oa_high, c_oa_low = (
        fit_admittance(f, y, fmax=30e3)[1] for y in (inn_high, inn_low, oa_high, oa_low))

    # what sits on inn in the low range is the resistors' bodies, shared as 18 units to 2;
    # in the high range cf2 hangs from inn onto s2, whose capacitance it sees in series
    cb1 = 2 * c_inn_low * 18 / 20
    cb2 = 2 * c_inn_low * 2 / 20
    dangling = c_inn_high - c_inn_low
    if not 0 < dangling < cf2:
        raise MeasureError(f"feedback: cf2 and s2 add {dangling * 1e15:.1f} fF on inn "
                           f"in the high range, outside 0 to cf2")
    cs2 = 1 / (1 / dangling - 1 / cf2) - cb2 / 2

    # the low range's admittance holds f2 in series with r2, and the model keeps f2 apart
    # because the output is sensed at s2; f2's channel joins s2 in the low range
    ron_force = need(figures, "ron_force_low", "feedback.sp")
    params = {
        "r1": 1 / g1, "cf1": cf1, "cb1": cb1,
        "r2": 1 / g2 - ron_force, "cf2": cf2, "cb2": cb2,
        "coa": c_oa_high - cb1 / 2,
        "cs2": cs2,
        "cchannel": c_oa_low - c_oa_high - cb2 / 2 - cs2,
        "ron_force": ron_force,
        "ron_sense": max(need(figures, "ron_sense_high", "feedback.sp"),
                         need(figures, "ron_sense_low", "feedback.sp")),
    }
    for name in ("cb1", "cb2", "coa", "cs2", "cchannel"):
        if params[name] < -5e-15:
            raise MeasureError(f"feedback: {name} fits to {params[name] * 1e15:.1f} fF, below zero")
        params[name] = max(params[name], 0.0)
    return params


def fit_opamp(ron_sense):
    figures = simulate("opamp", (ROOT / "benches/model/opamp.sp").read_text(),
                       params=f".param ron_sense={ron_sense:.6g}")
    (ac,) = plots(RUN / "opamp_ac.raw", 1)
    f = ac.vectors["frequency"]
    inn, oa, vref = (ac.vectors[k] for k in ("v(inn)", "v(oa)", "v(vref)"))
    band = f <= 30e6
    poles = fit_poles(f[band], (oa / (vref - inn))[band])
    if poles["a0"] <= 0 or not math.isfinite(poles["z_hz"]) or poles["z_hz"] <= 0:
        raise MeasureError(f"opamp: the fit is not a two-pole gain with a right-half-plane "
                           f"zero: {poles}")
    # below 10 kHz the inputs' miller share still moves with the gain's phase
    mid = f >= 10e3
    _, cin = fit_admittance(f[mid], ((1 - (inn - oa) / FEEDBACK_TEST) / inn)[mid], fmax=1e6)
    vdd_pin = need(figures, "vdd_pin", "opamp.sp")
    return {
        "a0": poles["a0"], "p1": poles["p1_hz"], "p2": poles["p2_hz"], "z": poles["z_hz"],
        "cin": cin,
        "vlo": need(figures, "oa_min", "opamp.sp"),
        "vhi": vdd_pin - need(figures, "oa_max", "opamp.sp"),
        "iq": need(figures, "idd", "opamp.sp") - BIAS_CURRENT - HALF_SCALE,
        "rbias": need(figures, "vsg", "opamp.sp") / BIAS_CURRENT,
    }


def main():
    global RUN, HEADER, NETLIST
    RUN = Path(environment("SIGNOFF_DIR"))
    HEADER = Path(environment("SIGNOFF_HEADER"))
    NETLIST = Path(environment("SIGNOFF_NETLIST"))

    subprocess.run(["openvaf", str(ROOT / "model/ulutia_tia.va"), "-o",
                    str(RUN / "ulutia_tia.osdi")], check=True, capture_output=True)

    params = fit_reference()
    params.update(fit_feedback())
    params.update(fit_opamp(params["ron_sense"]))
    wires = wire_estimates()
    params.update({"cw_oa": wires["oa"], "cw_pd": wires["pd"], "cw_out": wires["out"]})
    (RUN / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    card = " ".join(f"{k}={v:.6g}" for k, v in sorted(params.items()))
    (RUN / "params.spice").write_text(f".model ulutia_fit ulutia_tia {card}\n")

    ac = (ROOT / "benches/ac.sp").read_text()
    transistors = simulate("ac_transistors", ac)
    model = simulate("ac_model", on_model(ac), transistors=False)

    out = {}
    for band, name in (("high", "bw_high_khz"), ("low", "bw_low_khz")):
        bw_t = need(transistors, name, "ac.sp on the transistors")
        bw_m = need(model, name, "ac.sp on the model")
        out[f"bw_{band}_transistors_khz"] = bw_t
        out[f"bw_{band}_model_khz"] = bw_m
        out[f"bw_error_{band}_pct"] = 100 * abs(bw_m / bw_t - 1)
        zt = f"zt_{band}_kohm_10hz"
        out[f"zt_error_{band}_pct"] = 100 * abs(need(model, zt, "ac.sp on the model")
                                                / need(transistors, zt, "ac.sp on the transistors") - 1)
    out.update({
        "a0_db": 20 * math.log10(params["a0"]),
        "gbw_mhz": params["a0"] * params["p1"] / 1e6,
        "p2_mhz": params["p2"] / 1e6,
        "zero_mhz": params["z"] / 1e6,
        "cin_pf": params["cin"] * 1e12,
        "r1_kohm": params["r1"] / 1e3,
        "r2_kohm": params["r2"] / 1e3,
        "cf1_pf": params["cf1"] * 1e12,
        "cf2_pf": params["cf2"] * 1e12,
        "cb1_pf": params["cb1"] * 1e12,
        "vref_ratio": params["kref"],
    })
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
