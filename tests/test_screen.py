import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsmeas  # noqa: E402
import screen  # noqa: E402

VDD = 1.8


def falling_level(stop=100e-9):
    """A level falling 1 V in 100 ns, from 1.0 to 0 V."""
    time = np.linspace(0, stop, 1001)
    return time, 1.0 - time / stop


# FLIP LEVEL

def test_first_flip_reads_level_at_the_fall():
    time, level = falling_level()
    node = np.where(time < 40e-9, VDD, 0.0)
    assert screen.first_flip(time, level, node, 0, 100e-9, VDD) == pytest.approx(0.6, abs=2e-3)


def test_first_flip_without_a_flip_fails():
    time, level = falling_level()
    with pytest.raises(rsmeas.MeasureError):
        screen.first_flip(time, level, np.full_like(time, VDD), 0, 100e-9, VDD)


# WINDOW POSITION

def test_window_position_ends_and_middle():
    assert screen.window_position(0.70, 0.70, 0.80) == pytest.approx(0)
    assert screen.window_position(0.80, 0.70, 0.80) == pytest.approx(100)
    assert screen.window_position(0.76, 0.70, 0.80) == pytest.approx(60)
    assert screen.window_position(0.68, 0.70, 0.80) == pytest.approx(-20)


def test_window_position_swapped_edges_fail():
    with pytest.raises(rsmeas.MeasureError):
        screen.window_position(0.75, 0.80, 0.70)


# OVERSHOOT

def test_overshoot_is_the_fall_after_the_freeze():
    time = np.linspace(0, 20e-9, 2001)
    # 3 mV/ns until 10 ns, then 2 mV more over 1 ns, then flat
    level = 0.8 - 3e6 * np.minimum(time, 10e-9) - 2e6 * np.clip(time - 10e-9, 0, 1e-9)
    moved, lowest = screen.overshoot(time, level, 10e-9, 19e-9)
    assert moved == pytest.approx(2e-3, abs=1e-4)
    assert lowest == pytest.approx(0.8 - 0.032, abs=1e-4)


def test_overshoot_of_a_rising_level_is_zero():
    time = np.linspace(0, 20e-9, 201)
    moved, _ = screen.overshoot(time, 0.7 + 1e6 * time, 5e-9, 15e-9)
    assert moved == pytest.approx(0)


def test_overshoot_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(rsmeas.MeasureError):
        screen.overshoot(time, np.zeros_like(time), 15e-9, 25e-9)


# STEP AT A FLIP

def test_step_against_a_moving_reference():
    time = np.linspace(0, 10e-9, 1001)
    reference = 0.8 - 1e6 * time
    column = reference - np.where(time > 5e-9, 0.02, 0.0)
    assert screen.step(time, column, reference, 5e-9, 1e-9) == pytest.approx(-0.02, abs=1e-6)
    assert screen.step(time, reference, column, 5e-9, 1e-9) == pytest.approx(0.02, abs=1e-6)


# FLIP COUNTS

def test_flip_counts_bridged_and_others_apart():
    pattern = {"a": 1, "b": 1, "c": 0, "d": 0}
    states = {"a": 0.0, "b": VDD, "c": VDD, "d": 0.9}
    assert screen.flip_counts(states, pattern, VDD, "a") == (1, 2)
    assert screen.flip_counts(states, pattern, VDD, "c") == (1, 2)
    assert screen.flip_counts({"a": VDD, "b": VDD, "c": 0.0, "d": 0.0}, pattern, VDD, "a") == (0, 0)


def test_flip_counts_missing_cell_fails():
    with pytest.raises(rsmeas.MeasureError):
        screen.flip_counts({"a": VDD}, {"a": 1, "b": 0}, VDD, "a")


# STIMULUS

def test_timeline_short_test_ends_before_the_next_edge():
    timeline = screen.Timeline([200e-9, 4e-9])
    (long_rise, long_high), (short_rise, short_high) = timeline.tests
    assert long_high == 200e-9 and short_high == 4e-9
    assert short_rise > long_rise + long_high
    falls = [when for when, level in timeline.clock if level == 0 and when > 0]
    assert short_rise + 4e-9 in falls
