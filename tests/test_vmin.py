import pytest

from maize import model, vmin
from maize.blocks import RunError
from maize.measure import MeasurementError


class FakeSearch(vmin.ChipSearch):
    """Chip search whose chip works from a threshold supply (V) up, counting its rounds of runs."""

    def __init__(self, threshold, working=None, workers=2):
        super().__init__("unused", "unused", "unused", workers)
        self.working = working or (lambda vdd: vdd >= threshold)
        self.rounds = []

    def works(self, supplies):
        assert 1 <= len(supplies) <= 2
        self.rounds.append(list(supplies))
        return {vdd: self.working(vdd) for vdd in supplies}


# grids

def test_fit_supplies_run_down_from_the_corner():
    supplies = vmin.fit_supplies(1.62)
    assert supplies[0] == 1.62 and supplies[-1] == pytest.approx(1.42) and len(supplies) == 9
    assert vmin.fit_supplies(1.8, span=0.1, step=0.05) == [1.8, 1.75, 1.7]


def test_model_grid_goes_down_by_its_depth():
    grid = vmin.model_grid(1.62)
    assert grid[0] == 1.62 and grid[1] == 1.615 and grid[-1] == pytest.approx(0.82)


def test_refined_between_ends():
    assert vmin.refined(1.25, 1.255) == [1.251, 1.252, 1.253, 1.254]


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


def test_search_steps_grow():
    search = FakeSearch(1.5)
    fails, works = search.search(1.23)
    assert fails < 1.5 <= works
    # 1.27, then 1.31, 1.39 and 1.55 above it
    assert [round(run[-1], 3) for run in search.rounds[1:4]] == [1.31, 1.39, 1.55]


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


# block runs above the failure

def run_figures(margin):
    return {name: margin for name in model.MARGIN_NAMES}


def test_checked_runs_pass_positive_margins():
    runs = {1.62: run_figures(0.3), 1.42: run_figures(0.25)}
    assert vmin.checked_runs(runs) is runs


@pytest.mark.parametrize("order", [[1.62, 1.445], [1.445, 1.62]], ids=["top first", "bottom first"])
def test_checked_runs_name_a_run_inside_the_failure(order):
    runs = {vdd: run_figures(0.3) for vdd in order}
    runs[1.445]["reset_master_margin_down_v"] = -0.4
    with pytest.raises(MeasurementError, match=r"1\.445 V has reset_master_margin_down_v = -400\.0 mV"):
        vmin.checked_runs(runs)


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


# mismatch samples

def write_log(folder, figures):
    folder.mkdir(parents=True)
    path = folder / "command.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def test_sample_table_against_the_model_range(tmp_path):
    model_log = write_log(tmp_path / "model", {"vmin_model_v": 1.25, "vmin_model_1pct_v": 1.27,
                                               "vmin_model_99pct_v": 1.23, "vmin_transistor_v": 1.285})
    logs = []
    for seed, vdd in ((1, 1.285), (2, 1.265), (3, 1.245)):
        figures = {"vmin_transistor_v": vdd, "transistor_works_v": vdd + 0.005,
                   "transistor_fails_v": vdd - 0.005}
        logs.append(write_log(tmp_path / f"ss_cold_seed_{seed}", figures))
    text, summary = vmin.sample_table(logs, model_log)
    assert "| ss_cold_seed_2 | 1.270 | 1.260 | 1.265 |" in text
    assert summary["samples"] == 3 and summary["inside_model_range"] == 2
    assert summary["sample_vmin_low_v"] == pytest.approx(1.245)
    assert summary["sample_vmin_high_v"] == pytest.approx(1.285)


def test_sample_table_needs_every_figure(tmp_path):
    model_log = write_log(tmp_path / "model", {"vmin_model_v": 1.25, "vmin_model_1pct_v": 1.27,
                                               "vmin_model_99pct_v": 1.23, "vmin_transistor_v": 1.285})
    log = write_log(tmp_path / "seed_1", {"vmin_transistor_v": 1.285, "transistor_works_v": 1.29})
    with pytest.raises(MeasurementError, match="no figure transistor_fails_v"):
        vmin.sample_table([log], model_log)
    log.write_text("vmin_transistor_v = 1.2x5\ntransistor_works_v = 1.29\ntransistor_fails_v = 1.28\n")
    with pytest.raises(MeasurementError, match="not a number"):
        vmin.sample_table([log], model_log)


@pytest.mark.parametrize("environment, pattern", [({}, "not set"),
                                                   ({"SIGNOFF_SEARCH_FROM": "1.2.8"}, "not a number")])
def test_search_start_must_be_given(environment, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        vmin.search_start(environment)
    assert vmin.search_start({"SIGNOFF_SEARCH_FROM": "1.285"}) == pytest.approx(1.285)


def test_search_one_run_at_a_time():
    search = FakeSearch(1.234, workers=1)
    fails, works = search.search(1.23)
    assert fails < 1.234 <= works and works - fails == pytest.approx(0.01)
    assert all(len(run) == 1 for run in search.rounds[1:])
