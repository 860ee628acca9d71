import numpy as np
import pytest

from wintone import pfd, records

VDD = 1.8
PERIOD = 1.4e-6
READ = 0.4e-6


def square(time, first, period):
    """A phase high for the first half of each period from its first rising edge."""
    return np.where((time >= first) & (((time - first) % period) < period / 2), VDD, 0.0)


def synthetic(advance=0.3e-6, samples=None):
    """One detector pair with P ahead of M by advance, and outputs that an ideal PFD would show."""
    time = np.arange(0, 12e-6, 1e-9)
    record = {"time": time, "v(p)": square(time, 1.0e-6, PERIOD), "v(m)": square(time, 1.0e-6 + advance, PERIOD)}
    edges_p = records.crossings(record, "v(p)", VDD / 2)
    edges_m = records.crossings(record, "v(m)", VDD / 2)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for when in samples:
        state = pfd.ideal_state(edges_p, edges_m, when)
        shown = (time >= when + READ) & (time < when + READ + 0.5e-6)
        up[shown] = VDD if state > 0 else 0.0
        down[shown] = VDD if state < 0 else 0.0
    record["v(up)"], record["v(dn)"] = up, down
    return record


def test_ideal_state_follows_the_leading_input():
    assert pfd.ideal_state([1.0], [2.0], 1.5) == 1
    assert pfd.ideal_state([1.0], [2.0], 2.5) == 0
    assert pfd.ideal_state([2.0], [1.0], 1.5) == -1
    assert pfd.ideal_state([2.0], [1.0], 2.5) == 0


def test_ideal_state_holds_a_set_flop():
    # a second edge on the set side changes nothing, so one edge of the other side clears it
    assert pfd.ideal_state([1.0, 2.0], [3.0], 2.5) == 1
    assert pfd.ideal_state([1.0, 2.0], [3.0], 3.5) == 0
    assert pfd.ideal_state([3.0], [1.0, 2.0], 3.5) == 0
    assert pfd.ideal_state([2.0, 3.0], [1.0], 3.5) == 1


def test_ideal_outputs_give_no_error():
    samples = np.arange(2.25e-6, 11e-6, 0.5e-6)
    record = synthetic(samples=samples)
    wrong, checked, skipped = pfd.errors(record, [("v(p)", "v(m)")], ["v(up)"], ["v(dn)"], samples, VDD, READ, 3e-9, 0.5e-6)
    assert wrong == 0 and checked + skipped == len(samples) and checked > 10


def test_a_wrong_sample_is_counted():
    samples = np.arange(2.25e-6, 11e-6, 0.5e-6)
    record = synthetic(samples=samples)
    flipped = (record["time"] >= samples[5] + READ) & (record["time"] < samples[5] + READ + 0.5e-6)
    record["v(dn)"] = np.where(flipped, VDD - record["v(dn)"], record["v(dn)"])
    wrong, _, _ = pfd.errors(record, [("v(p)", "v(m)")], ["v(up)"], ["v(dn)"], samples, VDD, READ, 3e-9, 0.5e-6)
    assert wrong == 1


def test_a_sample_at_an_edge_is_skipped():
    record = synthetic(samples=[])
    edge = records.crossings(record, "v(p)", VDD / 2)[1]
    samples = np.array([2.2e-6, edge + 1e-9])
    wrong, checked, skipped = pfd.errors(record, [("v(p)", "v(m)")], ["v(up)"], ["v(dn)"], samples, VDD, READ, 3e-9, 0.5e-6)
    assert skipped == 1 and checked == 1


def test_a_phase_that_never_moves_fails():
    samples = np.arange(2.25e-6, 11e-6, 0.5e-6)
    record = synthetic(samples=samples)
    record["v(m)"] = np.zeros_like(record["time"])
    with pytest.raises(records.RecordError):
        pfd.errors(record, [("v(p)", "v(m)")], ["v(up)"], ["v(dn)"], samples, VDD, READ, 3e-9, 0.5e-6)


def test_no_sample_fails():
    record = synthetic(samples=[])
    with pytest.raises(records.RecordError):
        pfd.errors(record, [("v(p)", "v(m)")], ["v(up)"], ["v(dn)"], [], VDD, READ, 3e-9, 0.5e-6)


def test_a_missing_output_column_fails(tmp_path):
    path = tmp_path / "pfd.txt"
    path.write_text("time v(p) v(m)\n0 0 0\n1e-6 1.8 0\n")
    with pytest.raises(records.RecordError):
        records.read_wrdata(path, ["v(p)", "v(m)", "v(up)", "v(dn)"])
