import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.measure import read_figures, read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]

# every parasitic off, so the response is the opamp and the two feedback branches alone
PARAMS = dict(a0=5000, p1=800, p2=15e6, z=40e6, cin=0, rout=1e-3, vlo=0.05, vhi=0.15,
              r1=1e6, cf1=2.4e-12, cb1=0, r2=111e3, cf2=4e-12, cb2=0, coa=0, cs2=0,
              cchannel=0, ron_force=1, ron_sense=1, kref=2 / 9, rref=39e3,
              cref=20e-12, iq=65e-6, rbias=230e3, cw_oa=0, cw_pd=0, cw_out=0)
CPD = 20e-12


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/ulutia_tia.va"), "-o",
                    str(work / "ulutia_tia.osdi")], check=True, capture_output=True)
    return work


def run(work, name, body, **changes):
    card = " ".join(f"{k}={v:.9g}" for k, v in {**PARAMS, **changes}.items())
    deck = "\n".join([
        f"* {name}", ".option num_threads=1", f".model tia ulutia_tia {card}",
        "vsup vdd 0 1.8", "vss vss 0 0", "iref ibias vss 5u",
        body.replace(".control", ".control\npre_osdi ulutia_tia.osdi"), ".end"]) + "\n"
    return read_figures(run_deck(work, name, deck))


def closed_form(f, low_range):
    """out / i of the model's equations with the parasitics off, 20 pF at pd."""
    p = PARAMS
    s = 2j * np.pi * f
    gain = (p["a0"] * (1 - s / (2 * np.pi * p["z"]))
            / ((1 + s / (2 * np.pi * p["p1"])) * (1 + s / (2 * np.pi * p["p2"]))))
    feedback = 1 / p["r1"] + s * p["cf1"]
    if low_range:
        feedback = feedback + 1 / (1 / (1 / p["r2"] + s * p["cf2"]) + p["ron_force"])
    return gain / (s * CPD + feedback * (1 + gain))


@pytest.mark.parametrize("low_range", [False, True])
def test_model_response_follows_its_equations(osdi, low_range):
    name = f"response_{int(low_range)}"
    level = "1.8" if low_range else "0"
    run(osdi, name, f"""
n1 vdd vss ibias pd out vref range tia
vrange range 0 {level}
cpd pd 0 {CPD}
iin pd 0 dc 0 ac 1
.control
set filetype=ascii
ac dec 20 10 10meg
write {name}.raw v(out)
.endc""")
    (ac,) = read_raw(osdi / f"{name}.raw")
    f = ac.vectors["frequency"]
    expected = closed_form(f, low_range)
    assert np.max(np.abs(ac.vectors["v(out)"] / expected - 1)) < 1e-3


def test_model_dc_levels_and_limits(osdi):
    figures = run(osdi, "levels", """
n1 vdd vss ibias pd out vref range tia
vrange range 0 0
cpd pd 0 20p
iin pd 0 dc 0
.control
op
let vref_ratio = v(vref) / v(vdd)
let idd_ua = -i(vsup) * 1e6
print vref_ratio idd_ua
alter iin dc = 0.5u
op
let zt_high_kohm = (v(out) - v(vref)) / 0.5u / 1e3
print zt_high_kohm
alter vrange dc = 1.8
op
let zt_low_kohm = (v(out) - v(vref)) / 0.5u / 1e3
print zt_low_kohm
alter vrange dc = 0
alter iin dc = 5u
op
let top_v = v(out)
print top_v
alter iin dc = -5u
op
let bottom_v = v(out)
print bottom_v
.endc""")
    assert figures["vref_ratio"] == pytest.approx(2 / 9, rel=1e-6)
    # the bias pin's 5 uA come from vdd as well
    assert figures["idd_ua"] == pytest.approx(65 + 5, rel=1e-3)

    # the opamp's output is centred between its limits, so pd = vref - (out - mid) / a0
    vref, mid, a0 = 0.4, (PARAMS["vlo"] + 1.8 - PARAMS["vhi"]) / 2, PARAMS["a0"]
    for name, resistance in (("zt_high_kohm", 1e6), ("zt_low_kohm", 1 / (1 / 1e6 + 1 / 111e3))):
        out = (vref + 0.5e-6 * resistance + mid / a0) / (1 + 1 / a0)
        assert figures[name] == pytest.approx((out - vref) / 0.5e-6 / 1e3, rel=1e-5)
    assert figures["top_v"] == pytest.approx(1.8 - PARAMS["vhi"], abs=2e-3)
    assert figures["bottom_v"] == pytest.approx(PARAMS["vlo"], abs=2e-3)


def test_model_vref_follows_a_sagging_rail(osdi):
    tau = PARAMS["rref"] * PARAMS["cref"]
    figures = run(osdi, "sag", f"""
n1 vdd2 vss ibias pd out vref range tia
vsag vdd2 0 pwl(0 1.98 10u 1.98 10.001u 1.62)
vrange range 0 0
cpd pd 0 20p
.control
tran 10n {10e-6 + 3 * tau}
meas tran vref_late find v(vref) at = {10e-6 + 3 * tau}
meas tran vref_early find v(vref) at = {10.001e-6 + tau}
print vref_late vref_early
.endc""")
    final, start = 1.62 * 2 / 9, 1.98 * 2 / 9
    assert figures["vref_late"] == pytest.approx(final + (start - final) * math.exp(-3), abs=2e-3)
    assert figures["vref_early"] == pytest.approx(final + (start - final) * math.exp(-1), abs=4e-3)
