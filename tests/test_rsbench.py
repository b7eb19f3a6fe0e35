import re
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


def gates(lines):
    """{bound: [start, stop, start, stop, ...]} read back from step_bound's sources."""
    text = "\n".join(lines).replace("\n+ ", " ")
    found = {}
    for number, corners in re.findall(r"(?m)^vgate(\d+) \S+ 0 pwl\(([^)]*)\)", text):
        words = corners.split()
        points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
        spans = [0.0] if points[0][1] == 1 else []
        for (earlier, low), (later, high) in zip(points, points[1:]):
            if low != high:
                spans.append(earlier if high else later)
        speed = float(re.search(rf"(?m)^bsine{number} .* sin\((\S+) \* pi", text)[1]) / 2
        found[round(rsbench.SINE_SPEED / speed, 15)] = spans
    return found


def test_step_bound_gates_each_window_with_its_bound():
    lines = rsbench.step_bound([(1e-9, 1.1e-9), (5e-9, 5.04e-9), (9e-9, 20e-9, 40e-12)], 20e-12)
    lead = rsbench.GATE_LEAD
    found = gates(lines)
    assert sorted(found) == pytest.approx([20e-12, 40e-12])
    assert found[min(found)] == pytest.approx([1e-9 - lead, 1.1e-9 + lead, 5e-9 - lead, 5.04e-9 + lead])
    assert found[max(found)] == pytest.approx([9e-9 - lead, 20e-9 + lead])
    assert rsbench.step_bound([], 20e-12) == []


def test_step_bound_merges_close_windows_and_takes_the_scale():
    lead = rsbench.GATE_LEAD
    found = gates(rsbench.step_bound([(1e-9, 1.06e-9), (1.03e-9, 1.08e-9), (1.1e-9, 1.4e-9), (2e-9, 2.1e-9)], 20e-12, 0.5))
    assert list(found) == pytest.approx([10e-12])
    assert found[list(found)[0]] == pytest.approx([1e-9 - lead, 1.4e-9 + lead, 2e-9 - lead, 2.1e-9 + lead])


def test_step_bound_from_the_start_of_the_run():
    lines = rsbench.step_bound([(0.0, 20e-6, 10e-9), (20e-6, 0.5e-3, 270e-9)], 20e-12)
    assert lines[2].startswith("+ 0 1 ")
    found = gates(lines)
    assert sorted(found) == pytest.approx([10e-9, 270e-9])
    assert found[max(found)] == pytest.approx([20e-6 - rsbench.GATE_LEAD, 0.5e-3 + rsbench.GATE_LEAD])


def test_check_steps_fails_a_step_over_its_bound():
    time = [0.0, 1e-9, 1.015e-9, 1.05e-9, 2e-9]
    rsbench.check_steps(time, [(1.001e-9, 1.014e-9)], 20e-12)
    with pytest.raises(rsmeas.MeasureError):
        rsbench.check_steps(time, [(1.02e-9, 1.04e-9)], 20e-12)


def test_longest_step_counts_only_steps_that_touch_a_window():
    time = [0.0, 1e-9, 1.01e-9, 1.05e-9, 1.06e-9, 3e-9]
    assert rsbench.longest_step(time, [(1.02e-9, 1.055e-9)], 20e-12) == pytest.approx(2.0)
    assert rsbench.longest_step(time, [(1.052e-9, 1.058e-9)], 20e-12) == pytest.approx(0.5)
    assert rsbench.longest_step(time, [(1.052e-9, 1.058e-9, 5e-12)], 20e-12) == pytest.approx(2.0)
    assert rsbench.longest_step(time, [(1.052e-9, 1.058e-9)], 20e-12, 0.5) == pytest.approx(1.0)
    assert rsbench.longest_step(time, [], 20e-12) == 0.0


def test_long_test_cycle_stretches_the_clock():
    cycles = [rsbench.Cycle(ce=1, addr=1), rsbench.Cycle(ce=1, tm=1, high=40e-9), rsbench.Cycle(ce=1, addr=2)]
    macro = rsbench.Macro(cycles=cycles)
    assert macro.fall(0) - macro.rise(0) == pytest.approx(10e-9)
    assert macro.fall(1) - macro.rise(1) == pytest.approx(40e-9)
    assert macro.rise(2) - macro.rise(1) == pytest.approx(50e-9)
    assert macro.rise(1) - macro.rise(0) == pytest.approx(20e-9)
    reads, test, later = macro.decisions((2e-9, 3.5e-9))
    assert reads == pytest.approx((macro.rise(0) + 2e-9, macro.rise(0) + 3.5e-9))
    assert later == pytest.approx((macro.rise(2) + 2e-9, macro.rise(2) + 3.5e-9))
    assert test == pytest.approx((macro.rise(1), macro.fall(1) + 1e-9, rsbench.TEST_STEP))
    clock = rsbench.pin_waves(macro)["CLK"]
    assert clock[3:5] == [(macro.rise(1), 1), (macro.fall(1), 0)]


def test_writes_need_no_step_bound():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, we=1, addr=1), rsbench.Cycle()])
    assert macro.decisions((2e-9, 3.5e-9)) == []


def test_read_window_per_corner_and_unknown_corner():
    low, high = rsbench.read_window("tt")
    assert low < rsbench.WLEN_DELAY["tt"] < rsbench.SAE_DELAY["tt"] < high
    assert low == pytest.approx(rsbench.WLEN_DELAY["tt"] - rsbench.WLEN_BEFORE)
    assert high == pytest.approx(rsbench.SAE_DELAY["tt"] + rsbench.SAE_AFTER)
    low, high = rsbench.read_window("nocorner")
    assert all(low < delay < high for delay in list(rsbench.SAE_DELAY.values()) + list(rsbench.WLEN_DELAY.values()))


def test_sae_outside_the_bounded_window_fails():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, addr=1), rsbench.Cycle(ce=1, we=1, addr=2)])
    rise = macro.rise(0)

    def sae(delay):
        return [0.0, rise + delay, rise + delay + 50e-12, macro.stop()], [0.0, 0.0, VDD, VDD]

    rsbench.check_bounded(macro, (2e-9, 3.5e-9), sae(2.5e-9), VDD)
    for delay in (1.5e-9, 4e-9):
        with pytest.raises(rsmeas.MeasureError):
            rsbench.check_bounded(macro, (2e-9, 3.5e-9), sae(delay), VDD)


def test_word_line_enable_outside_the_bounded_window_fails():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, addr=2), rsbench.Cycle()])
    rise = macro.rise(0)

    def edge(delay):
        return [0.0, rise + delay, rise + delay + 50e-12, macro.stop()], [0.0, 0.0, VDD, VDD]

    rsbench.check_bounded(macro, (2e-9, 3.5e-9), edge(3e-9), VDD, wlen=edge(2.2e-9))
    with pytest.raises(rsbench.Unbounded) as caught:
        rsbench.check_bounded(macro, (2e-9, 3.5e-9), edge(3e-9), VDD, wlen=edge(1.5e-9))
    assert caught.value.cycles == [0]


def view(text, tmp_path):
    where = rsbench.Corner("tt", VDD, 25, "", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    return rsbench.netlist_view(where, text)


def test_schematic_slice_keeps_hierarchical_cell_names(tmp_path):
    where = view(".subckt rs_bitcell BL BLB WL VVDD VSS\nXMpul q qb VVDD VVDD p\n.ends\n", tmp_path)
    assert not where.flat
    assert where.cell(9, 6, "q", "xr.") == "xr.xs9.xc6.q"
    assert "rs_slice.spice" in rsbench.includes(where, ["rs_slice", "rs_ctrl"])


def test_flat_extracted_slice_takes_flat_names_and_is_not_included_twice(tmp_path):
    text = "* rs_slice, extracted\n.SUBCKT rs_slice WL0 BL\nX0 xc0_qb xc0_q VVDD VVDD p\n.ends rs_slice\n"
    where = view(text, tmp_path)
    assert where.flat
    assert where.cell(9, 6, "qb") == "xs9.xc6_qb"
    deck = rsbench.includes(where, ["rs_slice", "rs_ctrl"])
    assert "rs_slice.spice" not in deck and "rs_ctrl.spice" in deck


def test_slice_defined_without_flat_cells_is_not_flat(tmp_path):
    where = view(".subckt rs_slice WL0\nxc0 bl blb WL0 VVDD VSS rs_bitcell\n.ends\n", tmp_path)
    assert not where.flat


def test_test_pulse_bound_ends_at_the_corner_estimate():
    cycles = [rsbench.Cycle(ce=1, tm=1, high=120e-9)]
    macro = rsbench.Macro(cycles=cycles)
    (whole,) = macro.decisions((2e-9, 3e-9))
    assert whole == pytest.approx((macro.rise(0), macro.fall(0) + 1e-9, rsbench.TEST_STEP))
    (short,) = macro.decisions((2e-9, 3e-9), 50e-9)
    assert short == pytest.approx((macro.rise(0), macro.rise(0) + 50e-9, rsbench.TEST_STEP))


def test_flips_finds_each_crossing_of_q_and_qb():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    q, qb = [1.8, 1.8, 0.0, 0.0, 1.8], [0.0, 0.0, 1.8, 1.8, 0.0]
    assert rsbench.flips(time, q, qb, 0.0, 4e-9) == pytest.approx([1.5e-9, 3.5e-9])
    assert rsbench.flips(time, q, qb, 2e-9, 4e-9) == pytest.approx([3.5e-9])
    assert rsbench.flips(time, q, q, 0.0, 4e-9) == []


def test_cell_flip_after_the_bound_fails():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, tm=1, high=120e-9), rsbench.Cycle()])
    rise = macro.rise(0)
    idle = ([0.0, macro.stop()], [0.0, 0.0])
    tmr = [0.0, rise + 2e-9, rise + 2.1e-9, rise + 45e-9, rise + 45.05e-9, macro.stop()], [0, 0, VDD, VDD, 0, 0]

    def cell(flip):
        time = [0.0, rise + flip, rise + flip + 50e-12, macro.stop()]
        return (time, [VDD, VDD, 0.0, 0.0]), (time, [0.0, 0.0, VDD, VDD])

    rsbench.check_bounded(macro, (2e-9, 3e-9), idle, VDD, tmr, 50e-9, [cell(40e-9)])
    for flip in (60e-9, 100e-9):
        with pytest.raises(rsmeas.MeasureError):
            rsbench.check_bounded(macro, (2e-9, 3e-9), idle, VDD, tmr, 50e-9, [cell(flip)])


def test_test_pulse_ending_outside_its_bound_fails():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, tm=1, high=120e-9), rsbench.Cycle()])
    rise = macro.rise(0)
    idle = ([0.0, macro.stop()], [0.0, 0.0])

    def tmr(fall):
        return [0.0, rise + 2e-9, rise + 2.1e-9, rise + fall, rise + fall + 50e-12, macro.stop()], [0, 0, VDD, VDD, 0, 0]

    rsbench.check_bounded(macro, (2e-9, 3e-9), idle, VDD, tmr(40e-9), 50e-9)
    for fall in (60e-9, 200e-9):
        with pytest.raises(rsmeas.MeasureError):
            rsbench.check_bounded(macro, (2e-9, 3e-9), idle, VDD, tmr(fall), 50e-9)


def test_unbounded_reads_are_named_by_cycle():
    macro = rsbench.Macro(cycles=[rsbench.Cycle(ce=1, addr=1), rsbench.Cycle(ce=1, addr=2), rsbench.Cycle()])
    times, levels = [0.0], [0.0]
    for index, delay in ((0, 2.5e-9), (1, 1.5e-9)):
        rise = macro.rise(index)
        times += [rise + delay, rise + delay + 50e-12, rise + 8e-9, rise + 8.05e-9]
        levels += [0.0, VDD, VDD, 0.0]
    with pytest.raises(rsbench.Unbounded) as caught:
        rsbench.check_bounded(macro, (2e-9, 3.5e-9), (times + [macro.stop()], levels + [0.0]), VDD)
    assert caught.value.cycles == [1]


def flat_corner(tmp_path):
    where = rsbench.Corner("tt", VDD, 25, "", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    return rsbench.netlist_view(where, ".subckt rs_slice WL0 VSS\nX0 xc0_q xc0_qb VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n")


def test_cell_nodesets_seed_the_high_node_only(tmp_path):
    where = flat_corner(tmp_path)
    lines = rsbench.cell_nodesets(where, "", 0.92, words=lambda row: 0x0001 if row == 0 else 0)
    assert len(lines) == rsbench.WIDTH * rsbench.ROWS
    assert ".nodeset v(xs0.xc0_q)=0.92" in lines and ".nodeset v(xs1.xc0_qb)=0.92" in lines
    assert not any("v(xs0.xc0_qb)" in line or line.startswith(".ic") for line in lines)


def test_cell_nodesets_hold_the_low_node_on_request(tmp_path):
    where = flat_corner(tmp_path)
    lines = rsbench.cell_nodesets(where, "xr.", 0.92, words=lambda row: 0x0001 if row == 0 else 0, hold_low=True)
    assert ".nodeset v(xr.xs0.xc0_q)=0.92" in lines and ".ic v(xr.xs0.xc0_qb)=0" in lines
    assert ".ic v(xr.xs1.xc0_q)=0" in lines
    assert len([line for line in lines if line.startswith(".ic")]) == rsbench.WIDTH * rsbench.ROWS


def test_cell_vectors_name_both_nodes_of_every_cell(tmp_path):
    names = rsbench.cell_vectors(flat_corner(tmp_path)).split()
    assert len(set(names)) == 2 * rsbench.WIDTH * rsbench.ROWS
    assert "v(xs15.xc15_qb)" in names and "v(xs0.xc0_q)" in names
    assert "v(xs3.xc7.q)" in rsbench.cell_vectors().split()


def test_fallback_to_stepping_seen_in_the_log():
    assert rsbench.fell_back("Note: Compatibility modes selected: hs a\nNote: Starting dynamic gmin stepping\n")
    assert rsbench.fell_back("Warning: source stepping failed\nNote: Transient op started\n")
    assert rsbench.fell_back("Note: Starting source stepping\n")
    assert not rsbench.fell_back("Note: Compatibility modes selected: hs a\nInitial Transient Solution\nundecided = 0\n")


# BUTTERFLY

def butterfly_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rs_bitcell bl blb wl vdd vss\n.ends\n")
    where = rsbench.Corner("tt", VDD, 25, "", tmp_path, tmp_path / "header.spice", netlist)
    return rsbench.netlist_view(where, netlist.read_text())


def control_lines(deck):
    return deck.split(".control\n")[1].split("\n")


def test_butterfly_of_one_cell_keeps_its_two_sweeps(tmp_path):
    lines = control_lines(rsbench.butterfly_deck(butterfly_corner(tmp_path), 1, True, VDD, nominal=True, tag="bridge_0"))
    assert lines[2:10] == ["alter rq0 = 0.001", "alter rqb0 = 1000000000000.0", "dc vforce 0 1.8 0.005",
                           "wrdata bridge_0_f.dat v(xc0.qb)", "alter rq0 = 1000000000000.0", "alter rqb0 = 0.001",
                           "dc vforce 0 1.8 0.005", "wrdata bridge_0_b.dat v(xc0.q)"]
    assert lines[10] == "quit"


def test_butterfly_sweeps_every_cell_at_once_then_the_nominal_copy(tmp_path):
    deck = rsbench.butterfly_deck(butterfly_corner(tmp_path), 4, True, VDD, tag="drawn", nominal_tag="nominal")
    assert "mc_mm_switch=0" not in deck.split(".control")[0]
    lines = control_lines(deck)
    assert lines.count("dc vforce 0 1.8 0.005") == 4
    assert "wrdata drawn_f.dat v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb)" in lines
    reset = lines.index("reset")
    assert lines[reset - 1] == "alterparam mc_mm_switch=0"
    assert all(line.startswith("wrdata drawn") for line in lines[:reset] if line.startswith("wrdata"))
    assert "wrdata nominal_b.dat v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q)" in lines[reset:]


def test_sweep_reads_one_curve_per_cell(tmp_path):
    path = tmp_path / "drawn_f.dat"
    path.write_text("v-sweep v(xc0.qb) v(xc1.qb)\n0 1.8 1.7\n0.9 0.9 0.8\n1.8 0 0.1\n")
    curves = rsbench._sweep(path, 2)
    assert curves[1] == ([0.0, 0.9, 1.8], [1.7, 0.8, 0.1])
    with pytest.raises(rsmeas.MeasureError):
        rsbench._sweep(path, 3)


def test_line_peak_prints_the_highest_against_vdd(capsys):
    rsbench.line_peak(1.98, [(2.42, "xr.xs3.bl", 105e-9), (2.52, "xr.xs3.blb", 106e-9), (1.98, "xr.wdg", 10e-9)])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["line_peak_v"]) == pytest.approx(2.52)
    assert float(figures["line_peak_mv"]) == pytest.approx(540)
    named = [line for line in lines if "xr.xs3.blb" in line]
    assert len(named) == 1 and "=" not in named[0] and "106.000 ns" in named[0]


def test_line_peak_below_vdd_is_negative(capsys):
    rsbench.line_peak(1.8, [(1.799, "xr.xs0.bl", 0.0)])
    assert "line_peak_mv = -1" in capsys.readouterr().out
