import importlib.util
import pathlib

import numpy as np
import pytest

from measure import edges

spec = importlib.util.spec_from_file_location(
    "skew_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "skew_post.py")
skew_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_post)


@pytest.mark.parametrize("late", [7e-12, -7e-12])
def test_pair_skew_has_size_and_sign(late):
    first = np.array([28e-9, 38e-9])
    second = np.array([23e-9, 33e-9, 43e-9]) + late
    assert skew_post.pair_skew(first, second) == pytest.approx(late, abs=1e-16)


def test_pair_skew_without_a_following_edge_fails():
    with pytest.raises(edges.EdgeError):
        skew_post.pair_skew(np.array([38e-9]), np.array([23e-9, 33e-9]))
