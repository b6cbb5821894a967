#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  plot_curves.py   datasheet curves from a signoff run
# ----------------------------------------------------------------------------
# Made by `make curves`, which runs: python3 doc/plot_curves.py SPEC_FOLDER DOC_FOLDER
# SPEC_FOLDER is the spec/ folder of `signoff run signoff/pipscint.toml`.

import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PERIOD_US = 0.03125
FIGURE = (6.0, 3.6)


# ============================================================================
#  Run logs
# ============================================================================

def figures(path):
    """Every 'name = number' line of a run log, the last one of each name."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"no run log {path}")
    values = {}
    pattern = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return [values[name] for name in names]


# ============================================================================
#  Code against charge
# ============================================================================

def transfer(spec, out):
    path = os.path.join(spec, "conv6", "tt", "conv6_codes.txt")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected charge and code pairs")
    charge, code = data[:, 0], data[:, 1]
    slope, offset = np.polyfit(charge, code, 1)
    residual = code - (slope * charge + offset)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(charge, code, "o", color="C0")
    top.plot(charge, slope * charge + offset, "-", color="C0", linewidth=0.8)
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    bottom.plot(charge, residual, "o-", color="C3")
    bottom.axhline(0, color="k", linewidth=0.6)
    bottom.set_ylabel("residual (LSB)")
    bottom.set_xlabel("anode charge (pC), 5 ns pulse, 30 pF")
    bottom.grid(alpha=0.3)
    top.set_title(f"conv6, tt, unity gain: {slope:.1f} codes/pC, worst residual "
                  f"{np.max(np.abs(residual)):.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "curve_transfer.png"), dpi=100)
    plt.close(figure)


# ============================================================================
#  Wake
# ============================================================================

def wake(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, bench, title in zip(axes, ["wake", "wake_gain"], ["gain code 0, 8 pC", "gain code 15, 8/3.5 pC"]):
        for corner in CORNERS:
            path = os.path.join(spec, bench, corner, "run.log")
            values = figures(path)
            reads = read_codes(path)
            settled, settled_idle = need(values, ["code_settled", "code_settled_after_idle"], path)
            if len(reads) < 4:
                raise ValueError(f"{path}: fewer than four woken codes")
            errors = [reads[0] - settled_idle] + [code - settled for code in reads[1:4]]
            first = first_window(os.path.join(spec, bench, corner, "run.sp"))
            ends = [(first + 19 * k + 17) * PERIOD_US for k in range(4)]
            axis.plot(ends, errors, "o-", label=corner)
        axis.axhspan(-1, 1, color="0.9")
        axis.axvline(3.0, color="C3", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("end of conversion after enable (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code - settled code (LSB)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "curve_wake.png"), dpi=100)
    plt.close(figure)


def first_window(deck):
    """Edge of the first woken window, as the run deck sets it."""
    with open(deck) as handle:
        match = re.search(r"^\.param\s+edge_one\s*=\s*(\d+)", handle.read(), re.M)
    if not match:
        raise ValueError(f"{deck}: no edge_one")
    return int(match.group(1))


def read_codes(path):
    codes = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^code_read\s*=\s*([-+0-9.eE]+)", line.strip())
            if match:
                codes.append(float(match.group(1)))
    return codes


# ============================================================================
#  Noise split
# ============================================================================

def noise(spec, out):
    path = os.path.join(spec, "noise", "tt", "post.log")
    shares = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(front end|integrator) device (\S+): ([-+0-9.eE]+) fC", line.strip())
            if match:
                shares.append((match.group(1), match.group(2), float(match.group(3))))
    if not shares:
        raise ValueError(f"{path}: no device shares")
    total, = need(figures(path), ["qn_fc"], path)
    shares.sort(key=lambda item: -item[2])
    shown = shares[:14]
    figure, axis = plt.subplots(figsize=(6.0, 4.2))
    names = [f"{name} ({'fe' if block == 'front end' else 'int'})" for block, name, _ in shown]
    colors = ["C0" if block == "front end" else "C1" for block, _, _ in shown]
    axis.barh(range(len(shown)), [value for _, _, value in shown], color=colors)
    axis.set_yticks(range(len(shown)))
    axis.set_yticklabels(names, fontsize=7)
    axis.invert_yaxis()
    axis.set_xlabel("rms charge at the anode (fC)")
    axis.set_title(f"noise, tt, 30 pF: {total:.2f} fC in all (the largest 14 devices)", fontsize=9)
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "curve_noise.png"), dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_curves.py SPEC_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    try:
        transfer(spec, out)
        wake(spec, out)
        noise(spec, out)
    except (OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
