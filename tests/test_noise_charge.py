# ----------------------------------------------------------------------------
#  test_noise_charge.py   tests of the charge-noise integration
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_charge  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_charge.py")
FREQUENCY = np.geomspace(1, 1e10, 201)


def test_white_current_over_a_window():
    # One-sided white density S0 over a window T gives S0 T / 2.
    density = np.full(FREQUENCY.size, 1e-12)
    window = 187.5e-9
    charge = noise_charge.window_charge(FREQUENCY, density, window)
    assert charge == pytest.approx(math.sqrt(1e-24 * window / 2), rel=0.02)


def test_window_charge_grows_as_root_of_window():
    density = np.full(FREQUENCY.size, 1e-12)
    short = noise_charge.window_charge(FREQUENCY, density, 100e-9)
    long = noise_charge.window_charge(FREQUENCY, density, 400e-9)
    assert long / short == pytest.approx(2, rel=0.03)


def test_sampled_difference_of_a_first_order_density():
    # S0 / (1 + (f/fc)^2) sampled T apart: S0 pi fc (1 - exp(-2 pi fc T)).
    corner = 2e6
    interval = 187.5e-9
    density = 1e-8 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    expected = math.sqrt(1e-16 * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert noise_charge.sampled_difference(FREQUENCY, density, interval) == pytest.approx(expected, rel=0.03)


def test_ktc():
    assert noise_charge.ktc_voltage(1e-12, 27) == pytest.approx(64.4e-6, rel=0.01)
    assert noise_charge.ktc_voltage(4e-12, 27) == pytest.approx(noise_charge.ktc_voltage(1e-12, 27) / 2)


def test_device_groups_add_the_units_of_an_array():
    plot = {
        "frequency": FREQUENCY,
        "onoise_spectrum": np.full(FREQUENCY.size, 5e-12),
        "onoise.m.xmirror.xmout[0].msky130_fd_pr__pfet_01v8": np.full(FREQUENCY.size, 3e-12),
        "onoise.m.xmirror.xmout[1].msky130_fd_pr__pfet_01v8": np.full(FREQUENCY.size, 4e-12),
        "onoise.m.xmirror.xmout[1].msky130_fd_pr__pfet_01v8.1overf": np.full(FREQUENCY.size, 9e-12),
        "onoise.m.xconveyor.xm1.msky130_fd_pr__nfet_01v8": np.full(FREQUENCY.size, 1e-12),
        "onoise_r.xreference.xr1.rbody": np.full(FREQUENCY.size, 2e-12),
        "onoise_r.xreference.xr1.rbody_thermal": np.full(FREQUENCY.size, 7e-12),
    }
    groups = noise_charge.contributions(plot, gain=0.5)
    assert set(groups) == {"xmirror.xmout", "xconveyor.xm1", "xreference.xr1.rbody"}
    assert groups["xmirror.xmout"][0] == pytest.approx(10e-12)
    assert groups["xconveyor.xm1"][0] == pytest.approx(2e-12)
    assert groups["xreference.xr1.rbody"][0] == pytest.approx(4e-12)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", {"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY * 2})
    plot = noise_charge.read_raw(tmp_path / "a.raw")
    assert np.allclose(plot["onoise_spectrum"], FREQUENCY * 2)


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY})
    text = (tmp_path / "a.raw").read_text().splitlines()
    (tmp_path / "a.raw").write_text("\n".join(text[:-30]) + "\n")
    with pytest.raises(ValueError):
        noise_charge.read_raw(tmp_path / "a.raw")


def make_run(tmp_path, gain=1 / 16, settings=True, front=None):
    if front is None:
        front = {
            "frequency": FREQUENCY,
            "inoise_spectrum": np.full(FREQUENCY.size, 1e-12),
            "onoise_spectrum": np.full(FREQUENCY.size, gain * 1e-12),
            "onoise.m.xconveyor.xm1.msky130_fd_pr__nfet_01v8": np.full(FREQUENCY.size, gain * 1e-12),
        }
    write_raw(tmp_path / "noise_front_end.raw", front)
    write_raw(tmp_path / "noise_integrator.raw",
              {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 1e-15)})
    if settings:
        (tmp_path / "noise_settings.txt").write_text(
            "window = 187.5e-9\nc_int = 1.5e-12\nc_hold = 4e-12\nc_dac = 4.3e-12\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, SCRIPT, "noise_settings.txt"], capture_output=True, text=True, env=env)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_script_totals(tmp_path):
    result = make_run(tmp_path)
    assert result.returncode == 0, result.stderr
    front = math.sqrt(1e-24 * 187.5e-9 / 2) * 1e15
    assert figure(result.stdout, "front_end_fc") == pytest.approx(front, rel=0.03)
    ktc_hold = noise_charge.ktc_voltage(4e-12, 27) * 1.5e-12 * 16 * 1e15
    assert figure(result.stdout, "ktc_hold_fc") == pytest.approx(ktc_hold, rel=0.01)
    parts = ["front_end_fc", "integrator_fc", "ktc_c_int_fc", "ktc_hold_fc", "ktc_dac_fc"]
    total = math.sqrt(sum(figure(result.stdout, name) ** 2 for name in parts))
    assert figure(result.stdout, "qn_fc") == pytest.approx(total, rel=1e-3)


def test_front_end_is_referred_by_the_low_frequency_gain(tmp_path):
    # The input-referred density rises where the gain rolls off; that must not count.
    gain = (1 / 16) / np.sqrt(1 + (FREQUENCY / 50e6) ** 2)
    output = np.full(FREQUENCY.size, 1e-12 / 16)
    front = {"frequency": FREQUENCY, "inoise_spectrum": output / gain, "onoise_spectrum": output}
    result = make_run(tmp_path, front=front)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "front_end_fc") == pytest.approx(math.sqrt(1e-24 * 187.5e-9 / 2) * 1e15, rel=0.03)


def test_script_refers_by_the_measured_gain(tmp_path):
    # Half the current gain doubles every charge taken at the summing node.
    at_16 = figure(make_run(tmp_path).stdout, "ktc_dac_fc")
    at_32 = figure(make_run(tmp_path, gain=1 / 32).stdout, "ktc_dac_fc")
    assert at_32 == pytest.approx(2 * at_16, rel=1e-3)


def test_script_fails_without_settings(tmp_path):
    result = make_run(tmp_path, settings=False)
    assert result.returncode != 0
    assert "qn_fc" not in result.stdout
