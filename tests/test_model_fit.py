import math

import numpy as np
import pytest

from model import fit


def sampled_step(coefficients, level=0.02, before=0.75):
    t = np.linspace(0, 150e-9, 3001)
    y = fit.step_of(coefficients, t)
    time = np.concatenate(([-2e-9, -1e-9], t + 1e-12))
    return time, before + level * np.concatenate(([0.0, 0.0], y))


@pytest.mark.parametrize("coefficients", [
    # complex pair, 40 MHz, zeta 0.5, with a zero
    {"a0": (2 * math.pi * 40e6) ** 2, "a1": 2 * 0.5 * 2 * math.pi * 40e6, "b1": 0.3 * 2 * math.pi * 40e6},
    # real pair at 1e8 and 3e8 rad/s, no zero
    {"a0": 3e16, "a1": 4e8, "b1": 0.0},
])
def test_step_response_recovers_a_known_response(coefficients):
    time, vreg = sampled_step(coefficients)
    found = fit.step_response(time, vreg, 0.0)
    assert found["a0"] == pytest.approx(coefficients["a0"], rel=0.03)
    assert found["a1"] == pytest.approx(coefficients["a1"], rel=0.03)
    assert found["b1"] == pytest.approx(coefficients["b1"], abs=0.03 * coefficients["a1"])
    assert found["rms_error"] < 0.01


def test_step_response_of_a_falling_step_is_the_same():
    coefficients = {"a0": 3e16, "a1": 4e8, "b1": 0.0}
    time, vreg = sampled_step(coefficients, level=-0.02)
    assert fit.step_response(time, vreg, 0.0)["a0"] == pytest.approx(3e16, rel=0.03)


def test_step_response_refuses_bad_waveforms():
    t = np.linspace(0, 100e-9, 200)
    with pytest.raises(ValueError):
        fit.step_response(t, np.full_like(t, 0.75), 10e-9)
    with pytest.raises(ValueError):
        fit.step_response(t[::-1], np.linspace(0, 1, 200), 10e-9)
    with pytest.raises(ValueError):
        fit.step_response(t[:10], t[:10], 1e-9)


def test_filter_from_one_ac_point():
    r, c1, c2 = 12e3, 40e-12, 2e-12
    w = 2 * math.pi * 1e6
    admittance = 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
    top = 1 / admittance
    inner = top * (1 / (1j * w * c1)) / (r + 1 / (1j * w * c1))
    found = fit.filter_from_ac(1e6, top, inner)
    assert found["r_ohm"] == pytest.approx(r, rel=1e-6)
    assert found["c1_f"] == pytest.approx(c1, rel=1e-6)
    assert found["c2_f"] == pytest.approx(c2, rel=1e-6)
    with pytest.raises(ValueError):
        fit.filter_from_ac(1e6, top, -inner)


def test_lock_table_code_and_level():
    curves = {5: ([0.6, 0.75, 0.9], [700e6, 850e6, 1000e6]), 6: ([0.6, 0.75, 0.9], [800e6, 1000e6, 1200e6])}

    def level_of(vctrl):
        return round((vctrl - 0.55) / 0.0125)

    table = fit.lock_table(curves, 30e9 / 18, level_of, 0.75, 0.05, dividers=[16, 18])
    # 900 MHz: band 5 at 0.8 V (0.05 from vmid) beats band 6 at 0.675 V
    assert table["18"]["band"] == 5
    assert table["18"]["vctrl"] == pytest.approx(0.8)
    assert table["18"]["kvco_hz_per_v"] == pytest.approx(1e9)
    assert table["18"]["code"] == 30
    assert table["18"]["level"] == 20
    assert table["16"] == {"band": 5, "vctrl": pytest.approx(0.7), "kvco_hz_per_v": pytest.approx(1e9),
                           "code": 27, "level": 12}
    with pytest.raises(ValueError):
        fit.lock_table(curves, 30e9 / 18 * 3, level_of, 0.75, 0.05, dividers=[18])
