import re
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


def schematic_corner(tmp_path):
    where = rsbench.Corner("tt", 1.8, 25, "", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    return rsbench.netlist_view(where, ".subckt rs_bitcell BL BLB WL VVDD VSS\n.ends\n")


def test_device_draws_read_from_log(tmp_path):
    where = schematic_corner(tmp_path)
    devices = startup.drawn(where)
    text = "".join(f"@m.{device}[delvto] = {-0.01 * index:.6e}\n" for index, device in enumerate(devices))
    draws = startup.device_draws(where, text)
    assert draws[devices[0]] == 0.0 and draws[devices[2]] == pytest.approx(-0.02)
    assert devices[1] == "xs0.xc0.xmpdl.msky130_fd_pr__nfet_01v8"


def test_device_draws_missing_or_garbled_fails(tmp_path):
    where = schematic_corner(tmp_path)
    devices = startup.drawn(where)
    lines = [f"@m.{device}[delvto] = 1e-3\n" for device in devices]
    with pytest.raises(rsmeas.MeasureError):
        startup.device_draws(where, "".join(lines[1:]))
    with pytest.raises(rsmeas.MeasureError):
        startup.device_draws(where, "".join(lines[:-1]) + f"@m.{devices[-1]}[delvto] = abc\n")


def test_drawn_devices_found_in_the_flat_extraction():
    netlist = Path(__file__).resolve().parent / "cases" / "rs_slice_flat.spice"
    where = rsbench.Corner("tt", 1.8, 25, "", netlist.parent, netlist.parent / "header.spice", netlist)
    where = rsbench.netlist_view(where, netlist.read_text())
    assert where.flat
    assert startup.drawn(where)[1:] == ["xs0.x139.msky130_fd_pr__nfet_01v8", "xs7.x201.msky130_fd_pr__nfet_01v8",
                                        "xs15.x305.msky130_fd_pr__pfet_01v8"]


def test_drawn_device_missing_from_the_extraction_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt rs_slice WL0\nX1 xc0_qb xc0_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15\n.ends\n")
    where = rsbench.netlist_view(rsbench.Corner("tt", 1.8, 25, "", tmp_path, tmp_path / "header.spice", netlist), netlist.read_text())
    with pytest.raises(rsmeas.MeasureError):
        startup.drawn(where)


def test_ramp_bound_covers_ramp_then_rise():
    text = "\n".join(startup.ramp_bound()).replace("\n+ ", " ")
    assert "vgate0 gate0 0 pwl( 0 1 " in text
    assert len(re.findall(r"(?m)^bsine\d ", text)) == 2
    assert startup.BOUNDS[0][0] == 0 and startup.BOUNDS[0][1] == startup.BOUNDS[1][0] == 2 * startup.RAMP
    assert startup.BOUNDS[0][2] < startup.BOUNDS[1][2]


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


def test_undecided_lines_after_an_operating_point_take_no_index():
    lines = rsbench.undecided_lines(transient=False)
    assert len([line for line in lines if "abs(" in line]) == rsbench.WIDTH * rsbench.ROWS
    assert not any("last" in line for line in lines)
