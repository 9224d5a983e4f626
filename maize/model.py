"""Chip-error probability against supply, from the block runs, by Monte Carlo over latch mismatch."""

import numpy as np
from scipy.special import erfc, ndtri

from maize import reference
from maize.measure import MeasurementError

CHIPS = 64
RUNS = 20000
SEED = 1023
LEVELS = (0.01, 0.5, 0.99)

# The register's twenty latches in data order, by the kind of latch in the flip-flop run that
# stands for each. Stage 3's master carries the reset pair, and its slave reads that master.
LATCHES = tuple((f"{kind}{stage}", ("reset_" if stage == 3 else "") + role)
                for stage in range(1, reference.STAGES + 1)
                for kind, role in (("m", "master"), ("s", "slave")))


def q_function(x):
    """Probability (0..1) that a standard Gaussian exceeds x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def decision_error_probability(margin, sigma):
    """Probability (0..1) that a Gaussian offset of sigma (V) exceeds a margin (V): Q(m/sigma)."""
    return q_function(np.asarray(margin, dtype=float) / sigma)


def any_error_probability(probabilities):
    """Probability (0..1) that at least one of independent decisions fails: 1 - prod(1 - P)."""
    return 1 - np.prod(1 - np.asarray(probabilities, dtype=float))


def closed_form(margins_up, margins_down, sigma):
    """Run error probability (0..1) of latches with Gaussian offsets and no jitter.

    A latch fails when its offset exceeds the rising margin or falls under minus the falling one,
    so P = 1 - (Phi(up/sigma) - Phi(-down/sigma)) a latch, and 1 - prod(1 - P) a run.
    """
    up = np.asarray(margins_up, dtype=float) / sigma
    down = np.asarray(margins_down, dtype=float) / sigma
    inside = np.clip(q_function(-up) - q_function(down), 0, 1)
    return any_error_probability(1 - inside)


def transitions(chips=CHIPS):
    """Rising and falling transitions that each stage passes in a run of chips, from the reference."""
    code = reference.sequence(chips + reference.STAGES)
    steps = np.diff(code.astype(int))
    return int(np.count_nonzero(steps > 0)), int(np.count_nonzero(steps < 0))


def worst_of(generator, count, shape):
    """Largest of count standard Gaussian draws, for each element of shape, by the inverse CDF."""
    if count < 1:
        return np.full(shape, -np.inf)
    return ndtri(generator.random(shape) ** (1 / count))


def monte_carlo(margins_up, margins_down, sigma, noise=None, decisions=(1, 1), runs=RUNS, seed=SEED,
                extra_offset=None):
    """Share (0..1) of simulated runs in which any latch decides wrongly.

    Each run draws one offset of sigma (V) a latch; each of its rising and falling decisions
    (counts in decisions) adds Gaussian noise of noise (V rms, per latch), and only the worst of
    them counts. extra_offset maps a latch index to one more offset drawn for it, as the XOR adds
    its own to stage 1's master.
    """
    up = np.asarray(margins_up, dtype=float)
    down = np.asarray(margins_down, dtype=float)
    noise = np.zeros_like(up) if noise is None else np.asarray(noise, dtype=float)
    generator = np.random.default_rng(seed)
    shape = (runs, up.size)

    offsets = sigma * generator.standard_normal(shape)
    for index in (extra_offset or ()):
        offsets[:, index] += sigma * generator.standard_normal(runs)
    worst_rising = noise * worst_of(generator, decisions[0], shape)
    worst_falling = noise * worst_of(generator, decisions[1], shape)

    failed = (offsets + worst_rising > up) | (-offsets + worst_falling > down)
    return float(np.mean(np.any(failed, axis=1)))


def register_margins(flip_flop):
    """Rising and falling margins (V) and data slopes (V/s) of the twenty register latches."""
    up = np.array([flip_flop[f"{kind}_margin_up_v"] for _, kind in LATCHES])
    down = np.array([flip_flop[f"{kind}_margin_down_v"] for _, kind in LATCHES])
    slopes = np.array([flip_flop[f"{kind}_slope_v_per_s"] for _, kind in LATCHES])
    return up, down, slopes


def error_probability(flip_flop, sigma, jitter, chips=CHIPS, runs=RUNS, seed=SEED):
    """Chip-error probability (0..1) of a run of chips at one supply.

    flip_flop holds that supply's margins and slopes, sigma is the offset spread (V) and jitter the
    clock's (s rms).
    """
    # The XOR's upper pairs and loads are the latch's read pair and loads, so its offset is drawn
    # with the same sigma and adds to that of stage 1's master, which reads it.
    up, down, slopes = register_margins(flip_flop)
    return monte_carlo(up, down, sigma, jitter * slopes, transitions(chips), runs, seed,
                       extra_offset=[0])


def _sorted(supplies, probabilities):
    supplies = np.asarray(supplies, dtype=float)
    probabilities = np.asarray(probabilities, dtype=float)
    if supplies.shape != probabilities.shape or supplies.size < 2:
        raise MeasurementError(f"{supplies.size} supplies and {probabilities.size} probabilities, "
                               "two or more of each needed")
    order = np.argsort(supplies)
    supplies, probabilities = supplies[order], probabilities[order]
    if np.any(np.diff(supplies) <= 0):
        raise MeasurementError("the supply grid repeats a supply")
    return supplies, probabilities


def _last_failing(supplies, probabilities, level):
    failing = np.flatnonzero(probabilities >= level)
    if failing.size == 0:
        raise MeasurementError(f"the error probability stays under {level:g} down to "
                               f"{supplies[0]:.4g} V, the bottom of the grid")
    low = failing[-1]
    if low == supplies.size - 1:
        raise MeasurementError(f"the error probability is {probabilities[low]:.3g} at "
                               f"{supplies[low]:.4g} V, the top of the grid, not under {level:g}")
    return low


def crossing(supplies, probabilities, level):
    """Supply (V) below which the error probability first reaches level, interpolated on the grid.

    The grid is scanned down from its top supply, which must stay under level; the answer lies
    between the lowest supply still under it and the grid point below.
    """
    supplies, probabilities = _sorted(supplies, probabilities)
    low = _last_failing(supplies, probabilities, level)
    share = (level - probabilities[low]) / (probabilities[low + 1] - probabilities[low])
    return float(supplies[low] + share * (supplies[low + 1] - supplies[low]))


def vmin(supplies, probabilities, levels=LEVELS):
    """Minimum working supply (V) at each probability level, by level."""
    return {level: crossing(supplies, probabilities, level) for level in levels}


def brackets(supplies, probabilities, levels=LEVELS):
    """Grid intervals (V, V) in which the error probability crosses the levels, each once."""
    supplies, probabilities = _sorted(supplies, probabilities)
    found = []
    for level in levels:
        low = _last_failing(supplies, probabilities, level)
        pair = (float(supplies[low]), float(supplies[low + 1]))
        if pair not in found:
            found.append(pair)
    return found
