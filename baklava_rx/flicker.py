"""Decisions under flickering ambient light with the recalibration rule, from the model.

The channel is calibrated, then strobed every 100 ns, emitter-on and emitter-off strobes
alternating, with a 2 uA pulse at every emitter-on strobe. The ambient current is a steady part
with a sine of flicker on it. A calibration nulls the current at pd to within a residual drawn
evenly within half an LSB. The host recalibrates at a fixed interval, and at once after an
emitter-off strobe that decides 1, each calibration taking 13 strobes with the emitter off. Each
decision has Gaussian noise of the per-strobe decision noise.
"""

import argparse
import math
import sys

import numpy as np

from . import model

STROBE_PERIOD = 100e-9
CALIBRATION_STROBES = 13
PULSE = 2e-6
LSB = 0.2e-6
DECISION_NOISE = 71e-9


def ambient(time, steady, flicker, frequency):
    return steady + flicker * np.sin(2 * math.pi * frequency * time)


def record(interval, flicker, frequency, duration=20e-3, steady=5e-6, seed=1):
    """Counts of emitter-off strobes that decide 1, pulses missed, and calibrations."""
    rng = np.random.default_rng(seed)
    strobes = int(round(duration / STROBE_PERIOD))
    dark_ones = missed = calibrations = 0
    strobe = 0
    while strobe < strobes:
        # calibration in an emitter-off gap
        calibrations += 1
        done = strobe + CALIBRATION_STROBES
        nulled = ambient(done * STROBE_PERIOD, steady, flicker, frequency)
        residual = rng.uniform(-LSB / 2, LSB / 2)
        next_calibration = done + int(round(interval / STROBE_PERIOD))
        strobe = done
        while strobe < min(next_calibration, strobes):
            drift = ambient(strobe * STROBE_PERIOD, steady, flicker, frequency) - nulled
            emitter_on = (strobe - done) % 2 == 0
            current = drift + residual + (PULSE if emitter_on else 0.0)
            decision = current + rng.normal(0.0, DECISION_NOISE) > model.THRESHOLD
            strobe += 1
            if emitter_on:
                missed += not decision
            elif decision:
                dark_ones += 1
                break
        strobe = max(strobe, done)
    return dark_ones, missed, calibrations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--duration", type=float, default=20e-3)
    args = parser.parse_args(argv)
    for frequency in (100.0, 120.0):
        for interval in (130e-6, 1e-3):
            dark_ones, missed, calibrations = record(interval, 1.5e-6, frequency, args.duration)
            name = f"flicker_{frequency:.0f}hz_{interval * 1e6:.0f}us"
            print(f"{name}: dark_ones = {dark_ones} missed_pulses = {missed} calibrations = {calibrations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
