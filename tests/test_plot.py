import xml.etree.ElementTree as ElementTree

import pytest

from mouse_tuner import plot


def test_lines_are_valid_svg_with_every_point():
    text = plot.lines("t", "x", "y", {"a": ([1, 2, 3], [0.5, -1.0, 2.0]), "b": ([1, 3], [1.0, 1.5])}, zero=True)
    root = ElementTree.fromstring(text)
    circles = root.findall("{http://www.w3.org/2000/svg}circle")
    assert len(circles) == 5


def test_a_point_that_is_not_finite_is_left_out():
    text = plot.lines("t", "x", "y", {"a": ([1, 2, 3], [0.5, float("nan"), 2.0])})
    assert text.count("<circle") == 2


def test_nothing_to_plot_is_refused():
    with pytest.raises(ValueError, match="nothing to plot"):
        plot.lines("empty", "x", "y", {"a": ([1.0], [float("inf")])})


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (-3.0, 7.0), (16.2, 24.2)])
def test_ticks_lie_inside_the_range_in_order(low, high):
    ticks = plot._ticks(low, high)
    assert ticks == sorted(ticks)
    assert low - 1e-9 <= ticks[0] and ticks[-1] <= high + 1e-9
    assert 2 <= len(ticks) <= 7
