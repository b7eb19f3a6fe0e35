import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import retention  # noqa: E402
import rsbench  # noqa: E402
import rsmeas  # noqa: E402


def test_level_read_from_log():
    assert retention.read_level("level = 8.2168958e-01\nundecided = 0.0000000000e+00\n", 0) == pytest.approx(0.82168958)


def test_level_with_undecided_cells_fails():
    with pytest.raises(rsmeas.MeasureError, match="metastable"):
        retention.read_level("level = 7.0356e-01\nundecided = 1.28e+02\n", 2)


def test_level_missing_twice_or_garbled_fails():
    for text in ["undecided = 0\n", "level = 0.9\nlevel = 0.8\nundecided = 0\n", "level = nan\nundecided = 0\n", "level = 1e3\nundecided = 0\n",
                 "level = 0.9\n"]:
        with pytest.raises(rsmeas.MeasureError):
            retention.read_level(text, 4)


def test_first_try_takes_an_operating_point_and_the_held_repeat_a_transient():
    plain, held = retention.code_control(None, False), retention.code_control(None, True)
    assert "op" in plain and not any(line.startswith("tran") for line in plain)
    assert not any("[last]" in line or "time" in line for line in plain)
    assert "tran 1n 2n" in held and "let last = length(time) - 1" in held
    assert plain[-3] == held[-3] == "print undecided"


def test_retention_current_sums_every_supply_with_its_sign():
    waves = {"vvddm": ([0, 1], [-1e-6, -2e-7]), "vhdr": ([0, 1], [0, -3e-8]), "vwdref": ([0, 1], [-5e-6, -4e-9])}
    drawn = rsbench.supply_draw(waves)
    assert drawn == pytest.approx({"vvddm": 2e-7, "vhdr": 3e-8, "vwdref": 4e-9})
    assert sum(drawn.values()) == pytest.approx(2.34e-7)


def test_retention_current_without_the_reference_supply_fails():
    for waves in [{"vvddm": ([0, 1], [0, -2e-7]), "vhdr": ([0, 1], [0, -3e-8])},
                  {"vvddm": ([0, 1], [0, -2e-7]), "vhdr": ([0, 1], [0, -3e-8]), "vwdref": ([], [])}]:
        with pytest.raises(rsmeas.MeasureError, match="vwdref"):
            rsbench.supply_draw(waves)
