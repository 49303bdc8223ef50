import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model

ROOT = Path(__file__).resolve().parent.parent
STEP_GRID = ROOT / "benches" / "step_grid.inc"
SEEDS = (11, 12)
COPIES = 4
COPIES_COMPARATOR = 6
STATE_TIME = 50e-9
DRAWS = 500
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURE = re.compile(r"^(error|.*\berror:|.*singular matrix|.*timestep too small|.*no convergence)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)} (run under signoff sim or signoff run)")
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    work.mkdir(parents=True, exist_ok=True)
    return work, header, netlist, os.environ["SIGNOFF_CORNER"]


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and drawn from seed."""
    switch = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.MULTILINE)
    option = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise BenchError("the header does not hold exactly one '.param MC_MM_SWITCH=0'")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    if option.search(text):
        return option.sub(f".option seed={seed}", text)
    return text + f".option seed={seed}\n"


def mz_device():
    """Instance parameters of Mz as the schematic gives them."""
    for line in (ROOT / "circuits" / "tia.spice").read_text().splitlines():
        if line.startswith("xmz "):
            words = line.split("$")[0].split()
            return " ".join(words[5:])
    raise BenchError("circuits/tia.spice has no xmz line")


# decks

CHANNEL = """\
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs, trim code 32
vclk clk 0 0
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 0

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel
"""


def holds(nodes):
    """Sources that hold nodes at their operating point once switched in, one resistor each."""
    lines = ["", "* node holds", "* A top-level element on xdut.xtia.n1 joins the flattened inner net."]
    for name, node in nodes.items():
        lines.append(f"rhold_{name} {node} hold_{name} 1e12")
        lines.append(f"vhold_{name} hold_{name} 0 dc 0 ac 0")
    return "\n".join(lines) + "\n"


def apply_holds(nodes):
    lines = ["op"]
    for name, node in nodes.items():
        lines.append(f"let dc_{name} = v({node})")
    for name in nodes:
        lines.append(f"alter vhold_{name} dc = dc_{name}")
        lines.append(f"alter rhold_{name} resistance = 1e-3")
    return lines


def drive_each(nodes, label, sweep="ac dec 2 10k 100meg"):
    """One ac run for each held node driven alone, the hold currents written to a file."""
    lines = []
    for name in nodes:
        lines.append(f"alter vhold_{name} acmag=1")
        lines.append(sweep)
        currents = " ".join(f"i(vhold_{other})" for other in nodes)
        lines.append(f"wrdata {label}_{name}.txt {currents}")
        lines.append(f"alter vhold_{name} acmag=0")
    return lines


AMPLIFIER_NODES = {"pd": "pd", "n1": "xdut.xtia.n1", "cc": "xdut.xtia.cc", "out": "xdut.out"}
NETWORK_NODES = {"pd": "pd", "out": "xdut.out"}


def amplifier_deck():
    control = apply_holds(AMPLIFIER_NODES) + [
        "let zero_tap = v(xdut.zero)",
        "echo \"vzero = $&zero_tap\"",
        "echo \"vpd = $&dc_pd\"",
        "echo \"vn1 = $&dc_n1\"",
        "echo \"vout = $&dc_out\"",
    ] + drive_each(AMPLIFIER_NODES, "amplifier")
    return CHANNEL + holds(AMPLIFIER_NODES), control


def network_deck():
    control = apply_holds(NETWORK_NODES) + drive_each(NETWORK_NODES, "network") + [
        "alter vhold_out acmag=1",
        "ac lin 1 10k 10k",
        "let preamp_gain = mag(v(xdut.outp) - v(xdut.outn))",
        "echo \"preamp_gain = $&preamp_gain\"",
    ]
    return CHANNEL + holds(NETWORK_NODES), control


def replica_deck():
    body = CHANNEL + f"""
* mz equation device
* A device of Mz's size sees the gate drive that the replica stack gives Mz,
* v(n1) - v(rg), less an offset stepped around it, with its drain on its source.
esource mzs 0 xdut.xtia.n1 0 1
egate mzg_replica 0 xdut.xtia.rg 0 1
vstep mzg mzg_replica dc 0
vdrain mzd mzs dc 0
xmzt mzd mzg mzs mzs sky130_fd_pr__pfet_01v8_lvt {mz_device()}
"""
    control = [
        "op",
        "let gate_drive = v(xdut.xtia.n1) - v(xdut.xtia.rg)",
        "let replica_error = v(xdut.xtia.n1) - v(xdut.xtia.rs)",
        "echo \"gate_drive = $&gate_drive\"",
        "echo \"replica_error = $&replica_error\"",
    ]
    for index, step in enumerate((-0.04, 0.0, 0.04)):
        control += [
            f"alter vstep dc = {step}",
            "op",
            "let conductance = @m.xmzt.msky130_fd_pr__pfet_01v8_lvt[gds]",
            "let drive = v(mzs) - v(mzg)",
            f"echo \"mz_conductance_{index} = $&conductance\"",
            f"echo \"mz_drive_{index} = $&drive\"",
        ]
    return body, control


def closed_loop_deck():
    body = CHANNEL + "\n* photocurrent\nipd pd 0 dc 0 ac 1\n"
    control = [
        "ac dec 50 10k 1g",
        "let z = vdb(xdut.out)",
        "meas ac transimpedance_dbohm find z at=10k",
        "let edge = transimpedance_dbohm - 3",
        "meas ac bandwidth_hz when z=edge fall=last",
        "echo \"transistor_transimpedance_dbohm = $&transimpedance_dbohm\"",
        "echo \"transistor_bandwidth_hz = $&bandwidth_hz\"",
        "op",
        "let dark = @bdark[i]",
        "echo \"dark_current = $&dark\"",
    ]
    return body, control


def noise_deck():
    body = CHANNEL + "\n* photocurrent\nipd pd 0 dc 0 ac 1\n"
    control = [
        "noise v(xdut.outp, xdut.outn) ipd dec 20 1k 1g 1",
        "let output_noise = onoise_total",
        "echo \"decision_output_noise = $&output_noise\"",
    ]
    return body, control


def bias_copy(k):
    """A bias block of its own for copy k, fed from its own reference."""
    return [
        f"iref_{k} vdd iref_{k} 10u",
        f"rref_{k} vdd iref_{k} 100meg",
        f"xbias_{k} iref_{k} ib_tia_{k} ib_dac_{k} ib_pre_{k} ib_ref_{k} vdd 0 ib_dump_{k} bias",
    ]


DAC_STATES = ["off"] + [f"bit{bit}" for bit in range(model.TRIM_BITS)] + ["half"]


def blocks_deck(copies=COPIES):
    """Copies of bias, ref_string, trim_dac and tia, each with its own mismatch draw."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "",
        "* trim inputs",
        f"* One state each {STATE_TIME * 1e9:g} ns: all steered to the dump, one bit each, the half cell.",
    ]
    for index, name in enumerate([f"t{bit}" for bit in range(model.TRIM_BITS)] + ["half"]):
        rise = (index + 1) * STATE_TIME
        fall = rise + STATE_TIME
        on = f"pwl(0 0 {rise:.4e} 0 {rise + 1e-9:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall + 1e-9:.4e} 0)"
        off = f"pwl(0 {{vdd}} {rise:.4e} {{vdd}} {rise + 1e-9:.4e} 0 {fall:.4e} 0 {fall + 1e-9:.4e} {{vdd}})"
        lines.append(f"v{name} {name} 0 {on}")
        lines.append(f"v{name}b {name}b 0 {off}")
    for k in range(copies):
        lines += [
            "",
            f"* copy {k}",
            *bias_copy(k),
            f"xref_{k} zero_{k} threshold_{k} ib_ref_{k} vdd 0 ref_string",
            f"xdac_{k} dac_{k} t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib_dac_{k} zero_{k} ib_dump_{k} dump_{k} dump_{k} vdd 0 trim_dac",
            f"vmeter_{k} dac_{k} held_{k} dc 0",
            f"efollow_{k} held_{k} 0 zero_{k} 0 1",
            f"xtia_{k} pd_{k} zero_{k} out_{k} out_{k} ib_tia_{k} vdd 0 tia",
            f"rload_pre_{k} ib_pre_{k} 0 50k",
        ]
    control = [f"tran 1n {len(DAC_STATES) * STATE_TIME:.4e}"]
    for k in range(copies):
        control += [
            f"let amplifier_offset = v(out_{k})[0] - v(zero_{k})[0]",
            f"let tap_step = v(threshold_{k})[0] - v(zero_{k})[0]",
            f"echo \"amplifier_offset_{k} = $&amplifier_offset\"",
            f"echo \"tap_step_{k} = $&tap_step\"",
        ]
    for index, state in enumerate(DAC_STATES):
        sample = (index + 1) * STATE_TIME - 5e-9
        for k in range(copies):
            name = f"dac_{state}_{k}"
            control += [f"meas tran {name} find i(vmeter_{k}) at={sample:.4e}", f"echo \"{name} = $&{name}\""]
    return "\n".join(lines) + "\n", control


def dac_currents(figures, copies):
    """Fixed source, bit and half-cell currents of each copy from the stepped states."""
    current = np.array([[figures[f"dac_{state}_{k}"] for k in range(copies)] for state in DAC_STATES])
    source = current[0]
    steered = source - current[1:]
    return source, steered[:model.TRIM_BITS], steered[model.TRIM_BITS]


SEARCH_STEPS = 8
SEARCH_SPAN = 12.8e-3


def comparator_deck(zero, copies=COPIES_COMPARATOR):
    """Copies of preamp and latch, each with its own bias, whose trips a search finds one strobe at a time.

    Each step is a transient from the operating point with one rising clk edge, and
    each copy's input then moves by half the last step towards its trip.
    """
    lines = [
        "vsupply vdd 0 {vdd}",
        "",
        "* zero tap level from the amplifier's operating point",
        f"vzero zero_source 0 dc {zero:.6f}",
        "rzero zero_source zero 1k",
        "czero zero 0 20p",
        "",
        "* one strobe",
        "vclk clk_source 0 pulse(0 {vdd} 19.5n 1n 1n 100n 200n)",
        "rclk clk_source clk 50",
        "",
        "* the step grid's first window opens at this strobe",
        ".param start_delay=-30n",
        *STEP_GRID.read_text().splitlines(),
    ]
    for k in range(copies):
        lines += [
            "",
            f"* copy {k}",
            *bias_copy(k),
            f"rload_tia_{k} ib_tia_{k} 0 50k",
            f"rload_dac_{k} ib_dac_{k} 0 50k",
            f"rload_ref_{k} vdd ib_ref_{k} 50k",
            f"rload_dump_{k} ib_dump_{k} 0 50k",
            f"vin_{k} inp_{k} zero dc 0",
            f"xpre_{k} inp_{k} zero outp_{k} outn_{k} ib_pre_{k} vdd 0 preamp",
            f"xlatch_{k} outp_{k} outn_{k} clk dec_{k} vdd 0 latch",
        ]
    control = [f"set step = {SEARCH_SPAN / 2:.6e}"]
    control += [f"set level_{k} = 0" for k in range(copies)]
    control += [f"repeat {SEARCH_STEPS}"]
    control += [f"alter vin_{k} dc = $level_{k}" for k in range(copies)]
    control += ["tran 0.2n 60n", "let half_supply = v(vdd)[0] / 2", "let change = $step"]
    for k in range(copies):
        control += [
            f"let decision = v(dec_{k})",
            "let last = decision[length(decision) - 1]",
            f"let level = $level_{k}",
            "if last > half_supply",
            "let level = level - change",
            "else",
            "let level = level + change",
            "end",
            f"set level_{k} = \"$&level\"",
        ]
    control += ["let change = change / 2", "set step = \"$&change\"", "end"]
    for k in range(copies):
        control += [f"echo \"comparator_trip_{k} = $level_{k}\""]
    return "\n".join(lines) + "\n", control


# running

def deck_text(title, header, netlist, body, control):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'rx_channel.spice'}",
        ".option num_threads=1",
        "",
        body,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def check_log(name, lines, returncode):
    failures = [line for line in lines if FAILURE.match(line.strip())]
    if returncode != 0 or failures:
        detail = failures[0].strip() if failures else f"exit {returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail})")


def figures_of(name, lines, expected=()):
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable figure line '{line.strip()}'") from None
    for key in expected:
        if key not in figures:
            raise BenchError(f"{name}: no figure {key}")
        if not math.isfinite(figures[key]):
            raise BenchError(f"{name}: figure {key} is not a number")
    return figures


def run(work, name, text, expected=()):
    """Runs one deck with ngspice in work and returns the figures that it echoes."""
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    try:
        check_log(name, lines, result.returncode)
        return figures_of(name, lines, expected)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from None


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape[1]} columns, {columns} expected, or a value that is not a number")
    return table


def admittance(work, label, nodes):
    """Y[i][j](f): current into the network at node i for 1 V at node j, from the hold currents."""
    names = list(nodes)
    result = {}
    for j in names:
        table = read_table(work / f"{label}_{j}.txt", 3 * len(names))
        frequency = table[:, 0]
        for index, i in enumerate(names):
            current = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
            result[i, j] = -current
    return frequency, result


def pick(frequency, values, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 0.05:
        raise BenchError(f"no point near {target:g} Hz")
    return frequency[index], values[index]


# parameters

LOW = 1e4
MID = 10 ** 7.5


def mirror_pole(ratio, frequency):
    """Pole of gm1 (1 + s/2p) / (1 + s/p) that gives the phase of ratio at frequency."""
    lag = -ratio.imag
    if not 0 < lag < 0.25:
        raise BenchError(f"input pair transconductance lags by {lag:.3f}, outside the mirror pole's reach")
    x = (0.5 - math.sqrt(0.25 - 4 * lag * lag)) / (2 * lag)
    return frequency / x


def network_parameters(work):
    frequency, y = admittance(work, "network", NETWORK_NODES)
    _, low = pick(frequency, y["pd", "out"], LOW)
    mid_f, mid = pick(frequency, y["pd", "out"], MID)
    _, low_in = pick(frequency, y["pd", "pd"], LOW)
    _, mid_in = pick(frequency, y["pd", "pd"], MID)
    omega = 2 * math.pi * mid_f
    rf = -1 / low.real
    cf = -mid.imag / omega
    cin = (mid_in.imag + mid.imag) / omega
    gin = low_in.real + low.real
    return model.Network(rf=rf, cf=cf, cin=cin, gin=gin)


def amplifier_parameters(work, network):
    frequency, y = admittance(work, "amplifier", AMPLIFIER_NODES)
    low = {key: pick(frequency, values, LOW)[1] for key, values in y.items()}
    mid_f = pick(frequency, y["pd", "pd"], MID)[0]
    mid = {key: pick(frequency, values, MID)[1] for key, values in y.items()}
    omega = 2 * math.pi * mid_f
    gm1 = -low["n1", "pd"].real
    cgd6 = -mid["n1", "out"].imag / omega
    cz = -mid["n1", "cc"].imag / omega
    cc = -mid["cc", "out"].imag / omega
    rz = -1 / low["n1", "cc"].real if low["n1", "cc"].real < 0 else math.inf
    amplifier = model.Amplifier(
        gm1=gm1,
        mirror_pole_hz=mirror_pole(-mid["n1", "pd"] / gm1, mid_f),
        g1=low["n1", "n1"].real + low["n1", "cc"].real,
        c1=mid["n1", "n1"].imag / omega - cgd6 - cz,
        gm6=low["out", "n1"].real,
        g2=low["out", "out"].real - 1 / network.rf,
        c2=mid["out", "out"].imag / omega - cc - cgd6 - network.cf,
        cc=cc,
        cx=mid["cc", "cc"].imag / omega - cc - cz,
        cgd6=cgd6,
        cm6=-mid["out", "n1"].imag / omega,
        cz=cz,
    )
    return amplifier, rz


def nulling_parameters(figures):
    drive = np.array([figures[f"mz_drive_{index}"] for index in range(3)])
    conductance = np.array([figures[f"mz_conductance_{index}"] for index in range(3)])
    beta, intercept = np.polyfit(drive, conductance, 1)
    if beta <= 0:
        raise BenchError("the conductance of the Mz device does not rise with its gate drive")
    return model.Nulling(beta=beta, vth=-intercept / beta, gate_drive=figures["gate_drive"])


def spread(samples, scale=1.0):
    return model.Spread.of(np.asarray(samples, float) * scale)


def main():
    work, header, netlist, corner = environment()
    text = header.read_text()

    def simulate(name, deck, expected=(), deck_header=header):
        body, control = deck
        return run(work, name, deck_text(f"model {name} at {corner}", deck_header, netlist, body, control), expected)

    # nominal blocks
    operating = simulate("amplifier", amplifier_deck(), ("vpd", "vn1", "vout", "vzero"))
    network_figures = simulate("network", network_deck(), ("preamp_gain",))
    replica = simulate("replica", replica_deck(), ["gate_drive", "replica_error"]
                       + [f"mz_{kind}_{index}" for kind in ("conductance", "drive") for index in range(3)])
    transistor = simulate("closed_loop", closed_loop_deck(),
                          ("transistor_transimpedance_dbohm", "transistor_bandwidth_hz", "dark_current"))
    noise = simulate("noise", noise_deck(), ("decision_output_noise",))

    # mismatch copies
    samples = {}
    for seed in SEEDS:
        seeded = work / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(text, seed))
        names = [f"{kind}_{k}" for kind in ("amplifier_offset", "tap_step") for k in range(COPIES)]
        names += [f"dac_{state}_{k}" for state in DAC_STATES for k in range(COPIES)]
        figures = simulate(f"blocks_seed{seed}", blocks_deck(), names, seeded)
        source, bits, half = dac_currents(figures, COPIES)
        for key, values in (("source", source), ("half", half), *((f"bit{b}", bits[b]) for b in range(model.TRIM_BITS))):
            samples.setdefault(key, []).extend(values)
        for kind in ("amplifier_offset", "tap_step"):
            samples.setdefault(kind, []).extend(figures[f"{kind}_{k}"] for k in range(COPIES))
        names = [f"comparator_trip_{k}" for k in range(COPIES_COMPARATOR)]
        figures = simulate(f"comparator_seed{seed}", comparator_deck(operating["vzero"]), names, seeded)
        trips = [figures[name] for name in names]
        if max(abs(value) for value in trips) >= SEARCH_SPAN * (1 - 0.5**SEARCH_STEPS):
            raise BenchError(f"a comparator trip at seed {seed} lies at the end of the search span")
        samples.setdefault("comparator_trip", []).extend(trips)

    samples = {key: np.asarray(values, float) for key, values in samples.items()}

    # bandwidth
    network = network_parameters(work)
    amplifier, rz_transistor = amplifier_parameters(work, network)
    nulling = nulling_parameters(replica)
    rz = nulling.resistance()
    bandwidth = model.model_bandwidth_hz(amplifier, network, rz)
    measured = transistor["transistor_bandwidth_hz"]
    error = 100 * abs(bandwidth - measured) / measured

    # calibration yield
    gain = network_figures["preamp_gain"]
    unit = sum(np.asarray(samples[f"bit{b}"]) for b in range(model.TRIM_BITS)) / (2**model.TRIM_BITS - 1)
    channel = model.Channel(
        unit=spread(unit),
        bits=[spread(samples[f"bit{b}"] / unit) for b in range(model.TRIM_BITS)],
        half=spread(samples["half"] / unit),
        source=spread(samples["source"] / unit),
        step=spread(samples["tap_step"], 1 / network.rf),
        amplifier_offset=spread(samples["amplifier_offset"], 1 / network.rf),
        comparator_offset=spread(samples["comparator_trip"], -1 / network.rf),
        dark=transistor["dark_current"],
        decision_noise=noise["decision_output_noise"] / (gain * network.rf),
    )
    msb_step = (samples["bit5"] - sum(np.asarray(samples[f"bit{b}"]) for b in range(5))) / unit
    residuals, codes, share = model.calibration_record(channel, DRAWS, seed=1)
    with open(work / "calibration_residuals.csv", "w") as output:
        output.write("draw,code,residual_ua\n")
        for index, (code, value) in enumerate(zip(codes, residuals)):
            output.write(f"{index},{code},{value * 1e6:.5f}\n")

    figures = {
        "rf_kohm": network.rf / 1e3,
        "cf_pf": network.cf * 1e12,
        "cin_pf": network.cin * 1e12,
        "gm1_ms": amplifier.gm1 * 1e3,
        "gm6_ms": amplifier.gm6 * 1e3,
        "cc_pf": amplifier.cc * 1e12,
        "c2_pf": amplifier.c2 * 1e12,
        "gain_bandwidth_mhz": amplifier.gain_bandwidth_hz() / 1e6,
        "second_pole_mhz": amplifier.second_pole_hz() / 1e6,
        "mirror_pole_mhz": amplifier.mirror_pole_hz / 1e6,
        "mz_gate_drive_v": nulling.gate_drive,
        "mz_threshold_v": nulling.vth,
        "rz_model_kohm": rz / 1e3,
        "rz_transistor_kohm": rz_transistor / 1e3,
        "rz_gm6": rz * amplifier.gm6,
        "compensation_zero_mhz": model.compensation_zero_hz(amplifier, rz) / 1e6,
        "feedback_zero_mhz": network.feedback_zero_hz() / 1e6,
        "model_bandwidth_mhz": bandwidth / 1e6,
        "transistor_bandwidth_mhz": measured / 1e6,
        "bandwidth_error_pct": error,
        "preamp_gain": gain,
        "dac_unit_ua": channel.unit.mean * 1e6,
        "dac_unit_sigma_pct": 100 * channel.unit.sigma / channel.unit.mean,
        "dac_msb_step_sigma_ua": channel.unit.mean * float(np.std(msb_step, ddof=1)) * 1e6,
        "amplifier_offset_sigma_ua": channel.amplifier_offset.sigma * 1e6,
        "comparator_offset_sigma_ua": channel.comparator_offset.sigma * 1e6,
        "decision_noise_na": channel.decision_noise * 1e9,
        "residual_worst_ua": float(np.max(np.abs(residuals))) * 1e6,
        "calibration_yield_pct": share,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
