"""Tests of the chain's code reading and the bench's trim levels."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain  # noqa: E402


def test_thermometer_code_known_answers():
    assert chain.thermometer_code([0] * 15) == 0
    assert chain.thermometer_code([1] * 15) == 15
    assert chain.thermometer_code([1] * 14 + [0]) == 14      # the top transition not passed
    assert chain.thermometer_code([1] * 7 + [0] * 8) == 7


def test_thermometer_code_bubbles_both_orders():
    # a lone 0 between ones is filled: the same code wherever the bubble sits
    assert chain.thermometer_code([1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 6
    assert chain.thermometer_code([1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]) == 6
    # a lone 1 above the ones is dropped
    assert chain.thermometer_code([1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]) == 4


@pytest.mark.parametrize("bad", [[1] * 14, [1] * 16, [2] + [0] * 14, None])
def test_thermometer_code_bad_input(bad):
    with pytest.raises((ValueError, TypeError)):
        chain.thermometer_code(bad)


def test_trim_levels_bit_order():
    # TRIM4 first: code 16 sets only TRIM4, code 1 only TRIM0 (a swapped order fails)
    assert bench.trim_levels(16, 1.2) == [1.2, 0, 0, 0, 0]
    assert bench.trim_levels(1, 1.2) == [0, 0, 0, 0, 1.2]
    assert bench.trim_levels(22, 1.0) == [1.0, 0, 1.0, 1.0, 0]


@pytest.mark.parametrize("bad", [-1, 32])
def test_trim_levels_bad_code(bad):
    with pytest.raises(ValueError):
        bench.trim_levels(bad, 1.2)
