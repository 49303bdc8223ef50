"""Datasheet plots, from the run folders of signoff run and the drawn tia."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
HOT_CORNERS = ["tt_temp_105", "ss_hot_temp_105", "ff_hot_temp_105"]
RUN = Path("build/signoff/baklava_rx/spec")
SUPPLY_RUN = Path("build/signoff/supply/spec")
FIGURE_SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_columns(path):
    """Columns of a wrdata file with vector names, keyed by name."""
    if not path.is_file():
        raise PlotError(f"{path}: missing, run signoff run first")
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return dict(zip(names, data.T))


def finish(figure, path, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def transimpedance(run, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        columns = read_columns(run / "tia_ac" / corner / "tia_ac.dat")
        axes.semilogx(columns["frequency"], columns["z"], label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)", ylim=(50, 90))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "transimpedance.png", "Transimpedance, pd to out, tia extracted (tia_ac)")


def loop_gain(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        columns = read_columns(run / "tia_loop" / corner / "tia_loop.dat")
        gain.semilogx(columns["frequency"], columns["loop_db"], label=corner)
        phase.semilogx(columns["frequency"], columns["loop_deg"], label=corner)
    gain.axhline(0, color="black", linewidth=0.5)
    gain.set(ylabel="loop gain (dB)", ylim=(-40, 70))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    finish(figure, out / "loop_gain.png", "Loop gain, Tian's method, tia extracted (tia_loop)")


def noise_density(run, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in HOT_CORNERS:
        columns = read_columns(run / "tia_noise" / corner / "tia_noise.dat")
        axes.loglog(columns["frequency"], columns["inoise_spectrum"] * 1e12, label=corner.replace("_temp_", ", ") + " C")
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "noise_density.png", "Input-referred noise density at the preamp output, .noise (tia_noise)")


def calibration(run, out):
    columns = read_columns(run / "channel" / "tt" / "calibration.dat")
    time_us = columns["time"] * 1e6
    supply = columns["v(en)"].max()
    figure, (code, flags) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    code.plot(time_us, columns["v(trim_readout)"], drawstyle="steps-post")
    code.set(ylabel="trim code", ylim=(-1, 64), yticks=[0, 16, 32, 48, 63])
    flags.plot(time_us, columns["v(en)"] / supply, label="en")
    flags.plot(time_us, columns["v(done)"] / supply, label="done")
    flags.set(xlabel="time (us)", ylabel="level", xlim=(0, 1.5))
    flags.legend(fontsize=8, loc="center right")
    for axes in (code, flags):
        axes.grid(True, alpha=0.3)
    finish(figure, out / "calibration.png", "Calibration at tt, whole channel co-simulated (channel)")


def calibration_yield(run, out, limit_ua=0.25):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bins = np.linspace(-0.4, 0.4, 41)
    for corner in CORNERS:
        path = run / "model" / corner / "calibration_residuals.csv"
        if not path.is_file():
            raise PlotError(f"{path}: missing, run signoff run first")
        residuals = np.loadtxt(path, delimiter=",", skiprows=1, usecols=2, ndmin=1)
        axes.hist(residuals, bins=bins, histtype="step", label=f"{corner} ({residuals.size} draws)")
    for edge in (-limit_ua, limit_ua):
        axes.axvline(edge, color="black", linewidth=0.8, linestyle="--")
    axes.set(xlabel="residual offset after calibration (uA)", ylabel="draws")
    axes.legend(fontsize=8)
    finish(figure, out / "yield.png", "Calibration yield record of the model (model)")


def supply_rejection(run, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        columns = read_columns(run / "supply_rejection" / corner / "supply_rejection.dat")
        axes.loglog(columns["frequency"], columns["rejection"], label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred shift (uA/V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "supply_rejection.png", "Supply to decision, referred to pd, tia extracted (supply_rejection)")


def layout(gds, out):
    import klayout.lay as lay

    if not gds.is_file():
        raise PlotError(f"{gds}: missing, run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not layers.is_file():
        raise PlotError(f"{layers}: missing")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "tia_layout.png"), 900, 700)


PLOTS = {
    "transimpedance": transimpedance,
    "loop_gain": loop_gain,
    "noise_density": noise_density,
    "calibration": calibration,
    "yield": calibration_yield,
    "supply_rejection": supply_rejection,
}
RUNS = {"supply_rejection": SUPPLY_RUN}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("plots", nargs="*", default=[*PLOTS, "layout"])
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.plots:
            if name == "layout":
                layout(Path("build/gds/tia.gds"), out)
            elif name in PLOTS:
                PLOTS[name](RUNS.get(name, RUN), out)
            else:
                raise PlotError(f"unknown plot {name}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
