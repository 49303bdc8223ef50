import os
from pathlib import Path

CORNERS = {
    "tt": ("tt", "nom", "typical", 27.0, 1.8),
    "ss_cold": ("ss", "high", "high", -40.0, 1.62),
    "ss_hot": ("ss", "high", "high", 105.0, 1.62),
    "ff_cold": ("ff", "low", "low", -40.0, 1.98),
    "ff_hot": ("ff", "low", "low", 105.0, 1.98),
}

# crossings of the ranges that the sign-off corners leave out
CROSSINGS = {
    "ss_cold_res_low": ("ss", "low", "low", -40.0, 1.62),
    "ff_hot_vdd_low": ("ff", "low", "low", 105.0, 1.62),
    "sf_cold": ("sf", "high", "high", -40.0, 1.62),
    "sf_cold_res_nom": ("sf", "nom", "typical", -40.0, 1.62),
    "fs_hot": ("fs", "low", "low", 105.0, 1.98),
    "fs_hot_vdd_low": ("fs", "low", "low", 105.0, 1.62),
    "sf_cold_vdd_high": ("sf", "low", "low", -40.0, 1.98),
    "fs_cold": ("fs", "high", "high", -40.0, 1.62),
    "tt_cold": ("tt", "nom", "typical", -40.0, 1.8),
    "tt_hot": ("tt", "nom", "typical", 105.0, 1.8),
}


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.exists():
        raise RuntimeError(f"no {path} under {root}")
    return path


def combined_models():
    return kit_path("libs.tech", "combined")


def header(corner="tt", seed=None):
    """SPICE lines that load the kit's device models at one corner, with mismatch drawn from seed."""
    corners = {**CORNERS, **CROSSINGS}
    if corner not in corners:
        raise ValueError(f"unknown corner {corner}")
    process, rescap, rescap_file, temp, vdd = corners[corner]
    models = combined_models()
    continuous = models / "continuous"
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1"
        " mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{rescap}.spice",
        f".include {continuous}/parameters_cap_{rescap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/res_{rescap_file}__cap_{rescap_file}.spice",
        f".include {models}/rescap/res_{rescap_file}__cap_{rescap_file}__lin.spice",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def standard_cells():
    return kit_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def fixed_width_resistors():
    return kit_path("libs.tech", "combined", "rescap", "sky130_fd_pr__model__res.model.spice")


if __name__ == "__main__":
    import sys

    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m baklava_rx.kit CORNER [SEED]")
    sys.stdout.write(header(*sys.argv[1:]))
    sys.stdout.write(f".include {fixed_width_resistors()}\n")
    sys.stdout.write(f".include {standard_cells()}\n")
