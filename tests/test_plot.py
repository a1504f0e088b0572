import sys
from types import ModuleType, SimpleNamespace

import pytest

from best_tail import plot


class Axes:
    def __init__(self):
        self.series = {}

    def scatter(self, xs, ys, label, **style):
        self.series[label] = list(zip(xs, ys))

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


@pytest.fixture
def axes(monkeypatch):
    # matplotlib is the optional study extra, so a stand-in records what plot() scatters
    drawn = Axes()
    pyplot = ModuleType("matplotlib.pyplot")
    pyplot.subplots = lambda **kwargs: (SimpleNamespace(tight_layout=lambda: None, savefig=lambda out: None), drawn)
    matplotlib = ModuleType("matplotlib")
    matplotlib.use = lambda backend: None
    matplotlib.pyplot = pyplot
    monkeypatch.setitem(sys.modules, "matplotlib", matplotlib)
    monkeypatch.setitem(sys.modules, "matplotlib.pyplot", pyplot)
    return drawn


def test_extracted_points_are_the_drawn_rows_with_a_delay(cases, axes, tmp_path):
    # plot_search.csv: one pre-layout row, one drawn and chosen row, one drawn row without extracted
    # figures and one row that is not drawn but holds an extracted delay
    plot.plot([(cases / "plot_search.csv", "1.2 V")], tmp_path / "front.png")
    assert axes.series == {
        "1.2 V pre-layout": [(352.9, 13.5765)],
        "1.2 V pre-layout front": [(352.9, 13.5765)],
        "1.2 V extracted": [(381.5, 13.5765)],
        "1.2 V chosen": [(381.5, 13.5765)],
    }
