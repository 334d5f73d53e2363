import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "lpf_post.py"


def close(value):
    return pytest.approx(value, rel=1e-3)


def table(folder, r, c1, c2, rows=None):
    frequency = numpy.logspace(2, 9, 141)
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    lines = ["frequency filter_re filter_im"]
    lines += [f"{f:.6e} {y.real:.9e} {y.imag:.9e}" for f, y in zip(frequency, admittance)]
    (folder / "lpf_ac.txt").write_text("\n".join(lines[:rows]) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_zero_and_pole_of_a_known_filter(tmp_path):
    table(tmp_path, 7.5e3, 61.2e-12, 0.3e-12)
    status, figures, _ = post(tmp_path)
    assert status == 0
    assert figures["r_kohm"] == close(7.5)
    assert figures["c1_pf"] == close(61.2)
    assert figures["c2_pf"] == close(0.3)
    assert figures["zero_khz"] == close(1e-3 / (2 * math.pi * 7.5e3 * 61.2e-12))
    assert figures["pole_mhz"] == close(61.5e-12 / (2 * math.pi * 7.5e3 * 61.2e-12 * 0.3e-12) / 1e6)


def test_a_tenth_of_the_resistor_moves_the_zero_tenfold(tmp_path):
    table(tmp_path, 7.5e3, 61.2e-12, 0.3e-12)
    _, nominal, _ = post(tmp_path)
    table(tmp_path, 0.75e3, 61.2e-12, 0.3e-12)
    _, short, _ = post(tmp_path)
    assert short["zero_khz"] == close(10 * nominal["zero_khz"])


def test_a_missing_table_gives_no_figure(tmp_path):
    status, figures, error = post(tmp_path)
    assert status != 0
    assert figures == {}
    assert "cannot be read" in error


def test_a_cut_table_gives_no_figure(tmp_path):
    table(tmp_path, 7.5e3, 61.2e-12, 0.3e-12, rows=5)
    status, figures, _ = post(tmp_path)
    assert status != 0
    assert figures == {}
