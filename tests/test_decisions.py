import pytest

from baklava_rx import decisions

HEADER = "time v(clk) v(xdut.dec) v(trim_readout)"


def waveform(bits, trim=31):
    """Clock edges at 50 ns + k x 100 ns, each decision settled 1 ns after its edge."""
    rows = [(0.0, 0.0, 0.0, trim)]
    for index, bit in enumerate(bits):
        edge = 50e-9 + index * 100e-9
        previous = bits[index - 1] if index else 0
        rows += [
            (edge - 0.5e-9, 0.0, previous * 1.8, trim),
            (edge + 0.5e-9, 1.8, previous * 1.8, trim),
            (edge + 1e-9, 1.8, bit * 1.8, trim),
            (edge + 49.5e-9, 1.8, bit * 1.8, trim),
            (edge + 50.5e-9, 0.0, bit * 1.8, trim),
        ]
    return HEADER + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def run_folder(path, bits, figures):
    path.mkdir()
    (path / "decisions.dat").write_text(waveform(bits))
    (path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


@pytest.fixture
def bounded(tmp_path):
    return run_folder(tmp_path / "bounded", [0, 1, 0, 0, 1, 1, 0], {"trim_code": 31, "misses": 0, "run_time_s": 120})


def test_decisions_are_read_after_each_rising_edge(bounded):
    assert decisions.read_decisions(bounded / "decisions.dat") == ([0, 1, 0, 0, 1, 1, 0], 31)


def test_equal_runs_agree(bounded, tmp_path):
    reference = run_folder(tmp_path / "reference", [0, 1, 0, 0, 1, 1, 0],
                           {"trim_code": 31, "misses": 0, "run_time_s": 4000})
    assert decisions.compare(bounded, reference) == ([], 7)


def test_one_flipped_decision_is_named(bounded, tmp_path):
    flipped = run_folder(tmp_path / "flipped", [0, 1, 0, 1, 1, 1, 0],
                         {"trim_code": 31, "misses": 1, "run_time_s": 4100})
    differences, _ = decisions.compare(bounded, flipped)
    assert "strobe 4: 0 against 1" in differences
    assert "misses 0 against 1" in differences


def test_search_figures_are_compared(tmp_path):
    search = {"trim_code": 31, "det_held": 0, "search_ok": 1, "trip_ua": 1.08871, "residual_offset_ua": 0.080645}
    bounded = run_folder(tmp_path / "bounded", [0, 0, 1, 0, 1, 1], {**search, "run_time_s": 100})
    reference = run_folder(tmp_path / "reference", [0, 0, 1, 0, 1, 0],
                           {**search, "search_ok": 0, "trip_ua": 1.10484, "residual_offset_ua": 0.096774,
                            "run_time_s": 2500})
    differences, _ = decisions.compare(bounded, reference)
    assert "strobe 6: 1 against 0" in differences
    assert "search_ok 1 against 0" in differences
    assert "trip_ua 1.08871 against 1.10484" in differences
    assert "residual_offset_ua 0.080645 against 0.096774" in differences


def test_unfinished_run_fails(bounded, tmp_path):
    unfinished = run_folder(tmp_path / "unfinished", [0, 1, 0, 0, 1, 1, 0], {"trim_code": 31})
    with pytest.raises(decisions.DecisionError, match="did not finish"):
        decisions.compare(bounded, unfinished)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "decisions.dat"
    path.write_text(HEADER + "\n0 0 0 31\n1e-9 x 0 31\n")
    with pytest.raises(decisions.DecisionError, match="unreadable line"):
        decisions.read_decisions(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(decisions.DecisionError, match="no decision file"):
        decisions.read_decisions(tmp_path / "decisions.dat")
