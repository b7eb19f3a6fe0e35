import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rsbench  # noqa: E402
import rsmeas  # noqa: E402

VDD = 1.8


def test_read_single_whole_run(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n")
    waves = rsbench.read_single(path, ["a", "b"], 1e-9)
    assert waves["a"][1] == [0.0, 1.8]
    assert waves["b"][0] == [0.0, 1e-9]


def test_read_single_rejects_short_run_and_wrong_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n0 0\n0.5e-9 1.8\n")
    with pytest.raises(rsmeas.MeasureError):
        rsbench.read_single(path, ["a"], 1e-9)
    with pytest.raises(rsmeas.MeasureError):
        rsbench.read_single(path, ["a", "b"])
    with pytest.raises(rsmeas.MeasureError):
        rsbench.read_single(tmp_path / "missing.dat", ["a"])


def test_read_word_bit_order_and_midrail():
    time = [0.0, 1e-9]
    waves = {f"q{bit}": (time, [VDD * (0x8001 >> bit & 1)] * 2) for bit in range(16)}
    assert rsbench.read_word(waves, 0.5e-9, VDD) == 0x8001
    waves["q7"] = (time, [0.9, 0.9])
    assert rsbench.read_word(waves, 0.5e-9, VDD) is None


def test_pin_waves_set_up_before_the_edge():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, we=1, addr=0b1010, data=0x0003)])
    waves = rsbench.pin_waves(macro)
    change = macro.rise(0) - macro.period / 4
    assert waves["A1"][-1] == (change, 1) and waves["A0"][-1] == (change, 0)
    assert waves["D1"][-1] == (change, 1) and waves["D2"][-1] == (change, 0)
    assert waves["CLK"][1:] == [(macro.rise(0), 1), (macro.fall(0), 0)]
    assert waves["TRIM2"] == [(0.0, 1)] and waves["TRIM0"] == [(0.0, 0)]


def test_pattern_words_are_distinct():
    assert len({rsbench.pattern_word(row) for row in range(16)}) == 16
