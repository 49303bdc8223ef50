from pathlib import Path

import pytest

from baklava_rx import detection

CASES = Path(__file__).parent / "cases" / "detection"


def delays(name):
    return detection.detection_delays(*detection.read_waveforms(CASES / name)) * 1e9


def test_single_pulse_known_answer():
    assert delays("single_pulse.dat") == pytest.approx([35.0], abs=0.05)


def test_pulse_polarity_does_not_matter():
    assert delays("negative_pulse.dat") == pytest.approx([35.0], abs=0.05)


@pytest.mark.parametrize("name", ["late_then_early.dat", "early_then_late.dat"])
def test_worst_pulse_is_printed(name, capsys):
    assert sorted(delays(name)) == pytest.approx([20.0, 45.0], abs=0.05)
    assert detection.main([str(CASES / name)]) == 0
    assert "detection_delay_ns = 45\n" in capsys.readouterr().out


def test_pulse_without_decision_fails():
    with pytest.raises(detection.WaveformError, match="causes no decision"):
        delays("no_decision.dat")


def test_missing_file_fails(capsys):
    assert detection.main([str(CASES / "absent.dat")]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert detection.main([str(CASES / "garbled.dat")]) == 1
    captured = capsys.readouterr()
    assert "line 5: not a number" in captured.err
    assert "detection_delay_ns" not in captured.out


def test_wrong_columns_fail():
    with pytest.raises(detection.WaveformError, match="header"):
        detection.read_waveforms(CASES / "two_columns.dat")


def test_time_running_backwards_fails():
    with pytest.raises(detection.WaveformError, match="time runs backwards"):
        delays("time_backwards.dat")
