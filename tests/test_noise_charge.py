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


def test_two_samples_of_a_first_order_density():
    # S0 / (1 + (f/fc)^2) sampled T apart: S0 pi fc (1 - exp(-2 pi fc T)).
    corner = 2e6
    interval = 187.5e-9
    density = 1e-8 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    expected = math.sqrt(1e-16 * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert noise_charge.two_sample_difference(FREQUENCY, density, density, interval) == pytest.approx(expected, rel=0.03)


def test_one_sample_alone_is_its_own_rms():
    # A source seen in one sample only: S0 pi fc / 2, either way round.
    corner = 2e6
    density = 1e-8 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    silent = np.zeros(FREQUENCY.size)
    expected = math.sqrt(1e-16 * math.pi * corner / 2)
    end_only = noise_charge.two_sample_difference(FREQUENCY, density, silent, 187.5e-9)
    start_only = noise_charge.two_sample_difference(FREQUENCY, silent, density, 187.5e-9)
    assert end_only == pytest.approx(expected, rel=0.03)
    assert start_only == pytest.approx(expected, rel=0.03)


def test_two_samples_cancel_flicker():
    # 1/f noise below 1 kHz, seen alike in both samples, leaves almost nothing.
    density = 1e-6 / np.sqrt(FREQUENCY) / np.sqrt(1 + (FREQUENCY / 1e3) ** 2)
    alone = noise_charge.two_sample_difference(FREQUENCY, density, np.zeros(FREQUENCY.size), 187.5e-9)
    paired = noise_charge.two_sample_difference(FREQUENCY, density, density, 187.5e-9)
    assert paired < alone / 100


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


def test_copies_of_a_device_pair_up():
    assert noise_charge.device_group("onoise.m.xintegrator2.xloop.xota.xm1.msky130_fd_pr__nfet_01v8_lvt") == "xintegrator.xota.xm1"
    assert noise_charge.device_group("onoise.m.xintegrator3.xloop.xota.xm1.msky130_fd_pr__nfet_01v8_lvt") == "xintegrator.xota.xm1"
    assert noise_charge.device_group("onoise.m.xtrack_p3.msky130_fd_pr__pfet_01v8") == "xtrack_p"
    assert noise_charge.device_group("onoise.m.xmirror.xm3[2].msky130_fd_pr__pfet_01v8") == "xmirror.xm3"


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


def make_run(tmp_path, gain=1 / 16, settings=True, front=None, end=None, start=None):
    if front is None:
        front = {
            "frequency": FREQUENCY,
            "inoise_spectrum": np.full(FREQUENCY.size, 1e-12),
            "onoise_spectrum": np.full(FREQUENCY.size, gain * 1e-12),
            "onoise.m.xconveyor.xm1.msky130_fd_pr__nfet_01v8": np.full(FREQUENCY.size, gain * 1e-12),
        }
    white = np.full(FREQUENCY.size, 1e-9)
    if end is None:
        end = {"frequency": FREQUENCY, "onoise_spectrum": white,
               "onoise.m.xintegrator2.xloop.xota.xm1.msky130_fd_pr__nfet_01v8": white}
    if start is None:
        start = {"frequency": FREQUENCY, "onoise_spectrum": white,
                 "onoise.m.xintegrator3.xloop.xrp_n.msky130_fd_pr__nfet_01v8": white}
    write_raw(tmp_path / "noise_front_end.raw", front)
    write_raw(tmp_path / "noise_tracking.raw", end)
    write_raw(tmp_path / "noise_start.raw", start)
    if settings:
        (tmp_path / "noise_settings.txt").write_text("window = 187.5e-9\nc_int = 1.5e-12\nnoise_gain = 1.4\n")
    return run_script(tmp_path)


def run_script(tmp_path):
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
    # two independent white devices of 1 nV/rtHz up to 10 GHz, on 1.5 pF, gain 1/16
    integrator = math.sqrt(2 * 1e-18 * 1e10) * 1.5e-12 * 16 * 1e15
    assert figure(result.stdout, "integrator_fc") == pytest.approx(integrator, rel=0.01)
    total = math.sqrt(figure(result.stdout, "front_end_fc") ** 2 + figure(result.stdout, "integrator_fc") ** 2)
    assert figure(result.stdout, "qn_fc") == pytest.approx(total, rel=1e-3)
    assert "integrator device xintegrator.xota.xm1:" in result.stdout
    assert "front end device xconveyor.xm1:" in result.stdout


def test_one_device_in_both_samples_pairs_up(tmp_path):
    # White to 10 GHz: the cosine averages out, so pairing changes the sum by well under 1 %.
    white = np.full(FREQUENCY.size, 1e-9)
    end = {"frequency": FREQUENCY, "onoise_spectrum": white,
           "onoise.m.xintegrator2.xloop.xota.xm1.msky130_fd_pr__nfet_01v8": white}
    start = {"frequency": FREQUENCY, "onoise_spectrum": white,
             "onoise.m.xintegrator3.xloop.xota.xm1.msky130_fd_pr__nfet_01v8": white}
    result = make_run(tmp_path, end=end, start=start)
    assert result.returncode == 0, result.stderr
    assert "integrator device xintegrator.xrp_n:" not in result.stdout
    apart = figure(make_run(tmp_path).stdout, "integrator_fc")
    assert figure(result.stdout, "integrator_fc") == pytest.approx(apart, rel=0.01)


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
    at_16 = figure(make_run(tmp_path).stdout, "integrator_fc")
    at_32 = figure(make_run(tmp_path, gain=1 / 32).stdout, "integrator_fc")
    assert at_32 == pytest.approx(2 * at_16, rel=1e-3)


def test_script_fails_without_settings(tmp_path):
    result = make_run(tmp_path, settings=False)
    assert result.returncode != 0
    assert "qn_fc" not in result.stdout


def test_script_fails_without_the_start_run(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_start.raw").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "qn_fc" not in result.stdout


def test_script_fails_on_a_settings_file_short_of_a_key(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_settings.txt").write_text("window = 187.5e-9\nc_int = 1.5e-12\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "noise_gain" in result.stderr


def test_script_fails_on_a_noise_gain_below_one(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_settings.txt").write_text("window = 187.5e-9\nc_int = 1.5e-12\nnoise_gain = 0.5\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "qn_fc" not in result.stdout
