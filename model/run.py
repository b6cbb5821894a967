# ----------------------------------------------------------------------------
#  run.py   model bench: block runs, INL and agreement
# ----------------------------------------------------------------------------

import argparse
import resource
import sys

import numpy as np

from . import blocks, channel
from .channel import ModelError

# Mismatch of what the corner runs draw no sample of, as sigma, from the
# project's own mismatch records: the mirror unit from the 30-sample gain-step
# run (unity gain 0.69 % over 6 output and 96 input units), the idle current
# from the 30-sample front-end pedestal run (18.6 nA, I_B against I_P and the
# cancel sink) and the comparator from its 20-sample offset run (1.05 mV).
MIRROR_UNIT_SIGMA = 0.0069 / np.sqrt(1 / 6 + 1 / 96)
IDLE_SIGMA        = 18.6e-9
OFFSET_SIGMA      = 1.05e-3


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def agreement(parameters, transistors):
    """Model code of the transistor run's charge at its vref, against its code."""
    code = int(channel.channel_code(parameters, transistors["charge"], transistors["vref"])[0])
    return code, abs(code - transistors["code"])


def report(parameters, vref):
    print(f"front_gain_min = {parameters.front_gain.min():.5f}")
    print(f"front_gain_8pc = {channel.front_gain(parameters, 8e-12):.5f}")
    print(f"idle_na = {channel.idle_current(parameters) * 1e9:.3f}")
    print(f"offset_mv = {parameters.offset * 1e3:.4f}")
    print(f"lsb_mv = {parameters.weights[1] / 2 * 1e3:.5f}")
    print(f"vref_trim_v = {vref:.5f}")
    zero = int(channel.channel_code(parameters, 0.0, vref)[0])
    print(f"zero_code = {zero}")

    # codes of the small-charge record, at the transistor runs' vref
    for electrons in (0, 1, 2, 5):
        code = channel.channel_code(parameters, electrons * channel.PHOTOELECTRON, blocks.CHANNEL_VREF)[0]
        print(f"model_code_{electrons}pe = {code}")


# ============================================================================
#  Sign-off bench
# ============================================================================

def bench(setting):
    parameters = blocks.parameters(setting)
    inl, vref = channel.channel_inl(parameters)
    report(parameters, vref)
    print(f"front_noise_fc = {parameters.front_noise * 1e15:.4f}")
    print(f"integrator_noise_fc = {parameters.integrator_noise * 1e15:.4f}")
    print(f"comparator_noise_uv = {parameters.comparator_noise * 1e6:.3f}")
    print(f"code_noise_lsb = {channel.input_noise(parameters, vref):.4f}")

    transistors = blocks.read_channel(setting)
    code, difference = agreement(parameters, transistors)
    print(f"transistor_code = {transistors['code']}")
    print(f"model_code = {code}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"agree_lsb = {difference}")


# ============================================================================
#  Runs outside CI
# ============================================================================

def gain_codes(setting):
    """Trimmed INL of every gain code over 1 to 100 photoelectrons, vref trimmed at code 0."""
    parameters = blocks.parameters(setting, with_noise=False)
    vref = channel.trim_vref(parameters)
    report(parameters, vref)
    worst = 0.0
    for code in range(16):
        charges = channel.charge_grid(high=channel.FULL_SCALE)
        codes = channel.channel_code(parameters, charges, vref, code)
        inside = codes < (1 << channel.BITS) - 1
        inl = channel.integral_nonlinearity(charges[inside], codes[inside])
        top = charges[inside][-1] * 1e12
        print(f"code{code}_inl_lsb = {inl:.4f}")
        print(f"code{code}_last_pc = {top:.3f}")
        worst = max(worst, inl)
    print(f"codes_inl_lsb = {worst:.4f}")


def mismatch(setting, samples, seed):
    """Pedestal and gain spread of mismatch draws of the model at unity gain."""
    parameters = blocks.parameters(setting, with_noise=False)
    vref = channel.trim_vref(parameters)
    report(parameters, vref)
    generator = np.random.default_rng(seed)
    pedestals, gains = [], []
    for _ in range(samples):
        sample, weights, offset = channel.mismatch_sample(parameters, vref, generator, MIRROR_UNIT_SIGMA,
                                                          IDLE_SIGMA, OFFSET_SIGMA)
        zero = channel.channel_code(sample, 0.0, vref, weights=weights, offset=offset)[0]
        full = channel.channel_code(sample, 12e-12, vref, weights=weights, offset=offset)[0]
        pedestals.append(zero)
        gains.append((full - zero) / (channel.channel_code(parameters, 12e-12, vref)[0]
                                      - channel.channel_code(parameters, 0.0, vref)[0]))
    pedestals, gains = np.array(pedestals, float), np.array(gains)
    print(f"samples = {samples}")
    print(f"pedestal_mean = {pedestals.mean():.3f}")
    print(f"pedestal_sigma_lsb = {pedestals.std(ddof=1):.3f}")
    print(f"pedestal_lowest = {pedestals.min():.0f}")
    print(f"gain_sigma_pct = {gains.std(ddof=1) * 100:.4f}")
    print(f"gain_lowest = {gains.min():.5f}")
    print(f"gain_highest = {gains.max():.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run")
    parser.add_argument("--codes", action="store_true", help="every gain code over 1 to 100 p.e.")
    parser.add_argument("--mismatch", type=int, default=0, metavar="SAMPLES", help="mismatch draws of the model")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        setting = blocks.Setting()
        if arguments.codes:
            gain_codes(setting)
        elif arguments.mismatch:
            mismatch(setting, arguments.mismatch, arguments.seed)
        else:
            bench(setting)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
