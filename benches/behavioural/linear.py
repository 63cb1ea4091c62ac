#!/usr/bin/env python3
"""Phase-step response of the linear loop model at ratio 16, for comparison with the loop runs."""

import argparse

import numpy as np
from scipy import signal

ICP = 21e-6
R = 8.5e3
C1 = 52e-12
C2 = 2.7e-12
N = 16
STEP_PS = 100
SETTLE_PS = 20


def response(kvco_hz, icp=ICP):
    gain = icp / (2 * np.pi) * 2 * np.pi * kvco_hz / N
    series = C1 * C2 / (C1 + C2)
    num = np.array([gain * R * C1, gain])
    den = np.array([(C1 + C2) * R * series, C1 + C2, 0, 0])
    t = np.linspace(0, 400e-9, 40001)
    t, error = signal.step(signal.TransferFunction(den, np.polyadd(den, num)), T=t)
    error = STEP_PS * error

    outside = np.nonzero(np.abs(error) >= SETTLE_PS)[0]
    w = 2 * np.pi * np.logspace(5, 9, 4000)
    loop = np.polyval(num, 1j * w) / np.polyval(den, 1j * w)
    closed = np.abs(loop / (1 + loop))
    return {
        "settle_ns": t[outside[-1] + 1] * 1e9,
        "error_ps": {ns: float(np.interp(ns * 1e-9, t, error)) for ns in (40, 80, 120, 160, 360)},
        "bandwidth_mhz": w[np.argmin(np.abs(closed - 1 / np.sqrt(2)))] / (2 * np.pi) / 1e6,
        "peaking_db": 20 * np.log10(closed.max()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kvco_ghz_per_v", type=float, nargs="+")
    args = parser.parse_args()
    for kvco in args.kvco_ghz_per_v:
        result = response(kvco * 1e9)
        errors = ", ".join(f"{ns} ns {value:.1f} ps" for ns, value in result["error_ps"].items())
        print(f"Kvco {kvco} GHz/V: settles in {result['settle_ns']:.1f} ns, {errors}, "
              f"bandwidth {result['bandwidth_mhz']:.2f} MHz, peaking {result['peaking_db']:.2f} dB")


if __name__ == "__main__":
    main()
