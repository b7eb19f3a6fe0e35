import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power_split  # noqa: E402
import rsmeas  # noqa: E402

TOP = Path(__file__).resolve().parents[1] / "spice" / "retsnap.spice"


def instances(text):
    return [line.split() for line in text.split("\n") if line[:1] in ("x", "X")]


def test_every_instance_moves_to_its_group():
    text, groups = power_split.split_top(TOP.read_text())
    assert groups == ["ctrl", "rowdec", "header", "replica", "slices", "dio"]
    found = {}
    for words in instances(text):
        nets = [word for word in words[1:-1] if word.lower().startswith("vdd")]
        found.setdefault(words[-1], set()).update(net for net in nets if net.lower() != "vddm")
    assert found["rs_slice"] == {"vdd_slices"}
    assert found["rs_dio"] == {"vdd_dio"}
    assert found["rs_ctrl"] == {"vdd_ctrl"}
    assert found["rs_header"] == {"vdd_header"}
    assert len([words for words in instances(text) if words[-1] == "rs_slice"]) == 16
    assert not any(word == "VDD" for words in instances(text) for word in words)


def test_sense_sources_follow_the_subckt_line():
    text, groups = power_split.split_top(TOP.read_text())
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt retsnap "))
    sources = [line for line in lines if line.startswith("vsense_")]
    assert len(sources) == len(groups)
    assert lines[start + 2:start + 2 + len(groups)] == sources
    assert re.match(r"\.subckt retsnap VDD VDDM VSS ", lines[start])


def test_unknown_block_and_missing_supply():
    text, groups = power_split.split_top(".subckt retsnap VDD VSS A\nxnew A Y VDD VSS rs_new\n.ends\n")
    assert groups == ["other"]
    assert "xnew A Y vdd_other VSS rs_new" in text
    with pytest.raises(rsmeas.MeasureError):
        power_split.split_top(".subckt retsnap VDD VSS A\nxnew A Y VSS rs_new\n.ends\n")


def test_table_rows_in_fixed_order_with_sum():
    found = {"vddm": (1e-6, {"write": 0.2e-12, "read": 0.0}), "slices": (40e-6, {"write": 4.5e-12, "read": 3.5e-12})}
    rows = power_split.table(found).split("\n")
    assert rows[2].startswith("| 16 slices | 40.00 |")
    assert rows[3].startswith("| VDDM (header and array) | 1.00 |")
    assert rows[4] == "| Sum | 41.00 | 4.700 | 3.500 |"
