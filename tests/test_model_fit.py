import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError, fit_admittance, fit_poles, read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).resolve().parent / "cases"


def run_case(tmp_path, name, text=None):
    """Run a deck from tests/cases (or the text given) in tmp_path; return its plots."""
    text = text if text is not None else (CASES / f"{name}.cir").read_text()
    run_deck(tmp_path, name, text, suffix=".cir")
    return read_raw(tmp_path / f"{name}.raw")


# feedback network: 1 Mohm in 40 sections with 0.72 pF of body, 2.5 pF across
R_TOTAL, C_BODY, C_ACROSS, SECTIONS = 1e6, 0.72e-12, 2.5e-12, 40


def ladder_deck():
    lines = ["* distributed resistor with a capacitor across, as a two-port",
             ".option num_threads=1",
             "va a 0 dc 0 ac 0",
             "vb b 0 dc 0 ac 1",
             f"cacross a b {C_ACROSS}"]
    nodes = ["a"] + [f"n{k}" for k in range(1, SECTIONS)] + ["b"]
    for k in range(SECTIONS):
        lines.append(f"r{k} {nodes[k]} {nodes[k + 1]} {R_TOTAL / SECTIONS}")
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        lines.append(f"cb{k} {node} 0 {share * C_BODY / SECTIONS}")
    lines += [".control", "set filetype=ascii", "ac dec 20 10 10meg",
              "write ladder.raw i(va) i(vb)", "alter vb ac = 0", "alter va ac = 1",
              "ac dec 20 10 10meg", "set appendwrite", "write ladder.raw i(va) i(vb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_fit_admittance_on_a_distributed_feedback_resistor(tmp_path):
    drive_b, drive_a = run_case(tmp_path, "ladder", ladder_deck())
    f = drive_b.vectors["frequency"]
    series = drive_b.vectors["i(va)"]
    shunt_a = -(drive_a.vectors["i(va)"] + series)
    shunt_b = -(drive_b.vectors["i(vb)"] + drive_a.vectors["i(vb)"])

    g, c = fit_admittance(f, series, fmax=300e3)
    assert 1 / g == pytest.approx(R_TOTAL, rel=1e-6)
    # the body lowers the capacitance across by a sixth of itself
    assert c == pytest.approx(C_ACROSS - C_BODY / 6, rel=2e-3)
    for shunt in (shunt_a, shunt_b):
        assert fit_admittance(f, shunt, fmax=30e3)[1] == pytest.approx(C_BODY / 2, rel=5e-3)


def test_fit_admittance_of_a_lumped_rc():
    f = np.logspace(1, 6, 51)
    y = 1 / 220e3 + 2j * np.pi * f * 4.7e-12
    g, c = fit_admittance(f, y, fmax=1e6)
    assert g == pytest.approx(1 / 220e3, rel=1e-12)
    assert c == pytest.approx(4.7e-12, rel=1e-12)


def miller_two_pole(gm1, r1, c1, gm2, r2, c2, cc):
    """A0, poles and the right-half-plane zero of a two-stage Miller amplifier, exactly."""
    a0 = gm1 * r1 * gm2 * r2
    b1 = r1 * (c1 + cc) + r2 * (c2 + cc) + gm2 * r1 * r2 * cc
    b2 = r1 * r2 * (c1 * c2 + cc * (c1 + c2))
    roots = np.roots([b2, b1, 1.0])
    p1, p2 = sorted(-roots.real / (2 * math.pi))
    return a0, p1, p2, gm2 / cc / (2 * math.pi)


def test_fit_poles_on_an_ngspice_miller_amplifier(tmp_path):
    (ac,) = run_case(tmp_path, "miller_two_pole")
    f = ac.vectors["frequency"]
    a0, p1, p2, z = miller_two_pole(100e-6, 1e6, 0.2e-12, 1e-3, 200e3, 2e-12, 3e-12)
    fit = fit_poles(f, ac.vectors["v(out)"])
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["p1_hz"] == pytest.approx(p1, rel=1e-3)
    assert fit["p2_hz"] == pytest.approx(p2, rel=1e-3)
    assert fit["z_hz"] == pytest.approx(z, rel=1e-3)
    assert z > 0


@pytest.mark.parametrize("freq, y, fmax", [
    (np.logspace(1, 6, 51), 1 / (1e5 + 1 / (2j * np.pi * np.logspace(1, 6, 51) * 1e-12)), 1e6),
    (np.logspace(1, 6, 51), np.full(51, np.nan + 0j), 1e6),
    (np.logspace(1, 6, 51), np.ones(50, complex), 1e6),
    (np.logspace(6, 1, 51), np.ones(51, complex), 1e6),
    (np.logspace(1, 6, 51), np.ones(51, complex), 20),
    (np.concatenate([[0.0], np.logspace(1, 6, 50)]), np.ones(51, complex), 1e6),
])
def test_fit_admittance_raises(freq, y, fmax):
    with pytest.raises(MeasureError):
        fit_admittance(freq, y, fmax)


def test_fit_reads_no_garbled_raw_file(tmp_path):
    run_deck(tmp_path, "ladder", ladder_deck(), suffix=".cir")
    text = (tmp_path / "ladder.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:len(text) // 3]) + "\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")
    garbled = [line.replace("e-", "x-", 1) if line.startswith("\t") else line for line in text]
    (tmp_path / "garbled.raw").write_text("\n".join(garbled) + "\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "garbled.raw")


def test_model_bench_fails_outside_signoff(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "benches.fit_model"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_model_bench_fails_on_a_missing_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    result = subprocess.run([sys.executable, "-m", "benches.fit_model"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "model bench failed" in result.stderr
    assert not any(line.startswith("bw_error") for line in result.stdout.splitlines())
