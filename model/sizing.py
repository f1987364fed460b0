import argparse
import math
import os
import sys
from pathlib import Path

import control
import numpy as np

from model.measure import MeasureError, loop_margin, read_figures

OP_FILE = "sizing_op.txt"
BENCH_LOG = "run.log"
OP_NAMES = ("gm1a", "gm1b", "gm2", "gm3", "gds1", "gds2",
            "c1", "cload", "cmirror", "cc", "cgd2")

# chosen operating point at tt, in S, F and Hz (loop bench, schematic)
GM1 = 92e-6
GM2 = 570e-6
C1 = 0.44e-12
CL = 2.77e-12
LAG_P2_DEG = 9.0
MIRROR_HZ = 18.4e6
GM3_OVER_GM1 = 0.46
A1 = 73.0
A2 = 86.0

SWEEP_HZ = np.logspace(-2, 10, 2401)


def lag_deg(frequency, corner):
    return math.degrees(math.atan(frequency / corner))


def miller_capacitance(gm1, gm2, c1, cl, lag_p2_deg):
    # quadratic in Cc/CL (Analog Integrated Circuit Design, Lecture 14, second-pole lag):
    # tan(lag) x^2 - (gm1/gm2)(1 + k) x - (gm1/gm2) k = 0, with x = Cc/CL and k = C1/CL
    ratio = gm1 / gm2
    k = c1 / cl
    t = math.tan(math.radians(lag_p2_deg))
    b = ratio * (1 + k)
    x = (b + math.sqrt(b * b + 4 * t * ratio * k)) / (2 * t)
    return x * cl


def loop_gain(gm1, gm2, g1, g2, c1, cl, cc, mirror_hz):
    s = control.tf("s")
    w_mirror = 2 * math.pi * mirror_hz

    # numerator and denominator of the notes' transfer function, both times G1*G2
    # (Two-stage opamp transfer function, handwritten notes for Lecture 14)
    numerator = gm1 * (gm2 - s * cc)
    denominator = (s**2 * (cc * c1 + c1 * cl + cc * cl)
                   + s * (cc * (g1 + g2 + gm2) + g2 * c1 + g1 * cl)
                   + g1 * g2)

    # half the signal goes through the mirror, which gives a doublet
    doublet = (1 + s / (2 * w_mirror)) / (1 + s / w_mirror)
    return numerator / denominator * doublet


def predict(gm1, gm2, gm3, g1, g2, c1, cl, cc, cmirror):
    # Analog Electronic Circuits, Lecture 76: gm1/Cc, the second pole and the RHP zero
    gbw_hz = gm1 / (2 * math.pi * cc)
    p2_hz = gm2 / (2 * math.pi * (c1 + cl + c1 * cl / cc))
    zero_hz = gm2 / (2 * math.pi * cc)
    mirror_hz = gm3 / (2 * math.pi * cmirror)

    # margin in unity feedback (Analog Integrated Circuit Design, Lecture 14)
    lag_zero = lag_deg(gbw_hz, zero_hz)
    lag_p2 = lag_deg(gbw_hz, p2_hz)
    lag_mirror = lag_deg(gbw_hz, mirror_hz) - lag_deg(gbw_hz, 2 * mirror_hz)
    pm_hand = 90 - lag_zero - lag_p2 - lag_mirror

    loop = loop_gain(gm1, gm2, g1, g2, c1, cl, cc, mirror_hz)
    response = loop(2j * math.pi * SWEEP_HZ)
    tf_unity_hz, tf_pm = loop_margin(SWEEP_HZ, response)

    return {
        "pred_a0_db": 20 * math.log10(gm1 * gm2 / (g1 * g2)),
        "pred_gbw_mhz": gbw_hz / 1e6,
        "pred_p2_mhz": p2_hz / 1e6,
        "pred_zero_mhz": zero_hz / 1e6,
        "pred_mirror_mhz": mirror_hz / 1e6,
        "lag_zero_deg": lag_zero,
        "lag_p2_deg": lag_p2,
        "lag_mirror_deg": lag_mirror,
        "pred_pm_deg": pm_hand,
        "tf_unity_mhz": tf_unity_hz / 1e6,
        "tf_pm_deg": tf_pm,
    }


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def design():
    cc = miller_capacitance(GM1, GM2, C1, CL, LAG_P2_DEG)
    gm3 = GM3_OVER_GM1 * GM1
    cmirror = gm3 / (2 * math.pi * MIRROR_HZ)

    show({
        "gm1_us": GM1 * 1e6,
        "gm2_us": GM2 * 1e6,
        "gm2_over_gm1": GM2 / GM1,
        "c1_pf": C1 * 1e12,
        "cl_pf": CL * 1e12,
        "lag_p2_target_deg": LAG_P2_DEG,
        "cc_over_cl": cc / CL,
        "cc_pf": cc * 1e12,
        "gm3_us": gm3 * 1e6,
        "cmirror_max_pf": cmirror * 1e12,
    })
    show(predict(GM1, GM2, gm3, GM1 / A1, GM2 / A2, C1, CL, cc, cmirror))


def operating_point(run_dir):
    op = read_figures(run_dir / OP_FILE)

    missing = [name for name in OP_NAMES if name not in op]
    if missing:
        raise MeasureError(f"{run_dir / OP_FILE}: no value for {', '.join(missing)}")

    # a device missing from the bench's lists leaves its stage's currents unequal
    for listed, total in (("id_pair", "id_tail"), ("id_load", "id_stage2")):
        if listed not in op or total not in op:
            raise MeasureError(f"{run_dir / OP_FILE}: no value for {listed} or {total}")
        if abs(op[listed] / op[total] - 1) > 0.01:
            raise MeasureError(f"{run_dir / OP_FILE}: {listed} = {op[listed]:g} A against "
                               f"{total} = {op[total]:g} A, a device list in the loop bench is out of date")

    # cgd2 is a small correction and may read zero; everything else must be positive
    bad = [name for name in OP_NAMES
           if op[name] < 0 or (op[name] == 0 and name != "cgd2")]
    if bad:
        listing = ", ".join(f"{name} = {op[name]:g}" for name in bad)
        raise MeasureError(f"{run_dir / OP_FILE}: not a usable operating point: {listing}")
    return op


def post():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set; --post runs after the loop bench")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    op = operating_point(run_dir)
    bench = read_figures(run_dir / BENCH_LOG)
    if "pm_deg" not in bench:
        raise MeasureError(f"{run_dir / BENCH_LOG}: the loop bench printed no pm_deg at {corner}")

    # the pair drives out1 through the mirror, so the mean of both sides is the stage gm
    gm1 = 0.5 * (op["gm1a"] + op["gm1b"])
    cc = op["cc"] + op["cgd2"]

    show({
        "gm1_us": gm1 * 1e6,
        "gm2_us": op["gm2"] * 1e6,
        "gm3_us": op["gm3"] * 1e6,
        "a1_db": 20 * math.log10(gm1 / op["gds1"]),
        "a2_db": 20 * math.log10(op["gm2"] / op["gds2"]),
        "c1_pf": op["c1"] * 1e12,
        "cl_pf": op["cload"] * 1e12,
        "cc_pf": cc * 1e12,
        "cmirror_pf": op["cmirror"] * 1e12,
    })
    prediction = predict(gm1, op["gm2"], op["gm3"], op["gds1"], op["gds2"],
                         op["c1"], op["cload"], cc, op["cmirror"])
    show(prediction)
    show({
        "pred_pm_error_deg": prediction["pred_pm_deg"] - bench["pm_deg"],
        "tf_pm_error_deg": prediction["tf_pm_deg"] - bench["pm_deg"],
    })


def main():
    parser = argparse.ArgumentParser(description="Miller compensation of the ulutia opamp")
    parser.add_argument("--post", action="store_true",
                        help="predict from the loop bench's operating point in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        if arguments.post:
            post()
        else:
            design()
    except MeasureError as error:
        sys.exit(f"sizing: {error}")


if __name__ == "__main__":
    main()
