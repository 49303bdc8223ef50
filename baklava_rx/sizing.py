import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit


@dataclass
class SquareLaw:
    """Id = k'/2 (W/L) Vov^2 (1 + lambda Vds), in saturation."""

    kprime: float
    vth: float
    lam: float

    def overdrive(self, w, l, current, vds=0.0):
        return math.sqrt(2 * current / (self.kprime * w / l * (1 + self.lam * vds)))

    def gm(self, w, l, current, vds=0.0):
        return 2 * current / self.overdrive(w, l, current, vds)

    def triode_resistance(self, w, l, overdrive):
        return 1 / (self.kprime * w / l * overdrive)


def fit(w, l, vgs, id_vgs, vds_sweep, id_vds, vds_of_vgs_sweep):
    """Square-law parameters from a saturated Id(Vgs) sweep and an Id(Vds) sweep.

    Vth and k' come from the tangent of sqrt(Id) at its steepest point, lambda from
    the slope of Id(Vds) over the upper half of the Vds sweep.
    """
    vgs = np.asarray(vgs, float)
    root = np.sqrt(np.abs(np.asarray(id_vgs, float)))
    vds_sweep = np.asarray(vds_sweep, float)
    id_vds = np.abs(np.asarray(id_vds, float))
    if len(vgs) < 5 or len(vgs) != len(root) or len(vds_sweep) < 4 or len(vds_sweep) != len(id_vds):
        raise ValueError("sweeps are too short or of unequal length")
    if not (np.all(np.isfinite(root)) and np.all(np.isfinite(id_vds))):
        raise ValueError("sweep holds a value that is not a number")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(vds_sweep) <= 0):
        raise ValueError("sweep voltages must rise")

    slope = np.gradient(root, vgs)
    k = int(np.argmax(slope))
    if slope[k] <= 0:
        raise ValueError("sqrt(Id) never rises with Vgs")
    vth = vgs[k] - root[k] / slope[k]

    upper = vds_sweep >= vds_sweep[len(vds_sweep) // 2]
    gradient, intercept = np.polyfit(vds_sweep[upper], id_vds[upper], 1)
    if intercept <= 0:
        raise ValueError("Id(Vds) does not extrapolate to a positive current")
    lam = gradient / intercept
    kprime = 2 * slope[k] ** 2 * l / w / (1 + lam * vds_of_vgs_sweep)
    return SquareLaw(kprime=kprime, vth=vth, lam=lam)


# TIA devices at their planned currents: name, kit device, w, l, current
TIA_DEVICES = [
    ("xm1a", "nfet_01v8", 80, 1, 30e-6),
    ("xm2a", "nfet_01v8", 80, 1, 30e-6),
    ("xm3", "pfet_01v8_lvt", 20, 1, 30e-6),
    ("xm4", "pfet_01v8_lvt", 20, 1, 30e-6),
    ("xm5", "nfet_01v8", 30, 1, 60e-6),
    ("xm6", "pfet_01v8_lvt", 140, 0.35, 200e-6),
    ("xm7", "nfet_01v8", 100, 1, 200e-6),
    ("xm6r", "pfet_01v8_lvt", 7, 0.35, 10e-6),
    ("xmzr", "pfet_01v8_lvt", 2, 0.35, 10e-6),
]

# the input pair is eight units of 10/1, so each unit carries an eighth
UNITS = {"xm1a": 8, "xm2a": 8}


def first_cut(nmos, pmos_short, gbw_hz=160e6, cc=0.6e-12, p2_hz=250e6, cl=0.9e-12):
    """First sizing of the op-amp and the replica stack from the square law."""
    gm1 = 2 * math.pi * gbw_hz * cc
    id1 = 30e-6
    w_over_l1 = gm1 ** 2 / (2 * nmos.kprime * id1)
    gm6 = 2 * math.pi * p2_hz * cl
    id6 = 200e-6
    w_over_l6 = gm6 ** 2 / (2 * pmos_short.kprime * id6)
    w_over_l4 = w_over_l6 * 30e-6 / id6
    id_replica = id6 / 20
    w_over_l_zr = 5.7
    vov_zr = math.sqrt(2 * id_replica / (pmos_short.kprime * w_over_l_zr))
    rz_target = 8 / gm6
    w_over_l_z = 1 / (pmos_short.kprime * vov_zr * rz_target)
    return {
        "gm1": gm1, "m1_w_over_l": w_over_l1,
        "gm6": gm6, "m6_w_over_l": w_over_l6, "m4_w_over_l": w_over_l4,
        "mzr_overdrive": vov_zr, "rz": rz_target, "mz_w_over_l": w_over_l_z,
    }


def _run(deck, workdir):
    path = Path(workdir) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=workdir, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def _columns(text, count):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == count + 1 and fields[0].isdigit():
            try:
                rows.append([float(x) for x in fields[1:]])
            except ValueError:
                continue
    if not rows:
        raise RuntimeError("ngspice printed no sweep")
    return np.array(rows)


def simulate_fit(device, w, l, corner="tt"):
    """Fit square-law parameters to ngspice sweeps of one kit device."""
    pmos = device.startswith("pfet")
    body = "vdd" if pmos else "0"
    source = "vdd" if pmos else "0"
    # saturated Id(Vgs) with the drain at the far rail, then Id(Vds) at a moderate overdrive
    deck = f"""square-law fit of {device}
{kit.header(corner)}
.option num_threads=1
vsupply vdd 0 1.8
vg g 0 {1.8 - 0.75 if pmos else 0.75}
vd d 0 {0.0 if pmos else 1.8}
xm d g {source} {body} sky130_fd_pr__{device} w={w} l={l}
.control
dc vg {1.8 if pmos else 0} {0.6 if pmos else 1.2} {-0.01 if pmos else 0.01}
print abs(v(g) - {1.8 if pmos else 0}) abs(i(vd)) > vgs.txt
dc vd {1.8 if pmos else 0} {0 if pmos else 1.8} {-0.02 if pmos else 0.02}
print abs(v(d) - {1.8 if pmos else 0}) abs(i(vd)) > vds.txt
.endc
.end
"""
    with tempfile.TemporaryDirectory() as workdir:
        _run(deck, workdir)
        vgs = _columns((Path(workdir) / "vgs.txt").read_text(), 3)
        vds = _columns((Path(workdir) / "vds.txt").read_text(), 3)
    return fit(w, l, vgs[:, 1], vgs[:, 2], vds[:, 1], vds[:, 2], 1.8)


def simulate_tia(corner="tt"):
    """Operating point of the TIA alone, closed through its feedback, at one corner."""
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    quantities = ["id", "gm", "vdsat"]
    prints = []
    for name, device, *_ in TIA_DEVICES:
        for quantity in quantities:
            prints.append(f"print @m.x1.{name}.msky130_fd_pr__{device}[{quantity}]")
    deck = f"""tia operating point
{kit.header(corner)}
.option num_threads=1
.include {circuits}/tia.spice
vsupply vdd 0 {{vdd}}
ibias vdd ib 10u
vzero zero 0 1.0
cpd pd 0 1.5p
x1 pd zero out out ib vdd 0 tia
.control
op
{chr(10).join(prints)}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as workdir:
        text = _run(deck, workdir)
    values = {}
    pattern = re.compile(r"@m\.x1\.(\w+)\.msky130_fd_pr__\w+\[(\w+)\]\s*=\s*(\S+)")
    for match in pattern.finditer(text):
        values[(match.group(1), match.group(2))] = abs(float(match.group(3)))
    missing = [(n, q) for n, *_ in TIA_DEVICES for q in quantities if (n, q) not in values]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {missing}")
    return values


def table(corner="tt"):
    laws = {}
    for name, device, w, l, current in TIA_DEVICES:
        if (device, l) not in laws:
            laws[(device, l)] = simulate_fit(device, 10, l, corner)
    simulated = simulate_tia(corner)
    lines = ["Square-law fits at " + corner + " (10 um wide device):", ""]
    lines.append(f"{'device':16} {'l':>5} {'kprime uA/V2':>13} {'vth V':>7} {'lambda 1/V':>11}")
    for (device, l), law in laws.items():
        lines.append(f"{device:16} {l:5g} {law.kprime * 1e6:13.1f} {law.vth:7.3f} {law.lam:11.3f}")
    lines += ["", "TIA devices, predicted by the square law / simulated:", ""]
    lines.append(f"{'device':6} {'w/l':>9} {'Id uA':>15} {'gm uS':>15} {'Vdsat mV':>15}")
    for name, device, w, l, current in TIA_DEVICES:
        law = laws[(device, l)]
        units = UNITS.get(name, 1)
        unit_w = w / units
        unit_current = current / units
        vov = law.overdrive(unit_w, l, unit_current)
        gm = law.gm(unit_w, l, unit_current)
        sim_id = simulated[(name, "id")]
        sim_gm = simulated[(name, "gm")]
        sim_vdsat = simulated[(name, "vdsat")]
        lines.append(
            f"{name:6} {unit_w:4g}/{l:<4g} {unit_current * 1e6:7.1f}/{sim_id * 1e6:<7.1f} "
            f"{gm * 1e6:7.0f}/{sim_gm * 1e6:<7.0f} {vov * 1e3:7.0f}/{sim_vdsat * 1e3:<7.0f}")
    nmos = laws[("nfet_01v8", 1)]
    pmos_short = laws[("pfet_01v8_lvt", 0.35)]
    cut = first_cut(nmos, pmos_short)
    lines += ["", "First cut from the square law:", ""]
    for key, value in cut.items():
        lines.append(f"{key:16} {value:.4g}")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    print(table(sys.argv[1] if len(sys.argv) > 1 else "tt"))
