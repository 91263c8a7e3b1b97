import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

POINTS = [0.55, 0.75, 0.95]


def geometric(ratio):
    base = np.array([300e6, 450e6, 600e6])
    return {band: (POINTS, list(base * ratio ** band)) for band in range(8)}


@pytest.mark.parametrize("known", [(3, 5), (6, 2), (0, 7)])
def test_geometric_bands_predicted_from_two(known):
    every = geometric(1.28)
    predicted = model_bench.predicted_curves({band: every[band] for band in known})
    for band in range(8):
        assert predicted[band][1] == pytest.approx(every[band][1], rel=1e-9)


def test_steps_not_mistaken_for_double():
    every = geometric(1.28)
    predicted = model_bench.predicted_curves({3: every[3], 5: every[5]})
    assert predicted[7][1][0] / predicted[6][1][0] == pytest.approx(1.28, rel=1e-9)
    assert predicted[0][1][0] < predicted[1][1][0]


def test_one_band_is_not_enough():
    every = geometric(1.28)
    with pytest.raises(ValueError):
        model_bench.predicted_curves({4: every[4]})


# hop and bandwidth figures

def test_hop_figures_take_the_longer_table_in_either_order(monkeypatch):
    from model import hop
    p = {"table": "own", "table_opposite": "opposite"}
    times = {"own": {(9, 10): 0.5e-6, (10, 9): 1.2e-6}, "opposite": {(9, 10): 1.7e-6, (10, 9): 0.4e-6}}
    marks = {"p_s": 0.04e-6, "band": 0.06e-6, "close": 0.26e-6}

    def run(p, a, b, table):
        return hop.Hop(times[table][(a, b)], dict(marks))

    monkeypatch.setattr(hop, "all_hops", lambda p, table, dividers: dict(times[table]))
    monkeypatch.setattr(hop, "hop", run)
    figures = model_bench.hop_figures(p)
    assert figures["hop_max_us"] == pytest.approx(1.7)
    assert (figures["hop_worst_opposite_from"], figures["hop_worst_opposite_to"]) == (9, 10)
    assert figures["hop_max_own_us"] == pytest.approx(1.2)
    assert figures["hop_tail_us"] == pytest.approx(1.7 - 0.26)
    assert figures["hop_handshake_us"] == pytest.approx(0.04)

    times["own"], times["opposite"] = times["opposite"], times["own"]
    figures = model_bench.hop_figures(p)
    assert figures["hop_max_us"] == pytest.approx(1.7)
    assert figures["hop_max_opposite_us"] == pytest.approx(1.2)

    # an unsettled hop counts as the run limit, and the longest has no split
    times["own"][(10, 9)] = float("inf")
    figures = model_bench.hop_figures(p)
    assert figures["hop_max_us"] == pytest.approx(hop.RUN_LIMIT * 1e6)
    assert "hop_tail_us" not in figures
