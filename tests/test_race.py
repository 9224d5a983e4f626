import numpy as np
import pytest

from maize import race
from maize.measure import MeasurementError

PERIOD = 2e-9
STEP = 1e-12


def square(time, first_edge, period=PERIOD):
    """+1 from each rising edge for half a period, -1 otherwise."""
    phase = np.mod(time - first_edge, period)
    return np.where(phase < period / 2, 1.0, -1.0)


def closing_share(time, edges, close_after):
    """Read share that falls linearly from 1 to 0 over 40 ps, close_after (s) past each edge."""
    share = np.ones_like(time)
    for edge in edges:
        start = edge + close_after - 20e-12
        falling = (time >= start) & (time < edge + PERIOD / 2)
        share[falling] = np.clip(1 - (time[falling] - start) / 40e-12, 0, 1)
    return share


def test_margin_is_crossing_minus_closing():
    time = np.arange(0, 10 * PERIOD, STEP)
    edges = np.arange(1, 9) * PERIOD
    share = closing_share(time, edges, 50e-12)
    # the input flips 120 ps after every edge
    gate = square(time, edges[0] + 120e-12, 2 * PERIOD)
    found = race.margins(time, share, gate, edges, PERIOD)
    # share crosses 0.05 at 50 ps - 20 ps + 0.95 * 40 ps = 68 ps; the gate at 120 ps
    assert found.size >= 6
    assert found.min() == pytest.approx(52e-12, abs=1.5e-12)


def test_margin_goes_negative_when_the_input_crosses_before_closing():
    time = np.arange(0, 10 * PERIOD, STEP)
    edges = np.arange(1, 9) * PERIOD
    share = closing_share(time, edges, 100e-12)
    gate = square(time, edges[0] + 40e-12, 2 * PERIOD)
    found = race.margins(time, share, gate, edges, PERIOD)
    assert found.min() == pytest.approx(40e-12 - 118e-12, abs=1.5e-12)


def test_an_input_crossing_before_the_edge_scores_negative():
    time = np.arange(0, 10 * PERIOD, STEP)
    edges = np.arange(1, 9) * PERIOD
    share = closing_share(time, edges, 50e-12)
    # a late input: it flips 100 ps before every edge, while the latch still reads
    gate = square(time, edges[0] - 100e-12, 2 * PERIOD)
    found = race.margins(time, share, gate, edges, PERIOD)
    assert found.size >= 6
    assert found.max() == pytest.approx(-100e-12 - 68e-12, abs=1.5e-12)


def test_margin_skips_edges_where_the_input_holds():
    time = np.arange(0, 10 * PERIOD, STEP)
    edges = np.arange(1, 9) * PERIOD
    share = closing_share(time, edges, 50e-12)
    assert race.margins(time, share, np.ones_like(time), edges, PERIOD).size == 0


def test_dip_is_share_of_the_held_level():
    time = np.arange(0, 6 * PERIOD, STEP)
    out = np.full_like(time, 0.3)
    edge = 2 * PERIOD
    dip = (time > edge) & (time < edge + 60e-12)
    out[dip] = 0.15
    found = race.dips(time, out, np.array([edge]), PERIOD)
    assert found.max() == pytest.approx(0.5, abs=0.01)


def test_dip_ignores_a_latch_that_reads_a_new_value():
    time = np.arange(0, 6 * PERIOD, STEP)
    edge = 2 * PERIOD
    out = np.where(time < edge + 100e-12, 0.3, -0.3)
    assert race.dips(time, out, np.array([edge]), PERIOD).size == 0


def synthetic_record(margin_by_latch, periods=12):
    """A race record whose latches close 50 ps after their edge and see their input flip later."""
    time = np.arange(0, periods * PERIOD, 2 * STEP)
    ck = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    data = {"ck": ck, "ckb": -ck}
    rising = np.arange(1, periods) * PERIOD
    falling = rising - PERIOD / 2
    for name in race.latch_names():
        closing = rising if name[0] == "m" else falling
        share = closing_share(time, closing, 50e-12)
        data[f"{name}_read"] = 0.07 * share
        flip = 68e-12 + margin_by_latch.get(name, 100e-12)
        data[f"{name}_gate"] = square(time, closing[0] + flip, 2 * PERIOD)
        data[f"{name}_out"] = np.where(square(time, closing[0], 4 * PERIOD) > 0, 0.3, -0.3)
    return time, data


@pytest.mark.parametrize("first, second", [("m4", "s7"), ("s7", "m4")])
def test_worst_margin_is_picked_in_either_order(first, second):
    time, data = synthetic_record({first: 30e-12, second: 80e-12})
    figures = race.measure(time, data, 500)
    assert figures["race_margin_ps"] == pytest.approx(30, abs=2)
    worst_kind = "master" if first[0] == "m" else "slave"
    assert figures[f"{worst_kind}_margin_ps"] == pytest.approx(30, abs=2)


def test_a_wrong_clock_period_fails():
    time, data = synthetic_record({})
    with pytest.raises(MeasurementError):
        race.measure(time, data, 250)


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    assert race.main(["--file", str(tmp_path / "none.dat"), "--chip-rate", "500"]) == 1
    garbled = tmp_path / "race.dat"
    garbled.write_text("time ck ckb\n0 1 x\n1e-12 1 1\n")
    assert race.main(["--file", str(garbled), "--chip-rate", "500"]) == 1
    assert "race.dat" in capsys.readouterr().err
