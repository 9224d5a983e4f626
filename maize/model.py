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


# laws, fitted on the flip-flop runs above the failure

KINDS = ("reset_master", "reset_slave", "master", "slave")
SIDES = ("up", "down")
MARGIN_NAMES = tuple(f"{kind}_margin_{side}_v" for kind in KINDS for side in SIDES)
SLOPE_NAMES = tuple(f"{kind}_slope_v_per_s" for kind in KINDS)
HEADROOM_NAMES = ("latch_tail_min_v", "replica_tail_v", "replica_vdsat", "ota_input_vds",
                  "ota_input_vdsat", "vbn_source_gm", "vbn_source_gds", "vbn_diode_gm", "vbn_diode_gds",
                  "reset_high_v", "reset_tail_ratio", "reset_vdsat")
LEVEL_NAMES = ("vckh_v", "level_middle_v", "level_source_current", "level_source_vds", "level_source_vdsat",
               "level_mirror_current", "level_diode_vsg", "level_diode_gm", "level_clamp_vgs",
               "level_clamp_gm")
RESET_MARGIN = "reset_master_margin_up_v"
LAW_NAMES = MARGIN_NAMES + SLOPE_NAMES + HEADROOM_NAMES + LEVEL_NAMES
MIN_RUNS = 5
BISECTIONS = 60


def overdrive_demand(vds, overdrive):
    """Rise (V) of the tail's gate overdrive that keeps its saturated current at a Vds (V) in triode.

    In saturation the tail passes K*Vov^2 and in triode K*(2*Vov'*Vds - Vds^2), so holding the
    current takes Vov' = (Vov^2 + Vds^2) / (2*Vds), a rise of (Vov - Vds)^2 / (2*Vds).
    """
    vds = np.asarray(vds, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        rise = np.where(vds > 0, (overdrive - vds) ** 2 / (2 * vds), np.inf)
    return np.where(vds < overdrive, rise, 0.0)


def idle_share(level, switching):
    """Share (0..0.5) of a square-law pair's current left on its off side at a differential input.

    switching is the input (V) that steers the whole current, the on device's Vdsat. With
    x = |level| / switching the pair splits its current by x*sqrt(2 - x^2).
    """
    x = np.clip(np.abs(np.asarray(level, dtype=float)) / switching, 0, 1)
    return (1 - x * np.sqrt(2 - x ** 2)) / 2


def triode_current(vds, overdrive):
    """Current of a tail at Vds (V) and gate overdrive (V), in units of K (A/V^2), square law."""
    vds = np.clip(np.asarray(vds, dtype=float), 0, None)
    return np.where(vds < overdrive, 2 * overdrive * vds - vds ** 2, overdrive ** 2)


def square_law_diode(current, gm):
    """Threshold (V) and K (A/V^2) of a diode-connected device from its current (A) and gm (S).

    The overdrive of a square-law device is 2*I/gm, so V = Vt + sqrt(I/K) with K = gm^2/(4*I).
    """
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    return 2 * current / gm, gm ** 2 / (4 * current)


def bisect(function, low, high, count=BISECTIONS):
    """Root (x) of a decreasing function between low and high, or the end it never crosses."""
    if function(low) <= 0:
        return low
    if function(high) >= 0:
        return high
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Laws:
    """The model's laws against supply, fitted on flip-flop figures by supply (V) above the failure.

    Margins and data slopes follow the supply linearly, because the replica loop holds the swing at
    0.2*VDD. The tails' Vds hang below the clock levels that clkin's level replica sets, and that
    replica's current source runs into triode as the supply falls, so the levels are carried down by
    its square law rather than by a fit. The loop raises VBN to hold the replica tail's current once
    it leaves saturation, as far as the OTA's output range allows, and the raise reaches the level
    replica's source too.
    """

    def __init__(self, runs):
        supplies = np.array(sorted(runs), dtype=float)
        if supplies.size < MIN_RUNS:
            raise MeasurementError(f"{supplies.size} flip-flop runs, at least {MIN_RUNS} needed for the laws")
        for vdd in supplies:
            missing = [name for name in LAW_NAMES if name not in runs[vdd]]
            if missing:
                raise MeasurementError(f"the run at {vdd:.3f} V has no " + ", ".join(missing))
        values = {name: np.array([runs[vdd][name] for vdd in supplies]) for name in LAW_NAMES}
        self.supplies = supplies

        def line(quantity):
            return np.polyfit(supplies, quantity, 1)

        self.lines = {name: line(values[name]) for name in MARGIN_NAMES + SLOPE_NAMES}
        self.overdrive = line(values["replica_vdsat"])

        # level replica: VBN source under the pfet diode, mirrored into the VCKH chain
        source = values["level_source_current"]
        mirrored = values["level_mirror_current"]
        self.source_overdrive = line(values["level_source_vdsat"])
        self.source_k = line(source / triode_current(values["level_source_vds"],
                                                     values["level_source_vdsat"]))
        diode_overdrive, diode_k = square_law_diode(source, values["level_diode_gm"])
        self.diode_threshold = line(values["level_diode_vsg"] - diode_overdrive)
        self.diode_k = line(diode_k)
        self.mirror_ratio = line(mirrored / source)
        clamp_overdrive, clamp_k = square_law_diode(mirrored, values["level_clamp_gm"])
        self.clamp_threshold = line(values["level_clamp_vgs"] - clamp_overdrive)
        self.clamp_k = line(clamp_k)
        self.middle_resistance = line((values["level_middle_v"] - values["level_clamp_vgs"]) / mirrored)
        self.high_resistance = line((values["vckh_v"] - values["level_middle_v"]) / mirrored)

        # tails below the levels: clock device's Vgs and the skew drop, the replica under VCKH and
        # the least latch tail under the clock's middle
        self.replica_drop = line(values["vckh_v"] - values["replica_tail_v"])
        self.latch_drop = line(values["level_middle_v"] - values["latch_tail_min_v"])

        # OTA output room above its input device's Vdsat, and VBN's rise for a volt of it
        self.loop_range = line(values["ota_input_vds"] - values["ota_input_vdsat"])
        gain = values["vbn_source_gm"] / (values["vbn_diode_gm"] + values["vbn_diode_gds"]
                                          + values["vbn_source_gds"])
        self.vbn_gain = line(gain)

        # rstin's idle level and stage 3's reset pair
        self.reset_level = line(np.abs(values["reset_high_v"]))
        self.reset_ratio = line(values["reset_tail_ratio"])
        self.reset_switching = line(values["reset_vdsat"])

    def levels(self, vdd, rise=0.0):
        """Level replica at a supply (V) with VBN raised by rise (V): source current and Vds, levels.

        The source's Vds is the supply less the pfet diode's VSG at the source's own current, so the
        current is found by bisection on the square law in triode.
        """
        k = np.polyval(self.source_k, vdd)
        overdrive = np.polyval(self.source_overdrive, vdd) + rise
        threshold = np.polyval(self.diode_threshold, vdd)
        diode_k = np.polyval(self.diode_k, vdd)

        def vds(current):
            return vdd - threshold - np.sqrt(max(current, 0.0) / diode_k)

        def excess(current):
            return float(k * triode_current(vds(current), overdrive)) - current

        current = bisect(excess, 0.0, k * overdrive ** 2)
        mirrored = np.polyval(self.mirror_ratio, vdd) * current
        clamp = np.polyval(self.clamp_threshold, vdd) + np.sqrt(mirrored / np.polyval(self.clamp_k, vdd))
        middle = clamp + np.polyval(self.middle_resistance, vdd) * mirrored
        high = middle + np.polyval(self.high_resistance, vdd) * mirrored
        return {"level_current": current, "level_vds": vds(current), "level_overdrive": overdrive,
                "middle": middle, "vckh": high}

    def headroom(self, vdd):
        """Tail, level and loop quantities (V) at a supply (V), from the laws.

        The VBN rise is the one at which the replica tail's demand, at the Vds that the raised level
        replica gives it, meets the rise, or the loop's room if that is less.
        """
        overdrive = np.polyval(self.overdrive, vdd)
        room = np.polyval(self.vbn_gain, vdd) * max(np.polyval(self.loop_range, vdd), 0.0)
        replica_drop = np.polyval(self.replica_drop, vdd)

        def shortfall(rise):
            vds = self.levels(vdd, rise)["vckh"] - replica_drop
            return float(overdrive_demand(vds, overdrive)) - rise

        rise = bisect(shortfall, 0.0, room)
        state = self.levels(vdd, rise)
        replica = state["vckh"] - replica_drop
        demand = float(overdrive_demand(replica, overdrive))
        state.update({"overdrive": overdrive, "replica_vds": replica,
                      "latch_vds": state["middle"] - np.polyval(self.latch_drop, vdd), "demand": demand,
                      "room": room, "held": demand <= room * (1 + 1e-9), "gate": overdrive + rise})
        return state

    def current_share(self, vdd):
        """Least latch tail's current against the replica's saturated current at the supply (V)."""
        state = self.headroom(vdd)
        latch = triode_current(state["latch_vds"], state["gate"])
        return float(latch / state["overdrive"] ** 2)

    def reset_leak(self, vdd):
        """Current that stage 3's idle reset pair pulls from QN, against the replica's saturated one.

        rstin's tails share the latches' headroom, so its idle level shrinks with the current
        share, while the reset pair's own tail has no clock device above it and keeps its current.
        That tail sits on VBN in saturation, so the loop's rise scales its current by the square of
        the overdrive's growth, and the pair's switching voltage by the growth itself.
        """
        state = self.headroom(vdd)
        growth = state["gate"] / state["overdrive"]
        level = self.current_share(vdd) * np.polyval(self.reset_level, vdd)
        leak = idle_share(level, growth * np.polyval(self.reset_switching, vdd))
        return float(growth ** 2 * np.polyval(self.reset_ratio, vdd) * leak)

    def figures(self, vdd):
        """Margins (V) and data slopes (V/s) of every latch kind at a supply (V), from the laws."""
        share = self.current_share(vdd)
        figures = {name: share * np.polyval(self.lines[name], vdd) for name in MARGIN_NAMES + SLOPE_NAMES}

        # The leak pulls QN down and holds the master at 1, against its rising decisions, by its
        # share of the swing the saturated tail would give.
        figures[RESET_MARGIN] -= self.reset_leak(vdd) * np.polyval(self.lines[RESET_MARGIN], vdd)
        return figures

    def _first(self, top, bottom, test, step=1e-3):
        for vdd in np.arange(top, bottom - step / 2, -step):
            if test(self.headroom(vdd)):
                return float(round(vdd, 4))
        return None

    def saturation_edge(self, top, bottom, step=1e-3):
        """Highest supply (V) under top at which the replica tail's Vds falls to its Vdsat, or None."""
        return self._first(top, bottom, lambda state: state["replica_vds"] < state["overdrive"], step)

    def level_edge(self, top, bottom, step=1e-3):
        """Highest supply (V) under top at which the level replica's source leaves saturation, or None."""
        return self._first(top, bottom, lambda state: state["level_vds"] < state["level_overdrive"], step)

    def loop_edge(self, top, bottom, step=1e-3):
        """Highest supply (V) under top at which the loop can no longer hold the replica, or None."""
        return self._first(top, bottom, lambda state: not state["held"], step)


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
