import math

import numpy as np
import pytest

from baklava_rx.sizing import SquareLaw, fit


def square_law_sweeps(kprime, vth, lam, w, l, vds_of_vgs_sweep=1.8):
    vgs = np.arange(0.0, 1.2, 0.01)
    overdrive = np.clip(vgs - vth, 0, None)
    id_vgs = 0.5 * kprime * w / l * overdrive ** 2 * (1 + lam * vds_of_vgs_sweep)
    vds = np.arange(0.0, 1.8, 0.02)
    id_vds = 0.5 * kprime * w / l * 0.25 ** 2 * (1 + lam * vds)
    return vgs, id_vgs, vds, id_vds


def test_fit_recovers_known_parameters():
    vgs, id_vgs, vds, id_vds = square_law_sweeps(250e-6, 0.55, 0.06, 10, 1)
    law = fit(10, 1, vgs, id_vgs, vds, id_vds, 1.8)
    assert law.kprime == pytest.approx(250e-6, rel=0.01)
    assert law.vth == pytest.approx(0.55, abs=0.005)
    assert law.lam == pytest.approx(0.06, rel=0.01)


def test_fit_scales_with_aspect_ratio():
    vgs, id_vgs, vds, id_vds = square_law_sweeps(80e-6, 0.45, 0.2, 20, 0.5)
    law = fit(20, 0.5, vgs, id_vgs, vds, id_vds, 1.8)
    assert law.kprime == pytest.approx(80e-6, rel=0.01)
    assert law.lam == pytest.approx(0.2, rel=0.01)


def test_square_law_equations():
    law = SquareLaw(kprime=200e-6, vth=0.5, lam=0.0)
    assert law.overdrive(10, 1, 100e-6) == pytest.approx(0.3162, rel=1e-3)
    assert law.gm(10, 1, 100e-6) == pytest.approx(2 * 100e-6 / math.sqrt(0.1), rel=1e-6)
    assert law.triode_resistance(10, 1, 0.2) == pytest.approx(2500.0, rel=1e-6)


def test_garbled_sweeps_fail():
    vgs, id_vgs, vds, id_vds = square_law_sweeps(250e-6, 0.55, 0.06, 10, 1)
    broken = id_vgs.copy()
    broken[40] = float("nan")
    with pytest.raises(ValueError):
        fit(10, 1, vgs, broken, vds, id_vds, 1.8)
    with pytest.raises(ValueError):
        fit(10, 1, vgs[:3], id_vgs[:3], vds, id_vds, 1.8)
    with pytest.raises(ValueError):
        fit(10, 1, vgs[::-1], id_vgs[::-1], vds, id_vds, 1.8)
    with pytest.raises(ValueError):
        fit(10, 1, vgs, np.zeros_like(vgs), vds, id_vds, 1.8)
