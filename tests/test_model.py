import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from maize import model
from maize.measure import MeasurementError

SIGMA = 0.01
LATCHES = 20


def latch_figures(margin, slope=0.0):
    """Flip-flop figures with every latch kind at one margin (V) both ways."""
    figures = {}
    for kind in ("reset_master", "reset_slave", "master", "slave"):
        figures[f"{kind}_margin_up_v"] = margin
        figures[f"{kind}_margin_down_v"] = margin
        figures[f"{kind}_slope_v_per_s"] = slope
    return figures


# closed form

def test_q_function_known_values():
    assert model.q_function(0) == pytest.approx(0.5)
    assert model.q_function(1.6448536) == pytest.approx(0.05, rel=1e-6)
    assert model.q_function(-2) == pytest.approx(ndtr(2))


def test_closed_form_one_way_matches_q():
    margins = np.full(LATCHES, 0.025)
    far = np.full(LATCHES, 1.0)
    single = model.decision_error_probability(0.025, SIGMA)
    assert model.closed_form(margins, far, SIGMA) == pytest.approx(1 - (1 - single) ** LATCHES)
    assert model.closed_form(far, margins, SIGMA) == pytest.approx(1 - (1 - single) ** LATCHES)


def test_closed_form_overlapping_margins_always_fail():
    assert model.closed_form([0.01], [-0.02], SIGMA) == pytest.approx(1)


# Monte Carlo against the closed form

@pytest.mark.parametrize("margin", [0.02, 0.025, 0.03])
def test_monte_carlo_one_way(margin):
    up = np.full(LATCHES, margin)
    down = np.full(LATCHES, 1.0)
    expected = 1 - (1 - model.q_function(margin / SIGMA)) ** LATCHES
    assert model.monte_carlo(up, down, SIGMA) == pytest.approx(expected, abs=0.01)


def test_monte_carlo_both_ways_unequal():
    up = np.full(LATCHES, 0.03)
    down = np.full(LATCHES, 0.022)
    expected = model.closed_form(up, down, SIGMA)
    assert 0.2 < expected < 0.8
    assert model.monte_carlo(up, down, SIGMA) == pytest.approx(expected, abs=0.01)
    assert model.monte_carlo(down, up, SIGMA) == pytest.approx(expected, abs=0.01)


def test_monte_carlo_twice_the_sigma_is_caught():
    up = down = np.full(LATCHES, 0.03)
    assert model.monte_carlo(up, down, 2 * SIGMA) > 3 * model.closed_form(up, down, SIGMA)


def test_monte_carlo_one_weak_latch():
    up = np.full(LATCHES, 1.0)
    down = np.full(LATCHES, 1.0)
    up[7] = 0.0
    assert model.monte_carlo(up, down, SIGMA) == pytest.approx(0.5, abs=0.02)


def test_extra_offset_adds_in_quadrature():
    up = np.full(LATCHES, 1.0)
    down = np.full(LATCHES, 1.0)
    up[0] = 0.02
    expected = model.q_function(0.02 / (SIGMA * np.sqrt(2)))
    assert model.monte_carlo(up, down, SIGMA, extra_offset=[0]) == pytest.approx(expected, abs=0.01)


def test_worst_of_many_draws():
    generator = np.random.default_rng(3)
    draws = model.worst_of(generator, 17, 40000)
    assert np.mean(draws > 2) == pytest.approx(1 - ndtr(2) ** 17, abs=0.01)


def test_noise_on_every_decision():
    up = down = np.full(LATCHES, 0.03)
    noise = np.full(LATCHES, 0.01)
    # with no offset spread, a run fails when the worst of its noise draws passes the margin
    single = 1 - ndtr(3) ** 10
    expected = 1 - (1 - single) ** (2 * LATCHES)
    found = model.monte_carlo(up, down, 1e-9, noise=noise, decisions=(10, 10))
    assert found == pytest.approx(expected, abs=0.01)


# register

def test_register_latches():
    names = [name for name, _ in model.LATCHES]
    assert names[:4] == ["m1", "s1", "m2", "s2"] and len(names) == 20
    kinds = dict(model.LATCHES)
    assert kinds["m3"] == "reset_master" and kinds["s3"] == "reset_slave"
    assert kinds["m4"] == "master" and kinds["s10"] == "slave"


def test_transitions_of_the_code():
    rising, falling = model.transitions(64)
    assert abs(rising - falling) <= 1
    assert 20 < rising + falling < 50


def test_error_probability_uses_the_reset_latches():
    figures = latch_figures(1.0)
    figures["reset_master_margin_up_v"] = -0.1
    assert model.error_probability(figures, SIGMA, 0.0) == 1.0
    assert model.error_probability(latch_figures(1.0), SIGMA, 0.0) == 0.0


# minimum working supply

def synthetic_curve(grid, start, slope, sigma=SIGMA):
    """Monte Carlo error probability on a grid (V) where every margin is slope*(vdd - start) (V)."""
    curve = []
    for vdd in grid:
        margins = np.full(LATCHES, slope * (vdd - start))
        curve.append(model.monte_carlo(margins, margins, sigma))
    return curve


def test_vmin_on_a_synthetic_margin_curve():
    grid = np.round(np.arange(1.10, 1.40, 0.005), 3)
    start, slope = 1.2, 1.0
    found = model.vmin(grid, synthetic_curve(grid, start, slope))

    # 1 - (1 - 2 Q(m/sigma))^n = P puts the margin at m = sigma * Q^-1((1 - (1 - P)^(1/n)) / 2)
    for level in model.LEVELS:
        margin = SIGMA * -ndtri((1 - (1 - level) ** (1 / LATCHES)) / 2)
        assert found[level] == pytest.approx(start + margin / slope, abs=0.003)
    assert found[0.99] < found[0.5] < found[0.01]


def test_crossing_interpolates_between_grid_points():
    assert model.crossing([1.0, 1.1, 1.2], [1.0, 0.6, 0.1], 0.5) == pytest.approx(1.12)
    assert model.crossing([1.2, 1.0, 1.1], [0.1, 1.0, 0.6], 0.5) == pytest.approx(1.12)


def test_crossing_takes_the_highest_failure():
    # a supply that works below a failing one does not count
    assert model.crossing([1.0, 1.1, 1.2, 1.3], [0.0, 1.0, 0.0, 0.0], 0.5) == pytest.approx(1.15)


@pytest.mark.parametrize("probabilities, pattern", [
    ([0.0, 0.0, 0.0], "bottom of the grid"),
    ([1.0, 1.0, 0.7], "top of the grid"),
])
def test_crossing_off_the_grid_fails(probabilities, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        model.crossing([1.0, 1.1, 1.2], probabilities, 0.5)


def test_crossing_repeated_supply_fails():
    with pytest.raises(MeasurementError, match="repeats"):
        model.crossing([1.0, 1.1, 1.1], [1.0, 0.5, 0.0], 0.5)


def test_brackets_each_once():
    grid = [1.0, 1.05, 1.1, 1.15]
    assert model.brackets(grid, [1.0, 1.0, 0.0, 0.0]) == [(1.05, 1.1)]
    assert model.brackets(grid, [1.0, 0.995, 0.3, 0.0]) == [(1.1, 1.15), (1.05, 1.1)]
