import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError, loop_margin, run_deck

ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).resolve().parent / "cases"

# elements of tian_two_pole.cir
GM1, R1, C1 = 1e-3, 100e3, 10e-12
GM2, R2, C2 = 1e-3, 10e3, 0.2e-12
RF, RIN, RINN = 10e3, 10e3, 50e3


def analytic_loop(freq):
    """Return ratio of the case deck: both stages, the divider and its loading."""
    s = 2j * math.pi * np.asarray(freq)
    r_divider = RIN * RINN / (RIN + RINN)
    r_out = 1 / (1 / R2 + 1 / (RF + r_divider))
    beta = r_divider / (RF + r_divider)
    return GM1 * R1 / (1 + s * R1 * C1) * GM2 * r_out / (1 + s * r_out * C2) * beta


def run_case(root: Path, work: Path):
    deck = (CASES / "tian_two_pole.cir").read_text().replace("$ROOT", str(root))
    run_deck(work, "tian_two_pole", deck, suffix=".cir")
    data = np.loadtxt(work / "tian_two_pole.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError("tian_two_pole.txt: expected frequency, real, frequency, imag")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def analytic_margin():
    freq = np.logspace(3, 10, 200001)
    return loop_margin(freq, analytic_loop(freq))


def test_margin_within_half_degree(tmp_path):
    freq, loop = run_case(ROOT, tmp_path)
    _, pm_sim = loop_margin(freq, loop)
    _, pm_exact = analytic_margin()
    assert 45 < pm_exact < 80
    assert abs(pm_sim - pm_exact) < 0.5


def test_low_frequency_gain(tmp_path):
    freq, loop = run_case(ROOT, tmp_path)
    assert abs(loop[0] / analytic_loop(freq[0]) - 1) < 1e-3


def test_flipped_sign_is_caught(tmp_path):
    copy = tmp_path / "root"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "tian.inc", copy / "benches")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "tian_flipped_sign.patch")],
                   cwd=copy, check=True)
    work = tmp_path / "run"
    work.mkdir()
    freq, loop = run_case(copy, work)
    assert abs(loop[0] / analytic_loop(freq[0]) - 1) > 0.01
    try:
        _, pm_sim = loop_margin(freq, loop)
    except MeasureError:
        return
    _, pm_exact = analytic_margin()
    assert abs(pm_sim - pm_exact) > 0.5
