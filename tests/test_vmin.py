import pytest

from maize import vmin
from maize.blocks import RunError
from maize.measure import MeasurementError


class FakeSearch(vmin.ChipSearch):
    """Chip search whose chip works from a threshold supply (V) up, counting its rounds of runs."""

    def __init__(self, threshold, working=None):
        super().__init__("unused", "unused", "unused")
        self.working = working or (lambda vdd: vdd >= threshold)
        self.rounds = []

    def works(self, supplies):
        assert 1 <= len(supplies) <= 2
        self.rounds.append(list(supplies))
        return {vdd: self.working(vdd) for vdd in supplies}


# grids

def test_supply_grid_ends_on_the_corner_supply():
    grid = vmin.supply_grid(1.62)
    assert grid[0] == 1.0 and grid[-2:] == [1.6, 1.62] and len(grid) == 14
    assert vmin.supply_grid(1.8)[-2:] == [1.75, 1.8]


def test_refined_between_ends():
    assert vmin.refined(1.25, 1.3) == [1.26, 1.27, 1.28, 1.29]


@pytest.mark.parametrize("low, high, expected", [
    (1.18, 1.26, [1.21, 1.23]),
    (1.21, 1.24, [1.22, 1.23]),
    (1.21, 1.23, [1.22]),
    (1.21, 1.22, []),
])
def test_probes_split_the_bracket(low, high, expected):
    assert vmin.probes(low, high, 2) == expected


# transistor search

@pytest.mark.parametrize("threshold", [1.234, 1.2, 1.26, 1.205])
def test_search_brackets_the_threshold(threshold):
    search = FakeSearch(threshold)
    fails, works = search.search(1.23)
    assert works - fails == pytest.approx(0.01)
    assert fails < threshold <= works
    # the first pair, then at most two rounds of two runs for an 80 mV bracket
    assert len(search.rounds) <= 3


@pytest.mark.parametrize("threshold, start", [(1.05, 1.23), (1.41, 1.23)], ids=["below", "above"])
def test_search_steps_outward(threshold, start):
    search = FakeSearch(threshold)
    fails, works = search.search(start)
    assert fails < threshold <= works and works - fails == pytest.approx(0.01)


def test_search_gives_up_after_its_steps():
    search = FakeSearch(0.5)
    with pytest.raises(MeasurementError, match="works at every supply"):
        search.search(1.23)
    assert len(search.rounds) == 1 + vmin.STEPS_OUT


def test_search_fails_on_a_chip_working_only_low():
    search = FakeSearch(0, working=lambda vdd: vdd < 1.2)
    with pytest.raises(MeasurementError, match="works at 1.190 V but fails at 1.270 V"):
        search.search(1.23)


def test_judged_needs_every_count_zero():
    assert vmin.judged({"chip_errors": 0, "rf_chip_errors": 0, "extra_crossings": 0})
    assert not vmin.judged({"chip_errors": 0, "rf_chip_errors": 1, "extra_crossings": 0})
    assert not vmin.judged({"chip_errors": 0, "rf_chip_errors": 0, "extra_crossings": 2})


# chip deck

def test_chip_body_takes_the_top_level_in():
    title, lines = vmin.chip_body()
    text = "\n".join(lines)
    assert title.startswith("* MAIZE chip bench")
    assert ".subckt maize_top" in text and ".include" not in text
    assert not any(line.lstrip().lower().startswith(".meas") for line in lines)
    assert "wrdata chip.dat" in text


def test_chip_body_without_the_top_level_fails(tmp_path):
    deck = tmp_path / "chip.sp"
    deck.write_text("* bench\n.include spice/maize_lfsr.spice\n.end\n")
    with pytest.raises(RunError, match="maize_top"):
        vmin.chip_body(deck)
