#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  noise_charge.py   input-referred charge noise from .noise runs
# ----------------------------------------------------------------------------
"""Turns the noise densities that benches/noise.sp writes into the rms charge
at the anode before quantization (qn_fc), with each device's share.

Front end: the current density at the summing node is weighted by the
window's transfer |sin(pi f T) / (pi f)|^2, integrated, and referred to the
anode by the front end's low-frequency current gain. Integrator: the result
is the top plates' sample at the window's end less the start sample taken at
release, one window earlier. Each device's two densities are combined as
S_end + S_start - 2 sqrt(S_end S_start) cos(2 pi f T), which takes the two
transfers as in phase where the cosine matters (f below about 1/T), and the
sum is turned into charge on C_INT. The switches' kT/C is among the devices."""

import math
import os
import re
import sys

import numpy as np

# ============================================================================
#  ngspice ASCII raw files
# ============================================================================

def read_raw(path):
    """Vectors of the first plot of an ASCII raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ASCII raw file") from error
    if "complex" in next((l for l in lines if l.startswith("Flags:")), ""):
        raise ValueError(f"{path}: complex data, expected a noise plot")

    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(float(fields[-1]))
    if len(numbers) < count * points:
        raise ValueError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers[:count * points]).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


# ============================================================================
#  Weightings
# ============================================================================

def _fine_grid(frequency, density, top):
    """Log-log interpolation of a power density onto a grid fine enough for the weightings."""
    low = max(frequency[0], 1e-3)
    grid = np.unique(np.concatenate([
        np.geomspace(low, top, 40000),
        np.linspace(low, top, 400000),
    ]))
    grid = grid[(grid >= frequency[0]) & (grid <= frequency[-1])]
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density ** 2, 1e-300))))
    return grid, power


def window_charge(frequency, density, window):
    """rms charge of a current density (A/rtHz) integrated over a window of length T."""
    grid, power = _fine_grid(frequency, density, frequency[-1])
    weight = (np.sin(math.pi * grid * window) / (math.pi * grid)) ** 2
    return math.sqrt(np.trapezoid(power * weight, grid))


def two_sample_difference(frequency, end_density, start_density, interval):
    """rms of e(t + T) - s(t) for two voltage densities (V/rtHz) of one source."""
    grid, end_power = _fine_grid(frequency, end_density, frequency[-1])
    _, start_power = _fine_grid(frequency, start_density, frequency[-1])
    power = end_power + start_power - 2 * np.sqrt(end_power * start_power) * np.cos(2 * math.pi * grid * interval)
    return math.sqrt(max(np.trapezoid(power, grid), 0.0))


# ============================================================================
#  Contributions
# ============================================================================

# BSIM4 writes onoise.m.X.msky130...[.part], resistors onoise_r.X[_part]
COMPONENT = re.compile(r"[._](thermal|1overf|id|igb|igd|igs|igidl|igisl|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg|flicker|shot)$")


def device_group(name):
    """onoise.m.xmirror.xmout[3].msky130_fd_pr__pfet_01v8 -> xmirror.xmout: units of one array add up.
    A bench copy's index goes (xintegrator2.xloop.xota.xm1 -> xintegrator.xota.xm1), so the
    copies of one device in the tracking and start circuits pair up."""
    body = re.sub(r"^onoise[._]", "", name)
    body = re.sub(r"\[\d+\]", "", body)
    parts = [part for part in body.split(".") if part and not part.startswith("msky130")]
    if parts and parts[0] in ("m", "r", "c", "x", "d", "q"):
        parts = parts[1:]
    parts = [part for part in parts if part not in ("xdut", "xloop")]
    if parts:
        parts[0] = re.sub(r"(?<=\D)\d+$", "", parts[0])
    return ".".join(parts) or body


def contributions(plot, gain):
    """Density of each device group at the summing node over the low-frequency gain, A/rtHz."""
    groups = {}
    for name, density in plot.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or COMPONENT.search(name):
            continue
        group = device_group(name)
        groups[group] = groups.get(group, 0) + (density / gain) ** 2
    return {group: np.sqrt(power) for group, power in groups.items()}


def read_settings(path, keys):
    settings = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, value = line.split("=")
                settings[key.strip()] = float(value)
    missing = [key for key in keys if key not in settings]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} missing")
    return settings


def sampled_shares(end, start, interval):
    """rms output voltage of each device, end sample less start sample."""
    if len(end["frequency"]) != len(start["frequency"]) or not np.allclose(end["frequency"], start["frequency"]):
        raise ValueError("tracking and start runs have different frequency grids")
    end_groups = contributions(end, 1.0)
    start_groups = contributions(start, 1.0)
    if not end_groups or not start_groups:
        raise ValueError("no device densities in the integrator runs")
    silent = np.zeros(len(end["frequency"]))
    return {name: two_sample_difference(end["frequency"], end_groups.get(name, silent),
                                        start_groups.get(name, silent), interval)
            for name in set(end_groups) | set(start_groups)}


def main(argv):
    if len(argv) != 2:
        print("usage: noise_charge.py SETTINGS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settings = read_settings(os.path.join(folder, argv[1]), ("window", "c_int", "noise_gain"))
        front = read_raw(os.path.join(folder, "noise_front_end.raw"))
        end = read_raw(os.path.join(folder, "noise_tracking.raw"))
        start = read_raw(os.path.join(folder, "noise_start.raw"))
    except (OSError, ValueError) as error:
        print(f"noise_charge: {error}", file=sys.stderr)
        return 1
    frequency = front["frequency"]
    if not 1 <= settings["noise_gain"] < 4:
        print(f"noise_charge: noise gain {settings['noise_gain']} out of range", file=sys.stderr)
        return 1

    # Current gain from the anode to the summing node, flat at low frequency
    gain_curve = front["onoise_spectrum"] / front["inoise_spectrum"]
    gain = float(np.median(gain_curve[(frequency > 1e3) & (frequency < 1e5)]))
    if not 0.01 < gain < 1:
        print(f"noise_charge: front-end gain {gain} out of range", file=sys.stderr)
        return 1

    window = settings["window"]
    front_shares = {name: window_charge(frequency, density, window)
                    for name, density in contributions(front, gain).items()}
    front_end = window_charge(frequency, front["onoise_spectrum"], window) / gain

    to_anode = settings["c_int"] / gain
    try:
        voltages = sampled_shares(end, start, window)
    except ValueError as error:
        print(f"noise_charge: {error}", file=sys.stderr)
        return 1
    integrator_shares = {name: value * to_anode for name, value in voltages.items()}
    integrator = math.sqrt(sum(value ** 2 for value in integrator_shares.values()))

    total = math.sqrt(front_end ** 2 + integrator ** 2)

    for title, shares in (("front end", front_shares), ("integrator", integrator_shares)):
        for name, value in sorted(shares.items(), key=lambda item: -item[1]):
            if value > 1e-18:
                print(f"{title} device {name}: {value * 1e15:.4f} fC")
    print(f"front_end_fc = {front_end * 1e15:.4f}")
    print(f"integrator_fc = {integrator * 1e15:.4f}")
    print(f"noise_gain = {settings['noise_gain']:.4f}")
    print(f"fe_current_gain = {gain:.5f}")
    print(f"qn_fc = {total * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
