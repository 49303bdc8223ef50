import json
import math
from pathlib import Path

import numpy as np
import pytest

from baklava_rx import model, model_bench

CASES = Path(__file__).resolve().parent / "cases"


def typical():
    """Elements of the amplifier and network near the tt figures of the model bench."""
    case = json.loads((CASES / "model_typical.json").read_text())
    return model.Amplifier(**case["amplifier"]), model.Network(**case["network"]), case["rz"]


# transimpedance

def test_single_pole_known_answer():
    # an ideal fast amplifier leaves Rf in parallel with Cf: f3dB = 1 / (2 pi Rf Cf)
    amplifier = model.Amplifier(gm1=1.0, mirror_pole_hz=1e15, g1=1e-6, c1=1e-18, gm6=1.0, g2=1e-6, c2=1e-18,
                                cc=1e-18, cx=0.0, cgd6=0.0)
    network = model.Network(rf=10e3, cf=1e-12, cin=1e-15)
    expected = 1 / (2 * math.pi * 10e3 * 1e-12)
    assert abs(model.model_bandwidth_hz(amplifier, network, rz=1.0) / expected - 1) < 0.005
    level = abs(model.transimpedance(amplifier, network, 1.0, [1e3])[0])
    assert abs(level / 10e3 - 1) < 1e-3


def test_typical_case_is_near_the_transistors():
    amplifier, network, rz = typical()
    assert 30e6 < model.model_bandwidth_hz(amplifier, network, rz) < 36e6


def roll_off_db(amplifier, network, rz, frequency):
    levels = np.abs(model.transimpedance(amplifier, network, rz, [1e4, frequency]))
    return 20 * math.log10(levels[1] / levels[0])


@pytest.mark.parametrize("element, factor", [("rf", 2.0), ("rf", 0.5), ("cin", 2.0), ("cin", 0.5)])
def test_factor_of_two_is_caught(element, factor):
    # With Cin halved the -3 dB point stays near the feedback zero (2.6 % higher),
    # so the roll-off at twice the bandwidth is read as well.
    amplifier, network, rz = typical()
    nominal = model.model_bandwidth_hz(amplifier, network, rz)
    changed = model.Network(**{**network.__dict__, element: getattr(network, element) * factor})
    moved = abs(model.model_bandwidth_hz(amplifier, changed, rz) / nominal - 1)
    bent = abs(roll_off_db(amplifier, changed, rz, 2 * nominal) - roll_off_db(amplifier, network, rz, 2 * nominal))
    assert moved > 0.10 or bent > 1.5


def test_bandwidth_reads_the_last_fall():
    frequency = np.array([1e4, 1e6, 1e7, 2e7, 3e7, 4e7])
    level = 10 ** (np.array([0.0, 0.0, -4.0, -1.0, -2.0, -6.0]) / 20)
    assert model.bandwidth_hz(frequency, level) == pytest.approx(3.25e7)


def test_bandwidth_without_a_fall_fails():
    with pytest.raises(model.ParameterError):
        model.bandwidth_hz([1e4, 1e5, 1e6], [1.0, 1.0, 0.9])


# search

def test_ideal_dac_levels():
    dac = model.Dac.ideal()
    assert dac.current(32) == pytest.approx(0.0, abs=1e-15)
    assert dac.current(0) == pytest.approx(-6.4e-6)
    assert dac.current(63, half=True) == pytest.approx(6.3e-6)


@pytest.mark.parametrize("offset, code", [
    (0.05e-6, 31),
    (-0.05e-6, 32),
    (1.03e-6, 26),
    (-1.03e-6, 37),
    (6.3e-6, 0),
    (9.0e-6, 0),
    (-6.3e-6, 63),
    (-9.0e-6, 63),
])
def test_search_ends_below_the_trip(offset, code):
    dac = model.Dac.ideal()
    assert model.search(offset, dac) == code


def test_search_takes_the_highest_code_below_the_trip():
    dac = model.Dac.ideal()
    rng = np.random.default_rng(5)
    for offset in rng.uniform(-6.3e-6, 6.3e-6, 200):
        code = model.search(offset, dac)
        assert dac.current(code) + offset <= 0
        if code < 63:
            assert dac.current(code + 1) + offset > 0


def test_residual_is_centred_by_the_half_cell():
    dac = model.Dac.ideal()
    step = 1e-6
    for offset in np.linspace(-6.2e-6, 6.2e-6, 101):
        code = model.search(offset, dac)
        assert abs(model.residual(code, offset, dac, step)) <= 0.1e-6 + 1e-12


def test_unequal_bits_in_both_orders():
    # a weak msb moves the trip of the mid-scale transition the other way from a strong one
    weak = model.Dac((0.2e-6, 0.4e-6, 0.8e-6, 1.6e-6, 3.2e-6, 6.2e-6), 0.1e-6, 6.4e-6)
    strong = model.Dac((0.2e-6, 0.4e-6, 0.8e-6, 1.6e-6, 3.2e-6, 6.6e-6), 0.1e-6, 6.4e-6)
    assert model.search(0.1e-6, weak) == 32
    assert model.search(0.1e-6, strong) == 31


def test_calibration_record_is_repeatable_and_counts_misses():
    spread = model.Spread
    channel = model.Channel(
        unit=spread(0.2e-6, 0.002e-6),
        bits=[spread(2.0**bit, 0.001) for bit in range(6)],
        half=spread(0.5, 0.001),
        source=spread(32.0, 0.01),
        step=spread(1e-6, 0.01e-6),
        amplifier_offset=spread(0.0, 0.2e-6),
        comparator_offset=spread(0.0, 0.3e-6),
        dark=1e-9,
        decision_noise=20e-9,
    )
    first = model.calibration_record(channel, 200, seed=3)
    second = model.calibration_record(channel, 200, seed=3)
    assert np.array_equal(first[0], second[0])
    assert first[2] == 100.0

    far = model.Channel(**{**channel.__dict__, "amplifier_offset": spread(10e-6, 0.1e-6)})
    residuals, codes, share = model.calibration_record(far, 50, seed=3)
    assert share == 0.0
    assert np.all(codes == 0)


# missing or garbled inputs

def test_garbled_parameters_fail():
    with pytest.raises(model.ParameterError):
        model.Network(rf=float("nan"), cf=0.5e-12, cin=2e-12)
    with pytest.raises(model.ParameterError):
        model.Network(rf=-10e3, cf=0.5e-12, cin=2e-12)
    with pytest.raises(model.ParameterError):
        model.Dac((0.2e-6,) * 5, 0.1e-6, 6.4e-6)
    with pytest.raises(model.ParameterError):
        model.Nulling(beta=1e-3, vth=0.6, gate_drive=0.5)
    with pytest.raises(model.ParameterError):
        model.Spread.of([1.0])


def test_deck_output_without_a_figure_fails(tmp_path):
    log = (CASES / "model_replica_garbled.log").read_text()
    with pytest.raises(model_bench.BenchError, match="mz_conductance_1"):
        model_bench.figures_of("replica", log.splitlines(), ["gate_drive", "mz_conductance_1"])


def test_deck_output_with_an_error_fails():
    log = (CASES / "model_ngspice_error.log").read_text()
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        model_bench.check_log("amplifier", log.splitlines(), 0)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no data file"):
        model_bench.admittance(tmp_path, "network", model_bench.NETWORK_NODES)


def test_truncated_data_file_fails(tmp_path):
    (tmp_path / "network_pd.txt").write_text((CASES / "model_network_truncated.txt").read_text())
    with pytest.raises(model_bench.BenchError):
        model_bench.admittance(tmp_path, "network", model_bench.NETWORK_NODES)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError, match="not set"):
        model_bench.environment()


def test_mismatch_header():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = model_bench.mismatch_header(header, 12)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=12" in text and "seed=1 " not in text
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".temp 27\n", 12)
