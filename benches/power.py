"""Supply current at 10 MHz with alternating writes and reads, CLK through the kit's clock buffer.

Two runs, each with CLK driven by a sky130_fd_sc_hd__clkbuf_4 and every other pin by a buf_2:
the row's stimulus, writes and reads of 0x5555 and 0xAAAA in row 5 (i_avg_ua), and the same
rate with the address changing on every cycle, so that every written cell flips and every Q
changes (i_avg_addr_ua, printed beside it).
"""

import rsbench
import rsmeas
from rsbench import Cycle

PERIOD = 100e-9
CLOCK = "sky130_fd_sc_hd__clkbuf_4"
ROW = 5
WAKE = 5
WARM = 4
MEASURED = 4
# Rows of the address stimulus: an odd count, so that the words read alternate; consecutive
# addresses differ in two to four bits.
ADDRESS_ROWS = (0, 10, 5)
WORDS = (0x5555, 0xAAAA)


def wake():
    return [Cycle(pd=1)] + [Cycle() for _ in range(WAKE - 1)]


def traffic():
    """The row's stimulus: wake-up, then writes and reads of one row in turn."""
    cycles = []
    for index in range(WARM + MEASURED + 1):
        word = WORDS[index // 2 % 2]
        cycles.append(Cycle(ce=1, we=1, addr=ROW, data=word) if index % 2 == 0 else Cycle(ce=1, addr=ROW))
    return rsbench.Macro(period=PERIOD, cycles=wake() + cycles, clock=CLOCK), WAKE + WARM


def address_traffic():
    """Wake-up, the rows of ADDRESS_ROWS written with 0x5555 and 0xAAAA in turn, then each row
    written with its inverse in turn, each write followed by a read of the row written before
    it. The address changes on every cycle, every written cell flips and Q changes on every
    read after the first. Returns the macro and the index of the first measured cycle."""
    count = len(ADDRESS_ROWS)
    cycles = [Cycle(ce=1, we=1, addr=row, data=WORDS[index % 2]) for index, row in enumerate(ADDRESS_ROWS)]
    step = 0
    while len(cycles) < count + 2 + MEASURED + 1:
        turn, index = divmod(step, count)
        cycles.append(Cycle(ce=1, we=1, addr=ADDRESS_ROWS[index], data=WORDS[(index + turn + 1) % 2]))
        if len(cycles) < count + 2 + MEASURED + 1:
            cycles.append(Cycle(ce=1, addr=ADDRESS_ROWS[index - 1]))
        step += 1
    # Warm: the first writes, and the first write and read of the inverses.
    return rsbench.Macro(period=PERIOD, cycles=wake() + cycles, clock=CLOCK), WAKE + count + 2


def measured(macro, first):
    """The measured cycles as (kind, start, stop), kind 'write' or 'read'."""
    spans = []
    for index in range(first, first + MEASURED):
        kind = "write" if macro.cycles[index].we else "read"
        spans.append((kind, macro.rise(index), macro.rise(index + 1)))
    return spans


def wrong_reads(macro, waves, vdd):
    """Reads whose word on Q, just before the next edge, differs from the word last written to
    their row, and reads of a row not yet written."""
    memory, wrong = {}, 0
    for index, cycle in enumerate(macro.cycles[:-1]):
        if cycle.ce and cycle.we:
            memory[cycle.addr] = cycle.data
        elif cycle.ce:
            want = memory.get(cycle.addr)
            wrong += want is None or rsbench.read_word(waves, macro.rise(index + 1) - 0.05 * PERIOD, vdd) != want
    return wrong


def run(where, macro, first, tag):
    """Average supply current and mean charge of each kind of measured cycle, or the bench's
    fault figure of 1 A where a read was wrong."""
    vectors = ["i(vvdd)", "i(vvddm)"] + rsbench.word_nodes()
    waves = rsbench.run_macro(where, macro, tag, vectors)
    time = waves["i(vvdd)"][0]
    # ngspice gives a source's current flowing into its plus node, so the draw is its negative.
    draw = [[-value for value in waves[name][1]] for name in ("i(vvdd)", "i(vvddm)")]
    average = rsmeas.average_current(time, draw, PERIOD, macro.rise(first), MEASURED)
    charges = rsmeas.charge_by_kind(time, draw, measured(macro, first))
    wrong = wrong_reads(macro, waves, where.vdd)
    return wrong, (1.0 if wrong else average), charges


def main():
    where = rsbench.corner()
    wrong, average, charges = run(where, *traffic(), "power")
    rsbench.figure("wrong_reads", wrong)
    rsbench.figure("i_avg_ua", 1e6 * average)
    rsbench.figure("write_charge_pc", 1e12 * charges["write"])
    rsbench.figure("read_charge_pc", 1e12 * charges["read"])

    wrong, average, charges = run(where, *address_traffic(), "power_addr")
    rsbench.figure("wrong_reads_addr", wrong)
    rsbench.figure("i_avg_addr_ua", 1e6 * average)
    rsbench.figure("write_charge_addr_pc", 1e12 * charges["write"])
    rsbench.figure("read_charge_addr_pc", 1e12 * charges["read"])


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"power: {error}")
