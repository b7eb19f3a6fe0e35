import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402
import rsbench  # noqa: E402

VDD = 1.8


def test_both_stimuli_drive_clk_through_the_clock_buffer():
    for macro, _ in (power.traffic(), power.address_traffic()):
        assert macro.clock == "sky130_fd_sc_hd__clkbuf_4"
        assert macro.period == power.PERIOD
        deck_driver = rsbench.CLOCK_DRIVERS[macro.clock]
        assert macro.window("tt")[0] == rsbench.read_window("tt")[0] - deck_driver


def test_window_of_an_unknown_clock_driver_fails():
    macro = rsbench.Macro(clock="nokit_clkbuf")
    try:
        macro.window("tt")
    except rsbench.rsmeas.MeasureError:
        return
    raise AssertionError("an unknown CLK driver gave a read window")


def test_address_stimulus_changes_address_data_and_q_in_the_measured_cycles():
    macro, first = power.address_traffic()
    cycles = macro.cycles
    assert first + power.MEASURED < len(cycles)
    active = cycles[power.WAKE:]
    assert all(cycle.ce for cycle in active)
    # the address changes on every cycle, in two or more bits
    assert all(bin(a.addr ^ b.addr).count("1") >= 2 for a, b in zip(active, active[1:]))
    assert len(power.ADDRESS_ROWS) % 2 == 1
    memory, reads = {}, []
    for index, cycle in enumerate(cycles):
        if cycle.ce and cycle.we:
            if index >= first and index < first + power.MEASURED:
                assert memory[cycle.addr] == cycle.data ^ 0xFFFF, "a measured write leaves a bit unchanged"
            memory[cycle.addr] = cycle.data
        elif cycle.ce:
            assert cycle.addr in memory, "a read of a row not yet written"
            reads.append((index, memory[cycle.addr]))
    measured_reads = [word for index, word in reads if first <= index < first + power.MEASURED]
    before = [word for index, word in reads if index < first][-1]
    for word in measured_reads:
        assert word == before ^ 0xFFFF, "Q does not change on a measured read"
        before = word
    kinds = [kind for kind, _, _ in power.measured(macro, first)]
    assert kinds.count("write") == kinds.count("read") == power.MEASURED // 2


def test_row_stimulus_alternates_writes_and_reads_of_row_5():
    macro, first = power.traffic()
    active = macro.cycles[power.WAKE:]
    assert {cycle.addr for cycle in active} == {power.ROW}
    assert [cycle.we for cycle in active[:4]] == [1, 0, 1, 0]
    assert first == power.WAKE + power.WARM


def _waves(macro, words):
    """Q waves holding, through each cycle, the given word (or 0)."""
    time = [0.0]
    levels = {bit: [0.0] for bit in range(rsbench.WIDTH)}
    for index in range(len(macro.cycles)):
        word = words.get(index, 0)
        for when in (macro.rise(index) + 1e-12, macro.rise(index + 1)):
            time.append(when)
            for bit in range(rsbench.WIDTH):
                levels[bit].append(VDD * (word >> bit & 1))
    return {f"q{bit}": (time, levels[bit]) for bit in range(rsbench.WIDTH)}


def test_wrong_reads_follow_the_memory_of_each_row():
    macro, _ = power.address_traffic()
    memory, right = {}, {}
    for index, cycle in enumerate(macro.cycles):
        if cycle.ce and cycle.we:
            memory[cycle.addr] = cycle.data
        elif cycle.ce:
            right[index] = memory[cycle.addr]
    assert power.wrong_reads(macro, _waves(macro, right), VDD) == 0
    wrong = dict(right)
    first_read = min(wrong)
    wrong[first_read] ^= 0x0001
    assert power.wrong_reads(macro, _waves(macro, wrong), VDD) == 1
