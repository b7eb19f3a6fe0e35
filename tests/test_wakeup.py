import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsbench  # noqa: E402
import wakeup  # noqa: E402

VDD = 1.8
WORD = rsbench.pattern_word(wakeup.ROW)


def macro(cycles=5):
    return rsbench.Macro(cycles=[rsbench.Cycle(ce=1, addr=wakeup.ROW) for _ in range(cycles)])


# STIMULUS

def test_release_falls_in_either_phase_of_the_second_cycle():
    run = macro()
    low, high = wakeup.release_time(run, "low"), wakeup.release_time(run, "high")
    assert low == pytest.approx(25e-9) and high == pytest.approx(32e-9)
    assert run.fall(0) < low < run.rise(1) < high < run.fall(1)


def test_pd_vector_is_the_pwl_of_the_release():
    assert wakeup.pd_vector(macro(), "low", VDD) == "[ 0 1.8 2.5e-08 1.8 2.51e-08 0 ]"
    assert wakeup.pd_vector(macro(), "high", VDD) == "[ 0 1.8 3.2e-08 1.8 3.21e-08 0 ]"


def test_release_control_alters_pd_before_each_transient():
    lines = wakeup.release_control(macro(), ("low", "high"), ["q0", "xr.sae"], VDD, 5e-10, "wake5")
    alters = [index for index, line in enumerate(lines) if line.startswith("alter @vs_pd[pwl]")]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    writes = [line for line in lines if line.startswith("wrdata")]
    assert len(alters) == len(trans) == 2 and alters[0] < trans[0] < alters[1] < trans[1]
    assert "3.2e-08" in lines[alters[1]] and "2.5e-08" in lines[alters[0]]
    assert writes == ["wrdata wake5_low.dat v(q0) v(xr.sae)", "wrdata wake5_high.dat v(q0) v(xr.sae)"]
    assert lines[trans[0]] == f"tran 5p {macro().stop():.6g} 0 5e-10"


# WAKE-UP TIME

def waves(run, read_cycle=4, q_delay=3e-9, ready=60e-9, sae_cycles=None, held=False):
    """Q holds the complement until the read of read_cycle; SAE fires 4 ns after each edge."""
    time = np.linspace(0, run.stop(), 20001)
    done = run.rise(read_cycle) + q_delay
    found = {}
    for bit in range(rsbench.WIDTH):
        one = WORD >> bit & 1
        before = one if held else 1 - one
        found[f"q{bit}"] = (time, np.where(time < done, before, one) * VDD)
    sae = np.zeros_like(time)
    for index in sae_cycles if sae_cycles is not None else range(len(run.cycles)):
        sae[(time > run.rise(index) + 4e-9) & (time < run.rise(index) + 6e-9)] = VDD
    found["xr.sae"] = (time, sae)
    found["rdy"] = (time, np.where(time > ready, VDD, 0.0))
    found["xr.vvdd"] = (time, np.full_like(time, 0.92))
    for row in range(rsbench.ROWS):
        found[f"xr.wl{row}"] = (time, np.where((row == wakeup.ROW) & (time > 90e-9) & (time < 95e-9), VDD, 0.0))
    return found


def test_wake_time_from_release_to_the_last_q_edge():
    run = macro()
    release = wakeup.release_time(run, "low")
    seconds, early, drift = wakeup.wake_time(waves(run), run, release, WORD, VDD)
    assert seconds == pytest.approx(run.rise(4) + 3e-9 - release, abs=2e-11)
    assert early == 0 and drift == pytest.approx(0)


def test_wake_time_skips_a_cycle_whose_sae_did_not_fire():
    run = macro(8)
    release = wakeup.release_time(run, "high")
    seconds, _, _ = wakeup.wake_time(waves(run, sae_cycles=[1, 2, 3, 5]), run, release, WORD, VDD)
    # Q changed in the cycle before, so the read ends with its cycle
    assert seconds == pytest.approx(run.rise(6) - release, abs=2e-11)


def test_wake_time_none_where_q_held_the_word_or_no_read_came():
    run = macro()
    release = wakeup.release_time(run, "low")
    assert wakeup.wake_time(waves(run, held=True), run, release, WORD, VDD)[0] is None
    assert wakeup.wake_time(waves(run, read_cycle=5), run, release, WORD, VDD)[0] is None


def test_word_line_before_ready_is_counted():
    run = macro()
    release = wakeup.release_time(run, "low")
    _, early, _ = wakeup.wake_time(waves(run, ready=100e-9), run, release, WORD, VDD)
    assert early == 1
