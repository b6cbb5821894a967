#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  fit_codes.py   straight-line fit of codes against charge
# ----------------------------------------------------------------------------
"""Reads the charge and code pairs a conversion deck wrote and prints the
worst residual from their least-squares line (fit_lsb)."""

import os
import sys

import numpy as np


def read_pairs(path):
    charges, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'charge code', got {text!r}")
            charges.append(float(fields[0]))
            codes.append(float(fields[1]))
    return np.array(charges), np.array(codes)


def fit_residual(charges, codes):
    """Worst absolute residual and the slope (codes a pC) of the least-squares line."""
    charges = np.asarray(charges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if charges.size != codes.size or charges.size < 3:
        raise ValueError("a fit needs at least three charge and code pairs")
    if np.ptp(charges) == 0:
        raise ValueError("the charges must differ")
    slope, offset = np.polyfit(charges, codes, 1)
    residual = codes - (slope * charges + offset)
    return float(np.max(np.abs(residual))), float(slope)


def main(argv):
    if len(argv) != 3:
        print("usage: fit_codes.py FILE EXPECTED_PAIRS", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    expected = int(argv[2])
    charges, codes = read_pairs(path)

    # A conversion that raised no valid writes no line, and must fail the row.
    if charges.size != expected:
        print(f"fit_codes: {charges.size} conversions in {path}, expected {expected}", file=sys.stderr)
        return 1

    worst, slope = fit_residual(charges, codes)
    print(f"fit_lsb = {worst:.4f}")
    print(f"slope_codes_per_pc = {slope:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
