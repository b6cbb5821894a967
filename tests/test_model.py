# ----------------------------------------------------------------------------
#  test_model.py   tests of the model of errors and noise
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks, channel, run  # noqa: E402
from model.channel import ModelError  # noqa: E402

LSB = 0.5e-3
C_INT = 1.5e-12


def ideal(**changes):
    """A channel with unity front end, no idle current, an ideal 1.5 pF
    integrator and exact binary weights of 0.5 mV at vref 0.5 V."""
    sums = np.array([0.0, 0.5e-12, 1.0e-12, 1.5e-12])
    values = dict(
        charges=np.array([0.1e-12, 1e-12, 10e-12, 20e-12]),
        front_gain=np.ones(4),
        mirror_ratio=1 + np.arange(16) / 6,
        mirror_idle=0.0,
        cancel=0.0,
        window=187.5e-9,
        sum_charges=sums,
        sampled=-sums / C_INT,
        weights=LSB * 2.0 ** np.arange(10),
        vref_run=0.5,
        offset=0.0,
    )
    values.update(changes)
    return channel.Parameters(**values).check()


# ============================================================================
#  Known answers
# ============================================================================

def test_known_charge_gives_its_code():
    # 8 pC / 16 on 1.5 pF is 333.3 mV, or 666.7 LSB, which the SAR truncates.
    assert channel.channel_code(ideal(), 8e-12, 0.5)[0] == 666


def test_ideal_channel_has_no_inl():
    inl, vref = channel.channel_inl(ideal())
    assert inl < 0.05
    assert channel.channel_code(ideal(), 16e-12, vref)[0] == 1000


def test_trim_scales_vref_with_the_full_scale_charge():
    # 16 pC gives 666.7 mV, so code 1000 needs an LSB near 0.6667 mV.
    vref = channel.trim_vref(ideal())
    assert vref == pytest.approx(0.5 * 0.6667 / 0.5, rel=2e-3)


def test_idle_current_adds_its_pedestal():
    # 1 uA for 187.5 ns is 187.5 fC, 125 mV, 250 LSB at unity code
    assert channel.channel_code(ideal(mirror_idle=1e-6), 0.0, 0.5)[0] == 250


def test_idle_current_scales_with_the_code_and_its_cancel_does_not():
    parameters = ideal(mirror_idle=1e-6, cancel=-0.5e-6)
    assert channel.idle_current(parameters, 0) == pytest.approx(0.5e-6)
    assert channel.idle_current(parameters, 6) == pytest.approx(1.5e-6)


def test_gain_code_multiplies_the_signal():
    # code 6 doubles the gain: 4 pC reads as 8 pC at code 0
    assert channel.channel_code(ideal(), 4e-12, 0.5, code=6)[0] == 666


# ============================================================================
#  Factor-2 errors and swapped signs
# ============================================================================

def test_half_integration_capacitor_doubles_the_code():
    doubled = ideal(sampled=-ideal().sum_charges / (C_INT / 2))
    assert channel.channel_code(doubled, 4e-12, 0.5)[0] == 666
    assert channel.channel_code(doubled, 8e-12, 0.5)[0] != 666


def test_doubled_bit_weight_shows_in_the_inl():
    weights = ideal().weights.copy()
    weights[8] *= 2
    inl, _ = channel.channel_inl(ideal(weights=weights))
    assert inl > 20


def test_comparator_offset_moves_the_code_by_its_sign():
    # cmp turns high 5 LSB above vhold, so every transition moves 5 LSB out
    assert channel.channel_code(ideal(offset=5 * LSB), 8e-12, 0.5)[0] == 671
    assert channel.channel_code(ideal(offset=-5 * LSB), 8e-12, 0.5)[0] == 661


def test_level_rising_with_charge_has_no_trim():
    parameters = ideal(sampled=ideal().sum_charges / C_INT)
    with pytest.raises(ModelError):
        channel.trim_vref(parameters)


def test_sinking_idle_current_lowers_the_pedestal():
    parameters = ideal(mirror_idle=1e-6, cancel=-1.2e-6)
    assert channel.channel_code(parameters, 8e-12, 0.5)[0] < 666


# ============================================================================
#  Worst cases in both orders
# ============================================================================

def bent(where, size):
    charges = np.linspace(0.16e-12, 16e-12, 20000)
    level = charges / 16e-12 * 1000
    level = level + size * np.exp(-((charges - where) / 0.5e-12) ** 2)
    return charges, np.floor(level).astype(int)


@pytest.mark.parametrize("where", [2e-12, 14e-12])
@pytest.mark.parametrize("size", [6, -6])
def test_inl_finds_a_bend_at_either_end_and_either_sign(where, size):
    charges, codes = bent(where, size)
    assert 4 < channel.integral_nonlinearity(charges, codes) < 7


def test_inl_takes_the_larger_of_two_bends_in_either_order():
    charges = np.linspace(0.16e-12, 16e-12, 20000)
    line = charges / 16e-12 * 1000
    small = 3 * np.exp(-((charges - 3e-12) / 0.5e-12) ** 2)
    large = 8 * np.exp(-((charges - 12e-12) / 0.5e-12) ** 2)
    first = channel.integral_nonlinearity(charges, np.floor(line + small - large).astype(int))
    second = channel.integral_nonlinearity(charges, np.floor(line + large - small).astype(int))
    assert first == pytest.approx(second, abs=0.1)
    assert 6.5 < first < 9


@pytest.mark.parametrize("model_code, transistor_code", [(520, 517), (514, 517)])
def test_agreement_is_the_distance_either_way(monkeypatch, model_code, transistor_code):
    monkeypatch.setattr(channel, "channel_code", lambda *arguments, **keywords: np.array([model_code]))
    _, difference = run.agreement(ideal(), {"code": transistor_code, "charge": 8e-12, "vref": 0.7})
    assert difference == 3


def test_falling_codes_fail():
    charges = np.linspace(1e-12, 2e-12, 5)
    with pytest.raises(ModelError):
        channel.integral_nonlinearity(charges, [10, 11, 12, 11, 13])


# ============================================================================
#  Missing or garbled block results
# ============================================================================

def test_figures_are_read():
    assert blocks.read_figures("gain0 = 0.98\nweight1 = 1.3e-3\n", ["gain0", "weight1"]) == {"gain0": 0.98, "weight1": 1.3e-3}


@pytest.mark.parametrize("text", ["", "gain1 = 0.98\n", "gain0 = 0.9x8\n", "gain0 = nan\n", "gain0 =\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ModelError):
        blocks.read_figures(text, ["gain0"])


@pytest.mark.parametrize("change", [
    {"front_gain": np.ones(3)},
    {"mirror_ratio": np.ones(15)},
    {"weights": np.ones(9) * LSB},
    {"offset": float("nan")},
    {"charges": np.array([1e-12, 0.5e-12, 10e-12, 20e-12])},
])
def test_inconsistent_parameters_fail(change):
    with pytest.raises(ModelError):
        ideal(**change)


def fake_ngspice(folder, monkeypatch, text, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def setting(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Setting({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_a_run_gives_its_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "offset_v = 1e-4")
    assert blocks.simulate(setting(tmp_path), "trial", ["* deck"], ["offset_v"]) == {"offset_v": 1e-4}


@pytest.mark.parametrize("text, code", [
    ("offset_v = 1e-4\nError: unknown subckt: xcmp", 0),
    ("doAnalyses: TRAN:  Timestep too small\noffset_v = 1e-4", 0),
    ("meas tran flip when v(outp)=half rise=1 failed!\noffset_v = 1e-4", 0),
    ("offset_v = 1e-4", 1),
    ("integration_s = 1e-9", 0),
])
def test_a_failed_run_fails(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(ModelError):
        blocks.simulate(setting(tmp_path), "trial", ["* deck"], ["offset_v"])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.Setting({"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n")})


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run.main([]) == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_whole_channel_without_valid_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "channel_code = 514\nchannel_valid = 0")
    monkeypatch.setattr(blocks, "channel", lambda setting: ["* deck"])
    with pytest.raises(ModelError):
        blocks.read_channel(setting(tmp_path))


# ============================================================================
#  Noise
# ============================================================================

def test_start_sample_alone_gives_its_own_rms():
    # S0 / (1 + (f/fc)^2) in one sample only: S0 pi fc / 2
    frequency = np.geomspace(10, 1e10, 81)
    corner = 2e6
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    end = {"frequency": frequency, "onoise_spectrum": density, "onoise.m.xloop.xm1.msky130_fd_pr__nfet_01v8": density}
    start = {"frequency": frequency, "onoise_spectrum": density,
             "onoise.m.xloop.xm1.msky130_fd_pr__nfet_01v8": np.zeros(frequency.size),
             "onoise.m.xloop.xm2.msky130_fd_pr__nfet_01v8": np.zeros(frequency.size)}
    expected = math.sqrt(1e-16 * math.pi * corner / 2)
    assert blocks.two_sample_noise(end, start, 187.5e-9) == pytest.approx(expected, rel=0.03)


def test_code_noise_of_the_comparator_alone():
    parameters = dataclasses.replace(ideal(), comparator_noise=0.25e-3)
    assert channel.input_noise(parameters, 0.5) == pytest.approx(0.5, rel=1e-3)
