import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsbench  # noqa: E402
import rsmeas  # noqa: E402
import startup  # noqa: E402


def test_undecided_count_read_from_log():
    assert rsbench.read_undecided("No. of Data Rows : 1\nundecided = 3.000000000e+00\nngspice-45 done\n") == 3
    assert rsbench.read_undecided("undecided = 0\n") == 0


def test_undecided_count_missing_twice_or_garbled_fails():
    for text in ["ngspice-45 done\n", "undecided = 1\nundecided = 2\n", "undecided = nan\n", "undecided = 1.5\n",
                 "undecided = 300\n"]:
        with pytest.raises(rsmeas.MeasureError):
            rsbench.read_undecided(text)


def test_undecided_lines_cover_every_cell():
    lines = rsbench.undecided_lines()
    assert len([line for line in lines if "abs(" in line]) == rsbench.WIDTH * rsbench.ROWS
    assert lines[-1] == "print undecided"


def test_device_draws_read_from_log():
    text = "".join(f"@m.{device}[delvto] = {-0.01 * index:.6e}\n" for index, device in enumerate(startup.DRAWN))
    draws = startup.device_draws(text)
    assert draws[startup.DRAWN[0]] == 0.0 and draws[startup.DRAWN[2]] == pytest.approx(-0.02)


def test_device_draws_missing_or_garbled_fails():
    lines = [f"@m.{device}[delvto] = 1e-3\n" for device in startup.DRAWN]
    with pytest.raises(rsmeas.MeasureError):
        startup.device_draws("".join(lines[1:]))
    with pytest.raises(rsmeas.MeasureError):
        startup.device_draws("".join(lines[:-1]) + f"@m.{startup.DRAWN[-1]}[delvto] = abc\n")


def test_ramp_grid_steps_through_ramp_and_after():
    lines = startup.ramp_grid()
    words = " ".join(line.lstrip("+ ") for line in lines[1:-2]).split()
    times = [float(word) for word in words[0::2]]
    assert times[0] == 0 and times[-1] == pytest.approx(startup.GRID[-1][0])
    assert times[1] == pytest.approx(startup.GRID[0][1])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_words_read_from_log():
    text = "".join(f"word{row} = {rsbench.pattern_word(row):.10e}\n" for row in range(rsbench.ROWS))
    assert rsbench.read_words(text) == [rsbench.pattern_word(row) for row in range(rsbench.ROWS)]


def test_words_missing_or_garbled_fails():
    lines = [f"word{row} = 5\n" for row in range(rsbench.ROWS)]
    for text in ["".join(lines[:-1]), "".join(lines[:-1]) + "word15 = 65536\n", "".join(lines[:-1]) + "word15 = x\n"]:
        with pytest.raises(rsmeas.MeasureError):
            rsbench.read_words(text)


def test_word_lines_cover_every_cell():
    lines = rsbench.word_lines()
    assert len([line for line in lines if " gt " in line]) == rsbench.WIDTH * rsbench.ROWS
    assert lines[-1].split()[1:] == [f"word{row}" for row in range(rsbench.ROWS)]
