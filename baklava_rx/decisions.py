"""Decisions of a clocked run compared with a reference run of the same deck.

Each run writes the clock, the comparator decision and the trim code read-out at
every time point. A decision is read 40 ns after each rising clock edge, where
the SR latch holds it, and the trim code at the last point. Two runs agree when
every decision, the final trim code and the printed figures that count
decisions are equal.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

DECISION_FILE = "decisions.dat"
HOLD_TIME = 40e-9
# printed figures that are set by decisions, including the offset bench's
# search, whose levels follow det
COUNTED = ("trim_code", "misses", "function_ok", "det_held", "search_ok", "trip_ua", "residual_offset_ua")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class DecisionError(Exception):
    pass


def read_decisions(path):
    """Decisions at each rising clock edge and the final trim code."""
    path = Path(path)
    if not path.is_file():
        raise DecisionError(f"{path}: no decision file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(clk)", "v(xdut.dec)", "v(trim_readout)"]:
        raise DecisionError(f"{path}: header must name time, v(clk), v(xdut.dec) and v(trim_readout)")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DecisionError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2:
        raise DecisionError(f"{path}: no waveform")
    time, clock, decision, trim = data.T
    if np.any(np.diff(time) <= 0):
        raise DecisionError(f"{path}: time does not increase")

    supply = clock.max()
    if supply < 1.0:
        raise DecisionError(f"{path}: the clock never rises")
    half = supply / 2
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    edges = [time[k] + (half - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k]) for k in rising]
    held = [edge + HOLD_TIME for edge in edges if edge + HOLD_TIME <= time[-1]]
    if not held:
        raise DecisionError(f"{path}: no strobe")
    decisions = [int(value > half) for value in np.interp(held, time, decision)]
    return decisions, int(round(trim[-1]))


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise DecisionError(f"{path}: no log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if "run_time_s" not in figures:
        raise DecisionError(f"{path}: the run did not finish")
    return figures


def compare(bounded_folder, reference_folder):
    """Differences between two runs, as a list of lines; empty when every decision agrees."""
    bounded, bounded_trim = read_decisions(Path(bounded_folder, DECISION_FILE))
    reference, reference_trim = read_decisions(Path(reference_folder, DECISION_FILE))
    differences = []
    if len(bounded) != len(reference):
        differences.append(f"{len(bounded)} strobes against {len(reference)}")
    for number, (ours, theirs) in enumerate(zip(bounded, reference), start=1):
        if ours != theirs:
            differences.append(f"strobe {number}: {ours} against {theirs}")
    if bounded_trim != reference_trim:
        differences.append(f"final trim code {bounded_trim} against {reference_trim}")

    ours = read_figures(Path(bounded_folder, "run.log"))
    theirs = read_figures(Path(reference_folder, "run.log"))
    for name in COUNTED:
        if ours.get(name) != theirs.get(name):
            differences.append(f"{name} {ours.get(name)} against {theirs.get(name)}")
    return differences, len(bounded)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--benches", default="channel offset", help="bench names, separated by spaces")
    args = parser.parse_args(argv)

    failed = False
    for corner in args.corners:
        for bench in args.benches.split():
            bounded = Path(args.folder, f"{bench}_{corner}_bounded")
            reference = Path(args.folder, f"{bench}_{corner}_reference")
            try:
                differences, strobes = compare(bounded, reference)
                times = [read_figures(Path(run, "run.log"))["run_time_s"] for run in (bounded, reference)]
            except DecisionError as error:
                print(f"{bench}_{corner}: {error}")
                failed = True
                continue
            verdict = "equal" if not differences else "differ"
            print(f"{bench}_{corner}: strobes = {strobes} decisions_{verdict} bounded_s = {times[0]} "
                  f"reference_s = {times[1]}")
            for line in differences:
                print(f"  {line}")
            failed |= bool(differences)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
