"""Detection delay of the channel, from the waveforms that the channel bench writes.

The delay of a pulse runs from its leading edge (half its height on the photodiode
current) to the first rising edge of the comparator decision after it, and before
the next pulse. The worst pulse is printed.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM_FILE = "detection.dat"


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Time, photodiode current and decision from a file of ngspice's wrdata with vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")

    names = lines[0].split()
    if len(names) != 3 or names[0] != "time":
        raise WaveformError(f"{path}: header must name time, the photodiode current and the decision, not {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != 3 or not all(np.isfinite(values)):
            raise WaveformError(f"{path}, line {number}: expected three finite values, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    time, current, decision = data.T
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, current, decision


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, interpolated between samples."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_edges(time, current):
    """Leading edges of the photodiode pulses, either polarity, at half the pulse height."""
    deviation = current - current[0]
    peak = deviation[np.argmax(np.abs(deviation))]
    if peak == 0:
        raise WaveformError("the photodiode current has no pulse")
    return rising_crossings(time, deviation / peak, 0.5)


def decision_edges(time, decision):
    """Rising edges of the decision at half its swing."""
    low, high = decision.min(), decision.max()
    if high - low <= 0:
        raise WaveformError("the decision never switches")
    return rising_crossings(time, decision, (low + high) / 2)


def detection_delays(time, current, decision):
    """Delay from each pulse's leading edge to the decision that it causes."""
    pulses = pulse_edges(time, current)
    decisions = decision_edges(time, decision)
    delays = []
    for number, edge in enumerate(pulses):
        window_end = pulses[number + 1] if number + 1 < len(pulses) else np.inf
        caused = decisions[(decisions > edge) & (decisions < window_end)]
        if caused.size == 0:
            raise WaveformError(f"the pulse at {edge * 1e9:.2f} ns causes no decision")
        delays.append(caused[0] - edge)
    return np.array(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{WAVEFORM_FILE})")
    args = parser.parse_args(argv)

    path = args.waveforms
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("detection: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder, WAVEFORM_FILE)

    try:
        delays = detection_delays(*read_waveforms(path))
    except WaveformError as error:
        print(f"detection: {error}", file=sys.stderr)
        return 1

    print(f"detection_pulses = {len(delays)}")
    print(f"detection_delay_ns = {delays.max() * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
