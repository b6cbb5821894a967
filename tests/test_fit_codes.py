# ----------------------------------------------------------------------------
#  test_fit_codes.py   tests of the conversion fit
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fit_codes  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "fit_codes.py")
CHARGES = [0.0, 3.2, 6.4, 9.6, 12.8, 16.0]


def test_straight_line_has_no_residual():
    codes = [16 + 61.7 * charge for charge in CHARGES]
    worst, slope = fit_codes.fit_residual(CHARGES, codes)
    assert worst == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(61.7)


def test_one_bent_code_gives_its_known_residual():
    # A step of 6 codes on one point: the least-squares line takes part of it.
    codes = np.array([16 + 61.7 * charge for charge in CHARGES])
    codes[2] += 6
    worst, _ = fit_codes.fit_residual(CHARGES, codes)
    x = np.array(CHARGES)
    leverage = 1 / len(x) + (x[2] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    assert worst == pytest.approx(6 * (1 - leverage))


def test_residual_scales_and_ignores_sign_of_slope():
    bent = np.array([0, 100, 200, 310, 400, 500], dtype=float)
    worst, _ = fit_codes.fit_residual(CHARGES, bent)
    doubled, _ = fit_codes.fit_residual(CHARGES, 2 * bent)
    falling, slope = fit_codes.fit_residual(CHARGES, -bent)
    assert doubled == pytest.approx(2 * worst)
    assert falling == pytest.approx(worst)
    assert slope < 0


def test_order_of_points_does_not_matter():
    codes = [16, 214, 410, 613, 806, 1004]
    forward, _ = fit_codes.fit_residual(CHARGES, codes)
    backward, _ = fit_codes.fit_residual(CHARGES[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        fit_codes.fit_residual([0, 1], [0, 1])


def run_script(tmp_path, text, expected=6):
    (tmp_path / "codes.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT, "codes.txt", str(expected)],
                          capture_output=True, text=True, env=env)


def test_script_prints_the_figure(tmp_path):
    lines = "# charge_pc code\n" + "".join(f"{q} {16 + 62 * q:.0f}\n" for q in CHARGES)
    result = run_script(tmp_path, lines)
    assert result.returncode == 0
    assert "fit_lsb = " in result.stdout


def test_script_fails_on_a_missing_conversion(tmp_path):
    lines = "".join(f"{q} {16 + 62 * q:.0f}\n" for q in CHARGES[:5])
    result = run_script(tmp_path, lines)
    assert result.returncode != 0
    assert "fit_lsb" not in result.stdout


def test_script_fails_on_garbled_input(tmp_path):
    result = run_script(tmp_path, "0 16\n3.2 two hundred\n")
    assert result.returncode != 0


def test_script_fails_on_missing_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT, "absent.txt", "6"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
