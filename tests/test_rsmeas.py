import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsmeas  # noqa: E402

VDD = 1.8


def step_curve(trip, gain=2000.0):
    """An inverter with a sharp trip point, as (input, output)."""
    x = np.linspace(0, VDD, 1801)
    return x, VDD / 2 * (1 - np.tanh(gain * (x - trip)))


def ramp(t0, t1, v0, v1, stop=20e-9):
    time = np.array([0.0, t0, t1, stop])
    return time, np.array([v0, v0, v1, v1])


# BUTTERFLY

def test_snm_of_sharp_inverters_is_smaller_lobe():
    # Lobes of min(0.8, 1.0) = 0.8 and min(1.0, 0.6) = 0.6 V.
    snm = rsmeas.butterfly_snm(step_curve(0.8), step_curve(0.6))
    assert snm == pytest.approx(0.6, abs=0.01)


def test_snm_picks_the_smaller_lobe_in_either_order():
    a = rsmeas.butterfly_snm(step_curve(0.8), step_curve(0.6))
    b = rsmeas.butterfly_snm(step_curve(0.6), step_curve(0.8))
    assert a == pytest.approx(b, abs=0.005)
    assert a == pytest.approx(0.6, abs=0.01)


def test_snm_of_symmetric_cell_is_half_supply():
    assert rsmeas.butterfly_snm(step_curve(0.9), step_curve(0.9)) == pytest.approx(0.9, abs=0.01)


def test_snm_of_hold_curves_that_stop_short_of_the_rails():
    # A hold butterfly of a 0.92 V cell: lobes close at the rails, a few mV past the sweeps' overlap.
    level = 0.92
    x = np.linspace(0, level, 361)
    y = level / 2 * (1 - np.tanh(60 * (x - 0.37)))
    assert rsmeas.butterfly_snm((x, y), (x, y)) == pytest.approx(0.37, abs=0.03)


def test_snm_of_monostable_cell_is_zero():
    # The second half follows its input, so the curves cross once.
    x = np.linspace(0, VDD, 181)
    assert rsmeas.butterfly_snm(step_curve(0.9), (x, 0.5 * x + 0.2)) == 0.0


def test_snm_rejects_garbled_curve():
    x, y = step_curve(0.9)
    y = y.copy()
    y[10] = np.nan
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.butterfly_snm((x, y), step_curve(0.9))
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.butterfly_snm((x[:2], y[:2]), step_curve(0.9))


# EDGES AND ACCESS

def test_crossing_on_rise_and_fall():
    time, value = ramp(1e-9, 2e-9, 0, VDD)
    assert rsmeas.crossing(time, value, 0.9, "rise") == pytest.approx(1.5e-9)
    assert rsmeas.crossing(time, value, 0.9, "fall") is None
    time, value = ramp(3e-9, 5e-9, VDD, 0)
    assert rsmeas.crossing(time, value, 0.45, "fall") == pytest.approx(4.5e-9)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.crossing(time, value, 0.45, "up")


def test_read_access_sao_falls_on_zero():
    wl = ramp(1e-9, 1.2e-9, 0, VDD)
    sao = ramp(3.0e-9, 3.2e-9, VDD, 0)
    saob = ramp(0, 0, VDD, VDD)
    seconds, bit = rsmeas.read_access(wl, sao, saob, 0, VDD, 0, 20e-9)
    assert bit == 0
    assert seconds == pytest.approx(2.0e-9, rel=1e-6)


def test_read_access_saob_falls_on_one():
    wl = ramp(1e-9, 1.2e-9, 0, VDD)
    sao = ramp(0, 0, VDD, VDD)
    saob = ramp(5.0e-9, 5.2e-9, VDD, 0)
    seconds, bit = rsmeas.read_access(wl, sao, saob, 1, VDD, 0, 20e-9)
    assert (bit, seconds) == (1, pytest.approx(4.0e-9, rel=1e-6))


def test_read_access_wrong_side_fails():
    wl = ramp(1e-9, 1.2e-9, 0, VDD)
    sao = ramp(3.0e-9, 3.2e-9, VDD, 0)
    saob = ramp(0, 0, VDD, VDD)
    assert rsmeas.read_access(wl, sao, saob, 1, VDD, 0, 20e-9) == (None, 0)


def test_read_access_neither_side_fails():
    wl = ramp(1e-9, 1.2e-9, 0, VDD)
    flat = ramp(0, 0, VDD, VDD)
    assert rsmeas.read_access(wl, flat, flat, 1, VDD, 0, 20e-9) == (None, None)


def test_edge_gap_sign_and_missing_edge():
    assert rsmeas.edge_gap(1e-9, 1.3e-9) == pytest.approx(0.3e-9)
    assert rsmeas.edge_gap(1.3e-9, 1e-9) == pytest.approx(-0.3e-9)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.edge_gap(None, 1e-9)


# WRITE PULSE

def word_line(rise, fall, stop=20e-9):
    time = np.array([0.0, rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12, stop])
    return time, np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])


def test_pulse_width_at_half_supply():
    rise, fall = rsmeas.pulse_width(*word_line(2e-9, 7e-9), VDD / 2)
    assert rise == pytest.approx(2e-9)
    assert fall == pytest.approx(7e-9)
    assert rsmeas.pulse_width(*word_line(2e-9, 7e-9), VDD / 2, after=3e-9) is None
    assert rsmeas.pulse_width(*word_line(2e-9, 7e-9), VDD / 2, before=6e-9) is None


def test_write_cross_of_zero_and_one():
    time = np.array([0.0, 3e-9, 4e-9, 20e-9])
    q = np.array([VDD, VDD, 0.0, 0.0])
    qb = np.array([0.0, 0.0, VDD, VDD])
    assert rsmeas.write_cross(time, q, qb, 0, 0.0) == pytest.approx(3.5e-9)
    assert rsmeas.write_cross(time, q, qb, 1, 0.0) is None
    assert rsmeas.write_cross(time, qb, q, 1, 0.0) == pytest.approx(3.5e-9)
    assert rsmeas.write_cross(time, q, qb, 0, 3.6e-9) is None


def test_cross_fraction_and_failed_writes():
    assert rsmeas.cross_fraction((2e-9, 12e-9), 3e-9) == pytest.approx(0.1)
    assert rsmeas.cross_fraction((2e-9, 4e-9), 5e-9) == pytest.approx(1.5)
    assert rsmeas.cross_fraction(None, 3e-9) == rsmeas.FAIL_FRACTION
    assert rsmeas.cross_fraction((2e-9, 12e-9), None) == rsmeas.FAIL_FRACTION
    assert rsmeas.cross_fraction((2e-9, 12e-9), 1e-9) == rsmeas.FAIL_FRACTION


# PEAKS

def test_highest_names_the_node_and_time():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    waves = {"bl": (time, [1.8, 2.3, 1.9, 1.8]), "blb": (time, [1.8, 2.1, 2.45, 1.8]), "wdg": (time, [0.0, 1.8, 1.8, 1.8])}
    assert rsmeas.highest(waves, ["bl", "blb", "wdg"]) == (2.45, "blb", 2e-9)
    assert rsmeas.highest(waves, ["wdg", "bl"]) == (2.3, "bl", 1e-9)


def test_highest_takes_the_first_node_on_a_tie():
    time = [0.0, 1e-9]
    waves = {"a": (time, [1.8, 1.8]), "b": (time, [1.8, 1.8])}
    assert rsmeas.highest(waves, ["b", "a"]) == (1.8, "b", 0.0)


def test_highest_fails_on_a_missing_or_broken_wave():
    time = [0.0, 1e-9]
    waves = {"bl": (time, [1.8, math.nan]), "blb": (time, [1.8]), "wdg": ([], [])}
    for names in (["bl"], ["blb"], ["wdg"], ["other"], []):
        with pytest.raises(rsmeas.MeasureError):
            rsmeas.highest(waves, names)


# SEARCH AND COUNTS

def test_bisect_finds_a_falling_target():
    # SNM-like curve that falls with a smaller bridge: 200 mV * R / (R + 100k).
    found = rsmeas.bisect(lambda r: 0.2 * r / (r + 1e5), 1e3, 1e9, 0.1)
    assert found == pytest.approx(1e5, rel=1e-3)


def test_bisect_rejects_unbracketed_target():
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.bisect(lambda r: r, 1.0, 2.0, 5.0)


def test_bit_errors_and_counts():
    assert rsmeas.bit_errors(0x5555, 0x5555) == 0
    assert rsmeas.bit_errors(0x5555, 0xAAAA) == 16
    assert rsmeas.bit_errors(0xFFFF, 0xFDFF) == 1
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.bit_errors(None, 0)
    assert rsmeas.counted(0, 34, 34) == 0
    assert rsmeas.counted(0, 34, 17) == rsmeas.FAIL_COUNT


# CURRENT

def test_average_current_adds_supplies():
    time = np.linspace(0, 1e-6, 1001)
    i_vdd, i_vddm = np.full_like(time, 20e-6), np.full_like(time, 40e-6)
    value = rsmeas.average_current(time, [i_vdd, i_vddm], 100e-9, 200e-9, 4)
    assert value == pytest.approx(60e-6, rel=1e-6)


def test_average_current_of_pulses_over_whole_cycles():
    period = 100e-9
    time = np.linspace(0, 1e-6, 100001)
    pulse = np.where((time % period) < 10e-9, 1e-3, 0.0)
    value = rsmeas.average_current(time, [pulse], period, 300e-9, 5)
    assert value == pytest.approx(0.1e-3, rel=0.01)


def test_average_current_rejects_partial_or_outside_window():
    time = np.linspace(0, 1e-6, 1001)
    one = [np.ones_like(time)]
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.average_current(time, one, 100e-9, 0, 2.5)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.average_current(time, one, 100e-9, 500e-9, 6)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.average_current(time, [], 100e-9, 0, 2)


def test_charge_of_two_supplies():
    time = np.linspace(0, 1e-6, 1001)
    value = rsmeas.charge(time, [np.full_like(time, 20e-6), np.full_like(time, 40e-6)], 100e-9, 300e-9)
    assert value == pytest.approx(60e-6 * 200e-9, rel=1e-6)


def test_charge_keeps_a_spike_between_grid_points():
    # A 1 mA spike of 2 ps on a run with irregular points: 1 fC.
    time = np.array([0.0, 50e-9, 50.0e-9 + 1e-12, 50e-9 + 3e-12, 50e-9 + 4e-12, 100e-9])
    current = np.array([0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0])
    assert rsmeas.charge(time, [current], 0.0, 100e-9) == pytest.approx(3e-15, rel=1e-3)


def test_charge_rejects_bad_windows():
    time = np.linspace(0, 1e-6, 1001)
    one = [np.ones_like(time)]
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.charge(time, one, 500e-9, 400e-9)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.charge(time, one, 900e-9, 1.1e-6)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.charge(time, [], 0, 100e-9)


def test_charge_by_kind_averages_each_kind():
    period = 100e-9
    time = np.linspace(0, 400e-9, 40001)
    # Writes draw 2 mA for 2 ns, reads 1 mA for 2 ns.
    current = np.where((time % period) < 2e-9, np.where((time // period) % 2 == 0, 2e-3, 1e-3), 0.0)
    cycles = [("write" if index % 2 == 0 else "read", index * period, (index + 1) * period) for index in range(4)]
    found = rsmeas.charge_by_kind(time, [current], cycles)
    assert found["write"] == pytest.approx(4e-12, rel=0.01)
    assert found["read"] == pytest.approx(2e-12, rel=0.01)
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.charge_by_kind(time, [current], [])


def test_settled_level():
    time = np.linspace(0, 2e-3, 201)
    still = np.full_like(time, 0.7)
    moving = 0.7 + 5.0 * time
    assert rsmeas.settled(time, still, 0.5e-3, 1.0)[0]
    ok, slope = rsmeas.settled(time, moving, 0.5e-3, 1.0)
    assert not ok and slope == pytest.approx(5.0)


# FILES

def test_read_wrdata_and_garbled_file(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 0 0 1\n1e-9 1.8 1e-9 0\n")
    found = rsmeas.read_wrdata(good, ["a", "b"])
    assert found["b"][1][1] == 0.0
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.read_wrdata(good, ["a"])
    bad = tmp_path / "bad.dat"
    bad.write_text("0 x\n")
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.read_wrdata(bad, ["a"])
    with pytest.raises(rsmeas.MeasureError):
        rsmeas.read_wrdata(tmp_path / "none.dat", ["a"])
