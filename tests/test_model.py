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


# laws

OVERDRIVE = 0.09
VBN_GAIN = 1.25


LEVEL_CURRENT = 1e-5
LEVEL_OVERDRIVE = 0.1

# Level replicas: FLAT holds VCKH and the clock's middle at 1.1 V at any current, CHAIN hangs them on
# 30 and 40 kohm above a 0.7 V clamp under a 1.3 V pfet diode, so its source leaves saturation at 1.4 V.
FLAT = {"vsg": 0.5, "diode_gm": 1e3, "clamp_vgs": 1.1, "clamp_gm": 1e3, "middle": 1.1, "vckh": 1.1}
CHAIN = {"vsg": 1.3, "diode_gm": 1e3, "clamp_vgs": 0.7, "clamp_gm": 1e3, "middle": 1.0, "vckh": 1.1}


def law_runs(supplies=None, margin=0.3, latch_below=0.0, level=FLAT):
    """Flip-flop figures by supply (V): flat margins, tails falling 0.5 V/V, OTA room 0.3 V/V."""
    supplies = supplies or [round(1.62 - 0.025 * index, 3) for index in range(9)]
    runs = {}
    for vdd in supplies:
        below = 1.62 - vdd
        replica = 0.19 - 0.5 * below
        figures = {name: margin for name in model.MARGIN_NAMES}
        figures.update({name: 1e9 for name in model.SLOPE_NAMES})
        figures.update({"replica_tail_v": replica, "latch_tail_min_v": replica - latch_below,
                        "replica_vdsat": OVERDRIVE, "ota_input_vds": 0.115 - 0.3 * below + 0.07,
                        "ota_input_vdsat": 0.07, "vbn_source_gm": VBN_GAIN * 8e-4,
                        "vbn_source_gds": 0.0, "vbn_diode_gm": 8e-4, "vbn_diode_gds": 0.0,
                        "reset_high_v": -0.25, "reset_tail_ratio": 1.5, "reset_vdsat": 0.125})
        figures.update({"vckh_v": level["vckh"], "level_middle_v": level["middle"],
                        "level_source_current": LEVEL_CURRENT, "level_source_vds": vdd - level["vsg"],
                        "level_source_vdsat": LEVEL_OVERDRIVE, "level_mirror_current": LEVEL_CURRENT,
                        "level_diode_vsg": level["vsg"], "level_diode_gm": level["diode_gm"],
                        "level_clamp_vgs": level["clamp_vgs"], "level_clamp_gm": level["clamp_gm"]})
        runs[vdd] = figures
    return runs


def test_overdrive_demand_known():
    assert model.overdrive_demand(0.05, 0.1) == pytest.approx(0.025)
    assert model.overdrive_demand(0.12, 0.1) == 0
    assert model.overdrive_demand(0.0, 0.1) == np.inf


def test_triode_current_known():
    assert model.triode_current(0.05, 0.1) == pytest.approx(0.0075)
    assert model.triode_current(0.2, 0.1) == pytest.approx(0.01)
    assert model.triode_current(-0.01, 0.1) == 0


def test_laws_follow_the_margin_lines():
    runs = law_runs()
    for vdd in runs:
        runs[vdd]["master_margin_up_v"] = 0.2 * vdd - 0.01
    figures = model.Laws(runs).figures(1.5)
    assert figures["master_margin_up_v"] == pytest.approx(0.29)
    assert figures["slave_margin_down_v"] == pytest.approx(0.3)


def test_laws_edges_known():
    laws = model.Laws(law_runs())
    # Vds = Vdsat at 1.42 V; at 1.32 V the demand (0.05^2 / 0.08) meets 1.25 * 0.025 V of room
    assert laws.saturation_edge(1.62, 1.0) == pytest.approx(1.419, abs=1.5e-3)
    assert laws.loop_edge(1.62, 1.0) == pytest.approx(1.32, abs=1.5e-3)


def test_current_share_while_the_loop_holds_and_after():
    laws = model.Laws(law_runs())
    assert laws.current_share(1.35) == pytest.approx(1.0)
    # 1.26 V: Vds 10 mV, room 1.25 * 7 mV, so the gate's overdrive is 98.75 mV
    assert laws.current_share(1.26) == pytest.approx((2 * 0.09875 * 0.01 - 0.01 ** 2) / 0.09 ** 2,
                                                     rel=1e-5)
    assert laws.figures(1.26)["reset_master_margin_down_v"] == pytest.approx(0.3 * 0.23148, rel=1e-3)


def test_idle_share_known():
    assert model.idle_share(0.0, 0.1) == pytest.approx(0.5)
    assert model.idle_share(-0.1, 0.1) == pytest.approx(0.0)
    assert model.idle_share(0.3, 0.1) == 0
    # x = 0.5: (1 - 0.5 * sqrt(1.75)) / 2
    assert model.idle_share(0.05, 0.1) == pytest.approx(0.169281, rel=1e-5)


def test_reset_leak_holds_the_master_at_one():
    laws = model.Laws(law_runs())
    high = laws.figures(1.35)
    assert high["reset_master_margin_up_v"] == pytest.approx(high["master_margin_up_v"])
    # 1.26 V: share 0.23148 puts rstin's level at 57.9 mV, and the loop's 8.75 mV rise grows the
    # reset tail's overdrive from 90 to 98.75 mV, its current by that squared and its Vdsat with it
    growth = 0.09875 / 0.09
    level = 0.23148 * 0.25
    x = level / (growth * 0.125)
    leak = growth ** 2 * 1.5 * (1 - x * np.sqrt(2 - x ** 2)) / 2
    assert laws.reset_leak(1.26) == pytest.approx(leak, rel=1e-3)
    low = laws.figures(1.26)
    assert low["reset_master_margin_up_v"] == pytest.approx(0.3 * (0.23148 - leak), rel=1e-3)
    assert low["reset_master_margin_down_v"] == pytest.approx(low["master_margin_up_v"])


def test_square_law_diode_known():
    overdrive, k = model.square_law_diode(1e-5, 1e-4)
    assert overdrive == pytest.approx(0.2)
    assert k == pytest.approx(2.5e-4)


def test_bisect_finds_the_root_or_an_end():
    assert model.bisect(lambda x: 0.3 - x, 0.0, 1.0) == pytest.approx(0.3)
    assert model.bisect(lambda x: -1.0, 0.0, 1.0) == 0.0
    assert model.bisect(lambda x: 1.0, 0.0, 1.0) == 1.0


def test_level_replica_saturated():
    laws = model.Laws(law_runs(level=CHAIN))
    state = laws.levels(1.5)
    assert state["level_current"] == pytest.approx(LEVEL_CURRENT, rel=1e-6)
    assert state["level_vds"] == pytest.approx(0.2, abs=1e-6)
    assert state["middle"] == pytest.approx(1.0, abs=1e-6)
    assert state["vckh"] == pytest.approx(1.1, abs=1e-6)


def test_level_replica_in_triode():
    laws = model.Laws(law_runs(level=CHAIN))
    # 1.35 V: Vds 50 mV, 1e-3 * (2 * 0.1 * 0.05 - 0.05^2) = 7.5 uA on 30 and 10 kohm over the clamp
    state = laws.levels(1.35)
    assert state["level_current"] == pytest.approx(7.5e-6, rel=1e-5)
    assert state["middle"] == pytest.approx(0.7 + 0.225, abs=1e-5)
    assert state["vckh"] == pytest.approx(1.0, abs=1e-5)
    # The levels fall faster than the supply once the source is in triode.
    assert laws.levels(1.37)["vckh"] - laws.levels(1.36)["vckh"] > 0.01


def test_level_replica_diode_follows_its_current():
    level = dict(CHAIN, diode_gm=1e-4)
    laws = model.Laws(law_runs(level=level))
    # VSG = 1.1 + sqrt(I / 2.5e-4), so the source's Vds grows as its current falls
    state = laws.levels(1.3)
    vds = 1.3 - 1.1 - np.sqrt(state["level_current"] / 2.5e-4)
    assert state["level_vds"] == pytest.approx(vds, abs=1e-9)
    assert state["level_current"] == pytest.approx(1e-3 * model.triode_current(vds, LEVEL_OVERDRIVE), rel=1e-6)
    # at the fitted 10 uA the diode's VSG would take the whole 1.3 V
    assert state["level_vds"] > 0.01


def test_loop_rise_reaches_the_level_replica():
    laws = model.Laws(law_runs(level=CHAIN))
    assert laws.levels(1.35, 0.02)["level_current"] > laws.levels(1.35)["level_current"]
    assert laws.level_edge(1.62, 1.0) == pytest.approx(1.40, abs=2e-3)
    assert model.Laws(law_runs()).level_edge(1.62, 1.0) is None


def test_level_replica_in_triode_moves_the_failure_up():
    flat = model.Laws(law_runs())
    chain = model.Laws(law_runs(level=CHAIN))
    assert chain.loop_edge(1.62, 1.0) > flat.loop_edge(1.62, 1.0) + 0.02
    assert chain.current_share(1.33) < flat.current_share(1.33)


def test_latch_tail_below_the_replica_loses_current():
    laws = model.Laws(law_runs(latch_below=0.02))
    # 1.42 V: the replica sits at its Vdsat and the latch tail 20 mV lower
    assert laws.current_share(1.42) == pytest.approx((2 * 0.09 * 0.07 - 0.07 ** 2) / 0.09 ** 2, rel=1e-3)


def test_laws_need_every_figure_and_enough_runs():
    runs = law_runs()
    del runs[1.52]["ota_input_vdsat"]
    with pytest.raises(MeasurementError, match="1.520 V has no ota_input_vdsat"):
        model.Laws(runs)
    runs = law_runs()
    del runs[1.62]["level_diode_gm"]
    with pytest.raises(MeasurementError, match="1.620 V has no level_diode_gm"):
        model.Laws(runs)
    with pytest.raises(MeasurementError, match="at least 5"):
        model.Laws(law_runs(supplies=[1.62, 1.6, 1.58, 1.56]))


def closed_form_vmin(laws, sigma, level=0.5):
    """Supply (V) where the closed form's error probability first reaches level, 1 mV scan down."""
    for vdd in np.arange(1.62, 1.0, -1e-3):
        figures = laws.figures(vdd)
        up = np.array([figures[f"{kind}_margin_up_v"] for _, kind in model.LATCHES])
        down = np.array([figures[f"{kind}_margin_down_v"] for _, kind in model.LATCHES])
        if model.closed_form(up, down, sigma) >= level:
            return vdd
    raise AssertionError("no crossing")


def test_model_vmin_moves_with_sigma():
    from maize import vmin

    laws = model.Laws(law_runs())
    found = {}
    for sigma in (0.005, 0.05):
        curve = vmin.model_curve(laws, 1.62, sigma, 0.0)
        supplies = sorted(curve)
        found[sigma] = model.vmin(supplies, [curve[supply] for supply in supplies])[0.5]
    # the XOR's own draw on stage 1's master is missing from the closed form, hence 3 mV
    assert found[0.005] == pytest.approx(closed_form_vmin(laws, 0.005), abs=3e-3)
    assert found[0.05] == pytest.approx(closed_form_vmin(laws, 0.05), abs=3e-3)
    assert found[0.05] - found[0.005] > 0.006
    assert found[0.005] < found[0.05] < laws.loop_edge(1.62, 1.0)
