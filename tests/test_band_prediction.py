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
