import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsmeas  # noqa: E402
import rsbench  # noqa: E402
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


# RAMP SPAN OF THE STEP BOUND

class Where:
    name = "tt"
    vdd = VDD
    flat = False


def ramp_waves(opened=5e-9, top=0.9, rate=3e6, start=10e-9, stop=60e-9):
    """A long test at 0: rows open at opened, the level holds at top, then falls rate V/s from start."""
    time = np.linspace(0, stop, 6001)
    level = top - rate * np.clip(time - start, 0, None)
    word = np.where(time > opened, VDD, 0.0)
    return {"wl0": (time, word), "bl0": (time, level - 0.01), "blb0": (time, level + 0.01),
            "xcol.bl": (time, level - 0.02), "xcol.blb": (time, level)}


def one_test():
    timeline = screen.Timeline([120e-9])
    timeline.tests = [(0.0, 120e-9)]
    return timeline


def test_ramp_span_takes_its_own_bound_in_the_long_pulse_only(monkeypatch):
    monkeypatch.setattr(screen, "RAMP_SPAN", {"tt": (7e-9, 26e-9)})
    timeline = screen.Timeline([120e-9, 4e-9])
    (long_rise, _), (short_rise, _) = timeline.tests
    windows = screen.test_windows(Where, timeline, 20e-12)
    end = long_rise + screen.pulse_end("tt")
    assert windows[0] == pytest.approx((long_rise, long_rise + 7e-9, 20e-12))
    assert windows[1] == pytest.approx((long_rise + 7e-9, long_rise + 26e-9, screen.RAMP_STEP))
    assert windows[2] == pytest.approx((long_rise + 26e-9, end, 20e-12))
    assert windows[3] == pytest.approx((short_rise, short_rise + 6e-9, 20e-12))
    assert screen.ramp_span("sf_cold", 120e-9) is None


def test_pulse_bound_ends_after_the_screen_pulse_end():
    assert screen.pulse_end("tt") == pytest.approx(screen.PULSE_END["tt"] + screen.PULSE_AFTER)
    assert screen.pulse_end("tt") < rsbench.test_end("tt")
    assert screen.pulse_end("crossing") == rsbench.test_end("crossing")


def test_single_test_run_ends_just_after_its_states_are_read():
    timeline = screen.Timeline([120e-9])
    rise, high = timeline.tests[0]
    assert screen.last_read(timeline) == pytest.approx(screen.state_time(rise, high) + screen.FLIP_SETTLE)
    assert screen.last_read(timeline) < timeline.stop


def flip_waves(when, stop=200e-9):
    """Every saved cell holds its q, except xcol.xc6, which falls at when."""
    time = np.linspace(0, stop, 20001)
    waves = {screen.node(Where, cell, "q"): (time, np.full(time.size, VDD)) for cell in screen.cell_names()}
    waves["xcol.xc6.q"] = (time, np.where(time < when, VDD, 0.0))
    return waves


def test_check_flips_inside_and_outside_the_bound():
    timeline = one_test()
    windows = [(0.0, 50e-9, 40e-12)]
    screen.check_flips(Where, timeline, flip_waves(40e-9), windows, 200e-9)
    with pytest.raises(rsmeas.MeasureError):
        screen.check_flips(Where, timeline, flip_waves(60e-9), windows, 200e-9)


def test_ramp_bound_follows_the_step_scale(monkeypatch):
    monkeypatch.setattr(screen, "RAMP_SPAN", {"tt": (7e-9, 26e-9)})
    monkeypatch.setenv("RETSNAP_STEP", "0.5")
    windows = screen.test_windows(Where, one_test(), 10e-12)
    assert [window[2] for window in windows] == pytest.approx([10e-12, screen.RAMP_STEP / 2, 10e-12])


def test_lowest_between_takes_the_interpolated_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([1.0, 0.5, 0.8, 0.2])
    assert screen.lowest_between(time, level, 1.5, 2.5) == pytest.approx(0.5)
    assert screen.lowest_between(time, level, 0.5, 2.0) == pytest.approx(0.5)
    with pytest.raises(rsmeas.MeasureError):
        screen.lowest_between(time, level, 2.0, 4.0)


def test_check_ramp_height_is_the_lowest_level_over_the_span(monkeypatch):
    monkeypatch.setattr(screen, "RAMP_SPAN", {"tt": (7e-9, 26e-9)})
    # the array level reaches 0.9 - 3 mV/ns * 16 ns = 0.852 V at the end of the span, the column 10 mV less
    height = screen.check_ramp(Where, one_test(), ramp_waves(), 0.80)
    assert height == pytest.approx(0.042, abs=1e-3)


def test_check_ramp_fails_near_the_flip_level_or_with_late_rows(monkeypatch):
    monkeypatch.setattr(screen, "RAMP_SPAN", {"tt": (7e-9, 26e-9)})
    with pytest.raises(rsmeas.MeasureError):
        screen.check_ramp(Where, one_test(), ramp_waves(), 0.83)
    with pytest.raises(rsmeas.MeasureError):
        screen.check_ramp(Where, one_test(), ramp_waves(opened=6.5e-9), 0.80)
    with pytest.raises(rsmeas.MeasureError):
        screen.check_ramp(Where, one_test(), ramp_waves(opened=80e-9), 0.80)


def test_check_ramp_without_a_span_gives_none(monkeypatch):
    monkeypatch.setattr(screen, "RAMP_SPAN", {})
    assert screen.check_ramp(Where, one_test(), ramp_waves(), 0.89) is None


# BITLINE AND WDG PEAK

def test_line_nodes_are_saved_in_either_slice(monkeypatch):
    for flat in (False, True):
        where = rsbench.Corner("tt", VDD, 27, "", Path("."), Path("h"), Path("n"), flat=flat)
        assert set(screen.LINE_NODES) <= set(screen.wave_names(where))


def test_line_peak_names_the_run():
    time = [0.0, 1e-9, 2e-9]
    waves = {name: (time, [VDD, VDD, VDD]) for name in screen.LINE_NODES}
    waves["xref.rblb"] = (time, [VDD, 2.2, VDD])
    assert screen.line_peak(waves, "screen35") == (2.2, "xref.rblb in screen35", 1e-9)
