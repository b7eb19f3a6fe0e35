"""Supply current at 10 MHz with alternating writes and reads of 0x5555 and 0xAAAA."""

import rsbench
import rsmeas
from rsbench import Cycle

PERIOD = 100e-9
ROW = 5
WAKE = 5
WARM = 4
MEASURED = 4


def traffic():
    """The bench's stimulus: wake-up, then writes and reads of one row in turn."""
    wake = [Cycle(pd=1)] + [Cycle() for _ in range(WAKE - 1)]
    words = [0x5555, 0xAAAA]
    cycles = []
    for index in range(WARM + MEASURED + 1):
        word = words[index // 2 % 2]
        cycles.append(Cycle(ce=1, we=1, addr=ROW, data=word) if index % 2 == 0 else Cycle(ce=1, addr=ROW))
    return rsbench.Macro(period=PERIOD, cycles=wake + cycles)


def measured(macro):
    """The measured cycles as (kind, start, stop), kind 'write' or 'read'."""
    spans = []
    for index in range(WAKE + WARM, WAKE + WARM + MEASURED):
        kind = "write" if macro.cycles[index].we else "read"
        spans.append((kind, macro.rise(index), macro.rise(index + 1)))
    return spans


def wrong_reads(macro, waves, vdd):
    """Reads whose word on Q, just before the next edge, differs from the word written before."""
    wrong = 0
    for index in range(WAKE, len(macro.cycles) - 1):
        if not macro.cycles[index].we:
            want = macro.cycles[index - 1].data
            wrong += rsbench.read_word(waves, macro.rise(index + 1) - 0.05 * PERIOD, vdd) != want
    return wrong


def main():
    where = rsbench.corner()
    macro = traffic()
    vectors = ["i(vvdd)", "i(vvddm)"] + rsbench.word_nodes()
    waves = rsbench.run_macro(where, macro, "power", vectors)

    time = waves["i(vvdd)"][0]
    # ngspice gives a source's current flowing into its plus node, so the draw is its negative.
    draw = [[-value for value in waves[name][1]] for name in ("i(vvdd)", "i(vvddm)")]
    average = rsmeas.average_current(time, draw, PERIOD, macro.rise(WAKE + WARM), MEASURED)
    charges = rsmeas.charge_by_kind(time, draw, measured(macro))

    wrong = wrong_reads(macro, waves, where.vdd)
    rsbench.figure("wrong_reads", wrong)
    rsbench.figure("i_avg_ua", 1e6 * average if not wrong else 1e6)
    rsbench.figure("write_charge_pc", 1e12 * charges["write"])
    rsbench.figure("read_charge_pc", 1e12 * charges["read"])


if __name__ == "__main__":
    try:
        main()
    except rsmeas.MeasureError as error:
        raise SystemExit(f"power: {error}")
