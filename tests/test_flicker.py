from baklava_rx import flicker


def test_steady_ambient_gives_no_wrong_decision():
    assert flicker.record(1e-3, 0.0, 100.0, duration=2e-3)[:2] == (0, 0)


def test_short_interval_holds_under_flicker():
    dark_ones, missed, _ = flicker.record(130e-6, 1.5e-6, 120.0, duration=5e-3)
    assert (dark_ones, missed) == (0, 0)


def test_long_interval_misses_pulses_under_flicker():
    dark_ones, missed, _ = flicker.record(1e-3, 1.5e-6, 120.0, duration=10e-3)
    assert dark_ones > 0 and missed > 0


def test_calibrations_follow_the_interval():
    _, _, calibrations = flicker.record(100e-6, 0.0, 100.0, duration=1e-3)
    assert calibrations == 10
